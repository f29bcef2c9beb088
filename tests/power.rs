mod common;

use common::{Bench, bench, root};
use jointdelaywatch::kit::cells::{CellDef, TimingType};
use jointdelaywatch::characterise::measure::{CellNet, OwnCapacitance};
use jointdelaywatch::characterise::flow::{EnergyTail, largest_tail};
use jointdelaywatch::characterise::measure::START;
use jointdelaywatch::characterise::power::{EnergyPoint, check_energy, check_leakage, event_share, flipped_outputs, leakage_states, state_when};
use jointdelaywatch::kit::cells::inner_nodes;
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

/// The product's window past the output's 50% point at 1.8 V
const WINDOW: f64 = 40e-9;

/// Pwl pairs of the kit's driver waveform at a slew, from START
fn input_pwl(b: &Bench, slew: f64, rise: bool) -> Vec<(f64, f64)> {
    let vdd = b.setup.corner.vdd;
    let wave = &b.setup.header.waveform;
    let mut pwl = vec![(0.0, if rise { 0.0 } else { vdd })];
    for (t, level) in wave.times_at(slew).iter().zip(&wave.levels) {
        pwl.push((START + t * 1e-9, vdd * if rise { *level } else { 1.0 - level }));
    }
    pwl
}

/// Time at which a pwl crosses a level
fn crossing(pwl: &[(f64, f64)], level: f64) -> f64 {
    for w in pwl.windows(2) {
        let ((t0, v0), (t1, v1)) = (w[0], w[1]);
        if (v0 - level) * (v1 - level) <= 0.0 && v0 != v1 {
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
        }
    }
    panic!("the waveform never crosses {level} V")
}

/// The values of one energy point of an arc's side state
fn energy_point(b: &Bench, net: &CellNet, related: &str, pin: &str, when: &str, point: EnergyPoint) -> Vec<f64> {
    let arcs = net.def.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == related && a.pin == pin && a.timing != TimingType::ThreeStateDisable).unwrap();
    let state = arc.states.iter().position(|s| s.when() == when).unwrap();
    let sessions = b.setup.energy_sessions(net, arc, state, &[point], OwnCapacitance::NONE, None).unwrap();
    let results = b.runner.run("energy", &sessions);
    all_ok(&sessions, &results, &|_, _| format!("{related} to {pin} in {when} at {point:?}")).unwrap().remove(0).remove(0)
}

/// The cell driven by a plain deck with a fixed 1 ps step, past the
/// output's 50% point by WINDOW, and the final state at a plain operating
/// point. Returns the energy in pJ by the trapezoid rule, the supply current
/// at the window's end and the final leakage in A. The cell line names the
/// output `y`, and `sources` drive every input but the one given by
/// `input`, which `pwl` drives.
fn window_by_hand(b: &Bench, title: &str, cell: &str, sources: &str, input: &str, pwl: &[(f64, f64)], load: f64, output_rise: bool) -> (f64, f64, f64) {
    let vdd = b.setup.corner.vdd;
    let words: Vec<String> = pwl.iter().map(|(t, v)| format!("{t:e} {v:e}")).collect();
    let stop = pwl.last().unwrap().0 + WINDOW + 2e-9;
    let supply = b.build.join("supply.txt");
    let output = b.build.join("output.txt");
    let body = format!(
        "{cell}\n{sources}V{input} {input} 0 pwl({})\nCload y 0 {load}p\n.control\nset num_threads=1\necho \"POINT 0\"\ntran 1p {stop:e} 0 1p\nwrdata {} i(vvdd)\nwrdata {} v(y)\necho \"RESULT 0 1\"\nquit\n.endc\n",
        words.join(" "),
        supply.display(),
        output.display()
    );
    run_one(b, "window", b.deck(title, &body), 1);
    let current = common::wrdata(&supply);
    let levels = common::wrdata(&output);

    // the output's 50% point on its edge, and the window's end
    let half = vdd / 2.0;
    let t50 = levels
        .windows(2)
        .find(|w| if output_rise { w[0].1 < half && w[1].1 >= half } else { w[0].1 > half && w[1].1 <= half })
        .map(|w| w[0].0 + (half - w[0].1) / (w[1].1 - w[0].1) * (w[1].0 - w[0].0))
        .expect("the output does not cross its 50% point");
    let end = t50 + WINDOW;
    assert!(current.last().unwrap().0 > end, "the run stops before the window's end");
    let mut charge = 0.0;
    let mut at_end = f64::NAN;
    for w in current.windows(2) {
        let ((t0, i0), (t1, i1)) = (w[0], w[1]);
        if t0 >= end {
            break;
        }
        let (t, i) = if t1 > end { (end, i0 + (end - t0) / (t1 - t0) * (i1 - i0)) } else { (t1, i1) };
        charge -= (t - t0) * (i0 + i) / 2.0;
        at_end = -i;
    }

    // the final state
    let last = pwl.last().unwrap().1;
    let body = format!(
        "{cell}\n{sources}V{input} {input} 0 {last}\nCload y 0 {load}p\n.control\nset num_threads=1\necho \"POINT 0\"\nop\nlet r_current = -i(vvdd)\nlet r_y = v(y)\necho \"RESULT 0 $&r_current $&r_y\"\nquit\n.endc\n"
    );
    let op = run_one(b, "final", b.deck(&format!("{title}, final state"), &body), 2);
    let rail = if output_rise { vdd } else { 0.0 };
    assert!((op[1] - rail).abs() < 0.01, "the final state holds y at {} V", op[1]);
    let cv = if output_rise { load * 1e-12 * vdd * vdd } else { 0.0 };
    ((vdd * charge - vdd * op[0] * end - cv) * 1e12, at_end, op[0])
}

