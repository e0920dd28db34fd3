// Runs and their outputs: the lock, the run folder, publishing, signals, --cell and --fresh, merge

use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output, Stdio};

use serde_json::Value;
use tempfile::TempDir;

mod common;
use common::{assert_fails, copy_folder, pdk_root, scratch_project, stderr};

const KIT: &str = "sg13g2";
const CORNER: &str = "typ_1p20V_25C";

/// Polls of 50 ms while waiting for a process to appear or to go.
const POLLS: usize = 1200;

/// A throw-away project root with the crate's own kits and decks.
struct Project {
    root: TempDir,
}

impl Project {
    fn new() -> Project {
        let root = scratch_project();
        Project { root }
    }

    fn path(&self) -> &Path {
        self.root.path()
    }

    fn command(&self, args: &[&str]) -> Command {
        let mut command = Command::new(env!("CARGO_BIN_EXE_acleak"));
        command.args(args).current_dir(self.path()).env("ACLEAK_ROOT", self.path());
        command
    }

    fn acleak(&self, args: &[&str]) -> Output {
        self.command(args).output().expect("acleak starts")
    }

    fn characterise(&self, extra: &[&str]) -> Output {
        let mut args = vec!["characterise", "--kit", KIT, "--corner", CORNER, "-j", "2"];
        args.extend(extra);
        self.acleak(&args)
    }

    fn liberty(&self) -> PathBuf {
        self.path().join("build/lib").join(KIT).join(CORNER).join(format!("acleak_{KIT}_{CORNER}.lib"))
    }

    fn results(&self) -> PathBuf {
        self.path().join("build/results").join(KIT).join(format!("{CORNER}.json"))
    }

    fn lock(&self) -> PathBuf {
        self.path().join("build/run").join(KIT).join(format!("{CORNER}.lock"))
    }

    fn set_kit_line(&self, key: &str, line: &str) {
        let file = self.path().join("kits").join(format!("{KIT}.toml"));
        let text = std::fs::read_to_string(&file).expect("kit file");
        let edited: Vec<String> = text.lines().map(|old| if old.starts_with(key) { line.to_string() } else { old.to_string() }).collect();
        assert_eq!(text.lines().filter(|old| old.starts_with(key)).count(), 1, "one line starts with `{key}`");
        std::fs::write(&file, edited.join("\n") + "\n").expect("kit file written");
    }

    /// Earlier outputs of the corner, planted so that a failed run can be seen to keep them.
    fn plant(&self) -> Vec<(PathBuf, Vec<u8>)> {
        let report = self.path().join("build/report").join(KIT).join(CORNER).join("audit.md");
        let planted = vec![
            (self.liberty(), b"library (planted) { }\n".to_vec()),
            (self.results(), b"{\"planted\": true}\n".to_vec()),
            (report, b"# planted audit\n".to_vec()),
        ];
        for (file, bytes) in &planted {
            std::fs::create_dir_all(file.parent().expect("folder")).expect("folder");
            std::fs::write(file, bytes).expect("planted file");
        }
        planted
    }

    fn files(&self) -> Vec<PathBuf> {
        files_below(&self.path().join("build"))
    }
}

fn files_below(folder: &Path) -> Vec<PathBuf> {
    let mut files = Vec::new();
    let Ok(entries) = std::fs::read_dir(folder) else { return files };
    for entry in entries {
        let path = entry.expect("directory entry").path();
        if path.is_dir() {
            files.extend(files_below(&path));
        } else {
            files.push(path);
        }
    }
    files.sort();
    files
}

fn assert_passes(output: &Output) {
    assert!(output.status.success(), "exit status {}; stderr:\n{}", output.status, stderr(output));
}

fn assert_kept(planted: &[(PathBuf, Vec<u8>)]) {
    for (file, bytes) in planted {
        let now = std::fs::read(file).unwrap_or_else(|err| panic!("{} is gone: {err}", file.display()));
        assert_eq!(&now, bytes, "{} changed", file.display());
    }
}

