use crate::characterise::flow::{Characterised, Grids, TABLE_NAMES, Tables};
use crate::characterise::{DEFINITIONS, constraint, measure, power};
use crate::kit::grid::Table;
use crate::kit::cells::Sense;
use crate::kit::settings::{Corner, Settings};
use crate::liberty::{WHEN_SPREAD, scalar_zero, writes_states};
use crate::run::cache::{sign, signed_body};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

const TITLE: &str = "# jointdelaywatch baseline";
const COLUMNS: &str = "# table\tcell\trelated_pin\tpin\ttiming_type\ttiming_sense\tkind\twhen\tindex_1\tindex_2\tvalues\tdecks";

/// Inputs every baseline names
const REQUIRED: [&str; 6] = ["corner", "section", "vdd", "temp", "cells", "program"];

/// One table of a library, values row by row
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub cell: String,
    pub related: String,
    pub pin: String,
    pub timing_type: String,
    /// Empty for groups without a sense
    pub sense: String,
    pub kind: String,
    /// Empty for a when-less group
    pub when: String,
    /// Empty for a scalar
    pub index_1: Vec<f64>,
    /// Empty for a scalar or a table of one index
    pub index_2: Vec<f64>,
    pub values: Vec<f64>,
    /// Digest of the decks behind the table
    pub decks: String,
}

/// What a table is, for its tolerance and the inputs it uses
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Class {
    Timing = 0,
    Constraint = 1,
    Energy = 2,
}

impl Line {
    pub fn key(&self) -> [&str; 7] {
        [&self.cell, &self.related, &self.pin, &self.timing_type, &self.sense, &self.kind, &self.when]
    }

    /// The arc and class of table that a table belongs to, whatever its
    /// sense, kind and `when`
    pub fn arc_key(&self) -> [&str; 5] {
        let class = match self.class() {
            Class::Timing => "timing",
            Class::Constraint => "constraint",
            Class::Energy => "energy",
        };
        [&self.cell, &self.related, &self.pin, &self.timing_type, class]
    }

    /// The table as a person reads it
    pub fn label(&self) -> String {
        let when = if self.when.is_empty() { String::new() } else { format!(" when {}", self.when) };
        let sense = if self.sense.is_empty() { String::new() } else { format!(", {}", self.sense) };
        format!("{} {} to {} {}{when} ({}{sense})", self.cell, self.related, self.pin, self.kind, self.timing_type)
    }

    pub fn class(&self) -> Class {
        match self.kind.as_str() {
            "rise_power" | "fall_power" => Class::Energy,
            "rise_constraint" | "fall_constraint" => Class::Constraint,
            _ => Class::Timing,
        }
    }

    /// Deck templates that make the table. `held` says whether its decks
    /// start from the hold of an enable arc: the enable arc's own tables
    /// and its energy.
    pub fn templates(&self, held: bool) -> &'static [&'static str] {
        match (self.class(), held) {
            (Class::Timing, true) => &["arc.sp", "enable_hold.sp"],
            (Class::Timing, false) => &["arc.sp"],
            (Class::Energy, true) => &["energy.sp", "enable_hold.sp"],
            (Class::Energy, false) => &["energy.sp"],
            (Class::Constraint, _) => &["constraint.sp"],
        }
    }

    /// Deck families whose rendered values make the table
    pub fn families(&self, held: bool) -> &'static [&'static str] {
        match (self.class(), held) {
            (Class::Timing, true) => &["arc", "hold"],
            (Class::Timing, false) => &["arc"],
            (Class::Energy, true) => &["arc", "hold", "energy"],
            (Class::Energy, false) => &["arc", "energy"],
            (Class::Constraint, _) => &["constraint"],
        }
    }

    /// Definition tags of the methods behind the table. `three_state` says
    /// whether its pin is a three-state output.
    pub fn definitions(&self, held: bool, three_state: bool) -> Vec<&'static str> {
        let mut tags = self.method_definitions(held);
        if three_state && self.class() != Class::Constraint {
            tags.push("three_state_load");
        }
        tags
    }

    fn method_definitions(&self, held: bool) -> Vec<&'static str> {
        match (self.class(), self.timing_type.as_str()) {
            (Class::Energy, _) if held => vec!["energy", "enable"],
            (Class::Energy, _) => vec!["energy"],
            (Class::Constraint, "min_pulse_width") => vec!["constraint", "pulse_width"],
            (Class::Constraint, _) => vec!["constraint"],
            (Class::Timing, "rising_edge") => vec!["arc", "clock"],
            (Class::Timing, "three_state_enable") => vec!["arc", "enable"],
            (Class::Timing, "three_state_disable") => vec!["arc", "disable"],
            (Class::Timing, _) if self.when.is_empty() => vec!["arc", "worst"],
            (Class::Timing, _) => vec!["arc"],
        }
    }

    /// Row and column of a value
    pub fn position(&self, k: usize) -> (usize, usize) {
        let columns = self.index_2.len().max(1);
        (k / columns, k % columns)
    }

    /// Values a table of this index must hold
    fn size(&self) -> usize {
        self.index_1.len().max(1) * self.index_2.len().max(1)
    }
}

