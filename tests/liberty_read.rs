// Liberty reader against the shipped libraries of both kits and garbled cases

use std::path::{Path, PathBuf};
use std::time::Instant;

use acleak::liberty::parse::{parse_str, read_file, AttrValue, Group, LibertyError};
use acleak::liberty::view::Library;

mod common;

fn is_ccsnoise(path: &Path) -> bool {
    path.to_string_lossy().ends_with("_ccsnoise.lib")
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/liberty")
        .join(name)
}

// Shipped libraries

/// Reads a file, builds its views and checks them against the raw tree.
fn check_library(path: &Path) {
    let started = Instant::now();
    let group = read_file(path).unwrap_or_else(|err| panic!("{err}"));
    let library = Library::from_group(&group, path).unwrap_or_else(|err| panic!("{err}"));

    let raw_cells: Vec<&Group> = group.groups_of("cell").collect();
    let types: Vec<&Group> = group.groups_of("type").collect();
    assert!(!raw_cells.is_empty(), "{}: no cells", path.display());
    assert_eq!(raw_cells.len(), library.cells.len(), "{}", path.display());

    // decap, fill and tap cells have no signal pins
    let total_pins: usize = library.cells.iter().map(|cell| cell.pins.len()).sum();
    assert!(
        total_pins > library.cells.len(),
        "{}: too few pins",
        path.display()
    );

    for (raw, cell) in raw_cells.iter().zip(&library.cells) {
        let context = format!("{}: cell {}", path.display(), cell.name);
        assert_eq!(raw.line, cell.line, "{context}");
        assert_eq!(
            raw.groups_of("leakage_power").count(),
            cell.leakage.len(),
            "{context}"
        );
        assert_eq!(
            raw.groups_of("pg_pin").count(),
            cell.pg_pins.len(),
            "{context}"
        );
        // every pin group's pins, and every bit of a bus or member of a bundle
        let names: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        for group in &raw.groups {
            let inside: Vec<&Group> = match group.kind.as_str() {
                "pin" => vec![group],
                "bus" | "bundle" => group.groups_of("pin").collect(),
                _ => Vec::new(),
            };
            for name in inside.iter().flat_map(|pin| &pin.args).filter(|name| !name.contains(':')) {
                assert!(names.contains(&name.as_str()), "{context}: no view of pin {name}");
            }
            if let Some(members) = group.complex("members") {
                for name in members {
                    assert!(names.contains(&name.as_str()), "{context}: no view of member {name}");
                }
            }
            if group.kind == "bus" {
                let bus = group.name().expect("bus name");
                let bits = names.iter().filter(|name| name.starts_with(&format!("{bus}["))).count();
                let width = group
                    .simple("bus_type")
                    .and_then(|wanted| {
                        raw.groups_of("type")
                            .chain(types.iter().copied())
                            .find(|candidate| candidate.name() == Some(wanted))
                    })
                    .and_then(|bus_type| bus_type.simple("bit_width"))
                    .and_then(|width| width.parse::<usize>().ok());
                if let Some(width) = width {
                    assert_eq!(bits, width, "{context}: bits of bus {bus}");
                }
            }
        }
        for pin in &cell.pins {
            assert!(
                ["input", "output", "inout", "internal"].contains(&pin.direction.as_str()),
                "{context}: pin {} has direction `{}`",
                pin.name,
                pin.direction
            );
        }
    }
    eprintln!(
        "{}: {} cells in {:.2} s",
        path.file_name().unwrap_or_default().to_string_lossy(),
        library.cells.len(),
        started.elapsed().as_secs_f64()
    );
}

fn check_all(files: &[PathBuf]) {
    let started = Instant::now();
    common::each_in_parallel(files, check_library);
    eprintln!("{} files in {:.2} s", files.len(), started.elapsed().as_secs_f64());
}

#[test]
fn every_shipped_library_reads() {
    let mut files: Vec<PathBuf> = common::sky130_libraries()
        .into_iter()
        .filter(|path| !is_ccsnoise(path))
        .collect();
    assert_eq!(files.len(), 16, "sky130_fd_sc_hd files without CCS noise");
    files.extend(common::sg13g2_libraries());
    check_all(&files);
}

