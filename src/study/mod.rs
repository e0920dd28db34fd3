// Decoder study

pub mod flat;
pub mod netlist;
pub mod report;
pub mod sta;
pub mod vectors;

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::corner::Corner;
use crate::kit::{project_root, Kit};
use crate::liberty::view::Library;
use crate::spice::netlist::Netlist;

use netlist::{Logic, Mapped};
use report::{Study, VectorRow};

/// in percent
pub const TABLE_TOLERANCE_PCT: f64 = 0.1;

pub const DESIGN: &str = "tests/cases/decoder4to16.v";
pub const CASES: &str = "tests/cases/decoder";

#[derive(Debug, Clone, clap::Args)]
pub struct DecoderArgs {
    /// Kit name, a file under kits/ (repeat for several; default: both kits)
    #[arg(long = "kit")]
    pub kits: Vec<String>,
    /// Corner as the shipped Liberty names it (default: $SIGNOFF_CORNER, else every written corner)
    #[arg(long = "corner")]
    pub corners: Vec<String>,
}

// settings of one corner

struct Inputs {
    kit: Kit,
    corner: Corner,
    liberty: PathBuf,
    left_out: bool,
    header: PathBuf,
    netlist: PathBuf,
    vdd: f64,
    folder: PathBuf,
    bench: bool,
}

fn env_value(name: &str) -> Option<String> {
    std::env::var(name).ok().filter(|value| !value.is_empty())
}

fn corner_of(kit: &Kit, name: &str) -> Result<Corner> {
    let shipped_file = kit.liberty(name);
    let shipped = Library::read(&shipped_file)?;
    let corner = Corner::from_header(kit, shipped_file.clone(), &shipped.header)?;
    if corner.name != name {
        bail!("{}: library is for corner `{}`, not `{name}`", shipped_file.display(), corner.name);
    }
    Ok(corner)
}

fn inputs(root: &Path, kit_name: &str, corner_name: &str, bench: bool) -> Result<Inputs> {
    let kit = Kit::by_name(root, kit_name)?;
    kit.check_files()?;
    let corner = corner_of(&kit, corner_name)?;

    let folder = match env_value("SIGNOFF_DIR").filter(|_| bench) {
        Some(folder) => PathBuf::from(folder),
        None => root.join("build/decoder").join(&kit.name).join(&corner.name),
    };
    fs::create_dir_all(&folder).with_context(|| format!("{}: cannot create", folder.display()))?;
    let folder = fs::canonicalize(&folder)?;

    // acleak's library, published or not
    let left_out = !kit.writes_library(&corner.name);
    let liberty = crate::results::acleak_liberty(root, &kit, &corner.name)?;

    let (header, netlist, vdd) = if bench {
        let header = env_value("SIGNOFF_HEADER").ok_or_else(|| anyhow!("SIGNOFF_HEADER is not set"))?;
        let netlist = env_value("SIGNOFF_NETLIST").ok_or_else(|| anyhow!("SIGNOFF_NETLIST is not set"))?;
        let vdd = env_value("SIGNOFF_VDD").ok_or_else(|| anyhow!("SIGNOFF_VDD is not set"))?;
        let vdd: f64 = vdd.trim().parse().map_err(|_| anyhow!("SIGNOFF_VDD `{vdd}` is not a number"))?;
        (PathBuf::from(header), PathBuf::from(netlist), vdd)
    } else {
        let mut lines = kit.model_lines(&corner.name)?;
        lines.push(format!(".temp {}", corner.temperature));
        lines.push(format!(".param vdd={}", corner.voltage));
        let header = folder.join("header.sp");
        fs::write(&header, lines.join("\n") + "\n").with_context(|| format!("{}: cannot write", header.display()))?;
        (header, kit.netlist.clone(), corner.voltage)
    };
    for (file, role) in [(&header, "model header"), (&netlist, "netlist")] {
        if !file.is_file() {
            bail!("{}: no such file (the {role})", file.display());
        }
    }
    if (vdd - corner.voltage).abs() > 1e-9 {
        bail!("supply {vdd} V differs from the {} V of corner {}", corner.voltage, corner.name);
    }
    Ok(Inputs {
        header: fs::canonicalize(&header)?,
        netlist: fs::canonicalize(&netlist)?,
        kit,
        corner,
        liberty,
        left_out,
        vdd,
        folder,
        bench,
    })
}

// Yosys mapping

/// with scripts/map_decoder.tcl
pub fn map(root: &Path, liberty: &Path, design: &Path, netlist: &Path, folder: &Path) -> Result<()> {
    let log = folder.join("map_decoder.log");
    let output = Command::new("yosys")
        .arg("-q")
        .arg("-c")
        .arg(root.join("scripts/map_decoder.tcl"))
        .current_dir(folder)
        .env("ACLEAK_LIBERTY", liberty)
        .env("ACLEAK_VERILOG", design)
        .env("ACLEAK_NETLIST", netlist)
        // ABC can stall when TERM is unset or dumb, and puts scratch files under TMPDIR.
        .env("TERM", "xterm")
        .env("TMPDIR", folder)
        .output()
        .context("cannot start yosys")?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    fs::write(&log, &text).with_context(|| format!("{}: cannot write", log.display()))?;
    if !output.status.success() || !netlist.is_file() {
        bail!("yosys did not map {} onto {} (log {})", design.display(), liberty.display(), log.display());
    }
    Ok(())
}