/// A baseline: the inputs of the run that made it, then every table
#[derive(Clone, Debug, PartialEq)]
pub struct Baseline {
    pub inputs: Vec<(String, String)>,
    pub tables: Vec<Line>,
}

/// The baseline of a corner in a folder of baselines
pub fn lookup(dir: &Path, corner: &str) -> PathBuf {
    dir.join(format!("{corner}.tsv"))
}

fn list(values: &[f64]) -> String {
    if values.is_empty() {
        return "-".into();
    }
    values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(",")
}

fn word(text: &str) -> &str {
    if text.is_empty() { "-" } else { text }
}

impl Baseline {
    pub fn input(&self, name: &str) -> Option<&str> {
        self.inputs.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }

    pub fn corner(&self) -> &str {
        self.input("corner").unwrap_or_default()
    }

    /// The cells that the baseline's run characterised
    pub fn cells(&self) -> Vec<String> {
        self.input("cells").unwrap_or_default().split(',').map(str::to_string).collect()
    }

    pub fn render(&self, note: &str) -> String {
        let mut text = format!("{TITLE} of {}, {note}\n{COLUMNS}\n", self.corner());
        for (name, value) in &self.inputs {
            text.push_str(&format!("input\t{name}\t{value}\n"));
        }
        for t in &self.tables {
            let fields = [
                "table",
                &t.cell,
                &t.related,
                &t.pin,
                &t.timing_type,
                word(&t.sense),
                &t.kind,
                word(&t.when),
                &list(&t.index_1),
                &list(&t.index_2),
                &list(&t.values),
                &t.decks,
            ];
            text.push_str(&fields.join("\t"));
            text.push('\n');
        }
        sign(text)
    }

    pub fn read(path: &Path) -> Result<Baseline> {
        let bytes = std::fs::read(path).with_context(|| format!("cannot read baseline {}", path.display()))?;
        Baseline::parse(&bytes).map_err(|why| anyhow::anyhow!("baseline {} is damaged: {why}", path.display()))
    }

    /// A whole baseline, or what is wrong with it
    pub fn parse(bytes: &[u8]) -> Result<Baseline, String> {
        let body = signed_body(bytes).map_err(|why| format!("{why}: it was cut short or changed after it was written"))?;
        let mut lines = body.lines().enumerate();
        if !lines.next().is_some_and(|(_, l)| l.starts_with(TITLE)) {
            return Err("its first line is not the baseline title".into());
        }
        if lines.next().map(|(_, l)| l) != Some(COLUMNS) {
            return Err("its second line does not name the columns".into());
        }
        let mut inputs: Vec<(String, String)> = Vec::new();
        let mut tables: Vec<Line> = Vec::new();
        let mut keys = BTreeSet::new();
        for (k, text) in lines {
            let at = |why: String| format!("line {}: {why}", k + 1);
            let fields: Vec<&str> = text.split('\t').collect();
            match fields[0] {
                "input" if tables.is_empty() => {
                    let [_, name, value] = fields[..] else {
                        return Err(at(format!("an input line has {} fields, not 3", fields.len())));
                    };
                    if name.is_empty() || value.is_empty() {
                        return Err(at("an input without a name or a value".into()));
                    }
                    if inputs.iter().any(|(n, _)| n == name) {
                        return Err(at(format!("input {name} is named twice")));
                    }
                    inputs.push((name.to_string(), value.to_string()));
                }
                "table" => {
                    let line = parse_table(&fields).map_err(at)?;
                    if !keys.insert(line.key().map(str::to_string)) {
                        return Err(at(format!("table {} is there twice", line.label())));
                    }
                    tables.push(line);
                }
                "input" => return Err(at("an input line after the tables".into())),
                _ => return Err(at(format!("cannot read {:?}", text.chars().take(40).collect::<String>()))),
            }
        }
        let baseline = Baseline { inputs, tables };
        if let Some(missing) = REQUIRED.iter().find(|name| baseline.input(name).is_none()) {
            return Err(format!("it names no {missing}"));
        }
        if baseline.tables.is_empty() {
            return Err("it holds no table".into());
        }
        Ok(baseline)
    }

