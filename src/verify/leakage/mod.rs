// States bench

mod deck;
mod log;
mod plan;
mod report;
mod shipped;

use std::collections::HashSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::corner::Corner;
use crate::kit::{project_root, Kit};
use crate::results::acleak_liberty;
use crate::liberty::view::{CellView, Library};

use deck::{run_cell, CellRun, Template, Templates};
use log::judge;
use plan::{cell_states, plan_cell, repeated_cells};
use report::{print_rows, rejections, Row};
use shipped::{read_shipped, ShippedCell};

pub use plan::{subckt_nets, subckt_ports};
pub use shipped::{error_pct, median_magnitude, shipped_cover, Coverage};

// bound and rail, our own copy
pub const RELATIVE_BOUND: f64 = 0.05;
pub const FLOOR_AMPS: f64 = 1e-15;
pub const RAIL_SHARE: f64 = 0.1;

// the specification's floor, counted only
pub const SPEC_FLOOR_AMPS: f64 = 1e-12;

#[derive(Debug, Clone, clap::Args)]
pub struct StatesArgs {
    /// Kit name, a file under kits/; sets every input below that is not given
    #[arg(long)]
    pub kit: Option<String>,
    /// Corner as the shipped Liberty names it (default: $SIGNOFF_CORNER, else the kit's corners)
    #[arg(long, requires = "kit")]
    pub corner: Option<String>,
    /// Every corner that the kit file lists as shipped, in turn
    #[arg(long, requires = "kit", conflicts_with_all = ["corner", "liberty"])]
    pub shipped_corners: bool,
    /// Written Liberty file (default with --kit: acleak's library of the corner)
    #[arg(long, required_unless_present = "kit")]
    pub liberty: Option<PathBuf>,
    /// Shipped Liberty to score against the written one (default with --kit: the kit's)
    #[arg(long, conflicts_with = "kit")]
    pub shipped: Option<PathBuf>,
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
    /// Exit non-zero when the worst ratio exceeds this, which may only be below 1; a state
    /// past its bound always fails
    #[arg(long)]
    pub max_ratio: Option<f64>,
    /// ngspice processes at once (default: the core count)
    #[arg(short = 'j', long, value_parser = process_count)]
    pub jobs: Option<usize>,
}

fn process_count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("-j 0: the bench needs at least one ngspice process".to_string()),
        Ok(count) => Ok(count),
        Err(err) => Err(format!("-j {text}: {err}")),
    }
}

impl StatesArgs {
    pub fn new(liberty: impl Into<PathBuf>) -> StatesArgs {
        StatesArgs {
            liberty: Some(liberty.into()),
            ..StatesArgs::kit_mode(None, None)
        }
    }

