// Each test crate uses only some of these
#![allow(dead_code)]

use jointdelaywatch::characterise::measure::{CellNet, HOLD, HOLD_EDGE, START, Setup};
use jointdelaywatch::run::cache;
use jointdelaywatch::run::spice::{Runner, Session, all_ok};
use jointdelaywatch::characterise::flow;
use jointdelaywatch::kit::{extract, settings::Settings};
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicBool, Ordering};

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
    pub build: Scratch,
}

/// A scratch folder, removed when its test passes and kept for a look when
/// it fails
pub struct Scratch(PathBuf);

impl std::ops::Deref for Scratch {
    type Target = PathBuf;
    fn deref(&self) -> &PathBuf {
        &self.0
    }
}

impl AsRef<Path> for Scratch {
    fn as_ref(&self) -> &Path {
        &self.0
    }
}

impl Drop for Scratch {
    fn drop(&mut self) {
        if std::thread::panicking() {
            FAILED.store(true, Ordering::Relaxed);
            eprintln!("scratch folder kept: {}", self.0.display());
        } else {
            let _ = std::fs::remove_dir_all(&self.0);
        }
    }
}

static FAILED: AtomicBool = AtomicBool::new(false);
static SHARED: Mutex<Vec<PathBuf>> = Mutex::new(Vec::new());

extern "C" fn remove_shared() {
    if FAILED.load(Ordering::Relaxed) {
        return;
    }
    for dir in SHARED.lock().map(|d| d.clone()).unwrap_or_default() {
        let _ = std::fs::remove_dir_all(dir);
    }
}

