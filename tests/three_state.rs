mod common;

use common::{Bench, bench};
use jointdelaywatch::kit::cells::{Arc, TimingType};
use jointdelaywatch::characterise::flow::{histories, read_histories};
use jointdelaywatch::characterise::power::EnergyPoint;
use jointdelaywatch::characterise::measure::{ArcPoint, CellNet, HOLD, HOLD_EDGE, History, OwnCapacitance, RELEASE_SHARE, START};
use jointdelaywatch::run::spice::{Session, all_ok};

fn switch_buffer(b: &Bench) -> CellNet {
    b.fixture("three_state/switch_buffer.spice", &|text| text)
}

fn arc(net: &CellNet, timing: TimingType) -> Arc {
    net.def.arcs().unwrap().into_iter().find(|a| a.timing == timing).unwrap()
}

/// The node voltages at the release of an enable arc's output, held for `hold` seconds.
fn held(b: &Bench, net: &CellNet, arc: &Arc, state: usize, hold: f64) -> History {
    histories(&b.runner, &b.setup, &[(net, arc, state)], hold).unwrap().remove(0).0
}

/// The sessions of one point of a state, an enable arc's after the product's hold.
fn sessions(b: &Bench, net: &CellNet, arc: &Arc, state: usize, slew: f64, load: f64) -> Vec<Session> {
    let history = (arc.timing == TimingType::ThreeStateEnable).then(|| held(b, net, arc, state, HOLD));
    from_history(b, net, arc, state, slew, load, history.as_ref())
}

fn from_history(b: &Bench, net: &CellNet, arc: &Arc, state: usize, slew: f64, load: f64, history: Option<&History>) -> Vec<Session> {
    let input_rise = arc.states[state].input_edge.unwrap();
    b.setup.arc_sessions(net, arc, state, &[ArcPoint { slew, load, input_rise }], OwnCapacitance::NONE, history).unwrap()
}

/// The values of one point of a state: delay and slew, or for a disable
/// point delay, release share, hold level, held current and end current.
fn point(b: &Bench, net: &CellNet, arc: &Arc, state: usize, slew: f64, load: f64) -> Vec<f64> {
    let sessions = sessions(b, net, arc, state, slew, load);
    let results = b.runner.run("three-state", &sessions);
    all_ok(&sessions, &results, &|_, _| format!("{} state {state}", arc.related)).unwrap()[0][0].clone()
}

/// Time from TE_B's threshold to the release of a control that follows
/// TE_B's complement through an RC of `tau`. Past a linear TE_B ramp of
/// `ramp`, the control is its step response from the ramp's midpoint
/// times sinh(x)/x, with x = ramp / (2 tau).
fn release_by_hand(tau: f64, ramp: f64, threshold: f64) -> f64 {
    let x = ramp / (2.0 * tau);
    let from_midpoint = tau * (x.sinh() / x / RELEASE_SHARE).ln();
    assert!(from_midpoint > ramp / 2.0, "the control is released inside the ramp, where the closed form does not hold");
    from_midpoint + (0.5 - threshold) * ramp
}

// In the release buffer, a held output's current is that of a conductance
// scaled by its half's control, so it falls to a tenth when the control
// does: 20 ps of RC for the pull-up (A high, Z released from high) and 70
// ps for the pull-down (A low, Z released from low).

