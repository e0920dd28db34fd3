// Split charts as SVG

use std::path::{Path, PathBuf};

use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

use crate::results::CellResult;
use crate::results::split::Parts;

/// In pW. A state without a split, or one lacking a device another state has, fails the cell, so
/// no bar is drawn from a part that was not read.
pub fn bars(cell: &CellResult) -> Result<Vec<(String, Parts)>, String> {
    if let Some(reason) = &cell.split_missing {
        return Err(format!("{}: no split to plot ({reason})", cell.cell));
    }
    if cell.states.is_empty() {
        return Err(format!("{}: no state to plot", cell.cell));
    }
    let mut devices: Option<Vec<&str>> = None;
    let mut found = Vec::with_capacity(cell.states.len());
    for state in &cell.states {
        let split = state.split.as_ref().ok_or_else(|| format!("{} {}: no split, so the state cannot be plotted", cell.cell, state.when))?;
        let names: Vec<&str> = split.devices.iter().map(|(name, _)| name.as_str()).collect();
        match &devices {
            None => devices = Some(names),
            Some(expected) => {
                if let Some(absent) = expected.iter().find(|name| !names.contains(name)) {
                    return Err(format!("{} {}: device {absent} has no current in the split", cell.cell, state.when));
                }
                if let Some(extra) = names.iter().find(|name| !expected.contains(name)) {
                    let first = &cell.states[0].when;
                    return Err(format!("{} {first}: device {extra} has no current in the split", cell.cell));
                }
            }
        }
        let power = split.power;
        for (name, value) in power.named() {
            if !value.is_finite() {
                return Err(format!("{} {}: {name} part is {value}", cell.cell, state.when));
            }
        }
        let scale = 1e12;
        found.push((
            state.when.clone(),
            Parts { subthreshold: power.subthreshold * scale, gate: power.gate * scale, junction: power.junction * scale },
        ));
    }
    Ok(found)
}

pub fn svg(title: &str, bars: &[(String, Parts)]) -> Result<String, String> {
    let top = bars.iter().map(|(_, p)| p.subthreshold.max(0.0) + p.gate.max(0.0) + p.junction.max(0.0)).fold(0.0, f64::max);
    let bottom = bars.iter().map(|(_, p)| p.subthreshold.min(0.0) + p.gate.min(0.0) + p.junction.min(0.0)).fold(0.0, f64::min);
    // legend headroom
    let top = if top > 0.0 { top * 1.35 } else { 1.0 };
    let count = bars.len() as u32;
    let width = (160 + 70 * count).max(640);

    let mut text = String::new();
    {
        let root = SVGBackend::with_string(&mut text, (width, 520)).into_drawing_area();
        root.fill(&WHITE).map_err(|e| e.to_string())?;
        let mut chart = ChartBuilder::on(&root)
            .caption(title, ("sans-serif", 20))
            .margin(16)
            .x_label_area_size(110)
            .y_label_area_size(70)
            .build_cartesian_2d((0..count - 1).into_segmented(), (bottom * 1.1)..top)
            .map_err(|e| e.to_string())?;
        chart
            .configure_mesh()
            .disable_x_mesh()
            .x_labels(bars.len() + 1)
            .x_label_formatter(&|_| String::new())
            .y_desc("leakage power (pW)")
            .draw()
            .map_err(|e| e.to_string())?;

        // positive up, negative down
        let colours = [BLUE.mix(0.7), RED.mix(0.7), GREEN.mix(0.7)];
        for (part, colour) in colours.into_iter().enumerate() {
            let blocks = bars.iter().enumerate().map(|(index, (_, parts))| {
                let values = parts.named().map(|(_, value)| value);
                let value = values[part];
                let below: f64 = values[..part].iter().filter(|v| (**v >= 0.0) == (value >= 0.0)).sum();
                let index = index as u32;
                let mut block = Rectangle::new(
                    [(SegmentValue::Exact(index), below), (SegmentValue::Exact(index + 1), below + value)],
                    colour.filled(),
                );
                block.set_margin(0, 0, 6, 6);
                block
            });
            let name = Parts::default().named()[part].0;
            chart
                .draw_series(blocks)
                .map_err(|e| e.to_string())?
                .label(name)
                .legend(move |(x, y)| Rectangle::new([(x, y - 5), (x + 12, y + 5)], colour.filled()));
        }
        // Names run down from under each bar, because centred rotated labels straddle the axis.
        let label = TextStyle::from(("sans-serif", 12).into_font().transform(FontTransform::Rotate90)).pos(Pos::new(HPos::Left, VPos::Center));
        for (index, (when, _)) in bars.iter().enumerate() {
            let (x, y) = chart.backend_coord(&(SegmentValue::CenterOf(index as u32), bottom * 1.1));
            root.draw(&Text::new(when.clone(), (x, y + 8), label.clone())).map_err(|e| e.to_string())?;
        }

        chart
            .configure_series_labels()
            .position(SeriesLabelPosition::UpperLeft)
            .background_style(WHITE.mix(0.8))
            .border_style(BLACK)
            .draw()
            .map_err(|e| e.to_string())?;
        root.present().map_err(|e| e.to_string())?;
    }
    Ok(text)
}

