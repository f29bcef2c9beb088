use crate::kit::Kit;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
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

    let lumped = out_dir.join(format!("lumped/{cell}.spice"));
    let _ = std::fs::remove_file(&lumped);
    let text = if mode == "c" {
        magic(kit, &script, cell, "c", out_dir)?
    } else {
        // Magic 8.3's extresist turns each net's coupling capacitance into
        // capacitance to substrate on its resistor nodes, and ext2spice still
        // writes the coupling capacitors, so a port net carries its coupling
        // twice. A net it replaces whole loses its coupling capacitors and its
        // own capacitance to substrate. We take every capacitor once, from the
        // c extraction of the same layout, and keep rc's devices and resistors.
        let lumped = magic(kit, &script, cell, "c", &out_dir.join("lumped"))?;
        let raw = magic(kit, &script, cell, "rc", out_dir)?;
        let mended = mend_rc(&raw, &lumped).with_context(|| format!("rc extraction of {cell}"))?;
        let bulk = bulk_nets(&mended)?;
        short_nets(&mended, &bulk).with_context(|| format!("rc extraction of {cell}"))?
    };
    std::fs::write(&out, canonical(&text)).with_context(|| format!("cannot write {}", out.display()))?;
    Ok(out)
}

/// One Magic run of tcl/extract.tcl, writing dir/CELL.spice and its log.
fn magic(kit: &Kit, script: &Path, cell: &str, mode: &str, dir: &Path) -> Result<String> {
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    let out = dir.join(format!("{cell}.spice"));
    let _ = std::fs::remove_file(&out);
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(kit.magicrc())
        .arg(script)
        .env("CELL", cell)
        .env("MODE", mode)
        .env("OUT", &out)
        .current_dir(dir)
        .output()
        .context("cannot start magic")?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join(format!("{cell}.{mode}.log")), &log)?;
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
    std::fs::read_to_string(&out).with_context(|| format!("cannot read {}", out.display()))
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

/// A SPICE number with an optional scale suffix, as Magic writes them.
pub fn spice_value(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let (digits, scale) = if let Some(d) = lower.strip_suffix("meg") {
        (d, 1e6)
    } else {
        match lower.chars().last() {
            Some('f') => (&lower[..lower.len() - 1], 1e-15),
            Some('a') => (&lower[..lower.len() - 1], 1e-18),
            Some('p') => (&lower[..lower.len() - 1], 1e-12),
            Some('n') => (&lower[..lower.len() - 1], 1e-9),
            Some('u') => (&lower[..lower.len() - 1], 1e-6),
            Some('m') => (&lower[..lower.len() - 1], 1e-3),
            Some('k') => (&lower[..lower.len() - 1], 1e3),
            _ => (lower.as_str(), 1.0),
        }
    };
    match digits.parse::<f64>() {
        Ok(x) if x.is_finite() => Ok(x * scale),
        _ => bail!("{word:?} is not a number"),
    }
}

/// The net a node belongs to: `A.t0` and `a_27_47#` are nodes of `A` and
/// `a_27_47`.
pub fn net_of(node: &str) -> &str {
    resistor_node_net(node).unwrap_or(node.trim_end_matches('#'))
}

/// The net of a node that extresist made (`NET.tN` or `NET.nN`).
fn resistor_node_net(node: &str) -> Option<&str> {
    let (net, tail) = node.rsplit_once('.')?;
    let digits = tail.strip_prefix('t').or_else(|| tail.strip_prefix('n'))?;
    (!digits.is_empty() && digits.chars().all(|c| c.is_ascii_digit())).then_some(net)
}

struct Element<'a> {
    nodes: Vec<&'a str>,
    value: f64,
}

/// Capacitors (C) or resistors (R) of a flat netlist.
fn elements(text: &str, kind: char) -> Result<Vec<Element<'_>>> {
    let mut out = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.starts_with('+') {
            bail!("line {}: continuation lines are not read", number + 1);
        }
        if !line.starts_with(kind) {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 4 {
            bail!("line {}: {kind} element without two nodes and a value: {line}", number + 1);
        }
        let value = spice_value(words[3]).with_context(|| format!("line {}: {line}", number + 1))?;
        out.push(Element { nodes: vec![words[1], words[2]], value });
    }
    Ok(out)
}

/// Every node named in a netlist: ports, device terminals and parasitics.
fn nodes(text: &str) -> BTreeSet<&str> {
    let mut out = BTreeSet::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.chars().next().unwrap_or(' ')) {
            Some('.') if words[0].eq_ignore_ascii_case(".subckt") => out.extend(words.iter().skip(2)),
            Some('X') => out.extend(words.iter().skip(1).take(4)),
            Some('C' | 'R') => out.extend(words.iter().skip(1).take(2)),
            _ => {}
        }
    }
    out
}

