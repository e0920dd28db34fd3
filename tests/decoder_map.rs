// Decoder mapped with Yosys onto the committed acleak libraries, then simulated

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::Instant;

use acleak::liberty::view::Library;

const SKY130_LIBERTY: &str = "liberty/acleak_sky130hd_tt_025C_1v80.lib";
const SG13G2_LIBERTY: &str = "liberty/acleak_sg13g2_typ_1p20V_25C.lib";
const VECTORS: usize = 32;

fn repo(relative: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(relative)
}

fn pdk_root() -> PathBuf {
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => PathBuf::from(root),
        _ => panic!("PDK_ROOT is not set, so the cell models cannot be found"),
    }
}

fn scratch() -> tempfile::TempDir {
    tempfile::Builder::new()
        .prefix("decoder")
        .tempdir()
        .expect("temporary folder")
}

fn text(path: &Path) -> String {
    std::fs::read_to_string(path)
        .unwrap_or_else(|err| panic!("cannot read {}: {err}", path.display()))
}

fn write(path: &Path, contents: &str) {
    std::fs::write(path, contents)
        .unwrap_or_else(|err| panic!("cannot write {}: {err}", path.display()));
}

fn report(tool: &str, output: &Output) -> String {
    format!(
        "{tool} exited with {}\n--- stdout\n{}\n--- stderr\n{}",
        output.status,
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    )
}

// Yosys run

struct Run {
    output: Output,
    netlist: PathBuf,
    stat: PathBuf,
}

fn map(liberty: &Path, verilog: &Path, folder: &Path, unset: Option<&str>) -> Run {
    let netlist = folder.join("decoder4to16_mapped.v");
    let stat = folder.join("decoder4to16_mapped.stat");
    let mut command = Command::new("yosys");
    command
        .arg("-q")
        .arg("-c")
        .arg(repo("scripts/map_decoder.tcl"))
        .current_dir(folder)
        .env("ACLEAK_LIBERTY", liberty)
        .env("ACLEAK_VERILOG", verilog)
        .env("ACLEAK_NETLIST", &netlist);

    // ABC can stall when TERM is unset or dumb or TMPDIR is long, so give it a
    // plain terminal and the short run folder for its scratch files and SCL cache
    command.env("TERM", "xterm").env("TMPDIR", folder);

    if let Some(name) = unset {
        command.env_remove(name);
    }
    let output = command
        .output()
        .unwrap_or_else(|err| panic!("cannot start yosys: {err}"));
    Run {
        output,
        netlist,
        stat,
    }
}

fn decoder_rtl() -> PathBuf {
    repo("tests/cases/decoder4to16.v")
}

fn assert_refused(run: &Run, what: &str) {
    assert!(
        !run.output.status.success(),
        "map_decoder.tcl passed {what}\n{}",
        report("yosys", &run.output)
    );
    assert!(
        !run.netlist.exists(),
        "map_decoder.tcl wrote {} for {what}",
        run.netlist.display()
    );
}

// Netlist instances

struct Instance {
    cell: String,
    line: usize,
}

fn read_instances(netlist: &Path) -> Vec<Instance> {
    let source = text(netlist);
    let mut instances = Vec::new();
    let mut inside = false;
    for (index, raw) in source.lines().enumerate() {
        let line = raw.trim();
        let number = index + 1;
        if inside {
            if line == ");" {
                inside = false;
            } else if !line.starts_with('.') {
                panic!(
                    "{}:{number}: unexpected line in an instance: {raw}",
                    netlist.display()
                );
            }
            continue;
        }

        let words: Vec<&str> = line.split_whitespace().collect();
        let statement = matches!(
            words.first().copied(),
            None | Some("/*" | "module" | "endmodule" | "input" | "output" | "wire" | "assign")
        );
        if statement {
            continue;
        }
        match words.as_slice() {
            [cell, _name, "("] => {
                instances.push(Instance {
                    cell: cell.to_string(),
                    line: number,
                });
                inside = true;
            }
            _ => panic!(
                "{}:{number}: unparsed netlist line: {raw}",
                netlist.display()
            ),
        }
    }
    assert!(
        !inside,
        "{}: instance not closed at end of file",
        netlist.display()
    );
    instances
}

// Simulation against the RTL

enum Kit {
    Sky130,
    Sg13g2,
}

