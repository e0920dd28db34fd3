// `ngspice -b` deck per cell

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use super::log::{error_context, judge_write, split_log, DeckLog};
use super::plan::{source_name, CellPlan, Level, Source};
use super::Settings;

// Written as `.option` and issued again after every `reset`, which drops options set by command.
const OPTIONS: &str = "gmin=1e-18 abstol=1e-15 reltol=1e-4";

// Inputs step at these times with a 100 ps ramp, then the run goes on for a second with large
// steps. Stack nodes between off devices settle that slowly (a_639_47# of sky130 dfrtp_1 with
// RESET_B low is still at 0.32 V after 10 ms, against 0 V at DC), and an unsettled node would
// reject a good state.
const STEP_STARTS: [f64; 4] = [0.0, 2e-9, 4e-9, 6e-9];
const STEP_RAMP: f64 = 0.1e-9;
const WRITE_TRAN: &str = "tran 10p 1 0 100m";

// Our own copy of spice::deck::fill, because a bug in a shared filler would pass both.
fn fill(template: &str, template_path: &Path, values: &[(&str, String)]) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let after = &rest[open + 1..];
        let close = after.find('}');
        let key = close.map(|close| &after[..close]);
        match key.and_then(|key| values.iter().find(|(name, _)| *name == key)) {
            Some((key, value)) => {
                out.push_str(value);
                rest = &after[key.len() + 1..];
            }
            None => {
                let line = template[..template.len() - rest.len() + open]
                    .lines()
                    .count()
                    .max(1);
                bail!(
                    "{}:{line}: unknown placeholder in the deck template",
                    template_path.display()
                );
            }
        }
    }
    out.push_str(rest);
    Ok(out)
}

fn osdi_lines(settings: &Settings) -> String {
    let mut osdi = String::new();
    for file in &settings.osdi {
        let _ = writeln!(osdi, "pre_osdi {}", file.display());
    }
    osdi.trim_end().to_string()
}

fn deck_text(
    plan: &CellPlan,
    template: &str,
    template_path: &Path,
    settings: &Settings,
) -> Result<String> {
    let first = plan
        .states
        .first()
        .ok_or_else(|| anyhow!("{}: no state to simulate", plan.name))?;

    // source lines
    let mut sources = String::new();
    for source in &plan.sources {
        let volts = plan.level(source, first, settings.vdd);
        let _ = writeln!(
            sources,
            "{} {} 0 dc {volts}",
            source_name(&source.port),
            source.port
        );
    }

    // print lines
    let print = plan.vectors().join(" ");
    let mut states = String::new();
    for (index, state) in plan.states.iter().enumerate() {
        let number_of = index + 1;
        let _ = writeln!(states, "* state {number_of}: {}", state.when);
        for source in plan
            .sources
            .iter()
            .filter(|source| matches!(source.level, Level::Input(_)))
        {
            let volts = plan.level(source, state, settings.vdd);
            let _ = writeln!(states, "alter {} dc={volts}", source_name(&source.port));
        }
        let _ = writeln!(states, "echo @state {number_of} begin");
        let _ = writeln!(states, "op");
        let _ = writeln!(states, "echo @state {number_of} plot $curplot");
        let _ = writeln!(states, "print {print}");
        let _ = writeln!(states, "echo @state {number_of} end");
    }

    fill(
        template,
        template_path,
        &[
            ("cell", plan.name.clone()),
            ("count", plan.states.len().to_string()),
            ("header", settings.header.display().to_string()),
            ("netlist", settings.netlist.display().to_string()),
            ("ports", plan.ports.join(" ")),
            ("sources", sources.trim_end().to_string()),
            ("osdi", osdi_lines(settings)),
            ("states", states.trim_end().to_string()),
        ],
    )
}

// stored states

fn input_sources(plan: &CellPlan) -> impl Iterator<Item = (usize, &Source)> {
    plan.sources.iter().filter_map(|source| match source.level {
        Level::Input(index) => Some((index, source)),
        Level::Fixed(_) => None,
    })
}

fn supplies(plan: &CellPlan) -> String {
    let mut lines = String::new();
    for source in &plan.sources {
        if let Level::Fixed(volts) = source.level {
            let _ = writeln!(
                lines,
                "{} {} 0 dc {volts}",
                source_name(&source.port),
                source.port
            );
        }
    }
    lines
}

fn volts(high: bool, vdd: f64) -> f64 {
    if high {
        vdd
    } else {
        0.0
    }
}

