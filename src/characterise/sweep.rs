use std::collections::{BTreeMap, HashMap};

use super::job::CellJob;
use crate::spice::deck::{options, Instance};
use crate::spice::session::{error_lines, Session};

/// share of vdd off rail
pub const RAIL_SHARE: f64 = 0.10;

pub fn rail_error(output: &str, expected: bool, voltage: f64, vdd: f64) -> Option<String> {
    let (rail, ok) = if expected {
        (vdd, voltage >= vdd * (1.0 - RAIL_SHARE))
    } else {
        (0.0, voltage <= vdd * RAIL_SHARE)
    };
    (!ok).then(|| format!("output {output} at {voltage:.4} V, more than 10 % of {vdd} V from its rail {rail} V"))
}

/// ngspice branch currents are positive into the source's + node.
/// || P is the sum of V times I over the sources. The currents sum to zero, so P is also the sum of
/// (V - vdd) times I, which reads every source at 0 V and none at vdd. We do this because ngspice
/// resolves a source at 0 V to the size of the cell's own currents, while a source at vdd carries
/// the rounding of every large conductance on its node (Method, Where the sum goes).
pub fn delivered_power(voltages: &BTreeMap<String, f64>, branch: &BTreeMap<String, f64>, vdd: f64) -> Result<f64, String> {
    let mut power = 0.0;
    for (port, current) in branch {
        let volts = voltages.get(port).ok_or_else(|| format!("source of port {port} has no voltage"))?;
        power -= (volts - vdd) * current;
    }
    Ok(power)
}

/// A cell that draws nothing sums negated zeros to -0, which is reported as 0.
fn plain_zero(value: f64) -> f64 {
    if value == 0.0 {
        0.0
    } else {
        value
    }
}

#[derive(Debug, Clone)]
pub struct CellPoint {
    pub power: f64,
    /// into the cell, per source
    pub currents: BTreeMap<String, f64>,
    pub outputs: BTreeMap<String, f64>,
}

/// Every value ngspice sent with the point is kept by name in lower case.
pub struct OperatingPoint {
    pub cells: Vec<CellPoint>,
    pub sent: HashMap<String, f64>,
}

/// The `saves` hold for this `.op` alone, because a `reset` drops them and a transient would save
/// them at every time point.
pub fn operating_point(
    session: &mut Session,
    gmin: f64,
    cells: &[(&CellJob, &Instance, &BTreeMap<String, f64>)],
    saves: &[String],
) -> Result<OperatingPoint, String> {
    session.command("destroy all").map_err(|e| e.to_string())?;
    session.command(&format!("option {}", options(gmin))).map_err(|e| e.to_string())?;
    for command in saves {
        session.command(command).map_err(|e| e.to_string())?;
    }
    session.capture_start();
    let lines = session.command("op");
    let sent = session.capture_take();
    if !saves.is_empty() {
        session.command("delete all").map_err(|e| e.to_string())?;
    }
    let lines = lines.map_err(|e| e.to_string())?;
    let errors = error_lines(&lines);
    if !errors.is_empty() {
        return Err(format!("op at gmin {gmin:e} failed: {}", errors.join(" | ")));
    }
    let plot = session.current_plot().map_err(|e| e.to_string())?;
    if !plot.starts_with("op") {
        return Err(format!("op at gmin {gmin:e} made no new plot (current plot {plot})"));
    }
    let mut points = Vec::with_capacity(cells.len());
    for (cell, instance, voltages) in cells {
        let mut branch = BTreeMap::new();
        for source in &instance.sources {
            let name = format!("{}#branch", instance.source(&source.port));
            branch.insert(source.port.clone(), session.scalar(&name).map_err(|e| e.to_string())?);
        }
        let mut outputs = BTreeMap::new();
        for pin in cell.outputs.iter().map(|o| &o.name).chain(&cell.bus_hold) {
            outputs.insert(pin.clone(), session.scalar(&instance.node(pin)).map_err(|e| e.to_string())?);
        }
        let power = plain_zero(delivered_power(voltages, &branch, cell.vdd)?);
        let currents = branch.into_iter().map(|(port, current)| (port, plain_zero(-current))).collect();
        points.push(CellPoint { power, currents, outputs });
    }
    Ok(OperatingPoint { cells: points, sent })
}

/// Of 12376 capacitance and write transients of every cell of both kits at the six sample corners,
/// none but sg13g2_antennanp's took more than 251 points. A transient still going after twice that
/// has stalled on steps near ngspice's least and is stopped (Method, Transients that stall).
pub const TRANSIENT_POINTS: usize = 500;

pub fn transient(session: &mut Session, tran: &str) -> Result<Vec<String>, String> {
    session.command(&format!("stop after {TRANSIENT_POINTS}")).map_err(|e| e.to_string())?;
    let lines = session.command(tran);
    session.command("delete all").map_err(|e| e.to_string())?;
    let lines = lines.map_err(|e| e.to_string())?;
    if lines.iter().any(|line| line.contains("condition met: stop")) {
        return Err(format!("the transient took more than {TRANSIENT_POINTS} time points and was stopped"));
    }
    Ok(lines)
}

