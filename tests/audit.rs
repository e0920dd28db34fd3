// Audit of planted Liberty problems against hand-written results

use std::path::{Path, PathBuf};

use acleak::audit::findings::Kind;
use acleak::audit::{audit_corner, audit_library, read_results, CornerAudit};
use acleak::kit::Kit;
use acleak::liberty::view::Library;

mod common;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/audit")
        .join(name)
}


fn kit() -> Kit {
    Kit::load(&case("auditcase.toml")).unwrap_or_else(|err| panic!("{err}"))
}

fn audit(library: &str) -> CornerAudit {
    let shipped = Library::read(&case(library)).unwrap_or_else(|err| panic!("{err}"));
    let results = read_results(&case("results.json")).unwrap_or_else(|err| panic!("{err:#}"));
    audit_library(&kit(), "tt_025C_1v80", &shipped, &results, &case("results.json"))
    .unwrap_or_else(|err| panic!("{err:#}"))
}

/// Kind, cell and state of every finding, sorted.
fn found(audit: &CornerAudit) -> Vec<(Kind, String, String)> {
    let mut found: Vec<(Kind, String, String)> = audit
        .findings
        .iter()
        .map(|finding| (finding.kind, finding.cell.clone(), finding.state.clone()))
        .collect();
    found.sort();
    found
}

fn one(kind: Kind, cell: &str, state: &str) -> Vec<(Kind, String, String)> {
    vec![(kind, cell.to_string(), state.to_string())]
}

#[test]
fn clean_library_gives_no_finding() {
    let audit = audit("clean.lib");
    assert_eq!(found(&audit), vec![]);
    let errors = audit.errors();
    assert_eq!(errors.errors_pct.len(), 10);
    assert!(
        (errors.median().unwrap() - 10.0).abs() < 1e-9,
        "{:?}",
        errors.median()
    );
}

#[test]
fn state_left_out() {
    let audit = audit("missing_state.lib");
    assert_eq!(found(&audit), one(Kind::MissingState, "ac_nand2_1", "A&B"));
    assert_eq!(
        audit.findings[0].change,
        "add a group for `A&B` with value 30 (30 pW)"
    );
}

// a table with a missing state has no mean of its own, so the missing row carries the mean
#[test]
fn cell_leakage_power_of_an_incomplete_table_is_not_judged() {
    let audit = audit("missing_state_mean_off.lib");
    assert_eq!(found(&audit), one(Kind::MissingState, "ac_nand2_1", "A&B"));
    let detail = &audit.findings[0].detail;
    assert!(detail.contains("with every missing state added the mean of the states is"), "{detail}");
}

#[test]
fn two_groups_on_one_state() {
    let audit = audit("two_groups_one_state.lib");
    assert_eq!(
        found(&audit),
        one(Kind::DuplicatedState, "ac_nand2_1", "A&B")
    );
    let finding = &audit.findings[0];
    let shipped = finding.shipped.expect("summed value");
    assert!((shipped - 41.8e-12).abs() < 1e-24, "{shipped}");
    assert!(finding.change.contains("`A` (line"), "{}", finding.change);
}

#[test]
fn group_written_twice() {
    let audit = audit("when_twice.lib");
    assert_eq!(found(&audit), one(Kind::DuplicatedState, "ac_inv_1", "A"));
    assert!(
        audit.findings[0].change.starts_with("delete the group `A`"),
        "{}",
        audit.findings[0].change
    );
}

#[test]
fn related_pg_pin_on_a_well() {
    let audit = audit("related_well.lib");
    assert_eq!(found(&audit), one(Kind::RelatedPgPin, "ac_nand2_1", "A&B"));
    assert!(
        audit.findings[0].detail.contains("nwell"),
        "{}",
        audit.findings[0].detail
    );
    assert!(
        audit.findings[0].change.ends_with("to VPWR"),
        "{}",
        audit.findings[0].change
    );
}

#[test]
fn related_pg_pin_that_does_not_exist() {
    let audit = audit("related_missing.lib");
    assert_eq!(found(&audit), one(Kind::RelatedPgPin, "ac_nand2_1", "!A&B"));
    assert!(
        audit.findings[0].detail.contains("VDDX"),
        "{}",
        audit.findings[0].detail
    );
}