/// Total capacitance of each net, in F. A capacitor between two nodes of
/// one net counts once.
pub fn net_capacitance(text: &str) -> Result<BTreeMap<String, f64>> {
    let mut out: BTreeMap<String, f64> = BTreeMap::new();
    for c in elements(text, 'C')? {
        let (a, b) = (net_of(c.nodes[0]), net_of(c.nodes[1]));
        *out.entry(a.to_string()).or_default() += c.value;
        if b != a {
            *out.entry(b.to_string()).or_default() += c.value;
        }
    }
    Ok(out)
}

/// The rc netlist with its capacitors replaced by those of the lumped (c)
/// extraction of the same layout. A net that kept its name in rc takes its
/// capacitors on that node, as ext2spice places them. A net that extresist
/// replaced whole spreads each capacitor over its resistor nodes in
/// proportion to the capacitance that extresist gave those nodes.
pub fn mend_rc(rc: &str, lumped: &str) -> Result<String> {
    let rc_nodes = nodes(rc);
    let mut split_nets: BTreeMap<&str, Vec<(&str, f64)>> = BTreeMap::new();
    for node in &rc_nodes {
        if let Some(net) = resistor_node_net(node)
            && !rc_nodes.contains(net)
        {
            split_nets.entry(net).or_default().push((node, 0.0));
        }
    }

    // Weights: each split node's capacitance to one common node, the substrate
    let mut substrate: Option<&str> = None;
    for c in elements(rc, 'C')? {
        let split: Vec<usize> = (0..2).filter(|&i| split_nets.contains_key(net_of(c.nodes[i])) && resistor_node_net(c.nodes[i]).is_some()).collect();
        match split.as_slice() {
            [] => continue,
            [i] => {
                let other = c.nodes[1 - i];
                if *substrate.get_or_insert(other) != other {
                    bail!("resistor node {} has capacitance to {other}, not to the substrate {}", c.nodes[*i], substrate.unwrap());
                }
                let net = net_of(c.nodes[*i]);
                let entry = split_nets.get_mut(net).unwrap().iter_mut().find(|(n, _)| *n == c.nodes[*i]).unwrap();
                entry.1 += c.value;
            }
            _ => bail!("capacitor between resistor nodes {} and {}", c.nodes[0], c.nodes[1]),
        }
    }

    let place = |name: &str| -> Result<Vec<(String, f64)>> {
        if rc_nodes.contains(name) {
            return Ok(vec![(name.to_string(), 1.0)]);
        }
        let Some(parts) = split_nets.get(name.trim_end_matches('#')) else {
            bail!("net {name} of the c extraction has no node in the rc extraction");
        };
        let total: f64 = parts.iter().map(|(_, w)| w).sum();
        if !(total > 0.0) {
            bail!("net {name} has no capacitance on any of its resistor nodes");
        }
        Ok(parts.iter().filter(|(_, w)| *w > 0.0).map(|(n, w)| (n.to_string(), w / total)).collect())
    };

    let mut placed = Vec::new();
    for c in elements(lumped, 'C')? {
        if c.value == 0.0 {
            continue;
        }
        let (a, b) = (place(c.nodes[0])?, place(c.nodes[1])?);
        for (i, j, share) in transport(&a, &b) {
            placed.push(format!("C {} {} {:.6e}", a[i].0, b[j].0, share * c.value));
        }
    }

    let mut out = Vec::new();
    for line in rc.lines() {
        if line.starts_with('C') {
            continue;
        }
        if line.to_ascii_lowercase().starts_with(".ends") {
            out.append(&mut placed);
        }
        out.push(line.to_string());
    }
    if !placed.is_empty() {
        bail!("rc netlist has no .ends");
    }
    Ok(out.join("\n") + "\n")
}

/// Splits one capacitor between two weighted node lists so that each node
/// keeps its share on both sides, in at most N + M - 1 pieces (north-west
/// corner rule). Returns (node of a, node of b, share of the whole).
fn transport(a: &[(String, f64)], b: &[(String, f64)]) -> Vec<(usize, usize, f64)> {
    let mut out = Vec::new();
    let (mut i, mut j) = (0, 0);
    let (mut left_a, mut left_b) = (a[0].1, b[0].1);
    loop {
        let share = left_a.min(left_b);
        out.push((i, j, share));
        left_a -= share;
        left_b -= share;
        let a_done = left_a <= 1e-12 * a[i].1;
        let b_done = left_b <= 1e-12 * b[j].1;
        if a_done {
            i += 1;
        }
        if b_done {
            j += 1;
        }
        if i == a.len() || j == b.len() {
            return out;
        }
        if a_done {
            left_a = a[i].1;
        }
        if b_done {
            left_b = b[j].1;
        }
    }
}