/// A point off the grid (0.482 ns, 12.8 fF): S rises and Y falls in `!A0&A1`.
#[test]
fn mux2i_energy_agrees_with_a_fixed_step_run_over_the_window() {
    let b = bench("sky130_fd_sc_hd__mux2i_1", "energy-mux2i");
    let (slew, load) = (0.482, 0.0128);
    let point = EnergyPoint { slew, load, input_rise: true };
    let ours = energy_point(&b, &b.net, "S", "Y", "!A0&A1", point);
    let pwl = input_pwl(&b, slew, true);
    let cell = format!("X1 a0 a1 s 0 0 vdd vdd y {}", b.net.def.name);
    let vdd = b.setup.corner.vdd;
    let (energy, end, leakage) =
        window_by_hand(&b, "mux2i_1 S rising in !A0&A1 over the window", &cell, &format!("Va0 a0 0 0\nVa1 a1 0 {vdd}\n"), "s", &pwl, load, false);
    eprintln!("mux2i_1 S to Y at {slew} ns, {load} pF: {:.6e} pJ, by hand {energy:.6e} pJ; end current {:.4e} A against {end:.4e} A; leakage {:.4e} A against {leakage:.4e} A", ours[0], ours[5], ours[6]);
    assert!((ours[7] - WINDOW).abs() < 1e-12, "window {}", ours[7]);
    assert!((ours[0] - energy).abs() < 0.01 * energy, "{} against {energy}", ours[0]);
    assert!((ours[5] - end).abs() < 0.05 * end, "end current {} against {end}", ours[5]);
    assert!((ours[6] - leakage).abs() < 0.01 * leakage, "leakage {} against {leakage}", ours[6]);

    // the Magic names that the operating point is seeded at
    let text = std::fs::read_to_string(&b.net.netlist).unwrap();
    assert_eq!(inner_nodes(&text, &b.net.def.name).unwrap(), ["a_27_297#", "a_283_205#", "a_204_297#", "a_193_47#", "a_27_47#"]);
}


// In the slow buffer, A rising closes X's pull-up (1 kohm), starts the
// inner node's RC (the slow resistor and 1 ohm onto 100 fF) and the 0.5 uA
// leak, all at A's 50% point. A falling opens them, and nothing is then
// drawn.
const PULL: f64 = 1e3;
const PIN: f64 = 2e-15;
const SLOW_C: f64 = 100e-15;
const LEAK_R: f64 = 3.6e6 + 1.0;