#[test]
fn disable_time_of_the_release_buffer_is_its_control_rc() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "release-disable");
    let net = b.fixture("three_state/release_buffer.spice", &|text| text);
    let disable = arc(&net, TimingType::ThreeStateDisable);
    let slew = 0.0531329;
    let wave = &b.setup.header.waveform;
    let times = wave.times_at(slew);
    let ramp_ns = times.last().unwrap() - times[0];
    for (t, level) in times.iter().zip(&wave.levels) {
        assert!((t - times[0] - level * ramp_ns).abs() < 1e-6 * ramp_ns, "the driver waveform at {slew} ns is not a straight ramp: {times:?}");
    }
    let ramp = ramp_ns * 1e-9;
    let threshold = b.setup.header.thresholds.input_rise;
    for state in 0..disable.states.len() {
        let high = disable.states[state].levels.contains(&("A".to_string(), true));
        let tau = if high { 10e3 * 2e-15 } else { 10e3 * 7e-15 };
        let by_hand = release_by_hand(tau, ramp, threshold);
        let values = point(&b, &net, &disable, state, slew, 0.05);
        eprintln!("disable, {}: {:.3} ps, by hand {:.3} ps", disable.states[state].label(), values[0] * 1e12, by_hand * 1e12);
        assert!((values[0] - by_hand).abs() / by_hand < 0.01, "{} against {by_hand}", values[0]);
    }
}

/// A planted fault in a copy of the release buffer: the pull-down ignores
/// its control, so with A low the held current never falls.
#[test]
fn held_current_that_never_falls_fails_naming_the_point() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "release-stuck");
    let net = b.fixture("three_state/release_buffer.spice", &|text| {
        let stuck = text.replace("v(down, VGND) / v(VPWR, VGND)", "1");
        assert_ne!(stuck, text, "the fault no longer applies to the release buffer");
        stuck
    });
    let disable = arc(&net, TimingType::ThreeStateDisable);
    let state = disable.states.iter().position(|s| s.levels.contains(&("A".to_string(), false))).unwrap();
    let sessions = sessions(&b, &net, &disable, state, 0.0531329, 0.05);
    let results = b.runner.run("stuck", &sessions);
    let e = all_ok(&sessions, &results, &|_, i| format!("TE_B to Z, side state !A, point {i} at slew 0.0531329 ns")).unwrap_err().to_string();
    eprintln!("{e}");
    assert!(e.contains("point 0 at slew 0.0531329 ns") && e.contains("never falls to 10%"), "{e}");
}

#[test]
fn enable_time_of_the_switch_buffer_is_its_driver_rc() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "switch-enable");
    let net = switch_buffer(&b);
    let enable = arc(&net, TimingType::ThreeStateEnable);
    let load = 0.05;
    let tau = 1e3 * (load * 1e-12 + 2e-15);
    let derate = b.setup.header.thresholds.slew_derate;
    for state in 0..enable.states.len() {
        let values = point(&b, &net, &enable, state, 0.1224745, load);
        let (delay, slew) = (tau * 2f64.ln(), tau * 4f64.ln() / derate);
        eprintln!(
            "enable, {}: delay {:.2} ps (by hand {:.2} ps), slew {:.2} ps (by hand {:.2} ps)",
            enable.states[state].label(),
            values[0] * 1e12,
            delay * 1e12,
            values[1] * 1e12,
            slew * 1e12
        );
        assert!((values[0] - delay).abs() / delay < 0.02, "{} against {delay}", values[0]);
        assert!((values[1] - slew).abs() / slew < 0.02, "{} against {slew}", values[1]);
    }
}

#[test]
fn floating_output_capacitance_of_the_switch_buffer_is_its_own() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "switch-capacitance");
    let net = switch_buffer(&b);
    let off = jointdelaywatch::kit::cells::SideState { levels: vec![("A".into(), false), ("TE_B".into(), true)], positive: true, input_edge: None };
    let sessions = vec![b.setup.pin_capacitance_session(&net, "Z", &off, None, 0.1224745, 0.0).unwrap()];
    let results = b.runner.run("capacitance", &sessions);
    let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
    for row in &rows[0] {
        assert!((row[0] - 2e-15).abs() < 0.01 * 2e-15, "{} F against 2 fF", row[0]);
    }
}

