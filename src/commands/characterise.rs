// acleak characterise

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{anyhow, bail, Context, Result};

use super::{exit, Lock, Out};
use crate::audit;
use crate::characterise::liberty;
use crate::characterise::plot;
use crate::characterise::run::{self, prepare_with, run_planned, Interrupted, KitSources, Merged, Prepared};
use crate::files::write_atomic;
use crate::kit::corner::Corner;
use crate::kit::{project_root, Kit};
use crate::liberty::view::Library;
use crate::liberty::write;
use crate::results::{self, CellFailure, CellResult, CornerResults, PhaseSeconds};

#[derive(clap::Args, Clone)]
pub struct Selection {
    /// kit name, a file under kits/ (repeat for several)
    #[arg(long = "kit")]
    pub kits: Vec<String>,
    /// corner name as the shipped Liberty calls it (default: the kit's sample corners)
    #[arg(long = "corner")]
    pub corners: Vec<String>,
    /// every corner that the kit file lists as shipped
    #[arg(long, conflicts_with = "corners")]
    pub shipped_corners: bool,
    /// cell name, short or full (default: the kit's sample cells)
    #[arg(long = "cell", conflicts_with = "all")]
    pub cells: Vec<String>,
    /// every cell of the shipped library that acleak can characterise
    #[arg(long)]
    pub all: bool,
    /// with --all, leave out flip-flops and three-state cells
    #[arg(long, requires = "all")]
    pub combinational: bool,
    /// worker processes, which also size the groups (default: the core count)
    #[arg(short = 'j', long = "jobs", value_parser = worker_count)]
    pub jobs: Option<usize>,
    /// output tree in place of build/ (the sample) or build/all/ (--all)
    #[arg(long = "out", value_name = "DIR")]
    pub out: Option<PathBuf>,
    /// start each corner from nothing, dropping the cells its earlier results hold
    #[arg(long)]
    pub fresh: bool,
}

/// `-j` of a run, refused at 0 before any kit is read
pub fn worker_count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(0) => Err("-j 0: a run needs at least one worker".to_string()),
        Ok(count) => Ok(count),
        Err(err) => Err(format!("-j {text}: {err}")),
    }
}

impl Selection {
    pub fn kits(&self) -> Vec<String> {
        if self.kits.is_empty() {
            vec!["sky130hd".to_string(), "sg13g2".to_string()]
        } else {
            self.kits.clone()
        }
    }

    pub fn options(&self, kit: &str) -> Result<Options, String> {
        let worker_exe = std::env::current_exe().map_err(|err| format!("cannot find its own executable: {err}"))?;
        let root = project_root();
        let corners = if self.shipped_corners {
            Kit::by_name(&root, kit).and_then(|kit| kit.shipped()).map_err(|err| err.to_string())?
        } else {
            self.corners.clone()
        };
        Ok(Options {
            root,
            kit: kit.to_string(),
            corners,
            cells: self.cells.clone(),
            jobs: self.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)),
            worker_exe,
            all: self.all,
            combinational: self.combinational,
            out: self.out.clone(),
            fresh: self.fresh,
        })
    }
}

pub fn main(selection: &Selection) -> ExitCode {
    run::catch_signals();
    let mut failed = false;
    for kit in selection.kits() {
        // report each corner once published
        let mut published = |outcome: &CornerOutcome| failed |= report(Out::Stdout, &kit, outcome);
        let outcomes = selection.options(&kit).map_err(anyhow::Error::msg).and_then(|options| characterise_each(&options, &mut published));
        if let Err(err) = outcomes {
            if let Some(stop) = err.downcast_ref::<Interrupted>() {
                eprintln!("acleak: {kit} {stop}");
                return ExitCode::from(128 + stop.signal as u8);
            }
            eprintln!("acleak: {err:#}");
            failed = true;
        }
    }
    exit(failed)
}

pub struct Options {
    pub root: PathBuf,
    pub kit: String,
    pub corners: Vec<String>,
    pub cells: Vec<String>,
    pub jobs: usize,
    pub worker_exe: PathBuf,
    pub all: bool,
    /// without flops and three-state cells
    pub combinational: bool,
    /// replaces `build/` or `build/all/`
    pub out: Option<PathBuf>,
    /// drop the corner's earlier results
    pub fresh: bool,
}

