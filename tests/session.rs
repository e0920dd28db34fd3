use std::fs;
use std::path::PathBuf;
use std::process::Command;
use std::sync::{Mutex, MutexGuard};

use acleak::spice::session::{error_lines, Session, SessionError, COMMAND_LIMIT};

const DIVIDER: [&str; 5] = ["divider", "v1 a 0 1", "r1 a b 1k", "r2 b 0 3k", ".end"];
const VOLTAGE_LOOP: [&str; 5] = ["voltage loop", "v1 a 0 1", "v2 a 0 2", "r1 a 0 1k", ".end"];
const LOWPASS: [&str; 5] = [
    "lowpass",
    "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)",
    "r1 a b 1k",
    "c1 b 0 1p",
    ".end",
];

// libngspice is one instance per process, so every test here takes this lock
static ENGINE: Mutex<()> = Mutex::new(());

fn engine() -> MutexGuard<'static, ()> {
    ENGINE
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

fn deck(lines: &[&str]) -> Vec<String> {
    lines.iter().map(|line| line.to_string()).collect()
}

fn case_lines(name: &str) -> Vec<String> {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/session")
        .join(name);
    let text =
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    text.lines().map(str::to_string).collect()
}

fn gmin(lines: &[String]) -> f64 {
    let line = lines
        .iter()
        .find(|line| line.starts_with("gmin "))
        .unwrap_or_else(|| panic!("no gmin line in {lines:?}"));
    let value = line.rsplit('=').next().unwrap().trim();
    value
        .parse()
        .unwrap_or_else(|_| panic!("gmin line `{line}` has no number"))
}

fn plot_number(plot: &str) -> u32 {
    let digits = plot.trim_start_matches(|character: char| character.is_ascii_alphabetic());
    digits
        .parse()
        .unwrap_or_else(|_| panic!("plot `{plot}` has no number"))
}

// Child processes
const CASE_VARIABLE: &str = "ACLEAK_SESSION_CASE";

// An instance that has exited stays dead, so such cases rerun this binary on their own.
// The child must report one passed test, because a filter that matches nothing
// also exits with success.
fn in_own_process(name: &str) -> bool {
    if std::env::var(CASE_VARIABLE).as_deref() == Ok(name) {
        return true;
    }
    let output = Command::new(std::env::current_exe().unwrap())
        .args([name, "--exact", "--test-threads=1"])
        .env(CASE_VARIABLE, name)
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(
        output.status.success(),
        "{name} failed in its own process:\n{stdout}\n{stderr}"
    );
    assert!(
        stdout.contains("test result: ok. 1 passed"),
        "{name} did not run:\n{stdout}"
    );
    false
}

#[test]
fn divider_op_reads_back() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&DIVIDER)).unwrap();

    let printed = session.command("op").unwrap();
    assert!(error_lines(&printed).is_empty(), "{printed:?}");
    let first = session.current_plot().unwrap();
    assert!(first.starts_with("op"), "{first}");
    assert!(session.plots().unwrap().contains(&first));
    assert!(session.vectors(&first).unwrap().contains(&"b".to_string()));
    assert_eq!(session.vector("v(b)").unwrap(), [0.75]);
    assert_eq!(session.scalar(&format!("{first}.a")).unwrap(), 1.0);

    session.command("op").unwrap();
    let second = session.current_plot().unwrap();
    assert_eq!(plot_number(&second), plot_number(&first) + 1);
}

#[test]
fn capture_keeps_the_saved_device_quantities_of_an_op() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&DIVIDER)).unwrap();
    session.command("save all @r1[i] @r2[p]").unwrap();
    session.capture_start();
    session.command("op").unwrap();
    let values = session.capture_take();
    println!("{values:?}");
    assert!((values["@r1[i]"] - 0.25e-3).abs() < 1e-15, "{values:?}");
    assert!((values["@r2[p]"] - 0.75 * 0.25e-3).abs() < 1e-15, "{values:?}");
    // the capture is off until the next start
    session.command("op").unwrap();
    assert!(session.capture_take().is_empty());
    session.command("delete all").unwrap();
}

#[test]
fn transient_is_stopped_just_past_the_point_limit() {
    use acleak::characterise::sweep::{transient, TRANSIENT_POINTS};
    // a 1 ps maximum step over an RC with no breakpoints: 0.490 ns takes 498 points and
    // 0.495 ns would take 503
    assert_eq!(TRANSIENT_POINTS, 500);
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&["points", "v1 a 0 1", "r1 a b 1k", "c1 b 0 1p", ".end"])).unwrap();
    transient(&mut session, "tran 1e-12 0.490e-9 0 1e-12").unwrap();
    assert_eq!(session.vector("time").unwrap().len(), 498);
    let err = transient(&mut session, "tran 1e-12 0.495e-9 0 1e-12").unwrap_err();
    assert!(err.contains("more than 500 time points"), "{err}");
    // the stop does not outlive its transient
    transient(&mut session, "tran 1e-12 0.490e-9 0 1e-12").unwrap();
    session.command("tran 1e-12 0.7e-9 0 1e-12").unwrap();
    assert!(session.vector("time").unwrap().len() > 600);
}

