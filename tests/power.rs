mod common;

use common::{Bench, bench, root};
use jointdelaywatch::kit::cells::{CellDef, TimingType};
use jointdelaywatch::characterise::measure::CellNet;
use jointdelaywatch::characterise::power::{EnergyPoint, check_energy, check_leakage, event_share, flipped_outputs, leakage_states, state_when};
use jointdelaywatch::run::spice::{Session, all_ok, parse_log};

/// Every leakage state of the bench's cell with its values: power, ground
/// return and power over the second quarter of the hold (nW), then the
/// output levels.
fn leakage(b: &Bench) -> Vec<(String, Vec<f64>)> {
    let sessions = vec![b.setup.leakage_session(&b.net).unwrap()];
    let results = b.runner.run("leakage", &sessions);
    let states = leakage_states(&b.net.def);
    let rows = all_ok(&sessions, &results, &|_, i| state_when(&states[i])).unwrap();
    states.iter().map(|s| state_when(s)).zip(rows[0].clone()).collect()
}

fn run_one(b: &Bench, name: &str, deck: String, values: usize) -> Vec<f64> {
    let sessions = vec![Session { name: name.into(), deck, points: 1, values, inputs: vec![], check: None }];
    let results = b.runner.run(name, &sessions);
    all_ok(&sessions, &results, &|_, _| String::new()).unwrap().remove(0).remove(0)
}

fn cell(name: &str) -> CellDef {
    CellDef::load(&root().join("cells"), name).unwrap()
}

// States

#[test]
fn states_in_pin_order_with_the_flop_output_last() {
    let whens: Vec<String> = leakage_states(&cell("sky130_fd_sc_hd__nand2_1")).iter().map(|s| state_when(s)).collect();
    assert_eq!(whens, ["!A&!B", "!A&B", "A&!B", "A&B"]);
    let flop = leakage_states(&cell("sky130_fd_sc_hd__dfxtp_4"));
    assert_eq!(flop.len(), 8);
    assert_eq!(state_when(&flop[0]), "!CLK&!D&!Q");
    assert_eq!(state_when(&flop[5]), "CLK&!D&Q");
}

// Leakage

fn low() -> (String, Option<bool>) {
    ("Y".into(), Some(false))
}

fn high() -> (String, Option<bool>) {
    ("Y".into(), Some(true))
}

fn floating() -> (String, Option<bool>) {
    ("Z".into(), None)
}

/// The product holds each state for 10 ms in a transient run. The second
/// simulation is a plain operating point with VPWR and VPB on one source.
#[test]
fn nand2_leakage_agrees_with_an_operating_point() {
    let b = bench("sky130_fd_sc_hd__nand2_1", "leakage-op");
    let rows = leakage(&b);
    let (when, values) = &rows[2];
    assert_eq!(when, "A&!B");

    let vdd = b.setup.corner.vdd;
    let body = format!(
        ".option gmin=1e-18\nX1 a b 0 0 vdd vdd y {}\nVa a 0 {vdd}\nVb b 0 0\n.control\nset num_threads=1\necho \"POINT 0\"\nop\nlet r_power = -i(vvdd) * {vdd} * 1e9\nlet r_y = v(y)\necho \"RESULT 0 $&r_power $&r_y\"\nquit\n.endc\n",
        b.net.def.name
    );
    let op = run_one(&b, "op", b.deck("nand2_1 leakage at A high and B low", &body), 2);

    eprintln!("nand2_1 A&!B: transient {:.6e} nW, operating point {:.6e} nW", values[0], op[0]);
    for (when, values) in &rows {
        eprintln!("nand2_1 {when}: {values:?}");
    }
    assert!((op[1] - vdd).abs() < 0.01, "Y at {} V", op[1]);
    assert!((values[0] - op[0]).abs() / op[0] < 0.01, "{} against {}", values[0], op[0]);

    // The same values against the output level of a state with Y low fail
    let e = check_leakage(values, &[low()], vdd).unwrap_err();
    assert!(e.contains("output Y expected at 0 V"), "{e}");
}

#[test]
fn flop_and_three_state_leakage() {
    for name in ["sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__ebufn_2"] {
        let b = bench(name, "leakage-print");
        for (when, values) in leakage(&b) {
            eprintln!("{name} {when}: {:.6e} nW (return {:.6e}, second quarter {:.6e}), outputs {:?}", values[0], values[1], values[2], &values[3..]);
        }
    }
}

