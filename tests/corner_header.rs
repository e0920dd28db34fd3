// A corner is taken from a shipped header only when every place that states it agrees
use std::path::{Path, PathBuf};

use acleak::kit::corner::Corner;
use acleak::kit::Kit;
use acleak::liberty::view::Library;

mod common;

fn root() -> &'static Path {
    common::crate_folder()
}

fn corner_of(kit: &str, path: &Path) -> Result<Corner, String> {
    let kit = Kit::by_name(root(), kit).unwrap();
    let library = Library::read(path).unwrap_or_else(|err| panic!("{err}"));
    Corner::from_header(&kit, path.to_path_buf(), &library.header).map_err(|err| err.to_string())
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/header").join(name)
}

fn refused(kit: &str, name: &str, words: &[&str]) {
    let path = case(name);
    let error = corner_of(kit, &path).expect_err(name);
    assert!(error.starts_with(&path.display().to_string()), "{name}: {error}");
    for word in words {
        assert!(error.contains(word), "{name}: `{word}` missing from: {error}");
    }
}

// Shipped headers

#[test]
fn every_shipped_header_agrees_with_itself() {
    for path in common::sky130_libraries() {
        let corner = corner_of("sky130hd", &path).unwrap_or_else(|err| panic!("{err}"));
        assert!(corner.voltage > 1.0, "{}", path.display());
    }
    for path in common::sg13g2_libraries() {
        corner_of("sg13g2", &path).unwrap_or_else(|err| panic!("{err}"));
    }
}

#[test]
fn sg13g2_typical_header_passes_without_voltage_map() {
    let path = common::pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let library = Library::read(&path).unwrap();
    assert!(library.header.voltage_map.is_empty());
    let corner = corner_of("sg13g2", &path).unwrap();
    assert_eq!((corner.voltage, corner.temperature), (1.2, 25.0));
}

// Slips

#[test]
fn operating_voltage_of_12_is_refused() {
    refused(
        "sg13g2",
        "sg13g2_slip_12v.lib",
        &["supply voltage", "operating_conditions `typ_1p20V_25C` voltage 12 V", "nom_voltage 1.2 V", "library name `1p20V` 1.2 V"],
    );
}

#[test]
fn sky130_nom_voltage_of_18_is_refused() {
    refused("sky130hd", "sky130_nom_voltage_18.lib", &["nom_voltage 18 V", "voltage_map VPWR 1.8 V", "library name `1v80` 1.8 V"]);
}

// Limits

#[test]
fn voltage_just_past_and_just_inside_1_mv() {
    refused("sg13g2", "sg13g2_past_1mv.lib", &["by more than 0.001 V", "voltage 1.2011 V"]);
    refused("sky130hd", "sky130_rail_past_1mv.lib", &["by more than 0.001 V", "voltage_map VPWR 1.7989 V"]);
    let corner = corner_of("sg13g2", &case("sg13g2_inside_1mv.lib")).unwrap();
    assert_eq!(corner.voltage, 1.1991);
}

#[test]
fn temperature_just_past_and_just_inside_a_tenth() {
    refused("sg13g2", "sg13g2_past_01c.lib", &["temperature", "by more than 0.1 C", "temperature 25.11 C"]);
    let corner = corner_of("sg13g2", &case("sg13g2_inside_01c.lib")).unwrap();
    assert_eq!(corner.temperature, 24.91);
}

// Too few sources

#[test]
fn a_single_voltage_or_temperature_is_refused() {
    refused("sg13g2", "sg13g2_one_voltage.lib", &["supply voltage in one place only", "voltage 1.2 V"]);
    refused("sg13g2", "sg13g2_one_temperature.lib", &["temperature in one place only", "temperature 25 C"]);
}

#[test]
fn voltage_map_without_the_power_rail_is_refused() {
    refused("sky130hd", "sky130_no_power_rail.lib", &["voltage_map has no entry for the power rail VPWR"]);
}
