// The audit's verdict: split, least state, groups that never hold, the floor, the report and its summary

use std::path::{Path, PathBuf};

use acleak::audit::findings::Finding;
use acleak::audit::{audit_corner, AuditArgs, CornerAudit};
use acleak::kit::Kit;

mod common;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/audit")
        .join(name)
}


fn kit() -> Kit {
    Kit::load(&case("auditcase.toml")).unwrap_or_else(|err| panic!("{err}"))
}

fn results(name: &str) -> serde_json::Value {
    serde_json::from_str(&std::fs::read_to_string(case(name)).unwrap()).unwrap()
}

/// Audit of the shipped case `LIBERTY.lib` against results, through the results file as the
/// command reads it.
fn audit(liberty: &str, mut results: serde_json::Value) -> CornerAudit {
    let folder = tempfile::tempdir().unwrap();
    results["corner"]["name"] = liberty.into();
    let file = folder.path().join(format!("{liberty}.json"));
    std::fs::write(&file, results.to_string()).unwrap();
    audit_corner(&kit(), liberty, &file).unwrap_or_else(|err| panic!("{err:#}"))
}

fn labelled<'a>(audit: &'a CornerAudit, label: &str) -> Vec<&'a Finding> {
    audit
        .findings
        .iter()
        .filter(|finding| finding.kind.label() == label)
        .collect()
}

fn markdown(audit: &CornerAudit) -> String {
    let folder = tempfile::tempdir().unwrap();
    acleak::audit::report::write_corner(folder.path(), audit, &[]).unwrap();
    std::fs::read_to_string(
        folder
            .path()
            .join(&audit.kit)
            .join(&audit.corner)
            .join("audit.md"),
    )
    .unwrap()
}

fn set_power(results: &mut serde_json::Value, cell: usize, state: &str, watts: f64) {
    let states = results["cells"][cell]["states"].as_array_mut().unwrap();
    let state = states
        .iter_mut()
        .find(|each| each["when"] == state)
        .unwrap_or_else(|| panic!("no state {state}"));
    state["power"] = watts.into();
    state["power_check"] = watts.into();
}

#[test]
fn split_reaches_the_minimum_row() {
    // nand2_1: A&!B leaks least (3 pW against 5 pW at all-zero), !A&B has the least subthreshold part
    let audit = audit("clean", results("split.json"));
    let minimum = labelled(&audit, "minimum vector");
    assert_eq!(minimum.len(), 1, "{:?}", audit.findings);
    assert_eq!(minimum[0].state, "A&!B");
    assert!(
        minimum[0].detail.contains("least subthreshold part is at `!A&B` (300 fW subthreshold, 4 pW in all)"),
        "{}",
        minimum[0].detail
    );
    let text = markdown(&audit);
    assert!(
        text.contains("| nand2_1 | `A&!B` | 3 pW | 1.2 pW | 1.7 pW | 100 fW |"),
        "{text}"
    );
}

#[test]
fn least_state_is_named_with_its_own_value_in_either_order() {
    // all-zero 5 pW; 3.90 and 4.00 pW lie within 5 % of each other, so they tie
    for (first, second, least, other) in [
        (4.0e-12, 3.9e-12, "!A&B", "A&!B"),
        (3.9e-12, 4.0e-12, "A&!B", "!A&B"),
    ] {
        let mut values = results("results.json");
        set_power(&mut values, 1, "A&!B", first);
        set_power(&mut values, 1, "!A&B", second);
        let audit = audit("clean", values);
        let minimum = labelled(&audit, "minimum vector");
        assert_eq!(minimum.len(), 1, "{:?}", audit.findings);
        assert_eq!(minimum[0].state, least);
        assert_eq!(minimum[0].simulated, Some(3.9e-12));
        assert!(
            minimum[0].change.starts_with(&format!(
                "name `{least}` as the minimum-leakage vector: it leaks 3.9 pW against 5 pW"
            )),
            "{}",
            minimum[0].change
        );
        assert!(
            minimum[0]
                .detail
                .contains(&format!("tied within the states bound with `{other}` (4 pW)")),
            "{}",
            minimum[0].detail
        );
    }
}

#[test]
fn groups_that_never_hold_name_their_cause() {
    let audit = audit("latch", results("latch.json"));
    let never = labelled(&audit, "group that never holds");
    let mut names: Vec<&str> = never.iter().map(|finding| finding.state.as_str()).collect();
    names.sort_unstable();
    assert_eq!(
        names,
        [
            "RESET_B*!GATE_N*!D*!Q*!Q_N",
            "RESET_B*!GATE_N*!D*Q*!Q_N",
            "RESET_B*!GATE_N*!D*Q*Q_N",
            "RESET_B*!GATE_N*D*!Q*!Q_N",
            "RESET_B*!GATE_N*D*!Q*Q_N",
            "RESET_B*!GATE_N*D*Q*Q_N",
        ]
    );
    for finding in &never {
        let equal = finding.state.contains("*!Q*!Q_N") || finding.state.contains("*Q*Q_N");
        if equal {
            assert!(
                finding.detail.contains("the output term contradicts the function"),
                "{}: {}",
                finding.state,
                finding.detail
            );
        } else {
            assert!(
                finding.detail.contains("the latch is transparent (`!GATE_N` asserted) and holds `D`"),
                "{}: {}",
                finding.state,
                finding.detail
            );
        }
        assert!(!finding.detail.contains("clear or preset rule out"), "{}", finding.detail);
        assert!(finding.cost > 0.0, "{}", finding.state);
    }
    let missing: Vec<&str> = labelled(&audit, "missing state")
        .iter()
        .map(|finding| finding.state.as_str())
        .collect();
    assert_eq!(missing.len(), 2, "{missing:?}");
}

