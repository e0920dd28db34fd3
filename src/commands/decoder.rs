// acleak decoder

use std::process::ExitCode;

use crate::study::{self, DecoderArgs};

pub fn main(args: &DecoderArgs) -> ExitCode {
    match study::main(args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(err) => {
            eprintln!("acleak decoder: {err:#}");
            ExitCode::FAILURE
        }
    }
}
