use crate::kit::{lookup_table, name_of, parse_liberty, simple, value_text};
use liberty_parser::liberty::Group;

/// Checks a written Liberty file: every when-less delay and transition
/// table that has `when` siblings of the same related pin and timing type
/// must hold, at each point, the largest value of the siblings of its own
/// `timing_sense`, within `percent` or `ns` either way. A sense among the
/// siblings with no when-less group of its own, or a when-less group with
/// no sibling of its sense, is a shortfall too. Returns one line a table
/// that falls short or stands above.
pub fn check_liberty(path: &std::path::Path, percent: f64, ns: f64) -> anyhow::Result<Vec<String>> {
    let library = parse_liberty(path)?;
    let mut shortfalls = Vec::new();
    let mut compared = 0;
    let text = |g: &Group, key: &str| simple(g, key).map(value_text).unwrap_or_default();
    for cell in library.subgroups.iter().filter(|g| g.type_ == "cell") {
        for pin in cell.subgroups.iter().filter(|g| g.type_ == "pin") {
            let timings: Vec<&Group> = pin.subgroups.iter().filter(|g| g.type_ == "timing").collect();
            let (defaults, conditional): (Vec<&Group>, Vec<&Group>) = timings.iter().partition(|t| simple(t, "when").is_none());
            let arc = |g: &Group| (text(g, "related_pin"), text(g, "timing_type"));
            let name = |g: &Group| {
                let (related, _) = arc(g);
                let sense = text(g, "timing_sense");
                let sense = if sense.is_empty() { String::new() } else { format!(" ({sense})") };
                format!("{} {related} to {}{sense}", name_of(cell), name_of(pin))
            };

            // every sense of the when groups has its own when-less group
            for sibling in &conditional {
                let sense = text(sibling, "timing_sense");
                if !defaults.iter().any(|d| arc(d) == arc(sibling) && text(d, "timing_sense") == sense) {
                    let line = format!("{}: when groups of this sense have no when-less group of their own", name(sibling));
                    if !shortfalls.contains(&line) {
                        shortfalls.push(line);
                    }
                }
            }

            for default in &defaults {
                let same_arc: Vec<&&Group> = conditional.iter().filter(|t| arc(t) == arc(default)).collect();
                if same_arc.is_empty() {
                    continue;
                }
                let sense = text(default, "timing_sense");
                let siblings: Vec<&&Group> = same_arc.iter().copied().filter(|t| text(t, "timing_sense") == sense).collect();
                if siblings.is_empty() {
                    shortfalls.push(format!("{}: the when-less group has no when group of its sense", name(default)));
                    continue;
                }
                for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
                    let table = |g: &Group| lookup_table(g, kind).map_err(|e| anyhow::anyhow!("{}: {e:#}", name(default)));
                    let own = table(default)?;
                    let mut largest = own.values.concat();
                    for (k, sibling) in siblings.iter().enumerate() {
                        let other = table(sibling)?;
                        if other.index_1 != own.index_1 || other.index_2 != own.index_2 {
                            anyhow::bail!("{}: {kind} of a when group has another index", name(default));
                        }
                        for (top, value) in largest.iter_mut().zip(other.values.concat()) {
                            if k == 0 || value > *top {
                                *top = value;
                            }
                        }
                    }
                    let mut worst: Option<(f64, usize)> = None;
                    for (k, (value, top)) in own.values.concat().iter().zip(&largest).enumerate() {
                        compared += 1;
                        let off = value - top;
                        if off.abs() > (top.abs() * percent / 100.0).max(ns) * (1.0 + 1e-9) && worst.is_none_or(|(w, _)| off.abs() > w.abs()) {
                            worst = Some((off, k));
                        }
                    }
                    if let Some((off, k)) = worst {
                        let (i, j) = (k / own.index_2.len(), k % own.index_2.len());
                        let largest = if kind.starts_with("cell") { "slowest" } else { "largest" };
                        let side = if off < 0.0 { "below" } else { "above" };
                        shortfalls.push(format!(
                            "{} {kind}: the when-less table is {:.1} ps {side} its {largest} side state of its sense at slew {} ns, load {} pF",
                            name(default),
                            off.abs() * 1e3,
                            own.index_1[i],
                            own.index_2[j]
                        ));
                    }
                }
            }
        }
    }
    if compared == 0 && shortfalls.is_empty() {
        anyhow::bail!("{} has no when-less arc with when groups to compare", path.display());
    }
    Ok(shortfalls)
}