pub fn file(report: &Path, cell: &str) -> PathBuf {
    report.join(format!("split_{cell}.svg"))
}

/// Cells that cannot be plotted come back with the reason.
pub fn write_all(report: &Path, kit: &str, corner: &str, cells: &[CellResult]) -> Result<Vec<String>, String> {
    std::fs::create_dir_all(report).map_err(|e| format!("{}: {e}", report.display()))?;
    let mut refused = Vec::new();
    for cell in cells {
        let path = file(report, &cell.cell);
        let _ = std::fs::remove_file(&path);
        match bars(cell) {
            Ok(bars) => {
                let title = format!("{} {kit} {corner}", cell.cell);
                let text = svg(&title, &bars).map_err(|e| format!("{}: {e}", path.display()))?;
                std::fs::write(&path, text).map_err(|e| format!("{}: {e}", path.display()))?;
            }
            Err(reason) => refused.push(reason),
        }
    }
    Ok(refused)
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde_json::{json, Value};

    fn parts(subthreshold: f64, gate: f64, junction: f64) -> Value {
        json!({ "subthreshold": subthreshold, "gate": gate, "junction": junction })
    }

    fn state(when: &str, devices: &[&str]) -> Value {
        let each: Vec<Value> = devices.iter().map(|d| json!([d, parts(1e-12, 2e-12, 0.0)])).collect();
        let count = devices.len() as f64;
        json!({
            "index": 0, "when": when, "inputs": {}, "power": 3e-12 * count, "power_check": 3e-12 * count, "gmin": 1e-18,
            "currents": {}, "current_sum": 0.0, "outputs": {},
            "split": { "power": parts(1e-12 * count, 2e-12 * count, 0.0), "current": parts(0.0, 0.0, 0.0), "devices": each }
        })
    }

    fn cell(states: Vec<Value>) -> CellResult {
        serde_json::from_value(json!({
            "cell": "sg13g2_nand2_1", "area": 5.0, "vdd": 1.2, "inputs": ["A", "B"], "outputs": ["Y"], "supplies": [],
            "supplies_from_pg_pin": false, "states": states, "capacitance": [], "functions": [], "log": ""
        }))
        .unwrap()
    }

    #[test]
    fn every_state_is_drawn_in_picowatts() {
        let both = ["XN0", "XN1"];
        let bars = bars(&cell(vec![state("!A&!B", &both), state("A&B", &both)])).unwrap();
        assert_eq!(bars.len(), 2);
        assert!((bars[1].1.gate - 4.0).abs() < 1e-9, "{bars:?}");
        let text = svg("nand2", &bars).unwrap();
        assert!(text.contains("A&amp;B") && text.contains("junction"));
    }

    #[test]
    fn a_state_without_split_fails_the_plot() {
        let mut states = vec![state("!A&!B", &["XN0"]), state("A&B", &["XN0"])];
        states[1]["split"] = Value::Null;
        let err = bars(&cell(states)).unwrap_err();
        assert!(err.contains("sg13g2_nand2_1 A&B: no split"), "{err}");
    }

    #[test]
    fn a_missing_device_current_fails_the_state_rather_than_drawing_zero() {
        let err = bars(&cell(vec![state("!A&!B", &["XN0", "XN1"]), state("A&B", &["XN0"])])).unwrap_err();
        assert!(err.contains("A&B: device XN1 has no current"), "{err}");
        let err = bars(&cell(vec![state("!A&!B", &["XN0"]), state("A&B", &["XN0", "XN1"])])).unwrap_err();
        assert!(err.contains("!A&!B: device XN1 has no current"), "{err}");
    }

    #[test]
    fn a_cell_without_split_is_refused_with_its_reason() {
        let mut result = cell(vec![state("!A&!B", &["XN0"])]);
        result.split_missing = Some("device XD0 is a diode, which the split does not read".into());
        let err = bars(&result).unwrap_err();
        assert!(err.contains("device XD0 is a diode"), "{err}");
    }
}
