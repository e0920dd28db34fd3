// audit.md, audit.json and histograms

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, Result};
use serde::Serialize;

use super::findings::{percent, power, power_pair, Finding, Kind};
use super::histogram::{self, Errors};
use super::minimum::{minimum_vector, subthreshold_text, MinimumVector};
use super::temperature::{verdict, Comparison};
use super::CornerAudit;
use crate::files::write_atomic;
use crate::results::split::Parts;
use crate::kit::Kit;

#[derive(Serialize)]
struct CornerJson<'a> {
    kit: &'a str,
    corner: &'a str,
    liberty: &'a Path,
    results: &'a Path,
    writes_library: bool,
    unit: &'a str,
    counts: BTreeMap<Kind, usize>,
    findings: &'a [Finding],
    histogram: HistogramJson,
    minimum_vectors: Vec<MinimumVector>,
    temperature: &'a [Comparison],
}

#[derive(Serialize)]
struct HistogramJson {
    edges_pct: Vec<f64>,
    counts: Vec<usize>,
    median_pct: Option<f64>,
    states: usize,
    zero_states: Vec<String>,
    cells: Vec<String>,
}

impl HistogramJson {
    fn of(errors: &Errors) -> HistogramJson {
        HistogramJson {
            edges_pct: histogram::EDGES.to_vec(),
            counts: histogram::counts(&errors.errors_pct),
            median_pct: errors.median(),
            states: errors.errors_pct.len(),
            zero_states: errors.zero_states.clone(),
            cells: errors.cells.clone(),
        }
    }
}

pub fn counts(findings: &[Finding]) -> BTreeMap<Kind, usize> {
    let mut counts: BTreeMap<Kind, usize> = Kind::ALL.iter().map(|kind| (*kind, 0)).collect();
    for finding in findings {
        *counts.entry(finding.kind).or_default() += 1;
    }
    counts
}

/// a finding, or one kind on several states
pub struct Row {
    pub kind: Kind,
    pub cell: String,
    pub states: String,
    pub shipped: String,
    pub reference: String,
    pub error: String,
    pub change: String,
    pub note: String,
    pub cost: f64,
}

/// Minimum vectors go to the designer's section.
pub fn rows(findings: &[Finding]) -> Vec<Row> {
    let mut groups: Vec<Vec<&Finding>> = Vec::new();
    for finding in findings.iter().filter(|finding| finding.kind != Kind::MinimumVector) {
        let known = groups.iter_mut().find(|group| {
            finding.kind.per_state()
                && group[0].kind == finding.kind
                && group[0].cell == finding.cell
                && group[0].cause == finding.cause
        });
        match known {
            Some(group) => group.push(finding),
            None => groups.push(vec![finding]),
        }
    }
    let mut rows: Vec<Row> = groups.iter().map(|group| row(group)).collect();
    rows.sort_by(|left, right| {
        right
            .cost
            .total_cmp(&left.cost)
            .then(left.kind.cmp(&right.kind))
            .then(left.cell.cmp(&right.cell))
            .then(left.states.cmp(&right.states))
    });
    rows
}

fn values(finding: &Finding) -> (String, String) {
    let reference = finding.proposed.or(finding.simulated);
    match (finding.shipped, reference) {
        (Some(shipped), Some(reference)) => power_pair(shipped, reference),
        (shipped, reference) => (optional_power(shipped), optional_power(reference)),
    }
}

