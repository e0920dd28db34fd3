// decoder.md and decoder.svg

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, Context, Result};
use plotters::prelude::*;

use super::vectors::{label, ALL_ONE, ALL_ZERO};

#[derive(Debug, Clone)]
pub struct VectorRow {
    pub vector: u32,
    pub table: f64,
    pub sta: f64,
    pub flat: f64,
    pub gmin: f64,
    /// parts of the flat .op
    pub parts: Option<crate::results::split::Parts>,
}

impl VectorRow {
    /// percent of flat value
    pub fn error_pct(&self) -> f64 {
        (self.sta - self.flat).abs() / self.flat.abs() * 100.0
    }

    /// in percent of OpenSTA
    pub fn table_pct(&self) -> f64 {
        (self.table - self.sta).abs() / self.sta.abs() * 100.0
    }
}

/// first of equals wins
pub fn worst(rows: &[VectorRow]) -> Option<&VectorRow> {
    rows.iter().fold(None, |held: Option<&VectorRow>, row| match held {
        Some(held) if held.error_pct() >= row.error_pct() => Some(held),
        _ => Some(row),
    })
}

pub struct Study<'a> {
    pub kit: &'a str,
    pub corner: &'a str,
    pub liberty: &'a Path,
    pub mapped: &'a Path,
    pub cells: &'a str,
    pub rows: &'a [VectorRow],
    pub ranked: &'a [(u32, f64)],
    pub zero_below_pct: f64,
    pub one_below_pct: f64,
    pub flat_seconds: f64,
    pub sta_seconds: f64,
}

fn picowatts(watts: f64) -> String {
    format!("{:.4}", watts * 1e12)
}

pub fn markdown(study: &Study) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# Decoder study, {} {}\n", study.kit, study.corner);
    let _ = writeln!(
        text,
        "The 4-to-16 decoder was mapped onto `{}` ({}). Its leakage per vector comes from acleak's tables, from OpenSTA's `report_power -digits 8` and from a flat ngspice `.op` of the kit's subcircuits. No header or footer switch is placed.\n",
        study.liberty.display(),
        study.cells
    );

    let _ = writeln!(text, "## Ranking\n");
    let _ = writeln!(text, "The 25 vectors of the ranking set, least flat leakage first. A vector reads `EN A[3:0]`.\n");
    let _ = writeln!(text, "| rank | vector | flat (pW) | OpenSTA (pW) | error (%) |");
    let _ = writeln!(text, "|---|---|---|---|---|");
    for (place, (vector, watts)) in study.ranked.iter().enumerate() {
        let row = study.rows.iter().find(|row| row.vector == *vector);
        let (sta, error) = row.map_or(("".to_string(), "".to_string()), |row| (picowatts(row.sta), format!("{:.2}", row.error_pct())));
        let mark = match *vector {
            ALL_ZERO => " (all-zero)",
            ALL_ONE => " (all-one)",
            _ => "",
        };
        let _ = writeln!(text, "| {} | {}{mark} | {} | {sta} | {error} |", place + 1, label(*vector), picowatts(*watts));
    }

    let _ = writeln!(text, "\n## Against the paper\n");
    let _ = writeln!(
        text,
        "The paper's figures are for a decode circuit behind sleep switches and are given for comparison only.\n"
    );
    let _ = writeln!(text, "| vector | below the mean of the other 24, paper | here, no switch |");
    let _ = writeln!(text, "|---|---|---|");
    let _ = writeln!(text, "| all-zero | more than 50 % (header only) | {:.1} % |", study.zero_below_pct);
    let _ = writeln!(text, "| all-one | more than 40 % (footer only) | {:.1} % |", study.one_below_pct);
    if let Some((vector, _)) = study.ranked.first() {
        let _ = writeln!(text, "\nThe least-leakage vector of the set is {}.", label(*vector));
    }

    let _ = writeln!(text, "\n## Every vector\n");
    let _ = writeln!(
        text,
        "The subthreshold, gate and junction parts come from the device currents of the flat `.op`.\n"
    );
    let _ = writeln!(text, "| vector | table (pW) | OpenSTA (pW) | flat (pW) | subthreshold (pW) | gate (pW) | junction (pW) | OpenSTA against flat (%) | table against OpenSTA (%) | gmin |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|---|---|---|");
    for row in study.rows {
        let parts = match &row.parts {
            Some(parts) => format!("{} | {} | {}", picowatts(parts.subthreshold), picowatts(parts.gate), picowatts(parts.junction)),
            None => "not read | not read | not read".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {parts} | {:.2} | {:.4} | {:e} |",
            label(row.vector),
            picowatts(row.table),
            picowatts(row.sta),
            picowatts(row.flat),
            row.error_pct(),
            row.table_pct(),
            row.gmin
        );
    }
    if let Some(row) = worst(study.rows) {
        let _ = writeln!(text, "\nThe worst error of OpenSTA against the flat `.op` is {:.2} % at {}.", row.error_pct(), label(row.vector));
    }
    let _ = writeln!(
        text,
        "The flat run took {:.2} s with its model load, and OpenSTA {:.2} s for all vectors.",
        study.flat_seconds, study.sta_seconds
    );
    text
}

