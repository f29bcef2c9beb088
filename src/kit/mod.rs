pub mod cells;
pub mod extract;
pub mod grid;
pub mod settings;

use anyhow::{Context, Result, anyhow, bail};
use liberty_parser::liberty::{Attribute, Group};
use liberty_parser::ast::Value;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

pub const KITS: &[&str] = &["sky130hd"];

/// Paths of the sky130_fd_sc_hd kit under $PDK_ROOT.
#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub pdk: PathBuf,
}

impl Kit {
    pub fn open(name: &str) -> Result<Kit> {
        if !KITS.contains(&name) {
            bail!("kit {name} is not on this machine (known: {})", KITS.join(", "));
        }
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        let pdk = Path::new(&root).join("sky130A");
        if !pdk.is_dir() {
            bail!("kit {name}: {} is not a folder (set PDK_ROOT)", pdk.display());
        }
        Ok(Kit { name: name.into(), pdk })
    }

    pub fn library(&self) -> PathBuf {
        self.pdk.join("libs.ref/sky130_fd_sc_hd")
    }

    pub fn models(&self) -> PathBuf {
        self.pdk.join("libs.tech/combined/sky130.lib.spice")
    }

    pub fn liberty(&self, corner: &str) -> PathBuf {
        self.library().join(format!("lib/sky130_fd_sc_hd__{corner}.lib"))
    }

    pub fn header(&self) -> PathBuf {
        self.liberty("tt_025C_1v80")
    }

    pub fn lef(&self) -> PathBuf {
        self.library().join("lef/sky130_fd_sc_hd.lef")
    }

    pub fn layout(&self, cell: &str) -> PathBuf {
        self.library().join(format!("mag/{cell}.mag"))
    }

    pub fn magicrc(&self) -> PathBuf {
        self.pdk.join("libs.tech/magic/sky130A.magicrc")
    }
}

// Section expansion

fn card(line: &str) -> Option<(String, Vec<String>)> {
    let trimmed = line.trim();
    if !trimmed.starts_with('.') {
        return None;
    }
    let mut words = trimmed.split_whitespace();
    let keyword = words.next()?.to_ascii_lowercase();
    let rest = words.map(|w| w.trim_matches(|c| c == '"' || c == '\'').to_string()).collect();
    Some((keyword, rest))
}

/// The lines of section `section` of a `.lib` file, with every `.include`
/// made an absolute path and every nested `.lib FILE SECTION` expanded.
pub fn expand_section(lib: &Path, section: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(lib)
        .with_context(|| format!("cannot read model library {}", lib.display()))?;
    let base = lib.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut found = false;
    let mut out = Vec::new();
    for line in text.lines() {
        let parsed = card(line);
        match parsed.as_ref().map(|(k, a)| (k.as_str(), a.as_slice())) {
            Some((".lib", [name])) if !inside && name.eq_ignore_ascii_case(section) => {
                inside = true;
                found = true;
            }
            Some((".endl", _)) if inside => {
                inside = false;
            }
            Some((".include" | ".inc", [file])) if inside => {
                out.push(format!(".include \"{}\"", base.join(file).display()));
            }
            Some((".lib", [file, nested])) if inside => {
                out.extend(expand_section(&base.join(file), nested)?);
            }
            _ if inside => {
                let trimmed = line.trim();
                if !trimmed.is_empty() && !trimmed.starts_with('*') {
                    out.push(trimmed.to_string());
                }
            }
            _ => {}
        }
    }
    if !found {
        bail!("model library {} has no section {section}", lib.display());
    }
    if inside {
        bail!("section {section} of {} has no .endl", lib.display());
    }
    Ok(out)
}

/// Most model files that one section may read, to stop an include loop.
const MODEL_FILES: usize = 10_000;