/// The disable deck holds Z, so the index load takes no current and the
/// delay of ebufn_2 is the same at the smallest and largest load.
#[test]
fn disable_time_of_ebufn_2_ignores_the_load() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "hold-load");
    let disable = arc(&b.net, TimingType::ThreeStateDisable);
    let (_, loads) = b.setup.header.arc_grid("sky130_fd_sc_hd__ebufn_2", "TE_B", "Z").unwrap();
    for state in 0..disable.states.len() {
        let light = point(&b, &b.net, &disable, state, 0.1224745, loads[0]);
        let heavy = point(&b, &b.net, &disable, state, 0.1224745, *loads.last().unwrap());
        eprintln!(
            "disable of ebufn_2, {}: {:.3} ps at {} pF, {:.3} ps at {} pF",
            disable.states[state].label(),
            light[0] * 1e12,
            loads[0],
            heavy[0] * 1e12,
            loads.last().unwrap()
        );
        assert!((light[0] - heavy[0]).abs() < 1e-3 * light[0].abs(), "{} against {}", light[0], heavy[0]);
    }
}

/// The disable step control on ebufn_2 against a reference run at reltol
/// 1e-6 with a fixed 1 ps maximum step, at the fastest and slowest TE_B
/// edges of the kit's index.
#[test]
fn disable_step_of_ebufn_2_against_a_fixed_fine_step() {
    let mut b = bench("sky130_fd_sc_hd__ebufn_2", "hold-step");
    let disable = arc(&b.net, TimingType::ThreeStateDisable);
    let (slews, loads) = b.setup.header.arc_grid("sky130_fd_sc_hd__ebufn_2", "TE_B", "Z").unwrap();
    let mut ours = Vec::new();
    for state in 0..disable.states.len() {
        for slew in [slews[0], *slews.last().unwrap()] {
            ours.push((state, slew, point(&b, &b.net, &disable, state, slew, loads[0])[0]));
        }
    }
    b.setup.corner.options.insert("reltol".into(), "1e-6".into());
    b.setup.fixed_step = Some(1e-12);
    for (state, slew, delay) in ours {
        let reference = point(&b, &b.net, &disable, state, slew, loads[0])[0];
        eprintln!(
            "disable of ebufn_2, {}, slew {slew} ns: {:.3} ps, reference {:.3} ps",
            disable.states[state].label(),
            delay * 1e12,
            reference * 1e12
        );
        assert!((delay - reference).abs() < 0.01 * reference.abs(), "{delay} against {reference}");
    }
}

/// The enable point of ebufn_2 that the hold moves most: TE_B at 0.65 ns
/// and 4.009 fF on Z.
const ENABLE_SLEW: f64 = 0.65;
const ENABLE_LOAD: f64 = 0.004009;

fn a_level(arc: &Arc, state: usize) -> bool {
    arc.states[state].levels.contains(&("A".to_string(), true))
}

/// Delay and output slew of one enable point after the history given.
fn after(b: &Bench, arc: &Arc, state: usize, history: &History) -> (f64, f64) {
    let sessions = from_history(b, &b.net, arc, state, ENABLE_SLEW, ENABLE_LOAD, Some(history));
    let results = b.runner.run("enable", &sessions);
    let values = &all_ok(&sessions, &results, &|_, _| format!("enable, {}", arc.states[state].label())).unwrap()[0][0];
    (values[0], values[1])
}

/// A longer hold leaves the inner node of the pull-up stack lower, so Z
/// rises later and more steeply: 0.8 and 1.2 times the stated hold lie on
/// either side of it, each by more than 0.1 ps. The hold run's step, which
/// scales with the hold, moves them by 0.003 ps alone.
#[test]
fn enable_of_ebufn_2_moves_with_the_hold_of_z() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "hold-length");
    let enable = arc(&b.net, TimingType::ThreeStateEnable);
    let state = (0..enable.states.len()).find(|&k| a_level(&enable, k)).unwrap();
    let [short, stated, long] = [0.8 * HOLD, HOLD, 1.2 * HOLD].map(|hold| after(&b, &enable, state, &held(&b, &b.net, &enable, state, hold)));
    for (hold, (delay, slew)) in [(0.8 * HOLD, short), (HOLD, stated), (1.2 * HOLD, long)] {
        eprintln!("enable of ebufn_2, A, hold {:.1} ns: delay {:.3} ps, rise_transition {:.3} ps", hold * 1e9, delay * 1e12, slew * 1e12);
    }
    let apart = 0.1e-12;
    assert!(stated.0 - short.0 > apart && long.0 - stated.0 > apart, "delay {short:?} {stated:?} {long:?}");
    assert!(short.1 - stated.1 > apart && stated.1 - long.1 > apart, "rise_transition {short:?} {stated:?} {long:?}");
}

