use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use acleak::commands::{self, characterise::Selection};

#[derive(Parser)]
#[command(name = "acleak", about = "Static leakage of standard cells in every input state, through libngspice")]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

#[derive(Subcommand)]
enum Commands {
    /// Characterise cells of a kit at its corners and write Liberty (default: both kits' sample)
    Characterise(Selection),
    /// Write the worker jobs of a characterise run below FOLDER and print one shell command per job
    Plan {
        #[command(flatten)]
        selection: Selection,
        /// folder for the job files, one KIT/CORNER folder each
        folder: PathBuf,
    },
    /// Gather the results of planned jobs and write results, Liberty and audit as characterise does
    Merge {
        /// kit name (default: every kit planned in FOLDER)
        #[arg(long = "kit")]
        kits: Vec<String>,
        /// corner name (default: every corner planned in FOLDER)
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// folder that `acleak plan` wrote
        folder: PathBuf,
    },
    /// Audit the shipped Liberty of each corner against acleak's results
    Audit(acleak::audit::AuditArgs),
    /// One worker process: simulate the cells of a job file (started by `characterise`)
    Worker { job: PathBuf },
    /// Checks of a written Liberty against simulations of their own
    Verify {
        #[command(subcommand)]
        check: VerifyCommands,
    },
    /// Decoder study: map, table sums, OpenSTA and a flat .op per vector, ranked (the decoder bench under signoff)
    Decoder(acleak::study::DecoderArgs),
    /// Read signoff/pending and fail on a row that holds an accuracy check open
    Pending {
        #[arg(default_value = "signoff/pending")]
        file: PathBuf,
    },
}

#[derive(Subcommand)]
enum VerifyCommands {
    /// Every leakage state of a written Liberty against a batch `ngspice -b` `.op` of the same state
    States(acleak::verify::leakage::StatesArgs),
}

fn main() -> ExitCode {
    match Cli::parse().command {
        Commands::Characterise(selection) => commands::characterise::main(&selection),
        Commands::Plan { selection, folder } => commands::plan::main(&selection, &folder),
        Commands::Merge { kits, corners, folder } => commands::merge::main(&kits, &corners, &folder),
        Commands::Audit(args) => commands::audit::main(&args),
        Commands::Worker { job } => commands::worker::main(&job),
        Commands::Verify { check: VerifyCommands::States(args) } => commands::verify::states(&args),
        Commands::Decoder(args) => commands::decoder::main(&args),
        Commands::Pending { file } => commands::pending::main(&file),
    }
}