#[test]
fn second_start_is_refused() {
    let _engine = engine();
    let session = Session::start(None).unwrap();
    assert!(matches!(
        Session::start(None),
        Err(SessionError::AlreadyRunning)
    ));
    drop(session);
    Session::start(None).unwrap();
}

#[test]
fn failed_op_leaves_an_empty_plot() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&DIVIDER)).unwrap();
    session.command("op").unwrap();
    let good = session.current_plot().unwrap();

    session.load_circuit(&deck(&VOLTAGE_LOOP)).unwrap();
    let printed = session.command("op").unwrap();
    let errors = error_lines(&printed);
    assert!(
        errors.contains(&"op simulation(s) aborted".to_string()),
        "{errors:?}"
    );
    assert!(
        errors.contains(&"Warning: source stepping failed".to_string()),
        "{errors:?}"
    );

    // ngspice 45 opens the plot before the analysis fails
    let failed = session.current_plot().unwrap();
    assert_ne!(failed, good);
    assert!(session.vector("a").unwrap().is_empty());
    assert!(matches!(
        session.scalar("a"),
        Err(SessionError::NotScalar { length: 0, .. })
    ));
    assert_eq!(session.scalar(&format!("{good}.b")).unwrap(), 0.75);
}

#[test]
fn error_lines_on_ngspice_output() {
    let failed = error_lines(&case_lines("voltage_loop_op.txt"));
    assert_eq!(
        failed,
        [
            "Warning: Dynamic gmin stepping failed",
            "Warning: True gmin stepping failed",
            "Warning: source stepping failed",
            "Error: Transient op failed, timestep too small",
            "Error: The operating point could not be simulated successfully.",
            "DC solution failed -",
            "doAnalyses: OP:  Timestep too small; cause unrecorded.",
            "op simulation(s) aborted",
        ]
    );

    let rescued = error_lines(&case_lines("capacitor_op.txt"));
    assert_eq!(
        rescued,
        [
            "Warning: Dynamic gmin stepping failed",
            "Warning: True gmin stepping failed",
            "Warning: source stepping failed",
        ]
    );

    assert!(error_lines(&case_lines("divider_op.txt")).is_empty());
}

#[test]
fn option_holds_until_reset() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&DIVIDER)).unwrap();
    session.command("option gmin=1e-18").unwrap();
    session.command("op").unwrap();
    assert_eq!(gmin(&session.command("option").unwrap()), 1e-18);

    session.command("reset").unwrap();
    session.command("op").unwrap();
    assert_eq!(gmin(&session.command("option").unwrap()), 1e-12);
}

#[test]
fn garbled_decks_fail() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();

    let short_resistor = session.load_circuit(&deck(&["short", "v1 a 0 1", "r1 a b", ".end"]));
    assert!(
        matches!(short_resistor, Err(SessionError::Circuit { .. })),
        "{short_resistor:?}"
    );

    let unknown_model =
        session.load_circuit(&deck(&["model", "v1 a 0 1", "d1 a 0 nomodel", ".end"]));
    assert!(
        matches!(unknown_model, Err(SessionError::Circuit { .. })),
        "{unknown_model:?}"
    );

    let no_end = session.load_circuit(&deck(&["no end", "v1 a 0 1"]));
    assert!(
        matches!(no_end, Err(SessionError::Deck { line: 2, .. })),
        "{no_end:?}"
    );

    session.load_circuit(&deck(&DIVIDER)).unwrap();
}

#[test]
fn command_limits() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    let word = "x".repeat(COMMAND_LIMIT - "echo ".len());
    let longest = format!("echo {word}");
    assert_eq!(session.command(&longest).unwrap(), [word]);

    let too_long = format!("{longest}x");
    assert!(matches!(
        session.command(&too_long),
        Err(SessionError::Refused { .. })
    ));
    assert!(matches!(
        session.command("bg_run"),
        Err(SessionError::Refused { .. })
    ));
    assert!(matches!(
        session.command("op; quit"),
        Err(SessionError::Refused { .. })
    ));
    assert!(!session.is_dead());
}