impl Options {
    pub fn tree(&self) -> PathBuf {
        match &self.out {
            Some(out) => std::path::absolute(out).unwrap_or_else(|_| out.clone()),
            None if self.all => self.root.join("build/all"),
            None => self.root.join("build"),
        }
    }
}


pub struct CornerOutcome {
    pub corner: String,
    pub liberty: PathBuf,
    pub results: PathBuf,
    /// earlier cells included
    pub written: usize,
    /// simulated by this run
    pub simulated: usize,
    pub failures: Vec<CellFailure>,
    pub model_loads: usize,
    /// reruns included
    pub workers: usize,
    pub groups: usize,
    /// most workers at once
    pub parallel: usize,
    /// summed over every worker
    pub seconds: PhaseSeconds,
    /// None for outside jobs
    pub wall: Option<f64>,
    /// largest worker, in kB
    pub peak_kb: u64,
    /// parts miss P by over 0.1 %
    pub closure: Vec<String>,
    /// `--all` cells left out
    pub skipped: Skipped,
    /// left out by `--combinational`
    pub not_combinational: usize,
    pub report: PathBuf,
    /// audit report, or its failure
    pub audit: std::result::Result<PathBuf, String>,
}


pub fn characterise(options: &Options) -> Result<Vec<CornerOutcome>> {
    characterise_each(options, &mut |_| {})
}

pub fn characterise_each(options: &Options, published: &mut dyn FnMut(&CornerOutcome)) -> Result<Vec<CornerOutcome>> {
    let kit = Kit::by_name(&options.root, &options.kit)?;
    let corners = kit.corners(&options.corners)?;
    kit.check_files()?;
    let sources = KitSources::read(&options.root, &kit)?;
    let tree = options.tree();

    // every input before the tree is touched
    let mut ready = Vec::new();
    for corner_name in &corners {
        let selected = select(options, &kit, corner_name)?;
        let mut prepared = prepare_with(&options.root, &kit, corner_name, &selected.cells, &sources)?;
        prepared.base.run_dir = tree.join("run").join(&kit.name).join(corner_name).join(&prepared.base.run);
        ready.push((corner_name.clone(), selected, prepared));
    }

    // lock corners, check earlier results
    let mut locks = Vec::new();
    let mut earlier = Vec::new();
    for (corner_name, selected, prepared) in &ready {
        locks.push(Lock::take(&tree, &kit.name, corner_name, &prepared.base.run)?);
        let kept = if options.fresh { None } else { read_earlier(&tree, &kit, corner_name)? };
        check_earlier(kept.as_ref(), &selected.cells, &kit, &prepared.base.fingerprint.digest(), &results::results_path(&tree, &kit.name, corner_name))?;
        earlier.push(kept);
    }

    // run and publish each corner
    let mut outcomes = Vec::new();
    let total = ready.len();
    for ((corner_name, selected, prepared), kept) in ready.into_iter().zip(earlier) {
        let finished = |outcomes: &Vec<CornerOutcome>| {
            let names: Vec<&str> = outcomes.iter().map(|o| o.corner.as_str()).collect();
            format!("{} of {total} corners of {} published ({})", names.len(), kit.name, if names.is_empty() { "none".to_string() } else { names.join(" ") })
        };
        run::interrupted(finished(&outcomes))?;
        let run_dir = prepared.base.run_dir.clone();
        let mut outcome = match run_corner(options, &tree, &kit, &corner_name, &selected.cells, prepared, kept) {
            Ok(outcome) => outcome,
            Err(err) => {
                // publish nothing, keep run folder
                let reason = format!("{err:#}");
                let _ = std::fs::create_dir_all(&run_dir);
                let _ = std::fs::write(run_dir.join("failed.txt"), format!("{reason}\n"));
                let done = finished(&outcomes);
                return Err(match err.downcast::<Interrupted>() {
                    Ok(stop) => Interrupted { signal: stop.signal, what: format!("{done}; {corner_name}: {}, nothing published, run folder {}", stop.what, run_dir.display()) }.into(),
                    Err(err) => err.context(format!("{} {corner_name}: nothing published, run folder {} ({done})", kit.name, run_dir.display())),
                });
            }
        };
        outcome.skipped = selected.skipped;
        outcome.not_combinational = selected.not_combinational;
        published(&outcome);
        outcomes.push(outcome);
    }
    drop(locks);
    Ok(outcomes)
}


