// acleak plan, one shell command a job

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::characterise::{select, Options, Selection, Skipped};
use super::exit;
use crate::characterise::job::CellJob;
use crate::characterise::run::{self, KitSources};
use crate::files::write_atomic;
use crate::kit::Kit;
use crate::results::CellFailure;

pub fn main(selection: &Selection, folder: &Path) -> ExitCode {
    let mut failed = false;
    for kit in selection.kits() {
        let plans = selection.options(&kit).map_err(anyhow::Error::msg).and_then(|options| plan(&options, folder));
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

/// stored as `FOLDER/KIT/CORNER/plan.json`
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CornerPlan {
    pub kit: String,
    pub corner: String,
    /// full names, order asked
    pub cells: Vec<String>,
    pub refused: Vec<CellFailure>,
    pub skipped: Skipped,
    pub not_combinational: usize,
    pub worker_exe: PathBuf,
    pub jobs: Vec<PlannedJob>,
    /// named by every job and result
    #[serde(default)]
    pub run: String,
    /// output tree of the plan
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
    /// the job that sent these cells again
    #[serde(default)]
    pub again_of: Option<usize>,
    /// restarts of a failed cell
    #[serde(default)]
    pub attempt: usize,
}

impl CornerPlan {
    pub fn commands(&self) -> Vec<String> {
        self.jobs.iter().map(|job| command(&self.worker_exe, &job.file)).collect()
    }
}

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

pub(super) fn names(cells: &[CellJob]) -> Vec<String> {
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

/// The groups, job files and failed-cell rule are those of `characterise`, so both routes give
/// the same results. Every input is read and checked before the folder is touched.
pub fn plan(options: &Options, folder: &Path) -> Result<Vec<CornerPlan>> {
    let folder = std::path::absolute(folder).with_context(|| folder.display().to_string())?;
    let kit = Kit::by_name(&options.root, &options.kit)?;
    kit.check_files()?;
    check_absolute(&kit)?;
    let sources = KitSources::read(&options.root, &kit)?;
    let corners = kit.corners(&options.corners)?;

    // every input first
    let mut ready = Vec::new();
    for corner_name in &corners {
        let selected = select(options, &kit, corner_name)?;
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

        // clear an earlier plan
        if base.run_dir.exists() {
            std::fs::remove_dir_all(&base.run_dir).with_context(|| format!("cannot clear {}", base.run_dir.display()))?;
        }
        std::fs::create_dir_all(&base.run_dir).with_context(|| base.run_dir.display().to_string())?;

        // one job a group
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

pub(super) fn write_plan(corner_dir: &Path, plan: &CornerPlan) -> Result<()> {
    write_atomic(&corner_dir.join("plan.json"), &serde_json::to_string_pretty(plan)?)
}

pub(super) fn read_plan(corner_dir: &Path) -> Result<CornerPlan> {
    let file = corner_dir.join("plan.json");
    let text = std::fs::read_to_string(&file).with_context(|| format!("{}: cannot read plan", file.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: garbled plan", file.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn plain_words_stay_bare_and_others_are_quoted() {
        assert_eq!(shell_word("/tmp/plan/sg13g2/typ_1p20V_25C/worker-0/job.json"), "/tmp/plan/sg13g2/typ_1p20V_25C/worker-0/job.json");
        assert_eq!(shell_word("/tmp/my plan/job.json"), "'/tmp/my plan/job.json'");
        assert_eq!(shell_word("/tmp/it's/job.json"), r"'/tmp/it'\''s/job.json'");
        assert_eq!(shell_word(""), "''");
        assert_eq!(command(Path::new("/opt/acleak"), Path::new("/p/job.json")), "/opt/acleak worker /p/job.json");
    }
}

