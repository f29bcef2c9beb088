use anyhow::{Result, bail};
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
        if !is_key(&key) {
            bail!("pending list line {}: {key:?} is not a key of the form NAME:CHECK[:ITEM]", n + 1);
        }
        let reason = parts.next().unwrap_or_default().trim().to_string();
        if reason.is_empty() {
            bail!("pending list line {}: row {key:?} has no reason", n + 1);
        }
        rows.push(Row { key, reason });
    }
    Ok(rows)
}

/// NAME:CHECK or NAME:CHECK:ITEM, as signoff reads them: NAME of letters,
/// digits and `_ - . *`, CHECK of lower-case letters, digits and `_`, and
/// an ITEM of any printing characters.
pub fn is_key(key: &str) -> bool {
    let mut parts = key.splitn(3, ':');
    let name = parts.next().unwrap_or_default();
    let check = parts.next().unwrap_or_default();
    let item = parts.next();
    let name_ok = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || "_-.*".contains(c));
    let check_ok = !check.is_empty() && check.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    let item_ok = item.is_none_or(|i| !i.is_empty() && i.chars().all(|c| c.is_ascii_graphic()));
    name_ok && check_ok && item_ok
}

/// An accuracy figure never stands on the list: the kit median, the arcs'
/// delays and slews, unseen points, timed paths and the path error. signoff
/// reads `*` across the slashes of an arcs item (CELL/CORNER/KIND/...), so
/// a wildcard in the first three parts, or an item cut short of its kind,
/// may cover delays and slews.
pub fn is_accuracy(key: &str) -> bool {
    let parts: Vec<&str> = key.split(':').collect();
    let check = parts.get(1).copied().unwrap_or_default();
    let item = parts.get(2..).map(|p| p.join(":")).unwrap_or_default();
    let head: Vec<&str> = item.splitn(4, '/').take(3).collect();
    let arcs_timing = check == "arcs"
        && (head.len() < 3 || head.iter().any(|p| p.contains('*')) || head[2] == "delay" || head[2] == "slew");
    check == "reference"
        || arcs_timing
        || ["kit_median", "unseen", "timed_path", "path_error"].iter().any(|w| key.contains(w))
}

/// signoff's arcs items that cannot stand for what our tables mean, each
/// with the check of ours that gates the figure in its place. signoff hangs
/// a table's load index alone beside the output pin, while OpenSTA sums a
/// net with a three-state driver's own pin in it, and so do our Z tables.
pub const STANDS_IN: &[(&str, &str)] = &[
    ("ci:arcs:sky130_fd_sc_hd__ebufn_2/*/A-Z/*", "tests/z_net.rs"),
    ("ci:arcs:sky130_fd_sc_hd__ebufn_2/*/TE_B-Z~neg/*", "tests/z_net.rs"),
    ("ci:arcs:sky130_fd_sc_hd__ebufn_2/*/energy/Z", "tests/z_net.rs"),
];

/// A 'tool:' row on one of the STANDS_IN keys
pub fn is_tool_row(row: &Row) -> bool {
    row.reason.starts_with("tool:") && STANDS_IN.iter().any(|(key, _)| *key == row.key)
}

pub fn check(path: &Path) -> Result<Vec<Row>> {
    let text = read(path)?;
    let rows = parse(&text)?;
    let accuracy: Vec<&str> = rows.iter().filter(|r| is_accuracy(&r.key) && !is_tool_row(r)).map(|r| r.key.as_str()).collect();
    if !accuracy.is_empty() {
        bail!("accuracy figures may not stand on the pending list: {}", accuracy.join(", "));
    }
    Ok(rows)
}

