mod common;

use common::{Bench, bench};
use jointdelaywatch::run::cache;
use jointdelaywatch::kit::cells::{Arc, TimingType};
use jointdelaywatch::characterise::measure::{ArcPoint, CellNet, RELEASE_SHARE};
use jointdelaywatch::run::spice::{Session, all_ok};

/// A fixture of tests/cases/three_state in place of the extracted ebufn_2,
/// under its own file name in the scratch build folder. `patch` changes
/// the copy's text.
fn fixture(b: &Bench, name: &str, patch: &dyn Fn(String) -> String) -> CellNet {
    let source = common::root().join(format!("tests/cases/three_state/{name}"));
    let netlist = b.build.join(format!("extracted/{name}"));
    std::fs::write(&netlist, patch(std::fs::read_to_string(&source).unwrap())).unwrap();
    CellNet {
        def: b.net.def.clone(),
        netlist_hash: cache::hash_file(&netlist).unwrap(),
        netlist,
        ports: b.net.ports.clone(),
        lumped: None,
        departures: Vec::new(),
    }
}

fn switch_buffer(b: &Bench) -> CellNet {
    fixture(b, "switch_buffer.spice", &|text| text)
}

fn arc(net: &CellNet, timing: TimingType) -> Arc {
    net.def.arcs().unwrap().into_iter().find(|a| a.timing == timing).unwrap()
}

/// The sessions of one point of a state.
fn sessions(b: &Bench, net: &CellNet, arc: &Arc, state: usize, slew: f64, load: f64) -> Vec<Session> {
    let input_rise = arc.states[state].input_edge.unwrap();
    b.setup.arc_sessions(net, arc, state, &[ArcPoint { slew, load, input_rise }]).unwrap()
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
    let net = fixture(&b, "release_buffer.spice", &|text| text);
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
    let net = fixture(&b, "release_buffer.spice", &|text| {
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