#[test]
fn table_scaled_by_a_thousand() {
    let audit = audit("scaled_1000.lib");
    assert_eq!(
        found(&audit),
        one(Kind::UnitMismatch, "ac_nand2_1", "every state")
    );
    assert!(
        audit.findings[0].change.contains("by 1000"),
        "{}",
        audit.findings[0].change
    );
}

#[test]
fn every_table_scaled_points_at_the_header() {
    let audit = audit("scaled_1000_all.lib");
    assert_eq!(found(&audit), one(Kind::UnitMismatch, "(library)", ""));
    assert!(
        audit.findings[0]
            .change
            .contains("`leakage_power_unit` to 1fW"),
        "{}",
        audit.findings[0].change
    );
}

#[test]
fn scattered_factors_are_values_not_a_unit() {
    let audit = audit("scaled_scattered.lib");
    let states = ["!A&!B", "!A&B", "A&!B", "A&B"];
    let expected: Vec<(Kind, String, String)> = states
        .iter()
        .map(|state| {
            (
                Kind::OutOfBound,
                "ac_nand2_1".to_string(),
                state.to_string(),
            )
        })
        .collect();
    assert_eq!(found(&audit), expected);
    // most costly first: A&B misstates the most leakage
    assert_eq!(audit.findings[0].state, "A&B");
    assert!(
        audit.findings[0]
            .change
            .starts_with("replace the value of `A&B` by 30 (30 pW)"),
        "{}",
        audit.findings[0].change
    );
}

#[test]
fn cell_leakage_power_off_the_mean() {
    let audit = audit("mean_off.lib");
    assert_eq!(found(&audit), one(Kind::CellLeakagePower, "ac_inv_1", ""));
    assert_eq!(audit.findings[0].change, "set `cell_leakage_power` to 16.5");
}

#[test]
fn cell_without_pg_pin() {
    let audit = audit("no_pg_pin.lib");
    assert_eq!(found(&audit), one(Kind::NoPgPin, "ac_inv_1", ""));
}

#[test]
fn zero_simulated_state_stays_out_of_the_median() {
    let shipped = Library::read(&case("clean.lib")).unwrap();
    let mut results = read_results(&case("results.json")).unwrap();
    results.cells[0].states[1].power = 0.0;
    let audit = audit_library(
        &kit(),
        "tt_025C_1v80",
        &shipped,
        &results,
        &case("results.json"),
    )
    .unwrap();
    assert_eq!(found(&audit), one(Kind::UnderFloor, "ac_inv_1", "A"));
    let errors = audit.errors();
    assert_eq!(errors.errors_pct.len(), 9);
    assert_eq!(errors.zero_states, vec!["inv_1 A".to_string()]);
}

#[test]
fn minimum_vector_other_than_all_zero() {
    let shipped = Library::read(&case("clean.lib")).unwrap();
    let mut results = read_results(&case("results.json")).unwrap();
    // nand2 all-zero is 5 pW and its bound 0.25 pW, so !A&B at 4.76 pW is inside and at 4.74 pW outside
    for (least, named) in [(4.76e-12, false), (4.74e-12, true)] {
        results.cells[1].states[2].power = least;
        let audit = audit_library(
            &kit(),
            "tt_025C_1v80",
            &shipped,
            &results,
            &case("results.json"),
        )
        .unwrap();
        let minimum: Vec<_> = audit
            .findings
            .iter()
            .filter(|finding| finding.kind == Kind::MinimumVector)
            .collect();
        assert_eq!(minimum.len(), usize::from(named), "{least}");
        if named {
            assert_eq!(minimum[0].state, "!A&B");
            assert!(
                minimum[0].detail.contains("no split in the results"),
                "{}",
                minimum[0].detail
            );
            assert!(
                minimum[0].detail.contains("own minimum is `!A&!B`"),
                "{}",
                minimum[0].detail
            );
        }
    }
}