    /// Index points of every arc, power group and constraint. The tables
    /// of one of them share one index, or the baseline cannot be rerun.
    pub fn grids(&self) -> Result<Grids> {
        let mut grids = Grids::default();
        let mut seen: BTreeMap<String, ((Vec<f64>, Vec<f64>), String)> = BTreeMap::new();
        for t in &self.tables {
            if t.index_1.is_empty() {
                continue;
            }
            let index = (t.index_1.clone(), t.index_2.clone());
            let group = match t.class() {
                Class::Timing => {
                    let key = [t.cell.clone(), t.related.clone(), t.pin.clone(), t.timing_type.clone()];
                    grids.arcs.insert(key.clone(), index.clone());
                    key.join(" ")
                }
                Class::Energy => {
                    let key = [t.cell.clone(), t.related.clone(), t.pin.clone()];
                    grids.energy.insert(key.clone(), index.clone());
                    format!("{} internal_power", key.join(" "))
                }
                Class::Constraint => {
                    let pin = if t.timing_type == "min_pulse_width" { &t.related } else { &t.pin };
                    let key = [t.cell.clone(), pin.clone(), t.timing_type.clone()];
                    grids.constraints.insert(key.clone(), index.clone());
                    key.join(" ")
                }
            };
            match seen.get(&group) {
                Some((held, first)) if *held != index => {
                    bail!("the baseline gives {group} two indexes, one in {first} and another in {}", t.label())
                }
                Some(_) => {}
                None => {
                    seen.insert(group, (index, t.label()));
                }
            }
        }
        Ok(grids)
    }
}

fn numbers(field: &str, what: &str) -> Result<Vec<f64>, String> {
    if field == "-" {
        return Ok(Vec::new());
    }
    field
        .split(',')
        .map(|w| w.parse::<f64>().ok().filter(|x| x.is_finite()).ok_or_else(|| format!("{what} holds {w:?}, not a finite number")))
        .collect()
}

fn parse_table(fields: &[&str]) -> Result<Line, String> {
    let [_, cell, related, pin, timing_type, sense, kind, when, index_1, index_2, values, decks] = fields[..] else {
        return Err(format!("a table line has {} fields, not 12", fields.len()));
    };
    let text = |w: &str| if w == "-" { String::new() } else { w.to_string() };
    let line = Line {
        cell: cell.into(),
        related: related.into(),
        pin: pin.into(),
        timing_type: timing_type.into(),
        sense: text(sense),
        kind: kind.into(),
        when: text(when),
        index_1: numbers(index_1, "index_1")?,
        index_2: numbers(index_2, "index_2")?,
        values: numbers(values, "values")?,
        decks: decks.into(),
    };
    if [cell, related, pin, timing_type, kind, decks].iter().any(|w| w.is_empty() || *w == "-") {
        return Err(format!("table {} lacks a name", line.label()));
    }
    if line.index_1.is_empty() && !line.index_2.is_empty() {
        return Err(format!("table {} has an index_2 without an index_1", line.label()));
    }
    for (name, index) in [("index_1", &line.index_1), ("index_2", &line.index_2)] {
        if index.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!("{name} of table {} does not increase", line.label()));
        }
    }
    if line.values.len() != line.size() {
        return Err(format!(
            "table {} holds {} values for its {} by {} index",
            line.label(),
            line.values.len(),
            line.index_1.len(),
            line.index_2.len()
        ));
    }
    Ok(line)
}