/// An empty scratch folder that several tests share, removed when the test
/// process ends unless one of its tests kept a folder of its own
pub fn shared_scratch(name: &str) -> PathBuf {
    static REGISTERED: std::sync::Once = std::sync::Once::new();
    REGISTERED.call_once(|| unsafe {
        libc::atexit(remove_shared);
    });
    let dir = std::env::temp_dir().join(format!("jdw-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    SHARED.lock().unwrap().push(dir.clone());
    dir
}

/// An empty scratch folder of this test process
pub fn scratch(name: &str) -> Scratch {
    let dir = std::env::temp_dir().join(format!("jdw-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    Scratch(dir)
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
    /// A copy of a fixture netlist of tests/cases (`three_state/NAME`) in
    /// the scratch build folder, standing for the bench's cell, with the
    /// copy's text patched.
    pub fn fixture(&self, case: &str, patch: &dyn Fn(String) -> String) -> CellNet {
        let name = Path::new(case).file_name().unwrap();
        let netlist = self.build.join("extracted").join(name);
        std::fs::write(&netlist, patch(std::fs::read_to_string(root().join("tests/cases").join(case)).unwrap())).unwrap();
        CellNet {
            def: self.net.def.clone(),
            netlist_hash: cache::hash_file(&netlist).unwrap(),
            netlist,
            ports: self.net.ports.clone(),
            lumped: None,
            departures: Vec::new(),
        }
    }

    /// One deck of our own with one value a point, run and read
    pub fn run_one(&self, name: &str, deck: String, points: usize) -> Vec<f64> {
        let sessions = vec![Session { name: name.into(), deck, points, values: 1, inputs: vec![], check: None }];
        let results = self.runner.run(name, &sessions);
        let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
        rows[0].iter().map(|r| r[0]).collect()
    }

    /// The cell's ports as nodes of a deck of our own: the supply, ground
    /// and each pin in lower case
    pub fn deck_ports(&self) -> Vec<String> {
        self.net
            .ports
            .iter()
            .map(|p| match p.as_str() {
                "VPWR" | "VPB" => "vdd".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                p => p.to_ascii_lowercase(),
            })
            .collect()
    }

    /// A deck of our own: its title, the corner's models, the netlist,
    /// options and temperature, the supply, then the body.
    pub fn deck(&self, title: &str, body: &str) -> String {
        deck_text(&self.setup, &[&self.net.netlist], title, body)
    }
}

fn deck_text(setup: &Setup, netlists: &[&Path], title: &str, body: &str) -> String {
    let mut text = format!("* {title}\n");
    for line in &setup.models {
        text.push_str(line);
        text.push('\n');
    }
    for netlist in netlists {
        text.push_str(&format!(".include \"{}\"\n", netlist.display()));
    }
    text.push_str(&format!(
        ".option {} noinit\n.temp {}\nVvdd vdd 0 {}\n{body}.end\n",
        setup.corner.option_card(),
        setup.corner.temp,
        setup.corner.vdd
    ));
    text
}

/// Another driver on a three-state output in a deck of our own, as the
/// characterisation's hold deck has it: a switch closes at START, holds
/// `node` at `held` volts until START + HOLD and lets go. Returns the lines
/// and the time at which the switch is open; the enable edge starts START
/// later.
pub fn held_by_another_driver(node: &str, held: f64) -> (String, f64) {
    let release = START + HOLD + HOLD_EDGE;

    // Off at 1e15 ohm, as in the hold deck: ngspice's default of 1e12 ohm
    // pulls the floating Z of ebufn_2 with A high down by 0.15 V.
    let lines = format!(
        "Vdrive drive 0 {held:e}\nVgate gate 0 pwl(0 0 {START:e} 0 {:e} 1 {:e} 1 {release:e} 0)\nShold {node} drive gate 0 holder\n.model holder sw vt=0.5 vh=0 ron=1 roff=1e15\n",
        START + HOLD_EDGE,
        START + HOLD
    );
    (lines, release)
}

/// Several cells extracted into one scratch build folder, with the
/// tt_025C_1v80 setup and a runner of one worker.
pub struct Assembly {
    pub setup: Setup,
    pub nets: Vec<CellNet>,
    pub runner: Runner,
    pub build: Scratch,
}

pub fn assembly(cells: &[&str], tag: &str) -> Assembly {
    let build = scratch(tag);
    let settings = settings();
    let (kit, setup) = flow::setup(&settings, root(), "tt_025C_1v80").unwrap();
    let mut nets = Vec::new();
    for cell in cells {
        extract::extract(&kit, root(), cell, &settings.extraction, &build.join("extracted")).unwrap();
        nets.push(flow::cell_net(root(), &build, cell).unwrap());
    }
    let runner = Runner::new(&build, 1).unwrap();
    Assembly { setup, nets, runner, build }
}

impl Assembly {
    /// One instance of a cell in a deck of our own, its supply and ground
    /// on the rails and each other port on the node given. A port left
    /// out, or a pin that the cell lacks, fails.
    pub fn instance(&self, name: &str, cell: &str, pins: &[(&str, &str)]) -> String {
        self.instance_on(name, cell, "vdd", pins)
    }

    /// As `instance`, with the cell's VPWR and VPB on the supply node
    /// given, so that its supply current can be read on its own
    pub fn instance_on(&self, name: &str, cell: &str, supply: &str, pins: &[(&str, &str)]) -> String {
        let net = self.nets.iter().find(|n| n.def.name == cell).unwrap_or_else(|| panic!("{cell} is not extracted here"));
        for (pin, _) in pins {
            assert!(net.ports.iter().any(|p| p == pin), "{name}: {cell} has no pin {pin}");
        }
        let mut nodes = Vec::new();
        for port in &net.ports {
            let node = match port.as_str() {
                "VPWR" | "VPB" => supply,
                "VGND" | "VNB" => "0",
                port => pins.iter().find(|(pin, _)| *pin == port).map(|(_, node)| *node).unwrap_or_else(|| panic!("{name}: pin {port} of {cell} is left open")),
            };
            nodes.push(node);
        }
        format!("X{name} {} {cell}\n", nodes.join(" "))
    }

    /// A linear input ramp, its full swing over the slew's share between
    /// the library's slew thresholds and its input threshold crossed at
    /// `middle` s. Returns the ramp's start and end in s and its levels.
    pub fn ramp(&self, rise: bool, slew: f64, middle: f64) -> (f64, f64, f64, f64) {
        let vdd = self.setup.corner.vdd;
        let th = &self.setup.header.thresholds;
        let (lower, upper, threshold) = if rise {
            (th.slew_lower_rise, th.slew_upper_rise, th.input_rise)
        } else {
            (th.slew_lower_fall, th.slew_upper_fall, 1.0 - th.input_fall)
        };
        let swing = slew * 1e-9 * th.slew_derate / (upper - lower);
        let start = middle - threshold * swing;
        assert!(start > 0.0, "ramp of {slew} ns starts before the run");
        let (from, to) = if rise { (0.0, vdd) } else { (vdd, 0.0) };
        (start, start + swing, from, to)
    }

    /// A deck of our own as `Bench::deck` writes it, with every netlist
    /// of the assembly
    pub fn deck(&self, title: &str, body: &str) -> String {
        let netlists: Vec<&Path> = self.nets.iter().map(|n| n.netlist.as_path()).collect();
        deck_text(&self.setup, &netlists, title, body)
    }
}

/// Output of an OpenSTA script run from the project root with the
/// environment given. A failed run or any warning or error line fails.
pub fn sta(script: &str, env: &[(&str, String)]) -> String {
    let out = std::process::Command::new("sta")
        .args(["-no_init", "-exit", script])
        .current_dir(root())
        .envs(env.iter().map(|(k, v)| (*k, v.as_str())))
        .output()
        .expect("sta is not on PATH");
    let text = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success(), "{text}");
    for line in text.lines() {
        assert!(!line.contains("Warning") && !line.contains("Error"), "{text}");
    }
    text
}

/// Arrivals that an OpenSTA script prints, a line "PREFIX NAME: VALUE"
/// each, VALUE in ns or none where OpenSTA finds no path. `shape` checks
/// the words of NAME.
pub fn parse_arrivals(text: &str, prefix: &str, shape: impl Fn(&[&str]) -> bool) -> Result<Vec<(String, Option<f64>)>, String> {
    let mut found = Vec::new();
    for line in text.lines().filter_map(|l| l.strip_prefix(prefix)?.strip_prefix(' ')) {
        let (name, value) = line.split_once(": ").ok_or(format!("unparsed line {line:?}"))?;
        if !shape(&name.split(' ').collect::<Vec<_>>()) {
            return Err(format!("unparsed {prefix} name {name:?}"));
        }
        let value = match value {
            "none" => None,
            v => Some(v.parse::<f64>().ok().filter(|t| t.is_finite()).ok_or(format!("unparsed arrival value {v:?}"))?),
        };
        found.push((name.to_string(), value));
    }
    if found.is_empty() {
        return Err(format!("no {prefix} line"));
    }
    Ok(found)
}

/// The one arrival of that name
pub fn arrival(found: &[(String, Option<f64>)], name: &str) -> f64 {
    let hits: Vec<_> = found.iter().filter(|(n, _)| n == name).collect();
    assert_eq!(hits.len(), 1, "{name}: {found:?}");
    hits[0].1.unwrap_or_else(|| panic!("OpenSTA finds no path {name}"))
}

/// Time and value columns that ngspice's wrdata wrote for one vector.
pub fn wrdata(path: &Path) -> Vec<(f64, f64)> {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let rows: Vec<(f64, f64)> = text
        .lines()
        .filter(|l| !l.trim().is_empty())
        .map(|l| {
            let words: Vec<f64> = l.split_whitespace().map(|w| w.parse().unwrap_or_else(|_| panic!("garbled line {l:?}"))).collect();
            assert_eq!(words.len(), 2, "line {l:?}");
            (words[0], words[1])
        })
        .collect();
    assert!(rows.len() > 100, "{} rows", rows.len());
    rows
}
