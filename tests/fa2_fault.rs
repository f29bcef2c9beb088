mod common;
#[path = "faults/carry.rs"]
mod carry;

use carry::{CELL, cout_arc, measure, moved, plant_fault, run_script, state_index, text};
use common::{Bench, bench, root, scratch};
use jointdelaywatch::characterise::measure::ArcPoint;
use std::path::PathBuf;

const NETLIST: &str = "build/extracted/sky130_fd_sc_hd__fa_2.spice";
const SUPPLIES: [&str; 4] = ["VGND", "VPWR", "VNB", "VPB"];

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/fa2_fault").join(name)
}

/// Changed lines by number
fn changed_lines<'a>(before: &'a str, after: &'a str) -> Vec<(&'a str, &'a str)> {
    let (old, new): (Vec<&str>, Vec<&str>) = (before.lines().collect(), after.lines().collect());
    assert_eq!(old.len(), new.len(), "the edit changed the line count");
    old.into_iter().zip(new).filter(|(a, b)| a != b).collect()
}

/// Length and the rest
fn split_length(line: &str) -> (f64, Vec<&str>) {
    let words: Vec<&str> = line.split_whitespace().collect();
    let lengths: Vec<&str> = words.iter().filter_map(|w| w.strip_prefix("l=")).collect();
    assert_eq!(lengths.len(), 1, "{line}");
    let rest = words.into_iter().filter(|w| !w.starts_with("l=")).collect();
    (lengths[0].parse().unwrap(), rest)
}

/// Net gating the COUT devices
fn carry_node(netlist: &str) -> String {
    let mut gates: Vec<&str> = netlist
        .lines()
        .map(|l| l.split_whitespace().collect::<Vec<_>>())
        .filter(|w| w.len() >= 6 && w[0].starts_with('X') && (w[1] == "COUT" || w[3] == "COUT"))
        .map(|w| w[2])
        .collect();
    gates.sort();
    gates.dedup();
    assert_eq!(gates.len(), 1, "COUT is driven from {gates:?}");
    gates[0].to_string()
}

/// On signoff's relative path
#[test]
fn script_doubles_one_stack_length_on_the_carry_node() {
    let b = bench(CELL, "fault-script");
    let project = scratch("fault-script-copy");
    let netlist = project.join(NETLIST);
    std::fs::create_dir_all(netlist.parent().unwrap()).unwrap();
    std::fs::copy(&b.net.netlist, &netlist).unwrap();
    let before = std::fs::read_to_string(&netlist).unwrap();

    let out = run_script(&project, &[]);
    assert!(out.status.success(), "{}", text(&out.stderr));
    let after = std::fs::read_to_string(&netlist).unwrap();
    let changed = changed_lines(&before, &after);
    assert_eq!(changed.len(), 1, "{changed:?}");
    let (old_line, new_line) = changed[0];

    let (old_length, old_rest) = split_length(old_line);
    let (new_length, new_rest) = split_length(new_line);
    assert_eq!(old_rest, new_rest, "more than l= changed:\n{old_line}\n{new_line}");
    assert!((new_length - 2.0 * old_length).abs() < 1e-9, "l={old_length} became l={new_length}");

    let carry = carry_node(&before);
    let words = &old_rest;
    assert!(words[5].contains("nfet"), "{old_line}");
    assert!(words[2] == "A" || words[2] == "B", "{old_line}");
    let other = match (words[1], words[3]) {
        (d, s) if d == carry => s,
        (d, s) if s == carry => d,
        _ => panic!("{old_line} does not touch the carry node {carry}"),
    };
    assert!(!SUPPLIES.contains(&other), "{old_line}");

    let report = text(&out.stdout);
    eprintln!("{}", report.trim());
    assert!(report.contains(words[0]), "{report}");
    assert!(report.contains(&format!("l={old_length} -> l={new_length}")), "{report}");
}

