// The states bench checks every leakage state of a written Liberty against a batch
// `ngspice -b` `.op` of the same state on the kit's plain netlist. We first make sure
// that the library holds every state of a cell once, then write one deck per cell with
// one `.op` per state and run the decks as processes of their own. Nothing here is
// shared with the characteriser, so a bug there cannot also hide here.

mod deck;
mod log;
mod plan;
mod report;

use std::collections::HashSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::view::{CellView, Library};

use deck::{run_cell, CellRun};
use log::judge;
use plan::{cell_states, plan_cell, repeated_cells};
use report::{print_rows, rejections, Row};

pub use plan::subckt_ports;

// Bound and rail
pub const RELATIVE_BOUND: f64 = 0.05;
pub const FLOOR_AMPS: f64 = 1e-12;
pub const RAIL_SHARE: f64 = 0.1;

#[derive(Debug, Clone, clap::Args)]
pub struct StatesArgs {
    /// Written Liberty file
    #[arg(long)]
    pub liberty: PathBuf,
    /// SPICE lines with the models and `.temp` (default: $SIGNOFF_HEADER)
    #[arg(long)]
    pub header: Option<PathBuf>,
    /// SPICE netlist holding the cells' subcircuits (default: $SIGNOFF_NETLIST)
    #[arg(long)]
    pub netlist: Option<PathBuf>,
    /// Supply voltage in volts (default: $SIGNOFF_VDD)
    #[arg(long)]
    pub vdd: Option<f64>,
    /// Folder for decks and logs (default: $SIGNOFF_DIR, else build/verify/states)
    #[arg(long)]
    pub dir: Option<PathBuf>,
    /// Compiled Verilog-A model loaded before the circuit (repeat for several)
    #[arg(long = "osdi")]
    pub osdi: Vec<PathBuf>,
    /// Cell to check (repeat for several; default: every cell of the Liberty)
    #[arg(long = "cell")]
    pub cells: Vec<String>,
    /// Exit non-zero when the worst ratio exceeds this
    #[arg(long)]
    pub max_ratio: Option<f64>,
    /// Name under which the worst ratio is printed
    #[arg(long, default_value = "states.worst_ratio")]
    pub figure: String,
    /// ngspice processes at once (default: the core count)
    #[arg(short = 'j', long)]
    pub jobs: Option<usize>,
}