pub fn read_earlier(tree: &Path, kit: &Kit, corner_name: &str) -> Result<Option<CornerResults>> {
    let file = results::results_path(tree, &kit.name, corner_name);
    let Ok(text) = std::fs::read_to_string(&file) else { return Ok(None) };
    let results: CornerResults = serde_json::from_str(&text)
        .with_context(|| format!("{}: garbled results, so the cells in it cannot be kept (start the corner again with --fresh)", file.display()))?;
    Ok(Some(results))
}

/// Cells the run simulates again are replaced and need no check.
pub fn check_earlier(earlier: Option<&CornerResults>, cells: &[String], kit: &Kit, digest: &str, file: &Path) -> Result<()> {
    let Some(earlier) = earlier else { return Ok(()) };
    let again: Vec<String> = cells.iter().map(|c| kit.cell_name(c)).collect();
    let kept = earlier.cells.iter().map(|c| (&c.cell, &c.fingerprint)).chain(earlier.failures.iter().map(|f| (&f.cell, &f.fingerprint)));
    let mut other: Vec<&str> = kept.filter(|(cell, print)| !again.contains(cell) && print.as_str() != digest).map(|(cell, _)| cell.as_str()).collect();
    other.dedup();
    if !other.is_empty() {
        bail!(
            "{}: {} cells were simulated from other inputs than this run's (model cards, OSDI files, netlist, shipped Liberty, kit file, ngspice or acleak): {}; \
             run them again or start the corner with --fresh",
            file.display(),
            other.len(),
            other.join(" ")
        );
    }
    Ok(())
}


pub struct Selected {
    pub cells: Vec<String>,
    pub skipped: Skipped,
    /// left out by `--combinational`
    pub not_combinational: usize,
}

pub fn select(options: &Options, kit: &Kit, corner_name: &str) -> Result<Selected> {
    if !options.all {
        let asked = if options.cells.is_empty() { &kit.sample_cells } else { &options.cells };
        return Ok(Selected { cells: unique_cells(kit, asked), skipped: Vec::new(), not_combinational: 0 });
    }
    let (cells, skipped) = every_cell(kit, corner_name)?;
    if !options.combinational {
        return Ok(Selected { cells, skipped, not_combinational: 0 });
    }
    let logic = combinational_cells(kit, corner_name)?;
    let kept: Vec<String> = cells.iter().filter(|c| logic.contains(*c)).cloned().collect();
    let not_combinational = cells.len() - kept.len();
    Ok(Selected { cells: kept, skipped, not_combinational })
}

/// Each once (`nand3_1` and `sg13g2_nand3_1` are one cell).
pub fn unique_cells(kit: &Kit, asked: &[String]) -> Vec<String> {
    let mut cells: Vec<String> = Vec::new();
    for short in asked {
        let name = kit.cell_name(short);
        if !cells.contains(&name) {
            cells.push(name);
        }
    }
    cells
}

pub type Skipped = Vec<(String, String)>;

pub fn every_cell(kit: &Kit, corner_name: &str) -> Result<(Vec<String>, Skipped)> {
    let shipped_path = kit.liberty(corner_name);
    if !shipped_path.is_file() {
        bail!("corner `{corner_name}` of kit {}: no shipped Liberty {}", kit.name, shipped_path.display());
    }
    let shipped = Library::read(&shipped_path)?;
    let mut cells = Vec::new();
    let mut skipped = Vec::new();
    for cell in &shipped.cells {
        match cell.not_characterised() {
            Some(reason) => skipped.push((cell.name.clone(), reason.to_string())),
            None => cells.push(cell.name.clone()),
        }
    }
    Ok((cells, skipped))
}

/// Neither an `ff` group nor a three-state output.
pub fn combinational_cells(kit: &Kit, corner_name: &str) -> Result<Vec<String>> {
    let shipped = Library::read(&kit.liberty(corner_name))?;
    Ok(shipped
        .cells
        .iter()
        .filter(|cell| cell.ff.is_none() && cell.latch.is_none() && !cell.statetable && cell.pins.iter().all(|p| p.three_state.is_none()))
        .map(|cell| cell.name.clone())
        .collect())
}


