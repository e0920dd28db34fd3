use std::path::Path;

/// `signoff/pending` row
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// A miss of these leaves the part out and never waits on the list.
const ACCURACY_CHECKS: [&str; 3] = ["arcs", "reference", "spec"];
/// `states.worst_ratio`, `decoder.worst_error_pct`
const ACCURACY_SPECS: [&str; 2] = ["states", "decoder"];

pub fn parse(text: &str, file: &Path) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let (key, reason) = line.split_once(char::is_whitespace).unwrap_or((line, ""));
        let reason = reason.trim();
        if reason.is_empty() {
            return Err(format!("{}:{}: row `{key}` gives no reason", file.display(), index + 1));
        }
        if key.split(':').any(str::is_empty) {
            return Err(format!("{}:{}: garbled key `{key}`", file.display(), index + 1));
        }
        rows.push(Row { line: index + 1, key: key.to_string(), reason: reason.to_string() });
    }
    Ok(rows)
}

pub fn accuracy_gate(row: &Row) -> Option<String> {
    let parts: Vec<&str> = row.key.split(':').collect();
    if parts[0] == "acleak" || parts.len() < 2 {
        return None;
    }
    let check = parts[1];
    if !ACCURACY_CHECKS.contains(&check) {
        return None;
    }
    let item = parts.get(2).copied().unwrap_or("*");
    if check == "spec" && !item.contains('*') && !ACCURACY_SPECS.iter().any(|bench| item.starts_with(bench)) {
        return None;
    }
    Some(format!("line {}: `{}` holds the accuracy check {check} open; a miss must leave the part out instead", row.line, row.key))
}

pub fn check_file(file: &Path) -> Result<Vec<Row>, String> {
    let text = std::fs::read_to_string(file).map_err(|e| format!("{}: {e}", file.display()))?;
    let rows = parse(&text, file)?;
    let faults: Vec<String> = rows.iter().filter_map(accuracy_gate).collect();
    if !faults.is_empty() {
        return Err(format!("{}: {}", file.display(), faults.join("; ")));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rows(text: &str) -> Vec<Row> {
        parse(text, Path::new("pending")).unwrap()
    }

    #[test]
    fn project_rows_pass() {
        let list = rows("# open\nacleak:cell:ebufn_2  not built yet\nsky130hd:faults  not built yet\n");
        assert_eq!(list.len(), 2);
        assert!(list.iter().all(|r| accuracy_gate(r).is_none()));
    }

    #[test]
    fn accuracy_rows_fail() {
        for key in ["sg13g2:arcs", "sky130hd:reference:tt", "sg13g2:spec", "sg13g2:spec:states.worst_ratio", "sky130hd:spec:decoder_worst_error_pct", "x:spec:*"] {
            let list = rows(&format!("{key}  measured 1.2\n"));
            assert!(accuracy_gate(&list[0]).is_some(), "{key}");
        }
        let other = rows("sg13g2:spec:energy.total  not built yet\n");
        assert!(accuracy_gate(&other[0]).is_none());
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("acleak:cell:x\n", Path::new("p")).is_err());
        assert!(parse("acleak::x  reason\n", Path::new("p")).is_err());
        assert!(check_file(Path::new("no/such/pending")).is_err());
    }
}

pub fn main(file: &Path) -> std::process::ExitCode {
    match check_file(file) {
        Ok(rows) => {
            println!("{}: {} rows, none holds an accuracy check open", file.display(), rows.len());
            std::process::ExitCode::SUCCESS
        }
        Err(err) => {
            eprintln!("acleak pending: {err}");
            std::process::ExitCode::FAILURE
        }
    }
}
