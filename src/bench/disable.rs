use crate::kit::grid::Table;
use crate::kit::{Kit, lookup_table, name_of, parse_liberty, simple, value_text};
use anyhow::{Context, Result, bail};
use liberty_parser::liberty::Group;
use std::path::{Path, PathBuf};

/// Delay tables of a disable group that hold values; its transitions are scalar.
const KINDS: [&str; 2] = ["cell_rise", "cell_fall"];

/// One of our disable tables against the kit's, in ps.
#[derive(Clone, Debug, PartialEq)]
pub struct TableError {
    pub cell: String,
    pub pin: String,
    pub related: String,
    pub when: String,
    pub kind: String,
    pub points: usize,
    /// Median of the absolute errors
    pub median: f64,
    /// The error of largest size, with its sign
    pub worst: f64,
    /// Slew (ns) and load (pF) of the worst error
    pub worst_at: (f64, f64),
}

impl TableError {
    pub fn row(&self) -> String {
        format!(
            "| {} | {} | {} | {} | {} | {} | {:.1} | {:+.1} | {}, {} |",
            self.cell.trim_start_matches("sky130_fd_sc_hd__"),
            self.pin,
            self.related,
            if self.when.is_empty() { "-" } else { &self.when },
            self.kind,
            self.points,
            self.median,
            self.worst,
            self.worst_at.0,
            self.worst_at.1
        )
    }
}

/// Cell, pin, related pin and `when` of one disable group, with the group.
type Disable<'a> = ((String, String, String, String), &'a Group);

fn disable_groups(library: &Group) -> Vec<Disable<'_>> {
    let mut out = Vec::new();
    for cell in library.subgroups.iter().filter(|g| g.type_ == "cell") {
        for pin in cell.subgroups.iter().filter(|g| g.type_ == "pin") {
            for timing in pin.subgroups.iter().filter(|g| g.type_ == "timing") {
                if simple(timing, "timing_type").map(value_text).as_deref() != Some("three_state_disable") {
                    continue;
                }
                let related = simple(timing, "related_pin").map(value_text).unwrap_or_default();
                let when = simple(timing, "when").map(value_text).unwrap_or_default();
                out.push(((name_of(cell), name_of(pin), related, when), timing));
            }
        }
    }
    out
}

fn inside(index: &[f64], x: f64) -> bool {
    let slack = 1e-9 * index[index.len() - 1].abs();
    x >= index[0] - slack && x <= index[index.len() - 1] + slack
}

fn median(sorted: &[f64]) -> f64 {
    let n = sorted.len();
    if n % 2 == 1 { sorted[n / 2] } else { 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]) }
}

/// Index of the error of largest size, the first of equal ones.
fn largest(errors: &[f64]) -> usize {
    let mut worst = 0;
    for (k, e) in errors.iter().enumerate() {
        if e.abs() > errors[worst].abs() {
            worst = k;
        }
    }
    worst
}

/// Errors of one of our tables against the kit's at each of the kit's
/// points, ours interpolated bilinearly where its index has more points.
fn errors(ours: &Table, kit: &Table) -> Result<(Vec<f64>, Vec<(f64, f64)>)> {
    let mut out = Vec::new();
    let mut at = Vec::new();
    for (i, &slew) in kit.index_1.iter().enumerate() {
        for (j, &load) in kit.index_2.iter().enumerate() {
            if !inside(&ours.index_1, slew) || !inside(&ours.index_2, load) {
                bail!("the kit's point at slew {slew} ns, load {load} pF lies outside our index");
            }
            out.push(1e3 * (ours.interpolate(slew, load) - kit.values[i][j]));
            at.push((slew, load));
        }
    }
    Ok((out, at))
}

/// The kit's Liberty file of the corner that our library is named after.
pub fn kit_liberty(ours_path: &Path, ours: &Group, kit: &Kit) -> Result<PathBuf> {
    let name = name_of(ours);
    let Some(corner) = name.strip_prefix("sky130_fd_sc_hd__") else {
        bail!("{}: library {name:?} names no sky130_fd_sc_hd corner", ours_path.display());
    };
    let path = kit.liberty(corner);
    if !path.is_file() {
        bail!("the kit has no Liberty file of corner {corner} ({})", path.display());
    }
    Ok(path)
}

/// Our written Liberty file against the kit's of its corner. Returns the
/// kit's file and the error of each table.
pub fn check(ours_path: &Path, kit: &Kit) -> Result<(PathBuf, Vec<TableError>)> {
    let ours = parse_liberty(ours_path)?;
    let kit_path = kit_liberty(ours_path, &ours, kit)?;
    let theirs = parse_liberty(&kit_path)?;
    let found = compare_libraries(&ours, ours_path, &theirs, &kit_path)?;
    Ok((kit_path, found))
}