fn models(kit: &Kit) -> (Vec<&'static str>, Vec<PathBuf>) {
    let root = pdk_root();
    match kit {
        Kit::Sky130 => {
            let folder = root.join("sky130A/libs.ref/sky130_fd_sc_hd/verilog");
            (
                vec!["-DFUNCTIONAL", "-DUNIT_DELAY=#0"],
                vec![
                    folder.join("primitives.v"),
                    folder.join("sky130_fd_sc_hd.v"),
                ],
            )
        }
        Kit::Sg13g2 => {
            // the cell models instantiate UDPs kept in a file of their own
            let folder = root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog");
            (
                Vec::new(),
                vec![folder.join("sg13g2_stdcell.v"), folder.join("sg13g2_udp.v")],
            )
        }
    }
}

const TESTBENCH: &str = "`timescale 1ns/1ps
module testbench;
    reg  [4:0]  vector;
    wire [15:0] mapped, expected;
    integer checked, mismatches;

    decoder4to16 mapped_decoder (.A(vector[3:0]), .EN(vector[4]), .Y(mapped));
    decoder4to16_reference reference (.A(vector[3:0]), .EN(vector[4]), .Y(expected));

    initial begin
        checked = 0;
        mismatches = 0;
        vector = 5'd0;
        repeat (32) begin
            #10;
            if (mapped !== expected) begin
                mismatches = mismatches + 1;
                $display(\"mismatch A=%b EN=%b Y=%b expected %b\", vector[3:0], vector[4], mapped, expected);
            end
            checked = checked + 1;
            vector = vector + 5'd1;
        end
        $display(\"checked %0d vectors, %0d mismatches\", checked, mismatches);
        $finish;
    end
endmodule
";

/// Returns the simulator's log, or the failing step's report.
fn simulate(netlist: &Path, kit: &Kit, folder: &Path) -> Result<String, String> {
    let rtl = text(&decoder_rtl());
    assert_eq!(
        rtl.matches("module decoder4to16 ").count(),
        1,
        "{}: expected one module decoder4to16",
        decoder_rtl().display()
    );
    let reference = folder.join("reference.v");
    write(
        &reference,
        &rtl.replace("module decoder4to16 ", "module decoder4to16_reference "),
    );
    let testbench = folder.join("testbench.v");
    write(&testbench, TESTBENCH);

    let (defines, files) = models(kit);
    for file in &files {
        assert!(file.is_file(), "cell model {} not found", file.display());
    }
    let compiled = folder.join("testbench.vvp");
    let compile = Command::new("iverilog")
        .arg("-g2005")
        .args(&defines)
        .args(["-s", "testbench", "-o"])
        .arg(&compiled)
        .arg(&testbench)
        .arg(&reference)
        .arg(netlist)
        .args(&files)
        .output()
        .unwrap_or_else(|err| panic!("cannot start iverilog: {err}"));
    if !compile.status.success() {
        return Err(report("iverilog", &compile));
    }

    let run = Command::new("vvp")
        .arg("-n")
        .arg(&compiled)
        .output()
        .unwrap_or_else(|err| panic!("cannot start vvp: {err}"));
    let log = String::from_utf8_lossy(&run.stdout).into_owned();
    let verdict = format!("checked {VECTORS} vectors, 0 mismatches");
    if run.status.success() && log.lines().any(|line| line == verdict) {
        Ok(log)
    } else {
        Err(report("vvp", &run))
    }
}

// Whole flow per library

fn map_and_check(liberty: &str, kit: Kit) {
    let started = Instant::now();
    let liberty = repo(liberty);
    let library = Library::read(&liberty).unwrap_or_else(|err| panic!("{err}"));
    let names: BTreeSet<&str> = library
        .cells
        .iter()
        .map(|cell| cell.name.as_str())
        .collect();

    let folder = scratch();
    let run = map(&liberty, &decoder_rtl(), folder.path(), None);
    assert!(
        run.output.status.success(),
        "{}",
        report("yosys", &run.output)
    );
    assert!(
        run.netlist.is_file(),
        "{} not written",
        run.netlist.display()
    );
    assert!(run.stat.is_file(), "{} not written", run.stat.display());

    let instances = read_instances(&run.netlist);
    assert!(
        !instances.is_empty(),
        "{} holds no instance",
        run.netlist.display()
    );
    let mut counts: BTreeMap<&str, usize> = BTreeMap::new();
    for instance in &instances {
        assert!(
            names.contains(instance.cell.as_str()),
            "{}:{}: cell {} is not in {}",
            run.netlist.display(),
            instance.line,
            instance.cell,
            liberty.display()
        );
        *counts.entry(instance.cell.as_str()).or_default() += 1;
    }

    let stat = text(&run.stat);
    assert!(
        stat.contains("Chip area"),
        "{} holds no area line",
        run.stat.display()
    );
    for cell in counts.keys() {
        assert!(
            stat.contains(cell),
            "{} does not list {cell}",
            run.stat.display()
        );
    }

    if let Err(failure) = simulate(&run.netlist, &kit, folder.path()) {
        panic!(
            "{} is not a 4-to-16 decoder\n{failure}",
            run.netlist.display()
        );
    }

    println!("{}: {} cells", library.header.name, instances.len());
    for (cell, count) in &counts {
        println!("  {count:3} {cell}");
    }
    println!(
        "  mapped and simulated in {:.2} s",
        started.elapsed().as_secs_f64()
    );
}

#[test]
fn sky130hd_decoder_maps_and_simulates() {
    map_and_check(SKY130_LIBERTY, Kit::Sky130);
}

#[test]
fn sg13g2_decoder_maps_and_simulates() {
    map_and_check(SG13G2_LIBERTY, Kit::Sg13g2);
}

// Checker and script refusals

#[test]
fn swapped_outputs_fail_simulation() {
    let folder = scratch();
    let run = map(&repo(SKY130_LIBERTY), &decoder_rtl(), folder.path(), None);
    assert!(
        run.output.status.success(),
        "{}",
        report("yosys", &run.output)
    );

    let netlist = text(&run.netlist);
    assert_eq!(
        netlist.matches(".Y(Y[0])").count(),
        1,
        "{}",
        run.netlist.display()
    );
    assert_eq!(
        netlist.matches(".Y(Y[1])").count(),
        1,
        "{}",
        run.netlist.display()
    );
    let swapped = netlist
        .replace(".Y(Y[0])", ".Y(swap)")
        .replace(".Y(Y[1])", ".Y(Y[0])")
        .replace(".Y(swap)", ".Y(Y[1])");
    write(&run.netlist, &swapped);

    match simulate(&run.netlist, &Kit::Sky130, folder.path()) {
        Ok(_) => panic!("swapped outputs passed the simulation"),
        Err(failure) => assert!(failure.contains("mismatch A=000"), "{failure}"),
    }
}

#[test]
fn library_without_functions_is_refused() {
    let folder = scratch();
    let source = text(&repo(SKY130_LIBERTY));
    let stripped: Vec<&str> = source
        .lines()
        .filter(|line| !line.trim_start().starts_with("function"))
        .collect();
    assert!(
        stripped.len() < source.lines().count(),
        "no function found in {SKY130_LIBERTY}"
    );
    let liberty = folder.path().join("no_functions.lib");
    write(&liberty, &stripped.join("\n"));

    let run = map(&liberty, &decoder_rtl(), folder.path(), None);
    assert_refused(&run, "a library without functions");
}

#[test]
fn truncated_library_is_refused() {
    let folder = scratch();
    let source = text(&repo(SG13G2_LIBERTY));
    let lines: Vec<&str> = source.lines().collect();
    let liberty = folder.path().join("truncated.lib");
    write(&liberty, &lines[..lines.len() / 2].join("\n"));

    let run = map(&liberty, &decoder_rtl(), folder.path(), None);
    assert_refused(&run, "a truncated library");
}

#[test]
fn missing_library_is_refused() {
    let folder = scratch();
    let liberty = folder.path().join("absent.lib");
    let run = map(&liberty, &decoder_rtl(), folder.path(), None);
    assert_refused(&run, "a missing library");
}

#[test]
fn unmapped_flip_flops_are_refused() {
    let folder = scratch();
    let verilog = repo("tests/cases/decoder/registered.v");
    let run = map(&repo(SKY130_LIBERTY), &verilog, folder.path(), None);
    assert_refused(&run, "a design with flip-flops and no flip-flop cell");
    let stderr = String::from_utf8_lossy(&run.output.stderr);
    assert!(
        stderr.contains("Assertion failed"),
        "{}",
        report("yosys", &run.output)
    );
}

#[test]
fn missing_environment_is_refused() {
    for name in ["ACLEAK_LIBERTY", "ACLEAK_VERILOG", "ACLEAK_NETLIST"] {
        let folder = scratch();
        let run = map(
            &repo(SKY130_LIBERTY),
            &decoder_rtl(),
            folder.path(),
            Some(name),
        );
        assert_refused(&run, &format!("a run without {name}"));
        let stderr = String::from_utf8_lossy(&run.output.stderr);
        assert!(stderr.contains(name), "{}", report("yosys", &run.output));
    }
}