/// Drain and source swapped
#[test]
fn script_edits_a_when_a_is_next_to_the_carry_node() {
    let dir = scratch("fault-a-on-top");
    let netlist = dir.join("fa_2.spice");
    std::fs::copy(case("a_on_top.spice"), &netlist).unwrap();
    let before = std::fs::read_to_string(&netlist).unwrap();

    let out = run_script(&dir, &[&netlist]);
    assert!(out.status.success(), "{}", text(&out.stderr));
    let after = std::fs::read_to_string(&netlist).unwrap();
    assert_eq!(
        changed_lines(&before, &after),
        vec![(
            "X1 middle A carry VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18",
            "X1 middle A carry VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.36"
        )]
    );
}

#[test]
fn script_fails_on_missing_or_garbled_netlists() {
    let dir = scratch("fault-garbled");
    let empty = dir.join("empty.spice");
    std::fs::write(&empty, "").unwrap();
    let cases: [(&str, &str); 10] = [
        ("two_stacks.spice", "2 devices match (X2 X4)"),
        ("no_stack.spice", "no NMOS gated by A or B joins carry"),
        ("no_inverter.spice", "0 nets gate both an NMOS and a PMOS on COUT"),
        ("short_line.spice", "device X2 has 4 fields"),
        ("no_length.spice", "device X2 has 0 l= fields"),
        ("suffixed_length.spice", "has length \"0.15u\", which is not a plain number"),
        ("zero_length.spice", "the edit changed 0 lines"),
        ("other_cell.spice", "no subcircuit sky130_fd_sc_hd__fa_2"),
        ("unclosed.spice", "has no .ends"),
        ("", "no subcircuit sky130_fd_sc_hd__fa_2"),
    ];
    for (name, says) in cases {
        let netlist = if name.is_empty() {
            empty.clone()
        } else {
            let copy = dir.join(name);
            std::fs::copy(case(name), &copy).unwrap();
            copy
        };
        let before = std::fs::read(&netlist).unwrap();
        let out = run_script(&dir, &[&netlist]);
        let message = text(&out.stderr);
        assert!(!out.status.success(), "{name} passed: {}", text(&out.stdout));
        assert!(message.contains(says), "{name}: {message}");
        assert_eq!(std::fs::read(&netlist).unwrap(), before, "{name} was changed");
    }

    // nothing at the default path
    let out = run_script(&dir, &[]);
    assert!(!out.status.success());
    assert!(text(&out.stderr).contains(&format!("no netlist at {NETLIST}")), "{}", text(&out.stderr));

    // no leftover edit
    let mut names: Vec<String> =
        std::fs::read_dir(&dir).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    assert_eq!(names.len(), cases.len(), "{names:?}");
}

/// A rising into COUT with B high and CIN low pulls the carry node down
/// through the edited stack.
#[test]
fn stack_fault_moves_a_to_cout_delay() {
    let Bench { setup, net, runner, build } = bench(CELL, "fault-arc");
    let arc = cout_arc(&net, "A");
    let state = state_index(&arc, "B&!CIN");
    let (slews, loads) = setup.header.arc_grid(CELL, "A", "COUT").unwrap();
    let point = [ArcPoint { slew: slews[0], load: loads[0], input_rise: true }];

    let (clean_delay, clean_slew) = measure(&setup, &runner, &net, &arc, state, &point)[0];
    let faulted_net = plant_fault(&build);
    assert_ne!(faulted_net.netlist_hash, net.netlist_hash);
    let (faulted_delay, faulted_slew) = measure(&setup, &runner, &faulted_net, &arc, state, &point)[0];

    eprintln!(
        "A rise to COUT, B&!CIN, slew {} ns, load {} pF: delay {:.2} -> {:.2} ps, slew {:.2} -> {:.2} ps",
        point[0].slew,
        point[0].load,
        clean_delay * 1e12,
        faulted_delay * 1e12,
        clean_slew * 1e12,
        faulted_slew * 1e12
    );
    assert!(moved(clean_delay, faulted_delay), "delay {clean_delay} s became {faulted_delay} s");
}

#[test]
fn moved_needs_both_limits() {
    // bounds cross at 40 ps
    assert!(moved(100e-12, 105.1e-12));
    assert!(!moved(100e-12, 104.9e-12));
    assert!(moved(100e-12, 94.9e-12));
    assert!(!moved(100e-12, 95.1e-12));
    assert!(moved(20e-12, 22.1e-12));
    assert!(!moved(20e-12, 21.9e-12));
    assert!(!moved(40e-12, 41.99e-12));
}
