// `acleak plan`, each printed command run from elsewhere, then `acleak merge`

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use serde_json::Value;
use tempfile::TempDir;

mod common;
use common::{assert_fails, scratch_project, stderr};

const CORNER: &str = "typ_1p20V_25C";
const WITH_ANTENNA: [&str; 4] = ["antennanp", "inv_1", "nand2_1", "nor2_1"];

/// A throw-away project root with the crate's own kits and decks.
struct Project {
    root: TempDir,
    kit: &'static str,
    corner: &'static str,
}

impl Project {
    fn new() -> Project {
        Project::of("sg13g2", CORNER)
    }

    fn of(kit: &'static str, corner: &'static str) -> Project {
        let root = scratch_project();
        Project { root, kit, corner }
    }

    fn path(&self) -> &Path {
        self.root.path()
    }

    fn plan_folder(&self) -> PathBuf {
        self.path().join("plan")
    }

    fn corner_folder(&self) -> PathBuf {
        self.plan_folder().join(self.kit).join(self.corner)
    }

    /// acleak in the project root, as a user would start it there
    fn acleak(&self, args: &[&str]) -> Output {
        Command::new(env!("CARGO_BIN_EXE_acleak"))
            .args(args)
            .current_dir(self.path())
            .env("ACLEAK_ROOT", self.path())
            .output()
            .expect("acleak starts")
    }

    fn characterise(&self, cells: &[&str]) -> Output {
        let mut args = vec!["characterise", "--kit", self.kit, "--corner", self.corner, "-j", "1"];
        args.extend(cells.iter().flat_map(|cell| ["--cell", cell]));
        self.acleak(&args)
    }

    /// Plan the cells with a relative folder and return the printed commands.
    fn plan(&self, cells: &[&str]) -> Vec<String> {
        let mut args = vec!["plan", "--kit", self.kit, "--corner", self.corner, "-j", "1"];
        args.extend(cells.iter().flat_map(|cell| ["--cell", cell]));
        args.push("plan");
        let output = self.acleak(&args);
        assert!(output.status.success(), "plan failed:\n{}", String::from_utf8_lossy(&output.stderr));
        commands(&output)
    }

    fn merge(&self) -> Output {
        self.acleak(&["merge", "plan"])
    }

    fn plan_json(&self) -> Value {
        read_json(&self.corner_folder().join("plan.json"))
    }

    fn liberty(&self) -> PathBuf {
        let name = format!("acleak_{}_{}.lib", self.kit, self.corner);
        self.path().join("build/lib").join(self.kit).join(self.corner).join(name)
    }

    fn results(&self) -> PathBuf {
        self.path().join("build/results").join(self.kit).join(format!("{}.json", self.corner))
    }

    fn result_file(&self, worker: usize) -> PathBuf {
        self.corner_folder().join(format!("worker-{worker}")).join("result.json")
    }
}

fn commands(output: &Output) -> Vec<String> {
    String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect()
}

/// Run each command through the shell from a folder of its own, as another machine would.
fn run_all(commands: &[String]) {
    let elsewhere = tempfile::tempdir().expect("temporary folder");
    for command in commands {
        let output = Command::new("sh").arg("-c").arg(command).current_dir(elsewhere.path()).output().expect("sh starts");
        assert!(output.status.success(), "`{command}` failed:\n{}", String::from_utf8_lossy(&output.stderr));
    }
}

fn read_json(file: &Path) -> Value {
    let text = std::fs::read_to_string(file).unwrap_or_else(|err| panic!("{}: {err}", file.display()));
    serde_json::from_str(&text).unwrap_or_else(|err| panic!("{}: {err}", file.display()))
}

/// Every `log` entry names a run folder, which differs between the two routes.
fn without_logs(value: &mut Value) {
    match value {
        Value::Object(map) => {
            map.remove("log");
            map.values_mut().for_each(without_logs);
        }
        Value::Array(list) => list.iter_mut().for_each(without_logs),
        _ => {}
    }
}

/// Plan, run and merge cells in one project and characterise them in another; the libraries
/// must be equal byte for byte and the results equal but for the log paths.
fn compare_with_characterise(kit: &'static str, corner: &'static str, cells: &[&str], merges: usize) -> (Project, Output) {
    let reference = Project::of(kit, corner);
    let characterised = reference.characterise(cells);

    let planned = Project::of(kit, corner);
    let mut commands = planned.plan(cells);
    let mut merged = None;
    for _ in 0..merges {
        run_all(&commands);
        let output = planned.merge();
        commands = self::commands(&output);
        merged = Some(output);
    }
    let merged = merged.expect("at least one merge");
    assert_eq!(merged.status.success(), characterised.status.success(), "merge:\n{}\ncharacterise:\n{}", stderr(&merged), stderr(&characterised));

    let (mut expected, mut got) = (read_json(&reference.results()), read_json(&planned.results()));
    without_logs(&mut expected);
    without_logs(&mut got);
    assert_eq!(got, expected);
    let library = |project: &Project| std::fs::read_to_string(project.liberty()).expect("library written");
    assert_eq!(library(&planned), library(&reference));
    (planned, merged)
}