fn two_d(cell: &str, related: &str, pin: &str, timing_type: &str, sense: &str, kind: &str, when: &str, t: &Table, decks: &str) -> Line {
    Line {
        cell: cell.into(),
        related: related.into(),
        pin: pin.into(),
        timing_type: timing_type.into(),
        sense: sense.into(),
        kind: kind.into(),
        when: when.into(),
        index_1: t.index_1.clone(),
        index_2: t.index_2.clone(),
        values: t.values.concat(),
        decks: decks.into(),
    }
}

/// Every table that the Liberty writer writes for these cells, in its order
pub fn tables(run: &Characterised) -> Vec<Line> {
    let mut out = Vec::new();
    for cell in &run.cells {
        let name = cell.name.as_str();
        if let Some(flop) = &cell.constraints {
            for (timing_type, pair) in [("setup_rising", &flop.setup), ("hold_rising", &flop.hold)] {
                for (kind, t) in [("rise_constraint", &pair[0]), ("fall_constraint", &pair[1])] {
                    let decks = flop.decks.get(&format!("{timing_type}_{kind}")).cloned().unwrap_or_default();
                    out.push(two_d(name, &flop.clock, &flop.data, timing_type, "", kind, "", t, &decks));
                }
            }
            for (k, kind) in ["rise_constraint", "fall_constraint"].iter().enumerate() {
                out.push(Line {
                    cell: name.into(),
                    related: flop.clock.clone(),
                    pin: flop.clock.clone(),
                    timing_type: "min_pulse_width".into(),
                    sense: String::new(),
                    kind: kind.to_string(),
                    when: String::new(),
                    index_1: flop.pulse_index.clone(),
                    index_2: Vec::new(),
                    values: flop.pulse_width[k].clone(),
                    decks: flop.decks.get(&format!("min_pulse_width_{kind}")).cloned().unwrap_or_default(),
                });
            }
        }
        for output in &cell.outputs {
            for power in cell.power.iter().filter(|p| p.pin == output.name) {
                let when = power.when.clone().unwrap_or_default();
                for (kind, t) in [("rise_power", &power.rise), ("fall_power", &power.fall)] {
                    out.push(two_d(name, &power.related, &power.pin, "internal_power", "", kind, &when, t, &power.decks));
                }
            }
            for arc in cell.arcs.iter().filter(|a| a.pin == output.name) {
                let timing_type = arc.timing.liberty();
                let mut groups: Vec<(String, Sense, &Tables)> = arc.defaults.iter().map(|(sense, t)| (String::new(), *sense, t)).collect();
                if writes_states(arc) {
                    groups.extend(arc.states.iter().map(|(when, sense, t)| (when.clone(), *sense, t)));
                }
                for (when, sense, tables) in groups {
                    for (k, kind) in TABLE_NAMES.iter().enumerate() {
                        let mut line = two_d(name, &arc.related, &arc.pin, timing_type, sense.liberty(), kind, &when, &tables[k], &arc.decks);
                        if scalar_zero(arc.timing, k) {
                            line.index_1.clear();
                            line.index_2.clear();
                            line.values = vec![0.0];
                        }
                        out.push(line);
                    }
                }
            }
        }
    }
    out
}

/// A path with its `.` and `..` taken out by their names alone, as ngspice
/// resolves an include
fn lexical(path: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for part in path.components() {
        match part {
            std::path::Component::CurDir => {}
            std::path::Component::ParentDir if out.file_name().is_some() => {
                out.pop();
            }
            other => out.push(other),
        }
    }
    out
}

/// The path of a model file from its library's folder, so that a copy of
/// the kit pairs file for file
fn model_name(library: &Path, file: &Path) -> String {
    let base = lexical(library.parent().unwrap_or(Path::new("")));
    let file = lexical(file);
    let shared = base.components().zip(file.components()).take_while(|(a, b)| a == b).count();
    if shared <= 1 {
        return file.display().to_string();
    }
    let mut name = PathBuf::new();
    for _ in shared..base.components().count() {
        name.push("..");
    }
    name.extend(file.components().skip(shared));
    name.display().to_string()
}