/// Energy of the rising edge in the window by our rule, in J: the charge
/// of X's own pin and of the inner node, less the leakage that the rule
/// subtracts from the start of the run though it flows from A's 50% point.
/// Returns it with the supply current at the window's end.
fn slow_buffer_window(vdd: f64, slow: f64, load: f64, on: f64) -> (f64, f64) {
    let tau = (slow + 1.0) * SLOW_C;
    let leak = vdd / LEAK_R;
    let past = PULL * (PIN + load) * 2f64.ln() + WINDOW;
    let energy = vdd * vdd * PIN + vdd * vdd * SLOW_C * (1.0 - (-past / tau).exp()) - vdd * leak * on;
    (energy, leak + vdd / (slow + 1.0) * (-past / tau).exp())
}

/// What a run cut off when the supply current falls to 0.1% of its peak
/// would give, with the mean of the currents before the edge and at the cut
/// taken for leakage, at the earliest such cut
fn slow_buffer_cut_off(vdd: f64, slow: f64, load: f64, on: f64) -> f64 {
    let tau = (slow + 1.0) * SLOW_C;
    let leak = vdd / LEAK_R;
    let peak = vdd / PULL + vdd / (slow + 1.0) + leak;
    let cut = tau * (vdd / (slow + 1.0) / (1e-3 * peak - leak)).ln();
    let end = leak + vdd / (slow + 1.0) * (-cut / tau).exp();
    let drawn = vdd * vdd * (PIN + load) + vdd * vdd * SLOW_C * (1.0 - (-cut / tau).exp()) + vdd * leak * cut;
    drawn - vdd * end / 2.0 * (on + cut) - load * vdd * vdd
}

/// The inner node settles in 10 ns, so a quarter of the window leaves 1.8%
/// of its charge, and in 2 ns, so a cut-off at 0.1% of the peak comes
/// within ten nanoseconds.
#[test]
fn energy_of_the_slow_buffer_is_its_rc_charge_over_the_window() {
    let b = bench("sky130_fd_sc_hd__buf_1", "energy-slow");
    let vdd = b.setup.corner.vdd;
    let (slew, load) = (0.0531329, 0.0025797600);
    let half = vdd * b.setup.header.thresholds.input_rise;
    assert_eq!(half, vdd / 2.0, "the fixture's switches turn at half the supply");
    for slow in [100e3, 20e3] {
        let net = b.fixture("energy/slow_buffer.spice", &|text| text.replace("Rslow charge slow 100k", &format!("Rslow charge slow {slow}")));

        // A rises, X rises
        let rise = energy_point(&b, &net, "A", "X", "", EnergyPoint { slew, load, input_rise: true });
        let on = crossing(&input_pwl(&b, slew, true), half);
        let (energy, end) = slow_buffer_window(vdd, slow, load * 1e-12, on);
        let cut_off = slow_buffer_cut_off(vdd, slow, load * 1e-12, on);
        eprintln!(
            "slow buffer of {slow} ohm rising: {:.6e} pJ against {:.6e} pJ by hand, and {:.6e} pJ by a cut-off at 0.1% of the peak ({:+.2}%); end current {:.4e} A against {end:.4e} A; leakage {:.4e} A",
            rise[0],
            energy * 1e12,
            cut_off * 1e12,
            100.0 * (cut_off - energy) / energy,
            rise[5],
            rise[6]
        );
        assert!((rise[0] - energy * 1e12).abs() < 5e-3 * energy * 1e12, "{} against {}", rise[0], energy * 1e12);
        assert!((rise[5] - end).abs() < 0.01 * end, "end current {} against {end}", rise[5]);
        assert!((rise[6] - vdd / LEAK_R).abs() < 1e-3 * vdd / LEAK_R, "leakage {}", rise[6]);
        // the fixture tells the two rules apart by far more than the tolerance
        assert!((cut_off - energy).abs() > 0.02 * energy, "{cut_off} against {energy}");

        // A falls, X falls: the leak flows until A's 50% point and the final state draws nothing
        let fall = energy_point(&b, &net, "A", "X", "", EnergyPoint { slew, load, input_rise: false });
        let off = crossing(&input_pwl(&b, slew, false), half);
        let drawn = vdd * vdd / LEAK_R * off * 1e12;
        eprintln!("slow buffer of {slow} ohm falling: {:.6e} pJ against {drawn:.6e} pJ; leakage {:.4e} A", fall[0], fall[6]);
        assert!((fall[0] - drawn).abs() < 0.02 * drawn, "{} against {drawn}", fall[0]);
        assert!(fall[6].abs() < 1e-13, "leakage {}", fall[6]);
    }
}

