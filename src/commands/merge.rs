// acleak merge

use std::path::Path;
use std::process::ExitCode;

use anyhow::{bail, Context, Result};

use super::characterise::{check_earlier, read_earlier, report, Publish};
use super::plan::{command, names, read_plan, write_plan, CornerPlan, PlannedJob};
use super::{exit, Lock, Out};
use crate::characterise::job::{CellJob, Job};
use crate::characterise::run::{self, KitSources, Merged};
use crate::kit::{project_root, Kit};
use crate::results::{self, CornerResults, WorkerOutput};

pub fn main(kits: &[String], corners: &[String], folder: &Path) -> ExitCode {
    let merges = match merge(&project_root(), folder, kits, corners) {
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

pub enum Merge {
    Written(super::characterise::CornerOutcome),
    /// Nothing is written until the commands have run and a merge finds every result.
    Again { problems: Vec<String>, cells: Vec<String>, commands: Vec<String> },
}


/// none for a missing folder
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

fn planned_corners_of(folder: &Path, kit: &str) -> Vec<String> {
    let kit_folder = folder.join(kit);
    subfolders(&kit_folder).into_iter().filter(|corner| kit_folder.join(corner).join("plan.json").is_file()).collect()
}

/// A kit or corner named but not planned fails when its plan is read.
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

struct Open {
    from: usize,
    cells: Vec<CellJob>,
    attempt: usize,
    base: Job,
}

/// Every job without a usable result is named at once with its command, cells that
/// failed in a shared job are planned again alone, and nothing is written until every job
/// has its result.
pub fn merge_corner(root: &Path, kit: &Kit, folder: &Path, corner_name: &str) -> Result<Merge> {
    let folder = std::path::absolute(folder).with_context(|| folder.display().to_string())?;
    let corner_dir = folder.join(&kit.name).join(corner_name);
    let mut plan = read_plan(&corner_dir)?;
    if plan.kit != kit.name || plan.corner != corner_name {
        bail!("{}: plan of {} {}, not of {} {corner_name}", corner_dir.join("plan.json").display(), plan.kit, plan.corner, kit.name);
    }

    // inputs unchanged since the plan
    let sources = KitSources::read(root, kit)?;
    let now = run::prepare_with(root, kit, corner_name, &plan.cells, &sources)?;
    let digest = now.base.fingerprint.digest();
    if digest != plan.fingerprint {
        bail!(
            "the inputs of {} {corner_name} have changed since the plan was written (model cards, OSDI files, netlist, shipped Liberty, kit file, ngspice or acleak), so plan the corner again",
            kit.name
        );
    }

    // results of each job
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

        // result of the job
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

    // cells run again alone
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

    // publish under the lock
    merged.groups = plan.jobs.iter().filter(|job| job.again_of.is_none()).count();
    merged.failures.extend(plan.refused.clone());
    let tree = if plan.tree.as_os_str().is_empty() { root.join("build") } else { plan.tree.clone() };
    let _lock = Lock::take(&tree, &kit.name, corner_name, &plan.run)?;
    let earlier: Option<CornerResults> = if plan.fresh { None } else { read_earlier(&tree, kit, corner_name)? };
    check_earlier(earlier.as_ref(), &plan.cells, kit, &digest, &results::results_path(&tree, &kit.name, corner_name))?;
    let publish = Publish {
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

/// A missing or garbled result, another job's, or one from other inputs is refused.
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

/// A corner that fails or must run jobs again leaves its published files as they were.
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