impl StatesArgs {
    pub fn new(liberty: impl Into<PathBuf>) -> StatesArgs {
        StatesArgs {
            liberty: liberty.into(),
            header: None,
            netlist: None,
            vdd: None,
            dir: None,
            osdi: Vec::new(),
            cells: Vec::new(),
            max_ratio: None,
            figure: "states.worst_ratio".to_string(),
            jobs: None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub cell: String,
    pub when: String,
    pub acleak_watts: f64,
    pub reference_watts: f64,
    pub ratio: f64,
}

#[derive(Debug, Clone)]
pub struct Summary {
    pub compared: Vec<Compared>,
    pub worst: Compared,
    pub decks: usize,
    pub seconds: f64,
}

impl Summary {
    pub fn worst_ratio(&self) -> f64 {
        self.worst.ratio
    }
}

/// The error a state may reach: 5 % of the reference, or 1 pA times vdd where that is larger.
pub fn bound(reference_watts: f64, vdd: f64) -> f64 {
    (RELATIVE_BOUND * reference_watts.abs()).max(FLOOR_AMPS * vdd)
}

pub fn ratio(acleak_watts: f64, reference_watts: f64, vdd: f64) -> f64 {
    (acleak_watts - reference_watts).abs() / bound(reference_watts, vdd)
}

/// The first of equals wins.
pub fn worst(rows: &[Compared]) -> Option<&Compared> {
    rows.iter()
        .fold(None, |worst: Option<&Compared>, row| match worst {
            Some(held) if held.ratio >= row.ratio => Some(held),
            _ => Some(row),
        })
}

// Settings

struct Settings {
    liberty: PathBuf,
    header: PathBuf,
    netlist: PathBuf,
    vdd: f64,
    dir: PathBuf,
    osdi: Vec<PathBuf>,
    jobs: usize,
}

fn env_path(name: &str) -> Option<PathBuf> {
    std::env::var_os(name)
        .filter(|value| !value.is_empty())
        .map(PathBuf::from)
}

fn settings(args: &StatesArgs) -> Result<Settings> {
    let header = args
        .header
        .clone()
        .or_else(|| env_path("SIGNOFF_HEADER"))
        .ok_or_else(|| anyhow!("no model header: give --header or set SIGNOFF_HEADER"))?;
    let netlist = args
        .netlist
        .clone()
        .or_else(|| env_path("SIGNOFF_NETLIST"))
        .ok_or_else(|| anyhow!("no netlist: give --netlist or set SIGNOFF_NETLIST"))?;
    let vdd = match args.vdd {
        Some(vdd) => vdd,
        None => {
            let text = std::env::var("SIGNOFF_VDD")
                .map_err(|_| anyhow!("no supply voltage: give --vdd or set SIGNOFF_VDD"))?;
            text.trim()
                .parse::<f64>()
                .map_err(|_| anyhow!("SIGNOFF_VDD `{text}` is not a number"))?
        }
    };
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("supply voltage {vdd} V is not a positive number");
    }
    let dir = args
        .dir
        .clone()
        .or_else(|| env_path("SIGNOFF_DIR"))
        .unwrap_or_else(|| crate::kit::project_root().join("build/verify/states"));

    let files = [
        (&args.liberty, "Liberty"),
        (&header, "model header"),
        (&netlist, "netlist"),
    ];
    for (file, role) in files
        .into_iter()
        .chain(args.osdi.iter().map(|file| (file, "OSDI model")))
    {
        if !file.is_file() {
            bail!("{}: no such file (the {role})", file.display());
        }
    }

    let jobs = args
        .jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |count| count.get()))
        .max(1);
    Ok(Settings {
        liberty: args.liberty.clone(),
        header: absolute(&header)?,
        netlist: absolute(&netlist)?,
        vdd,
        dir,
        osdi: args
            .osdi
            .iter()
            .map(|file| absolute(file))
            .collect::<Result<_>>()?,
        jobs,
    })
}

// The decks run in the working folder, so every file they name is made absolute
fn absolute(file: &Path) -> Result<PathBuf> {
    fs::canonicalize(file).with_context(|| format!("{}: cannot resolve the path", file.display()))
}

