mod common;

use common::{Bench, bench};
use jointdelaywatch::cache;
use jointdelaywatch::cells::{Arc, TimingType};
use jointdelaywatch::measure::{ArcPoint, CellNet, PULL_OHMS};
use jointdelaywatch::spice::{Session, all_ok};

/// The switch buffer of tests/cases/three_state in place of the extracted
/// ebufn_2, under another file name in the scratch build folder.
fn switch_buffer(b: &Bench) -> CellNet {
    let source = common::root().join("tests/cases/three_state/switch_buffer.spice");
    let netlist = b.build.join("extracted/switch_buffer.spice");
    std::fs::copy(&source, &netlist).unwrap();
    CellNet {
        def: b.net.def.clone(),
        netlist_hash: cache::hash_file(&netlist).unwrap(),
        netlist,
        ports: b.net.ports.clone(),
        lumped: None,
    }
}

fn arc(net: &CellNet, timing: TimingType) -> Arc {
    net.def.arcs().unwrap().into_iter().find(|a| a.timing == timing).unwrap()
}

/// Delay and slew (or the disable mark) of one point of a state, in s.
fn point(b: &Bench, net: &CellNet, arc: &Arc, state: usize, slew: f64, load: f64) -> Vec<f64> {
    let input_rise = arc.states[state].input_edge.unwrap();
    let sessions = b.setup.arc_sessions(net, arc, state, &[ArcPoint { slew, load, input_rise }]).unwrap();
    let results = b.runner.run("three-state", &sessions);
    all_ok(&sessions, &results, &|_, _| format!("{} state {state}", arc.related)).unwrap()[0][0].clone()
}

// The switch opens or closes when TE_B passes 0.9 V, its 50% point, so
// every delay is the output's own RC from that instant: 100 kohm of pull and
// 1 kohm of driver on the load plus the buffer's 2 fF.

#[test]
fn disable_time_of_the_switch_buffer_is_its_pull_rc() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "switch-disable");
    let net = switch_buffer(&b);
    let disable = arc(&net, TimingType::ThreeStateDisable);
    let load = 0.05;
    let tau = PULL_OHMS * (load * 1e-12 + 2e-15);
    for state in 0..disable.states.len() {
        // the driver holds Z against the pull, then the pull alone moves it
        let driven = 1.8 * 1e3 / (PULL_OHMS + 1e3);
        let by_hand = tau * ((1.8 - driven) / (1.8 - driven - 0.18)).ln();
        let values = point(&b, &net, &disable, state, 0.1224745, load);
        eprintln!("disable, {}: {:.2} ps, by hand {:.2} ps", disable.states[state].label(), values[0] * 1e12, by_hand * 1e12);
        assert!((values[0] - by_hand).abs() / by_hand < 0.01, "{} against {by_hand}", values[0]);
    }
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
    let off = jointdelaywatch::cells::SideState { levels: vec![("A".into(), false), ("TE_B".into(), true)], positive: true, input_edge: None };
    let sessions = vec![b.setup.pin_capacitance_session(&net, "Z", &off, None, 0.1224745, 0.0).unwrap()];
    let results = b.runner.run("capacitance", &sessions);
    let rows = all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
    for row in &rows[0] {
        assert!((row[0] - 2e-15).abs() < 0.01 * 2e-15, "{} F against 2 fF", row[0]);
    }
}

/// The product's disable deck for ebufn_2 run again with the pull halved
/// and doubled: a weaker pull moves the released output more slowly, and
/// once the pull's RC governs, the time grows with the resistance.
#[test]
fn disable_time_of_ebufn_2_follows_the_pull_resistance() {
    let b = bench("sky130_fd_sc_hd__ebufn_2", "pull");
    let disable = arc(&b.net, TimingType::ThreeStateDisable);
    let input_rise = disable.states[1].input_edge.unwrap();
    let sessions = b.setup.arc_sessions(&b.net, &disable, 1, &[ArcPoint { slew: 0.1224745, load: 0.0527016, input_rise }]).unwrap();
    let product = format!("Rpull out pull {}", jointdelaywatch::deck::number(PULL_OHMS));
    assert!(sessions[0].deck.contains(&product), "{}", sessions[0].deck);
    let mut times = Vec::new();
    for ohms in [PULL_OHMS / 2.0, PULL_OHMS, PULL_OHMS * 2.0] {
        let mut session: Session = sessions[0].clone();
        session.deck = session.deck.replace(&product, &format!("Rpull out pull {}", jointdelaywatch::deck::number(ohms)));
        session.name = format!("pull_{ohms}");
        let results = b.runner.run("pull", std::slice::from_ref(&session));
        let rows = all_ok(std::slice::from_ref(&session), &results, &|_, _| format!("pull {ohms}")).unwrap();
        times.push(rows[0][0][0]);
    }
    eprintln!("disable of A at half, once and twice the pull: {:?} ps", times.iter().map(|t| t * 1e12).collect::<Vec<_>>());
    assert!(times[0] < times[1] && times[1] < times[2], "{times:?}");
    let ratio = (times[2] - times[1]) / (times[1] - times[0]);
    assert!((1.5..2.5).contains(&ratio), "doubling the pull adds {ratio} times what the step before added");
}
