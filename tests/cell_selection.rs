// Which cells a run takes: names made unique, and `--all` from the shipped library

use std::path::{Path, PathBuf};

use acleak::commands::characterise::{combinational_cells, every_cell, unique_cells};
use acleak::kit::Kit;

fn kit(name: &str) -> Kit {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    Kit::by_name(Path::new(&root), name).expect("kit file")
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|name| name.to_string()).collect()
}

#[test]
fn short_and_full_names_are_one_cell() {
    let sg13g2 = kit("sg13g2");
    let cells = unique_cells(&sg13g2, &names(&["nand3_1", "inv_1", "sg13g2_nand3_1", "inv_1"]));
    assert_eq!(cells, names(&["sg13g2_nand3_1", "sg13g2_inv_1"]));
    let reversed = unique_cells(&sg13g2, &names(&["sg13g2_inv_1", "nand3_1", "inv_1"]));
    assert_eq!(reversed, names(&["sg13g2_inv_1", "sg13g2_nand3_1"]));
}

#[test]
fn all_takes_logic_three_state_cells_flip_flops_and_latches_and_names_the_rest() {
    let (cells, skipped) = every_cell(&kit("sg13g2"), "typ_1p20V_25C").expect("shipped library");
    assert!(cells.contains(&"sg13g2_nand3_1".to_string()), "{cells:?}");
    assert!(cells.contains(&"sg13g2_a221oi_1".to_string()), "{cells:?}");
    assert!(cells.contains(&"sg13g2_ebufn_2".to_string()), "{cells:?}");
    assert!(cells.contains(&"sg13g2_dfrbpq_1".to_string()), "{cells:?}");
    let skipped_names: Vec<&str> = skipped.iter().map(|(cell, _)| cell.as_str()).collect();
    for latch in ["sg13g2_dlhq_1", "sg13g2_dllr_1"] {
        assert!(cells.iter().any(|cell| cell == latch), "{latch} not taken");
    }
    for gate in ["sg13g2_lgcp_1", "sg13g2_slgcp_1"] {
        assert!(skipped_names.contains(&gate), "{gate} not named among {skipped_names:?}");
        assert!(!cells.iter().any(|cell| cell == gate), "{gate} taken");
    }
    assert!(skipped.iter().all(|(_, reason)| reason.contains("not characterised yet")));

    // sky130 clock gates carry a statetable and no ff or latch group
    let (sky130_cells, sky130_skipped) = every_cell(&kit("sky130hd"), "tt_025C_1v80").expect("shipped library");
    assert!(sky130_skipped.iter().any(|(cell, _)| cell == "sky130_fd_sc_hd__dlclkp_1"));
    assert!(sky130_cells.contains(&"sky130_fd_sc_hd__lpflow_inputisolatch_1".to_string()));
    assert!(sky130_cells.contains(&"sky130_fd_sc_hd__decap_3".to_string()));
    assert_eq!(sky130_cells.len() + sky130_skipped.len(), 428);
}

#[test]
fn all_at_an_unknown_corner_fails() {
    let error = every_cell(&kit("sg13g2"), "nocorner_1p20V_25C").expect_err("no such corner");
    assert!(error.to_string().contains("nocorner_1p20V_25C"), "{error}");
}

#[test]
fn combinational_leaves_out_flip_flops_and_three_state_cells() {
    let sky130 = kit("sky130hd");
    let logic = combinational_cells(&sky130, "tt_025C_1v80").expect("shipped library");
    let has = |short: &str| logic.contains(&sky130.cell_name(short));
    assert!(has("nand3_1") && has("a2111o_1") && has("decap_3"));
    assert!(!has("ebufn_2") && !has("dfrtp_1") && !has("dlclkp_1"));

    let (cells, _) = every_cell(&sky130, "tt_025C_1v80").expect("shipped library");
    let taken = cells.iter().filter(|cell| logic.contains(cell)).count();
    assert_eq!(taken, logic.len());
    // 58 flip-flops and three-state cells, and 18 latches
    assert_eq!(cells.len() - taken, 76);

    let error = combinational_cells(&kit("sg13g2"), "nocorner_1p20V_25C").expect_err("no such corner");
    assert!(format!("{error:#}").contains("nocorner_1p20V_25C"), "{error:#}");
}