/// The settled history, which `.ic` on Z alone gives, against the stated
/// hold for Z rising (A high) and falling (A low). The settled state is a
/// hold without end, so it gives the longest delay and the fastest edge.
#[test]
fn settled_history_of_ebufn_2_gives_the_fastest_enable() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "hold-settled");
    let enable = arc(&b.net, TimingType::ThreeStateEnable);
    let vdd = b.setup.corner.vdd;
    for state in 0..enable.states.len() {
        let high = a_level(&enable, state);
        let settled = History { nodes: vec![("out".into(), if high { 0.0 } else { vdd })] };
        let (delay, slew) = after(&b, &enable, state, &held(&b, &b.net, &enable, state, HOLD));
        let (settled_delay, settled_slew) = after(&b, &enable, state, &settled);
        eprintln!(
            "enable of ebufn_2, {}: held {:.1} ns, delay {:.3} ps, slew {:.3} ps; settled, delay {:.3} ps, slew {:.3} ps",
            enable.states[state].label(),
            HOLD * 1e9,
            delay * 1e12,
            slew * 1e12,
            settled_delay * 1e12,
            settled_slew * 1e12
        );
        assert!(settled_delay - delay > 1e-12, "delay {delay} against settled {settled_delay}");
        assert!(slew - settled_slew > 0.5e-12, "slew {slew} against settled {settled_slew}");
    }
}

