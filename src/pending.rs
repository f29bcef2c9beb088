use anyhow::{Context, Result, bail};
use std::path::Path;

/// A row of signoff/pending: the key and its reason.
#[derive(Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
}

pub fn parse(text: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let mut parts = trimmed.splitn(2, char::is_whitespace);
        let key = parts.next().unwrap_or_default().to_string();
        let reason = parts.next().unwrap_or_default().trim().to_string();
        if reason.is_empty() {
            bail!("pending list line {}: row {key:?} has no reason", n + 1);
        }
        rows.push(Row { key, reason });
    }
    Ok(rows)
}

/// An accuracy figure never stands on the list: the kit median, the arcs'
/// delays and slews, unseen points, timed paths and the path error.
pub fn is_accuracy(key: &str) -> bool {
    let parts: Vec<&str> = key.split(':').collect();
    let check = parts.get(1).copied().unwrap_or_default();
    let item = parts.get(2..).map(|p| p.join(":")).unwrap_or_default();
    let arcs_timing = check == "arcs" && (item.is_empty() || item.contains("/delay/") || item.contains("/slew/") || item == "*");
    check == "reference"
        || arcs_timing
        || ["kit_median", "unseen", "timed_path", "path_error"].iter().any(|w| key.contains(w))
}

pub fn check(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("pending list {} is missing", path.display()))?;
    let rows = parse(&text)?;
    let accuracy: Vec<&str> = rows.iter().filter(|r| is_accuracy(&r.key)).map(|r| r.key.as_str()).collect();
    if !accuracy.is_empty() {
        bail!("accuracy figures may not stand on the pending list: {}", accuracy.join(", "));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_and_comments() {
        let rows = parse("# cells\njdw:cell:x  not built yet\n\n").unwrap();
        assert_eq!(rows, vec![Row { key: "jdw:cell:x".into(), reason: "not built yet".into() }]);
    }

    #[test]
    fn row_without_reason_fails() {
        assert!(parse("jdw:cell:x\n").is_err());
    }

    #[test]
    fn accuracy_keys() {
        assert!(is_accuracy("ci:reference"));
        assert!(is_accuracy("ci:reference:tt_025C_1v80/extracted"));
        assert!(is_accuracy("ci:arcs"));
        assert!(is_accuracy("ci:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/delay/A-Y/rise"));
        assert!(is_accuracy("ci:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/slew/A-Y/fall/between"));
        assert!(is_accuracy("jdw:path_error:tt_025C_0v90"));
        assert!(!is_accuracy("ci:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/capacitance/A"));
        assert!(!is_accuracy("jdw:cell:sky130_fd_sc_hd__fa_2"));
        assert!(!is_accuracy("ci:liberty:sky130_fd_sc_hd__fa_2/tt_025C_1v80/present"));
    }

    #[test]
    fn missing_list_fails() {
        assert!(check(Path::new("no/such/pending")).is_err());
    }
}
