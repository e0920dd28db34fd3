use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use acleak::characterise::plan::{self, Merge};
use acleak::characterise::run::{self, Options};
use acleak::kit::project_root;

#[derive(Parser)]
#[command(name = "acleak", about = "Static leakage of standard cells in every input state, through libngspice")]
struct Cli {
    #[command(subcommand)]
    command: Commands,
}

#[derive(Args, Clone)]
struct Selection {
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
    /// worker processes, which also size the groups (default: the core count)
    #[arg(short = 'j', long = "jobs")]
    jobs: Option<usize>,
    /// output tree in place of build/ (the sample) or build/all/ (--all)
    #[arg(long = "out", value_name = "DIR")]
    out: Option<PathBuf>,
    /// start each corner from nothing, dropping the cells its earlier results hold
    #[arg(long)]
    fresh: bool,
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

/// Where the report of a written corner goes: stdout for `characterise`, stderr for `merge`,
/// whose stdout holds only commands for the scheduler.
#[derive(Clone, Copy)]
enum Out {
    Stdout,
    Stderr,
}

impl Out {
    fn line(self, text: String) {
        match self {
            Out::Stdout => println!("{text}"),
            Out::Stderr => eprintln!("{text}"),
        }
    }
}

fn summary(out: Out, kit: &str, outcome: &run::CornerOutcome) {
    let corner = &outcome.corner;
    out.line(format!("{kit} {corner}: summary"));
    out.line(format!("  cells written      {} ({} simulated in this run)", outcome.written, outcome.simulated));
    out.line(format!("  cells failed       {}", outcome.failures.len()));
    for failure in &outcome.failures {
        let first = failure.reason.split("; ").next().unwrap_or_default();
        out.line(format!("    {}: {first}", failure.cell));
    }
    if outcome.not_combinational > 0 {
        out.line(format!("  left out           {} sequential or three-state cells (--combinational)", outcome.not_combinational));
    }
    out.line(format!("  groups             {}", outcome.groups));
    out.line(format!("  worker processes   {} ({} at most at a time)", outcome.workers, outcome.parallel));
    out.line(format!("  model loads        {}", outcome.model_loads));
    match outcome.wall {
        Some(wall) => out.line(format!("  wall time          {wall:.1} s")),
        None => out.line("  wall time          not known, the jobs ran outside acleak".to_string()),
    }
    out.line(format!("  largest worker     {:.0} MB peak", outcome.peak_kb as f64 / 1024.0));
    let seconds = outcome.seconds;
    out.line(format!("  worker time        {:.1} s loading, {:.1} s states sweep, {:.1} s capacitance", seconds.load, seconds.states, seconds.capacitance));
}

/// Print a written corner; true where something failed.
fn report(out: Out, kit: &str, outcome: &run::CornerOutcome) -> bool {
    let mut failed = false;
    let target = if outcome.liberty.is_file() {
        format!("written to {}", outcome.liberty.display())
    } else {
        format!("in {} only, no library at this corner", outcome.results.display())
    };
    out.line(format!("{kit} {}: {} cells {target}", outcome.corner, outcome.written));
    match &outcome.audit {
        Ok(report) => {
            out.line(format!("{kit} {}: audit in {}", outcome.corner, report.display()));
            let histogram = outcome.report.join("histogram.txt");
            out.line(format!("{kit} {}: histogram in {} and {}", outcome.corner, histogram.display(), histogram.with_extension("svg").display()));
        }
        Err(reason) => {
            failed = true;
            eprintln!("{kit} {}: audit failed: {reason}", outcome.corner);
        }
    }
    if !outcome.skipped.is_empty() {
        let names: Vec<&str> = outcome.skipped.iter().map(|(cell, _)| cell.as_str()).collect();
        out.line(format!("{kit} {}: {} cells not characterised yet: {}", outcome.corner, names.len(), names.join(" ")));
    }
    for failure in &outcome.failures {
        failed = true;
        if failure.log.is_empty() {
            eprintln!("{kit} {}: {} refused: {}", outcome.corner, failure.cell, failure.reason);
        } else {
            eprintln!("{kit} {}: {} failed: {} (log {})", outcome.corner, failure.cell, failure.reason, failure.log);
        }
    }
    summary(out, kit, outcome);
    failed
}

fn options(selection: &Selection, kit: &str) -> Result<Options, String> {
    let worker_exe = std::env::current_exe().map_err(|err| format!("cannot find its own executable: {err}"))?;
    if selection.jobs == Some(0) {
        return Err("-j 0: a run needs at least one worker".to_string());
    }
    Ok(Options {
        root: project_root(),
        kit: kit.to_string(),
        corners: selection.corners.clone(),
        cells: selection.cells.clone(),
        jobs: selection.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)),
        worker_exe,
        all: selection.all,
        combinational: selection.combinational,
        out: selection.out.clone(),
        fresh: selection.fresh,
    })
}

