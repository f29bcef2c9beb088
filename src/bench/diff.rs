use crate::bench::baseline::{Baseline, Class, Line, lookup};
use crate::characterise::flow::{self, Options};
use crate::kit::settings::Settings;
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Tolerance of a class of tables: a share of the old value or a floor in
/// the table's own unit (ns, pJ), whichever is larger
pub fn tolerance(class: Class) -> (f64, f64) {
    match class {
        Class::Timing => (0.01, 0.5e-3),
        // four bisection steps
        Class::Constraint => (0.02, 1e-3),
        // some entries cross zero
        Class::Energy => (0.02, 0.5e-3),
    }
}

/// How far a value moved, in units of its tolerance
pub fn ratio(class: Class, old: f64, new: f64) -> f64 {
    let (share, floor) = tolerance(class);
    (new - old).abs() / (share * old.abs()).max(floor)
}

/// One value of a table that moved
#[derive(Clone, Debug, PartialEq)]
pub struct Move {
    /// Table of the new run
    pub table: usize,
    pub value: usize,
    pub old: f64,
    pub new: f64,
    pub ratio: f64,
}

/// An input whose value differs between the two runs
#[derive(Clone, Debug, PartialEq)]
pub struct Changed {
    pub name: String,
    pub old: Option<String>,
    pub new: Option<String>,
    /// Whether any table of the two runs uses it
    pub used: bool,
    /// Largest move of a delay or slew, a constraint and an energy
    pub largest: [Option<Move>; 3],
}

/// How a table depends on an input
#[derive(Clone, Copy, Debug, PartialEq)]
enum Use {
    Always,
    /// Through its decks, only where they changed
    Decks,
    /// Through the choice of tables and index points
    Index,
    Never,
}

/// `held` says whether the table's decks start from an enable arc's hold,
/// and `three_state` whether its pin is a three-state output.
fn use_of(name: &str, line: &Line, held: bool, three_state: bool) -> Use {
    let (kind, rest) = name.split_once(' ').unwrap_or((name, ""));
    match kind {
        "corner" | "section" | "vdd" | "temp" | "extraction" | "program" | "ngspice" | "ngspice_digest" | "model" | "header" | "option" => Use::Always,
        // every file it reads is compared by content
        "models" => Use::Never,
        "netlist" | "lumped" if rest == line.cell => Use::Always,
        "netlist" | "lumped" => Use::Never,
        "template" if line.templates(held).contains(&rest) => Use::Decks,
        "template" => Use::Never,
        "value" => {
            let family = rest.split('.').next().unwrap_or_default();
            if line.families(held).contains(&family) {
                Use::Decks
            } else if family == "liberty" {
                Use::Index
            } else {
                Use::Never
            }
        }
        "definition" if line.definitions(held, three_state).contains(&rest) => Use::Always,
        "definition" => Use::Never,
        "cells" | "refine" => Use::Index,
        _ => Use::Always,
    }
}

/// Inputs that a deck's text holds
fn rendered(name: &str) -> bool {
    let kind = name.split(' ').next().unwrap_or_default();
    matches!(kind, "corner" | "section" | "vdd" | "temp" | "models" | "model" | "header" | "option" | "template" | "value")
}

/// Inputs whose value is a digest
fn hashed(name: &str) -> bool {
    let kind = name.split(' ').next().unwrap_or_default();
    matches!(kind, "model" | "header" | "netlist" | "lumped" | "template" | "ngspice_digest")
}

impl Changed {
    pub fn describe(&self) -> String {
        match (&self.old, &self.new) {
            (None, _) if hashed(&self.name) => format!("{} (new)", self.name),
            (_, None) if hashed(&self.name) => format!("{} (gone)", self.name),
            _ if hashed(&self.name) => format!("{} (content changed)", self.name),
            (old, new) => format!("{} {} -> {}", self.name, old.as_deref().unwrap_or("(none)"), new.as_deref().unwrap_or("(none)")),
        }
    }
}

/// What moved between two runs, and why
#[derive(Debug)]
pub struct Comparison<'a> {
    pub old: &'a Baseline,
    pub new: &'a Baseline,
    pub changed: Vec<Changed>,
    /// Model files that only one run reads, with a changed section or library
    pub other_model_files: usize,
    /// Largest move of a table that no changed input explains
    pub unexplained: Option<Move>,
    /// Tables of the new run whose decks changed with no rendered input and
    /// no changed definition of their own
    pub unrecorded: Vec<usize>,
    /// Old and new table of a key whose index differs, with causes
    pub reindexed: Vec<(usize, usize, Vec<String>)>,
    pub added: Vec<(usize, Vec<String>)>,
    pub removed: Vec<(usize, Vec<String>)>,
    /// Values past their tolerance, with causes
    pub moved: Vec<(Move, Vec<String>)>,
}