#[test]
fn leakage_output_just_past_the_rail_share_fails() {
    // 10% of 1.8 V is 0.18 V
    let at = |level: f64| [0.02, 0.02, 0.02, level];
    assert!(check_leakage(&at(0.1799), &[low()], 1.8).is_ok());
    assert!(check_leakage(&at(0.1801), &[low()], 1.8).is_err());
    assert!(check_leakage(&at(1.6201), &[high()], 1.8).is_ok());
    let e = check_leakage(&at(1.6199), &[high()], 1.8).unwrap_err();
    assert!(e.contains("expected at 1.8 V"), "{e}");

    // a floating output stays within the supply span
    assert!(check_leakage(&at(-0.1799), &[floating()], 1.8).is_ok());
    assert!(check_leakage(&at(-0.1801), &[floating()], 1.8).is_err());
    assert!(check_leakage(&at(1.9799), &[floating()], 1.8).is_ok());
    assert!(check_leakage(&at(1.9801), &[floating()], 1.8).is_err());
}

#[test]
fn leakage_return_and_settling_just_past_one_percent_fail() {
    let with = |ground: f64, half: f64| check_leakage(&[1.0, ground, half, 0.0], &[low()], 1.8);
    assert!(with(1.0099, 1.0).is_ok());
    assert!(with(0.9901, 1.0).is_ok());
    assert!(with(1.0101, 1.0).unwrap_err().contains("ground return"));
    assert!(with(0.9899, 1.0).unwrap_err().contains("ground return"));
    assert!(with(1.0, 1.0099).is_ok());
    assert!(with(1.0, 0.9901).is_ok());
    assert!(with(1.0, 1.0101).unwrap_err().contains("not settled"));
    assert!(with(1.0, 0.9899).unwrap_err().contains("not settled"));

    // a state of 2e-5 nW, where the floor of 2e-6 nW governs
    let tiny = |ground: f64, half: f64| check_leakage(&[2e-5, ground, half, 0.0], &[low()], 1.8);
    assert!(tiny(2e-5 + 1.99e-6, 2e-5).is_ok());
    assert!(tiny(2e-5 - 1.99e-6, 2e-5 + 1.99e-6).is_ok());
    assert!(tiny(2e-5 + 2.01e-6, 2e-5).unwrap_err().contains("ground return"));
    assert!(tiny(2e-5 - 2.01e-6, 2e-5).unwrap_err().contains("ground return"));
    assert!(tiny(2e-5, 2e-5 + 2.01e-6).unwrap_err().contains("not settled"));
    assert!(tiny(2e-5, 2e-5 - 2.01e-6).unwrap_err().contains("not settled"));
}

#[test]
fn leakage_that_is_not_positive_finite_or_whole_fails() {
    let outputs = [high()];
    assert!(check_leakage(&[0.0, 0.0, 0.0, 1.8], &outputs, 1.8).unwrap_err().contains("not positive"));
    assert!(check_leakage(&[-0.02, -0.02, -0.02, 1.8], &outputs, 1.8).is_err());
    assert!(check_leakage(&[f64::NAN, 0.02, 0.02, 1.8], &outputs, 1.8).is_err());
    assert!(check_leakage(&[0.02, 0.02, 0.02, f64::INFINITY], &outputs, 1.8).is_err());
    assert!(check_leakage(&[0.02, 0.02, 0.02], &outputs, 1.8).unwrap_err().contains("3 values where 4"));
    assert!(check_leakage(&[], &outputs, 1.8).is_err());

    // a garbled or missing result line fails its state before the check
    let log = "POINT 0\nRESULT 0 0.02 0.02 garbled 1.8\nPOINT 1\n";
    let results = parse_log(log, 2, 4);
    assert!(results[0].as_ref().unwrap_err().contains("unparsed result line"));
    assert!(results[1].as_ref().unwrap_err().contains("no result line"));
}

// Energy

/// One point of nand2_1 A at the middle of the kit's index grid.
fn middle(b: &Bench) -> (f64, f64) {
    let (index_1, index_2) = b.setup.header.arc_grid(&b.net.def.name, "A", "Y").unwrap();
    (index_1[index_1.len() / 2], index_2[index_2.len() / 2])
}