/// The final state of dfxtp_4 with CLK high has two operating points
/// behind the master's off gate, and only the seeds from the run's last
/// point keep the level that the edge stored. The seeds also set the next
/// point's initial operating point, which the flop's preamble overrides.
#[test]
fn flop_operating_point_keeps_the_stored_level() {
    let b = bench("sky130_fd_sc_hd__dfxtp_4", "energy-flop");
    let def = &b.net.def;
    let arcs = def.arcs().unwrap();
    let clock = arcs.iter().find(|a| a.pin == "Q" && a.timing == TimingType::RisingEdge).unwrap();
    let vdd = b.setup.corner.vdd;
    let point = EnergyPoint { slew: 0.0531329, load: 0.0133103, input_rise: true };
    for state in 0..clock.states.len() {
        let sessions = b.setup.energy_sessions(&b.net, clock, state, &[point, point], OwnCapacitance::NONE, None).unwrap();
        let results = b.runner.run("energy", &sessions);
        let rows = all_ok(&sessions, &results, &|_, i| format!("CLK to Q in {} point {i}", clock.states[state].label())).unwrap().remove(0);
        eprintln!("dfxtp_4 CLK to Q in {}: {:?}", clock.states[state].label(), rows);
        let rise = rows[0][2] > vdd / 2.0;
        assert!((rows[0][3] - rows[0][2]).abs() < 0.01, "held {} where the run ended at {}", rows[0][3], rows[0][2]);
        for k in 0..rows[0].len() {
            assert!((rows[1][k] - rows[0][k]).abs() <= 1e-4 * rows[0][k].abs().max(1e-12), "value {k}: {:?}", rows);
        }

        // without the seeds the stored high level is lost
        let mut session = sessions.into_iter().next().unwrap();
        session.deck = session.deck.lines().filter(|l| !l.trim_start().starts_with("alterparam")).collect::<Vec<_>>().join("\n");
        session.name = format!("{}_unseeded", session.name);
        let results = b.runner.run("unseeded", std::slice::from_ref(&session));
        let outcome = all_ok(std::slice::from_ref(&session), &results, &|_, i| format!("point {i}"));
        if rise {
            let e = outcome.unwrap_err().to_string();
            assert!(e.contains("operating point holds the output"), "{e}");
        } else {
            assert!(outcome.is_ok(), "{:?}", outcome.err());
        }
    }
}

/// Both output edges of mux2i_1 in one session, so that the falling edge
/// runs after the rising edge's operating point has set the seeds, against
/// the falling edge alone
#[test]
fn energy_seeds_of_one_edge_leave_the_next_point_alone() {
    let b = bench("sky130_fd_sc_hd__mux2i_1", "energy-order");
    let fall = EnergyPoint { slew: 0.0531329, load: 0.0133103, input_rise: true };
    let rise = EnergyPoint { input_rise: false, ..fall };
    let alone = energy_point(&b, &b.net, "S", "Y", "!A0&A1", fall);
    let arcs = b.net.def.arcs().unwrap();
    let arc = arcs.iter().find(|a| a.related == "S").unwrap();
    let state = arc.states.iter().position(|s| s.when() == "!A0&A1").unwrap();
    let sessions = b.setup.energy_sessions(&b.net, arc, state, &[rise, fall], OwnCapacitance::NONE, None).unwrap();
    let results = b.runner.run("energy", &sessions);
    let rows = all_ok(&sessions, &results, &|_, i| format!("point {i}")).unwrap().remove(0);
    eprintln!("falling Y alone {alone:?}, after a rising Y {:?}", rows[1]);
    for k in 0..alone.len() {
        assert!((rows[1][k] - alone[k]).abs() <= 1e-4 * alone[k].abs().max(1e-12), "value {k}: {} against {}", rows[1][k], alone[k]);
    }
}

// energy, levels at the start, the end and the operating point, charge,
// end current, leakage and window
const ROW: [f64; 8] = [0.0058, 1.8, 5e-6, 2e-8, 3.2e-15, 1.2e-9, 1.1e-11, 4e-8];

