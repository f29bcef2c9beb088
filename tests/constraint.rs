mod common;

use common::{Bench, bench};
use jointdelaywatch::constraint::*;
use jointdelaywatch::spice::{Runner, Session, all_ok, parse_log};
use jointdelaywatch::worst::slowest;
use std::path::Path;

const CELL: &str = "sky130_fd_sc_hd__dfxtp_4";

fn run(b: &Bench, sessions: &[Session]) -> anyhow::Result<Vec<Vec<Bisection>>> {
    let results = b.runner.run("constraint", sessions);
    let rows = all_ok(sessions, &results, &|_, i| format!("probe {i}"))?;
    Ok(rows.iter().map(|s| s.iter().map(|r| Bisection::from_values(r).unwrap()).collect()).collect())
}

struct Flop {
    pins: FlopPins,
    load: f64,
}

fn flop(b: &Bench) -> Flop {
    let pins = FlopPins::of(&b.net.def).unwrap();
    let load = output_load(&b.setup, &b.net, &pins).unwrap() * 1e-12;
    Flop { pins, load }
}

// Waveform check

/// Points of one driver-waveform edge whose threshold crossing is at `at`,
/// in seconds and volts, built here from the kit header.
fn edge(b: &Bench, slew: f64, rise: bool, at: f64) -> Vec<(f64, f64)> {
    let vdd = b.setup.corner.vdd;
    let wave = &b.setup.header.waveform;
    let times: Vec<f64> = wave.times_at(slew).iter().map(|t| t * 1e-9).collect();
    let share = if rise { b.setup.header.thresholds.input_rise } else { 1.0 - b.setup.header.thresholds.input_fall };
    let k = wave.levels.windows(2).position(|w| share >= w[0] && share <= w[1]).unwrap();
    let crossing = times[k] + (share - wave.levels[k]) / (wave.levels[k + 1] - wave.levels[k]) * (times[k + 1] - times[k]);
    times
        .iter()
        .zip(&wave.levels)
        .map(|(t, l)| (at + t - crossing, if rise { vdd * l } else { vdd * (1.0 - l) }))
        .collect()
}

fn pwl(start: f64, edges: &[Vec<(f64, f64)>]) -> String {
    let mut words = vec!["0".to_string(), format!("{start:e}")];
    for (t, v) in edges.iter().flatten() {
        words.push(format!("{t:e}"));
        words.push(format!("{v:e}"));
    }
    words.join(" ")
}