fn row(group: &[&Finding]) -> Row {
    let first = group[0];
    let cost = group.iter().map(|finding| finding.cost).sum();
    if group.len() == 1 {
        let (shipped, reference) = values(first);
        let states = if first.state.is_empty() { String::new() } else { format!("`{}`", first.state) };
        return Row {
            kind: first.kind,
            cell: first.cell.clone(),
            states,
            shipped,
            reference,
            error: percent(first.error_pct),
            change: first.change.clone(),
            note: first.detail.clone(),
            cost,
        };
    }

    // several states of one cell
    let listed: Vec<String> = group
        .iter()
        .map(|finding| {
            let (shipped, reference) = values(finding);
            match (finding.shipped.is_some(), finding.simulated.is_some()) {
                (true, true) => format!("`{}` ({shipped} against {reference})", finding.state),
                (true, false) => format!("`{}` ({shipped})", finding.state),
                _ => format!("`{}` ({reference})", finding.state),
            }
        })
        .collect();
    let change = match first.kind {
        Kind::MissingState => "add one group per state, with the simulated value given".to_string(),
        Kind::OutOfBound => "replace each value by the simulated one given".to_string(),
        Kind::UnderFloor => "none from this run".to_string(),
        Kind::GroupNeverHolds => {
            let lines: Vec<String> = group
                .iter()
                .filter_map(|finding| finding.change.rsplit_once(" at line ").map(|(_, line)| line.to_string()))
                .collect();
            format!("delete the groups at lines {}", lines.join(", "))
        }
        _ => unique(group.iter().map(|finding| finding.change.clone())).join("; "),
    };
    let total_shipped: Option<f64> = group.iter().map(|finding| finding.shipped).sum();
    let total_simulated: Option<f64> = group.iter().map(|finding| finding.simulated).sum();
    let (shipped, reference) = match (total_shipped, total_simulated) {
        (Some(shipped), Some(simulated)) => {
            let (shipped, simulated) = power_pair(shipped, simulated);
            (format!("{shipped} in all"), format!("{simulated} in all"))
        }
        (shipped, simulated) => (
            shipped.map(|value| format!("{} in all", power(value))).unwrap_or_default(),
            simulated.map(|value| format!("{} in all", power(value))).unwrap_or_default(),
        ),
    };
    Row {
        kind: first.kind,
        cell: first.cell.clone(),
        states: format!(
            "{} {}: {}",
            group.len(),
            if first.kind == Kind::GroupNeverHolds { "groups" } else { "states" },
            listed.join(", ")
        ),
        shipped,
        reference,
        error: String::new(),
        change,
        note: if first.cause.is_empty() {
            unique(group.iter().map(|finding| finding.detail.clone())).join("; ")
        } else {
            format!("{}, so no state of the cell has these values", first.cause)
        },
        cost,
    }
}

fn unique(texts: impl Iterator<Item = String>) -> Vec<String> {
    let mut kept: Vec<String> = Vec::new();
    for text in texts {
        if !text.is_empty() && !kept.contains(&text) {
            kept.push(text);
        }
    }
    kept
}

fn cell_text(text: &str) -> String {
    text.replace('|', "\\|")
}

fn optional_power(value: Option<f64>) -> String {
    value.map(power).unwrap_or_default()
}

pub fn write_corner(
    report_dir: &Path,
    audit: &CornerAudit,
    comparisons: &[Comparison],
) -> Result<Vec<PathBuf>> {
    let folder = report_dir.join(&audit.kit).join(&audit.corner);
    let errors = audit.errors();
    let vectors: Vec<MinimumVector> = audit.cells.iter().filter_map(minimum_vector).collect();
    let title = format!("{} {}", audit.kit, audit.corner);

    let json = CornerJson {
        kit: &audit.kit,
        corner: &audit.corner,
        liberty: &audit.liberty,
        results: &audit.results,
        writes_library: audit.writes_library,
        unit: &audit.unit,
        counts: counts(&audit.findings),
        findings: &audit.findings,
        histogram: HistogramJson::of(&errors),
        minimum_vectors: vectors.clone(),
        temperature: comparisons,
    };
    let markdown = corner_markdown(audit, &errors, &vectors, comparisons);
    let files = [
        (folder.join("audit.md"), markdown),
        (
            folder.join("audit.json"),
            serde_json::to_string_pretty(&json)?,
        ),
        (
            folder.join("histogram.txt"),
            histogram::text(&title, &errors),
        ),
        (
            folder.join("histogram.svg"),
            histogram::svg(&title, &errors)
                .map_err(|error| anyhow!("{}: {error}", folder.join("histogram.svg").display()))?,
        ),
    ];
    let mut written = Vec::new();
    for (path, text) in files {
        write_atomic(&path, &text)?;
        written.push(path);
    }
    Ok(written)
}