fn row(k: usize, value: f64) -> [f64; 8] {
    let mut out = ROW;
    out[k] = value;
    out
}

#[test]
fn energy_output_just_past_the_rail_share_fails() {
    let check = |values: [f64; 8], rise: bool| check_energy(&values, 1.8, rise, WINDOW);
    assert!(check(ROW, false).is_ok());
    let rising = [0.0058, 5e-6, 1.8, 1.79, 3.2e-15, 1.2e-9, 1.1e-11, 4e-8];
    assert!(check(rising, true).is_ok());
    let set = |mut values: [f64; 8], k: usize, v: f64| {
        values[k] = v;
        values
    };

    // 10% of 1.8 V is 0.18 V, at the start and at the end
    assert!(check(set(rising, 1, 0.1799), true).is_ok());
    assert!(check(set(rising, 1, 0.1801), true).is_err());
    assert!(check(set(rising, 2, 1.6201), true).is_ok());
    assert!(check(set(rising, 2, 1.6199), true).is_err());
    assert!(check(row(1, 1.6201), false).is_ok());
    assert!(check(row(1, 1.6199), false).is_err());
    assert!(check(row(2, 0.1799), false).is_ok());
    assert!(check(row(2, 0.1801), false).is_err());
    let e = check(ROW, true).unwrap_err();
    assert!(e.contains("output rise expected"), "{e}");

    // the operating point's level, on either rail
    assert!(check(row(3, 0.1799), false).is_ok());
    let e = check(row(3, 0.1801), false).unwrap_err();
    assert!(e.contains("operating point holds the output at 0.1801 V"), "{e}");
    assert!(check(set(rising, 3, 1.6201), true).is_ok());
    assert!(check(set(rising, 3, 1.6199), true).unwrap_err().contains("operating point"));
    // a flop whose operating point lost the stored level
    assert!(check(set(rising, 3, 5e-6), true).unwrap_err().contains("operating point"));
}

#[test]
fn energy_window_leakage_and_tail_just_past_their_limits_fail() {
    let check = |values: [f64; 8]| check_energy(&values, 1.8, false, WINDOW);
    // the window within 1e-4 of 40 ns
    assert!(check(row(7, 40.0039e-9)).is_ok());
    assert!(check(row(7, 39.9961e-9)).is_ok());
    let e = check(row(7, 40.0041e-9)).unwrap_err();
    assert!(e.contains("not the window"), "{e}");
    assert!(check(row(7, 39.9959e-9)).is_err());
    assert!(check(row(7, 10e-9)).is_err());

    // leakage down to 2e-6 nW below zero, about 1.1 fA at 1.8 V
    assert!(check(row(6, 0.0)).is_ok());
    assert!(check(row(6, -1.1e-15)).is_ok());
    let e = check(row(6, -1.12e-15)).unwrap_err();
    assert!(e.contains("negative"), "{e}");

    // the end current within a tenth of the window's mean current, 3.2 fC
    // over 40 ns, of the final leakage, on either side and for either sign
    // of the charge
    let tail = |current: f64, charge: f64| {
        let mut values = row(5, current);
        values[4] = charge;
        check(values)
    };
    for charge in [3.2e-15, -3.2e-15] {
        assert!(tail(1.1e-11 + 7.99e-9, charge).is_ok());
        assert!(tail(1.1e-11 - 7.99e-9, charge).is_ok());
        let e = tail(1.1e-11 + 8.01e-9, charge).unwrap_err();
        assert!(e.contains("not settled"), "{e}");
        assert!(tail(1.1e-11 - 8.01e-9, charge).is_err());
    }
    // and within 1 pA where the charge is tiny
    assert!(tail(1.1e-11 + 0.99e-12, 1e-20).is_ok());
    assert!(tail(1.1e-11 - 0.99e-12, 1e-20).is_ok());
    assert!(tail(1.1e-11 + 1.01e-12, 1e-20).unwrap_err().contains("not settled"));
    assert!(tail(1.1e-11 - 1.01e-12, 1e-20).is_err());
}