#[test]
fn plan_run_merge_writes_what_characterise_writes() {
    let cells = ["inv_1", "nand2_1", "nor2_1"];
    let (planned, merged) = compare_with_characterise("sg13g2", CORNER, &cells, 1);
    assert!(merged.status.success(), "{}", stderr(&merged));
    assert!(merged.stdout.is_empty(), "a merge prints only commands on stdout");
    let summary = stderr(&merged);
    assert!(summary.contains("cells written      3"), "{summary}");
    assert!(summary.contains("not known, the jobs ran outside acleak"), "{summary}");
    assert!(planned.path().join("build/report/sg13g2").join(CORNER).join("audit.md").is_file());

    // every path a job holds is absolute, the plan folder's among them
    let plan = planned.plan_json();
    for job in plan["jobs"].as_array().expect("jobs") {
        let file = PathBuf::from(job["file"].as_str().expect("job file"));
        assert!(file.is_absolute() && file.starts_with(planned.plan_folder()), "{}", file.display());
        let job = read_json(&file);
        assert!(Path::new(job["run_dir"].as_str().expect("run_dir")).is_absolute());
        for osdi in job["osdi"].as_array().expect("osdi") {
            assert!(Path::new(osdi.as_str().expect("osdi path")).is_absolute(), "{osdi}");
        }
        for line in job["model_lines"].as_array().expect("model lines") {
            let line = line.as_str().expect("model line");
            if line.to_ascii_lowercase().starts_with(".inc") || line.to_ascii_lowercase().starts_with(".lib") {
                assert!(line.split_whitespace().nth(1).is_some_and(|path| path.trim_matches('"').starts_with('/')), "{line}");
            }
        }
    }
}

#[test]
fn sky130_plan_run_merge_writes_what_characterise_writes() {
    let (_, merged) = compare_with_characterise("sky130hd", "tt_025C_1v80", &["inv_1", "nand2_1", "a221oi_1"], 1);
    assert!(merged.status.success(), "{}", stderr(&merged));
}

#[test]
fn a_cell_failed_in_a_shared_job_is_planned_again_alone() {
    // sg13g2_antennanp's capacitance transient stops with "Timestep too small" (an open row of the pending list),
    // and with these four cells -j 1 puts it in one job with inv_1
    let planned = Project::new();
    let commands = planned.plan(&WITH_ANTENNA);
    let jobs = planned.plan_json()["jobs"].clone();
    let shared = jobs.as_array().expect("jobs").iter().any(|job| job["cells"] == serde_json::json!(["sg13g2_antennanp", "sg13g2_inv_1"]));
    assert!(shared, "antennanp and inv_1 are not planned in one job: {jobs}");
    run_all(&commands);

    // the first merge writes nothing and plans the antenna cell alone
    let first = planned.merge();
    assert_fails(&first, &["sg13g2_antennanp", "planned again alone"]);
    let again = self::commands(&first);
    assert_eq!(again.len(), 1, "{again:?}");
    let follow_up = again[0].split_whitespace().last().expect("job file").to_string();
    assert!(again[0].starts_with('/') && follow_up.starts_with('/'), "{}", again[0]);
    assert_eq!(read_json(Path::new(&follow_up))["cells"].as_array().expect("cells").len(), 1);
    assert!(!planned.liberty().exists() && !planned.results().exists());

    // a second merge before the job has run names it
    assert_fails(&planned.merge(), &[&follow_up, "wrote no"]);
    assert!(commands.iter().all(|command| !command.contains(&follow_up)));

    // once run, the cell fails alone and inv_1 is written
    run_all(&again);
    let last = planned.merge();
    assert_fails(&last, &["sg13g2_antennanp failed", "Timestep too small"]);
    assert!(last.stdout.is_empty(), "{}", String::from_utf8_lossy(&last.stdout));
    let results = read_json(&planned.results());
    let written: Vec<&str> = results["cells"].as_array().expect("cells").iter().filter_map(|cell| cell["cell"].as_str()).collect();
    assert_eq!(written, ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]);
    assert_eq!(results["failures"][0]["cell"], "sg13g2_antennanp");
    let log = results["failures"][0]["log"].as_str().expect("log");
    assert!(Path::new(&follow_up).parent().is_some_and(|folder| log.starts_with(&*folder.to_string_lossy())), "{log}");
}

#[test]
fn failed_cell_merges_as_characterise_gives_it() {
    compare_with_characterise("sg13g2", CORNER, &WITH_ANTENNA, 2);
}

#[test]
fn follow_up_that_no_job_asked_for_fails() {
    let planned = Project::new();
    run_all(&planned.plan(&WITH_ANTENNA));
    let first = planned.merge();
    assert!(!first.status.success());
    let file = planned.corner_folder().join("plan.json");
    let mut plan = read_json(&file);
    let jobs = plan["jobs"].as_array_mut().expect("jobs");
    let last = jobs.last_mut().expect("a follow-up job");
    assert!(last["again_of"].is_u64(), "{last}");
    last["again_of"] = serde_json::json!(7);
    std::fs::write(&file, plan.to_string()).expect("plan written");
    assert_fails(&planned.merge(), &["did not ask for", "job worker-7"]);
}

