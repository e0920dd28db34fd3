// acleak worker, started by characterise or by a scheduler

use std::path::Path;
use std::process::ExitCode;

use crate::characterise::run::worker_main;

pub fn main(job: &Path) -> ExitCode {
    match worker_main(job) {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("acleak worker: {err:#}");
            ExitCode::FAILURE
        }
    }
}
