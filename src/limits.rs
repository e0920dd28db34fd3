// Shared bounds and judgements

// input sizes

/// The library group counts. Real libraries nest about seven, and the limit keeps the
/// recursive drop and clone of a hostile tree off the end of the stack.
pub const MAX_NESTING: usize = 256;

/// Keeps the recursive walks inside a test thread's stack.
pub const MAX_DEPTH: usize = 256;

/// 2^24 rows
pub const MAX_TABLE_VARS: usize = 24;

/// The bench simulates every state the audit judges, so both stop at the same count.
/// 2^16 states lie far above the six inputs of the largest cell in either kit.
/// The characteriser refuses a wider cell before simulation.
pub const MAX_INPUTS: usize = 16;

/// ngspice prints 1e38 and the like for a node it could not solve.
pub const LARGEST_VALUE: f64 = 1e30;

// states bound

pub const RELATIVE_BOUND: f64 = 0.05;
pub const FLOOR_AMPS: f64 = 1e-15;

/// 5 % of the reference or 1 fA times vdd. The states bench keeps its own bound, error and
/// median, so one wrong definition here cannot pass both sides.
pub fn states_bound(reference_watts: f64, vdd: f64) -> f64 {
    (RELATIVE_BOUND * reference_watts.abs()).max(FLOOR_AMPS * vdd)
}

/// Numerical zero (sky130 decap_4 reads 8.8e-47 W).
pub fn under_floor(watts: f64, vdd: f64) -> bool {
    watts.abs() < FLOOR_AMPS * vdd
}

// gmin ladder

/// Tightest first, each rung checked at CHECK_FACTOR times its gmin.
pub const LADDER: [f64; 5] = [1e-18, 1e-17, 1e-16, 1e-15, 1e-14];
pub const CHECK_FACTOR: f64 = 10.0;

pub const GMIN_RELATIVE: f64 = 0.01;
pub const GMIN_ABSOLUTE_AMPS: f64 = 1e-15;

/// within 1 % or 1 fA times vdd
pub fn gmin_stable(power: f64, power_check: f64, vdd: f64) -> bool {
    let bound = (GMIN_RELATIVE * power.abs()).max(GMIN_ABSOLUTE_AMPS * vdd);
    (power_check - power).abs() < bound
}

/// negative only within resolution
pub fn accept_power(power: f64, power_check: f64, vdd: f64) -> Result<(), String> {
    if !gmin_stable(power, power_check, vdd) {
        return Err(format!("{power:.6e} W against {power_check:.6e} W at ten times the gmin"));
    }
    if power < -GMIN_ABSOLUTE_AMPS * vdd {
        return Err(format!("{power:.6e} W is negative beyond the resolution of {:e} W", GMIN_ABSOLUTE_AMPS * vdd));
    }
    Ok(())
}

// split closure

pub const CLOSURE_SHARE: f64 = 1e-3;

/// judged in watts below this
pub const CLOSURE_FLOOR_WATTS: f64 = 1e-21;

pub fn closure_error(parts_total: f64, power: f64) -> Option<String> {
    let bound = (CLOSURE_SHARE * power.abs()).max(CLOSURE_FLOOR_WATTS);
    ((parts_total - power).abs() > bound).then(|| {
        let apart = if power != 0.0 { format!("{:.3} %", (parts_total - power).abs() / power.abs() * 100.0) } else { format!("{:.3e} W", (parts_total - power).abs()) };
        format!("split parts sum to {parts_total:.6e} W against {power:.6e} W from the sources, {apart} apart, more than 0.1 %")
    })
}

// error and median

/// (shipped - simulated) / simulated in percent, None for zero simulated
pub fn error_pct(shipped_watts: f64, simulated_watts: f64) -> Option<f64> {
    (simulated_watts != 0.0).then(|| (shipped_watts - simulated_watts) / simulated_watts * 100.0)
}

/// middle mean for even count
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted: Vec<f64> = values.iter().copied().filter(|value| value.is_finite()).collect();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => None,
        count if count % 2 == 1 => Some(sorted[middle]),
        _ => Some((sorted[middle - 1] + sorted[middle]) / 2.0),
    }
}

pub fn median_magnitude(values: &[f64]) -> Option<f64> {
    let sizes: Vec<f64> = values.iter().map(|value| value.abs()).collect();
    median(&sizes)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn states_bound_at_both_parts() {
        assert_eq!(states_bound(1e-9, 1.8), 0.05 * 1e-9);
        assert_eq!(states_bound(-1e-9, 1.8), 0.05 * 1e-9);
        assert_eq!(states_bound(1e-20, 1.8), 1.8e-15);
        assert!(under_floor(1.79e-15, 1.8));
        assert!(!under_floor(1.81e-15, 1.8));
    }

    #[test]
    fn gmin_limits() {
        // 1 % of 1 nW
        assert!(gmin_stable(1e-9, 1e-9 * 1.0099, 1.8));
        assert!(!gmin_stable(1e-9, 1e-9 * 1.0101, 1.8));
        assert!(!gmin_stable(1e-9, 1e-9 * 0.9899, 1.8));
        // absolute floor 1.8 fW
        assert!(gmin_stable(1e-15, 1e-15 + 1.79e-15, 1.8));
        assert!(!gmin_stable(1e-15, 1e-15 + 1.81e-15, 1.8));
        assert!(!gmin_stable(1e-15 + 1.81e-15, 1e-15, 1.8));
    }

    #[test]
    fn a_point_just_below_the_resolution_is_refused() {
        assert!(accept_power(1e-12, 1e-12, 1.2).is_ok());
        assert!(accept_power(-1.19e-15, -1.19e-15, 1.2).is_ok());
        assert!(accept_power(-1.21e-15, -1.21e-15, 1.2).unwrap_err().contains("negative"));
        assert!(accept_power(1e-9, 1.0102e-9, 1.2).unwrap_err().contains("ten times the gmin"));
    }

    #[test]
    fn closure_just_past_the_limit() {
        assert!(closure_error(1e-12, 1e-12 * 1.000_999).is_none());
        assert!(closure_error(1e-12, 1e-12 * 0.999_01).is_none());
        let past = closure_error(1e-12, 1e-12 * 1.001_01).unwrap();
        assert!(past.contains("0.101 %"), "{past}");
        assert!(closure_error(1e-12, 1e-12 * 0.998_99).is_some());
        assert!(closure_error(0.0, 0.9e-21).is_none());
        assert!(closure_error(0.0, 1.1e-21).is_some());
    }

    #[test]
    fn error_over_simulated() {
        assert_eq!(error_pct(2e-12, 1e-12), Some(100.0));
        assert_eq!(error_pct(0.5e-12, 1e-12), Some(-50.0));
        assert_eq!(error_pct(1e-12, 0.0), None);
    }

    #[test]
    fn median_of_odd_and_even_counts_in_both_orders() {
        assert_eq!(median(&[366.0, 4.7, 10.0]), Some(10.0));
        assert_eq!(median(&[10.0, 4.7, 366.0]), Some(10.0));
        assert_eq!(median_magnitude(&[10.0, -60.0, 30.0, 80.0]), Some(45.0));
        assert_eq!(median_magnitude(&[80.0, 30.0, -60.0, 10.0]), Some(45.0));
        assert_eq!(median(&[f64::NAN, 2.0, 4.0]), Some(3.0));
        assert_eq!(median(&[]), None);
    }
}
