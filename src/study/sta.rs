// OpenSTA report_power per vector

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use super::netlist::{Logic, Mapped};

pub const MARK: &str = "acleak vector ";

/// name, then each input pin's probability
pub fn pin_lines(mapped: &Mapped, logic: &Logic, vectors: &[(String, BTreeMap<String, bool>)]) -> Result<String> {
    let mut text = String::new();
    for (name, values) in vectors {
        if name.contains(char::is_whitespace) {
            bail!("vector name `{name}` holds a space");
        }
        let _ = write!(text, "{name}");
        for instance in &mapped.instances {
            for pin in logic.input_pins(&instance.cell) {
                let net = &instance.pins[&pin];
                let value = values.get(net).ok_or_else(|| anyhow!("net {net} has no value for vector {name}"))?;
                let _ = write!(text, " {}/{pin} {}", instance.name, u8::from(*value));
            }
        }
        text.push('\n');
    }
    Ok(text)
}

/// Total row, Leakage column (W)
pub fn parse_report(text: &str, names: &[String], source: &str) -> Result<Vec<f64>> {
    let mut totals: BTreeMap<&str, Option<f64>> = BTreeMap::new();
    let mut current: Option<&str> = None;
    for line in text.lines() {
        if let Some(name) = line.strip_prefix(MARK) {
            let name = name.trim();
            if totals.insert(name, None).is_some() {
                bail!("{source}: vector {name} reported twice");
            }
            current = Some(name);
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"Total") || words.len() < 5 {
            continue;
        }
        let Some(name) = current else {
            bail!("{source}: a Total row before any vector");
        };
        let leakage: f64 = words[3]
            .parse()
            .map_err(|_| anyhow!("{source}: vector {name}: unparsed Total row `{}`", line.trim()))?;
        let slot = totals.get_mut(name).unwrap_or_else(|| unreachable!());
        if slot.replace(leakage).is_some() {
            bail!("{source}: vector {name} has two Total rows");
        }
    }

    names
        .iter()
        .map(|name| match totals.get(name.as_str()) {
            Some(Some(watts)) => Ok(*watts),
            Some(None) => Err(anyhow!("{source}: the report of vector {name} has no total")),
            None => Err(anyhow!("{source}: no report for vector {name}")),
        })
        .collect()
}

pub struct Run {
    pub totals: Vec<f64>,
    pub seconds: f64,
}

/// scripts/decoder_power.tcl once per vector
pub fn report_power(
    root: &Path,
    liberty: &Path,
    mapped: &Mapped,
    logic: &Logic,
    vectors: &[(String, BTreeMap<String, bool>)],
    folder: &Path,
) -> Result<Run> {
    let pins = folder.join("decoder_pins.txt");
    std::fs::write(&pins, pin_lines(mapped, logic, vectors)?).with_context(|| format!("{}: cannot write", pins.display()))?;
    let script = root.join("scripts/decoder_power.tcl");
    let log = folder.join("decoder_power.log");

    let start = std::time::Instant::now();
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .current_dir(folder)
        .env("ACLEAK_LIBERTY", liberty)
        .env("ACLEAK_NETLIST", &mapped.file)
        .env("ACLEAK_TOP", &mapped.module)
        .env("ACLEAK_PINS", &pins)
        .output()
        .context("cannot start sta (is OpenSTA on PATH?)")?;
    let seconds = start.elapsed().as_secs_f64();

    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    std::fs::write(&log, format!("{stdout}{stderr}")).with_context(|| format!("{}: cannot write", log.display()))?;
    if !output.status.success() {
        bail!("sta exited with {} (log {})", output.status, log.display());
    }
    if let Some(line) = stdout.lines().chain(stderr.lines()).find(|line| line.starts_with("Error") || line.starts_with("Warning")) {
        bail!("sta printed `{line}` (log {})", log.display());
    }
    let names: Vec<String> = vectors.iter().map(|(name, _)| name.clone()).collect();
    let totals = parse_report(&stdout, &names, &log.display().to_string())?;
    Ok(Run { totals, seconds })
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = "acleak vector v0
Group                      Internal      Switching        Leakage          Total
Combinational        0.00000000e+00 0.00000000e+00 1.09475840e-11 1.09475840e-11 100.0%
Total                0.00000000e+00 0.00000000e+00 1.09475840e-11 1.09475840e-11 100.0%
                               0.0%           0.0%         100.0%
acleak vector v1
Total                0.00000000e+00 0.00000000e+00 2.5e-11 2.5e-11 100.0%
";

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn reads_the_total_leakage() {
        let totals = parse_report(REPORT, &names(&["v0", "v1"]), "power.log").unwrap();
        assert_eq!(totals, vec![1.0947584e-11, 2.5e-11]);
    }

    #[test]
    fn report_without_total_fails() {
        let text = REPORT.replace("Total                0.00000000e+00 0.00000000e+00 2.5e-11 2.5e-11 100.0%\n", "");
        let err = parse_report(&text, &names(&["v0", "v1"]), "power.log").unwrap_err().to_string();
        assert_eq!(err, "power.log: the report of vector v1 has no total");
    }

    #[test]
    fn missing_and_garbled_reports_fail() {
        let err = parse_report(REPORT, &names(&["v0", "v2"]), "power.log").unwrap_err().to_string();
        assert!(err.contains("no report for vector v2"), "{err}");
        let garbled = REPORT.replace("2.5e-11 2.5e-11", "n/a n/a");
        let err = parse_report(&garbled, &names(&["v1"]), "power.log").unwrap_err().to_string();
        assert!(err.contains("unparsed Total row"), "{err}");
    }
}
