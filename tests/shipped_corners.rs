// Every PVT a kit ships, as the kit file lists it
use std::path::{Path, PathBuf};

use acleak::commands::characterise::Selection;
use acleak::kit::corner::{name_pvt, Corner};
use acleak::kit::Kit;
use acleak::liberty::view::Library;
use acleak::verify::leakage::{self, StatesArgs};

mod common;

const KITS: [&str; 2] = ["sky130hd", "sg13g2"];

fn kit(name: &str) -> Kit {
    Kit::by_name(common::crate_folder(), name).unwrap_or_else(|err| panic!("{err}"))
}

fn strings(names: &[&str]) -> Vec<String> {
    names.iter().map(|name| name.to_string()).collect()
}

/// Files of the pattern's folder that are neither listed nor the `_ccsnoise` twin of a listed
/// corner, and listed corners without a file.
fn against_folder(shipped: &[String], pattern: &Path) -> Vec<String> {
    let folder = pattern.parent().expect("folder of the pattern");
    let name = pattern.file_name().and_then(|name| name.to_str()).expect("file name of the pattern");
    let (before, after) = name.split_once("{corner}").expect("{corner} in the file name");
    let mut problems = Vec::new();

    // every file of the folder
    let entries = std::fs::read_dir(folder).unwrap_or_else(|err| panic!("cannot list {}: {err}", folder.display()));
    let mut files: Vec<String> = entries.map(|entry| entry.expect("directory entry").file_name().to_string_lossy().into_owned()).collect();
    files.sort();
    for file in files.iter().filter(|file| file.ends_with(".lib")) {
        let corner = file.strip_prefix(before).and_then(|rest| rest.strip_suffix(after));
        let listed = corner.is_some_and(|corner| {
            let base = corner.strip_suffix("_ccsnoise").unwrap_or(corner);
            shipped.iter().any(|name| name == base)
        });
        if !listed {
            problems.push(format!("{file} is not listed"));
        }
    }

    // every listed corner
    for corner in shipped {
        let file = format!("{before}{corner}{after}");
        if !files.contains(&file) {
            problems.push(format!("{corner} has no file {file}"));
        }
    }
    problems
}

fn pattern(kit: &Kit) -> PathBuf {
    kit.liberty("{corner}")
}

// Lists against the kit folders

#[test]
fn kit_files_list_every_shipped_liberty() {
    let counts: Vec<usize> = KITS.iter().map(|name| kit(name).shipped().unwrap().len()).collect();
    assert_eq!(counts, [16, 6]);
    for name in KITS {
        let kit = kit(name);
        let problems = against_folder(&kit.shipped().unwrap(), &pattern(&kit));
        assert!(problems.is_empty(), "{name}: {problems:?}");
        for corner in &kit.sample_corners {
            assert!(kit.shipped().unwrap().contains(corner), "{name}: sample corner {corner} is not shipped");
        }
    }
}

#[test]
fn an_unlisted_file_and_a_missing_one_are_found() {
    let folder = tempfile::tempdir().unwrap();
    let pattern = folder.path().join("cells_{corner}.lib");
    for corner in ["tt_025C_1v80", "tt_025C_1v80_ccsnoise", "ss_n40C_1v60"] {
        std::fs::write(folder.path().join(format!("cells_{corner}.lib")), "").unwrap();
    }
    std::fs::write(folder.path().join("notes.txt"), "").unwrap();
    assert!(against_folder(&strings(&["tt_025C_1v80", "ss_n40C_1v60"]), &pattern).is_empty());

    // one corner left unlisted, with and without its twin
    assert_eq!(against_folder(&strings(&["tt_025C_1v80"]), &pattern), ["cells_ss_n40C_1v60.lib is not listed"]);
    assert_eq!(against_folder(&strings(&["ss_n40C_1v60"]), &pattern), ["cells_tt_025C_1v80.lib is not listed", "cells_tt_025C_1v80_ccsnoise.lib is not listed"]);

    // a twin of an unlisted corner
    std::fs::write(folder.path().join("cells_ff_n40C_1v95_ccsnoise.lib"), "").unwrap();
    assert_eq!(against_folder(&strings(&["tt_025C_1v80", "ss_n40C_1v60"]), &pattern), ["cells_ff_n40C_1v95_ccsnoise.lib is not listed"]);
    std::fs::remove_file(folder.path().join("cells_ff_n40C_1v95_ccsnoise.lib")).unwrap();

    // listed without a file
    let problems = against_folder(&strings(&["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"]), &pattern);
    assert_eq!(problems, ["ff_n40C_1v95 has no file cells_ff_n40C_1v95.lib"]);
}