/// The product's enable point, which starts from the node voltages that
/// its hold session saved, against a hand deck that holds Z by a source
/// through the same switch times and releases it in one transient at a
/// fixed 0.2 ps step, for Z rising (A high) and falling (A low).
#[test]
fn enable_of_ebufn_2_after_its_hold_agrees_with_one_transient() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "hold-transient");
    let enable = arc(&b.net, TimingType::ThreeStateEnable);
    let vdd = b.setup.corner.vdd;
    let th = &b.setup.header.thresholds;
    let wave = &b.setup.header.waveform;
    for state in 0..enable.states.len() {
        let high = a_level(&enable, state);
        let history = held(&b, &b.net, &enable, state, HOLD);
        let (delay, slew) = after(&b, &enable, state, &history);

        // Z held from START to START + HOLD, TE_B falling START after the release
        let release = START + HOLD + HOLD_EDGE;
        let mut te_b = vec![format!("0 {vdd:e}")];
        for (t, level) in wave.times_at(ENABLE_SLEW).iter().zip(&wave.levels) {
            te_b.push(format!("{:e} {:e}", release + START + t * 1e-9, vdd * (1.0 - level)));
        }
        let ports: Vec<&str> = b.net.ports.iter().map(|p| match p.as_str() { "A" => "a", "TE_B" => "te_b", "Z" => "z", "VGND" | "VNB" => "0", _ => "vdd" }).collect();
        let (edge, lower, upper, middle) = if high {
            ("rise", th.slew_lower_rise, th.slew_upper_rise, th.output_rise)
        } else {
            ("fall", th.slew_lower_fall, th.slew_upper_fall, th.output_fall)
        };
        let body = format!(
            "X1 {} {}\nVa a 0 {}\nVte_b te_b 0 pwl({})\nCload z 0 {:e}\nVdrive drive 0 {}\nVgate gate 0 pwl(0 0 {START:e} 0 {:e} 1 {:e} 1 {release:e} 0)\nShold z drive gate 0 holder\n.model holder sw vt=0.5 vh=0 ron=1 roff=1e15\n.control\nset num_threads=1\necho \"POINT 0\"\ntran 0.2p {:e} 0 0.2p\nmeas tran t_in when v(te_b)={:e} fall=1\nmeas tran t_out when v(z)={:e} {edge}=1\nmeas tran t_lower when v(z)={:e} {edge}=1\nmeas tran t_upper when v(z)={:e} {edge}=1\nlet r_delay = t_out - t_in\nlet r_slew = abs(t_upper - t_lower)\necho \"RESULT 0 $&r_delay\"\necho \"POINT 1\"\necho \"RESULT 1 $&r_slew\"\nquit\n.endc\n",
            ports.join(" "),
            b.net.def.name,
            if high { vdd } else { 0.0 },
            te_b.join(" "),
            ENABLE_LOAD * 1e-12,
            if high { 0.0 } else { vdd },
            START + HOLD_EDGE,
            START + HOLD,
            release + START + 1.5e-9,
            vdd * th.input_fall,
            vdd * middle,
            vdd * lower,
            vdd * upper
        );
        let hand = b.run_one("one-transient", b.deck("ebufn_2 TE_B to Z, Z held and released in one transient", &body), 2);
        let hand_slew = hand[1] / th.slew_derate;
        eprintln!(
            "enable of ebufn_2, {}: delay {:.3} ps, one transient {:.3} ps; slew {:.3} ps, one transient {:.3} ps",
            enable.states[state].label(),
            delay * 1e12,
            hand[0] * 1e12,
            slew * 1e12,
            hand_slew * 1e12
        );
        assert!((delay - hand[0]).abs() < 0.5e-12, "delay {delay} against {}", hand[0]);
        assert!((slew - hand_slew).abs() < 0.5e-12, "slew {slew} against {hand_slew}");
    }
}


/// Copies of the hold deck of ebufn_2 with A high that lose a node's
/// voltage, garble it or put it outside the supply: each fails, naming the node.
#[test]
fn missing_or_garbled_node_voltage_fails_naming_the_node() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "hold-garbled");
    let enable = arc(&b.net, TimingType::ThreeStateEnable);
    let state = (0..enable.states.len()).find(|&k| a_level(&enable, k)).unwrap();
    let (_, nodes) = b.setup.hold_session(&b.net, &enable, state, HOLD).unwrap();
    assert_eq!(nodes, ["out", "x1.a_320_309#", "x1.a_27_47#", "x1.a_214_47#", "x1.a_392_47#"]);
    let reading = |node: &str| format!("let r_level = v({node})[last]\n");
    let result = |k: usize| format!("echo \"RESULT {k} $&r_level\"\n");
    let faults: Vec<(&str, String, String, &str)> = vec![
        ("x1.a_320_309#", reading("x1.a_320_309#"), reading("x1.a_320_309_gone#"), "not available"),
        ("x1.a_27_47#", result(2), "echo \"RESULT 2 0.1.2\"\n".into(), "unparsed result line"),
        ("x1.a_214_47#", format!("echo \"POINT 3\"\n{}{}", reading("x1.a_214_47#"), result(3)), String::new(), "no result line"),
        ("x1.a_392_47#", reading("x1.a_392_47#"), "let r_level = 2.5\n".into(), "sits at 2.5000 V"),
        ("out", reading("out"), "let r_level = 0.01\n".into(), "output expected held at 0 V"),
    ];
    for (node, from, to, why) in faults {
        let (mut session, nodes) = b.setup.hold_session(&b.net, &enable, state, HOLD).unwrap();
        let planted = session.deck.replace(&from, &to);
        assert_ne!(planted, session.deck, "the fault of {node} no longer applies to the hold deck");
        session.deck = planted;
        let e = format!("{:#}", read_histories(&b.runner, &[(&b.net, &enable, state)], vec![(session, nodes)]).unwrap_err());
        eprintln!("{e}");
        assert!(e.contains(&format!("node {node})")) && e.contains(why), "{e}");
    }
}

