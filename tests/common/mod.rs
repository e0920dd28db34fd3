// Helpers shared by the integration tests
#![allow(dead_code)]

use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

pub fn pdk_root() -> PathBuf {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => PathBuf::from(root),
        _ => panic!("PDK_ROOT is not set, so the kit files cannot be found"),
    }
}

pub fn crate_folder() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

pub fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap_or_else(|err| panic!("{}: {err}", to.display()));
    let entries = std::fs::read_dir(from).unwrap_or_else(|err| panic!("{}: {err}", from.display()));
    for entry in entries {
        let path = entry.expect("directory entry").path();
        let target = to.join(path.file_name().expect("file name"));
        if path.is_dir() {
            copy_folder(&path, &target);
        } else {
            std::fs::copy(&path, &target).unwrap_or_else(|err| panic!("{}: {err}", path.display()));
        }
    }
}

/// The `.lib` files of a kit folder below PDK_ROOT, sorted; fewer than `expected` fails.
pub fn kit_libraries(folder: &str, expected: usize) -> Vec<PathBuf> {
    let folder = pdk_root().join(folder);
    let entries = std::fs::read_dir(&folder).unwrap_or_else(|err| panic!("cannot list {}: {err}", folder.display()));
    let mut files: Vec<PathBuf> = entries
        .map(|entry| entry.expect("directory entry").path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "lib"))
        .collect();
    files.sort();
    assert!(files.len() >= expected, "{} holds {} Liberty files, expected {expected}", folder.display(), files.len());
    files
}

pub fn sky130_libraries() -> Vec<PathBuf> {
    kit_libraries("sky130A/libs.ref/sky130_fd_sc_hd/lib", 18)
}

pub fn sg13g2_libraries() -> Vec<PathBuf> {
    kit_libraries("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib", 6)
}

/// Four files at a time from a shared queue, to bound memory.
pub fn each_in_parallel(files: &[PathBuf], check: fn(&Path)) {
    let next = AtomicUsize::new(0);
    std::thread::scope(|scope| {
        let workers: Vec<_> = (0..4)
            .map(|_| {
                scope.spawn(|| {
                    while let Some(path) = files.get(next.fetch_add(1, Ordering::Relaxed)) {
                        check(path);
                    }
                })
            })
            .collect();
        for worker in workers {
            if let Err(panic) = worker.join() {
                std::panic::resume_unwind(panic);
            }
        }
    });
}

/// The OpenROAD flow's folder, from FLOW_HOME.
pub fn flow_root() -> PathBuf {
    match std::env::var_os("FLOW_HOME") {
        Some(root) if !root.is_empty() => PathBuf::from(root),
        _ => panic!("FLOW_HOME is not set, so the flow's platform files cannot be found"),
    }
}

/// Every compared state lies within 5 % of its reference or 1 fA times vdd, worked out here
/// from the two powers rather than taken from the bench's own ratio.
pub fn assert_within_bound(summary: &acleak::verify::leakage::Summary, vdd: f64) {
    assert!(!summary.compared.is_empty(), "the bench compared nothing");
    for row in &summary.compared {
        let bound = (0.05 * row.reference_watts.abs()).max(1e-15 * vdd);
        let error = (row.acleak_watts - row.reference_watts).abs();
        assert!(
            error <= bound,
            "{} {}: {:e} W written against {:e} W, past the bound of {bound:e} W",
            row.cell,
            row.when,
            row.acleak_watts,
            row.reference_watts
        );
    }
}

/// A throw-away project root with the crate's own kits and decks, for runs with ACLEAK_ROOT.
pub fn scratch_project() -> tempfile::TempDir {
    let root = tempfile::tempdir().expect("temporary folder");
    for folder in ["kits", "decks"] {
        copy_folder(&crate_folder().join(folder), &root.path().join(folder));
    }
    root
}

pub fn stderr(output: &std::process::Output) -> String {
    String::from_utf8_lossy(&output.stderr).to_string()
}

/// The command failed without a panic and its stderr names every needle.
pub fn assert_fails(output: &std::process::Output, needles: &[&str]) {
    let text = stderr(output);
    assert!(!output.status.success(), "exit status {}; stderr:\n{text}", output.status);
    assert!(!text.contains("panicked"), "acleak panicked:\n{text}");
    for needle in needles {
        assert!(text.contains(needle), "stderr does not name `{needle}`:\n{text}");
    }
}

/// A project root whose audit kit has two sample corners, clean and mean_off.
pub fn two_corner_audit_root() -> tempfile::TempDir {
    let cases = crate_folder().join("tests/cases/audit");
    let root = tempfile::tempdir().unwrap();
    let kits = root.path().join("kits");
    std::fs::create_dir_all(&kits).unwrap();
    let text = std::fs::read_to_string(cases.join("auditcase.toml"))
        .unwrap()
        .replace("tests/cases/audit/{corner}.lib", &format!("{}/{{corner}}.lib", cases.display()))
        .replace("corners = [\"clean\"]", "corners = [\"clean\", \"mean_off\"]");
    std::fs::write(kits.join("auditcase.toml"), text).unwrap();
    root
}