/// The inputs of a run, each named once
pub fn inputs(settings: &Settings, corner: &Corner, cells: &[String], run: &Characterised) -> Vec<(String, String)> {
    let facts = &run.inputs;
    let mut out: Vec<(String, String)> = vec![
        ("corner".into(), corner.name.clone()),
        ("section".into(), corner.section.clone()),
        ("vdd".into(), corner.vdd.to_string()),
        ("temp".into(), corner.temp.to_string()),
        ("extraction".into(), settings.extraction.clone()),
        ("cells".into(), cells.join(",")),
        ("program".into(), format!("jointdelaywatch {}", env!("CARGO_PKG_VERSION"))),
        ("ngspice".into(), facts.simulator.version.clone()),
        ("ngspice_digest".into(), facts.simulator.digest.clone()),
        ("models".into(), facts.models.display().to_string()),
    ];
    for (file, hash) in &facts.model_files {
        out.push((format!("model {}", model_name(&facts.models, file)), hash.clone()));
    }
    let header_name = facts.header.0.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    out.push((format!("header {header_name}"), facts.header.1.clone()));
    for (cell, netlist, lumped) in &facts.netlists {
        out.push((format!("netlist {cell}"), netlist.clone()));
        if let Some(hash) = lumped {
            out.push((format!("lumped {cell}"), hash.clone()));
        }
    }
    for (name, value) in &corner.options {
        out.push((format!("option {name}"), value.clone()));
    }
    for (name, hash) in &facts.templates {
        out.push((format!("template {name}"), hash.clone()));
    }
    out.push(("value arc.window_ns".into(), corner.window_ns.to_string()));
    let families = [("arc", measure::rendered()), ("hold", measure::hold_rendered()), ("energy", power::rendered()), ("constraint", constraint::rendered())];
    for (family, values) in families {
        for (name, value) in values {
            out.push((format!("value {family}.{name}"), value));
        }
    }
    out.push(("value constraint.window_ns".into(), corner.window_ns.to_string()));
    out.push(("value liberty.when_spread".into(), WHEN_SPREAD.to_string()));
    for (tag, version) in DEFINITIONS {
        out.push((format!("definition {tag}"), version.to_string()));
    }
    out.push(("refine depth".into(), settings.refine.depth.to_string()));
    out.push(("refine percent".into(), settings.refine.percent.to_string()));
    out.push(("refine ps".into(), settings.refine.ps.to_string()));
    out
}

