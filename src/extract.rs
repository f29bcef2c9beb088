use crate::kit::Kit;
use anyhow::{Context, Result, bail};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Runs tcl/extract.tcl in Magic on one kit layout and returns the netlist.
pub fn extract(kit: &Kit, root: &Path, cell: &str, mode: &str, out_dir: &Path) -> Result<PathBuf> {
    if mode != "rc" && mode != "c" {
        bail!("extraction mode must be rc or c, not {mode}");
    }
    let layout = kit.layout(cell);
    if !layout.is_file() {
        bail!("cell {cell} has no kit layout {}", layout.display());
    }
    std::fs::create_dir_all(out_dir)?;
    let out_dir = &std::fs::canonicalize(out_dir)?;
    let out = out_dir.join(format!("{cell}.spice"));
    let _ = std::fs::remove_file(&out);
    let script = std::fs::canonicalize(root.join("tcl/extract.tcl")).context("tcl/extract.tcl is missing")?;
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(kit.magicrc())
        .arg(&script)
        .env("CELL", cell)
        .env("MODE", mode)
        .env("OUT", &out)
        .current_dir(out_dir)
        .output()
        .context("cannot start magic")?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(out_dir.join(format!("{cell}.{mode}.log")), &log)?;
    let failed: Vec<&str> = log
        .lines()
        .filter(|l| l.contains("extract.tcl:") || l.starts_with("Error"))
        .collect();
    if !failed.is_empty() || !output.status.success() || !out.is_file() {
        bail!(
            "extraction of {cell} ({mode}) failed: {}",
            failed.first().copied().unwrap_or("Magic wrote no netlist")
        );
    }
    let text = std::fs::read_to_string(&out)?;
    std::fs::write(&out, canonical(&text))?;
    Ok(out)
}

/// Magic writes parasitic elements in an order that changes from run to run.
/// They are sorted and renumbered so that the netlist, and with it every
/// cache key, is the same for the same layout.
pub fn canonical(text: &str) -> String {
    let mut out = Vec::new();
    let mut pending: Vec<(char, String)> = Vec::new();
    let flush = |pending: &mut Vec<(char, String)>, out: &mut Vec<String>| {
        pending.sort();
        let mut counts = std::collections::HashMap::new();
        for (kind, body) in pending.drain(..) {
            let n = counts.entry(kind).or_insert(0);
            out.push(format!("{kind}{n} {body}"));
            *n += 1;
        }
    };
    for line in text.lines() {
        let kind = line.chars().next().unwrap_or(' ');
        if (kind == 'C' || kind == 'R') && line.contains(' ') {
            let body = line.split_once(' ').unwrap().1.to_string();
            pending.push((kind, body));
        } else {
            flush(&mut pending, &mut out);
            out.push(line.to_string());
        }
    }
    flush(&mut pending, &mut out);
    out.join("\n") + "\n"
}

#[cfg(test)]
mod tests {
    #[test]
    fn parasitics_in_any_order_give_one_text() {
        let a = ".subckt x A Y\nX0 Y A VGND VNB n w=1\nC0 A Y 1f\nC1 A VGND 2f\nR0 A A.t0 5\n.ends\n";
        let b = ".subckt x A Y\nX0 Y A VGND VNB n w=1\nC0 A VGND 2f\nR0 A A.t0 5\nC1 A Y 1f\n.ends\n";
        assert_eq!(super::canonical(a), super::canonical(b));
        assert!(super::canonical(a).contains("C0 A VGND 2f\nC1 A Y 1f"));
    }
}