pub fn compare<'a>(old: &'a Baseline, new: &'a Baseline) -> Comparison<'a> {
    // changed inputs
    let mut names: Vec<&str> = old.inputs.iter().map(|(n, _)| n.as_str()).collect();
    names.extend(new.inputs.iter().map(|(n, _)| n.as_str()).filter(|n| old.input(n).is_none()));
    let mut changed: Vec<Changed> = names
        .iter()
        .filter(|n| old.input(n) != new.input(n))
        .map(|n| Changed { name: n.to_string(), old: old.input(n).map(str::to_string), new: new.input(n).map(str::to_string), used: false, largest: [None, None, None] })
        .collect();
    let library_changed = changed.iter().any(|c| c.name == "section" || c.name == "models");
    let before = changed.len();
    if library_changed {
        changed.retain(|c| !(c.name.starts_with("model ") && (c.old.is_none() || c.new.is_none())));
    }
    let other_model_files = before - changed.len();

    // tables whose decks start from an enable arc's hold
    let enables: BTreeSet<[&str; 3]> = old
        .tables
        .iter()
        .chain(&new.tables)
        .filter(|t| t.timing_type == "three_state_enable")
        .map(|t| [t.cell.as_str(), t.related.as_str(), t.pin.as_str()])
        .collect();
    let held = |line: &Line| match line.class() {
        Class::Timing => line.timing_type == "three_state_enable",
        Class::Energy => enables.contains(&[line.cell.as_str(), line.related.as_str(), line.pin.as_str()]),
        Class::Constraint => false,
    };

    // pins with an enable or disable arc
    let three_states: BTreeSet<[&str; 2]> = old
        .tables
        .iter()
        .chain(&new.tables)
        .filter(|t| t.timing_type.starts_with("three_state_"))
        .map(|t| [t.cell.as_str(), t.pin.as_str()])
        .collect();
    let three_state = |line: &Line| three_states.contains(&[line.cell.as_str(), line.pin.as_str()]);

    let causes = |line: &Line, changed: &[Changed], decks_changed: bool, index: bool| -> Vec<usize> {
        (0..changed.len())
            .filter(|&k| match use_of(&changed[k].name, line, held(line), three_state(line)) {
                Use::Always => true,
                Use::Decks => decks_changed,
                Use::Index => index,
                Use::Never => false,
            })
            .collect()
    };
    let library_moved = changed.iter().any(|c| c.name == "models");
    let named = |picked: &[usize], changed: &[Changed]| -> Vec<String> { picked.iter().map(|&k| changed[k].describe()).collect() };

    let old_keys: BTreeMap<[&str; 7], usize> = old.tables.iter().enumerate().map(|(k, t)| (t.key(), k)).collect();
    let new_keys: BTreeMap<[&str; 7], usize> = new.tables.iter().enumerate().map(|(k, t)| (t.key(), k)).collect();
    let mut comparison = Comparison {
        old,
        new,
        changed: Vec::new(),
        other_model_files,
        unexplained: None,
        unrecorded: Vec::new(),
        reindexed: Vec::new(),
        added: Vec::new(),
        removed: Vec::new(),
        moved: Vec::new(),
    };
    let larger = |held: &Option<Move>, candidate: &Move| held.as_ref().is_none_or(|h| candidate.ratio > h.ratio);

    // A table added or removed has no partner of its own, so its decks are
    // compared with those of its arc's other tables in the other run, as
    // when a group's sense changes. An arc found in one run alone counts
    // as changed decks.
    let arc_decks = |b: &'a Baseline| -> BTreeMap<[&'a str; 5], BTreeSet<&'a str>> {
        let mut out: BTreeMap<[&str; 5], BTreeSet<&str>> = BTreeMap::new();
        for t in &b.tables {
            out.entry(t.arc_key()).or_default().insert(t.decks.as_str());
        }
        out
    };
    let (old_arcs, new_arcs) = (arc_decks(old), arc_decks(new));
    let decks_moved = |line: &Line| old_arcs.get(&line.arc_key()) != new_arcs.get(&line.arc_key());

    for (o, old_line) in old.tables.iter().enumerate() {
        let Some(&n) = new_keys.get(&old_line.key()) else {
            let picked = causes(old_line, &changed, decks_moved(old_line), true);
            comparison.removed.push((o, named(&picked, &changed)));
            continue;
        };
        let new_line = &new.tables[n];
        if old_line.index_1 != new_line.index_1 || old_line.index_2 != new_line.index_2 {
            let picked = causes(new_line, &changed, true, true);
            comparison.reindexed.push((o, n, named(&picked, &changed)));
            continue;
        }
        let decks_changed = old_line.decks != new_line.decks;
        let picked = causes(new_line, &changed, decks_changed, false);
        if decks_changed && !library_moved && !picked.iter().any(|&k| rendered(&changed[k].name) || changed[k].name.starts_with("definition ")) {
            comparison.unrecorded.push(n);
        }
        let class = new_line.class();
        for (value, (&a, &b)) in old_line.values.iter().zip(&new_line.values).enumerate() {
            if a == b {
                continue;
            }
            let step = Move { table: n, value, old: a, new: b, ratio: ratio(class, a, b) };
            for &k in &picked {
                let held = &mut changed[k].largest[class as usize];
                if larger(held, &step) {
                    *held = Some(step.clone());
                }
            }
            if picked.is_empty() && larger(&comparison.unexplained, &step) {
                comparison.unexplained = Some(step.clone());
            }
            if step.ratio > 1.0 {
                let why = if picked.is_empty() { vec!["unexplained".to_string()] } else { named(&picked, &changed) };
                comparison.moved.push((step, why));
            }
        }
    }
    for (n, new_line) in new.tables.iter().enumerate() {
        if !old_keys.contains_key(&new_line.key()) {
            let picked = causes(new_line, &changed, decks_moved(new_line), true);
            comparison.added.push((n, named(&picked, &changed)));
        }
    }
    for c in changed.iter_mut() {
        let tables = old.tables.iter().chain(&new.tables);
        c.used |= tables.clone().any(|t| matches!(use_of(&c.name, t, held(t), three_state(t)), Use::Always | Use::Decks));
    }
    comparison.changed = changed;
    comparison
}