fn read_json(file: &Path) -> Value {
    let text = std::fs::read_to_string(file).unwrap_or_else(|err| panic!("{}: {err}", file.display()));
    serde_json::from_str(&text).unwrap_or_else(|err| panic!("{}: {err}", file.display()))
}

fn result_cells(file: &Path) -> Vec<String> {
    read_json(file)["cells"].as_array().expect("cells").iter().map(|cell| cell["cell"].as_str().expect("name").to_string()).collect()
}

fn library_cells(file: &Path) -> Vec<String> {
    let text = std::fs::read_to_string(file).unwrap_or_else(|err| panic!("{}: {err}", file.display()));
    text.lines().filter_map(|line| line.trim().strip_prefix("cell (")).map(|rest| rest.trim_end_matches(") {").to_string()).collect()
}

// Processes

/// Parent pid and state letter of a process, or None once it has gone.
fn parent_and_state(pid: u32) -> Option<(u32, char)> {
    let text = std::fs::read_to_string(format!("/proc/{pid}/stat")).ok()?;
    let rest = &text[text.rfind(')')? + 2..];
    let mut words = rest.split_whitespace();
    let state = words.next()?.chars().next()?;
    Some((words.next()?.parse().ok()?, state))
}

fn children_of(parent: u32) -> Vec<u32> {
    let Ok(entries) = std::fs::read_dir("/proc") else { return Vec::new() };
    entries
        .filter_map(|entry| entry.ok()?.file_name().to_str()?.parse::<u32>().ok())
        .filter(|pid| parent_and_state(*pid).is_some_and(|(ppid, _)| ppid == parent))
        .collect()
}

fn running(pid: u32) -> bool {
    parent_and_state(pid).is_some_and(|(_, state)| state != 'Z' && state != 'X')
}