fn run_corner(options: &Options, tree: &Path, kit: &Kit, corner_name: &str, cells: &[String], prepared: Prepared, earlier: Option<CornerResults>) -> Result<CornerOutcome> {
    let runnable = prepared.cells.len();
    let groups = run::groups(prepared.cells, options.jobs);
    eprintln!(
        "{} {corner_name}: {runnable} cells in {} groups, at most {} workers at a time, {} refused",
        kit.name,
        groups.len(),
        options.jobs.clamp(1, groups.len().max(1)),
        prepared.refused.len()
    );
    let started = std::time::Instant::now();
    let mut merged = if runnable == 0 { Merged::empty() } else { run_planned(&options.worker_exe, &prepared.base, groups, options.jobs)? };
    merged.failures.extend(prepared.refused);
    let corner = Publish { root: &options.root, tree, kit, corner_name, cells, shipped: &prepared.shipped, flags: &prepared.flags, fingerprint: prepared.base.fingerprint.digest() };
    let mut outcome = corner.write(prepared.corner, merged, earlier)?;
    outcome.wall = Some(started.elapsed().as_secs_f64());
    Ok(outcome)
}


pub struct Publish<'a> {
    pub root: &'a Path,
    pub tree: &'a Path,
    pub kit: &'a Kit,
    pub corner_name: &'a str,
    /// in the order asked
    pub cells: &'a [String],
    pub shipped: &'a Library,
    pub flags: &'a str,
    pub fingerprint: String,
}

/// A cell run again takes its old place, a new one goes last in the order asked, and
/// every other cell is kept.
pub fn merge_cells(earlier: Option<CornerResults>, asked: &[String], mut merged: Merged) -> (Vec<CellResult>, Vec<CellFailure>) {
    let order: BTreeMap<&String, usize> = asked.iter().enumerate().map(|(i, c)| (c, i)).collect();
    merged.cells.sort_by_key(|c| order.get(&c.cell).copied().unwrap_or(usize::MAX));
    merged.failures.sort_by_key(|f| order.get(&f.cell).copied().unwrap_or(usize::MAX));
    let Some(earlier) = earlier else { return (merged.cells, merged.failures) };

    let mut fresh: BTreeMap<String, CellResult> = merged.cells.into_iter().map(|c| (c.cell.clone(), c)).collect();
    let mut cells = Vec::new();
    for old in earlier.cells {
        if !order.contains_key(&old.cell) {
            cells.push(old);
        } else if let Some(new) = fresh.remove(&old.cell) {
            cells.push(new);
        }
    }
    let mut rest: Vec<CellResult> = fresh.into_values().collect();
    rest.sort_by_key(|c| order.get(&c.cell).copied().unwrap_or(usize::MAX));
    cells.extend(rest);
    let mut failures: Vec<CellFailure> = earlier.failures.into_iter().filter(|f| !order.contains_key(&f.cell)).collect();
    failures.extend(merged.failures);
    (cells, failures)
}

