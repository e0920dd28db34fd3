use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use acleak::characterise::run::{self, Options};
use acleak::kit::project_root;

#[derive(Parser)]
#[command(name = "acleak", about = "Static leakage of standard cells in every input state, through libngspice")]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

#[derive(Subcommand)]
enum Commands {
    /// Characterise cells of a kit at its corners and write Liberty (default: both kits' sample)
    Characterise {
        /// kit name, a file under kits/ (repeat for several)
        #[arg(long = "kit")]
        kits: Vec<String>,
        /// corner name as the shipped Liberty calls it (default: the kit's sample corners)
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// cell name, short or full (default: the kit's sample cells)
        #[arg(long = "cell", conflicts_with = "all")]
        cells: Vec<String>,
        /// every cell of the shipped library that acleak can characterise
        #[arg(long)]
        all: bool,
        /// with --all, leave out flip-flops and three-state cells
        #[arg(long, requires = "all")]
        combinational: bool,
        /// worker processes (default: the core count)
        #[arg(short = 'j', long = "jobs")]
        jobs: Option<usize>,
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

fn summary(kit: &str, outcome: &run::CornerOutcome) {
    let corner = &outcome.corner;
    println!("{kit} {corner}: summary");
    println!("  cells written      {}", outcome.written);
    println!("  cells failed       {}", outcome.failures.len());
    for failure in &outcome.failures {
        let first = failure.reason.split("; ").next().unwrap_or_default();
        println!("    {}: {first}", failure.cell);
    }
    if outcome.not_combinational > 0 {
        println!("  left out           {} sequential or three-state cells (--combinational)", outcome.not_combinational);
    }
    println!("  workers            {}", outcome.workers);
    println!("  model loads        {}", outcome.model_loads);
    println!("  wall time          {:.1} s", outcome.wall);
    println!("  largest worker     {:.0} MB peak", outcome.peak_kb as f64 / 1024.0);
    let seconds = outcome.seconds;
    println!("  worker time        {:.1} s loading, {:.1} s states sweep, {:.1} s capacitance", seconds.load, seconds.states, seconds.capacitance);
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Commands::Verify { check: VerifyCommands::States(args) } => match acleak::verify::leakage::main(&args) {
            Ok(_) => ExitCode::SUCCESS,
            Err(err) => {
                eprintln!("acleak verify states: {err:#}");
                ExitCode::FAILURE
            }
        },
        Commands::Audit(args) => match acleak::audit::main(&project_root(), &args) {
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
        },
        Commands::Decoder(args) => match acleak::study::main(&args) {
            Ok(()) => ExitCode::SUCCESS,
            Err(err) => {
                eprintln!("acleak decoder: {err:#}");
                ExitCode::FAILURE
            }
        },
        Commands::Pending { file } => match acleak::pending::check_file(&file) {
            Ok(rows) => {
                println!("{}: {} rows, none holds an accuracy check open", file.display(), rows.len());
                ExitCode::SUCCESS
            }
            Err(err) => {
                eprintln!("acleak pending: {err}");
                ExitCode::FAILURE
            }
        },
        Commands::Worker { job } => match run::worker_main(&job) {
            Ok(()) => ExitCode::SUCCESS,
            Err(err) => {
                eprintln!("acleak worker: {err:#}");
                ExitCode::FAILURE
            }
        },
        Commands::Characterise { kits, corners, cells, all, combinational, jobs } => {
            let kits = if kits.is_empty() { vec!["sky130hd".to_string(), "sg13g2".to_string()] } else { kits };
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
            let worker_exe = match std::env::current_exe() {
                Ok(exe) => exe,
                Err(err) => {
                    eprintln!("acleak: cannot find its own executable: {err}");
                    return ExitCode::FAILURE;
                }
            };
            let mut failed = false;
            for kit in kits {
                let options = Options {
                    root: project_root(),
                    kit: kit.clone(),
                    corners: corners.clone(),
                    cells: cells.clone(),
                    jobs,
                    worker_exe: worker_exe.clone(),
                    all,
                    combinational,
                };
                match run::characterise(&options) {
                    Ok(outcomes) => {
                        for outcome in outcomes {
                            let target = if outcome.liberty.is_file() {
                                format!("written to {}", outcome.liberty.display())
                            } else {
                                format!("in {} only, no library at this corner", outcome.results.display())
                            };
                            println!("{kit} {}: {} cells {target}", outcome.corner, outcome.written);
                            match &outcome.audit {
                                Ok(report) => println!("{kit} {}: audit in {}", outcome.corner, report.display()),
                                Err(reason) => {
                                    failed = true;
                                    eprintln!("{kit} {}: audit failed: {reason}", outcome.corner);
                                }
                            }
                            if !outcome.skipped.is_empty() {
                                let names: Vec<&str> = outcome.skipped.iter().map(|(cell, _)| cell.as_str()).collect();
                                println!("{kit} {}: {} cells not characterised yet: {}", outcome.corner, names.len(), names.join(" "));
                            }
                            for failure in &outcome.failures {
                                failed = true;
                                if failure.log.is_empty() {
                                    eprintln!("{kit} {}: {} refused: {}", outcome.corner, failure.cell, failure.reason);
                                } else {
                                    eprintln!("{kit} {}: {} failed: {} (log {})", outcome.corner, failure.cell, failure.reason, failure.log);
                                }
                            }
                            summary(&kit, &outcome);
                        }
                    }
                    Err(err) => {
                        eprintln!("acleak: {err:#}");
                        failed = true;
                    }
                }
            }
            if failed {
                ExitCode::FAILURE
            } else {
                ExitCode::SUCCESS
            }
        }
    }
}