/// with the command that made it on top
pub fn case_text(mapped_text: &str, kit: &str, corner: &str) -> String {
    format!("// Made by `acleak decoder --kit {kit} --corner {corner}` with scripts/map_decoder.tcl\n{mapped_text}")
}

pub fn case_file(root: &Path, kit: &str, corner: &str) -> PathBuf {
    root.join(CASES).join(format!("decoder4to16_{kit}_{corner}.v"))
}

/// refused past the tolerance
pub fn table_check(rows: &[VectorRow]) -> Result<f64> {
    let mut worst = 0.0;
    for row in rows {
        let pct = row.table_pct();
        if pct.is_nan() || pct > TABLE_TOLERANCE_PCT {
            bail!(
                "vector {}: the table sum {:e} W differs from OpenSTA's {:e} W by {pct:.4} %, more than {TABLE_TOLERANCE_PCT} %",
                vectors::label(row.vector),
                row.table,
                row.sta
            );
        }
        worst = f64::max(worst, pct);
    }
    Ok(worst)
}

// one corner

pub struct Outcome {
    pub worst_error_pct: f64,
    pub worst_table_pct: f64,
    pub left_out: bool,
}

pub fn run_corner(kit_name: &str, corner_name: &str, bench: bool) -> Result<Outcome> {
    let root = project_root();
    let inputs = inputs(&root, kit_name, corner_name, bench)?;
    let kit = &inputs.kit;
    let corner = &inputs.corner.name;
    let folder = &inputs.folder;

    // Yosys mapping
    let mapped_file = folder.join("decoder4to16_mapped.v");
    if mapped_file.exists() {
        fs::remove_file(&mapped_file).with_context(|| format!("{}: cannot remove the old netlist", mapped_file.display()))?;
    }
    map(&root, &inputs.liberty, &root.join(DESIGN), &mapped_file, folder)?;
    let mapped = Mapped::read(&mapped_file)?;
    let library = Library::read(&inputs.liberty)?;
    let logic = Logic::new(&mapped, &library)?;
    let mut counts: BTreeMap<String, usize> = BTreeMap::new();
    for instance in &mapped.instances {
        *counts.entry(kit.short_name(&instance.cell).to_string()).or_default() += 1;
    }
    let cells: Vec<String> = counts.iter().map(|(cell, count)| format!("{count} {cell}")).collect();
    let cells = cells.join(", ");
    println!("{} {corner}: mapped onto {}: {cells}", kit.name, inputs.liberty.display());

    // test case of the sample corner
    if !bench && kit.sample_corners.first().map(String::as_str) == Some(corner.as_str()) {
        let text = fs::read_to_string(&mapped_file)?;
        let case = case_file(&root, &kit.name, corner);
        fs::create_dir_all(root.join(CASES))?;
        fs::write(&case, case_text(&text, &kit.name, corner)).with_context(|| format!("{}: cannot write", case.display()))?;
    }

    // table sums
    let mut nets = Vec::new();
    let mut table = Vec::new();
    for vector in vectors::every() {
        let values = logic.evaluate(&mapped, &vectors::values(vector))?;
        table.push(logic.table_sum(&mapped, &values)?);
        nets.push((format!("v{vector:02}"), values));
    }

    // OpenSTA power
    let power = sta::report_power(&root, &inputs.liberty, &mapped, &logic, &nets, folder)?;

    // flat ngspice
    let kit_cells = Netlist::read(&inputs.netlist)?;
    let setup = flat::Setup {
        header: &inputs.header,
        netlist: &inputs.netlist,
        osdi: &kit.osdi,
        vdd: inputs.vdd,
        power_ports: &kit.power_ports,
        ground_ports: &kit.ground_ports,
        devices: Some(&kit.devices),
    };
    let title = format!("acleak decoder flat netlist, {} {corner}", kit.name);
    let deck = flat::deck(&mapped, &logic, &kit_cells, &setup, &title)?;
    let deck_file = folder.join("decoder_flat.sp");
    fs::write(&deck_file, deck.join("\n") + "\n").with_context(|| format!("{}: cannot write", deck_file.display()))?;
    let log = folder.join("decoder_flat.log");
    if log.exists() {
        fs::remove_file(&log)?;
    }
    let start = Instant::now();
    let leaves = flat::leaves(&mapped, &kit_cells, &kit.devices)?;
    let mut session = flat::Flat::load(&deck, &mapped, &setup, Some(leaves), &log)?;
    let mut points = Vec::new();
    for (name, values) in &nets {
        points.push(session.vector(name, values)?);
    }
    let flat_seconds = start.elapsed().as_secs_f64();

    // vector comparison
    let rows: Vec<VectorRow> = vectors::every()
        .into_iter()
        .zip(table.iter().zip(&power.totals).zip(&points))
        .map(|(vector, ((table, sta), point))| VectorRow {
            vector,
            table: *table,
            sta: *sta,
            flat: point.watts,
            gmin: point.gmin,
            parts: point.parts,
        })
        .collect();
    for row in &rows {
        println!(
            "v{:02} {}: table {:.6e} W, OpenSTA {:.6e} W, flat {:.6e} W at gmin {:e}, OpenSTA off the flat .op by {:.3} %",
            row.vector,
            vectors::label(row.vector),
            row.table,
            row.sta,
            row.flat,
            row.gmin,
            row.error_pct()
        );
    }
    let worst_table_pct = table_check(&rows);
    let worst_error_pct = report::worst(&rows).map(VectorRow::error_pct).ok_or_else(|| anyhow!("no vector compared"))?;

    // vector ranking
    let set = vectors::ranking_set();
    let flat_values: Vec<(u32, f64)> = set.iter().map(|vector| (*vector, rows[*vector as usize].flat)).collect();
    let ranked = vectors::rank(&flat_values)?;
    let study = Study {
        kit: &kit.name,
        corner,
        liberty: &inputs.liberty,
        mapped: &mapped_file,
        cells: &cells,
        rows: &rows,
        ranked: &ranked,
        zero_below_pct: vectors::below_mean_pct(&flat_values, vectors::ALL_ZERO)?,
        one_below_pct: vectors::below_mean_pct(&flat_values, vectors::ALL_ONE)?,
        flat_seconds,
        sta_seconds: power.seconds,
    };
    let report_folder = root.join("build/report").join(&kit.name).join(corner);
    report::write(&study, &report_folder)?;

    println!(
        "{} {corner}: least of the ranked vectors {}, all-zero {:.1} % and all-one {:.1} % below the mean of the other 24",
        kit.name,
        vectors::label(ranked[0].0),
        study.zero_below_pct,
        study.one_below_pct
    );
    println!(
        "{} {corner}: flat ngspice {:.2} s (model load {:.2} s), OpenSTA {:.2} s, report in {}",
        kit.name,
        flat_seconds,
        session.load_seconds,
        power.seconds,
        report_folder.display()
    );
    let worst_table_pct = worst_table_pct?;
    println!("{} {corner}: table sum off OpenSTA by at most {worst_table_pct:.4} %", kit.name);
    if !inputs.bench {
        println!("{} {corner}: worst_error_pct {worst_error_pct:.4}", kit.name);
    }
    Ok(Outcome {
        worst_error_pct,
        worst_table_pct,
        left_out: inputs.left_out,
    })
}