#[test]
fn missing_shipped_liberty_names_the_file() {
    let err =
        audit_corner(&kit(), "nofile", &case("results.json")).expect_err("missing Liberty audited");
    let text = format!("{err:#}");
    assert!(
        text.contains(&kit().liberty("nofile").display().to_string()),
        "{text}"
    );
}

#[test]
fn garbled_shipped_liberty_names_the_file() {
    let err = audit_corner(&kit(), "garbled", &case("results.json"))
        .expect_err("garbled Liberty audited");
    let text = format!("{err:#}");
    assert!(
        text.contains(&kit().liberty("garbled").display().to_string()),
        "{text}"
    );
}

#[test]
fn results_lacking_a_state_name_the_file_and_state() {
    let folder = tempfile::tempdir().unwrap();
    let mut raw: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(case("results.json")).unwrap()).unwrap();
    raw["corner"]["name"] = "clean".into();
    raw["cells"][1]["states"].as_array_mut().unwrap().remove(3);
    let file = folder.path().join("clean.json");
    std::fs::write(&file, serde_json::to_string(&raw).unwrap()).unwrap();
    let err = audit_corner(&kit(), "clean", &file).expect_err("results without a state audited");
    let text = format!("{err:#}");
    assert!(
        text.contains(&file.display().to_string()) && text.contains("lacks state `A&B`"),
        "{text}"
    );

    std::fs::write(&file, "{ \"kit\": ").unwrap();
    let text = format!(
        "{:#}",
        audit_corner(&kit(), "clean", &file).expect_err("garbled results audited")
    );
    assert!(
        text.contains(&file.display().to_string()) && text.contains("garbled"),
        "{text}"
    );

    let absent = folder.path().join("absent.json");
    let text = format!(
        "{:#}",
        audit_corner(&kit(), "clean", &absent).expect_err("absent results audited")
    );
    assert!(text.contains(&absent.display().to_string()), "{text}");
}

#[test]
fn reports_are_written() {
    let folder = tempfile::tempdir().unwrap();
    let audit = audit("scaled_scattered.lib");
    let files = acleak::audit::report::write_corner(folder.path(), &audit, &[]).unwrap();
    assert_eq!(files.len(), 4);
    let markdown =
        std::fs::read_to_string(folder.path().join("auditcase/tt_025C_1v80/audit.md")).unwrap();
    assert!(
        markdown.contains("| 1 | value out of bound | ac_nand2_1 | 4 states: `A&B` (99 nW against 30 pW), `!A&B`"),
        "{markdown}"
    );
    let svg = std::fs::read_to_string(folder.path().join("auditcase/tt_025C_1v80/histogram.svg"))
        .unwrap();
    assert!(
        svg.starts_with("<svg") && svg.contains("median |error|"),
        "{svg}"
    );
    let json: serde_json::Value = serde_json::from_str(
        &std::fs::read_to_string(folder.path().join("auditcase/tt_025C_1v80/audit.json")).unwrap(),
    )
    .unwrap();
    assert_eq!(json["counts"]["out_of_bound"], 4);
}

fn stored_audit(library: &str, results: &acleak::results::CornerResults) -> CornerAudit {
    let shipped = Library::read(&case(library)).unwrap_or_else(|err| panic!("{err}"));
    audit_library(&kit(), "tt_025C_1v80", &shipped, results, &case("stored.json"))
    .unwrap_or_else(|err| panic!("{err:#}"))
}

fn stored_results() -> acleak::results::CornerResults {
    read_results(&case("stored.json")).unwrap_or_else(|err| panic!("{err:#}"))
}

#[test]
fn flip_flop_groups_match_by_the_stored_value() {
    let audit = stored_audit("stored_clean.lib", &stored_results());
    assert_eq!(found(&audit), vec![]);
    let flop = &audit.cells[0];
    assert_eq!(flop.states.len(), 12);
    for state in &flop.states {
        let stored = state.stored.expect("stored value");
        assert_eq!(
            state.when.ends_with("&Q") && !state.when.ends_with("&!Q"),
            stored
        );
        let shipped = state
            .shipped
            .unwrap_or_else(|| panic!("{} unmatched", state.when));
        assert!(
            (shipped / state.simulated - 1.1).abs() < 1e-9,
            "{} {shipped}",
            state.when
        );
    }
    assert!(flop.groups.iter().all(|group| group.states.len() == 1));
    let errors = audit.errors();
    assert_eq!(errors.errors_pct.len(), 16);
}