fn corner_markdown(
    audit: &CornerAudit,
    errors: &Errors,
    vectors: &[MinimumVector],
    comparisons: &[Comparison],
) -> String {
    let states: usize = audit.cells.iter().map(|cell| cell.states.len()).sum();
    let mut out = String::new();
    let _ = writeln!(out, "# Audit of {} {}\n", audit.kit, audit.corner);
    let _ = writeln!(
        out,
        "We read the shipped library `{}` (leakage_power_unit {}) against acleak's results `{}`, {} cells and {states} states at {} °C and {} V.",
        audit.liberty.display(),
        audit.unit,
        audit.results.display(),
        audit.cells.len(),
        audit.temperature,
        audit.voltage
    );
    let mut bounds: Vec<String> = audit
        .cells
        .iter()
        .map(|cell| format!("{} % for {} cells", cell.bound_pct, cell.class.label()))
        .collect();
    bounds.sort();
    bounds.dedup();
    let _ = writeln!(
        out,
        "The error is (shipped minus simulated) divided by simulated, and the class bound is {}.",
        bounds.join(" and ")
    );
    if !audit.writes_library {
        let _ = writeln!(
            out,
            "\nNo library is written at this corner. It runs as an audit case that promises no library, because the shipped tables here miss the kit median whatever acleak measures."
        );
    }

    // shipped file faults
    let rows = rows(&audit.findings);
    let _ = writeln!(out, "\n## What is wrong in the shipped file\n");
    let _ = writeln!(
        out,
        "{} {} from {} findings, most costly first. The cost is what OpenSTA's `report_power` misstates for one instance of the cell with its states equally likely. The timer adds the value of every group whose `when` holds, and `cell_leakage_power` times the probability that no nonzero group holds, so a missing state costs the distance between `cell_leakage_power` and its simulated value, times its share of the states. A group that holds in no state still gets the share its `when` covers with each pin at one half. Several states of one cell with one cause make one row with their total, and a finding on the whole library is one row.\n",
        rows.len(),
        if rows.len() == 1 { "row" } else { "rows" },
        audit.findings.iter().filter(|finding| finding.kind != Kind::MinimumVector).count()
    );
    let _ = writeln!(
        out,
        "| # | Finding | Cell | States | Shipped | Simulated or proposed | Error | Change | Note | Cost |"
    );
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|");
    for (index, row) in rows.iter().enumerate() {
        let _ = writeln!(
            out,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            index + 1,
            row.kind.label(),
            row.cell,
            cell_text(&row.states),
            row.shipped,
            row.reference,
            row.error,
            cell_text(&row.change),
            cell_text(&row.note),
            power(row.cost)
        );
    }

    // count per kind
    let _ = writeln!(out, "\n## Findings by kind\n");
    let _ = writeln!(out, "| Finding | Count |\n|---|---|");
    for (kind, count) in counts(&audit.findings) {
        let _ = writeln!(out, "| {} | {count} |", kind.label());
    }

    // minimum-leakage vectors
    let _ = writeln!(out, "\n## Minimum-leakage vectors\n");
    let _ = writeln!(
        out,
        "For the designer who chooses a sleep vector: each cell's least simulated state with its power and its subthreshold, gate and junction parts, beside the all-zero state, largest saving first. States within the states bound of the least (5 % or 1 fA times the supply) are listed as tied. The least-subthreshold state is the conventional choice and is named where it differs, and the shipped minimum is the least state of the shipped table. A saving within the states bound is no saving.\n"
    );
    let _ = writeln!(out, "| Cell | Least state | Power | Subthreshold | Gate | Junction | Tied | All-zero | Saving | Least subthreshold part | Shipped minimum |");
    let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|");
    let mut ordered: Vec<&MinimumVector> = vectors.iter().collect();
    ordered.sort_by(|left, right| {
        let saving = |vector: &MinimumVector| if vector.lower_than_all_zero { vector.saving } else { 0.0 };
        saving(right).total_cmp(&saving(left)).then(left.cell.cmp(&right.cell))
    });
    for vector in ordered {
        let part = |pick: fn(&Parts) -> f64| vector.least_parts.as_ref().map(|parts| power(pick(parts))).unwrap_or_else(|| "no split".to_string());
        let tied: Vec<String> = vector
            .tied
            .iter()
            .map(|(when, watts)| format!("`{when}` {}", power(*watts)))
            .collect();
        let shipped = match &vector.shipped_least {
            Some(when) if vector.shipped_tied.is_empty() => format!("`{when}`"),
            Some(when) => format!("`{when}`, tied with {}", vector.shipped_tied.iter().map(|other| format!("`{other}`")).collect::<Vec<_>>().join(", ")),
            None => "none shipped".to_string(),
        };
        let _ = writeln!(
            out,
            "| {} | `{}` | {} | {} | {} | {} | {} | `{}` {} | {} | {} | {} |",
            vector.short,
            vector.least,
            power(vector.least_watts),
            part(|parts| parts.subthreshold),
            part(|parts| parts.gate),
            part(|parts| parts.junction),
            cell_text(&tied.join(", ")),
            vector.all_zero,
            power(vector.all_zero_watts),
            if vector.lower_than_all_zero { format!("{:.0} %", vector.saving * 100.0) } else { "none".to_string() },
            cell_text(&subthreshold_text(vector)),
            cell_text(&shipped)
        );
    }

    // error of shipped states
    let _ = writeln!(out, "\n## Error of the shipped states\n");
    let _ = writeln!(
        out,
        "The histogram is in `histogram.txt` and `histogram.svg` beside this file.\n"
    );
    let _ = writeln!(out, "| Bin (%) | States |\n|---|---|");
    for (index, count) in histogram::counts(&errors.errors_pct).iter().enumerate() {
        let _ = writeln!(out, "| {} | {count} |", histogram::bin_label(index));
    }
    let _ = writeln!(
        out,
        "\n{}",
        histogram::summary(errors).replace('\n', ".\n\n")
    );

    // growth with temperature
    for comparison in comparisons {
        let _ = writeln!(
            out,
            "\n## Growth with temperature from {}\n",
            comparison.cold_corner
        );
        let _ = writeln!(out, "{}\n", verdict(comparison));
        let _ = writeln!(
            out,
            "| Cell | State | Shipped cold | Shipped hot | Table growth | Simulated cold | Simulated hot | Model growth | n-well cold | n-well hot |"
        );
        let _ = writeln!(out, "|---|---|---|---|---|---|---|---|---|---|");
        for row in &comparison.rows {
            let amps = |value: Option<f64>| {
                value
                    .map(|value| power(value).replace('W', "A"))
                    .unwrap_or_default()
            };
            let _ = writeln!(
                out,
                "| {} | {} | {} | {} | {:.3} | {} | {} | {:.3} | {} | {} |",
                row.cell,
                row.state,
                power(row.shipped_cold),
                power(row.shipped_hot),
                row.table_growth,
                power(row.simulated_cold),
                power(row.simulated_hot),
                row.model_growth,
                amps(row.nwell_cold),
                amps(row.nwell_hot)
            );
        }
    }
    out
}