fn picoseconds_or_femtojoules(class: Class) -> &'static str {
    if class == Class::Energy { "fJ" } else { "ps" }
}

/// Where a value of a table sits: the slew, and the load or the
/// constrained pin's slew
fn point(line: &Line, value: usize) -> (String, String) {
    let (i, j) = line.position(value);
    let slew = line.index_1.get(i).map_or("-".to_string(), |s| format!("{s} ns"));
    let load = match (line.index_2.get(j), line.class()) {
        (None, _) => "-".to_string(),
        (Some(x), Class::Constraint) => format!("{} {x} ns", line.pin),
        (Some(x), _) => format!("{x} pF"),
    };
    (slew, load)
}

fn change(class: Class, old: f64, new: f64) -> String {
    let unit = picoseconds_or_femtojoules(class);
    let delta = 1e3 * (new - old);
    if old == 0.0 {
        format!("{delta:+.3} {unit}")
    } else {
        format!("{delta:+.3} {unit} ({:+.2}%)", 100.0 * (new - old) / old.abs())
    }
}

impl Comparison<'_> {
    /// Whether anything moved past its tolerance or could not be compared
    pub fn flagged(&self) -> bool {
        !self.moved.is_empty() || !self.reindexed.is_empty() || !self.added.is_empty() || !self.removed.is_empty()
    }

    fn place(&self, m: &Move) -> String {
        let line = &self.new.tables[m.table];
        let (slew, load) = point(line, m.value);
        format!(
            "{}, {:.2} times its tolerance, at {} slew {slew}, load {load}",
            change(line.class(), m.old, m.new),
            m.ratio,
            line.label()
        )
    }

    /// The report: changed inputs first, then tables that could not be
    /// paired, then every value past its tolerance. Empty when nothing
    /// changed and nothing moved.
    pub fn report(&self) -> String {
        let mut out = String::new();
        for c in &self.changed {
            let mut text = c.describe();
            // the files that only one run reads go with the section, or with the library where the section stayed
            let owner = if self.changed.iter().any(|c| c.name == "section") { "section" } else { "models" };
            if c.name == owner && self.other_model_files > 0 {
                text.push_str(&format!(" (with {} model files that only one of the two reads)", self.other_model_files));
            }
            let moves: Vec<String> = c
                .largest
                .iter()
                .zip(["of a delay or slew", "of a constraint", "of an energy"])
                .filter_map(|(m, what)| m.as_ref().map(|m| format!("largest move {what} {}", self.place(m))))
                .collect();
            let effect = match (moves.is_empty(), c.used) {
                (false, _) => moves.join("; "),
                (true, true) => "no value moved".to_string(),
                (true, false) if c.name == "models" => "never a cause by itself, since every file it reads is compared by content".to_string(),
                (true, false) => "no table of the baseline uses it".to_string(),
            };
            out.push_str(&format!("changed input: {text}: {effect}\n"));
        }
        if let Some(m) = &self.unexplained {
            out.push_str(&format!("unexplained: values moved with no changed input, the largest {}\n", self.place(m)));
        }
        if let Some(&first) = self.unrecorded.first() {
            out.push_str(&format!(
                "decks changed with no recorded input: {} tables, the first {}\n",
                self.unrecorded.len(),
                self.new.tables[first].label()
            ));
        }
        let cause = |why: &[String]| if why.is_empty() { "unexplained".to_string() } else { why.join("; ") };
        for (o, n, why) in &self.reindexed {
            let (a, b) = (&self.old.tables[*o], &self.new.tables[*n]);
            let mut parts = Vec::new();
            for (name, x, y) in [("index_1", &a.index_1, &b.index_1), ("index_2", &a.index_2, &b.index_2)] {
                if x != y {
                    let gone: Vec<String> = x.iter().filter(|v| !y.contains(v)).map(|v| v.to_string()).collect();
                    let new: Vec<String> = y.iter().filter(|v| !x.contains(v)).map(|v| v.to_string()).collect();
                    parts.push(format!(
                        "{name} has {} points against the baseline's {} (added {}, gone {})",
                        y.len(),
                        x.len(),
                        if new.is_empty() { "none".into() } else { new.join(", ") },
                        if gone.is_empty() { "none".into() } else { gone.join(", ") }
                    ));
                }
            }
            out.push_str(&format!("index changed: {}: {}; not compared; cause: {}\n", b.label(), parts.join(", "), cause(why)));
        }
        for (n, why) in &self.added {
            out.push_str(&format!("table added: {}; cause: {}\n", self.new.tables[*n].label(), cause(why)));
        }
        for (o, why) in &self.removed {
            out.push_str(&format!("table removed: {}; cause: {}\n", self.old.tables[*o].label(), cause(why)));
        }
        if !self.moved.is_empty() {
            out.push_str("| cell | arc | table | when | slew | load | old | new | change | cause |\n");
            out.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
            for (m, why) in &self.moved {
                let line = &self.new.tables[m.table];
                let (slew, load) = point(line, m.value);
                let unit = picoseconds_or_femtojoules(line.class());
                let sense = if line.sense.is_empty() { String::new() } else { format!(", {}", line.sense) };
                out.push_str(&format!(
                    "| {} | {} to {} ({}{sense}) | {} | {} | {slew} | {load} | {:.3} {unit} | {:.3} {unit} | {} | {} |\n",
                    line.cell,
                    line.related,
                    line.pin,
                    line.timing_type,
                    line.kind,
                    if line.when.is_empty() { "-" } else { &line.when },
                    1e3 * m.old,
                    1e3 * m.new,
                    change(line.class(), m.old, m.new),
                    why.join("; ")
                ));
            }
            out.push_str(&format!("{} values past their tolerance\n", self.moved.len()));
        }
        out
    }
}