/// The second simulation drives A with the same driver waveform from the
/// kit header, at a fixed 0.1 ps step and for 3 ns past the edge, and the
/// supply current is integrated here with the trapezoid rule.
#[test]
fn nand2_energy_agrees_with_the_supply_charge_integrated_by_hand() {
    let b = bench("sky130_fd_sc_hd__nand2_1", "energy");
    let (slew, load) = middle(&b);
    let arcs = b.net.def.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == "A").unwrap();
    assert_eq!(state_when(&arc.states[0].levels), "B");
    let points = [EnergyPoint { slew, load, input_rise: false }, EnergyPoint { slew, load, input_rise: true }];
    let sessions = b.setup.energy_sessions(&b.net, arc, 0, &points, None).unwrap();
    let results = b.runner.run("energy", &sessions);
    let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap().remove(0);
    let (rise, fall) = (rows[0][0], rows[1][0]);

    // A falls and Y rises
    let vdd = b.setup.corner.vdd;
    let wave = &b.setup.header.waveform;
    let start = 100e-12;
    let times = wave.times_at(slew);
    let mut pwl = vec![format!("0 {vdd}")];
    for (t, level) in times.iter().zip(&wave.levels) {
        pwl.push(format!("{:e} {:e}", start + t * 1e-9, vdd * (1.0 - level)));
    }
    let stop = start + times.last().unwrap() * 1e-9 + 3e-9;
    let data = b.build.join("supply.txt");
    let _ = std::fs::remove_file(&data);
    let body = format!(
        "X1 a b 0 0 vdd vdd y {}\nVb b 0 {vdd}\nVa a 0 pwl({})\nCload y 0 {load}p\n.control\nset num_threads=1\necho \"POINT 0\"\ntran 0.1p {stop:e} 0 0.1p\nwrdata {} i(vvdd)\nlet r_y = v(y)[length(v(y)) - 1]\necho \"RESULT 0 $&r_y\"\nquit\n.endc\n",
        b.net.def.name,
        pwl.join(" "),
        data.display()
    );
    let end_level = run_one(&b, "hand", b.deck("nand2_1 A falling, supply current by hand", &body), 1)[0];
    assert!((end_level - vdd).abs() < 0.01, "Y ends at {end_level} V");
    let current = common::wrdata(&data);
    let charge: f64 = current.windows(2).map(|w| -(w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum();
    let run = current.last().unwrap().0 - current[0].0;
    let leak = vdd * -(current[0].1 + current.last().unwrap().1) / 2.0 * run;
    let by_hand = (vdd * charge - leak - load * 1e-12 * vdd * vdd) * 1e12;

    eprintln!(
        "nand2_1 A at {slew} ns, {load} pF: Y rise {rise:.6e} pJ, by hand {by_hand:.6e} pJ (supply {:.6e} pJ, load {:.6e} pJ, leakage {leak:.3e} J); Y fall {fall:.6e} pJ",
        vdd * charge * 1e12,
        load * vdd * vdd
    );
    eprintln!("product rows: {rows:?}");
    assert!((rise - by_hand).abs() / by_hand.abs() < 0.03, "{rise} against {by_hand}");
    // The falling output draws no charge for its own output node, so less
    assert!(fall < rise, "fall {fall} is not below rise {rise}");
}

#[test]
fn energy_output_just_past_the_rail_share_fails() {
    let rise = |start: f64, end: f64| [0.004, start, end, 1e-13, 1e-8, 2e-9, 1e-4, 0.0];
    assert!(check_energy(&rise(0.1799, 1.6201), 1.8, true).is_ok());
    assert!(check_energy(&rise(0.1801, 1.8), 1.8, true).is_err());
    assert!(check_energy(&rise(0.0, 1.6199), 1.8, true).is_err());
    assert!(check_energy(&rise(1.6201, 0.1799), 1.8, false).is_ok());
    assert!(check_energy(&rise(1.6199, 0.0), 1.8, false).is_err());
    assert!(check_energy(&rise(1.8, 0.1801), 1.8, false).is_err());
    let e = check_energy(&rise(0.0, 1.8), 1.8, false).unwrap_err();
    assert!(e.contains("output fall expected"), "{e}");
}

#[test]
fn energy_supply_current_just_past_its_share_of_the_peak_fails() {
    // 0.1% of a 100 uA peak is 100 nA
    let tail = |current: f64| check_energy(&[0.004, 0.0, 1.8, 1e-13, current, 2e-9, 1e-4, 2.0], 1.8, true);
    assert!(tail(0.999e-7).is_ok());
    assert!(tail(-0.999e-7).is_ok());
    assert!(tail(1.001e-7).unwrap_err().contains("not settled"));
    assert!(tail(-1.001e-7).unwrap_err().contains("not settled"));
    let peak = |peak: f64| check_energy(&[0.004, 0.0, 1.8, 1e-13, 1e-9, 2e-9, peak, 0.0], 1.8, true);
    assert!(peak(0.0).unwrap_err().contains("peak"));
    assert!(peak(-1e-4).unwrap_err().contains("peak"));
}

#[test]
fn energy_that_is_not_finite_or_whole_fails() {
    assert!(check_energy(&[f64::NAN, 0.0, 1.8, 1e-13, 1e-8, 2e-9, 1e-4, 0.0], 1.8, true).is_err());
    assert!(check_energy(&[0.004, 0.0, f64::INFINITY, 1e-13, 1e-8, 2e-9, 1e-4, 0.0], 1.8, true).is_err());
    assert!(check_energy(&[0.004, 0.0, 1.8, 1e-13, 1e-8, 2e-9, f64::NAN, 1.0], 1.8, true).is_err());
    assert!(check_energy(&[0.004, 0.0, 1.8, 1e-13, 1e-8, 0.0, 1e-4, 0.0], 1.8, true).unwrap_err().contains("not positive"));
    assert!(check_energy(&[0.004, 0.0, 1.8, 1e-13, 1e-8, 2e-9, 1e-4], 1.8, true).unwrap_err().contains("7 values where 8"));
    assert!(check_energy(&[], 1.8, true).is_err());
    let results = parse_log("POINT 0\nRESULT 0 0.004 0.0 1.8 1e-13 1e-8 2e-9 1e-13\n", 1, 8);
    assert!(results[0].as_ref().unwrap_err().contains("unparsed result line"));
}

#[test]
fn sessions_that_cannot_be_built_are_refused() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "refused");
    let arcs = b.net.def.arcs().unwrap();
    let disable = arcs.iter().find(|a| a.timing == TimingType::ThreeStateDisable).unwrap();
    let point = EnergyPoint { slew: 0.1, load: 0.01, input_rise: true };
    let Err(e) = b.setup.energy_sessions(&b.net, disable, 0, &[point], None) else { panic!("a disable arc gave energy sessions") };
    assert!(e.to_string().contains("no energy of its own"), "{e}");

    // a port that the cell description does not know
    let mut ports = b.net.ports.clone();
    ports.push("KAPWR".into());
    let net = CellNet { def: b.net.def.clone(), netlist: b.net.netlist.clone(), netlist_hash: b.net.netlist_hash.clone(), ports, lumped: b.net.lumped.clone(), departures: Vec::new() };
    let Err(e) = b.setup.leakage_session(&net) else { panic!("a stray port gave a leakage session") };
    assert!(e.to_string().contains("port KAPWR"), "{e}");
}