#[test]
fn state_under_the_floor_is_numerical_zero() {
    // 1 fA times 1.8 V is 1.8 fW: 8.8e-47 W and 1.79 fW are under it, 1.81 fW is not
    for (watts, under) in [(8.8e-47, true), (1.79e-15, true), (1.81e-15, false)] {
        let mut values = results("results.json");
        set_power(&mut values, 0, "A", watts);
        let audit = audit("clean", values);
        let floor = labelled(&audit, "simulated under the floor");
        let out_of_bound = labelled(&audit, "value out of bound");
        let errors = audit.errors();
        if under {
            assert_eq!(floor.len(), 1, "{watts}: {:?}", audit.findings);
            assert_eq!(floor[0].state, "A");
            assert!((floor[0].shipped.unwrap() - 22e-12).abs() < 1e-24, "{:?}", floor[0].shipped);
            assert_eq!(floor[0].cost, 0.0);
            assert!(out_of_bound.is_empty(), "{watts}: {out_of_bound:?}");
            assert_eq!(errors.errors_pct.len(), 9, "{watts}");
            assert_eq!(errors.zero_states, vec!["inv_1 A".to_string()]);
            for finding in &audit.findings {
                assert!(finding.cost.is_finite() && finding.cost < 1e-9, "{finding:?}");
                assert!(
                    !finding.change.contains("e-38") && !finding.change.contains("e-47"),
                    "{finding:?}"
                );
            }
        } else {
            assert!(floor.is_empty(), "{watts}: {floor:?}");
            assert_eq!(out_of_bound.len(), 1, "{watts}");
            assert_eq!(errors.errors_pct.len(), 10, "{watts}");
        }
    }
}

#[test]
fn report_has_the_owner_section_then_the_designer_section() {
    let audit = audit("two_sections", results("results.json"));
    let text = markdown(&audit);
    let owner = text.find("## What is wrong in the shipped file").expect(&text);
    let designer = text.find("## Minimum-leakage vectors").expect(&text);
    assert!(owner < designer, "{text}");

    // one row for the library without pg_pin, one for both missing states of nand2_1
    let rows: Vec<&str> = text[owner..designer]
        .lines()
        .filter(|line| line.starts_with("| ") && line.as_bytes()[2].is_ascii_digit())
        .collect();
    let no_pg_pin: Vec<&str> = rows.iter().copied().filter(|line| line.contains("| no pg_pin |")).collect();
    assert_eq!(no_pg_pin.len(), 1, "{text}");
    assert!(no_pg_pin[0].contains("| (library) |"), "{}", no_pg_pin[0]);
    let missing: Vec<&str> = rows.iter().copied().filter(|line| line.contains("| missing state |")).collect();
    assert_eq!(missing.len(), 1, "{text}");
    assert!(missing[0].contains("| ac_nand2_1 | 2 states: `A&B` (30 pW), `!A&B` (6 pW) |"), "{}", missing[0]);

    // a timer takes cell_leakage_power (7.15 pW) in the two states, each a quarter of the time
    let cost: f64 = labelled(&audit, "missing state").iter().map(|finding| finding.cost).sum();
    assert!((cost - (22.85e-12 + 1.15e-12) / 4.0).abs() < 1e-18, "{cost}");
    assert!(missing[0].ends_with("| 6 pW |"), "{}", missing[0]);

    // cell_leakage_power to the digits of its difference from the mean
    let mean: Vec<&str> = rows
        .iter()
        .copied()
        .filter(|line| line.contains("| cell_leakage_power is not the mean | ac_inv_1 |"))
        .collect();
    assert_eq!(mean.len(), 1, "{text}");
    assert!(mean[0].contains("| 16.600 pW | 16.500 pW |"), "{}", mean[0]);

    // every cell stands in the designer's table, those whose minimum is all-zero included
    let designer_text = &text[designer..];
    for cell in ["| inv_1 |", "| nand2_1 |", "| nor2_1 |"] {
        assert!(designer_text.contains(cell), "{cell}: {designer_text}");
    }
}

#[test]
fn narrowed_audit_keeps_every_corner_in_the_summary() {
    let root = common::two_corner_audit_root();
    let folder = root.path().join("build/results/auditcase");
    std::fs::create_dir_all(&folder).unwrap();
    for corner in ["clean", "mean_off"] {
        let mut values = results("results.json");
        values["corner"]["name"] = corner.into();
        std::fs::write(folder.join(format!("{corner}.json")), values.to_string()).unwrap();
    }

    let args = AuditArgs {
        kits: vec!["auditcase".to_string()],
        corners: vec!["clean".to_string()],
        results: None,
        report: None,
    };
    acleak::audit::main(root.path(), &args).unwrap_or_else(|err| panic!("{err:#}"));
    let summary = std::fs::read_to_string(root.path().join("build/report/audit.md")).unwrap();
    assert!(
        summary.contains("auditcase clean") && summary.contains("auditcase mean_off"),
        "{summary}"
    );
    // only the corner asked for gets its own report again
    assert!(root.path().join("build/report/auditcase/clean/audit.md").is_file());
    assert!(!root.path().join("build/report/auditcase/mean_off/audit.md").exists());

    // a corner asked for whose results are missing still fails
    std::fs::remove_file(folder.join("clean.json")).unwrap();
    let err = acleak::audit::main(root.path(), &args).expect_err("absent results audited");
    assert!(format!("{err:#}").contains("clean.json"), "{err:#}");
}