/// Every file that the cards read, followed through nested includes. A
/// nested path is taken from the folder of the path that includes it, as
/// ngspice does, and not from the folder that a link points into.
pub fn model_files(cards: &[String]) -> Result<Vec<PathBuf>> {
    let mut seen = BTreeSet::new();
    let mut order = Vec::new();
    let mut stack: Vec<PathBuf> = Vec::new();
    for line in cards {
        if let Some((k, args)) = card(line) {
            if (k == ".include" || k == ".inc") && args.len() == 1 {
                stack.push(PathBuf::from(&args[0]));
            }
        }
    }
    stack.reverse();
    while let Some(file) = stack.pop() {
        if !seen.insert(file.clone()) {
            continue;
        }
        if order.len() == MODEL_FILES {
            bail!("the model files include more than {MODEL_FILES} files (an include loop?), last {}", file.display());
        }
        let text = std::fs::read(&file).with_context(|| format!("model file {} is missing", file.display()))?;
        let text = String::from_utf8_lossy(&text);
        let base = file.parent().unwrap_or(Path::new(".")).to_path_buf();
        let mut nested = Vec::new();
        for line in text.lines() {
            if let Some((k, args)) = card(line) {
                if (k == ".include" || k == ".inc" || k == ".lib") && !args.is_empty() {
                    if k == ".lib" && args.len() == 1 {
                        continue;
                    }
                    nested.push(base.join(&args[0]));
                }
            }
        }
        order.push(file);
        nested.reverse();
        stack.extend(nested);
    }
    Ok(order)
}

// Liberty header

#[derive(Clone, Debug, PartialEq)]
pub struct Template {
    pub kind: String,
    pub name: String,
    pub variables: Vec<String>,
    pub indexes: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    pub template: String,
    pub name: Option<String>,
    pub slews: Vec<f64>,
    pub levels: Vec<f64>,
    pub times: Vec<Vec<f64>>,
}

impl Thresholds {
    /// Every share lies strictly between 0 and 1, each lower slew threshold
    /// below its upper one, and the derate is positive.
    pub fn check(&self) -> Result<()> {
        let shares = [
            ("input_threshold_pct_rise", self.input_rise),
            ("input_threshold_pct_fall", self.input_fall),
            ("output_threshold_pct_rise", self.output_rise),
            ("output_threshold_pct_fall", self.output_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_rise),
            ("slew_upper_threshold_pct_rise", self.slew_upper_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_fall),
            ("slew_upper_threshold_pct_fall", self.slew_upper_fall),
        ];
        for (key, share) in shares {
            if !(share > 0.0 && share < 1.0) {
                bail!("{key} is {}, not between 0 and 100", share * 100.0);
            }
        }
        for (edge, lower, upper) in [("rise", self.slew_lower_rise, self.slew_upper_rise), ("fall", self.slew_lower_fall, self.slew_upper_fall)] {
            if lower >= upper {
                bail!("slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}");
            }
        }
        if !(self.slew_derate > 0.0 && self.slew_derate.is_finite()) {
            bail!("slew_derate_from_library is {}, not a positive value", self.slew_derate);
        }
        Ok(())
    }
}