#[test]
fn missing_names_fail() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&DIVIDER)).unwrap();
    session.command("op").unwrap();
    assert!(matches!(
        session.vector("nothere"),
        Err(SessionError::MissingVector(_))
    ));
    assert!(matches!(
        session.vectors("nosuchplot"),
        Err(SessionError::UnknownPlot(_))
    ));
}

#[test]
fn transient_vectors_and_progress() {
    let _engine = engine();
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&LOWPASS)).unwrap();
    session.command("tran 0.1n 20n").unwrap();
    assert_eq!(session.progress(), Some(("--ready--".to_string(), 100)));

    let time = session.vector("time").unwrap();
    assert!(time.len() > 1);
    assert_eq!(time.last().copied(), Some(20e-9));
    let scalar = session.scalar("time");
    assert!(matches!(scalar, Err(SessionError::NotScalar { length, .. }) if length == time.len()));
}

#[test]
fn log_gets_every_line() {
    let _engine = engine();
    let directory = tempfile::tempdir().unwrap();
    let path = directory.path().join("ngspice.log");
    let mut session = Session::start(Some(&path)).unwrap();
    session.load_circuit(&deck(&VOLTAGE_LOOP)).unwrap();
    session.command("op").unwrap();
    let output = session.output();
    drop(session);

    let expected: Vec<String> = output
        .iter()
        .map(|line| {
            format!(
                "{} {}",
                if line.stderr { "stderr" } else { "stdout" },
                line.text
            )
        })
        .collect();
    let log = fs::read_to_string(&path).unwrap();
    assert_eq!(log.lines().collect::<Vec<_>>(), expected);
    assert!(expected.contains(&"stderr op simulation(s) aborted".to_string()));
    assert!(expected.contains(&"stdout Circuit: voltage loop".to_string()));
}

#[test]
fn unwritable_log_fails() {
    let _engine = engine();
    let directory = tempfile::tempdir().unwrap();
    let path = directory.path().join("absent").join("ngspice.log");
    assert!(matches!(
        Session::start(Some(&path)),
        Err(SessionError::LogOpen { .. })
    ));
    Session::start(None).unwrap();
}

#[test]
fn quit_ends_the_session() {
    if !in_own_process("quit_ends_the_session") {
        return;
    }
    let mut session = Session::start(None).unwrap();
    session.load_circuit(&deck(&DIVIDER)).unwrap();
    session.load_circuit(&deck(&VOLTAGE_LOOP)).unwrap();
    assert!(session.command("quit").unwrap().is_empty());

    assert!(matches!(
        session.command("op"),
        Err(SessionError::Dead { quit: true, .. })
    ));
    assert_dead(session);
}

/// Every call on a dead instance fails, and so does a new start in the same process.
fn assert_dead(mut session: Session) {
    assert!(session.is_dead());
    assert!(matches!(
        session.command("op"),
        Err(SessionError::Dead { .. })
    ));
    assert!(matches!(
        session.load_circuit(&deck(&DIVIDER)),
        Err(SessionError::Dead { .. })
    ));
    assert!(matches!(
        session.current_plot(),
        Err(SessionError::Dead { .. })
    ));
    assert!(matches!(
        session.vector("a"),
        Err(SessionError::Dead { .. })
    ));
    drop(session);
    assert!(matches!(
        Session::start(None),
        Err(SessionError::Dead { .. })
    ));
}

#[test]
fn missing_include_kills_the_instance() {
    if !in_own_process("missing_include_kills_the_instance") {
        return;
    }
    let directory = tempfile::tempdir().unwrap();
    let include = format!(".include {}", directory.path().join("absent.lib").display());
    let mut session = Session::start(None).unwrap();
    let loaded = session.load_circuit(&deck(&[
        "include",
        &include,
        "v1 a 0 1",
        "r1 a 0 1k",
        ".end",
    ]));
    assert!(
        matches!(loaded, Err(SessionError::Dead { quit: false, .. })),
        "{loaded:?}"
    );
    assert!(session
        .lines()
        .iter()
        .any(|line| line.contains("absent.lib")));

    assert_dead(session);
}

#[test]
fn external_source_without_callback_kills_the_instance() {
    if !in_own_process("external_source_without_callback_kills_the_instance") {
        return;
    }
    let mut session = Session::start(None).unwrap();
    session
        .load_circuit(&deck(&[
            "external",
            "v1 a 0 dc 0 external",
            "r1 a 0 1k",
            ".end",
        ]))
        .unwrap();
    let run = session.command("tran 1n 10n");
    assert!(
        matches!(
            run,
            Err(SessionError::Dead {
                status: 1,
                quit: false
            })
        ),
        "{run:?}"
    );
    assert!(matches!(session.plots(), Err(SessionError::Dead { .. })));
}
