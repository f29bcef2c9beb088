// Each test crate uses only some of these
#![allow(dead_code)]

use jointdelaywatch::measure::{CellNet, Setup};
use jointdelaywatch::spice::Runner;
use jointdelaywatch::{extract, flow, settings::Settings};
use std::path::{Path, PathBuf};

pub fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

pub fn settings() -> Settings {
    Settings::load(&root().join("jointdelaywatch.toml")).unwrap()
}

/// One cell extracted into a scratch build folder, with the tt_025C_1v80
/// setup and a runner of one worker.
pub struct Bench {
    pub setup: Setup,
    pub net: CellNet,
    pub runner: Runner,
    pub build: PathBuf,
}

/// An empty scratch folder of this test process
pub fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("jdw-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

pub fn bench(cell: &str, tag: &str) -> Bench {
    let build = scratch(tag);
    let settings = settings();
    let (kit, setup) = flow::setup(&settings, root(), "tt_025C_1v80").unwrap();
    extract::extract(&kit, root(), cell, &settings.extraction, &build.join("extracted")).unwrap();
    let net = flow::cell_net(root(), &build, cell).unwrap();
    let runner = Runner::new(&build, 1).unwrap();
    Bench { setup, net, runner, build }
}

impl Bench {
    /// A deck of our own: its title, the corner's models, the netlist,
    /// options and temperature, the supply, then the body.
    pub fn deck(&self, title: &str, body: &str) -> String {
        let mut text = format!("* {title}\n");
        for line in &self.setup.models {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str(&format!(
            ".include \"{}\"\n.option {} noinit\n.temp {}\nVvdd vdd 0 {}\n{body}.end\n",
            self.net.netlist.display(),
            self.setup.corner.option_card(),
            self.setup.corner.temp,
            self.setup.corner.vdd
        ));
        text
    }
}
