/// Index of the slowest side state at one point: the largest delay.
pub fn slowest(delays: &[f64]) -> anyhow::Result<usize> {
    if delays.is_empty() {
        anyhow::bail!("no side-state delay to pick from");
    }
    if let Some(bad) = delays.iter().find(|d| !d.is_finite()) {
        anyhow::bail!("a side-state delay is {bad}, not a finite value");
    }
    let mut best = 0;
    for (k, d) in delays.iter().enumerate() {
        if *d > delays[best] {
            best = k;
        }
    }
    Ok(best)
}

/// Largest relative spread between side states at any point of a set of
/// tables (one table a state, same shape).
pub fn spread(tables: &[Vec<Vec<f64>>]) -> f64 {
    let mut worst: f64 = 0.0;
    if tables.is_empty() {
        return 0.0;
    }
    for i in 0..tables[0].len() {
        for j in 0..tables[0][i].len() {
            let values: Vec<f64> = tables.iter().map(|t| t[i][j]).collect();
            let high = values.iter().cloned().fold(f64::MIN, f64::max);
            let low = values.iter().cloned().fold(f64::MAX, f64::min);
            if high.abs() > 0.0 {
                worst = worst.max((high - low) / high.abs());
            }
        }
    }
    worst
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_in_both_orders() {
        assert_eq!(slowest(&[0.10, 0.12]).unwrap(), 1);
        assert_eq!(slowest(&[0.12, 0.10]).unwrap(), 0);
        assert_eq!(slowest(&[0.05, 0.12, 0.07]).unwrap(), 1);
    }

    #[test]
    fn slowest_with_negative_delays() {
        assert_eq!(slowest(&[-0.02, -0.01]).unwrap(), 1);
        assert_eq!(slowest(&[-0.01, -0.02]).unwrap(), 0);
    }

    #[test]
    fn delays_that_are_not_finite_or_missing_fail() {
        assert!(slowest(&[f64::NAN, 0.2, 0.1]).is_err());
        assert!(slowest(&[0.2, 0.1, f64::NAN]).is_err());
        assert!(slowest(&[0.2, f64::INFINITY]).is_err());
        assert!(slowest(&[]).is_err());
    }

    #[test]
    fn spread_of_states() {
        let a = vec![vec![1.0, 2.0]];
        let b = vec![vec![1.0, 2.1]];
        assert!((spread(&[a.clone(), b.clone()]) - 0.1 / 2.1).abs() < 1e-12);
        assert!((spread(&[b, a]) - 0.1 / 2.1).abs() < 1e-12);
    }
}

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
