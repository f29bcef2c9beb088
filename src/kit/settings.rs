use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Refine {
    pub depth: usize,
    pub percent: f64,
    pub ps: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub vdd: f64,
    pub temp: f64,
    pub window_ns: f64,
    pub options: BTreeMap<String, String>,
    /// Model library in place of the kit's combined sky130.lib.spice
    #[serde(default)]
    pub models: Option<PathBuf>,
}

impl Corner {
    /// The ngspice options of the corner as one `.option` card body.
    pub fn option_card(&self) -> String {
        self.options
            .iter()
            .map(|(k, v)| format!("{k}={v}"))
            .collect::<Vec<_>>()
            .join(" ")
    }
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Settings {
    pub kit: String,
    pub extraction: String,
    pub cells: Vec<String>,
    pub refine: Refine,
    pub corner: Vec<Corner>,
}

impl Settings {
    pub fn load(path: &Path) -> Result<Settings> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read settings {}", path.display()))?;
        let s: Settings = toml::from_str(&text)
            .with_context(|| format!("settings {} are garbled", path.display()))?;
        if s.extraction != "rc" && s.extraction != "c" {
            bail!("settings: extraction must be \"rc\" or \"c\", not {:?}", s.extraction);
        }
        Ok(s)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        match self.corner.iter().find(|c| c.name == name) {
            Some(c) => Ok(c),
            None => bail!(
                "no corner {name} in the settings (known: {})",
                self.corner.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(", ")
            ),
        }
    }
}