/// The worker processes of a run once `count` of them run, or a failure.
fn wait_for_workers(main: &mut Child, count: usize) -> Vec<u32> {
    for _ in 0..POLLS {
        let workers = children_of(main.id());
        if workers.len() >= count {
            return workers;
        }
        assert!(main.try_wait().expect("main process").is_none(), "the run ended before {count} workers started");
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    panic!("{count} workers did not start within {POLLS} polls");
}

fn assert_workers_gone(workers: &[u32]) {
    for _ in 0..POLLS {
        if !workers.iter().any(|pid| running(*pid)) {
            return;
        }
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    let left: Vec<&u32> = workers.iter().filter(|pid| running(**pid)).collect();
    panic!("workers {left:?} still run after the main process ended");
}

fn signal(pid: u32, name: &str) {
    let status = Command::new("kill").arg(format!("-{name}")).arg(pid.to_string()).status().expect("kill starts");
    assert!(status.success(), "kill -{name} {pid} failed");
}

/// A sky130 run at -j 2 with a flip-flop, a three-state cell and complex gates, so that its
/// workers run for some seconds.
fn long_run(project: &Project) -> Child {
    let mut args = vec!["characterise", "--kit", "sky130hd", "--corner", "tt_025C_1v80", "-j", "2"];
    for cell in ["dfrtp_1", "ebufn_2", "a221oi_1", "mux2i_1", "inv_1", "nand2_1"] {
        args.extend(["--cell", cell]);
    }
    project
        .command(&args)
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("acleak starts")
}

// Case 1: one run per corner

#[test]
fn second_run_on_a_held_corner_stops_naming_the_holder() {
    let project = Project::new();
    let mut first = long_run(&project);
    let workers = wait_for_workers(&mut first, 2);

    // the first run is stopped while the second tries, so that it cannot end in between
    signal(first.id(), "STOP");
    let second = project.acleak(&["characterise", "--kit", "sky130hd", "--corner", "tt_025C_1v80", "--cell", "nor2_1", "-j", "1"]);
    assert_fails(&second, &[&format!("held by process {}", first.id()), "one run at a time"]);

    signal(first.id(), "INT");
    signal(first.id(), "CONT");
    let first = first.wait_with_output().expect("first run ends");
    assert_eq!(first.status.code(), Some(130), "{}", stderr(&first));
    assert_workers_gone(&workers);
}

#[test]
fn stale_lock_is_taken_over_and_named() {
    let project = Project::new();
    std::fs::create_dir_all(project.lock().parent().expect("folder")).expect("folder");
    std::fs::write(project.lock(), "4194000 run-1-4194000\n").expect("stale lock");
    let output = project.characterise(&["--cell", "inv_1"]);
    assert_passes(&output);
    assert!(stderr(&output).contains("taking over the lock of process 4194000"), "{}", stderr(&output));
    assert_eq!(std::fs::read_to_string(project.lock()).expect("lock"), "", "the lock is released");
}

// Case 2: every input is checked before build/ is touched

fn assert_refused_keeps_planted(project: &Project, args: &[&str], envs: &[(&str, &Path)], needles: &[&str]) {
    let planted = project.plant();
    let before = project.files();
    let mut command = project.command(args);
    for (key, value) in envs {
        command.env(key, value);
    }
    let output = command.output().expect("acleak starts");
    assert_fails(&output, needles);
    assert_kept(&planted);
    assert_eq!(project.files(), before, "the run touched build/");
    assert!(!project.path().join("build/run").exists(), "the run made a run folder");
}

#[test]
fn typo_in_a_cell_keeps_the_earlier_outputs() {
    let project = Project::new();
    let args = ["characterise", "--kit", KIT, "--corner", CORNER, "--cell", "inv_1", "--cell", "nand3_l"];
    assert_refused_keeps_planted(&project, &args, &[], &["unknown cell `sg13g2_nand3_l`"]);
}

#[test]
fn empty_pdk_root_keeps_the_earlier_outputs() {
    let project = Project::new();
    let empty = tempfile::tempdir().expect("temporary folder");
    let args = ["characterise", "--kit", KIT, "--corner", CORNER, "--cell", "inv_1"];
    assert_refused_keeps_planted(&project, &args, &[("PDK_ROOT", empty.path())], &[&empty.path().display().to_string()]);
}

#[test]
fn damaged_shipped_liberty_keeps_the_earlier_outputs() {
    let project = Project::new();
    let shipped = pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib").join(format!("sg13g2_stdcell_{CORNER}.lib"));
    let text = std::fs::read_to_string(&shipped).expect("shipped Liberty");
    let (index, line) = text.lines().enumerate().find(|(_, line)| line.trim_start().starts_with("value :")).expect("a value line");
    let damaged_line = format!("{}x5 ;", line.trim_end().trim_end_matches(';').trim_end());
    let damaged: Vec<String> = text.lines().enumerate().map(|(at, old)| if at == index { damaged_line.clone() } else { old.to_string() }).collect();
    let folder = project.path().join("damaged");
    std::fs::create_dir_all(&folder).expect("folder");
    std::fs::write(folder.join(format!("sg13g2_stdcell_{CORNER}.lib")), damaged.join("\n") + "\n").expect("damaged copy");
    // the other shipped corners as they are, for the kit file's list
    for entry in std::fs::read_dir(shipped.parent().expect("kit folder")).expect("kit folder") {
        let path = entry.expect("directory entry").path();
        let name = path.file_name().expect("file name").to_owned();
        if !folder.join(&name).exists() {
            std::os::unix::fs::symlink(&path, folder.join(&name)).expect("link");
        }
    }
    project.set_kit_line("liberty = ", &format!("liberty = \"{}/sg13g2_stdcell_{{corner}}.lib\"", folder.display()));

    let args = ["characterise", "--kit", KIT, "--corner", CORNER, "--cell", "inv_1"];
    let place = format!("sg13g2_stdcell_{CORNER}.lib:{}", index + 1);
    assert_refused_keeps_planted(&project, &args, &[], &[&place]);
}

#[test]
fn bogus_second_corner_stops_the_run_before_the_first_is_simulated() {
    let project = Project::new();
    let args = ["characterise", "--kit", KIT, "--corner", CORNER, "--corner", "bogus_corner", "--cell", "inv_1"];
    assert_refused_keeps_planted(&project, &args, &[], &["bogus_corner"]);
}

// Case 3: signals

#[test]
fn sigint_stops_the_workers_and_publishes_nothing() {
    let project = Project::new();
    let planted = project.plant();
    let mut run = long_run(&project);
    let workers = wait_for_workers(&mut run, 2);
    signal(run.id(), "INT");
    let output = run.wait_with_output().expect("run ends");
    assert_eq!(output.status.code(), Some(130), "{}", stderr(&output));
    let text = stderr(&output);
    assert!(text.contains("stopped by SIGINT") && text.contains("nothing published") && text.contains("0 of 1 corners"), "{text}");
    assert_workers_gone(&workers);
    assert_kept(&planted);

    // the run folder stays with the reason
    let reasons: Vec<PathBuf> = project.files().into_iter().filter(|file| file.ends_with("failed.txt")).collect();
    assert_eq!(reasons.len(), 1, "{:?}", project.files());
    assert!(std::fs::read_to_string(&reasons[0]).expect("reason").contains("SIGINT"));
}

#[test]
fn sigterm_stops_the_run_too() {
    let project = Project::new();
    let mut run = long_run(&project);
    let workers = wait_for_workers(&mut run, 2);
    signal(run.id(), "TERM");
    let output = run.wait_with_output().expect("run ends");
    assert_eq!(output.status.code(), Some(143), "{}", stderr(&output));
    assert_workers_gone(&workers);
}

#[test]
fn sigkill_of_the_main_process_leaves_no_worker() {
    let project = Project::new();
    let planted = project.plant();
    let mut run = long_run(&project);
    let workers = wait_for_workers(&mut run, 2);
    signal(run.id(), "KILL");
    run.wait().expect("run ends");
    assert_workers_gone(&workers);
    assert_kept(&planted);
    let results: Vec<PathBuf> = project.files().into_iter().filter(|file| file.ends_with("result.json")).collect();
    assert!(results.is_empty(), "a worker wrote {results:?} after the main process was killed");
}

// Case 5: --cell keeps the other cells, --fresh starts again

#[test]
fn cell_run_keeps_the_other_cells_and_fresh_drops_them() {
    let project = Project::new();
    assert_passes(&project.characterise(&["--cell", "inv_1", "--cell", "nand2_1"]));
    assert_passes(&project.characterise(&["--cell", "nor2_1"]));
    let three = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"];
    assert_eq!(result_cells(&project.results()), three);
    assert_eq!(library_cells(&project.liberty()), three);

    // a cell run again keeps its place
    let output = project.characterise(&["--cell", "inv_1"]);
    assert_passes(&output);
    assert!(String::from_utf8_lossy(&output.stdout).contains("cells written      3 (1 simulated in this run)"));
    assert_eq!(library_cells(&project.liberty()), three);

    assert_passes(&project.characterise(&["--fresh", "--cell", "nor2_1"]));
    assert_eq!(library_cells(&project.liberty()), ["sg13g2_nor2_1"]);
}

#[test]
fn a_typo_after_a_larger_run_keeps_its_library() {
    let project = Project::new();
    assert_passes(&project.characterise(&["--cell", "inv_1", "--cell", "nand2_1"]));
    let before = std::fs::read(project.liberty()).expect("library");
    assert_fails(&project.characterise(&["--cell", "nand3_l"]), &["unknown cell `sg13g2_nand3_l`"]);
    assert_eq!(std::fs::read(project.liberty()).expect("library"), before);
}

#[test]
fn every_selection_has_its_own_tree() {
    let project = Project::new();
    let out = project.path().join("elsewhere");
    assert_passes(&project.characterise(&["--cell", "nand2_1", "--out", &out.display().to_string()]));
    let library = out.join("lib").join(KIT).join(CORNER).join(format!("acleak_{KIT}_{CORNER}.lib"));
    assert_eq!(library_cells(&library), ["sg13g2_nand2_1"]);
    assert!(out.join("report").join(KIT).join(CORNER).join("audit.md").is_file());
    assert!(!project.path().join("build/lib").exists(), "the sample tree took in another selection");
}

/// The project with the sg13g2 MOS cards copied, so that a test can change one.
fn with_card_copy(project: &Project) -> PathBuf {
    let models = project.path().join("models");
    copy_folder(&pdk_root().join("ihp-sg13g2/libs.tech/ngspice/models"), &models);
    project.set_kit_line("library = ", &format!("library = \"{}\"", models.join("cornerMOSlv.lib").display()));
    models.join("sg13g2_moslv_mod.lib")
}

fn change_card(card: &Path) {
    let mut text = std::fs::read_to_string(card).expect("card");
    text.push_str("* changed after the first run\n");
    std::fs::write(card, text).expect("card written");
}

#[test]
fn cell_run_refuses_results_from_a_changed_model_card() {
    let project = Project::new();
    let card = with_card_copy(&project);
    assert_passes(&project.characterise(&["--cell", "inv_1", "--cell", "nand2_1"]));
    let before = std::fs::read(project.liberty()).expect("library");
    change_card(&card);

    assert_fails(&project.characterise(&["--cell", "nor2_1"]), &["sg13g2_inv_1 sg13g2_nand2_1", "other inputs", "--fresh"]);
    assert_eq!(std::fs::read(project.liberty()).expect("library"), before);

    // every cell run again, or a fresh start, is taken
    assert_passes(&project.characterise(&["--cell", "inv_1", "--cell", "nand2_1"]));
    assert_passes(&project.characterise(&["--fresh", "--cell", "nor2_1"]));
}

// Case 6 and 8: plan, merge and GNU parallel

struct Plan {
    commands: Vec<String>,
    folder: PathBuf,
}

fn plan(project: &Project, cells: &[&str], jobs: &str) -> Plan {
    let mut args = vec!["plan", "--kit", KIT, "--corner", CORNER, "-j", jobs];
    args.extend(cells.iter().flat_map(|cell| ["--cell", cell]));
    args.push("plan");
    let output = project.acleak(&args);
    assert_passes(&output);
    let commands = String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect();
    Plan { commands, folder: project.path().join("plan").join(KIT).join(CORNER) }
}

fn sh(command: &str) -> Output {
    Command::new("sh").arg("-c").arg(command).output().expect("sh starts")
}

fn merge(project: &Project) -> Output {
    project.acleak(&["merge", "plan"])
}

fn stdout_lines(output: &Output) -> Vec<String> {
    String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect()
}

#[test]
fn merge_names_every_missing_job_and_keeps_the_published_library() {
    let project = Project::new();
    let planned = plan(&project, &["inv_1", "nand2_1", "nor2_1"], "1");
    assert!(planned.commands.len() >= 3, "{:?}", planned.commands);
    let planted = project.plant();

    // nothing run: every job is named at once, with every command
    let first = merge(&project);
    let jobs: Vec<String> = (0..planned.commands.len()).map(|worker| format!("job worker-{worker}")).collect();
    let needles: Vec<&str> = jobs.iter().map(String::as_str).collect();
    assert_fails(&first, &needles);
    assert_eq!(stdout_lines(&first), planned.commands);
    assert_kept(&planted);

    // one result garbled and one foreign: both named, the rest taken
    for command in &planned.commands {
        assert!(sh(command).status.success(), "{command}");
    }
    let garbled = planned.folder.join("worker-0/result.json");
    std::fs::write(&garbled, "{\"run\": ").expect("garbled");
    let foreign = planned.folder.join("worker-1/result.json");
    let mut value = read_json(&foreign);
    value["run"] = Value::from("run-1-1");
    std::fs::write(&foreign, value.to_string()).expect("foreign");
    let second = merge(&project);
    assert_fails(&second, &["job worker-0", "garbled result", "job worker-1", "run `run-1-1`", "refused"]);
    assert_eq!(stdout_lines(&second), planned.commands[..2]);
    assert_kept(&planted);

    for command in stdout_lines(&second) {
        assert!(sh(&command).status.success(), "{command}");
    }

    // planted results are no results to merge into, and are refused by name
    assert_fails(&merge(&project), &[&project.results().display().to_string(), "garbled results"]);
    assert_kept(&planted);
    std::fs::remove_file(project.results()).expect("planted results removed");
    assert_passes(&merge(&project));
    assert_eq!(library_cells(&project.liberty()), ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]);
}

#[test]
fn worker_refuses_a_job_whose_inputs_changed() {
    let project = Project::new();
    let card = with_card_copy(&project);
    let planned = plan(&project, &["inv_1"], "1");
    change_card(&card);
    assert!(sh(&planned.commands[0]).status.success());
    let result = read_json(&planned.folder.join("worker-0/result.json"));
    assert_eq!(result["model_loads"], 0, "{result}");
    let differ = result["inputs_differ"].to_string();
    assert!(differ.contains("sg13g2_moslv_mod.lib has changed"), "{differ}");
    assert_fails(&merge(&project), &["have changed since the plan", "plan the corner again"]);
}

#[test]
fn plan_of_an_unknown_cell_fails() {
    let project = Project::new();
    let output = project.acleak(&["plan", "--kit", KIT, "--corner", CORNER, "--cell", "nand3_l", "plan"]);
    assert_fails(&output, &["unknown cell `sg13g2_nand3_l`"]);
    assert!(output.stdout.is_empty());
}

#[test]
fn zero_workers_is_refused() {
    let project = Project::new();
    assert_fails(&project.acleak(&["characterise", "--kit", KIT, "--cell", "inv_1", "-j", "0"]), &["-j 0"]);
    assert!(!project.path().join("build").exists());
}

/// Wait for a process to stop itself, then kill it.
fn kill_when_stopped(child: &mut Child) {
    for _ in 0..POLLS {
        if parent_and_state(child.id()).is_some_and(|(_, state)| state == 'T') {
            signal(child.id(), "KILL");
            child.wait().expect("killed job ends");
            return;
        }
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    panic!("the job did not stop within {POLLS} polls");
}

#[test]
fn gnu_parallel_with_a_killed_job_writes_what_characterise_writes() {
    let cells = ["inv_1", "nand2_1", "nor2_1", "a221oi_1"];
    let project = Project::new();
    let planned = plan(&project, &cells, "2");
    assert!(planned.commands.len() >= 2, "{:?}", planned.commands);

    // every job but the last through GNU parallel, and the last killed before it writes
    let jobs = project.path().join("jobs.txt");
    let (killed, others) = planned.commands.split_last().expect("jobs");
    std::fs::write(&jobs, others.join("\n") + "\n").expect("jobs.txt");
    let parallel = Command::new("parallel").args(["-j", "2"]).stdin(std::fs::File::open(&jobs).expect("jobs.txt")).output();
    let parallel = parallel.expect("GNU parallel is installed (the distribution's `parallel` package)");
    assert!(parallel.status.success(), "{}", stderr(&parallel));
    let mut job = Command::new("sh").arg("-c").arg(format!("kill -STOP $$; exec {killed}")).spawn().expect("sh starts");
    kill_when_stopped(&mut job);

    let first = merge(&project);
    assert_fails(&first, &["wrote no"]);
    let again = stdout_lines(&first);
    assert_eq!(again, [killed.clone()]);
    let again_file = project.path().join("again.txt");
    std::fs::write(&again_file, again.join("\n") + "\n").expect("again.txt");
    let parallel = Command::new("parallel").args(["-j", "2"]).stdin(std::fs::File::open(&again_file).expect("again.txt")).output().expect("parallel");
    assert!(parallel.status.success(), "{}", stderr(&parallel));
    let last = merge(&project);
    assert_passes(&last);
    assert!(last.stdout.is_empty());

    let reference = Project::new();
    let mut args = vec!["--fresh"];
    args.extend(cells.iter().flat_map(|cell| ["--cell", *cell]));
    assert_passes(&reference.characterise(&args));
    assert_eq!(std::fs::read_to_string(project.liberty()).expect("merged library"), std::fs::read_to_string(reference.liberty()).expect("library"));
}