/// The list's text, or what the path is instead
fn read(path: &Path) -> Result<String> {
    let shown = path.display();
    let bytes = match std::fs::read(path) {
        Ok(bytes) => bytes,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => bail!("pending list {shown} is missing"),
        Err(_) if path.is_dir() => bail!("pending list {shown} is a folder, not a file"),
        Err(e) => bail!("pending list {shown} cannot be read: {e}"),
    };
    String::from_utf8(bytes).map_err(|e| anyhow::anyhow!("pending list {shown} is not text: byte {} is not UTF-8", e.utf8_error().valid_up_to()))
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
        assert!(!is_accuracy("ci:arcs:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/energy/*"));
        assert!(!is_accuracy("jdw:cell:sky130_fd_sc_hd__fa_2"));
        assert!(!is_accuracy("ci:liberty:sky130_fd_sc_hd__fa_2/tt_025C_1v80/present"));
    }

    #[test]
    fn wildcards_that_may_cover_delays_are_accuracy_keys() {
        for key in [
            "ci:arcs:*",
            "ci:arcs:sky130_fd_sc_hd__ebufn_2/*",
            "ci:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80",
            "ci:arcs:sky130_fd_sc_hd__ebufn_2/*/energy/Z",
            "ci:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/*/A-Z/rise",
            "ci:arcs:sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/d*",
            "ci:arcs:*/tt_025C_1v80/energy/Z",
        ] {
            assert!(is_accuracy(key), "{key}");
        }
    }

    #[test]
    fn tool_rows_stand_only_where_a_check_of_ours_stands_in() {
        let row = |key: &str, reason: &str| Row { key: key.into(), reason: reason.into() };
        let tool = "tool: signoff hangs the index alone beside the pin";
        for (key, check) in STANDS_IN {
            assert!(is_accuracy(key), "{key}");
            assert!(is_tool_row(&row(key, tool)), "{key}");
            assert!(!is_tool_row(&row(key, "signoff hangs the index alone")), "{key}");
            assert!(!is_tool_row(&row(key, " tool: leading space")), "{key}");
            assert!(Path::new(env!("CARGO_MANIFEST_DIR")).join(check).is_file(), "{check}");
        }
        for key in [
            "ci:arcs",
            "ci:arcs:*",
            "ci:arcs:sky130_fd_sc_hd__ebufn_2/*",
            "ci:arcs:sky130_fd_sc_hd__ebufn_2/*/A-Z/rise",
            "ci:arcs:sky130_fd_sc_hd__nand2_1/*/A-Y/*",
            "ci:reference",
            "jdw:timed_path:ebufn_2",
        ] {
            assert!(!is_tool_row(&row(key, tool)), "{key}");
        }
    }

    #[test]
    fn accuracy_row_fails_the_list_unless_a_check_of_ours_stands_in() {
        let list = std::env::temp_dir().join(format!("jdw-test-{}-pending-tool", std::process::id()));
        let write = |text: &str| std::fs::write(&list, text).unwrap();
        write("ci:arcs:sky130_fd_sc_hd__ebufn_2/*/A-Z/*  tool: signoff hangs the index alone beside the pin\n");
        assert_eq!(check(&list).unwrap().len(), 1);
        write("ci:arcs:sky130_fd_sc_hd__ebufn_2/*/A-Z/*  slower than ngspice\n");
        let untold = format!("{:#}", check(&list).unwrap_err());
        write("ci:arcs:sky130_fd_sc_hd__ebufn_2/*  tool: signoff hangs the index alone beside the pin\n");
        let blanket = format!("{:#}", check(&list).unwrap_err());
        write("ci:reference  tool: the kit's tables are another netlist\n");
        let median = format!("{:#}", check(&list).unwrap_err());
        let _ = std::fs::remove_file(&list);
        assert!(untold.contains("ci:arcs:sky130_fd_sc_hd__ebufn_2/*/A-Z/*"), "{untold}");
        assert!(blanket.contains("ci:arcs:sky130_fd_sc_hd__ebufn_2/*"), "{blanket}");
        assert!(median.contains("ci:reference"), "{median}");
    }

    #[test]
    fn liberty_file_given_as_the_list_fails_with_its_line() {
        let lib = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/worst/holds.lib");
        let e = format!("{:#}", check(&lib).unwrap_err());
        assert!(e.contains("line 1:") && e.contains("NAME:CHECK[:ITEM]"), "{e}");
    }

    #[test]
    fn keys_just_outside_the_form_fail() {
        for bad in ["jdw", "jdw:", ":cell", "jdw::x", "jdw:cell:", "jdw:Cell", "library", "{"] {
            let text = format!("# first\n{bad}  some reason\n");
            let e = format!("{:#}", parse(&text).unwrap_err());
            assert!(e.contains("line 2:"), "{bad}: {e}");
        }
        assert_eq!(parse("ci:arcs:sky130_fd_sc_hd__nand2_1/*  reason\n").unwrap().len(), 1);
        assert_eq!(parse("ci-base:logic  reason\n").unwrap().len(), 1);
    }

    #[test]
    fn missing_list_fails() {
        let e = format!("{:#}", check(Path::new("no/such/pending")).unwrap_err());
        assert!(e.contains("no/such/pending is missing"), "{e}");
    }

    #[test]
    fn folder_given_as_the_list_is_named_a_folder() {
        let e = format!("{:#}", check(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests").as_path()).unwrap_err());
        assert!(e.contains("is a folder, not a file") && !e.contains("missing"), "{e}");
    }

    #[test]
    fn binary_file_given_as_the_list_is_named_not_text() {
        let binary = std::env::temp_dir().join(format!("jdw-test-{}-pending.bin", std::process::id()));
        std::fs::write(&binary, [0x7f, b'E', b'L', b'F', 0xff, 0x00]).unwrap();
        let e = format!("{:#}", check(&binary).unwrap_err());
        let _ = std::fs::remove_file(&binary);
        assert!(e.contains("is not text: byte 4") && !e.contains("missing"), "{e}");
    }
}