// Shared events

fn flipped(cell: &CellDef, related: &str, pin: &str) -> Vec<(String, Vec<String>, f64)> {
    let arcs = cell.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == related && a.pin == pin && a.timing != TimingType::ThreeStateDisable).unwrap();
    (0..arc.states.len())
        .map(|s| (arc.states[s].label(), flipped_outputs(cell, arc, s).unwrap(), event_share(cell, arc, s).unwrap()))
        .collect()
}

#[test]
fn fa2_events_that_flip_both_outputs_are_shared() {
    let fa = cell("sky130_fd_sc_hd__fa_2");
    let both = vec!["COUT".to_string(), "SUM".to_string()];
    let sum = vec!["SUM".to_string()];
    for (input, others) in [("A", ["B", "CIN"]), ("B", ["A", "CIN"]), ("CIN", ["A", "B"])] {
        let carry = flipped(&fa, input, "COUT");
        assert_eq!(carry.len(), 2, "{input}: {carry:?}");
        for (when, outputs, share) in &carry {
            assert_eq!(outputs, &both, "{input} to COUT in {when}");
            assert_eq!(*share, 0.5, "{input} to COUT in {when}");
        }
        let states = flipped(&fa, input, "SUM");
        assert_eq!(states.len(), 4, "{input}: {states:?}");
        for (when, outputs, share) in &states {
            // COUT follows the input only where the other two differ
            let differ = when.contains(&format!("!{}", others[0])) != when.contains(&format!("!{}", others[1]));
            let (expected, part) = if differ { (&both, 0.5) } else { (&sum, 1.0) };
            assert_eq!(outputs, expected, "{input} to SUM in {when}");
            assert_eq!(*share, part, "{input} to SUM in {when}");
        }

        // the shared states of SUM are those of COUT
        let mut shared: Vec<&String> = states.iter().filter(|(_, o, _)| o.len() == 2).map(|(w, _, _)| w).collect();
        let mut carried: Vec<&String> = carry.iter().map(|(w, _, _)| w).collect();
        shared.sort();
        carried.sort();
        assert_eq!(shared, carried, "{input}");
    }
}