// Kit loader

/// sg13g2's kit file with its shipped Liberty in a folder of our own
fn sg13g2_copy(folder: &Path, corners: &[&str], from: &str, to: &str) -> Result<Kit, String> {
    let shipped = kit("sg13g2").liberty("{corner}");
    for corner in corners {
        let source = PathBuf::from(shipped.display().to_string().replace("{corner}", corner));
        std::os::unix::fs::symlink(&source, folder.join(format!("sg13g2_stdcell_{corner}.lib"))).unwrap();
    }
    let text = std::fs::read_to_string(common::crate_folder().join("kits/sg13g2.toml")).unwrap();
    let line = text.lines().find(|line| line.starts_with("liberty = ")).expect("liberty line");
    let text = text.replace(line, &format!("liberty = \"{}/sg13g2_stdcell_{{corner}}.lib\"", folder.display()));
    assert!(text.contains(from), "`{from}` is not in the kit file");
    let file = folder.join("sg13g2.toml");
    std::fs::write(&file, text.replacen(from, to, 1)).unwrap();
    Kit::load(&file).map_err(|err| err.to_string())
}

const SG13G2: [&str; 6] = ["typ_1p20V_25C", "typ_1p50V_25C", "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C", "slow_1p35V_125C"];

#[test]
fn loader_takes_the_whole_list() {
    let folder = tempfile::tempdir().unwrap();
    let kit = sg13g2_copy(folder.path(), &SG13G2, "", "").unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(kit.shipped().unwrap(), SG13G2);
}

#[test]
fn loader_refuses_a_listed_corner_without_its_file() {
    let folder = tempfile::tempdir().unwrap();
    let error = sg13g2_copy(folder.path(), &SG13G2[..5], "", "").unwrap_err();
    let missing = folder.path().join("sg13g2_stdcell_slow_1p35V_125C.lib");
    assert!(error.contains("1 shipped corners have no shipped Liberty") && error.contains(&missing.display().to_string()), "{error}");
}

#[test]
fn loader_refuses_a_sample_corner_outside_the_list() {
    let folder = tempfile::tempdir().unwrap();
    let error = sg13g2_copy(folder.path(), &SG13G2, "\"typ_1p20V_25C\", \"typ_1p50V_25C\"", "\"typ_1p50V_25C\"").unwrap_err();
    assert!(error.contains("sample.corners names corners that corners.shipped does not list: typ_1p20V_25C"), "{error}");

    let folder = tempfile::tempdir().unwrap();
    let error = sg13g2_copy(folder.path(), &SG13G2, "[sample]\n", "[sample]\nleft_out = [\"typ_0p90V_25C\"]\n").unwrap_err();
    assert!(error.contains("sample.left_out names corners that corners.shipped does not list: typ_0p90V_25C"), "{error}");
}

#[test]
fn loader_refuses_an_empty_list_a_corner_twice_and_a_garbled_list() {
    let folder = tempfile::tempdir().unwrap();
    let error = sg13g2_copy(folder.path(), &SG13G2, "\"typ_1p20V_25C\", \"typ_1p50V_25C\"", "\"typ_1p20V_25C\", \"typ_1p50V_25C\", \"typ_1p20V_25C\"").unwrap_err();
    assert!(error.contains("corners.shipped lists `typ_1p20V_25C` twice"), "{error}");

    let listed = format!("shipped = [{}]", SG13G2.iter().map(|corner| format!("\"{corner}\"")).collect::<Vec<_>>().join(", "));
    let folder = tempfile::tempdir().unwrap();
    let error = sg13g2_copy(folder.path(), &SG13G2, &listed, "shipped = []").unwrap_err();
    assert!(error.contains("corners.shipped is empty"), "{error}");

    let folder = tempfile::tempdir().unwrap();
    let error = sg13g2_copy(folder.path(), &SG13G2, &listed, "shipped = \"typ_1p20V_25C\"").unwrap_err();
    assert!(error.contains("shipped") && error.contains("sequence"), "{error}");
}

// Headers

