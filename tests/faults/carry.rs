// Shared with the survey
#![allow(dead_code)]

use crate::common::root;
use jointdelaywatch::kit::cells::Arc;
use jointdelaywatch::characterise::flow;
use jointdelaywatch::characterise::measure::{ArcPoint, CellNet, OwnCapacitance, Setup};
use jointdelaywatch::run::spice::{Runner, all_ok};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub const CELL: &str = "sky130_fd_sc_hd__fa_2";

pub fn script() -> PathBuf {
    root().join("tests/faults/fa2_carry_length.sh")
}

pub fn run_script(dir: &Path, args: &[&Path]) -> Output {
    Command::new("bash").arg(script()).args(args).current_dir(dir).output().unwrap()
}

pub fn text(bytes: &[u8]) -> String {
    String::from_utf8_lossy(bytes).into_owned()
}

/// Delay and slew, s
pub fn measure(setup: &Setup, runner: &Runner, net: &CellNet, arc: &Arc, state: usize, points: &[ArcPoint]) -> Vec<(f64, f64)> {
    let sessions = setup.arc_sessions(net, arc, state, points, OwnCapacitance::NONE, None).unwrap();
    let results = runner.run(&format!("{}_{}", arc.related, arc.pin), &sessions);
    let rows = all_ok(&sessions, &results, &|k, i| format!("session {k} point {i}")).unwrap();
    rows.concat().iter().map(|r| (r[0], r[1])).collect()
}

pub fn cout_arc(net: &CellNet, related: &str) -> Arc {
    net.def.arcs().unwrap().into_iter().find(|a| a.related == related && a.pin == "COUT").unwrap()
}

pub fn state_index(arc: &Arc, label: &str) -> usize {
    arc.states.iter().position(|s| s.label() == label).unwrap_or_else(|| panic!("no side state {label}"))
}

/// Faulted bench netlist
pub fn plant_fault(build: &Path) -> CellNet {
    let out = run_script(build.parent().unwrap(), &[&build.join("extracted").join(format!("{CELL}.spice"))]);
    assert!(out.status.success(), "{}", text(&out.stderr));
    eprintln!("{}", text(&out.stdout).trim());
    flow::cell_net(root(), build, CELL).unwrap()
}

pub fn moved(clean: f64, faulted: f64) -> bool {
    (faulted - clean).abs() > 2e-12 && (faulted - clean).abs() > 0.05 * clean.abs()
}
