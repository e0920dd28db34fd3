// acleak audit

use std::process::ExitCode;

use crate::audit::{self, AuditArgs};
use crate::kit::project_root;

pub fn main(args: &AuditArgs) -> ExitCode {
    match audit::main(&project_root(), args) {
        Ok(files) => {
            for file in files {
                println!("{}", file.display());
            }
            ExitCode::SUCCESS
        }
        Err(err) => {
            eprintln!("acleak audit: {err:#}");
            ExitCode::FAILURE
        }
    }
}