/// A change to rerun a corner with
#[derive(Clone, Debug, Default)]
pub struct Change {
    pub models: Option<std::path::PathBuf>,
    pub options: Vec<String>,
    pub process: Option<String>,
}

impl Change {
    /// The settings with the change made to one corner
    pub fn apply(&self, settings: &Settings, corner: &str) -> Result<Settings> {
        let mut settings = settings.clone();
        let names: Vec<String> = settings.corner.iter().map(|c| c.name.clone()).collect();
        let Some(entry) = settings.corner.iter_mut().find(|c| c.name == corner) else {
            bail!("no corner {corner} in the settings (known: {})", names.join(", "))
        };
        for option in &self.options {
            match option.split_once('=') {
                Some((name, value)) if !name.trim().is_empty() && !value.trim().is_empty() && !name.contains(char::is_whitespace) => {
                    entry.options.insert(name.trim().to_ascii_lowercase(), value.trim().to_string());
                }
                _ => bail!("--option {option:?} is not NAME=VALUE"),
            }
        }
        if let Some(section) = &self.process {
            entry.section = section.clone();
        }
        if let Some(models) = &self.models {
            let path = std::fs::canonicalize(models).with_context(|| format!("--models {}", models.display()))?;
            entry.models = Some(path);
        }
        Ok(settings)
    }
}

