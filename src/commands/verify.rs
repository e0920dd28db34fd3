// acleak verify

use std::process::ExitCode;

use crate::verify::leakage::{self, StatesArgs};

pub fn states(args: &StatesArgs) -> ExitCode {
    match leakage::command(args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("acleak verify states: {err:#}");
            ExitCode::FAILURE
        }
    }
}