/// as the paper draws its decode circuit
pub fn svg(study: &Study, file: &Path) -> Result<()> {
    let fail = |err: &dyn std::fmt::Display| anyhow!("{}: cannot draw: {err}", file.display());
    let values: Vec<f64> = study.ranked.iter().map(|(_, watts)| watts * 1e12).collect();
    let top = values.iter().copied().fold(0.0, f64::max) * 1.15;
    let count = study.ranked.len();

    let root = SVGBackend::new(file, (900, 500)).into_drawing_area();
    root.fill(&WHITE).map_err(|err| fail(&err))?;
    let title = format!("Decoder leakage per vector, {} {} (flat ngspice)", study.kit, study.corner);
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 20))
        .margin(12)
        .x_label_area_size(50)
        .y_label_area_size(70)
        .build_cartesian_2d((0..count as i32 - 1).into_segmented(), 0f64..top)
        .map_err(|err| fail(&err))?;

    let ranked = study.ranked.to_vec();
    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_labels(count)
        .x_label_formatter(&|position| match position {
            SegmentValue::CenterOf(index) => ranked.get(*index as usize).map(|(vector, _)| format!("{vector:05b}")).unwrap_or_default(),
            _ => String::new(),
        })
        .x_label_style(("sans-serif", 10))
        .x_desc("vector EN A[3:0], least leakage first")
        .y_desc("leakage (pW)")
        .axis_desc_style(("sans-serif", 13))
        .draw()
        .map_err(|err| fail(&err))?;

    let bars = study.ranked.iter().enumerate().map(|(index, (vector, watts))| {
        let colour = match *vector {
            ALL_ZERO => RGBColor(200, 60, 40),
            ALL_ONE => RGBColor(40, 110, 200),
            _ => RGBColor(150, 150, 150),
        };
        let mut bar = Rectangle::new(
            [(SegmentValue::Exact(index as i32), 0.0), (SegmentValue::Exact(index as i32 + 1), watts * 1e12)],
            colour.filled(),
        );
        bar.set_margin(0, 0, 4, 4);
        bar
    });
    chart.draw_series(bars).map_err(|err| fail(&err))?;

    let note = format!(
        "all-zero (red) {:.1} % and all-one (blue) {:.1} % below the mean of the other 24; paper: header-only all-zero > 50 %, footer-only all-one > 40 %",
        study.zero_below_pct, study.one_below_pct
    );
    root.draw(&Text::new(note, (80, 482), ("sans-serif", 12).into_font()))
        .map_err(|err| fail(&err))?;
    root.present().map_err(|err| fail(&err))?;
    Ok(())
}

pub fn write(study: &Study, folder: &Path) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot create", folder.display()))?;
    let md = folder.join("decoder.md");
    std::fs::write(&md, markdown(study)).with_context(|| format!("{}: cannot write", md.display()))?;
    svg(study, &folder.join("decoder.svg"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(vector: u32, sta: f64, flat: f64) -> VectorRow {
        VectorRow { vector, table: sta, sta, flat, gmin: 1e-18, parts: None }
    }

    #[test]
    fn worst_in_both_orders() {
        let small = row(1, 1.01, 1.0);
        let large = row(2, 1.2, 1.0);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().vector, 2);
        assert_eq!(worst(&[large, small]).unwrap().vector, 2);
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn errors_against_the_reference() {
        assert!((row(0, 1.1, 1.0).error_pct() - 10.0).abs() < 1e-9);
        assert!((row(0, 0.9, 1.0).error_pct() - 10.0).abs() < 1e-9);
        let mut skewed = row(0, 2.0, 1.0);
        skewed.table = 2.002;
        assert!((skewed.table_pct() - 0.1).abs() < 1e-9);
    }
}