fn write_text(
    plan: &CellPlan,
    template: &str,
    template_path: &Path,
    settings: &Settings,
) -> Result<String> {
    let vdd = settings.vdd;
    let first = plan
        .states
        .first()
        .ok_or_else(|| anyhow!("{}: no state to simulate", plan.name))?;

    // parameters and sources
    let mut params = String::new();
    let mut sources = supplies(plan);
    for (index, source) in input_sources(plan) {
        let mut points = vec![format!("0 {{w_{index}_0}}")];
        for (step, levels) in first.write.iter().enumerate() {
            let _ = writeln!(
                params,
                ".param w_{index}_{step}={}",
                volts(levels[index], vdd)
            );
            if step > 0 {
                let start = STEP_STARTS[step];
                points.push(format!("{start:e} {{w_{index}_{}}}", step - 1));
                points.push(format!("{:e} {{w_{index}_{step}}}", start + STEP_RAMP));
            }
        }
        let _ = writeln!(
            sources,
            "{} {} 0 dc 0 pwl({})",
            source_name(&source.port),
            source.port,
            points.join(" ")
        );
    }

    // nodes at the write's end
    let ends: Vec<String> = plan
        .nodes()
        .iter()
        .map(|node| format!("{node}[length(time)-1]"))
        .collect();
    let mut states = String::new();
    for (number, state) in plan.states.iter().enumerate() {
        let number = number + 1;
        let _ = writeln!(states, "* state {number}: {}", state.when);
        for (index, _) in input_sources(plan) {
            for (step, levels) in state.write.iter().enumerate() {
                let _ = writeln!(
                    states,
                    "alterparam w_{index}_{step}={}",
                    volts(levels[index], vdd)
                );
            }
        }
        let _ = writeln!(states, "reset");
        let _ = writeln!(states, "option {OPTIONS}");
        let _ = writeln!(states, "echo @state {number} begin");
        let _ = writeln!(states, "{WRITE_TRAN}");
        let _ = writeln!(states, "echo @state {number} plot $curplot");
        let _ = writeln!(states, "print {}", ends.join(" "));
        let _ = writeln!(states, "echo @state {number} end");
    }

    // filled template
    fill(
        template,
        template_path,
        &[
            ("cell", plan.name.clone()),
            ("count", plan.states.len().to_string()),
            ("header", settings.header.display().to_string()),
            ("options", OPTIONS.to_string()),
            ("netlist", settings.netlist.display().to_string()),
            ("ports", plan.ports.join(" ")),
            ("params", params.trim_end().to_string()),
            ("sources", sources.trim_end().to_string()),
            ("osdi", osdi_lines(settings)),
            ("states", states.trim_end().to_string()),
        ],
    )
}

// A state whose write failed still gets its block, with every nodeset at 0 V, so the log keeps
// one block per state.
fn stored_text(
    plan: &CellPlan,
    written: &[Result<Vec<f64>, String>],
    template: &str,
    template_path: &Path,
    settings: &Settings,
) -> Result<String> {
    let vdd = settings.vdd;
    let nodes = plan.nodes();
    let values = |index: usize| -> Vec<f64> {
        match written.get(index) {
            Some(Ok(values)) => values.clone(),
            _ => vec![0.0; nodes.len()],
        }
    };
    let first = plan
        .states
        .first()
        .ok_or_else(|| anyhow!("{}: no state to simulate", plan.name))?;

    // parameters and sources
    let mut params = String::new();
    let mut sources = supplies(plan);
    for (index, source) in input_sources(plan) {
        let _ = writeln!(
            params,
            ".param in_{index}={}",
            volts(first.inputs[index], vdd)
        );
        let _ = writeln!(
            sources,
            "{} {} 0 dc {{in_{index}}}",
            source_name(&source.port),
            source.port
        );
    }
    let mut nodesets = String::new();
    for (number, (node, volts)) in nodes.iter().zip(values(0)).enumerate() {
        let _ = writeln!(params, ".param ns_{number}={volts:e}");
        let _ = writeln!(nodesets, ".nodeset {node}={{ns_{number}}}");
    }

    // print lines
    let print = plan.vectors().join(" ");
    let mut states = String::new();
    for (index, state) in plan.states.iter().enumerate() {
        let number = index + 1;
        let _ = writeln!(states, "* state {number}: {}", state.when);
        for (input, _) in input_sources(plan) {
            let _ = writeln!(
                states,
                "alterparam in_{input}={}",
                volts(state.inputs[input], vdd)
            );
        }
        for (node, value) in values(index).iter().enumerate() {
            let _ = writeln!(states, "alterparam ns_{node}={value:e}");
        }
        let _ = writeln!(states, "reset");
        let _ = writeln!(states, "option {OPTIONS}");
        let _ = writeln!(states, "echo @state {number} begin");
        let _ = writeln!(states, "op");
        let _ = writeln!(states, "echo @state {number} plot $curplot");
        let _ = writeln!(states, "print {print}");
        let _ = writeln!(states, "echo @state {number} end");
    }

    // filled template
    fill(
        template,
        template_path,
        &[
            ("cell", plan.name.clone()),
            ("count", plan.states.len().to_string()),
            ("header", settings.header.display().to_string()),
            ("options", OPTIONS.to_string()),
            ("netlist", settings.netlist.display().to_string()),
            ("ports", plan.ports.join(" ")),
            ("params", params.trim_end().to_string()),
            ("sources", sources.trim_end().to_string()),
            ("nodesets", nodesets.trim_end().to_string()),
            ("osdi", osdi_lines(settings)),
            ("states", states.trim_end().to_string()),
        ],
    )
}