impl Waveform {
    /// Times at which the edge reaches each level, for an input slew in ns,
    /// interpolated linearly in slew (and extrapolated past the last point).
    pub fn times_at(&self, slew: f64) -> Vec<f64> {
        let n = self.slews.len();
        if n == 1 {
            return self.times[0].clone();
        }
        let mut k = 0;
        while k + 2 < n && slew > self.slews[k + 1] {
            k += 1;
        }
        let (s0, s1) = (self.slews[k], self.slews[k + 1]);
        let u = (slew - s0) / (s1 - s0);
        self.times[k]
            .iter()
            .zip(&self.times[k + 1])
            .map(|(a, b)| a + u * (b - a))
            .collect()
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

/// What the bench takes from the kit's tt Liberty: no table value.
#[derive(Clone, Debug)]
pub struct Header {
    pub source: PathBuf,
    pub simple: Vec<(String, String)>,
    pub capacitive_load_unit: (f64, String),
    pub thresholds: Thresholds,
    pub templates: Vec<Template>,
    pub waveform: Waveform,
    pub voltage_map: Vec<(String, f64)>,
    pub operating_conditions: (String, Vec<(String, String)>),
    pub library: Group,
}

const HEADER_SIMPLE: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "leakage_power_unit",
    "current_unit",
    "pulling_resistance_unit",
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_inout_pin_cap",
    "default_input_pin_cap",
    "default_max_transition",
    "default_output_pin_cap",
    "default_leakage_power_density",
];

/// Thresholds and process, written again unchanged in every library.
pub const THRESHOLD_KEYS: &[&str] = &[
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
];

pub fn value_text(value: &Value) -> String {
    match value {
        Value::Expression(s) => s.clone(),
        Value::String(s) => s.clone(),
        Value::Bool(b) => b.to_string(),
        Value::Float(f) => format!("{f}"),
        Value::FloatGroup(v) => v.iter().map(|f| format!("{f}")).collect::<Vec<_>>().join(", "),
    }
}

fn numbers(value: &Value) -> Result<Vec<f64>> {
    match value {
        Value::FloatGroup(v) => Ok(v.clone()),
        Value::Float(f) => Ok(vec![*f]),
        Value::String(s) | Value::Expression(s) => s
            .split(',')
            .map(|x| x.trim().parse::<f64>().map_err(|e| anyhow!("bad number {x:?}: {e}")))
            .collect(),
        Value::Bool(_) => bail!("expected numbers, found a boolean"),
    }
}

/// Group name without its quotes.
pub fn name_of(group: &Group) -> String {
    group.name.trim().trim_matches('"').to_string()
}

pub fn simple<'a>(group: &'a Group, name: &str) -> Option<&'a Value> {
    group.attributes.get(name).and_then(|list| {
        list.iter().find_map(|a| match a {
            Attribute::Simple(v) => Some(v),
            _ => None,
        })
    })
}

pub fn complex<'a>(group: &'a Group, name: &str) -> Option<&'a Vec<Value>> {
    group.attributes.get(name).and_then(|list| {
        list.iter().find_map(|a| match a {
            Attribute::Complex(v) => Some(v),
            _ => None,
        })
    })
}

pub fn index(group: &Group, name: &str) -> Result<Vec<f64>> {
    let values = complex(group, name)
        .ok_or_else(|| anyhow!("{} {:?} has no {name}", group.type_, group.name))?;
    let mut out = Vec::new();
    for v in values {
        out.extend(numbers(v)?);
    }
    Ok(out)
}

/// A table of a timing group, with indexes that increase and one value a point.
pub fn lookup_table(timing: &Group, kind: &str) -> Result<crate::kit::grid::Table> {
    let Some(group) = timing.subgroups.iter().find(|g| g.type_ == kind) else { bail!("a timing group has no {kind} table") };
    let index_1 = index(group, "index_1").with_context(|| format!("{kind} index_1"))?;
    let index_2 = index(group, "index_2").with_context(|| format!("{kind} index_2"))?;
    let flat = index(group, "values").with_context(|| format!("{kind} values"))?;
    let increasing = |v: &[f64]| !v.is_empty() && v.iter().all(|x| x.is_finite()) && v.windows(2).all(|w| w[0] < w[1]);
    if !increasing(&index_1) || !increasing(&index_2) {
        bail!("{kind} has an index that is empty, not finite or not increasing");
    }
    if flat.len() != index_1.len() * index_2.len() || flat.iter().any(|v| !v.is_finite()) {
        bail!("{kind} holds {} values for a {} by {} index", flat.len(), index_1.len(), index_2.len());
    }
    let values = flat.chunks(index_2.len()).map(|row| row.to_vec()).collect();
    Ok(crate::kit::grid::Table { index_1, index_2, values })
}

fn number(group: &Group, name: &str) -> Result<f64> {
    let v = simple(group, name)
        .ok_or_else(|| anyhow!("Liberty header has no {name}"))?;
    match v {
        Value::Float(f) => Ok(*f),
        other => value_text(other)
            .trim()
            .parse()
            .map_err(|_| anyhow!("Liberty header: {name} is not a number")),
    }
}

pub fn parse_liberty(path: &Path) -> Result<Group> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read Liberty file {}", path.display()))?;
    let parsed = liberty_parser::parse_lib(&text).map_err(|e| {
        let message = e.to_string();
        let short: String = message.chars().take(200).collect();
        anyhow!("cannot parse Liberty file {}: {short}", path.display())
    })?;
    parsed
        .0
        .into_iter()
        .find(|g| g.type_ == "library")
        .ok_or_else(|| anyhow!("Liberty file {} holds no library group", path.display()))
}