#[test]
fn flip_flop_state_left_out() {
    let audit = stored_audit("stored_missing.lib", &stored_results());
    assert_eq!(
        found(&audit),
        one(Kind::MissingState, "ac_dfrtp_1", "RESET_B&CLK&D&Q")
    );
}

#[test]
fn group_for_a_state_that_clear_rules_out() {
    let audit = stored_audit("stored_unreachable.lib", &stored_results());
    assert_eq!(
        found(&audit),
        one(Kind::GroupNeverHolds, "ac_dfrtp_1", "!RESET_B&CLK&D&Q")
    );
    assert!(
        audit.findings[0]
            .change
            .starts_with("delete the group `!RESET_B&CLK&D&Q` at line"),
        "{}",
        audit.findings[0].change
    );
    assert!(
        audit.findings[0]
            .detail
            .starts_with("it holds only in `!RESET_B&CLK&D&Q`, where clear (`!RESET_B`) is asserted and forces the stored value low"),
        "{}",
        audit.findings[0].detail
    );
}

#[test]
fn floating_outputs_audit_cleanly() {
    let mut results = stored_results();
    results.cells.remove(0);

    // Z floats off both rails while TE_B is high, and nothing reads it as a level
    let result = &results.cells[0];
    assert!(result.stored.is_none());
    for (index, state) in result.states.iter().enumerate() {
        let floats = state.floating.get("Z").is_some_and(|volts| *volts > 0.1 * result.vdd && *volts < 0.9 * result.vdd);
        assert_eq!(floats, index >= 2, "{}: {:?}", state.when, state.floating);
    }

    let audit = stored_audit("stored_clean.lib", &results);
    let buffer = &audit.cells[0];
    assert_eq!(buffer.class, acleak::audit::CellClass::ThreeState);
    let expected = [("!A&!TE_B", 5.0, 5.5), ("A&!TE_B", 6.0, 6.6), ("!A&TE_B", 7.0, 7.7), ("A&TE_B", 8.0, 8.8)];
    assert_eq!(buffer.states.len(), expected.len());
    let near = |watts: f64, picowatts: f64| (watts / (picowatts * 1e-12) - 1.0).abs() < 1e-9;
    for (state, (when, simulated, shipped)) in buffer.states.iter().zip(expected) {
        assert_eq!((state.when.as_str(), state.stored), (when, None));
        assert!(near(state.simulated, simulated), "{when}: {:e} W simulated", state.simulated);
        assert!(state.shipped.is_some_and(|watts| near(watts, shipped)), "{when}: {:?} shipped", state.shipped);
    }
    // `A&!TE_B&Z` holds where Z is driven high and nowhere else, and each group holds once
    assert_eq!(buffer.groups[1].when, "A&!TE_B&Z");
    let holds: Vec<&Vec<usize>> = buffer.groups.iter().map(|group| &group.states).collect();
    assert_eq!(holds, [&vec![0], &vec![1], &vec![2], &vec![3]]);
    assert!(audit
        .findings
        .iter()
        .all(|finding| finding.cell != "ac_ebufn_2"));
}