// ngspice runs

pub(super) struct Template {
    pub(super) text: String,
    pub(super) path: PathBuf,
}

impl Template {
    pub(super) fn read(path: PathBuf) -> Result<Template> {
        let text = fs::read_to_string(&path)
            .with_context(|| format!("{}: cannot read the deck template", path.display()))?;
        Ok(Template { text, path })
    }
}

pub(super) struct Templates {
    pub(super) states: Template,
    pub(super) write: Template,
    pub(super) stored: Template,
}

pub(super) struct CellRun {
    pub(super) log: DeckLog,
    pub(super) deck_errors: Vec<String>,
    pub(super) log_path: PathBuf,
    pub(super) seconds: f64,
    // nodes after each write
    pub(super) written: Vec<Result<Vec<f64>, String>>,
}

pub(super) fn run_cell(
    plan: &CellPlan,
    templates: &Templates,
    settings: &Settings,
) -> Result<CellRun> {
    if !plan.is_stored() {
        let deck = deck_text(
            plan,
            &templates.states.text,
            &templates.states.path,
            settings,
        )?;
        return run_deck(&plan.name, deck, plan.states.len(), settings);
    }

    // write, then .op from what it left
    let write = &templates.write;
    let deck = write_text(plan, &write.text, &write.path, settings)?;
    let write_run = run_deck(
        &format!("{}.write", plan.name),
        deck,
        plan.states.len(),
        settings,
    )?;
    let mut plots = std::collections::HashSet::new();
    let written: Vec<Result<Vec<f64>, String>> = (0..plan.states.len())
        .map(|index| {
            judge_write(plan, index, &write_run, &mut plots, settings.vdd)
                .map_err(|reason| format!("{reason} (log {})", write_run.log_path.display()))
        })
        .collect();

    let stored = &templates.stored;
    let deck = stored_text(plan, &written, &stored.text, &stored.path, settings)?;
    let mut run = run_deck(&plan.name, deck, plan.states.len(), settings)?;
    run.seconds += write_run.seconds;
    run.written = written;
    Ok(run)
}

pub(super) fn run_deck(
    name: &str,
    deck: String,
    count: usize,
    settings: &Settings,
) -> Result<CellRun> {
    let deck_path = settings.dir.join(format!("{name}.sp"));
    let log_path = settings.dir.join(format!("{name}.log"));
    let console_path = settings.dir.join(format!("{name}.out"));
    for stale in [&log_path, &console_path] {
        if stale.exists() {
            fs::remove_file(stale)
                .with_context(|| format!("{}: cannot remove the old file", stale.display()))?;
        }
    }
    fs::write(&deck_path, deck)
        .with_context(|| format!("{}: cannot write the deck", deck_path.display()))?;

    // -n keeps any .spiceinit out of the reference, and -o keeps the state markers and ngspice's
    // own messages in order in one file.
    let console = fs::File::create(&console_path)
        .with_context(|| format!("{}: cannot create", console_path.display()))?;
    let console_err = console.try_clone()?;
    let start = Instant::now();
    let status = Command::new("ngspice")
        .arg("-n")
        .arg("-b")
        .arg("-o")
        .arg(&log_path)
        .arg(&deck_path)
        .current_dir(&settings.dir)
        .stdin(Stdio::null())
        .stdout(console)
        .stderr(console_err)
        .status()
        .context("cannot start ngspice (is it on PATH?)")?;
    let seconds = start.elapsed().as_secs_f64();

    // deck errors
    let console_text = fs::read_to_string(&console_path).unwrap_or_default();
    let console_lines: Vec<String> = console_text.lines().map(str::to_string).collect();
    let log_text = fs::read_to_string(&log_path).unwrap_or_default();
    let log = split_log(&log_text, count);

    let mut deck_errors: Vec<String> = [error_context(&console_lines), error_context(&log.outside)]
        .into_iter()
        .flatten()
        .collect();
    if !deck_errors.is_empty() {
        let unknown = log
            .outside
            .iter()
            .find(|line| line.to_ascii_lowercase().contains("unknown model type"));
        if let Some(line) = unknown {
            deck_errors.push(format!("ngspice also says `{}`", line.trim()));
        }
    }
    if !status.success() {
        deck_errors.push(format!("ngspice exited with {status}"));
    }
    if log_text.trim().is_empty() {
        deck_errors.push(format!("ngspice wrote no log ({})", log_path.display()));
    } else if !log.done {
        deck_errors.push("ngspice stopped before the last state".to_string());
    }
    Ok(CellRun {
        log,
        deck_errors,
        log_path,
        seconds,
        written: Vec::new(),
    })
}
