// `acleak plan` writes a run's jobs for another scheduler to run, and `acleak merge` gathers
// their results. The groups, the job files, the rule for failed cells and the written outputs
// are those of `characterise`, so both routes give the same results for the same groups.

use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::job::{CellJob, Job};
use super::results::{CellFailure, WorkerOutput};
use super::run::{self, CornerOutcome, KitSources, Merged, Options, Skipped};
use crate::kit::Kit;

/// One corner of a plan, as written to `FOLDER/KIT/CORNER/plan.json`.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CornerPlan {
    pub kit: String,
    pub corner: String,
    /// full cell names in the order asked
    pub cells: Vec<String>,
    pub refused: Vec<CellFailure>,
    pub skipped: Skipped,
    pub not_combinational: usize,
    pub worker_exe: PathBuf,
    pub jobs: Vec<PlannedJob>,
    /// the run that every job and result of this plan names
    #[serde(default)]
    pub run: String,
    /// output tree the merge publishes into, and whether it drops the corner's earlier results
    #[serde(default)]
    pub tree: PathBuf,
    #[serde(default)]
    pub fresh: bool,
    #[serde(default)]
    pub fingerprint: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct PlannedJob {
    pub worker: usize,
    pub file: PathBuf,
    pub cells: Vec<String>,
    /// the job whose outcome sent these cells to run again
    #[serde(default)]
    pub again_of: Option<usize>,
    /// restarts of a single cell whose worker failed as a whole
    #[serde(default)]
    pub attempt: usize,
}

impl CornerPlan {
    pub fn commands(&self) -> Vec<String> {
        self.jobs.iter().map(|job| command(&self.worker_exe, &job.file)).collect()
    }
}

/// What merging one corner gave.
pub enum Merge {
    Written(CornerOutcome),
    /// jobs without a usable result, each with its reason, and cells that failed in a shared job,
    /// planned again alone; nothing is written until the commands have run and a merge finds every result
    Again { problems: Vec<String>, cells: Vec<String>, commands: Vec<String> },
}

/// The shell command of one job.
pub fn command(worker_exe: &Path, job_file: &Path) -> String {
    format!("{} worker {}", shell_word(&worker_exe.display().to_string()), shell_word(&job_file.display().to_string()))
}

fn shell_word(word: &str) -> String {
    let plain = |c: char| c.is_ascii_alphanumeric() || "/._-+=:,@%".contains(c);
    if !word.is_empty() && word.chars().all(plain) {
        word.to_string()
    } else {
        format!("'{}'", word.replace('\'', r"'\''"))
    }
}

fn names(cells: &[CellJob]) -> Vec<String> {
    cells.iter().map(|cell| cell.name.clone()).collect()
}

/// A job file is read on other machines, so every path it holds must be absolute.
fn check_absolute(kit: &Kit) -> Result<()> {
    let models = std::iter::once(&kit.model_library).chain(kit.extra_models.iter().map(|(library, _)| library));
    for path in models.chain(&kit.osdi) {
        if !path.is_absolute() {
            bail!("{}: {} is a relative path, and a job file needs absolute ones (set PDK_ROOT to an absolute path)", kit.file.display(), path.display());
        }
    }
    Ok(())
}

