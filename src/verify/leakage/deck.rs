// One deck per cell, run as its own `ngspice -b` process

use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use super::log::{error_context, split_log, DeckLog};
use super::plan::{source_name, CellPlan, Level};
use super::Settings;

// Our own copy of spice::deck::fill. The bench checks the characteriser's decks, and a
// bug in a shared filler would pass both.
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

    let mut osdi = String::new();
    for file in &settings.osdi {
        let _ = writeln!(osdi, "pre_osdi {}", file.display());
    }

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
            ("osdi", osdi.trim_end().to_string()),
            ("states", states.trim_end().to_string()),
        ],
    )
}

// Runs

pub(super) struct CellRun {
    pub(super) log: DeckLog,
    pub(super) deck_errors: Vec<String>,
    pub(super) log_path: PathBuf,
    pub(super) seconds: f64,
}

pub(super) fn run_cell(
    plan: &CellPlan,
    template: &str,
    template_path: &Path,
    settings: &Settings,
) -> Result<CellRun> {
    let deck = deck_text(plan, template, template_path, settings)?;
    let deck_path = settings.dir.join(format!("{}.sp", plan.name));
    let log_path = settings.dir.join(format!("{}.log", plan.name));
    let console_path = settings.dir.join(format!("{}.out", plan.name));
    for stale in [&log_path, &console_path] {
        if stale.exists() {
            fs::remove_file(stale)
                .with_context(|| format!("{}: cannot remove the old file", stale.display()))?;
        }
    }
    fs::write(&deck_path, deck)
        .with_context(|| format!("{}: cannot write the deck", deck_path.display()))?;

    // -n keeps any .spiceinit out of the reference, and -o keeps the order of the
    // state markers and ngspice's own messages in one file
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

    let console_text = fs::read_to_string(&console_path).unwrap_or_default();
    let console_lines: Vec<String> = console_text.lines().map(str::to_string).collect();
    let log_text = fs::read_to_string(&log_path).unwrap_or_default();
    let log = split_log(&log_text, plan.states.len());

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
    })
}