#[test]
fn shares_of_an_event_add_up_to_the_event_once() {
    let fa = cell("sky130_fd_sc_hd__fa_2");
    let arcs = fa.arcs().unwrap();
    let carry = arcs.iter().find(|a| a.related == "A" && a.pin == "COUT").unwrap();
    let sum = arcs.iter().find(|a| a.related == "A" && a.pin == "SUM").unwrap();
    let k = carry.states.iter().position(|s| s.when() == "B&!CIN").unwrap();
    let j = sum.states.iter().position(|s| s.when() == "B&!CIN").unwrap();
    let shares = [event_share(&fa, carry, k).unwrap(), event_share(&fa, sum, j).unwrap()];
    assert_eq!(shares[0] + shares[1], 1.0);

    // each output's deck measures the event with the other output unloaded,
    // and the groups hold the mean of the two figures, whichever is larger
    for (cout, s) in [(81.64, 81.10), (81.10, 81.64)] {
        let held = shares[0] * cout + shares[1] * s;
        assert!((held - 81.37).abs() < 1e-9, "{held}");
    }

    // an event that flips SUM alone stays whole
    let alone = sum.states.iter().position(|s| s.when() == "B&CIN").unwrap();
    assert_eq!(event_share(&fa, sum, alone).unwrap(), 1.0);
}

#[test]
fn cells_of_one_output_keep_every_event_whole() {
    for name in ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__mux2i_1", "sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__ebufn_2"] {
        let def = cell(name);
        for arc in def.arcs().unwrap().iter().filter(|a| a.timing != TimingType::ThreeStateDisable) {
            for s in 0..arc.states.len() {
                assert_eq!(flipped_outputs(&def, arc, s).unwrap(), [arc.pin.clone()], "{name} {} to {}", arc.related, arc.pin);
                assert_eq!(event_share(&def, arc, s).unwrap(), 1.0);
            }
        }
    }
}

#[test]
fn a_clock_edge_flips_both_outputs_of_the_flop_state() {
    let mut def = cell("sky130_fd_sc_hd__dfxtp_4");
    let ff = def.ff.clone().unwrap();
    def.outputs.push(jointdelaywatch::kit::cells::Output { name: "Q_N".into(), function: ff.inverted.clone(), three_state: None });
    let arcs = def.arcs().unwrap();
    let clock = arcs.iter().find(|a| a.pin == "Q_N" && a.timing == TimingType::RisingEdge).unwrap();
    for s in 0..clock.states.len() {
        assert_eq!(flipped_outputs(&def, clock, s).unwrap(), ["Q", "Q_N"]);
        assert_eq!(event_share(&def, clock, s).unwrap(), 0.5);
    }
}

#[test]
fn shares_of_a_missing_or_garbled_event_fail() {
    let fa = cell("sky130_fd_sc_hd__fa_2");
    let arcs = fa.arcs().unwrap();
    let carry = arcs.iter().find(|a| a.related == "A" && a.pin == "COUT").unwrap();

    // no such state
    let e = event_share(&fa, carry, 2).unwrap_err().to_string();
    assert!(e.contains("no side state 2"), "{e}");

    // a state that leaves out a pin the functions read
    let mut short = carry.clone();
    short.states[0].levels.retain(|(pin, _)| pin != "CIN");
    let e = event_share(&fa, &short, 0).unwrap_err().to_string();
    assert!(e.contains("no level for CIN"), "{e}");

    // a state in which the arc's own output does not move
    let mut still = carry.clone();
    still.states[0].levels = vec![("B".into(), true), ("CIN".into(), true)];
    let e = event_share(&fa, &still, 0).unwrap_err().to_string();
    assert!(e.contains("does not flip COUT"), "{e}");

    // an output that the cell does not have
    let mut stray = carry.clone();
    stray.pin = "X".into();
    let e = event_share(&fa, &stray, 0).unwrap_err().to_string();
    assert!(e.contains("no output X"), "{e}");

    // a garbled function of the other output
    let mut garbled = fa.clone();
    garbled.outputs[1].function = "(A&!B".into();
    let e = event_share(&garbled, carry, 0).unwrap_err().to_string();
    assert!(e.contains("function of SUM"), "{e}");
}