#[test]
fn every_listed_header_sets_its_corner_and_model_section() {
    let sections = |kit: &str, corner: &str| -> &'static str {
        let process = corner.split('_').next().unwrap();
        match (kit, process) {
            ("sky130hd", "tt") => "tt",
            ("sky130hd", "ss") => "ss",
            ("sky130hd", "ff") => "ff",
            ("sg13g2", "typ") => "mos_tt",
            ("sg13g2", "slow") => "mos_ss",
            ("sg13g2", "fast") => "mos_ff",
            _ => panic!("{kit} {corner}: no expected section"),
        }
    };
    let pairs: Vec<(Kit, String)> = KITS.iter().flat_map(|name| kit(name).shipped().unwrap().into_iter().map(move |corner| (kit(name), corner))).collect();
    assert_eq!(pairs.len(), 22);
    let next = std::sync::atomic::AtomicUsize::new(0);
    std::thread::scope(|scope| {
        let workers: Vec<_> = (0..2)
            .map(|_| {
                scope.spawn(|| {
                    while let Some((kit, name)) = pairs.get(next.fetch_add(1, std::sync::atomic::Ordering::Relaxed)) {
                        let path = kit.liberty(name);
                        let library = Library::read(&path).unwrap_or_else(|err| panic!("{err}"));
                        let corner = Corner::from_header(kit, path.clone(), &library.header).unwrap_or_else(|err| panic!("{err}"));
                        let pvt = name_pvt(name).unwrap();
                        assert_eq!(&corner.name, name);
                        assert_eq!(corner.section, sections(&kit.name, name), "{name}");
                        assert_eq!(Some(corner.voltage), pvt.voltage.map(|(_, value)| value), "{name}");
                        assert_eq!(Some(corner.temperature), pvt.temperature.map(|(_, value)| value), "{name}");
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

// Selection

fn selection(kit: &str, corners: &[&str], shipped: bool) -> Selection {
    Selection {
        kits: strings(&[kit]),
        corners: strings(corners),
        shipped_corners: shipped,
        cells: Vec::new(),
        all: false,
        combinational: false,
        jobs: Some(1),
        out: None,
        fresh: false,
    }
}

#[test]
fn shipped_corners_resolve_to_the_kit_file_list() {
    for name in KITS {
        let kit = kit(name);
        let options = selection(name, &[], true).options(name).unwrap();
        assert_eq!(options.corners, kit.shipped().unwrap());
        assert_eq!(kit.corners(&options.corners).unwrap(), kit.shipped().unwrap());

        // without the flag, the sample
        let options = selection(name, &[], false).options(name).unwrap();
        assert_eq!(kit.corners(&options.corners).unwrap(), kit.sample_corners);

        let args = StatesArgs { shipped_corners: true, ..StatesArgs::kit_mode(Some(name), None) };
        assert_eq!(leakage::corner_names(&args, &kit, Some("typ_1p20V_25C".into())).unwrap(), kit.shipped().unwrap());
    }
    let Err(unknown) = selection("nokit", &[], true).options("nokit") else { panic!("kit nokit was taken") };
    assert!(unknown.contains("unknown kit `nokit`"), "{unknown}");
}

#[test]
fn a_corner_outside_the_list_is_refused_with_its_reason() {
    let sky130 = kit("sky130hd");
    assert_eq!(sky130.corners(&strings(&["ss_n40C_1v28", "tt_100C_1v80"])).unwrap(), ["ss_n40C_1v28", "tt_100C_1v80"]);

    let error = sky130.corners(&strings(&["tt_025C_1v80", "tt_999C_9v99"])).unwrap_err().to_string();
    let missing = sky130.liberty("tt_999C_9v99");
    assert!(error.contains("corner `tt_999C_9v99` is not one that kit sky130hd ships") && error.contains(&format!("no shipped Liberty {}", missing.display())), "{error}");

    // the twin has a file, but its header names ff_n40C_1v95
    let error = sky130.corners(&strings(&["ff_n40C_1v95_ccsnoise"])).unwrap_err().to_string();
    assert!(error.contains("ff_n40C_1v95_ccsnoise` is not one that kit sky130hd ships") && error.contains("sets no corner of its own"), "{error}");
    assert!(error.contains("shipped: tt_025C_1v80, tt_100C_1v80, ff_100C_1v65"), "{error}");
}

#[test]
fn flag_and_named_corners_do_not_mix() {
    let acleak = env!("CARGO_BIN_EXE_acleak");
    for words in [
        &["characterise", "--kit", "sg13g2", "--shipped-corners", "--corner", "typ_1p20V_25C"][..],
        &["plan", "--kit", "sg13g2", "--shipped-corners", "--corner", "typ_1p20V_25C", "folder"][..],
        &["verify", "states", "--kit", "sg13g2", "--shipped-corners", "--corner", "typ_1p20V_25C"][..],
        &["verify", "states", "--shipped-corners", "--liberty", "x.lib"][..],
    ] {
        let output = std::process::Command::new(acleak).args(words).output().unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && (stderr.contains("cannot be used with") || stderr.contains("required")), "{words:?}: {stderr}");
    }
}