/// over its written corners
pub fn write_kit(report_dir: &Path, kit: &Kit, audits: &[CornerAudit]) -> Result<Vec<PathBuf>> {
    let written: Vec<&CornerAudit> = audits.iter().filter(|audit| audit.writes_library).collect();
    let mut errors = Errors::default();
    for audit in &written {
        errors.extend(&audit.errors());
    }
    let corners: Vec<&str> = written.iter().map(|audit| audit.corner.as_str()).collect();
    let title = format!(
        "{} over {}",
        kit.name,
        if corners.is_empty() {
            "no written corner".to_string()
        } else {
            corners.join(", ")
        }
    );
    let folder = report_dir.join(&kit.name);
    let svg = histogram::svg(&title, &errors)
        .map_err(|error| anyhow!("{}: {error}", folder.join("histogram.svg").display()))?;
    let files = [
        (
            folder.join("histogram.txt"),
            histogram::text(&title, &errors),
        ),
        (folder.join("histogram.svg"), svg),
    ];
    let mut paths = Vec::new();
    for (path, text) in files {
        write_atomic(&path, &text)?;
        paths.push(path);
    }
    Ok(paths)
}

/// the drive suffix goes (`nand3_1` is nand3)
pub fn function_of(short: &str) -> &str {
    match short.rsplit_once('_') {
        Some((function, drive))
            if !drive.is_empty() && drive.chars().all(|c| c.is_ascii_digit()) =>
        {
            function
        }
        _ => short,
    }
}

