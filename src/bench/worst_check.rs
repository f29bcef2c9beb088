/// Checks a written Liberty file: every when-less delay and transition
/// table that has `when` siblings of the same related pin must hold, at
/// each point, the largest value of its siblings, within `percent` or `ns`.
/// Returns one line a table that falls short.
pub fn check_liberty(path: &std::path::Path, percent: f64, ns: f64) -> anyhow::Result<Vec<String>> {
    use crate::kit::{lookup_table, name_of, parse_liberty, simple, value_text};
    let library = parse_liberty(path)?;
    let mut shortfalls = Vec::new();
    let mut compared = 0;
    for cell in library.subgroups.iter().filter(|g| g.type_ == "cell") {
        for pin in cell.subgroups.iter().filter(|g| g.type_ == "pin") {
            let timings: Vec<_> = pin.subgroups.iter().filter(|g| g.type_ == "timing").collect();
            for default in timings.iter().filter(|t| simple(t, "when").is_none()) {
                let related = simple(default, "related_pin").map(value_text).unwrap_or_default();
                let siblings: Vec<_> = timings
                    .iter()
                    .filter(|t| simple(t, "when").is_some())
                    .filter(|t| simple(t, "related_pin").map(value_text).unwrap_or_default() == related)
                    .collect();
                if siblings.is_empty() {
                    continue;
                }
                for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
                    let table = |g: &liberty_parser::liberty::Group| {
                        lookup_table(g, kind).map_err(|e| anyhow::anyhow!("{} {related} to {}: {e:#}", name_of(cell), name_of(pin)))
                    };
                    let default = table(default)?;
                    let values = default.values.concat();
                    let mut worst: Option<(f64, usize)> = None;
                    for sibling in &siblings {
                        let other = table(sibling)?;
                        if other.index_1 != default.index_1 || other.index_2 != default.index_2 {
                            anyhow::bail!("{} {related} to {}: {kind} of a when group has another index", name_of(cell), name_of(pin));
                        }
                        for (k, (own, other)) in values.iter().zip(other.values.concat()).enumerate() {
                            let short = other - own;
                            compared += 1;
                            if short > (other.abs() * percent / 100.0).max(ns) * (1.0 + 1e-9) && worst.is_none_or(|(w, _)| short > w) {
                                worst = Some((short, k));
                            }
                        }
                    }
                    if let Some((short, k)) = worst {
                        let (i, j) = (k / default.index_2.len(), k % default.index_2.len());
                        let largest = if kind.starts_with("cell") { "slowest" } else { "largest" };
                        shortfalls.push(format!(
                            "{} {related} to {} {kind}: the when-less table is {:.1} ps below its {largest} side state at slew {} ns, load {} pF",
                            name_of(cell),
                            name_of(pin),
                            short * 1e3,
                            default.index_1[i],
                            default.index_2[j]
                        ));
                    }
                }
            }
        }
    }
    if compared == 0 {
        anyhow::bail!("{} has no when-less arc with when groups to compare", path.display());
    }
    Ok(shortfalls)
}