    pub fn kit_mode(kit: Option<&str>, corner: Option<&str>) -> StatesArgs {
        StatesArgs {
            kit: kit.map(str::to_string),
            corner: corner.map(str::to_string),
            shipped_corners: false,
            liberty: None,
            shipped: None,
            header: None,
            netlist: None,
            vdd: None,
            dir: None,
            osdi: Vec::new(),
            cells: Vec::new(),
            max_ratio: None,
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
    /// None without a shipped Liberty
    pub shipped: Option<Coverage>,
    /// floating outputs with their voltage
    pub floating: Vec<(String, f64)>,
}

impl Compared {
    pub fn error_pct(&self) -> Option<f64> {
        match self.shipped {
            Some(Coverage::One(watts)) => error_pct(watts, self.acleak_watts),
            _ => None,
        }
    }
}

#[derive(Debug, Clone)]
pub struct Summary {
    pub compared: Vec<Compared>,
    pub worst: Compared,
    pub kit_median_pct: Option<f64>,
    /// figures carry `left_out_` where no library is written
    pub left_out: bool,
    pub decks: usize,
    pub seconds: f64,
}

impl Summary {
    pub fn worst_ratio(&self) -> f64 {
        self.worst.ratio
    }
}

/// 5 % of the reference or 1 fA times vdd
pub fn bound(reference_watts: f64, vdd: f64) -> f64 {
    (RELATIVE_BOUND * reference_watts.abs()).max(FLOOR_AMPS * vdd)
}

pub fn ratio(acleak_watts: f64, reference_watts: f64, vdd: f64) -> f64 {
    (acleak_watts - reference_watts).abs() / bound(reference_watts, vdd)
}

/// first of equals wins
pub fn worst(rows: &[Compared]) -> Option<&Compared> {
    rows.iter()
        .fold(None, |worst: Option<&Compared>, row| match worst {
            Some(held) if held.ratio >= row.ratio => Some(held),
            _ => Some(row),
        })
}

pub fn past_bound(rows: &[Compared]) -> Vec<&Compared> {
    rows.iter().filter(|row| row.ratio > 1.0).collect()
}

/// states in library order
pub fn past_bound_line(rows: &[Compared]) -> String {
    let past = past_bound(rows);
    let mut line = format!("past bound: {} of {} states", past.len(), rows.len());
    if !past.is_empty() {
        let names: Vec<String> = past
            .iter()
            .map(|row| format!("{} {}", row.cell, row.when))
            .collect();
        line.push_str(": ");
        line.push_str(&names.join(", "));
    }
    line
}

struct Settings {
    liberty: PathBuf,
    shipped: Option<Library>,
    left_out: bool,
    header: PathBuf,
    netlist: PathBuf,
    vdd: f64,
    dir: PathBuf,
    osdi: Vec<PathBuf>,
    cells: Vec<String>,
    jobs: usize,
}

fn env_path(name: &str) -> Option<PathBuf> {
    std::env::var_os(name)
        .filter(|value| !value.is_empty())
        .map(PathBuf::from)
}

fn env_vdd() -> Result<Option<f64>> {
    let Ok(text) = std::env::var("SIGNOFF_VDD") else {
        return Ok(None);
    };
    let vdd = text
        .trim()
        .parse::<f64>()
        .map_err(|_| anyhow!("SIGNOFF_VDD `{text}` is not a number"))?;
    Ok(Some(vdd))
}

fn settings(args: &StatesArgs) -> Result<Settings> {
    let settings = match &args.kit {
        Some(name) => kit_settings(args, name)?,
        None => explicit_settings(args)?,
    };
    if !(settings.vdd.is_finite() && settings.vdd > 0.0) {
        bail!("supply voltage {} V is not a positive number", settings.vdd);
    }

    let files = [
        (&settings.liberty, "Liberty"),
        (&settings.header, "model header"),
        (&settings.netlist, "netlist"),
    ];
    for (file, role) in files
        .into_iter()
        .chain(settings.osdi.iter().map(|file| (file, "OSDI model")))
    {
        if !file.is_file() {
            bail!("{}: no such file (the {role})", file.display());
        }
    }

    // The decks run in the working folder, so every file they name is made absolute.
    fs::create_dir_all(&settings.dir).with_context(|| {
        format!(
            "{}: cannot create the working folder",
            settings.dir.display()
        )
    })?;
    Ok(Settings {
        header: absolute(&settings.header)?,
        netlist: absolute(&settings.netlist)?,
        dir: absolute(&settings.dir)?,
        osdi: settings
            .osdi
            .iter()
            .map(|file| absolute(file))
            .collect::<Result<_>>()?,
        ..settings
    })
}

fn jobs(args: &StatesArgs) -> usize {
    args.jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |count| count.get()))
        .max(1)
}