fn kits(selection: &Selection) -> Vec<String> {
    if selection.kits.is_empty() {
        vec!["sky130hd".to_string(), "sg13g2".to_string()]
    } else {
        selection.kits.clone()
    }
}

fn exit(failed: bool) -> ExitCode {
    if failed {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

fn plan_command(selection: &Selection, folder: &std::path::Path) -> ExitCode {
    let mut failed = false;
    for kit in kits(selection) {
        let plans = options(selection, &kit).map_err(anyhow::Error::msg).and_then(|options| plan::plan(&options, folder));
        let plans = match plans {
            Ok(plans) => plans,
            Err(err) => {
                eprintln!("acleak plan: {err:#}");
                failed = true;
                continue;
            }
        };
        for corner_plan in plans {
            for command in corner_plan.commands() {
                println!("{command}");
            }
            let corner = &corner_plan.corner;
            for refused in &corner_plan.refused {
                eprintln!("{kit} {corner}: {} refused: {}", refused.cell, refused.reason);
            }
            if !corner_plan.skipped.is_empty() {
                let names: Vec<&str> = corner_plan.skipped.iter().map(|(cell, _)| cell.as_str()).collect();
                eprintln!("{kit} {corner}: {} cells not characterised yet: {}", names.len(), names.join(" "));
            }
            let runnable = corner_plan.cells.len() - corner_plan.refused.len();
            eprintln!("{kit} {corner}: {runnable} cells in {} jobs, {} refused", corner_plan.jobs.len(), corner_plan.refused.len());
        }
    }
    exit(failed)
}

fn merge_command(kits: &[String], corners: &[String], folder: &std::path::Path) -> ExitCode {
    let merges = match plan::merge(&project_root(), folder, kits, corners) {
        Ok(merges) => merges,
        Err(err) => {
            eprintln!("acleak merge: {err:#}");
            return ExitCode::FAILURE;
        }
    };
    let mut failed = false;
    for (kit, corner, merge) in merges {
        match merge {
            Ok(Merge::Written(outcome)) => failed |= report(Out::Stderr, &kit, &outcome),
            Ok(Merge::Again { problems, cells, commands }) => {
                failed = true;
                for command in &commands {
                    println!("{command}");
                }
                for problem in &problems {
                    eprintln!("{kit} {corner}: {problem}");
                }
                if !cells.is_empty() {
                    eprintln!("{kit} {corner}: {} cells failed in a shared job and are planned again alone: {}", cells.len(), cells.join(" "));
                }
                eprintln!(
                    "{kit} {corner}: nothing written, {} jobs without a usable result; run the {} commands printed and merge again",
                    problems.len(),
                    commands.len()
                );
            }
            Err(err) => {
                failed = true;
                eprintln!("acleak merge: {kit} {corner}: {err:#}");
            }
        }
    }
    exit(failed)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Commands::Verify { check: VerifyCommands::States(args) } => match acleak::verify::leakage::command(&args) {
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
        Commands::Plan { selection, folder } => plan_command(&selection, &folder),
        Commands::Merge { kits, corners, folder } => merge_command(&kits, &corners, &folder),
        Commands::Characterise(selection) => {
            run::catch_signals();
            let mut failed = false;
            for kit in kits(&selection) {
                // each corner is reported as soon as it is published
                let mut published = |outcome: &run::CornerOutcome| failed |= report(Out::Stdout, &kit, outcome);
                let outcomes = options(&selection, &kit).map_err(anyhow::Error::msg).and_then(|options| run::characterise_each(&options, &mut published));
                if let Err(err) = outcomes {
                    if let Some(stop) = err.downcast_ref::<run::Interrupted>() {
                        eprintln!("acleak: {kit} {stop}");
                        return ExitCode::from(128 + stop.signal as u8);
                    }
                    eprintln!("acleak: {err:#}");
                    failed = true;
                }
            }
            exit(failed)
        }
    }
}