/// Write the jobs of every corner that `characterise` would run with these options below `folder`.
/// Every input is read and checked before the folder is touched.
pub fn plan(options: &Options, folder: &Path) -> Result<Vec<CornerPlan>> {
    let folder = std::path::absolute(folder).with_context(|| folder.display().to_string())?;
    let kit = Kit::by_name(&options.root, &options.kit)?;
    kit.check_files()?;
    check_absolute(&kit)?;
    let sources = KitSources::read(&options.root, &kit)?;
    let corners = if options.corners.is_empty() { kit.sample_corners.clone() } else { options.corners.clone() };

    let mut ready = Vec::new();
    for corner_name in &corners {
        let selected = run::select(options, &kit, corner_name)?;
        let prepared = run::prepare_with(&options.root, &kit, corner_name, &selected.cells, &sources)?;
        if prepared.cells.is_empty() {
            bail!("{} {corner_name}: no cell to run, {} refused", kit.name, prepared.refused.len());
        }
        ready.push((corner_name, selected, prepared));
    }

    let mut plans = Vec::new();
    for (corner_name, selected, prepared) in ready {
        let mut base = prepared.base;
        base.run_dir = folder.join(&kit.name).join(corner_name);

        // jobs and results of an earlier plan of this corner must not reach the next merge
        if base.run_dir.exists() {
            std::fs::remove_dir_all(&base.run_dir).with_context(|| format!("cannot clear {}", base.run_dir.display()))?;
        }
        std::fs::create_dir_all(&base.run_dir).with_context(|| base.run_dir.display().to_string())?;

        let mut jobs = Vec::new();
        for (index, group) in run::groups(prepared.cells, options.jobs).into_iter().enumerate() {
            let job = run::group_job(&base, index, group);
            let file = run::write_job(&job)?;
            jobs.push(PlannedJob { worker: index, file, cells: names(&job.cells), again_of: None, attempt: 0 });
        }
        let plan = CornerPlan {
            kit: kit.name.clone(),
            corner: corner_name.clone(),
            cells: selected.cells,
            refused: prepared.refused,
            skipped: selected.skipped,
            not_combinational: selected.not_combinational,
            worker_exe: options.worker_exe.clone(),
            jobs,
            run: base.run.clone(),
            tree: options.tree(),
            fresh: options.fresh,
            fingerprint: base.fingerprint.digest(),
        };
        write_plan(&base.run_dir, &plan)?;
        plans.push(plan);
    }
    Ok(plans)
}

fn write_plan(corner_dir: &Path, plan: &CornerPlan) -> Result<()> {
    run::write_atomic(&corner_dir.join("plan.json"), &serde_json::to_string_pretty(plan)?)
}