impl Publish<'_> {
    /// Each file is written beside its place and renamed into it.
    pub fn write(&self, corner: Corner, merged: Merged, earlier: Option<CornerResults>) -> Result<CornerOutcome> {
        let (kit, corner_name) = (self.kit, self.corner_name);
        let liberty_out = results::liberty_path(self.tree, &kit.name, corner_name);
        let results_out = results::results_path(self.tree, &kit.name, corner_name);
        let report = results::report_path(self.tree, &kit.name, corner_name);
        let unpublished = results::unpublished_liberty_path(self.tree, &kit.name, corner_name);
        let asked: Vec<String> = self.cells.iter().map(|c| kit.cell_name(c)).collect();

        // merge with earlier results
        let simulated = merged.cells.len();
        let closure = open_closures(&merged.cells);
        let this_run: Vec<CellFailure> = merged.failures.clone();
        let (model_loads, workers, groups, parallel, seconds, peak_kb) =
            (merged.model_loads, merged.workers, merged.groups, merged.parallel, merged.seconds, merged.peak_kb);
        let (cells, failures) = merge_cells(earlier, &asked, merged);
        let results = CornerResults { kit: kit.name.clone(), corner: corner.clone(), model_loads, workers, cells, failures, fingerprint: self.fingerprint.clone() };
        let model = liberty::library(&kit.name, &corner, self.shipped, &results.cells).map_err(|e| anyhow!("{}: {e}", liberty_out.display()))?;
        let text = write::library(&model);

        // results and library
        write_atomic(&results_out, &serde_json::to_string_pretty(&results)?)?;
        let publishes = kit.writes_library(corner_name);
        if !results.cells.is_empty() && publishes {
            write_atomic(&liberty_out, &text)?;
        } else if liberty_out.exists() {
            // the results hold no library here, so none may stand beside them
            std::fs::remove_file(&liberty_out).with_context(|| format!("cannot remove {}", liberty_out.display()))?;
        }

        // unpublished library for the benches
        if !results.cells.is_empty() && !publishes {
            write_atomic(&unpublished, &text)?;
        } else if unpublished.exists() {
            std::fs::remove_file(&unpublished).with_context(|| format!("cannot remove {}", unpublished.display()))?;
        }
        write_atomic(&report.join("flags.md"), self.flags)?;

        // split charts
        for reason in plot::write_all(&report, &kit.name, corner_name, &results.cells).map_err(anyhow::Error::msg)? {
            eprintln!("{} {corner_name}: no split chart for {reason}", kit.name);
        }

        // audit, which leaves the results on failure
        let audited = if self.tree == self.root.join("build") {
            audit::after_characterise(self.root, kit, corner_name).map(|_| ())
        } else {
            let args = audit::AuditArgs {
                kits: vec![kit.name.clone()],
                corners: vec![corner_name.to_string()],
                results: Some(self.tree.join("results")),
                report: Some(self.tree.join("report")),
            };
            audit::main(self.root, &args).map(|_| ())
        };
        let audit = audited.map(|_| report.join("audit.md")).map_err(|error| format!("{error:#}"));
        Ok(CornerOutcome {
            corner: corner_name.to_string(),
            liberty: liberty_out,
            results: results_out,
            written: results.cells.len(),
            simulated,
            failures: this_run,
            model_loads,
            workers,
            groups,
            parallel,
            seconds,
            wall: None,
            peak_kb,
            closure,
            skipped: Vec::new(),
            not_combinational: 0,
            report,
            audit,
        })
    }
}


// run summary