/// Nets on the bulk terminal of any transistor.
pub fn bulk_nets(text: &str) -> Result<Vec<String>> {
    let mut out = BTreeSet::new();
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() < 6 {
            bail!("device line without four terminals and a model: {line}");
        }
        if words[5].contains("fet") {
            out.insert(net_of(words[4]).to_string());
        }
    }
    Ok(out.into_iter().collect())
}

/// The netlist with the resistor network of each named net shorted to its
/// port node.
pub fn short_nets(text: &str, nets: &[String]) -> Result<String> {
    let merge = |node: &str| -> String {
        match resistor_node_net(node) {
            Some(net) if nets.iter().any(|n| n == net) => net.to_string(),
            _ => node.to_string(),
        }
    };
    let mut out = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let kind = line.chars().next().unwrap_or(' ');
        let node_count = match kind {
            'X' => 4,
            'C' | 'R' => 2,
            _ => 0,
        };
        if node_count == 0 || words.len() <= node_count {
            out.push(line.to_string());
            continue;
        }
        let mut renamed: Vec<String> = words.iter().map(|w| w.to_string()).collect();
        for word in renamed.iter_mut().skip(1).take(node_count) {
            *word = merge(word);
        }
        if node_count == 2 && renamed[1] == renamed[2] {
            if kind == 'C' || nets.contains(&renamed[1]) {
                continue;
            }
            bail!("resistor {} shorts node {} to itself", words[0], words[1]);
        }
        if kind == 'R' && (nets.contains(&net_of(&renamed[1]).to_string()) != nets.contains(&net_of(&renamed[2]).to_string())) {
            bail!("resistor {} joins {} to another net", words[0], words[1]);
        }
        out.push(renamed.join(" "));
    }
    Ok(out.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parasitics_in_any_order_give_one_text() {
        let a = ".subckt x A Y\nX0 Y A VGND VNB n w=1\nC0 A Y 1f\nC1 A VGND 2f\nR0 A A.t0 5\n.ends\n";
        let b = ".subckt x A Y\nX0 Y A VGND VNB n w=1\nC0 A VGND 2f\nR0 A A.t0 5\nC1 A Y 1f\n.ends\n";
        assert_eq!(canonical(a), canonical(b));
        assert!(canonical(a).contains("C0 A VGND 2f\nC1 A Y 1f"));
    }

    // Port nets A and Y, an inner net n1 split by extresist into two nodes
    // weighted 3:1 and n2 into three weighted 1:1:2. rc carries A's and Y's
    // coupling twice and has lost n1's and n2's couplings and n1's substrate.
    const LUMPED: &str = "\
.subckt x A Y VGND VNB
X0 Y n1# VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1# A n2# VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A Y 4f
C1 A VNB 2f
C2 n1# Y 8f
C3 n1# VNB 1f
C4 n1# n2# 12f
C5 Y VNB 0
.ends
";
    const RC: &str = "\
.subckt x A Y VGND VNB
X0 Y.t0 n1.t0 VGND VNB.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 n1.t1 A.t0 n2.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A Y 4f
C1 A VNB 6f
C2 A.t0 VNB 4f
C3 Y VNB 12f
C4 n1.t0 VNB 15f
C5 n1.t1 VNB 5f
C6 n2.t0 VNB 3f
C7 n2.t1 VNB 3f
C8 n2.n0 VNB 6f
R0 A A.t0 100
R1 Y Y.t0 50
R2 n1.t0 n1.t1 80
R3 n2.t0 n2.n0 20
R4 n2.n0 n2.t1 20
R5 VNB VNB.t0 1000
.ends
";

    fn total(text: &str, net: &str) -> f64 {
        net_capacitance(text).unwrap().get(net).copied().unwrap_or(0.0)
    }

    #[test]
    fn mended_rc_counts_each_capacitor_once() {
        let mended = mend_rc(RC, LUMPED).unwrap();
        for net in ["A", "Y", "n1", "n2", "VNB"] {
            let (want, got) = (total(LUMPED, net), total(&mended, net));
            assert!((got - want).abs() < 1e-21, "{net}: {got:e} against {want:e}\n{mended}");
        }
        assert!(mended.contains("R2 n1.t0 n1.t1 80"), "resistors stay");
        assert!(mended.contains("C A Y 4.000000e-15"), "couplings of port nets stay on their node");
    }

    #[test]
    fn a_split_net_takes_its_capacitors_by_weight() {
        let mended = mend_rc(RC, LUMPED).unwrap();
        let caps: Vec<(String, String, f64)> = elements(&mended, 'C')
            .unwrap()
            .iter()
            .map(|c| (c.nodes[0].to_string(), c.nodes[1].to_string(), c.value))
            .collect();
        let between = |a: &str, b: &str| -> f64 {
            caps.iter().filter(|(x, y, _)| (x == a && y == b) || (x == b && y == a)).map(|c| c.2).sum()
        };
        // n1 to Y, 8 fF split 3:1
        assert!((between("n1.t0", "Y") - 6e-15).abs() < 1e-21);
        assert!((between("n1.t1", "Y") - 2e-15).abs() < 1e-21);
        // n1 to n2, 12 fF: each node keeps its share on both sides
        for (node, share) in [("n1.t0", 0.75), ("n1.t1", 0.25)] {
            let sum: f64 = ["n2.t0", "n2.t1", "n2.n0"].iter().map(|m| between(node, m)).sum();
            assert!((sum - share * 12e-15).abs() < 1e-21, "{node}");
        }
        for (node, share) in [("n2.t0", 0.25), ("n2.t1", 0.25), ("n2.n0", 0.5)] {
            let sum: f64 = ["n1.t0", "n1.t1"].iter().map(|m| between(node, m)).sum();
            assert!((sum - share * 12e-15).abs() < 1e-21, "{node}");
        }
        let pieces = caps.iter().filter(|(a, b, _)| a.starts_with("n1") && b.starts_with("n2")).count();
        assert!(pieces <= 2 + 3 - 1, "{pieces} pieces");
    }

    #[test]
    fn unequal_weights_in_both_orders_split_alike() {
        let a = vec![("p".to_string(), 0.2), ("q".to_string(), 0.8)];
        let b = vec![("r".to_string(), 0.7), ("s".to_string(), 0.3)];
        for (x, y) in [(&a, &b), (&b, &a)] {
            let pieces = transport(x, y);
            for (k, node) in x.iter().enumerate() {
                let sum: f64 = pieces.iter().filter(|p| p.0 == k).map(|p| p.2).sum();
                assert!((sum - node.1).abs() < 1e-12);
            }
            for (k, node) in y.iter().enumerate() {
                let sum: f64 = pieces.iter().filter(|p| p.1 == k).map(|p| p.2).sum();
                assert!((sum - node.1).abs() < 1e-12);
            }
            assert_eq!(pieces.len(), 3);
        }
    }

    #[test]
    fn a_net_missing_from_rc_is_refused() {
        let lumped = LUMPED.replace("C3 n1# VNB 1f", "C3 n9# VNB 1f");
        let error = mend_rc(RC, &lumped).unwrap_err().to_string();
        assert!(error.contains("net n9# of the c extraction has no node"), "{error}");
    }

    #[test]
    fn a_split_node_coupled_elsewhere_is_refused() {
        let rc = RC.replace("C5 n1.t1 VNB 5f", "C5 n1.t1 VGND 5f");
        let error = mend_rc(&rc, LUMPED).unwrap_err().to_string();
        assert!(error.contains("not to the substrate"), "{error}");
    }

    #[test]
    fn a_split_net_without_capacitance_is_refused() {
        let rc = RC.replace("C4 n1.t0 VNB 15f", "").replace("C5 n1.t1 VNB 5f", "");
        let error = mend_rc(&rc, LUMPED).unwrap_err().to_string();
        assert!(error.contains("net n1# has no capacitance"), "{error}");
    }

    #[test]
    fn garbled_values_are_refused() {
        let lumped = LUMPED.replace("C0 A Y 4f", "C0 A Y 4q");
        assert!(mend_rc(RC, &lumped).is_err());
        let lumped = LUMPED.replace("C0 A Y 4f", "C0 A Y");
        assert!(mend_rc(RC, &lumped).is_err());
        assert!(spice_value("1e-3f").unwrap() == 1e-18);
        assert!(spice_value("nan").is_err());
        assert!(spice_value("").is_err());
    }

    #[test]
    fn bulk_networks_are_shorted_to_their_port() {
        let mended = mend_rc(RC, LUMPED).unwrap();
        assert_eq!(bulk_nets(&mended).unwrap(), vec!["VNB".to_string()]);
        let shorted = short_nets(&mended, &["VNB".to_string()]).unwrap();
        assert!(!shorted.contains("VNB.t0"), "{shorted}");
        assert!(!shorted.contains("R5"));
        assert!(shorted.contains("X0 Y.t0 n1.t0 VGND VNB sky130"));
        assert!(shorted.contains("R2 n1.t0 n1.t1 80"), "other networks stay");
    }
}