#[test]
fn energy_that_is_not_finite_or_whole_fails() {
    let check = |values: &[f64]| check_energy(values, 1.8, false, WINDOW);
    for k in 0..8 {
        for bad in [f64::NAN, f64::INFINITY] {
            let e = check(&row(k, bad)).unwrap_err();
            assert!(e.contains("not finite"), "value {k}: {e}");
        }
    }
    assert!(check(&ROW[..7]).unwrap_err().contains("7 values where 8"));
    assert!(check(&[]).is_err());
    let results = parse_log("POINT 0\nRESULT 0 0.0058 1.8 5e-6 2e-8 3.2e-15 1.2e-9 1.1e-11\n", 1, 8);
    assert!(results[0].as_ref().unwrap_err().contains("unparsed result line"));
    let results = parse_log("POINT 0\nRESULT 0 0.0058 1.8 5e-6 2e-8 3.2e-15 i_end 1.1e-11 4e-8\n", 1, 8);
    assert!(results[0].as_ref().unwrap_err().contains("unparsed result line"));
}

#[test]
fn the_largest_tail_is_the_largest_current_above_its_leakage() {
    let with = |current: f64, leakage: f64| {
        let mut values = ROW.to_vec();
        values[5] = current;
        values[6] = leakage;
        values
    };
    // the larger end current has the smaller excess
    let first = vec![vec![with(1.0e-9, 0.1e-9), with(2.0e-9, 1.5e-9)]];
    assert_eq!(largest_tail(&first), Some((0, 0)));
    let second = vec![vec![with(2.0e-9, 1.5e-9)], vec![with(1.0e-9, 0.1e-9)]];
    assert_eq!(largest_tail(&second), Some((1, 0)));
    assert_eq!(largest_tail(&[]), None);

    let tail = EnergyTail { point: "energy of mux2i_1".into(), current: 1.23e-9, leakage: 1.11e-11 };
    assert_eq!(tail.line(), "energy window end current 1.2300 nA against a final leakage of 0.0111 nA (energy of mux2i_1)");
}

#[test]
fn inner_nodes_are_every_node_but_the_ports() {
    let mux = std::fs::read_to_string(root().join("tests/cases/energy/slow_buffer.spice")).unwrap();
    // the inverse is an E source's output, so no seed is needed
    assert_eq!(inner_nodes(&mux, "sky130_fd_sc_hd__buf_1").unwrap(), ["charge", "slow", "leak"]);
    let text = ".subckt cell A Y VPWR VGND\nX0 a_27_47# A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y a_27_47# VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nC0 a_27_47# n2 0.1f\nR0 n2 0 1k\nXsub n2 Y other\n.ends\n";
    assert_eq!(inner_nodes(text, "CELL").unwrap(), ["a_27_47#", "n2"]);

    // a device whose nodes cannot be counted, a name a control script cannot take, no cell and no end
    let e = inner_nodes(&text.replace("R0 n2 0 1k", "Q0 n2 A Y npn"), "cell").unwrap_err().to_string();
    assert!(e.contains("device Q0"), "{e}");
    let e = inner_nodes(&text.replace("R0 n2 0 1k", "R0 n(2) 0 1k"), "cell").unwrap_err().to_string();
    assert!(e.contains("node n(2)"), "{e}");
    assert!(inner_nodes(text, "other").unwrap_err().to_string().contains("no subcircuit other"));
    assert!(inner_nodes(&text.replace(".ends\n", ""), "cell").unwrap_err().to_string().contains("no .ends"));
    let e = inner_nodes(&text.replace("C0 a_27_47# n2 0.1f", "C0 a_27_47#"), "cell").unwrap_err().to_string();
    assert!(e.contains("fewer than 2 nodes"), "{e}");
}

#[test]
fn sessions_that_cannot_be_built_are_refused() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "refused");
    let arcs = b.net.def.arcs().unwrap();
    let disable = arcs.iter().find(|a| a.timing == TimingType::ThreeStateDisable).unwrap();
    let point = EnergyPoint { slew: 0.1, load: 0.01, input_rise: true };
    let Err(e) = b.setup.energy_sessions(&b.net, disable, 0, &[point], OwnCapacitance::NONE, None) else { panic!("a disable arc gave energy sessions") };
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