/// An enable arc without a hold, and any other arc with one, is refused.
#[test]
fn enable_arc_needs_a_hold_and_no_other_arc_takes_one() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "hold-refused");
    let enable = arc(&b.net, TimingType::ThreeStateEnable);
    let disable = arc(&b.net, TimingType::ThreeStateDisable);
    let point = |arc: &Arc| [ArcPoint { slew: ENABLE_SLEW, load: ENABLE_LOAD, input_rise: arc.states[0].input_edge.unwrap() }];
    let Err(e) = b.setup.arc_sessions(&b.net, &enable, 0, &point(&enable), OwnCapacitance::NONE, None) else { panic!("an enable arc ran with no hold") };
    let e = e.to_string();
    assert!(e.contains("no hold was given"), "{e}");
    let history = History { nodes: vec![("out".into(), 0.0)] };
    let Err(e) = b.setup.arc_sessions(&b.net, &disable, 0, &point(&disable), OwnCapacitance::NONE, Some(&history)) else { panic!("a disable arc took a hold") };
    let e = e.to_string();
    assert!(e.contains("is no enable arc"), "{e}");
    let Err(e) = b.setup.hold_session(&b.net, &disable, 0, HOLD) else { panic!("a disable arc gave a hold session") };
    let e = e.to_string();
    assert!(e.contains("is no enable arc"), "{e}");
    assert!(b.setup.hold_session(&b.net, &enable, 0, 0.0).is_err());
}

/// A Z deck hangs the index less Z's own figure of its output edge beside
/// the pin, and an energy deck takes the whole net's CV^2 where Z rises.
#[test]
fn decks_of_z_hang_the_net_less_the_pin() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "own-load");
    let data = arc(&b.net, TimingType::Combinational);
    let own = OwnCapacitance::new(0.005245, 0.004964).unwrap();
    let points = [true, false].map(|input_rise| ArcPoint { slew: 0.0531329, load: 0.0106732, input_rise });
    let line = |deck: &str, name: &str| deck.lines().find(|l| l.starts_with(&format!("compose p_{name} "))).unwrap().to_string();

    let timing = b.setup.arc_sessions(&b.net, &data, 0, &points, own, None).unwrap().remove(0).deck;
    assert_eq!(line(&timing, "cl"), "compose p_cl values 5.428200e-15 5.709200e-15 5.428200e-15");

    let energy_points = points.map(|p| EnergyPoint { slew: p.slew, load: p.load, input_rise: p.input_rise });
    let energy = b.setup.energy_sessions(&b.net, &data, 0, &energy_points, own, None).unwrap().remove(0).deck;
    assert_eq!(line(&energy, "cl"), "compose p_cl values 5.428200e-15 5.709200e-15 5.428200e-15");
    assert_eq!(line(&energy, "cv"), "compose p_cv values 3.458117e-14 0.000000e0 3.458117e-14");

    // below the pin alone: nothing beside it, and the pin's own CV^2
    let light = [ArcPoint { slew: 0.0531329, load: 0.0032537, input_rise: true }];
    let timing = b.setup.arc_sessions(&b.net, &data, 0, &light, own, None).unwrap().remove(0).deck;
    assert_eq!(line(&timing, "cl"), "compose p_cl values 0.000000e0 0.000000e0");
    let light = [EnergyPoint { slew: 0.0531329, load: 0.0032537, input_rise: true }];
    let energy = b.setup.energy_sessions(&b.net, &data, 0, &light, own, None).unwrap().remove(0).deck;
    assert_eq!(line(&energy, "cv"), "compose p_cv values 1.699380e-14 1.699380e-14");
}