/// Prints one line per state and the figure. Fails on a library that misses or repeats
/// a state or a cell, on any rejected state, on nothing compared, and on a worst ratio
/// above `max_ratio`.
pub fn main(args: &StatesArgs) -> Result<Summary> {
    let start = Instant::now();
    let settings = settings(args)?;
    let library = Library::read(&settings.liberty)?;
    let netlist_text = fs::read_to_string(&settings.netlist)
        .with_context(|| format!("{}: cannot read the netlist", settings.netlist.display()))?;
    let template_path = crate::kit::project_root().join("decks/states.sp");
    let template = fs::read_to_string(&template_path)
        .with_context(|| format!("{}: cannot read the deck template", template_path.display()))?;

    // Cells to check
    let cells: Vec<&CellView> = if args.cells.is_empty() {
        library.cells.iter().collect()
    } else {
        // a cell named twice would run two decks on the same files
        let mut names: Vec<&String> = Vec::new();
        for name in &args.cells {
            if !names.contains(&name) {
                names.push(name);
            }
        }
        names
            .into_iter()
            .map(|name| {
                library
                    .cell(name)
                    .ok_or_else(|| anyhow!("{}: no cell {name}", settings.liberty.display()))
            })
            .collect::<Result<_>>()?
    };
    if cells.is_empty() {
        bail!(
            "{}: compared nothing, the Liberty holds no cell",
            settings.liberty.display()
        );
    }
    let empty: Vec<&str> = cells
        .iter()
        .filter(|cell| cell.leakage.is_empty())
        .map(|cell| cell.name.as_str())
        .collect();
    if !empty.is_empty() {
        bail!(
            "{}: compared nothing for {}, which has no leakage_power group",
            settings.liberty.display(),
            empty.join(", ")
        );
    }

    // Every state once, every cell once
    let tables = cells
        .iter()
        .map(|cell| cell_states(&settings.liberty, cell))
        .collect::<Result<Vec<_>>>()?;
    let faults: Vec<String> = repeated_cells(&library)
        .into_iter()
        .chain(tables.iter().flat_map(|table| table.faults()))
        .collect();
    if !faults.is_empty() {
        bail!(
            "{}: every cell and every state must be written once:\n{}",
            settings.liberty.display(),
            faults.join("\n")
        );
    }

    // Plans
    let mut plans = Vec::new();
    for table in &tables {
        let (line, ports) = subckt_ports(&netlist_text, &table.cell.name)
            .map_err(|error| anyhow!("{}: {error}", settings.netlist.display()))?;
        plans.push(plan_cell(&library, table, ports, line, &settings)?);
    }
    fs::create_dir_all(&settings.dir).with_context(|| {
        format!(
            "{}: cannot create the working folder",
            settings.dir.display()
        )
    })?;

    // One ngspice process per cell, several at once
    let next = AtomicUsize::new(0);
    let runs: Mutex<Vec<Option<Result<CellRun>>>> =
        Mutex::new((0..plans.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..settings.jobs.min(plans.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(plan) = plans.get(index) else { break };
                let run = run_cell(plan, &template, &template_path, &settings);
                runs.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[index] = Some(run);
            });
        }
    });
    let runs = runs
        .into_inner()
        .unwrap_or_else(|poisoned| poisoned.into_inner());

    // Judge every state
    let mut rows = Vec::new();
    let mut deck_seconds = Vec::new();
    for (plan, run) in plans.iter().zip(runs) {
        let run = run.ok_or_else(|| anyhow!("{}: the deck was never run", plan.name))??;
        deck_seconds.push(run.seconds);
        let mut plots = HashSet::new();
        for (index, state) in plan.states.iter().enumerate() {
            rows.push(match judge(plan, index, &run, &mut plots, settings.vdd) {
                Ok(reference) => Row::Compared(Compared {
                    cell: plan.name.clone(),
                    when: state.when.clone(),
                    acleak_watts: state.acleak_watts,
                    reference_watts: reference,
                    ratio: ratio(state.acleak_watts, reference, settings.vdd),
                }),
                Err(reason) => Row::Rejected {
                    cell: plan.name.clone(),
                    when: state.when.clone(),
                    reason: format!("{reason} (log {})", run.log_path.display()),
                },
            });
        }
    }
    print_rows(&rows);

    let (rejected_count, rejected) = rejections(&plans, &rows);
    let compared: Vec<Compared> = rows
        .into_iter()
        .filter_map(|row| match row {
            Row::Compared(compared) => Some(compared),
            Row::Rejected { .. } => None,
        })
        .collect();
    if !rejected.is_empty() {
        bail!(
            "{rejected_count} of {} states rejected:\n{}",
            rejected_count + compared.len(),
            rejected.join("\n")
        );
    }
    let worst = worst(&compared)
        .cloned()
        .ok_or_else(|| anyhow!("compared nothing"))?;

    let seconds = start.elapsed().as_secs_f64();
    let slowest = deck_seconds.iter().cloned().fold(0.0, f64::max);
    println!("{} = {:.4}", args.figure, worst.ratio);
    println!(
        "worst state: {} {} (ratio {:.4})",
        worst.cell, worst.when, worst.ratio
    );
    println!(
        "{} states of {} cells in {seconds:.1} s, slowest deck {slowest:.1} s",
        compared.len(),
        plans.len()
    );

    if let Some(limit) = args.max_ratio {
        if worst.ratio > limit {
            let over: Vec<String> = compared
                .iter()
                .filter(|row| row.ratio > limit)
                .map(|row| format!("  {} {}: ratio {:.4}", row.cell, row.when, row.ratio))
                .collect();
            bail!(
                "worst ratio {:.4} exceeds {limit} in {} states:\n{}",
                worst.ratio,
                over.len(),
                over.join("\n")
            );
        }
    }
    Ok(Summary {
        compared,
        worst,
        decks: plans.len(),
        seconds,
    })
}