#[test]
fn flip_flop_results_with_a_wrong_state_name_the_file() {
    let shipped = Library::read(&case("stored_clean.lib")).unwrap();
    let file = case("stored.json").display().to_string();
    let fails = |results: &acleak::results::CornerResults| {
        let err = audit_library(
            &kit(),
            "tt_025C_1v80",
            &shipped,
            results,
            &case("stored.json"),
        )
        .expect_err("wrong results audited");
        let text = format!("{err:#}");
        assert!(text.contains(&file), "{text}");
        text
    };

    // state 11 is RESET_B&CLK&D&Q
    let mut results = stored_results();
    results.cells[0].states.remove(11);
    let text = fails(&results);
    assert!(text.contains("lacks state `CLK&D&RESET_B&Q`"), "{text}");

    let mut results = stored_results();
    results.cells[0].states[7].outputs.insert("Q".into(), 1.8);
    let text = fails(&results);
    assert!(text.contains("against its `when`"), "{text}");
    results.cells[0].states[7].when = "RESET_B&CLK&D&Q".into();
    let text = fails(&results);
    assert!(text.contains("`RESET_B&CLK&D&Q` twice"), "{text}");

    let mut results = stored_results();
    results.cells[0].states[7].outputs.insert("Q".into(), 0.9);
    let text = fails(&results);
    assert!(text.contains("at neither rail"), "{text}");

    let mut results = stored_results();
    results.cells[0].states[0].outputs.insert("Q".into(), 1.8);
    results.cells[0].states[0].when = "!RESET_B&!CLK&!D&Q".into();
    let text = fails(&results);
    assert!(text.contains("also lists as unreachable"), "{text}");

    let mut results = stored_results();
    results.cells[0].states[0].outputs.clear();
    let text = fails(&results);
    assert!(text.contains("gives no voltage for Q"), "{text}");
}

#[test]
fn other_corner_that_cannot_be_audited_only_warns() {
    let root = common::two_corner_audit_root();
    let kit = Kit::by_name(root.path(), "auditcase").unwrap();

    let results = root.path().join("build/results/auditcase");
    std::fs::create_dir_all(&results).unwrap();
    let mut raw: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(case("results.json")).unwrap()).unwrap();
    raw["corner"]["name"] = "clean".into();
    std::fs::write(results.join("clean.json"), raw.to_string()).unwrap();
    std::fs::write(results.join("mean_off.json"), "{ \"kit\": ").unwrap();

    acleak::audit::after_characterise(root.path(), &kit, "clean")
        .unwrap_or_else(|err| panic!("{err:#}"));
    let summary = std::fs::read_to_string(root.path().join("build/report/audit.md")).unwrap();
    assert!(
        summary.contains("warning: auditcase mean_off is left out")
            && summary.contains("mean_off.json: garbled results"),
        "{summary}"
    );

    let err = acleak::audit::after_characterise(root.path(), &kit, "mean_off")
        .expect_err("garbled results of the corner just run audited");
    let text = format!("{err:#}");
    assert!(text.contains("mean_off.json: garbled results"), "{text}");
}

// The header's unit

fn audit_with_header(case_file: &str) -> CornerAudit {
    let folder = tempfile::tempdir().unwrap();
    std::fs::copy(case(case_file), folder.path().join("tt_025C_1v80.lib")).unwrap();
    let text = std::fs::read_to_string(case("auditcase.toml")).unwrap();
    let pattern = format!("liberty = \"{}/{{corner}}.lib\"", folder.path().display());
    let kit_file = folder.path().join("auditcase.toml");
    std::fs::write(&kit_file, text.replace("liberty = \"tests/cases/audit/{corner}.lib\"", &pattern)).unwrap();
    let kit = Kit::load(&kit_file).unwrap_or_else(|err| panic!("{err}"));
    audit_corner(&kit, "tt_025C_1v80", &case("results.json")).unwrap_or_else(|err| panic!("{err:#}"))
}

#[test]
fn header_without_a_unit_is_a_finding() {
    let audit = audit_with_header("unit_missing.lib");
    assert_eq!(found(&audit), one(Kind::UnitMismatch, "(library)", ""));
    assert_eq!(audit.findings[0].change, "set `leakage_power_unit` to 1pW, the unit the values are written in");
    assert!(audit.findings[0].detail.contains("leakage_power_unit is missing"), "{}", audit.findings[0].detail);
}

#[test]
fn header_with_an_unknown_unit_is_a_finding() {
    let audit = audit_with_header("unit_unknown.lib");
    assert_eq!(found(&audit), one(Kind::UnitMismatch, "(library)", ""));
    assert!(audit.findings[0].detail.contains("`1qW` is unknown"), "{}", audit.findings[0].detail);
    // the same file with its unit gives nothing
    assert_eq!(found(&audit_with_header("clean.lib")), vec![]);
}