/// Reruns a corner with a change on exactly the index points and cells of
/// its baseline, refinement off, and returns the baseline and the new run.
/// The baseline is looked up by the corner entry that the run characterises,
/// which is the corner its own inputs name, never by a default.
pub fn rerun(settings: &Settings, change: &Change, root: &Path, build: &Path, corner: &str, jobs: usize, baselines: &Path) -> Result<(Baseline, Baseline)> {
    let settings = change.apply(settings, corner)?;
    let corner = settings.corner(corner)?.clone();
    let path = lookup(baselines, &corner.name);
    let old = Baseline::read(&path)?;
    let grids = old.grids().with_context(|| format!("baseline {}", path.display()))?;
    let cells = old.cells();
    let options = Options { root, build, corner: &corner.name, jobs, cells: Some(cells.clone()), grids: Some(&grids) };
    let run = flow::characterise(&settings, &options)?;
    let new = Baseline::of_run(&settings, &corner, &cells, &run);
    Ok((old, new))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::bench::baseline::tests::{line, sample};

    fn set(b: &mut Baseline, name: &str, value: &str) {
        match b.inputs.iter_mut().find(|(n, _)| n == name) {
            Some(entry) => entry.1 = value.into(),
            None => b.inputs.push((name.into(), value.into())),
        }
    }

    #[test]
    fn nothing_changed_reports_nothing() {
        let (a, b) = (sample(), sample());
        let c = compare(&a, &b);
        assert_eq!(c.report(), "");
        assert!(!c.flagged());
    }

    #[test]
    fn tolerances_just_inside_and_just_past() {
        // share above the floor, then the floor above the share
        let cases = [
            (Class::Timing, 0.1, 0.10099, 0.10101),
            (Class::Timing, 0.01, 0.01049, 0.01051),
            (Class::Constraint, 0.1, 0.10199, 0.10201),
            (Class::Constraint, 0.01, 0.01099, 0.01101),
            (Class::Energy, 0.1, 0.10199, 0.10201),
            (Class::Energy, 0.0012, 0.00169, 0.00171),
            (Class::Energy, -0.0012, -0.00169, -0.00171),
        ];
        for (class, old, inside, past) in cases {
            assert!(ratio(class, old, inside) < 1.0, "{class:?} {old} {inside}");
            assert!(ratio(class, old, past) > 1.0, "{class:?} {old} {past}");
            assert!(ratio(class, inside, old) < 1.0 || (class == Class::Energy && old < 0.0));
        }
    }

    #[test]
    fn moved_value_against_a_hand_calculation() {
        let old = sample();
        let mut new = sample();
        set(&mut new, "option reltol", "1e-2");
        new.tables[1].values[3] = 0.0611;
        let c = compare(&old, &new);
        // 60.4 ps to 61.1 ps: 0.7 ps is 1.159% of 60.4, past 1% and past 0.5 ps
        let (m, why) = &c.moved[0];
        assert!((m.ratio - 0.7 / 0.604).abs() < 1e-9, "{}", m.ratio);
        assert_eq!(why, &vec!["option reltol 1e-4 -> 1e-2".to_string()]);
        let report = c.report();
        assert!(report.contains("| sky130_fd_sc_hd__nand2_1 | A to Y (combinational, negative_unate) | cell_fall | - | 0.5 ns | 0.0005 pF | 60.400 ps | 61.100 ps | +0.700 ps (+1.16%) | option reltol 1e-4 -> 1e-2 |"), "{report}");
        assert!(report.starts_with("changed input: option reltol 1e-4 -> 1e-2: largest move of a delay or slew +0.700 ps (+1.16%), 1.16 times its tolerance"), "{report}");
        assert!(report.ends_with("1 values past their tolerance\n"), "{report}");
        assert!(c.flagged());
    }

    #[test]
    fn changed_input_below_tolerance_is_printed_and_passes() {
        let old = sample();
        let mut new = sample();
        set(&mut new, "option reltol", "1e-2");
        new.tables[0].values[5] = 0.1088;
        let c = compare(&old, &new);
        assert!(!c.flagged());
        let report = c.report();
        assert!(report.contains("changed input: option reltol 1e-4 -> 1e-2: largest move of a delay or slew +0.100 ps (+0.09%), 0.09 times"), "{report}");
        assert_eq!(report.lines().count(), 1, "{report}");
    }

    #[test]
    fn largest_move_whichever_comes_first() {
        for first_larger in [true, false] {
            let old = sample();
            let mut new = sample();
            set(&mut new, "option reltol", "1e-2");
            let (a, b) = if first_larger { (0.0621, 0.1302) } else { (0.0606, 0.1327) };
            new.tables[1].values[3] = a;
            new.tables[1].values[5] = b;
            let c = compare(&old, &new);
            let m = c.changed[0].largest[0].as_ref().unwrap();
            assert_eq!(m.value, if first_larger { 3 } else { 5 }, "{m:?}");
        }
    }

    #[test]
    fn a_netlist_explains_only_its_own_cell() {
        let old = sample();
        let mut new = sample();
        set(&mut new, "netlist sky130_fd_sc_hd__clkinv_8", "ce");
        new.tables[0].values[0] = 0.0111;
        new.tables[1].values[0] = 0.0211;
        let c = compare(&old, &new);
        let causes: Vec<&str> = c.moved.iter().map(|(_, why)| why[0].as_str()).collect();
        assert_eq!(causes, ["netlist sky130_fd_sc_hd__clkinv_8 (content changed)", "unexplained"]);
        assert!(c.report().contains("unexplained: values moved with no changed input, the largest +1.000 ps"), "{}", c.report());
    }

    #[test]
    fn a_template_explains_only_tables_whose_decks_it_changed() {
        let old = sample();
        let mut new = sample();
        set(&mut new, "template arc.sp", "ab");
        set(&mut new, "template energy.sp", "bc");
        // the power table's decks changed, the clkinv_8 table's did not
        new.tables[3].decks = "e2".into();
        new.tables[3].values[0] = 0.0022;
        new.tables[0].values[0] = 0.0111;
        let c = compare(&old, &new);
        let causes: Vec<String> = c.moved.iter().map(|(_, why)| why.join("; ")).collect();
        assert_eq!(causes, ["unexplained", "template energy.sp (content changed)"]);
        new.tables[0].decks = "d2".into();
        let c = compare(&old, &new);
        assert_eq!(c.moved[0].1, vec!["template arc.sp (content changed)".to_string()]);
    }

    #[test]
    fn the_hold_template_explains_enable_and_energy_tables_whose_decks_it_changed() {
        let mut old = sample();
        let mut enable = line("sky130_fd_sc_hd__ebufn_2", "TE_B", "cell_rise", "", vec![0.05, 0.06, 0.07, 0.08, 0.09, 0.10]);
        enable.timing_type = "three_state_enable".into();
        let mut disable = enable.clone();
        disable.timing_type = "three_state_disable".into();
        disable.sense = "positive_unate".into();
        let mut energy = old.tables[3].clone();
        energy.cell = enable.cell.clone();
        energy.related = "TE_B".into();
        energy.pin = "Z".into();
        enable.pin = "Z".into();
        disable.pin = "Z".into();
        old.tables.extend([enable, disable, energy]);
        old.inputs.push(("template enable_hold.sp".into(), "ee".into()));
        old.inputs.push(("value hold.hold".into(), "2e-9".into()));
        let mut new = old.clone();
        set(&mut new, "template enable_hold.sp", "ef");
        set(&mut new, "value hold.hold", "3e-9");
        // nand2_1 cell_fall and rise_power, and ebufn_2 enable, disable and energy
        for k in [0, 3, 4, 5, 6] {
            new.tables[k].decks = "changed".into();
            new.tables[k].values[0] *= 2.0;
        }
        let c = compare(&old, &new);
        let causes: Vec<String> = c.moved.iter().map(|(m, why)| format!("{} {}", m.table, why.join("; "))).collect();
        let hold = "template enable_hold.sp (content changed); value hold.hold 2e-9 -> 3e-9";
        assert_eq!(causes, ["0 unexplained".to_string(), "3 unexplained".into(), format!("4 {hold}"), "5 unexplained".into(), format!("6 {hold}")]);
        assert_eq!(c.unrecorded, [0, 3, 5]);
    }

    #[test]
    fn the_energy_of_an_enable_arc_is_put_down_to_the_enable_definition() {
        let mut old = sample();
        let mut enable = line("sky130_fd_sc_hd__ebufn_2", "TE_B", "cell_rise", "", vec![0.05, 0.06, 0.07, 0.08, 0.09, 0.10]);
        enable.timing_type = "three_state_enable".into();
        let mut energy = old.tables[3].clone();
        energy.cell = enable.cell.clone();
        energy.related = "TE_B".into();
        old.tables.extend([enable, energy]);
        set(&mut old, "definition enable", "1");
        let mut new = old.clone();
        set(&mut new, "definition enable", "2");
        for k in [3, 5] {
            new.tables[k].values[0] *= 2.0;
        }
        let c = compare(&old, &new);
        let causes: Vec<String> = c.moved.iter().map(|(m, why)| format!("{} {}", m.table, why.join("; "))).collect();
        assert_eq!(causes, ["3 unexplained", "5 definition enable 1 -> 2"]);
    }

    #[test]
    fn the_tables_of_a_three_state_pin_are_put_down_to_its_load_definition() {
        let mut old = sample();
        let mut data = line("sky130_fd_sc_hd__ebufn_2", "A", "cell_rise", "", vec![0.05, 0.06, 0.07, 0.08, 0.09, 0.10]);
        data.pin = "Z".into();
        let mut disable = data.clone();
        disable.related = "TE_B".into();
        disable.timing_type = "three_state_disable".into();
        let mut energy = old.tables[3].clone();
        energy.cell = data.cell.clone();
        energy.pin = "Z".into();
        let mut other_pin = data.clone();
        other_pin.pin = "Y".into();
        old.tables.extend([data, disable, energy, other_pin]);
        let mut new = old.clone();
        set(&mut new, "definition three_state_load", "1");
        for k in [3, 4, 5, 6, 7] {
            new.tables[k].values[0] *= 2.0;
        }
        let c = compare(&old, &new);
        let causes: Vec<String> = c.moved.iter().map(|(m, why)| format!("{} {}", m.table, why.join("; "))).collect();
        let tag = "definition three_state_load (none) -> 1";
        assert_eq!(causes, ["3 unexplained".to_string(), format!("4 {tag}"), format!("5 {tag}"), format!("6 {tag}"), "7 unexplained".to_string()]);
    }

    #[test]
    fn a_definition_explains_only_its_kind() {
        let old = sample();
        let mut new = sample();
        set(&mut new, "definition worst", "2");
        new.tables[1].values[0] = 0.0211;
        new.tables[2].values[0] = 0.0211;
        new.tables[3].values[0] = 0.0022;
        let c = compare(&old, &new);
        let causes: Vec<String> = c.moved.iter().map(|(_, why)| why.join("; ")).collect();
        assert_eq!(causes, ["definition worst 1 -> 2", "unexplained", "unexplained"]);
    }

    #[test]
    fn unused_input_and_unrecorded_decks_are_named() {
        let old = sample();
        let mut new = sample();
        set(&mut new, "template leakage.sp", "ff");
        new.tables[0].decks = "d9".into();
        let report = compare(&old, &new).report();
        assert!(report.contains("changed input: template leakage.sp (new): no table of the baseline uses it"), "{report}");
        for other in ["template energy.sp", "value constraint.phase", "netlist sky130_fd_sc_hd__nand2_1", "definition constraint"] {
            let mut quiet = sample();
            set(&mut quiet, other, "99");
            quiet.tables[0].decks = "d9".into();
            let report = compare(&old, &quiet).report();
            assert!(report.contains("decks changed with no recorded input: 1 tables, the first sky130_fd_sc_hd__clkinv_8 A to Y cell_fall"), "{other}: {report}");
        }
        for rendered in ["template arc.sp", "value arc.settle", "option reltol", "models", "definition arc"] {
            let mut explained = sample();
            set(&mut explained, rendered, "99");
            explained.tables[0].decks = "d9".into();
            assert!(compare(&old, &explained).unrecorded.is_empty(), "{rendered}");
        }
    }

    /// One arc with one more point on its slew index
    fn with_extra_point(b: &mut Baseline) {
        for t in b.tables.iter_mut().filter(|t| t.cell.ends_with("clkinv_8")) {
            t.index_1 = vec![0.01, 0.2, 0.5];
            t.values = vec![0.0101, 0.0122, 0.0453, 0.0301, 0.0322, 0.0653, 0.0504, 0.0615, 0.1087];
        }
    }

    #[test]
    fn extra_index_point_in_either_run_is_an_index_change() {
        for extra_in_old in [true, false] {
            let (mut old, mut new) = (sample(), sample());
            set(&mut new, "refine depth", "3");
            with_extra_point(if extra_in_old { &mut old } else { &mut new });
            let c = compare(&old, &new);
            assert!(c.flagged() && c.moved.is_empty(), "{}", c.report());
            assert_eq!(c.reindexed.len(), 1);
            let report = c.report();
            let counts = if extra_in_old { "index_1 has 2 points against the baseline's 3 (added none, gone 0.2)" } else { "index_1 has 3 points against the baseline's 2 (added 0.2, gone none)" };
            assert!(report.contains(&format!("index changed: sky130_fd_sc_hd__clkinv_8 A to Y cell_fall (combinational, negative_unate): {counts}; not compared; cause: ")), "{report}");
            assert!(report.contains("refine depth 2 -> 3"), "{report}");
        }
    }

    #[test]
    fn index_point_moved_with_the_same_count_is_an_index_change() {
        let old = sample();
        let mut new = sample();
        new.tables[0].index_2 = vec![0.0005, 0.02, 0.1];
        let c = compare(&old, &new);
        assert_eq!((c.reindexed.len(), c.moved.len()), (1, 0), "{}", c.report());
        assert!(c.report().contains("index_2 has 3 points against the baseline's 3 (added 0.02, gone 0.01)"), "{}", c.report());
    }

    #[test]
    fn index_change_with_no_changed_input_is_unexplained() {
        let old = sample();
        let mut new = sample();
        with_extra_point(&mut new);
        assert!(compare(&old, &new).report().contains("not compared; cause: unexplained"));
    }

    /// mux2i_1 S to Y cell_fall: the when-less group of each sense, with
    /// unequal values, listed positive first or negative first
    fn select_groups(negative_first: bool) -> Baseline {
        let mut b = sample();
        let group = |sense: &str, values: Vec<f64>| {
            let mut l = crate::bench::baseline::tests::line("sky130_fd_sc_hd__mux2i_1", "S", "cell_fall", "", values);
            l.sense = sense.into();
            l
        };
        let positive = group("positive_unate", vec![0.0831, 0.0902, 0.1203, 0.1344, 0.1495, 0.2106]);
        let negative = group("negative_unate", vec![0.1167, 0.1298, 0.1569, 0.1720, 0.1871, 0.2512]);
        if negative_first {
            b.tables.extend([negative, positive]);
        } else {
            b.tables.extend([positive, negative]);
        }
        b
    }

    #[test]
    fn the_two_senses_of_an_arc_pair_by_sense_in_both_orders() {
        for (old_first, new_first) in [(false, true), (true, false), (false, false)] {
            let old = select_groups(old_first);
            let mut new = select_groups(new_first);
            set(&mut new, "definition worst", "2");
            let k = new.tables.iter().position(|t| t.cell.ends_with("mux2i_1") && t.sense == "negative_unate").unwrap();
            new.tables[k].values[0] = 0.1190;
            let c = compare(&old, &new);
            assert!(c.added.is_empty() && c.removed.is_empty() && c.reindexed.is_empty(), "{}", c.report());
            assert_eq!(c.moved.len(), 1, "{}", c.report());
            let (m, why) = &c.moved[0];
            assert_eq!((m.table, m.value, m.old, m.new), (k, 0, 0.1167, 0.1190));
            assert_eq!(why, &vec!["definition worst 1 -> 2".to_string()]);
            assert!(c.report().contains("| sky130_fd_sc_hd__mux2i_1 | S to Y (combinational, negative_unate) | cell_fall | - |"), "{}", c.report());
        }
    }

    #[test]
    fn a_template_changed_beside_a_split_group_is_not_its_cause() {
        let mut old = sample();
        let mut joint = crate::bench::baseline::tests::line("sky130_fd_sc_hd__mux2i_1", "S", "cell_fall", "", vec![0.1167, 0.1298, 0.1569, 0.1720, 0.1871, 0.2512]);
        joint.sense = "non_unate".into();
        old.tables.push(joint);
        let mut new = select_groups(false);
        set(&mut new, "definition worst", "2");
        set(&mut new, "template arc.sp", "ab");
        let c = compare(&old, &new);
        assert_eq!((c.added.len(), c.removed.len()), (2, 1), "{}", c.report());
        for (_, why) in c.added.iter().chain(&c.removed) {
            assert_eq!(why, &vec!["definition worst 1 -> 2".to_string()]);
        }

        // the arc's decks changed too
        for t in new.tables.iter_mut().filter(|t| t.cell.ends_with("mux2i_1")) {
            t.decks = "d2".into();
        }
        let c = compare(&old, &new);
        for (_, why) in c.added.iter().chain(&c.removed) {
            assert_eq!(why, &vec!["template arc.sp (content changed)".to_string(), "definition worst 1 -> 2".to_string()]);
        }
    }

    #[test]
    fn tables_added_and_removed_in_both_orders() {
        let old = sample();
        let mut new = sample();
        new.tables.remove(2);
        set(&mut new, "definition worst", "2");
        let c = compare(&old, &new);
        assert_eq!(c.removed.len(), 1);
        assert!(c.report().contains("table removed: sky130_fd_sc_hd__nand2_1 A to Y cell_fall when B (combinational, negative_unate); cause: "), "{}", c.report());
        let c = compare(&new, &old);
        assert_eq!((c.added.len(), c.removed.len()), (1, 0));
        assert!(c.flagged());
    }

    #[test]
    fn a_new_section_names_itself_and_not_each_model_file() {
        let mut old = sample();
        set(&mut old, "model corners/tt.spice", "34");
        let mut new = sample();
        set(&mut new, "section", "ss");
        set(&mut new, "model corners/ss.spice", "12");
        new.tables[0].values[0] = 0.0121;
        let c = compare(&old, &new);
        assert_eq!(c.moved[0].1, vec!["section tt -> ss".to_string()]);
        assert!(c.report().contains("section tt -> ss (with 2 model files that only one of the two reads)"), "{}", c.report());
        assert_eq!(c.changed.len(), 1, "{}", c.report());
        let mut moved = sample();
        set(&mut moved, "models", "/copy/sky130.lib.spice");
        set(&mut moved, "model corners/other.spice", "56");
        let report = compare(&sample(), &moved).report();
        assert!(report.contains("changed input: models (none) -> /copy/sky130.lib.spice (with 1 model files"), "{report}");
    }

    #[test]
    fn options_are_name_equals_value() {
        let settings = Settings::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("jointdelaywatch.toml")).unwrap();
        let change = |options: &[&str]| Change { options: options.iter().map(|o| o.to_string()).collect(), ..Change::default() };
        let s = change(&["reltol=1e-2", "METHOD=trap"]).apply(&settings, "tt_025C_1v80").unwrap();
        let corner = s.corner("tt_025C_1v80").unwrap();
        assert_eq!((corner.options["reltol"].as_str(), corner.options["method"].as_str()), ("1e-2", "trap"));
        for bad in ["reltol", "reltol=", "=1e-2", "rel tol=1e-2"] {
            assert!(change(&[bad]).apply(&settings, "tt_025C_1v80").is_err(), "{bad}");
        }
        assert!(change(&[]).apply(&settings, "nokit_025C_1v80").is_err());
    }
}