pub fn summary(out: Out, kit: &str, outcome: &CornerOutcome) {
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
    if !outcome.closure.is_empty() {
        out.line(format!("  split not closed   {} states", outcome.closure.len()));
        for state in &outcome.closure {
            out.line(format!("    {state}"));
        }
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

/// true on any failure
pub fn report(out: Out, kit: &str, outcome: &CornerOutcome) -> bool {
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
    for state in &outcome.closure {
        eprintln!("{kit} {}: {state}", outcome.corner);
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

/// as `cell when: figure`
pub fn open_closures(cells: &[CellResult]) -> Vec<String> {
    let mut open = Vec::new();
    for cell in cells {
        for state in &cell.states {
            if let Some(problem) = state.split.as_ref().and_then(|split| split.closure.as_ref()) {
                open.push(format!("{} {}: {problem}", cell.cell, state.when));
            }
        }
    }
    open
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner() -> Corner {
        serde_json::from_value(serde_json::json!({
            "name": "typ_1p20V_25C", "library": "lib", "liberty": "/lib", "section": "mos_tt", "process": 1.0,
            "temperature": 25.0, "voltage": 1.2, "leakage_unit": "1pW", "leakage_unit_watts": 1e-12,
            "capacitance_unit": "1pf", "capacitance_unit_farads": 1e-12, "voltage_map": []
        }))
        .unwrap()
    }

    fn merged_of(cells: &[&str], failures: &[&str]) -> Merged {
        let mut merged = Merged::empty();
        merged.cells = cells.iter().map(|name| CellResult::bare(name, 1.2)).collect();
        merged.failures = failures.iter().map(|name| CellFailure { cell: name.to_string(), reason: "r".into(), log: String::new(), fingerprint: String::new() }).collect();
        merged
    }

    fn earlier_of(cells: &[&str], failures: &[&str]) -> CornerResults {
        let merged = merged_of(cells, failures);
        CornerResults { kit: "k".into(), corner: corner(), model_loads: 0, workers: 0, cells: merged.cells, failures: merged.failures, fingerprint: String::new() }
    }

    fn strings(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn cells_run_again_keep_their_place_and_new_ones_follow_in_either_order() {
        for asked in [["c", "x"], ["x", "c"]] {
            let earlier = earlier_of(&["a", "b", "c"], &["f"]);
            let (cells, failures) = merge_cells(Some(earlier), &strings(&asked), merged_of(&["x", "c"], &[]));
            let names: Vec<&str> = cells.iter().map(|c| c.cell.as_str()).collect();
            assert_eq!(names, ["a", "b", "c", "x"]);
            assert_eq!(failures.iter().map(|f| f.cell.as_str()).collect::<Vec<_>>(), ["f"]);
        }

        // failures and passes swap places
        let (cells, failures) = merge_cells(Some(earlier_of(&["a", "b"], &["f"])), &strings(&["a", "f"]), merged_of(&["f"], &["a"]));
        assert_eq!(cells.iter().map(|c| c.cell.as_str()).collect::<Vec<_>>(), ["b", "f"]);
        assert_eq!(failures.iter().map(|f| f.cell.as_str()).collect::<Vec<_>>(), ["a"]);

        // nothing earlier, order asked
        let (cells, _) = merge_cells(None, &strings(&["b", "a"]), merged_of(&["a", "b"], &[]));
        assert_eq!(cells.iter().map(|c| c.cell.as_str()).collect::<Vec<_>>(), ["b", "a"]);
    }

    #[test]
    fn kept_cells_from_other_inputs_are_named() {
        let kit = Kit::by_name(Path::new(env!("CARGO_MANIFEST_DIR")), "sg13g2").unwrap();
        let mut earlier = earlier_of(&["sg13g2_inv_1", "sg13g2_nand2_1"], &["sg13g2_nor2_1"]);
        for cell in &mut earlier.cells {
            cell.fingerprint = "new".into();
        }
        earlier.cells[1].fingerprint = "old".into();
        let file = Path::new("/tree/results/sg13g2/typ.json");
        let error = check_earlier(Some(&earlier), &strings(&["inv_1"]), &kit, "new", file).unwrap_err().to_string();
        assert!(error.contains("2 cells") && error.contains("sg13g2_nand2_1 sg13g2_nor2_1"), "{error}");

        // run again, no check
        assert!(check_earlier(Some(&earlier), &strings(&["nand2_1", "nor2_1"]), &kit, "new", file).is_ok());
        assert!(check_earlier(None, &[], &kit, "new", file).is_ok());
    }

    #[test]
    fn each_selection_has_its_tree() {
        let options = |all: bool, out: Option<&str>| Options {
            root: PathBuf::from("/project"),
            kit: "sg13g2".into(),
            corners: Vec::new(),
            cells: Vec::new(),
            jobs: 1,
            worker_exe: PathBuf::new(),
            all,
            combinational: false,
            out: out.map(PathBuf::from),
            fresh: false,
        };
        assert_eq!(options(false, None).tree(), Path::new("/project/build"));
        assert_eq!(options(true, None).tree(), Path::new("/project/build/all"));
        assert_eq!(options(true, Some("/elsewhere")).tree(), Path::new("/elsewhere"));
    }


    fn split_state(when: &str, parts_total: f64, power: f64) -> crate::results::StateResult {
        let parts = crate::results::split::Parts { subthreshold: parts_total, gate: 0.0, junction: 0.0 };
        let split = crate::results::split::finish(parts, Vec::new(), 1.2, None).unwrap().closed(power);
        crate::results::StateResult { split: Some(split), ..crate::results::StateResult::bare(when, power) }
    }

    #[test]
    fn a_split_past_its_closure_is_named_with_the_figure() {
        let mut cell = CellResult::bare("nand2_1", 1.2);
        cell.states = vec![split_state("!A&!B", 1e-12, 1e-12 * 1.000_999), split_state("A&B", 1e-12, 1e-12 * 1.001_01)];
        let open = open_closures(&[cell]);
        assert_eq!(open.len(), 1, "{open:?}");
        assert!(open[0].starts_with("nand2_1 A&B: split parts sum to 1.000000e-12 W against 1.001010e-12 W") && open[0].contains("0.101 %"), "{open:?}");
    }
}