fn explicit_settings(args: &StatesArgs) -> Result<Settings> {
    let liberty = args
        .liberty
        .clone()
        .ok_or_else(|| anyhow!("no Liberty: give --liberty or --kit"))?;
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
            env_vdd()?.ok_or_else(|| anyhow!("no supply voltage: give --vdd or set SIGNOFF_VDD"))?
        }
    };
    let dir = args
        .dir
        .clone()
        .or_else(|| env_path("SIGNOFF_DIR"))
        .unwrap_or_else(|| project_root().join("build/verify/states"));
    let shipped = args.shipped.as_deref().map(read_shipped).transpose()?;
    Ok(Settings {
        liberty,
        shipped,
        left_out: false,
        header,
        netlist,
        vdd,
        dir,
        osdi: args.osdi.clone(),
        cells: args.cells.clone(),
        jobs: jobs(args),
    })
}

/// every shipped one, given, signoff's, else the sample corners
pub fn corner_names(args: &StatesArgs, kit: &Kit, signoff_corner: Option<String>) -> Result<Vec<String>> {
    if args.shipped_corners {
        return Ok(kit.shipped()?);
    }
    Ok(match args.corner.clone().or(signoff_corner.filter(|corner| !corner.is_empty())) {
        Some(corner) => vec![corner],
        None => kit.sample_corners.clone(),
    })
}

/// Every corner runs even when one fails.
pub fn command(args: &StatesArgs) -> Result<()> {
    let Some(name) = &args.kit else {
        return main(args).map(|_| ());
    };
    let kit = Kit::by_name(&project_root(), name)?;
    let corners = corner_names(args, &kit, std::env::var("SIGNOFF_CORNER").ok())?;
    if corners.len() == 1 {
        return main(&StatesArgs { corner: Some(corners[0].clone()), shipped_corners: false, ..args.clone() }).map(|_| ());
    }
    if args.liberty.is_some() {
        bail!("--liberty names one corner's library, so give --corner with it");
    }

    let mut failed = Vec::new();
    for corner in &corners {
        println!("== {} {corner}", kit.name);
        let each = StatesArgs {
            corner: Some(corner.clone()),
            shipped_corners: false,
            dir: args.dir.as_ref().map(|dir| dir.join(corner)),
            ..args.clone()
        };
        if let Err(err) = main(&each) {
            eprintln!("acleak verify states: {} {corner}: {err:#}", kit.name);
            failed.push(corner.as_str());
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} corners failed: {}", failed.len(), corners.len(), failed.join(", "));
    }
    Ok(())
}

fn kit_settings(args: &StatesArgs, name: &str) -> Result<Settings> {
    let root = project_root();
    let kit = Kit::by_name(&root, name)?;
    let corner_name = args
        .corner
        .clone()
        .or_else(|| std::env::var("SIGNOFF_CORNER").ok().filter(|corner| !corner.is_empty()))
        .ok_or_else(|| anyhow!("no corner: give --corner or set SIGNOFF_CORNER"))?;
    kit.check_corner(&corner_name)?;

    // corner from the shipped header
    let shipped = read_shipped(&kit.liberty(&corner_name))?;
    let corner = Corner::from_header(&kit, shipped.file.clone(), &shipped.header)?;
    if corner.name != corner_name {
        bail!(
            "{}: library is for corner `{}`, not `{corner_name}`",
            shipped.file.display(),
            corner.name
        );
    }

    let dir = args
        .dir
        .clone()
        .or_else(|| env_path("SIGNOFF_DIR"))
        .unwrap_or_else(|| {
            root.join("build/verify/states")
                .join(&kit.name)
                .join(&corner.name)
        });
    fs::create_dir_all(&dir)
        .with_context(|| format!("{}: cannot create the working folder", dir.display()))?;

    // acleak's values
    let left_out = !kit.writes_library(&corner.name);
    let liberty = match &args.liberty {
        Some(file) => file.clone(),
        None => acleak_liberty(&root, &kit, &corner.name)?,
    };

    let header = match args.header.clone().or_else(|| env_path("SIGNOFF_HEADER")) {
        Some(file) => file,
        None => write_header(&kit, &corner, &dir)?,
    };
    let netlist = args
        .netlist
        .clone()
        .or_else(|| env_path("SIGNOFF_NETLIST"))
        .unwrap_or_else(|| kit.netlist.clone());
    let vdd = match args.vdd {
        Some(vdd) => vdd,
        None => env_vdd()?.unwrap_or(corner.voltage),
    };
    Ok(Settings {
        liberty,
        shipped: Some(shipped),
        left_out,
        header,
        netlist,
        vdd,
        dir,
        osdi: kit.osdi.iter().chain(&args.osdi).cloned().collect(),
        cells: args.cells.iter().map(|cell| kit.cell_name(cell)).collect(),
        jobs: jobs(args),
    })
}