/// Where either `.op` of the rung failed, every pending state keeps that failure.
pub fn judge_rung<K: Copy + Ord, A, B, T>(
    gmin: f64,
    pending: &[K],
    points: (&Result<A, String>, &Result<B, String>),
    reasons: &mut BTreeMap<K, Vec<String>>,
    mut accept: impl FnMut(&A, &B, usize, K) -> Result<T, String>,
) -> (Vec<(K, T)>, Vec<K>) {
    let mut accepted = Vec::new();
    let mut still = Vec::new();
    match points {
        (Ok(first), Ok(check)) => {
            for (slot, &key) in pending.iter().enumerate() {
                match accept(first, check, slot, key) {
                    Ok(result) => accepted.push((key, result)),
                    Err(reason) => {
                        reasons.entry(key).or_default().push(format!("gmin {gmin:e}: {reason}"));
                        still.push(key);
                    }
                }
            }
        }
        (Err(reason), _) | (_, Err(reason)) => {
            for &key in pending {
                reasons.entry(key).or_default().push(format!("gmin {gmin:e}: {reason}"));
            }
            still = pending.to_vec();
        }
    }
    (accepted, still)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rung_keeps_each_reason_and_the_failure_of_the_op() {
        let mut reasons = BTreeMap::new();
        let points: Result<Vec<f64>, String> = Ok(vec![1.0, 2.0]);
        let (accepted, still) = judge_rung(1e-18, &[7usize, 9], (&points, &points), &mut reasons, |first, _, slot, key| {
            if first[slot] > 1.5 { Err(format!("state {key} too high")) } else { Ok(first[slot]) }
        });
        assert_eq!(accepted, vec![(7, 1.0)]);
        assert_eq!(still, vec![9]);
        assert_eq!(reasons[&9], vec!["gmin 1e-18: state 9 too high".to_string()]);

        let failed: Result<Vec<f64>, String> = Err("op failed".into());
        let (accepted, still) = judge_rung(1e-17, &[9usize], (&points, &failed), &mut reasons, |_, _, _, _| Ok(0.0));
        assert!(accepted.is_empty());
        assert_eq!(still, vec![9]);
        assert_eq!(reasons[&9].last().unwrap(), "gmin 1e-17: op failed");
    }

    #[test]
    fn rail_limits() {
        assert!(rail_error("Y", true, 1.8 * 0.9001, 1.8).is_none());
        assert!(rail_error("Y", true, 1.8 * 0.8999, 1.8).is_some());
        assert!(rail_error("Y", false, 1.8 * 0.0999, 1.8).is_none());
        assert!(rail_error("Y", false, 1.8 * 0.1001, 1.8).is_some());
    }

    #[test]
    fn power_sign() {
        let voltages: BTreeMap<String, f64> = [("VPWR".to_string(), 1.8), ("A".to_string(), 1.8), ("VGND".to_string(), 0.0)].into();
        // delivering source reads negative
        let branch: BTreeMap<String, f64> =
            [("VPWR".to_string(), -1e-12), ("A".to_string(), -2e-12), ("VGND".to_string(), 3e-12)].into();
        assert!((delivered_power(&voltages, &branch, 1.8).unwrap() - 5.4e-12).abs() < 1e-24);
    }

    #[test]
    fn power_reads_the_sources_at_zero_volts() {
        // 4 fA rounding on the n-well source
        let voltages: BTreeMap<String, f64> =
            [("VPWR".to_string(), 1.8), ("VPB".to_string(), 1.8), ("VGND".to_string(), 0.0), ("VNB".to_string(), 0.0)].into();
        let branch: BTreeMap<String, f64> = [
            ("VPWR".to_string(), -643.4e-15),
            ("VPB".to_string(), -4.0e-15),
            ("VGND".to_string(), 483.0e-15),
            ("VNB".to_string(), 160.4e-15),
        ]
        .into();
        let power = delivered_power(&voltages, &branch, 1.8).unwrap();
        assert!((power - 1.8 * 643.4e-15).abs() < 1e-27, "{power:e}");
        // rounding moved to ground
        let moved: BTreeMap<String, f64> =
            branch.iter().map(|(p, i)| (p.clone(), if p == "VNB" { i + 4.0e-15 } else { *i })).collect();
        assert!((delivered_power(&voltages, &moved, 1.8).unwrap() - 1.8 * 647.4e-15).abs() < 1e-27);
    }

    #[test]
    fn a_source_without_a_voltage_fails() {
        let voltages: BTreeMap<String, f64> = [("VPWR".to_string(), 1.8)].into();
        let branch: BTreeMap<String, f64> = [("VPWR".to_string(), -1e-12), ("VGND".to_string(), 1e-12)].into();
        assert!(delivered_power(&voltages, &branch, 1.8).unwrap_err().contains("VGND"));
    }
}