#[test]
fn missing_or_garbled_result_fails_naming_the_job() {
    let planned = Project::new();
    let commands = planned.plan(&["inv_1", "nand2_1", "nor2_1"]);
    assert!(commands.len() >= 2, "{commands:?}");
    run_all(&commands);
    let merged = planned.merge();
    assert!(merged.status.success(), "{}", stderr(&merged));
    assert!(planned.liberty().is_file());

    let job_file = planned.corner_folder().join("worker-1/job.json").display().to_string();
    let result = planned.result_file(1);
    let good = std::fs::read_to_string(&result).expect("result");

    // missing: the job is named and its command printed, and the published library stays
    let published = std::fs::read(planned.liberty()).expect("library");
    std::fs::remove_file(&result).expect("result removed");
    let missing = planned.merge();
    assert_fails(&missing, &["job worker-1", &job_file, "wrote no"]);
    assert!(String::from_utf8_lossy(&missing.stdout).contains(&format!("worker {job_file}")));
    assert_eq!(std::fs::read(planned.liberty()).expect("library"), published);

    // garbled
    std::fs::write(&result, &good[..good.len() / 2]).expect("result cut");
    assert_fails(&planned.merge(), &["job worker-1", &job_file, "garbled result"]);

    // another job's result
    std::fs::copy(planned.result_file(0), &result).expect("result copied");
    assert_fails(&planned.merge(), &["job worker-1", "is the result of worker 0"]);

    // a result that drops its cell
    let mut value: Value = serde_json::from_str(&good).expect("result");
    value["cells"] = serde_json::json!([]);
    std::fs::write(&result, value.to_string()).expect("result written");
    assert_fails(&planned.merge(), &["job worker-1", "gives cells none, but the job ran sg13g2_"]);

    // back as it was, the merge passes again
    std::fs::write(&result, &good).expect("result restored");
    let restored = planned.merge();
    assert!(restored.status.success(), "{}", stderr(&restored));
}

#[test]
fn a_new_plan_clears_the_old_results() {
    let planned = Project::new();
    let commands = planned.plan(&["inv_1"]);
    run_all(&commands);
    assert!(planned.result_file(0).is_file());
    let again = planned.plan(&["inv_1"]);
    assert_eq!(again, commands);
    assert!(!planned.result_file(0).exists());
    assert_fails(&planned.merge(), &["job worker-0", "wrote no"]);
}

#[test]
fn missing_garbled_or_moved_plan_fails() {
    let planned = Project::new();
    assert_fails(&planned.merge(), &["no such plan folder"]);
    std::fs::create_dir_all(planned.plan_folder()).expect("folder");
    assert_fails(&planned.merge(), &["holds no plan"]);

    planned.plan(&["inv_1"]);
    assert_fails(&planned.acleak(&["merge", "--corner", "slow_1p08V_125C", "plan"]), &["no plan of corner slow_1p08V_125C"]);
    assert_fails(&planned.acleak(&["merge", "--kit", "sky130hd", "plan"]), &["no plan of kit sky130hd"]);

    // a job file gone or garbled
    let job = planned.corner_folder().join("worker-0/job.json");
    let text = std::fs::read_to_string(&job).expect("job");
    std::fs::write(&job, &text[..text.len() / 2]).expect("job cut");
    assert_fails(&planned.merge(), &["job worker-0", "garbled job file"]);
    std::fs::remove_file(&job).expect("job removed");
    assert_fails(&planned.merge(), &["job worker-0", "cannot read the job file"]);

    // a moved plan folder still names the old run folders
    planned.plan(&["inv_1"]);
    std::fs::rename(planned.plan_folder(), planned.path().join("plan2")).expect("plan moved");
    let plan_file = planned.path().join("plan2/sg13g2").join(CORNER).join("plan.json");
    let text = std::fs::read_to_string(&plan_file).expect("plan");
    std::fs::write(&plan_file, text.replace(&*planned.plan_folder().to_string_lossy(), &planned.path().join("plan2").to_string_lossy())).expect("plan written");
    assert_fails(&planned.acleak(&["merge", "plan2"]), &["has moved"]);

    // the plan itself garbled
    std::fs::write(&plan_file, "{\"kit\": ").expect("plan cut");
    assert_fails(&planned.acleak(&["merge", "plan2"]), &[&plan_file.display().to_string(), "garbled plan"]);
}

#[test]
fn unknown_kit_fails_in_plan_and_merge() {
    let planned = Project::new();
    let nokit = planned.path().join("kits/nokit.toml").display().to_string();
    let plan = planned.acleak(&["plan", "--kit", "nokit", "--cell", "inv_1", "plan"]);
    assert_fails(&plan, &[&nokit]);
    assert!(commands(&plan).is_empty());
    assert!(!planned.plan_folder().join("nokit").exists());

    planned.plan(&["inv_1"]);
    assert_fails(&planned.acleak(&["merge", "--kit", "nokit", "plan"]), &[&nokit]);
}