// models and temperature, outside signoff
fn write_header(kit: &Kit, corner: &Corner, dir: &Path) -> Result<PathBuf> {
    let mut lines = kit.model_lines(&corner.name)?;
    lines.push(format!(".temp {}", corner.temperature));
    lines.push(format!(".param vdd={}", corner.voltage));
    let file = dir.join("header.sp");
    fs::write(&file, lines.join("\n") + "\n")
        .with_context(|| format!("{}: cannot write the model header", file.display()))?;
    Ok(file)
}

fn absolute(file: &Path) -> Result<PathBuf> {
    fs::canonicalize(file).with_context(|| format!("{}: cannot resolve the path", file.display()))
}

/// The bench writes one deck per cell with one `.op` per state on the kit's plain netlist, and a
/// flip-flop's `.op` starts from the nodes a write transient left.
/// || It shares with the characteriser the Liberty reader (which also evaluates every `when`), the
/// deck templates, the size bounds and the result paths. Its bound, ratio, error and median are
/// its own. A fault in the shared reader can pass here, and signoff's own leakage items catch it
/// because they simulate three states per cell from the written `when` with a reader of their own.
/// || Fails on a library that misses or repeats a state or a cell, on any rejected state, on nothing
/// compared, and on any state past its bound or above `max_ratio`. Run by signoff without
/// `--max-ratio`, it leaves the worst ratio to signoff's own row.
pub fn main(args: &StatesArgs) -> Result<Summary> {
    let start = Instant::now();
    let limit = match args.max_ratio {
        Some(limit) if !(limit > 0.0 && limit <= 1.0) => {
            bail!("--max-ratio {limit} must lie above 0 and at most 1, the bound itself")
        }
        Some(limit) => limit,
        None => 1.0,
    };
    let settings = settings(args)?;
    let library = Library::read(&settings.liberty)?;
    let netlist_text = fs::read_to_string(&settings.netlist)
        .with_context(|| format!("{}: cannot read the netlist", settings.netlist.display()))?;
    let decks = project_root().join("decks");
    let templates = Templates {
        states: Template::read(decks.join("states.sp"))?,
        write: Template::read(decks.join("states_write.sp"))?,
        stored: Template::read(decks.join("states_stored.sp"))?,
    };

    // cells to check
    let cells: Vec<&CellView> = if settings.cells.is_empty() {
        library.cells.iter().collect()
    } else {
        // duplicate names would share files
        let mut names: Vec<&String> = Vec::new();
        for name in &settings.cells {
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

    // every state and cell once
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

    // plans and shipped cells
    let mut plans = Vec::new();
    let mut shipped_cells = Vec::new();
    for table in &tables {
        plans.push(plan_cell(&library, table, &netlist_text, &settings)?);
        if let Some(shipped) = &settings.shipped {
            shipped_cells.push(ShippedCell::new(shipped, &table.cell.name)?);
        }
    }

    // one ngspice process per cell
    let next = AtomicUsize::new(0);
    let runs: Mutex<Vec<Option<Result<CellRun>>>> =
        Mutex::new((0..plans.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..settings.jobs.min(plans.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(plan) = plans.get(index) else { break };
                let run = run_cell(plan, &templates, &settings);
                runs.lock().unwrap_or_else(|poisoned| poisoned.into_inner())[index] = Some(run);
            });
        }
    });
    let runs = runs
        .into_inner()
        .unwrap_or_else(|poisoned| poisoned.into_inner());

    // judge every state
    let mut rows = Vec::new();
    let mut deck_seconds = Vec::new();
    for (number, (plan, run)) in plans.iter().zip(runs).enumerate() {
        let run = run.ok_or_else(|| anyhow!("{}: the deck was never run", plan.name))??;
        deck_seconds.push(run.seconds);
        let mut plots = HashSet::new();
        for (index, state) in plan.states.iter().enumerate() {
            let shipped = match shipped_cells.get(number) {
                Some(cell) => {
                    let levels: Vec<(&str, bool)> = plan
                        .inputs
                        .iter()
                        .map(String::as_str)
                        .zip(state.inputs.iter().copied())
                        .collect();
                    Some(cell.cover(&levels, state.stored)?)
                }
                None => None,
            };
            rows.push(match judge(plan, index, &run, &mut plots, settings.vdd) {
                Ok(judged) => Row::Compared(Compared {
                    cell: plan.name.clone(),
                    when: state.when.clone(),
                    acleak_watts: state.acleak_watts,
                    reference_watts: judged.watts,
                    ratio: ratio(state.acleak_watts, judged.watts, settings.vdd),
                    shipped,
                    floating: judged.floating,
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

    // rejected states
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
    let total = compared.len();

    // state counts
    let under = compared
        .iter()
        .filter(|row| row.reference_watts < SPEC_FLOOR_AMPS * settings.vdd)
        .count();
    println!("states under the 1 pA floor: {under} of {total}");
    let seconds = start.elapsed().as_secs_f64();
    let slowest = deck_seconds.iter().cloned().fold(0.0, f64::max);
    println!(
        "worst state: {} {} (ratio {:.4})",
        worst.cell, worst.when, worst.ratio
    );
    println!(
        "{total} states of {} cells in {seconds:.1} s, slowest deck {slowest:.1} s",
        plans.len()
    );

    // kit median over covered states
    let kit_median_pct = match &settings.shipped {
        Some(shipped) => {
            let count =
                |wanted: fn(&Compared) -> bool| compared.iter().filter(|row| wanted(row)).count();
            let uncovered = count(|row| row.shipped == Some(Coverage::Uncovered));
            let several = count(|row| matches!(row.shipped, Some(Coverage::Several(_))));
            let zero = count(|row| {
                matches!(row.shipped, Some(Coverage::One(_))) && row.acleak_watts == 0.0
            });
            println!("states no shipped group covers: {uncovered} of {total}");
            println!("states several shipped groups cover: {several} of {total}");
            println!("states with an acleak value of exactly zero: {zero} of {total}");
            let errors: Vec<f64> = compared.iter().filter_map(Compared::error_pct).collect();
            println!(
                "kit median over {} of {total} states against {}",
                errors.len(),
                shipped.file.display()
            );
            let median = median_magnitude(&errors).ok_or_else(|| {
                anyhow!(
                    "{}: no state is covered by exactly one shipped group, so there is no kit median",
                    shipped.file.display()
                )
            })?;
            Some(median)
        }
        None => {
            println!("kit median: no shipped Liberty given");
            None
        }
    };

    // figures and states past bound
    let prefix = if settings.left_out { "left_out_" } else { "" };
    println!("{prefix}worst_ratio = {:.4}", worst.ratio);
    if let Some(median) = kit_median_pct {
        println!("{prefix}kit_median_pct = {median:.4}");
    }
    println!("{}", past_bound_line(&compared));

    // Under signoff the spec row holds `worst_ratio`, and a failing bench leaves it no value.
    let signoff_judges = args.max_ratio.is_none() && env_path("SIGNOFF_CORNER").is_some();
    if worst.ratio > limit && !signoff_judges {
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
    Ok(Summary {
        compared,
        worst,
        kit_median_pct,
        left_out: settings.left_out,
        decks: plans.len(),
        seconds,
    })
}