impl Header {
    pub fn read(path: &Path) -> Result<Header> {
        let library = parse_liberty(path)?;
        Header::from_group(path, library)
    }

    pub fn from_group(path: &Path, library: Group) -> Result<Header> {
        let mut simple_values = Vec::new();
        for name in HEADER_SIMPLE.iter().chain(THRESHOLD_KEYS) {
            let v = simple(&library, name)
                .ok_or_else(|| anyhow!("Liberty header {} has no {name}", path.display()))?;
            simple_values.push((name.to_string(), value_text(v)));
        }
        let unit = complex(&library, "capacitive_load_unit")
            .ok_or_else(|| anyhow!("Liberty header {} has no capacitive_load_unit", path.display()))?;
        let capacitive_load_unit = match unit.as_slice() {
            [scale, name] => (numbers(scale)?[0], value_text(name)),
            _ => bail!("Liberty header {}: capacitive_load_unit is garbled", path.display()),
        };
        let pct = |n: &str| number(&library, n).map(|x| x / 100.0).with_context(|| format!("Liberty header {}", path.display()));
        let thresholds = Thresholds {
            input_rise: pct("input_threshold_pct_rise")?,
            input_fall: pct("input_threshold_pct_fall")?,
            output_rise: pct("output_threshold_pct_rise")?,
            output_fall: pct("output_threshold_pct_fall")?,
            slew_lower_rise: pct("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: pct("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: pct("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: pct("slew_upper_threshold_pct_fall")?,
            slew_derate: number(&library, "slew_derate_from_library").with_context(|| format!("Liberty header {}", path.display()))?,
        };
        thresholds.check().with_context(|| format!("Liberty header {}", path.display()))?;
        let mut templates = Vec::new();
        for group in &library.subgroups {
            if group.type_ == "lu_table_template" || group.type_ == "power_lut_template" {
                let mut variables = Vec::new();
                let mut indexes = Vec::new();
                for k in 1..=3 {
                    if let Some(v) = simple(group, &format!("variable_{k}")) {
                        variables.push(value_text(v));
                        indexes.push(index(group, &format!("index_{k}")).unwrap_or_default());
                    }
                }
                templates.push(Template {
                    kind: group.type_.clone(),
                    name: name_of(group),
                    variables,
                    indexes,
                });
            }
        }
        let wave = library
            .subgroups
            .iter()
            .find(|g| g.type_ == "normalized_driver_waveform")
            .ok_or_else(|| anyhow!("Liberty header {} has no normalized_driver_waveform", path.display()))?;
        let slews = index(wave, "index_1")?;
        let levels = index(wave, "index_2")?;
        let flat = index(wave, "values")?;
        if flat.len() != slews.len() * levels.len() || slews.is_empty() || levels.len() < 2 {
            bail!("Liberty header {}: normalized_driver_waveform is garbled", path.display());
        }
        let increasing = |v: &[f64]| v.iter().all(|x| x.is_finite()) && v.windows(2).all(|w| w[0] < w[1]);
        if !increasing(&slews) || !increasing(&levels) || !flat.chunks(levels.len()).all(|row| increasing(row)) {
            bail!(
                "Liberty header {}: the indexes and each row of normalized_driver_waveform must increase strictly",
                path.display()
            );
        }
        let waveform = Waveform {
            template: name_of(wave),
            name: simple(wave, "driver_waveform_name").map(value_text),
            times: flat.chunks(levels.len()).map(|c| c.to_vec()).collect(),
            slews,
            levels,
        };
        let mut voltage_map = Vec::new();
        if let Some(list) = library.attributes.get("voltage_map") {
            for a in list {
                if let Attribute::Complex(v) = a {
                    if let [name, volts] = v.as_slice() {
                        voltage_map.push((value_text(name), numbers(volts)?[0]));
                    }
                }
            }
        }
        if voltage_map.is_empty() {
            bail!("Liberty header {} has no voltage_map", path.display());
        }
        let oc = library
            .subgroups
            .iter()
            .find(|g| g.type_ == "operating_conditions")
            .ok_or_else(|| anyhow!("Liberty header {} has no operating_conditions", path.display()))?;
        let operating_conditions = (
            name_of(oc),
            oc.attributes
                .iter()
                .filter_map(|(k, v)| match v.first() {
                    Some(Attribute::Simple(x)) => Some((k.clone(), value_text(x))),
                    _ => None,
                })
                .collect(),
        );
        Ok(Header {
            source: path.to_path_buf(),
            simple: simple_values,
            capacitive_load_unit,
            thresholds,
            templates,
            waveform,
            voltage_map,
            operating_conditions,
            library,
        })
    }

    pub fn get(&self, name: &str) -> Option<&str> {
        self.simple.iter().find(|(k, _)| k == name).map(|(_, v)| v.as_str())
    }

    pub fn cell(&self, name: &str) -> Result<&Group> {
        self.library
            .subgroups
            .iter()
            .find(|g| g.type_ == "cell" && name_of(g) == name)
            .ok_or_else(|| anyhow!("kit Liberty {} has no cell {name}", self.source.display()))
    }

    /// A pin group of a kit cell.
    pub fn pin(&self, cell: &str, pin: &str) -> Result<&Group> {
        self.cell(cell)?
            .subgroups
            .iter()
            .find(|g| g.type_ == "pin" && name_of(g) == pin)
            .ok_or_else(|| anyhow!("kit cell {cell} has no pin {pin}"))
    }

    /// The kit's index grid of an arc (index_1 slews, index_2 loads).
    pub fn arc_grid(&self, cell: &str, related: &str, pin: &str) -> Result<(Vec<f64>, Vec<f64>)> {
        let pin_group = self.pin(cell, pin)?;
        for timing in pin_group.subgroups.iter().filter(|g| g.type_ == "timing") {
            let rel = simple(timing, "related_pin").map(value_text).unwrap_or_default();
            if rel != related {
                continue;
            }
            if let Some(table) = timing.subgroups.iter().find(|g| g.type_ == "cell_rise" || g.type_ == "cell_fall") {
                return Ok((index(table, "index_1")?, index(table, "index_2")?));
            }
        }
        bail!("kit cell {cell} has no timing table from {related} to {pin}")
    }
}

/// Cell area from the kit LEF (SIZE W BY H).
pub fn lef_area(lef: &Path, cell: &str) -> Result<f64> {
    let text = std::fs::read_to_string(lef)
        .with_context(|| format!("cannot read LEF {}", lef.display()))?;
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["SIZE", w, "BY", h, ..] if inside => {
                let w: f64 = w.parse().context("LEF SIZE width")?;
                let h: f64 = h.trim_end_matches(';').parse().context("LEF SIZE height")?;
                return Ok(w * h);
            }
            _ => {}
        }
    }
    bail!("LEF {} has no SIZE for {cell}", lef.display())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn waveform_times_off_grid_and_past_the_last_slew() {
        // Every entry differs and the shape changes with slew
        let w = Waveform {
            template: "t".into(),
            name: None,
            slews: vec![0.1, 0.2, 0.4],
            levels: vec![0.0, 0.5, 1.0],
            times: vec![vec![0.0, 0.10, 0.20], vec![0.0, 0.25, 0.40], vec![0.0, 0.45, 0.90]],
        };
        assert_eq!(w.times_at(0.2), vec![0.0, 0.25, 0.40]);
        let t = w.times_at(0.3);
        assert!((t[1] - 0.35).abs() < 1e-12 && (t[2] - 0.65).abs() < 1e-12, "{t:?}");
        let t = w.times_at(0.15);
        assert!((t[1] - 0.175).abs() < 1e-12 && (t[2] - 0.30).abs() < 1e-12, "{t:?}");
        let t = w.times_at(0.5);
        assert!((t[1] - 0.55).abs() < 1e-12 && (t[2] - 1.15).abs() < 1e-12, "{t:?}");
    }
}