impl Baseline {
    pub fn of_run(settings: &Settings, corner: &Corner, cells: &[String], run: &Characterised) -> Baseline {
        Baseline { inputs: inputs(settings, corner, cells, run), tables: tables(run) }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub fn line(cell: &str, related: &str, kind: &str, when: &str, values: Vec<f64>) -> Line {
        Line {
            cell: cell.into(),
            related: related.into(),
            pin: "Y".into(),
            timing_type: "combinational".into(),
            sense: "negative_unate".into(),
            kind: kind.into(),
            when: when.into(),
            index_1: vec![0.01, 0.5],
            index_2: vec![0.0005, 0.01, 0.1],
            values,
            decks: "d1".into(),
        }
    }

    pub fn sample() -> Baseline {
        let inputs = [
            ("corner", "tt_025C_1v80"),
            ("section", "tt"),
            ("vdd", "1.8"),
            ("temp", "25"),
            ("cells", "sky130_fd_sc_hd__clkinv_8,sky130_fd_sc_hd__nand2_1"),
            ("program", "jointdelaywatch 0.1.0"),
            ("option reltol", "1e-4"),
            ("template arc.sp", "aa"),
            ("template energy.sp", "bb"),
            ("netlist sky130_fd_sc_hd__clkinv_8", "cc"),
            ("netlist sky130_fd_sc_hd__nand2_1", "dd"),
            ("definition worst", "1"),
            ("definition energy", "1"),
            ("refine depth", "2"),
        ];
        let mut power = line("sky130_fd_sc_hd__nand2_1", "A", "rise_power", "", vec![0.0012, 0.0013, 0.0021, 0.0016, 0.0017, 0.0025]);
        power.timing_type = "internal_power".into();
        power.sense = String::new();
        power.decks = "e1".into();
        Baseline {
            inputs: inputs.iter().map(|(n, v)| (n.to_string(), v.to_string())).collect(),
            tables: vec![
                line("sky130_fd_sc_hd__clkinv_8", "A", "cell_fall", "", vec![0.0101, 0.0122, 0.0453, 0.0504, 0.0615, 0.1087]),
                line("sky130_fd_sc_hd__nand2_1", "A", "cell_fall", "", vec![0.0201, 0.0232, 0.0553, 0.0604, 0.0725, 0.1297]),
                line("sky130_fd_sc_hd__nand2_1", "A", "cell_fall", "B", vec![0.0201, 0.0232, 0.0553, 0.0604, 0.0725, 0.1297]),
                power,
            ],
        }
    }

    /// A baseline's text edited, with its digest made again
    pub fn edited(text: &str, from: &str, to: &str) -> String {
        let body = signed_body(text.as_bytes()).unwrap();
        assert!(body.contains(from), "{from}");
        sign(body.replacen(from, to, 1))
    }

    #[test]
    fn baseline_reads_back_whole() {
        let b = sample();
        let text = b.render("test");
        assert_eq!(Baseline::parse(text.as_bytes()).unwrap(), b);
        assert!(text.contains("\tsky130_fd_sc_hd__nand2_1\tA\tY\tcombinational\tnegative_unate\tcell_fall\tB\t0.01,0.5\t0.0005,0.01,0.1\t"));
    }

    #[test]
    fn truncated_or_edited_baseline_fails() {
        let text = sample().render("test");
        let cut = &text.as_bytes()[..text.len() / 2];
        assert!(Baseline::parse(cut).unwrap_err().contains("cut short"));
        let changed = text.replacen("0.0604", "0.0605", 1);
        assert!(Baseline::parse(changed.as_bytes()).unwrap_err().contains("does not match its digest"));
        assert!(Baseline::parse(b"").is_err());
        assert!(Baseline::parse(&[0xff, 0xfe]).unwrap_err().contains("not text"));
    }

    #[test]
    fn garbled_lines_fail_by_name_even_with_a_good_digest() {
        let text = sample().render("test");
        let cases = [
            ("0.0604,", "0.06o4,", "not a finite number"),
            ("0.0604,", "NaN,", "not a finite number"),
            ("0.0604,", "inf,", "not a finite number"),
            ("0.0604,0.0725,0.1297", "0.0604,0.0725", "holds 5 values for its 2 by 3 index"),
            ("0.01,0.5\t", "0.5,0.01\t", "does not increase"),
            ("0.0005,0.01,0.1", "0.0005,0.01,0.01", "does not increase"),
            ("input\tvdd\t1.8\n", "", "names no vdd"),
            ("input\tvdd\t1.8\n", "input\tvdd\n", "has 2 fields"),
            ("input\ttemp\t25\n", "input\tvdd\t25\n", "named twice"),
            ("\tcell_fall\tB\t", "\tcell_fall\t-\t", "is there twice"),
            ("table\tsky130_fd_sc_hd__clkinv_8", "tabel\tsky130_fd_sc_hd__clkinv_8", "cannot read"),
            ("# jointdelaywatch baseline", "# a baseline", "title"),
        ];
        for (from, to, says) in cases {
            let e = Baseline::parse(edited(&text, from, to).as_bytes()).unwrap_err();
            assert!(e.contains(says), "{from:?} -> {to:?}: {e}");
        }
        let late = format!("{}input\textra\t1\n", signed_body(text.as_bytes()).unwrap());
        assert!(Baseline::parse(sign(late).as_bytes()).unwrap_err().contains("after the tables"));
    }

    #[test]
    fn one_arc_on_two_indexes_cannot_be_rerun() {
        let mut b = sample();
        assert_eq!(b.grids().unwrap().arcs.len(), 2);
        b.tables[2].index_1 = vec![0.01, 0.6];
        let e = format!("{:#}", b.grids().unwrap_err());
        assert!(e.contains("two indexes") && e.contains("when B"), "{e}");
    }

    #[test]
    fn model_files_are_named_from_their_library() {
        let library = Path::new("/copy/libs.tech/combined/sky130.lib.spice");
        assert_eq!(model_name(library, Path::new("/copy/libs.tech/combined/continuous/models_fet.spice")), "continuous/models_fet.spice");
        assert_eq!(model_name(library, library), "sky130.lib.spice");
        let nested = Path::new("/copy/libs.tech/combined/corners/../../../libs.ref/spice/x.spice");
        assert_eq!(model_name(library, nested), "../../libs.ref/spice/x.spice");
        assert_eq!(model_name(library, Path::new("/copy/libs.tech/combined/./corners/tt.spice")), "corners/tt.spice");
        assert_eq!(model_name(Path::new("sky130.lib.spice"), Path::new("/elsewhere/x.spice")), "/elsewhere/x.spice");
    }
}