/// cells, errors and findings
type FunctionTable = BTreeMap<String, (Vec<String>, Errors, usize)>;

const FIRST_FUNCTIONS: [&str; 5] = ["nand3", "a221oi", "inv", "nand2", "nor2"];

pub fn write_summary(
    report_dir: &Path,
    kits: &[(Kit, Vec<CornerAudit>)],
    warnings: &[String],
) -> Result<Vec<PathBuf>> {
    let mut out = String::from("# Audit of the shipped Liberty\n\n");
    let _ = writeln!(
        out,
        "Each kit's medians are taken over its written corners, and a corner with no library is shown on its own. Each corner's findings are in `KIT/CORNER/audit.md`.\n"
    );
    if !warnings.is_empty() {
        let _ = writeln!(out, "## Corners left out\n");
        for warning in warnings {
            let _ = writeln!(out, "- warning: {}", cell_text(warning));
        }
        let _ = writeln!(out);
    }

    // findings by kind
    let columns: Vec<(&Kit, &CornerAudit)> = kits
        .iter()
        .flat_map(|(kit, audits)| audits.iter().map(move |audit| (kit, audit)))
        .collect();
    let _ = writeln!(out, "## Findings by kind\n");
    let header: Vec<String> = columns
        .iter()
        .map(|(kit, audit)| format!("{} {}", kit.name, audit.corner))
        .collect();
    let _ = writeln!(out, "| Finding | {} |", header.join(" | "));
    let _ = writeln!(out, "|---|{}", "---|".repeat(columns.len()));
    let corner_counts: Vec<BTreeMap<Kind, usize>> = columns
        .iter()
        .map(|(_, audit)| counts(&audit.findings))
        .collect();
    for kind in Kind::ALL {
        let cells: Vec<String> = corner_counts
            .iter()
            .map(|counts| counts[&kind].to_string())
            .collect();
        let _ = writeln!(out, "| {} | {} |", kind.label(), cells.join(" | "));
    }

    // median errors
    let _ = writeln!(out, "\n## Median error\n");
    let _ = writeln!(out, "| Kit | Corners | Cells | States | Median error magnitude | States under the floor left out |\n|---|---|---|---|---|---|");
    for (kit, audits) in kits {
        for audit in audits {
            let errors = audit.errors();
            let library = if audit.writes_library {
                ""
            } else {
                " (no library)"
            };
            let _ = writeln!(
                out,
                "| {} | {}{library} | {} | {} | {} | {} |",
                kit.name,
                audit.corner,
                errors.cells.len(),
                errors.errors_pct.len(),
                median_text(&errors),
                errors.zero_states.len()
            );
        }
        let mut errors = Errors::default();
        let written: Vec<&str> = audits
            .iter()
            .filter(|audit| audit.writes_library)
            .map(|audit| audit.corner.as_str())
            .collect();
        for audit in audits.iter().filter(|audit| audit.writes_library) {
            errors.extend(&audit.errors());
        }
        let _ = writeln!(
            out,
            "| {} | every written corner ({}) | {} | {} | {} | {} |",
            kit.name,
            written.len(),
            errors.cells.len(),
            errors.errors_pct.len(),
            median_text(&errors),
            errors.zero_states.len()
        );
    }

    // both kits per function
    let _ = writeln!(out, "\n## Kits side by side\n");
    let _ = writeln!(out, "Each kit's cells of one function over its written corners: the states scored, the median error magnitude and the findings.\n");
    let mut functions: Vec<String> = Vec::new();
    let mut per_kit: Vec<FunctionTable> = Vec::new();
    for (_, audits) in kits {
        let mut table: FunctionTable = BTreeMap::new();
        for audit in audits.iter().filter(|audit| audit.writes_library) {
            for cell in &audit.cells {
                let function = function_of(&cell.short).to_string();
                let entry = table
                    .entry(function.clone())
                    .or_insert_with(|| (Vec::new(), Errors::default(), 0));
                if !entry.0.contains(&cell.short) {
                    entry.0.push(cell.short.clone());
                }
                for state in &cell.states {
                    if state.shipped.is_none() {
                        continue;
                    }
                    match cell.error_pct(state) {
                        Some(error) => entry.1.errors_pct.push(error),
                        None => entry.1.zero_states.push(state.when.clone()),
                    }
                }
                entry.2 += audit
                    .findings
                    .iter()
                    .filter(|finding| finding.cell == cell.cell)
                    .count();
                if !functions.contains(&function) {
                    functions.push(function);
                }
            }
        }
        per_kit.push(table);
    }
    functions.sort_by_key(|function| {
        (
            FIRST_FUNCTIONS
                .iter()
                .position(|first| first == function)
                .unwrap_or(FIRST_FUNCTIONS.len()),
            function.clone(),
        )
    });
    let names: Vec<String> = kits
        .iter()
        .map(|(kit, _)| {
            format!(
                "{0} cells | {0} states | {0} median | {0} findings",
                kit.name
            )
        })
        .collect();
    let _ = writeln!(out, "| Function | {} |", names.join(" | "));
    let _ = writeln!(out, "|---|{}", "---|".repeat(4 * kits.len()));
    for function in &functions {
        let mut row = vec![function.clone()];
        for table in &per_kit {
            match table.get(function) {
                Some((cells, errors, findings)) => {
                    row.push(cells.join(", "));
                    row.push(errors.errors_pct.len().to_string());
                    row.push(median_text(errors));
                    row.push(findings.to_string());
                }
                None => row.extend([
                    "none".to_string(),
                    String::new(),
                    String::new(),
                    String::new(),
                ]),
            }
        }
        let _ = writeln!(out, "| {} |", row.join(" | "));
    }

    let path = report_dir.join("audit.md");
    write_atomic(&path, &out)?;
    Ok(vec![path])
}

fn median_text(errors: &Errors) -> String {
    errors
        .median()
        .map(|median| format!("{median:.1} %"))
        .unwrap_or_default()
}

#[cfg(test)]
mod tests {
    use super::function_of;

    #[test]
    fn drive_suffix_goes() {
        assert_eq!(function_of("nand3_1"), "nand3");
        assert_eq!(function_of("clkinv_16"), "clkinv");
        assert_eq!(function_of("a2111oi_0"), "a2111oi");
        assert_eq!(function_of("conb"), "conb");
    }
}