/// Last crossing of `level` in the given direction, linearly interpolated.
fn last_crossing(rows: &[(f64, f64)], level: f64, rise: bool) -> Option<f64> {
    rows.windows(2).rev().find_map(|w| {
        let ((t0, v0), (t1, v1)) = (w[0], w[1]);
        let crosses = if rise { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        crosses.then(|| t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    })
}

/// CLK to Q from a wrdata file of time, v(clk) and v(q), or None when Q
/// does not end within 10% of the supply of its high rail.
fn clock_to_q(b: &Bench, file: &Path) -> Option<f64> {
    let text = std::fs::read_to_string(file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
    let mut clock = Vec::new();
    let mut q = Vec::new();
    for line in text.lines().filter(|l| !l.trim().is_empty()) {
        let v: Vec<f64> = line.split_whitespace().map(|w| w.parse().unwrap_or_else(|_| panic!("garbled line {line:?}"))).collect();
        assert_eq!(v.len(), 3, "line {line:?}");
        assert!(v.iter().all(|x| x.is_finite()), "line {line:?}");
        clock.push((v[0], v[1]));
        q.push((v[0], v[2]));
    }
    assert!(q.len() > 100, "{} holds {} rows", file.display(), q.len());
    let vdd = b.setup.corner.vdd;
    let th = &b.setup.header.thresholds;
    let end = q.last().unwrap().1;
    if (end - vdd).abs() > 0.1 * vdd {
        return None;
    }
    let clock_at = last_crossing(&clock, vdd * th.input_rise, true).unwrap();
    let q_at = last_crossing(&q, vdd * th.output_rise, true).unwrap();
    Some(q_at - clock_at)
}

/// The product's setup with D rising at CLK slew 0.01 ns and D slew 0.5 ns,
/// against our own deck: Q is stored low, D rises about 2 ns after the store
/// pulse, CLK rises `offset` after D, and CLK to Q is read from the
/// waveform. At the reported setup Q must switch within 1.10 times the
/// settled CLK to Q, and 0.5 ps earlier it must not. A value twice too large
/// or taken from the falling D edge would fail one of the two, since the
/// rising and falling setups of this entry differ by far more than 0.5 ps.
#[test]
fn setup_entry_against_the_waveform() {
    let b = bench(CELL, "setup-wave");
    let Flop { pins, load } = flop(&b);
    let kit = kit_constraint(&b.setup.header, CELL, &pins.data, "setup_rising").unwrap();
    let (clock_slew, data_slew) = (kit.index_1[0], kit.index_2[1]);
    let fast = kit.index_1[0].min(kit.index_2[0]);
    let edges = Edges::new(&b.setup, clock_slew, data_slew, true, fast).unwrap();
    let probe = setup_probe(&pins, &edges, "setup_rising rise_constraint");
    let session = bisection_session(&b.setup, &b.net, &pins, "setup_wave", &[probe], kit.limit, load).unwrap();
    let found = run(&b, &[session]).unwrap()[0][0];
    eprintln!(
        "setup rise at CLK {clock_slew} ns, D {data_slew} ns: {:.2} ps, settled CLK to Q {:.2} ps",
        found.value * 1e12,
        found.settled_delay * 1e12
    );

    let data_at = 3e-9;
    let offsets = [2e-9, found.value, found.value - 0.5e-12];
    let mut sessions = Vec::new();
    for (k, offset) in offsets.iter().enumerate() {
        let clock = pwl(0.0, &[edge(&b, fast, true, 0.2e-9), edge(&b, fast, false, 0.7e-9), edge(&b, clock_slew, true, data_at + offset)]);
        let data = pwl(0.0, &[edge(&b, data_slew, true, data_at)]);
        let ports: Vec<&str> = b
            .net
            .ports
            .iter()
            .map(|p| match p.as_str() {
                p if p == pins.clock => "clk",
                p if p == pins.data => "d",
                p if p == pins.output => "q",
                "VPWR" | "VPB" => "vdd",
                "VGND" | "VNB" => "0",
                p => panic!("port {p}"),
            })
            .collect();
        let file = b.build.join(format!("wave{k}.txt"));
        let body = format!(
            "X1 {} {CELL}\nVclk clk 0 pwl({clock})\nVd d 0 pwl({data})\nCq q 0 {load:e}\n.control\nset num_threads=1\nset wr_singlescale\necho \"POINT 0\"\ntran 1p {:e} 0 1p\nwrdata {} v(clk) v(q)\necho \"RESULT 0 1\"\nquit\n.endc\n",
            ports.join(" "),
            data_at + offset + 2e-9,
            file.display()
        );
        sessions.push(Session {
            name: format!("setup_wave_{k}"),
            deck: b.deck("dfxtp_4 setup by waveform", &body),
            points: 1,
            values: 1,
            inputs: vec![],
            check: None,
        });
    }
    let results = b.runner.run("waveform", &sessions);
    all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
    let delays: Vec<Option<f64>> = (0..3).map(|k| clock_to_q(&b, &b.build.join(format!("wave{k}.txt")))).collect();
    let settled = delays[0].expect("Q does not switch in the settled run");
    let at_value = delays[1].expect("Q does not switch at the reported setup");
    eprintln!("waveform: settled {:.2} ps, at the setup {:.4} of it, 0.5 ps earlier {:?}", settled * 1e12, at_value / settled, delays[2].map(|d| d / settled));
    assert!((settled - found.settled_delay).abs() < 0.01 * settled, "settled {settled} against {}", found.settled_delay);
    assert!(at_value / settled <= kit.limit, "at the reported setup CLK to Q is {} times settled", at_value / settled);
    if let Some(early) = delays[2] {
        assert!(early / settled > kit.limit, "0.5 ps before the reported setup CLK to Q is only {} times settled", early / settled);
    }
}

// Failures

/// A search range whose passing end has D move after the clock cannot pass,
/// and one whose failing end has D settled long before cannot fail. Both
/// end with an error that names the table, the probe and what was seen.
#[test]
fn a_range_without_a_passing_or_failing_end_fails() {
    let b = bench(CELL, "no-pass");
    let Flop { pins, load } = flop(&b);
    let kit = kit_constraint(&b.setup.header, CELL, &pins.data, "setup_rising").unwrap();
    let edges = Edges::new(&b.setup, 0.01, 0.01, true, 0.01).unwrap();
    let good = setup_probe(&pins, &edges, "good");

    let mut late = good.clone();
    late.label = "pass end after the clock".into();
    late.pass = good.fail + 100e-12;
    let mut early = good.clone();
    early.label = "fail end before the clock".into();
    early.fail = good.pass - 100e-12;
    let (late_pass, early_fail) = (late.pass, early.fail);
    let sessions = vec![
        bisection_session(&b.setup, &b.net, &pins, "late_pass_end", &[late], kit.limit, load).unwrap(),
        bisection_session(&b.setup, &b.net, &pins, "early_fail_end", &[early], kit.limit, load).unwrap(),
    ];
    let results = b.runner.run("no pass", &sessions);
    let late_error = all_ok(&sessions[..1], &results[..1], &|_, _| "late".into()).unwrap_err().to_string();
    eprintln!("{late_error}");
    assert!(late_error.contains("late_pass_end point 0 (late)"), "{late_error}");
    let expected = format!("the passing end {:.5} ns does not pass", late_pass * 1e9);
    assert!(late_error.contains(&expected), "{late_error}");
    let early_error = all_ok(&sessions[1..], &results[1..], &|_, _| "early".into()).unwrap_err().to_string();
    eprintln!("{early_error}");
    assert!(early_error.contains("early_fail_end point 0 (early)"), "{early_error}");
    let expected = format!("the failing end {:.5} ns passes", early_fail * 1e9);
    assert!(early_error.contains(&expected), "{early_error}");
}

#[test]
fn slowest_picks_the_largest_constraint_in_both_orders() {
    assert_eq!(slowest(&[0.1210, 0.1763]).unwrap(), 1);
    assert_eq!(slowest(&[0.1763, 0.1210]).unwrap(), 0);
    assert_eq!(slowest(&[-0.0354, -0.0309]).unwrap(), 1);
    assert_eq!(slowest(&[-0.0309, -0.0354]).unwrap(), 0);
    assert_eq!(slowest(&[-0.0053, 0.0088]).unwrap(), 1);
    assert_eq!(slowest(&[0.0088, -0.0053]).unwrap(), 0);
    assert!(slowest(&[0.2, f64::NAN]).is_err());
    assert!(slowest(&[]).is_err());
}

/// A result line with everything on its rails and the given ratio.
fn line(ratio: f64, rise: bool) -> Vec<f64> {
    let settled = 302.3;
    let (start, end) = if rise { (0.0, 1.8) } else { (1.8, 0.0) };
    vec![0.0, 73.07, 0.21, settled, 73.07, ratio, settled * ratio, start, end, 4.0, 11.0]
}

#[test]
fn push_out_just_past_its_limit_fails_in_both_directions() {
    for rise in [true, false] {
        let (old, new) = if rise { (0.0, 1.8) } else { (1.8, 0.0) };
        assert!(check_bisection(&line(1.0999, rise), old, new, 1.8, 1.1).is_ok());
        let e = check_bisection(&line(1.1001, rise), old, new, 1.8, 1.1).unwrap_err();
        assert!(e.contains("1.1001 times the settled 0.30230 ns (limit 1.1)"), "{e}");
        // the same line read for the other output edge
        assert!(check_bisection(&line(1.0999, rise), new, old, 1.8, 1.1).is_err());
    }
    assert!(within_push_out(1.0999, 1.1) && !within_push_out(1.1001, 1.1));
    assert!(!within_push_out(f64::NAN, 1.1));
}

#[test]
fn garbled_and_missing_values_fail() {
    let check = |values: &[f64]| check_bisection(values, 0.0, 1.8, 1.8, 1.1);
    let good = line(1.05, true);
    assert!(check(&good).is_ok());
    assert!(check(&good[..10]).unwrap_err().contains("10 values where 11"));
    assert!(check(&[]).is_err());
    for k in 0..good.len() {
        let mut values = good.clone();
        values[k] = f64::NAN;
        assert!(check(&values).is_err(), "NaN at {k}");
    }
    let mut values = good.clone();
    values[0] = 0.5;
    assert!(check(&values).unwrap_err().contains("status 0.5"));
    let mut values = good.clone();
    values[3] = 0.0;
    assert!(check(&values).unwrap_err().contains("not positive"));

    // through the log reader: a cut line, a word for a number, no line at all
    for log in ["POINT 0\nRESULT 0 0 73.07 0.21 302.3\n", "POINT 0\nRESULT 0 0 73.07 0.21 302.3 73.07 nan 332.5 0 1.8 4 11\n", "POINT 0\n"] {
        let results = parse_log(log, 1, VALUES);
        assert!(results[0].as_ref().map_err(|e| e.clone()).and_then(|v| check(v)).is_err(), "{log:?}");
    }
}

#[test]
fn missing_kit_groups_and_pins_fail() {
    let b = bench("sky130_fd_sc_hd__nand2_1", "no-flop");
    let e = FlopPins::of(&b.net.def).unwrap_err().to_string();
    assert!(e.contains("has no ff group"), "{e}");
    let e = kit_constraint(&b.setup.header, "sky130_fd_sc_hd__nand2_1", "A", "setup_rising").unwrap_err().to_string();
    assert!(e.contains("pin A has no setup_rising group"), "{e}");
    let e = kit_constraint(&b.setup.header, CELL, "Q", "hold_rising").unwrap_err().to_string();
    assert!(e.contains("pin Q has no hold_rising group"), "{e}");
    let e = kit_constraint(&b.setup.header, "sky130_fd_sc_hd__dfxtp_9", "D", "hold_rising").unwrap_err().to_string();
    assert!(e.contains("has no cell sky130_fd_sc_hd__dfxtp_9"), "{e}");
}

#[test]
fn kit_index_and_limit_come_from_the_cell() {
    let b = bench(CELL, "kit-index");
    let pins = FlopPins::of(&b.net.def).unwrap();
    assert_eq!((pins.clock.as_str(), pins.data.as_str(), pins.output.as_str()), ("CLK", "D", "Q"));
    assert_eq!(pins.output_level, [false, true]);
    for kind in ["setup_rising", "hold_rising"] {
        let kit = kit_constraint(&b.setup.header, CELL, "D", kind).unwrap();
        assert_eq!(kit.index_1, vec![0.01, 0.5, 1.5]);
        assert_eq!(kit.index_2, vec![0.01, 0.5, 1.5]);
        assert!((kit.limit - 1.1).abs() < 1e-12);
    }
    let kit = kit_constraint(&b.setup.header, CELL, "CLK", "min_pulse_width").unwrap();
    assert_eq!(kit.index_1, vec![0.01, 0.5, 1.5]);
    assert!(kit.index_2.is_empty());
}

// Magnitudes

/// One hold entry and the two pulse widths at one slew, printed beside
/// their settled CLK to Q.
#[test]
fn hold_and_pulse_width_entries() {
    let b = bench(CELL, "hold-pulse");
    let Flop { pins, load } = flop(&b);
    let hold_kit = kit_constraint(&b.setup.header, CELL, &pins.data, "hold_rising").unwrap();
    let pulse_kit = kit_constraint(&b.setup.header, CELL, &pins.clock, "min_pulse_width").unwrap();
    let (clock_slew, data_slew) = (hold_kit.index_1[1], hold_kit.index_2[1]);
    let fast = hold_kit.index_1[0];

    let hold = hold_probe(&pins, &Edges::new(&b.setup, clock_slew, data_slew, true, fast).unwrap(), "hold");
    let pulse: Vec<Probe> = [true, false]
        .iter()
        .map(|&stored| high_pulse_probe(&pins, &Edges::new(&b.setup, pulse_kit.index_1[0], fast, stored, fast).unwrap(), "high pulse"))
        .collect();
    let sessions = vec![
        bisection_session(&b.setup, &b.net, &pins, "hold", &[hold], hold_kit.limit, load).unwrap(),
        bisection_session(&b.setup, &b.net, &pins, "high_pulse", &pulse, pulse_kit.limit, load).unwrap(),
    ];
    let found = run(&b, &sessions).unwrap();
    let h = found[0][0];
    eprintln!(
        "hold_rising rise_constraint at CLK {clock_slew} ns, D {data_slew} ns: {:.2} ps, settled CLK to Q {:.2} ps, {} fine and {} coarse runs",
        h.value * 1e12,
        h.settled_delay * 1e12,
        h.fine_runs,
        h.coarse_runs
    );
    for (p, stored) in found[1].iter().zip([1, 0]) {
        eprintln!(
            "high pulse at CLK {} ns storing {stored}: {:.2} ps, settled CLK to Q {:.2} ps",
            pulse_kit.index_1[0],
            p.value * 1e12,
            p.settled_delay * 1e12
        );
    }
    assert!(h.value.abs() < h.settled_delay, "hold {} against CLK to Q {}", h.value, h.settled_delay);
    for p in &found[1] {
        assert!(p.value > 0.0 && p.value < 2.0 * p.settled_delay, "pulse {} against CLK to Q {}", p.value, p.settled_delay);
    }
}

/// Every table of the cell, as the flow will ask for them.
#[test]
#[ignore = "about three core-minutes of ngspice"]
fn whole_cell_tables() {
    let b = bench(CELL, "whole");
    drop(b.runner);
    let runner = Runner::new(&b.build, 2).unwrap();
    let started = std::time::Instant::now();
    let c = characterise(&b.setup, &runner, &b.net).unwrap();
    eprintln!("characterise took {:.1} s on 2 workers", started.elapsed().as_secs_f64());
    for (name, tables) in [("setup_rising", &c.setup), ("hold_rising", &c.hold)] {
        for (table, kind) in tables.iter().zip(["rise_constraint", "fall_constraint"]) {
            eprintln!("{name} {kind} (rows {} slew {:?}, columns {} slew {:?}):", c.clock, table.index_1, c.data, table.index_2);
            for row in &table.values {
                eprintln!("  {}", row.iter().map(|v| format!("{v:9.5}")).collect::<Vec<_>>().join(" "));
            }
        }
    }
    eprintln!("min_pulse_width at {} slew {:?}: high {:?}, low {:?}", c.clock, c.pulse_index, c.pulse_width[0], c.pulse_width[1]);
}