#[test]
fn ccsnoise_libraries_read() {
    let files: Vec<PathBuf> = common::sky130_libraries()
        .into_iter()
        .filter(|path| is_ccsnoise(path))
        .collect();
    assert_eq!(files.len(), 2, "sky130_fd_sc_hd CCS noise files");
    check_all(&files);
}

/// Every Liberty in a folder, plain or gzipped, sorted; any other count than `expected` fails.
fn libraries_in(folder: &Path, expected: usize) -> Vec<PathBuf> {
    let entries = std::fs::read_dir(folder).unwrap_or_else(|err| panic!("cannot list {}: {err}", folder.display()));
    let mut files: Vec<PathBuf> = entries
        .map(|entry| entry.expect("directory entry").path())
        .filter(|path| {
            let name = path.to_string_lossy();
            name.ends_with(".lib") || name.ends_with(".lib.gz")
        })
        .collect();
    files.sort();
    assert_eq!(files.len(), expected, "Liberty files in {}", folder.display());
    files
}

// Every Liberty of the installed kits and the flow's platforms that OpenSTA reads
// (267 files, each read with `read_liberty` without an error)
#[test]
fn every_installed_library_that_opensta_reads() {
    let pdk = common::pdk_root();
    let flow = common::flow_root().join("platforms");
    let mut files = Vec::new();
    for (folder, count) in [
        (pdk.join("sky130A/libs.ref/sky130_fd_sc_hd/lib"), 18),
        (pdk.join("sky130A/libs.ref/sky130_sram_macros/lib"), 10),
        (pdk.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"), 6),
        (pdk.join("ihp-sg13g2/libs.ref/sg13g2_sram/lib"), 84),
        (flow.join("asap7/lib/NLDM"), 106),
        (flow.join("ihp-sg13g2/lib"), 43),
    ] {
        files.extend(libraries_in(&folder, count));
    }
    let gzipped = files.iter().filter(|path| path.to_string_lossy().ends_with(".gz")).count();
    assert_eq!(gzipped, 49, "gzipped ASAP7 family files");
    check_all(&files);
}

// Bus and bundle pins

#[test]
fn bus_and_bundle_pins_take_the_group_attributes() {
    let library = Library::read(&case("bus_bundle.lib")).unwrap_or_else(|err| panic!("{err}"));
    let ram = library.cell("ram").expect("ram");
    let view = |name: &str| {
        let pin = ram.pin(name).unwrap_or_else(|| panic!("no pin {name}"));
        (pin.direction.as_str(), pin.function.as_deref(), pin.capacitance)
    };
    let names: Vec<&str> = ram.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["ADDR[2]", "ADDR[1]", "ADDR[0]", "DOUT[2]", "DOUT[1]", "DOUT[0]", "CLK"]);
    assert_eq!(view("ADDR[0]"), ("input", None, Some(0.003)));
    assert_eq!(view("ADDR[2]"), ("input", None, Some(0.002)));
    assert_eq!(view("DOUT[1]"), ("output", Some("CLK"), None));
    assert_eq!(ram.pin("ADDR[2]").map(|pin| pin.line), Some(8));

    let bank = library.cell("bank").expect("bank");
    let view = |name: &str| {
        let pin = bank.pin(name).unwrap_or_else(|| panic!("no pin {name}"));
        (pin.direction.as_str(), pin.function.as_deref(), pin.capacitance)
    };
    assert_eq!(view("D0"), ("input", None, Some(0.001)));
    assert_eq!(view("D1"), ("input", None, None));
    assert_eq!(view("Q0"), ("output", Some("IQ"), None));
    assert_eq!(view("Q1"), ("output", Some("IQN"), None));
}

#[test]
fn bus_bit_without_direction_fails() {
    let err = expect_error("bus_no_direction.lib", 9, "pin `ADDR[0]` has no `direction`");
    assert!(matches!(err, LibertyError::MissingAttribute { .. }));
    expect_error("bus_unknown_type.lib", 7, "bus_type `addr9` names no `type` group");
}

// Expressions