/// The decoder's leakage is taken for every input vector three ways: the table sum of every
/// instance, OpenSTA's report_power, and a flat ngspice .op of the kit's subcircuits. The flat run
/// is the reference and ranks the vectors. Under signoff one corner runs in this process, else one
/// child process runs per kit and corner, because each needs an ngspice of its own.
pub fn main(args: &DecoderArgs) -> Result<()> {
    let root = project_root();
    let kits = if args.kits.is_empty() { vec!["sky130hd".to_string(), "sg13g2".to_string()] } else { args.kits.clone() };

    if args.corners.is_empty() {
        if let Some(corner) = env_value("SIGNOFF_CORNER") {
            let [kit] = kits.as_slice() else {
                bail!("under signoff the bench takes exactly one --kit");
            };
            let outcome = run_corner(kit, &corner, true)?;
            let prefix = if outcome.left_out { "left_out_" } else { "" };
            println!("{prefix}worst_error_pct = {:.4}", outcome.worst_error_pct);
            return Ok(());
        }
    }
    if let ([kit], [corner]) = (kits.as_slice(), args.corners.as_slice()) {
        run_corner(kit, corner, false)?;
        return Ok(());
    }

    let exe = std::env::current_exe().context("cannot find acleak's own executable")?;
    let mut failed = Vec::new();
    for kit_name in &kits {
        let kit = Kit::by_name(&root, kit_name)?;
        let corners: Vec<String> = if args.corners.is_empty() {
            kit.sample_corners.iter().filter(|corner| kit.writes_library(corner)).cloned().collect()
        } else {
            args.corners.clone()
        };
        for corner in corners {
            let status = Command::new(&exe)
                .args(["decoder", "--kit", kit_name, "--corner", &corner])
                .env_remove("SIGNOFF_CORNER")
                .status()
                .context("cannot start acleak decoder for one corner")?;
            if !status.success() {
                failed.push(format!("{kit_name} {corner}"));
            }
        }
    }
    if !failed.is_empty() {
        bail!("the study failed at {}", failed.join(", "));
    }
    Ok(())
}