/// Compares every three_state_disable delay table of our Liberty file with
/// the kit's table of the same cell, pin, related pin, kind and `when`.
/// Fails when ours has no disable table, when either side lacks a table
/// that the other holds for a cell of ours, and when a table cannot be read.
pub fn compare(ours_path: &Path, kit_path: &Path) -> Result<Vec<TableError>> {
    compare_libraries(&parse_liberty(ours_path)?, ours_path, &parse_liberty(kit_path)?, kit_path)
}

fn compare_libraries(ours: &Group, ours_path: &Path, kit: &Group, kit_path: &Path) -> Result<Vec<TableError>> {
    for (library, path) in [(ours, ours_path), (kit, kit_path)] {
        let unit = simple(library, "time_unit").map(value_text);
        if unit.as_deref() != Some("1ns") {
            bail!("{} gives time_unit {unit:?}, where 1ns is read", path.display());
        }
    }
    let our_groups = disable_groups(ours);
    if our_groups.is_empty() {
        bail!("{} has no three_state_disable table", ours_path.display());
    }
    let kit_groups = disable_groups(kit);
    for (groups, path) in [(&our_groups, ours_path), (&kit_groups, kit_path)] {
        for (k, (key, _)) in groups.iter().enumerate() {
            if groups[..k].iter().any(|(other, _)| other == key) {
                bail!("{} holds two disable groups of {} {} from {} when {:?}", path.display(), key.0, key.1, key.2, key.3);
            }
        }
    }

    // a kit table of one of our cells that we do not write
    for (key, _) in &kit_groups {
        if our_groups.iter().any(|(k, _)| k.0 == key.0) && !our_groups.iter().any(|(k, _)| k == key) {
            bail!("the kit's disable group of {} {} from {} when {:?} has none in {}", key.0, key.1, key.2, key.3, ours_path.display());
        }
    }

    let mut out = Vec::new();
    for (key, group) in &our_groups {
        let (cell, pin, related, when) = key;
        let name = || format!("disable group of {cell} {pin} from {related} when {when:?}");
        let Some((_, kit_group)) = kit_groups.iter().find(|(k, _)| k == key) else {
            bail!("the {} has none in the kit's {}", name(), kit_path.display());
        };
        for kind in KINDS {
            let mine = lookup_table(group, kind).with_context(|| format!("{} in {}", name(), ours_path.display()))?;
            let theirs = lookup_table(kit_group, kind).with_context(|| format!("{} in {}", name(), kit_path.display()))?;
            let (errors, at) = errors(&mine, &theirs).with_context(|| format!("{kind} of the {}", name()))?;
            let mut sizes: Vec<f64> = errors.iter().map(|e| e.abs()).collect();
            sizes.sort_by(f64::total_cmp);
            let worst = largest(&errors);
            out.push(TableError {
                cell: cell.clone(),
                pin: pin.clone(),
                related: related.clone(),
                when: when.clone(),
                kind: kind.to_string(),
                points: errors.len(),
                median: median(&sizes),
                worst: errors[worst],
                worst_at: at[worst],
            });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_of_odd_and_even_counts() {
        assert_eq!(median(&[1.0, 2.0, 7.0]), 2.0);
        assert_eq!(median(&[1.0, 2.0, 4.0, 7.0]), 3.0);
    }

    #[test]
    fn largest_error_in_both_orders_and_signs() {
        assert_eq!(largest(&[3.0, -5.0]), 1);
        assert_eq!(largest(&[-5.0, 3.0]), 0);
        assert_eq!(largest(&[-3.0, 5.0]), 1);
        assert_eq!(largest(&[5.0, -3.0]), 0);
    }

    #[test]
    fn kit_point_just_outside_our_index_fails() {
        let ours = Table { index_1: vec![0.1, 0.2], index_2: vec![0.01, 0.02], values: vec![vec![0.1, 0.1], vec![0.2, 0.2]] };
        let kit = |slew: f64| Table { index_1: vec![slew], index_2: vec![0.01], values: vec![vec![0.15]] };
        assert!(errors(&ours, &kit(0.2)).is_ok());
        assert!(errors(&ours, &kit(0.1)).is_ok());
        assert!(errors(&ours, &kit(0.2001)).unwrap_err().to_string().contains("outside our index"));
        assert!(errors(&ours, &kit(0.0999)).is_err());
        let (e, _) = errors(&ours, &kit(0.15)).unwrap();
        assert!(e[0].abs() < 1e-9, "{e:?}");
    }
}