#[test]
fn truncated_three_state_names_file_and_line() {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/three_state/tristate_garbled_tt_025C_1v80.lib");
    let err = Library::read(&path).expect_err("cut three_state");
    let message = err.to_string();
    assert!(message.starts_with(&format!("{}:28: ", path.display())), "{message}");
    assert!(
        message.contains("`three_state` of pin Z of cell sky130_fd_sc_hd__ebufn_1 does not parse"),
        "{message}"
    );
    assert!(matches!(err, LibertyError::BadExpression { .. }));
}

#[test]
fn cut_expressions_fail_where_they_stand() {
    let good = [
        r#"pin (Y) { direction : output; function : "A"; three_state : "!A"; }"#,
        r#"leakage_power () { when : "!A"; value : 1; }"#,
        r#"ff (IQ, IQN) { clocked_on : "A"; next_state : "!A"; clear : "A"; preset : "A"; }"#,
        r#"latch (IQ, IQN) { enable : "A"; data_in : "A"; clear : "A"; preset : "A"; }"#,
    ];
    let cuts = [
        (0, r#"function : "A""#, r#"function : "(A""#, "`function` of pin Y"),
        (0, r#"three_state : "!A""#, r#"three_state : "!A &""#, "`three_state` of pin Y"),
        (1, r#"when : "!A""#, r#"when : "!A |""#, "`when` of leakage_power"),
        (1, r#"when : "!A""#, r#"when : """#, "`when` of leakage_power"),
        (2, r#"clocked_on : "A""#, r#"clocked_on : "A B)""#, "`clocked_on` of ff"),
        (2, r#"next_state : "!A""#, r#"next_state : "!""#, "`next_state` of ff"),
        (2, r#"clear : "A""#, r#"clear : "A^""#, "`clear` of ff"),
        (2, r#"preset : "A""#, r#"preset : "A +""#, "`preset` of ff"),
        (3, r#"enable : "A""#, r#"enable : "&A""#, "`enable` of latch"),
        (3, r#"data_in : "A""#, r#"data_in : "A@""#, "`data_in` of latch"),
    ];
    let library = |groups: &[String]| {
        let mut text = String::from(
            "library (x) {\n  leakage_power_unit : \"1pW\";\n  capacitive_load_unit (1, pf);\n  cell (c) {\n    pin (A) { direction : input; }\n",
        );
        for group in groups {
            text.push_str("    ");
            text.push_str(group);
            text.push('\n');
        }
        text.push_str("  }\n}\n");
        text
    };
    let file = Path::new("cut.lib");
    let whole: Vec<String> = good.iter().map(|group| group.to_string()).collect();
    let parsed = parse_str(&library(&whole), file).expect("good text");
    Library::from_group(&parsed, file).unwrap_or_else(|err| panic!("{err}"));

    for (index, from, to, words) in cuts {
        let mut groups = whole.clone();
        assert!(groups[index].contains(from), "{from}");
        groups[index] = groups[index].replacen(from, to, 1);
        let parsed = parse_str(&library(&groups), file).expect("cut text");
        let err = Library::from_group(&parsed, file).expect_err(to);
        let message = err.to_string();
        assert!(message.starts_with(&format!("cut.lib:{}: ", 6 + index)), "{to}: {message}");
        assert!(message.contains(words) && message.contains("does not parse"), "{to}: {message}");
    }
}

fn line_of(path: &Path, needle: &str) -> usize {
    let text = std::fs::read_to_string(path).expect("shipped library");
    let index = text
        .find(needle)
        .unwrap_or_else(|| panic!("{} holds no `{needle}`", path.display()));
    text[..index].matches('\n').count() + 1
}

#[test]
fn sky130_typical_corner_facts() {
    let path =
        common::pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let library = Library::read(&path).unwrap_or_else(|err| panic!("{err}"));
    let header = &library.header;

    assert_eq!(header.name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.leakage_power_unit.text, "1nW");
    assert_eq!(header.leakage_power_unit.watts, 1e-9);
    assert_eq!(header.capacitive_load_unit.farads, 1e-12);
    assert_eq!(header.time_unit.as_deref(), Some("1ns"));
    assert_eq!(
        header.default_operating_conditions.as_deref(),
        Some("tt_025C_1v80")
    );
    let corner = &header.operating_conditions[0];
    assert_eq!(
        (corner.voltage, corner.temperature, corner.process),
        (1.8, 25.0, Some(1.0))
    );
    assert!(header.voltage_map.contains(&("VPWR".to_string(), 1.8)));
    assert!(header.voltage_map.contains(&("VGND".to_string(), 0.0)));

    let nand3 = library.cell("sky130_fd_sc_hd__nand3_1").expect("nand3_1");
    assert_eq!(
        nand3.line,
        line_of(&path, "cell (\"sky130_fd_sc_hd__nand3_1\")")
    );
    assert_eq!(nand3.leakage.len(), 8);
    assert_eq!(nand3.pg_pins.len(), 4);
    assert_eq!(
        nand3.pg_pin("VPWR").map(|pin| pin.pg_type.as_str()),
        Some("primary_power")
    );
    assert_eq!(
        nand3.pin("Y").and_then(|pin| pin.function.as_deref()),
        Some("(!A) | (!B) | (!C)")
    );
    assert!(nand3
        .leakage
        .iter()
        .any(|state| state.when.as_deref() == Some("A&B&C")));

    let flop = library.cell("sky130_fd_sc_hd__dfrtp_1").expect("dfrtp_1");
    let ff = flop.ff.as_ref().expect("ff group");
    assert_eq!(ff.outputs, ("IQ".to_string(), "IQ_N".to_string()));
    assert_eq!(ff.clear.as_deref(), Some("!RESET_B"));
    assert!(flop.pin("CLK").is_some_and(|pin| pin.clock));
    assert!(library
        .cell("sky130_fd_sc_hd__dlxtp_1")
        .is_some_and(|cell| cell.latch.is_some() && cell.ff.is_none()));
}

#[test]
fn sg13g2_typical_corner_facts() {
    let path =
        common::pdk_root().join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
    let library = Library::read(&path).unwrap_or_else(|err| panic!("{err}"));
    let header = &library.header;

    assert_eq!(header.leakage_power_unit.text, "1pW");
    assert_eq!(header.leakage_power_unit.watts, 1e-12);
    assert_eq!(header.capacitive_load_unit.text, "1,pf");
    assert_eq!(header.capacitive_load_unit.farads, 1e-12);
    assert!(header.voltage_map.is_empty());
    assert_eq!(header.nom_voltage, Some(1.2));
    assert_eq!(header.operating_conditions[0].voltage, 1.2);

    let nand3 = library.cell("sg13g2_nand3_1").expect("sg13g2_nand3_1");
    assert!(nand3.pg_pins.is_empty());
    assert_eq!(nand3.leakage.len(), 8);
    assert_eq!(
        nand3.pin("Y").and_then(|pin| pin.function.as_deref()),
        Some("!(A*B*C)")
    );
    assert_eq!(nand3.line, line_of(&path, "cell (sg13g2_nand3_1)"));

    // the kit's one bus holder
    let holders: Vec<&str> = library.cells.iter().filter_map(|cell| cell.bus_hold_pin().map(|_| cell.name.as_str())).collect();
    assert_eq!(holders, ["sg13g2_sighold"]);
    let sighold = library.cell("sg13g2_sighold").unwrap();
    assert_eq!(sighold.bus_hold_pin().map(|pin| pin.name.as_str()), Some("SH"));
    let whens: Vec<Option<&str>> = sighold.leakage.iter().map(|group| group.when.as_deref()).collect();
    assert_eq!(whens, [Some("SH"), Some("!SH")]);
}

#[test]
fn bus_holder_pin_only_as_the_one_bus_hold_pin() {
    let text = r#"library (holders) {
      leakage_power_unit : "1pW";
      capacitive_load_unit (1, pf);
      cell (holder) { pin (SH) { direction : inout; driver_type : bus_hold; } }
      cell (quoted) { pin (SH) { direction : "inout"; driver_type : "bus_hold"; } }
      cell (pad) { pin (PAD) { direction : inout; } }
      cell (misspelt) { pin (SH) { direction : inout; driver_type : bus_hld; } }
      cell (input) { pin (SH) { direction : input; driver_type : bus_hold; } }
      cell (beside) { pin (EN) { direction : input; } pin (SH) { direction : inout; driver_type : bus_hold; } }
      cell (stored) {
        ff (IQ, IQN) { clocked_on : "SH"; next_state : "SH"; }
        pin (SH) { direction : inout; driver_type : bus_hold; }
      }
    }"#;
    let file = Path::new("holders.lib");
    let library = Library::from_group(&parse_str(text, file).unwrap(), file).unwrap();
    let found: Vec<(&str, bool)> = library.cells.iter().map(|cell| (cell.name.as_str(), cell.bus_hold_pin().is_some())).collect();
    assert_eq!(
        found,
        [
            ("holder", true),
            ("quoted", true),
            ("pad", false),
            ("misspelt", false),
            ("input", false),
            ("beside", false),
            ("stored", false)
        ]
    );
    assert_eq!(library.cell("pad").unwrap().pins[0].driver_type, None);
}

// Syntax corners on a small library of our own

#[test]
fn small_library_tree_and_views() {
    let path = case("small.lib");
    let group = read_file(&path).unwrap_or_else(|err| panic!("{err}"));
    assert_eq!(
        (group.kind.as_str(), group.name(), group.line),
        ("library", Some("small"), 2)
    );
    assert_eq!(
        group.attr("technology").map(|attr| &attr.value),
        Some(&AttrValue::Complex(vec!["cmos".into()]))
    );
    assert_eq!(group.simple("delay_model"), Some("table_lookup"));

    // semicolons left out at the end of a line
    assert_eq!(group.simple("nom_temperature"), Some("25"));
    assert_eq!(group.attr("voltage_map").map(|attr| attr.line), Some(13));

    // brace on the next line
    let template = group
        .groups_of("lu_table_template")
        .next()
        .expect("template");
    assert_eq!(
        (template.line, template.simple("variable_1")),
        (22, Some("input_net_transition"))
    );

    // continued table values and quoted string
    let and2 = group.groups_of("cell").next().expect("and2");
    let rise = and2
        .groups_of("pin")
        .nth(1)
        .and_then(|pin| pin.groups_of("timing").next())
        .and_then(|timing| timing.groups_of("cell_rise").next())
        .expect("cell_rise");
    assert_eq!(
        rise.complex("values"),
        Some(&["0.1, 0.2".to_string(), "0.3, 0.4".to_string()][..])
    );
    let dff = group.groups_of("cell").nth(1).expect("dff");
    let table = dff
        .groups_of("statetable")
        .next()
        .and_then(|table| table.simple("table"));
    assert_eq!(table, Some("L - : - : N ,               H L : - : L "));

    let library = Library::from_group(&group, &path).unwrap_or_else(|err| panic!("{err}"));
    let header = &library.header;
    assert_eq!(header.leakage_power_unit.watts, 1e-5);
    assert_eq!(header.capacitive_load_unit.farads, 1e-15);
    assert_eq!(
        header.voltage_map,
        vec![("VDD".to_string(), 1.5), ("VSS".to_string(), 0.0)]
    );
    assert_eq!(header.nom_temperature, Some(25.0));

    let and2 = library.cell("and2").expect("and2");
    let names: Vec<&str> = and2.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["A", "B", "Y"]);
    assert_eq!(and2.leakage[0].related_pg_pin.as_deref(), Some("VDD"));
    assert_eq!((and2.leakage[1].value, and2.leakage[1].line), (3.5, 37));

    let dff = library.cell("dff").expect("dff");
    let names: Vec<&str> = dff.pins.iter().map(|pin| pin.name.as_str()).collect();
    assert_eq!(names, ["Q[0]", "Q[1]", "CLK", "D"]);
    assert!(dff.pin("CLK").is_some_and(|pin| pin.clock));
    assert!(dff.pin("D").is_some_and(|pin| !pin.clock));
}

// Garbled inputs

fn expect_error(name: &str, line: usize, words: &str) -> LibertyError {
    let path = case(name);
    let err = Library::read(&path).expect_err(name);
    let message = err.to_string();
    assert!(
        message.starts_with(&format!("{}:{line}: ", path.display())),
        "{name}: expected line {line}, got: {message}"
    );
    assert_eq!(err.line(), Some(line), "{message}");
    assert!(
        message.contains(words),
        "{name}: `{words}` missing from: {message}"
    );
    err
}

#[test]
fn cut_file_names_the_unclosed_group() {
    expect_error(
        "cut_mid_group.lib",
        9,
        "group `pin` opened here is never closed",
    );
}

#[test]
fn extra_brace_names_its_line() {
    expect_error("extra_brace.lib", 9, "unbalanced braces");

    let text = "library (x) {\n  a : 1;\n}\n}\n";
    let err = parse_str(text, Path::new("stray.lib")).expect_err("stray brace");
    assert_eq!(
        err.to_string(),
        "stray.lib:4: unbalanced braces: `}` closes no open group"
    );
}

#[test]
fn unknown_and_missing_units_fail() {
    let err = expect_error("unknown_unit.lib", 3, "`1qW`");
    assert!(matches!(err, LibertyError::UnknownUnit { .. }));
    let err = expect_error("missing_unit.lib", 2, "leakage_power_unit");
    assert!(matches!(err, LibertyError::MissingAttribute { .. }));
}

#[test]
fn garbled_number_fails() {
    let err = expect_error("bad_number.lib", 7, "`0.00x3`");
    assert!(matches!(err, LibertyError::BadNumber { .. }));
}

#[test]
fn garbage_token_fails() {
    expect_error("garbage.lib", 6, "`@@@`");
}

#[test]
fn top_group_must_be_library() {
    expect_error("not_library.lib", 2, "top group is `cell`");
}

#[test]
fn missing_file_is_named() {
    let path = case("absent.lib");
    let err = Library::read(&path).expect_err("absent file");
    assert!(matches!(err, LibertyError::Read { .. }));
    assert!(
        err.to_string().starts_with(&path.display().to_string()),
        "{err}"
    );
}

#[test]
fn lexical_faults_name_their_line() {
    let cases = [
        ("library (x) {\n  a : \"open;\n}\n", 2, "never closed"),
        (
            "library (x) {\n\n  /* open\n}\n",
            3,
            "comment is never closed",
        ),
        (
            "library (x) {\n  a (1, 2\n",
            2,
            "argument list of `a` is never closed",
        ),
        ("library (x) {\n  a : 1 2 \"b\";\n}\n", 2, "expected `;`"),
        ("library (x) {\n  a : ;\n}\n", 2, "`a` has no value"),
        ("library (x) {\n  a (1) b;\n}\n", 2, "expected `;` or `{`"),
        (
            "library (x) {\n  a 1;\n}\n",
            2,
            "expected `:` or `(` after `a`",
        ),
        (
            "a : 1;\nlibrary (x) {\n}\n",
            1,
            "outside the `library` group",
        ),
        ("/* nothing */\n", 1, "no `library` group"),
    ];
    for (text, line, words) in cases {
        let err = parse_str(text, Path::new("lexical.lib")).expect_err(text);
        let message = err.to_string();
        assert!(
            message.starts_with(&format!("lexical.lib:{line}: ")),
            "{text:?}: {message}"
        );
        assert!(message.contains(words), "{text:?}: {message}");
    }
}

#[test]
fn hostile_input_never_panics() {
    let text = std::fs::read_to_string(case("small.lib")).expect("small.lib");
    let file = Path::new("small.lib");
    let closing = text.rfind('}').expect("closing brace");

    // every truncation before the last brace is an error on an existing line
    for cut in (0..closing).filter(|&cut| text.is_char_boundary(cut)) {
        let head = &text[..cut];
        let err = parse_str(head, file).expect_err("truncated library");
        let lines = head.matches('\n').count() + 1;
        assert!(
            err.line().is_some_and(|line| line >= 1 && line <= lines),
            "cut at {cut}: {err}"
        );
    }

    // single-byte damage anywhere: any answer but a panic
    for (index, _) in text.char_indices() {
        for replacement in ["{", "}", "\"", "(", ")", ";", "\\", "/*"] {
            let damaged = format!("{}{replacement}{}", &text[..index], &text[index + 1..]);
            if let Ok(group) = parse_str(&damaged, file) {
                let _ = Library::from_group(&group, file);
            }
        }
    }

    // nesting far past any real library
    let deep = format!(
        "library (x) {{\n{}{}}}\n",
        "g () {\n".repeat(100_000),
        "}\n".repeat(100_000)
    );
    let err = parse_str(&deep, file).expect_err("deep nesting");
    assert!(err.to_string().contains("nest deeper"), "{err}");
}