fn read_plan(corner_dir: &Path) -> Result<CornerPlan> {
    let file = corner_dir.join("plan.json");
    let text = std::fs::read_to_string(&file).with_context(|| format!("{}: cannot read plan", file.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: garbled plan", file.display()))
}

/// Names of the folders in `folder`, sorted; a folder that does not exist has none.
fn subfolders(folder: &Path) -> Vec<String> {
    let Ok(entries) = std::fs::read_dir(folder) else { return Vec::new() };
    let mut names: Vec<String> = entries
        .filter_map(|entry| entry.ok())
        .filter(|entry| entry.path().is_dir())
        .filter_map(|entry| entry.file_name().to_str().map(str::to_string))
        .collect();
    names.sort();
    names
}

/// Corners of a kit planned below `folder`.
fn planned_corners_of(folder: &Path, kit: &str) -> Vec<String> {
    let kit_folder = folder.join(kit);
    subfolders(&kit_folder).into_iter().filter(|corner| kit_folder.join(corner).join("plan.json").is_file()).collect()
}

/// Kits and corners a merge takes: those planned below `folder`, narrowed to the kits and corners
/// named. A kit or corner named but not planned fails when its plan is read.
pub fn planned_corners(root: &Path, folder: &Path, kits: &[String], corners: &[String]) -> Result<Vec<(Kit, Vec<String>)>> {
    if !folder.is_dir() {
        bail!("{}: no such plan folder", folder.display());
    }
    let kit_names = if kits.is_empty() {
        subfolders(folder).into_iter().filter(|kit| !planned_corners_of(folder, kit).is_empty()).collect()
    } else {
        kits.to_vec()
    };
    if kit_names.is_empty() {
        bail!("{}: holds no plan (no KIT/CORNER/plan.json below it)", folder.display());
    }

    let mut taken = Vec::new();
    for name in &kit_names {
        let kit = Kit::by_name(root, name)?;
        let planned = planned_corners_of(folder, &kit.name);
        let chosen = match (corners.is_empty(), kits.is_empty()) {
            (true, _) => planned,
            (false, false) => corners.to_vec(),
            (false, true) => corners.iter().filter(|c| planned.contains(c)).cloned().collect(),
        };
        if chosen.is_empty() && corners.is_empty() {
            bail!("{}: holds no plan of kit {}", folder.display(), kit.name);
        }
        if !chosen.is_empty() {
            taken.push((kit, chosen));
        }
    }
    for corner in corners {
        if !taken.iter().any(|(_, chosen)| chosen.contains(corner)) {
            bail!("{}: holds no plan of corner {corner}", folder.display());
        }
    }
    Ok(taken)
}

/// A group sent to run again that the plan has not met yet.
struct Open {
    from: usize,
    cells: Vec<CellJob>,
    attempt: usize,
    base: Job,
}

/// Gather the results of one planned corner and publish them as `characterise` does. Every job
/// without a usable result is named at once with its command, cells that failed in a job of
/// several cells are planned again alone, and nothing is written until every job has its result.
pub fn merge_corner(root: &Path, kit: &Kit, folder: &Path, corner_name: &str) -> Result<Merge> {
    let folder = std::path::absolute(folder).with_context(|| folder.display().to_string())?;
    let corner_dir = folder.join(&kit.name).join(corner_name);
    let mut plan = read_plan(&corner_dir)?;
    if plan.kit != kit.name || plan.corner != corner_name {
        bail!("{}: plan of {} {}, not of {} {corner_name}", corner_dir.join("plan.json").display(), plan.kit, plan.corner, kit.name);
    }

    // the inputs as they are now must be those the plan was written from
    let sources = KitSources::read(root, kit)?;
    let now = run::prepare_with(root, kit, corner_name, &plan.cells, &sources)?;
    let digest = now.base.fingerprint.digest();
    if digest != plan.fingerprint {
        bail!(
            "the inputs of {} {corner_name} have changed since the plan was written (model cards, OSDI files, netlist, shipped Liberty, kit file, ngspice or acleak), so plan the corner again",
            kit.name
        );
    }

    let mut merged = Merged::empty();
    let mut open: Vec<Open> = Vec::new();
    let mut problems = Vec::new();
    let mut commands = Vec::new();
    for planned in &plan.jobs {
        let name = format!("job worker-{} ({})", planned.worker, planned.file.display());
        let job = match read_job(&plan, planned) {
            Ok(job) => job,
            Err(err) => {
                problems.push(format!("{err:#}"));
                continue;
            }
        };
        if let Some(from) = planned.again_of {
            let asked = open.iter().position(|o| o.from == from && o.attempt == planned.attempt && names(&o.cells) == planned.cells);
            match asked {
                Some(index) => {
                    open.remove(index);
                }
                None => {
                    problems.push(format!(
                        "{name} runs {} again, which job worker-{from} did not ask for, so plan the corner again",
                        planned.cells.join(" ")
                    ));
                    continue;
                }
            }
        }

        let output = match read_result(planned, &job, &digest) {
            Ok(output) => output,
            Err(reason) => {
                problems.push(reason);
                commands.push(command(&plan.worker_exe, &planned.file));
                continue;
            }
        };
        merged.workers += 1;
        merged.model_loads += output.model_loads;
        merged.seconds += output.seconds;
        merged.peak_kb = merged.peak_kb.max(output.peak_kb);
        let log = job.run_dir.join("ngspice.log").display().to_string();
        let mut settled = run::settle(job.cells.clone(), planned.attempt, output.cells, output.failures, output.group_error, &log);
        for failure in &mut settled.failed {
            failure.fingerprint = digest.clone();
        }
        merged.cells.extend(settled.done);
        merged.failures.extend(settled.failed);
        open.extend(settled.again.into_iter().map(|(cells, attempt)| Open { from: planned.worker, cells, attempt, base: job.clone() }));
    }

    // cells to run again, each in a job of its own
    let mut cells = Vec::new();
    if !open.is_empty() {
        let first = plan.jobs.iter().map(|job| job.worker + 1).max().unwrap_or(0);
        for (next, again) in (first..).zip(open) {
            let mut base = again.base;
            base.run_dir = corner_dir.clone();
            let job = run::group_job(&base, next, again.cells);
            let file = run::write_job(&job)?;
            commands.push(command(&plan.worker_exe, &file));
            cells.extend(names(&job.cells));
            plan.jobs.push(PlannedJob { worker: next, file, cells: names(&job.cells), again_of: Some(again.from), attempt: again.attempt });
        }
        write_plan(&corner_dir, &plan)?;
    }
    if !problems.is_empty() || !cells.is_empty() {
        return Ok(Merge::Again { problems, cells, commands });
    }

    // publish under the corner's lock, merged into the tree's earlier results
    merged.groups = plan.jobs.iter().filter(|job| job.again_of.is_none()).count();
    merged.failures.extend(plan.refused.clone());
    let tree = if plan.tree.as_os_str().is_empty() { root.join("build") } else { plan.tree.clone() };
    let _lock = run::Lock::take(&tree, &kit.name, corner_name, &plan.run)?;
    let earlier = if plan.fresh { None } else { run::read_earlier(&tree, kit, corner_name)? };
    run::check_earlier(earlier.as_ref(), &plan.cells, kit, &digest, &run::results_path(&tree, kit, corner_name))?;
    let publish = run::Publish {
        root,
        tree: &tree,
        kit,
        corner_name,
        cells: &plan.cells,
        shipped: &now.shipped,
        flags: &now.flags,
        fingerprint: digest.clone(),
    };
    let mut outcome = publish.write(now.corner, merged, earlier)?;
    outcome.skipped = plan.skipped;
    outcome.not_combinational = plan.not_combinational;
    Ok(Merge::Written(outcome))
}

fn read_job(plan: &CornerPlan, planned: &PlannedJob) -> Result<Job> {
    let file = &planned.file;
    let name = format!("job worker-{} ({})", planned.worker, file.display());
    let text = std::fs::read_to_string(file).with_context(|| format!("{name}: cannot read the job file"))?;
    let job: Job = serde_json::from_str(&text).with_context(|| format!("{name}: garbled job file"))?;
    if job.kit != plan.kit || job.corner.name != plan.corner || job.worker != planned.worker || job.run != plan.run {
        bail!(
            "{name}: holds worker {} of run `{}` of {} {}, not worker {} of run `{}` of {} {}",
            job.worker,
            job.run,
            job.kit,
            job.corner.name,
            planned.worker,
            plan.run,
            plan.kit,
            plan.corner
        );
    }
    if names(&job.cells) != planned.cells {
        bail!("{name}: holds cells {}, but the plan gives {}", names(&job.cells).join(" "), planned.cells.join(" "));
    }
    if Some(job.run_dir.as_path()) != file.parent() {
        bail!("{name}: runs in {}, not in the folder of its job file, so the plan folder has moved and must be planned again", job.run_dir.display());
    }
    Ok(job)
}

/// The result a job's worker wrote. A missing or garbled result, one that is not this job's or
/// one from other inputs is refused with the job named.
fn read_result(planned: &PlannedJob, job: &Job, digest: &str) -> std::result::Result<WorkerOutput, String> {
    let file = job.run_dir.join("result.json");
    let name = format!("job worker-{} ({})", planned.worker, planned.file.display());
    let Ok(text) = std::fs::read_to_string(&file) else {
        return Err(format!("{name} wrote no {}", file.display()));
    };
    let output: WorkerOutput = serde_json::from_str(&text).map_err(|e| format!("{name}: garbled result {}: {e}", file.display()))?;
    run::check_own(job, &output, &file).map_err(|reason| format!("{name}: {reason}"))?;
    if !output.inputs_differ.is_empty() {
        return Err(format!("{name} ran where the inputs differ from the plan's: {}", output.inputs_differ.join("; ")));
    }
    let foreign: Vec<&str> = output
        .cells
        .iter()
        .filter(|c| c.fingerprint != digest)
        .map(|c| c.cell.as_str())
        .chain(output.failures.iter().filter(|f| f.fingerprint != digest).map(|f| f.cell.as_str()))
        .collect();
    if output.fingerprint != digest || !foreign.is_empty() {
        let list = if foreign.is_empty() { "none".to_string() } else { foreign.join(" ") };
        return Err(format!("{name}: {} was simulated from other inputs than the plan's (cells {list})", file.display()));
    }
    if output.group_error.is_none() {
        let mut given: Vec<String> = output.cells.iter().map(|c| c.cell.clone()).chain(output.failures.iter().map(|f| f.cell.clone())).collect();
        let mut expected = planned.cells.clone();
        given.sort();
        expected.sort();
        if given != expected {
            let list = |cells: &[String]| if cells.is_empty() { "none".to_string() } else { cells.join(" ") };
            return Err(format!("{name}: {} gives cells {}, but the job ran {}", file.display(), list(&given), list(&expected)));
        }
    }
    Ok(output)
}

/// Merge every corner taken, each on its own. A corner that fails or must run jobs again
/// leaves its published library, results and report as they were.
pub fn merge(root: &Path, folder: &Path, kits: &[String], corners: &[String]) -> Result<Vec<(String, String, Result<Merge>)>> {
    let mut merges = Vec::new();
    for (kit, chosen) in planned_corners(root, folder, kits, corners)? {
        for corner in chosen {
            let merge = merge_corner(root, &kit, folder, &corner);
            merges.push((kit.name.clone(), corner, merge));
        }
    }
    Ok(merges)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::results::CellResult;
    use crate::characterise::run::{settle, RESTARTS};

    fn cell(name: &str) -> CellJob {
        CellJob::bare(name, 1.2)
    }

    fn result(name: &str) -> CellResult {
        CellResult::bare(name, 1.2)
    }

    fn failure(name: &str) -> CellFailure {
        CellFailure { cell: name.into(), reason: "Timestep too small".into(), log: "group.log".into(), fingerprint: String::new() }
    }

    fn again(settled: &run::Settled) -> Vec<(Vec<String>, usize)> {
        settled.again.iter().map(|(cells, attempt)| (names(cells), *attempt)).collect()
    }

    #[test]
    fn a_cell_failed_in_a_group_runs_again_alone_in_either_order() {
        for (failing, passing) in [("antennanp", "inv_1"), ("inv_1", "antennanp")] {
            let group = vec![cell("antennanp"), cell("inv_1")];
            let settled = settle(group, 0, vec![result(passing)], vec![failure(failing)], None, "w.log");
            assert_eq!(settled.done.iter().map(|c| c.cell.as_str()).collect::<Vec<_>>(), [passing]);
            assert!(settled.failed.is_empty());
            assert_eq!(again(&settled), [(vec![failing.to_string()], 0)]);
        }
    }

    #[test]
    fn a_cell_failed_alone_is_final() {
        let settled = settle(vec![cell("antennanp")], 0, Vec::new(), vec![failure("antennanp")], None, "w.log");
        assert!(settled.again.is_empty());
        assert_eq!(settled.failed.len(), 1);
        assert_eq!(settled.failed[0].log, "group.log");
    }

    #[test]
    fn a_group_error_splits_every_cell() {
        let group = vec![cell("nand2_1"), cell("inv_1")];
        let settled = settle(group, 0, Vec::new(), Vec::new(), Some("ngspice exited".into()), "w.log");
        assert_eq!(again(&settled), [(vec!["nand2_1".to_string()], 0), (vec!["inv_1".to_string()], 0)]);
        assert!(settled.failed.is_empty());
    }

    #[test]
    fn a_single_cell_restarts_up_to_the_limit() {
        let error = || Some("ngspice exited".to_string());
        let last = settle(vec![cell("inv_1")], RESTARTS - 1, Vec::new(), Vec::new(), error(), "w.log");
        assert_eq!(again(&last), [(vec!["inv_1".to_string()], RESTARTS)]);
        let past = settle(vec![cell("inv_1")], RESTARTS, Vec::new(), Vec::new(), error(), "w.log");
        assert!(past.again.is_empty());
        assert_eq!(past.failed.len(), 1);
        assert_eq!((past.failed[0].reason.as_str(), past.failed[0].log.as_str()), ("ngspice exited", "w.log"));
    }

    #[test]
    fn plain_words_stay_bare_and_others_are_quoted() {
        assert_eq!(shell_word("/tmp/plan/sg13g2/typ_1p20V_25C/worker-0/job.json"), "/tmp/plan/sg13g2/typ_1p20V_25C/worker-0/job.json");
        assert_eq!(shell_word("/tmp/my plan/job.json"), "'/tmp/my plan/job.json'");
        assert_eq!(shell_word("/tmp/it's/job.json"), r"'/tmp/it'\''s/job.json'");
        assert_eq!(shell_word(""), "''");
        assert_eq!(command(Path::new("/opt/acleak"), Path::new("/p/job.json")), "/opt/acleak worker /p/job.json");
    }
}
