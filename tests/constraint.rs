mod common;

use common::{Bench, bench};
use jointdelaywatch::characterise::constraint::*;
use jointdelaywatch::kit::{Header, index, name_of, simple, value_text};
use jointdelaywatch::characterise::measure::RAIL_SHARE;
use jointdelaywatch::run::spice::{Session, all_ok, parse_log};
use jointdelaywatch::characterise::worst::slowest;
use liberty_parser::ast::Value;
use liberty_parser::liberty::Attribute;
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

// Waveform checks

/// We step twice RESOLUTION into the failing side, which leaves RESOLUTION
/// for the different time steps of the two decks.
const INSIDE: f64 = 2.0 * RESOLUTION;

/// Crossing read-back tolerance, s
const READ_BACK: f64 = 0.01e-12;

// Store pulses and wait, s
const STORE_AT: [f64; 2] = [0.1e-9, 1.1e-9];
const STORE_WIDTH: f64 = 0.5e-9;
const PHASE: f64 = 5e-9;

/// Driver edge crossing at `at`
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

/// Hand run waveforms
#[derive(Debug)]
struct Wave {
    time: Vec<f64>,
    clock: Vec<f64>,
    data: Vec<f64>,
    q: Vec<f64>,
}

impl Wave {
    fn parse(text: &str) -> Result<Wave, String> {
        let mut wave = Wave { time: Vec::new(), clock: Vec::new(), data: Vec::new(), q: Vec::new() };
        for line in text.lines().filter(|l| !l.trim().is_empty()) {
            let v: Vec<f64> = line.split_whitespace().map(|w| w.parse().map_err(|_| format!("garbled line {line:?}"))).collect::<Result<_, _>>()?;
            if v.len() != 4 || !v.iter().all(|x| x.is_finite()) {
                return Err(format!("line {line:?} does not hold four finite values"));
            }
            if wave.time.last().is_some_and(|&t| v[0] <= t) {
                return Err(format!("time {:e} s does not follow {:e} s", v[0], wave.time.last().unwrap()));
            }
            wave.time.push(v[0]);
            wave.clock.push(v[1]);
            wave.data.push(v[2]);
            wave.q.push(v[3]);
        }
        if wave.time.len() < 100 {
            return Err(format!("{} rows where a run gives thousands", wave.time.len()));
        }
        Ok(wave)
    }

    fn read(file: &Path) -> Wave {
        let text = std::fs::read_to_string(file).unwrap_or_else(|e| panic!("{}: {e}", file.display()));
        Wave::parse(&text).unwrap_or_else(|e| panic!("{}: {e}", file.display()))
    }

    /// Interpolated threshold crossings
    fn crossings(&self, values: &[f64], level: f64, rise: bool) -> Vec<f64> {
        let mut found = Vec::new();
        for k in 1..self.time.len() {
            let (v0, v1) = (values[k - 1], values[k]);
            if if rise { v0 < level && v1 >= level } else { v0 > level && v1 <= level } {
                let (t0, t1) = (self.time[k - 1], self.time[k]);
                found.push(t0 + (level - v0) / (v1 - v0) * (t1 - t0));
            }
        }
        found
    }

    /// Crossing nearest the layout
    fn read_back(&self, values: &[f64], level: f64, rise: bool, laid_out: f64, what: &str) -> f64 {
        let nearest = self.crossings(values, level, rise).into_iter().min_by(|a, b| (a - laid_out).abs().total_cmp(&(b - laid_out).abs()));
        let t = nearest.unwrap_or_else(|| panic!("{what} never crosses {level} V"));
        assert!((t - laid_out).abs() <= READ_BACK, "{what} crosses {level} V at {t:e} s where the PWL puts it at {laid_out:e} s");
        t
    }

    fn value_at(&self, values: &[f64], t: f64) -> f64 {
        let k = self.time.partition_point(|&s| s < t).clamp(1, self.time.len() - 1);
        let (t0, t1) = (self.time[k - 1], self.time[k]);
        values[k - 1] + (t - t0) / (t1 - t0) * (values[k] - values[k - 1])
    }
}

/// One hand run
struct HandRun {
    clock: String,
    data: String,
    stop: f64,
}

/// Hand decks at 1 ps
fn hand_runs(b: &Bench, pins: &FlopPins, load: f64, name: &str, runs: &[HandRun]) -> Vec<Wave> {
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
    let mut sessions = Vec::new();
    for (k, run) in runs.iter().enumerate() {
        let file = b.build.join(format!("{name}_{k}.txt"));
        let body = format!(
            "X1 {} {CELL}\nVclk clk 0 pwl({})\nVd d 0 pwl({})\nCq q 0 {load:e}\n.control\nset num_threads=1\nset wr_singlescale\necho \"POINT 0\"\ntran 1p {:e} 0 1p\nwrdata {} v(clk) v(d) v(q)\necho \"RESULT 0 1\"\nquit\n.endc\n",
            ports.join(" "),
            run.clock,
            run.data,
            run.stop,
            file.display()
        );
        sessions.push(Session {
            name: format!("{name}_{k}"),
            deck: b.deck(&format!("dfxtp_4 {name} by waveform"), &body),
            points: 1,
            values: 1,
            inputs: vec![],
            check: None,
        });
    }
    let results = b.runner.run(name, &sessions);
    all_ok(&sessions, &results, &|_, _| String::new()).unwrap();
    (0..runs.len()).map(|k| Wave::read(&b.build.join(format!("{name}_{k}.txt")))).collect()
}

/// None when Q misses `new`
fn clock_to_q(b: &Bench, wave: &Wave, clock_edge: &[(f64, f64)], old: f64, new: f64) -> Option<f64> {
    let vdd = b.setup.corner.vdd;
    let thresholds = &b.setup.header.thresholds;
    let laid_out = edge_crossing(clock_edge, vdd * thresholds.input_rise);
    let clock_at = wave.read_back(&wave.clock, vdd * thresholds.input_rise, true, laid_out, "CLK");
    let start = clock_edge[0].0;
    let q_start = wave.value_at(&wave.q, start);
    assert!((q_start - old).abs() <= RAIL_SHARE * vdd, "Q is at {q_start:.4} V where the capturing clock edge starts, not at {old} V");
    let q_end = *wave.q.last().unwrap();
    if (q_end - new).abs() > RAIL_SHARE * vdd {
        return None;
    }
    let rise = new > old;
    let level = vdd * if rise { thresholds.output_rise } else { thresholds.output_fall };
    let q_at = wave.crossings(&wave.q, level, rise).into_iter().filter(|&t| t > start).last();
    Some(q_at.expect("Q ends at the new level without crossing its threshold after the clock edge") - clock_at)
}

/// Rising PWL edge crossing
fn edge_crossing(points: &[(f64, f64)], level: f64) -> f64 {
    let k = points.windows(2).position(|w| w[0].1 < level && w[1].1 >= level).expect("the edge does not cross its threshold");
    let ((t0, v0), (t1, v1)) = (points[k], points[k + 1]);
    t0 + (level - v0) / (v1 - v0) * (t1 - t0)
}

/// Verdict on the hand runs
fn judge(what: &str, delays: &[Option<f64>], product_settled: f64, limit: f64) {
    let settled = delays[0].unwrap_or_else(|| panic!("{what}: Q does not take the new level in the settled run"));
    let ratios: Vec<Option<f64>> = delays[1..].iter().map(|d| d.map(|d| d / settled)).collect();
    let text = |r: Option<f64>| r.map_or("Q does not take or keep the new level".into(), |r| format!("{r:.4} of it"));
    let mut line = format!("{what}: settled {:.2} ps, at the value {}, {:.2} ps inside {}", settled * 1e12, text(ratios[0]), INSIDE * 1e12, text(ratios[1]));
    if let Some(&at_entry) = ratios.get(2) {
        line += &format!(", at the entry {}", text(at_entry));
    }
    eprintln!("{line}");

    assert!((settled - product_settled).abs() < 0.01 * settled, "{what}: settled {settled} against {product_settled}");
    for (k, place) in [(0, "at the reported value"), (2, "at the table entry")] {
        if let Some(&ratio) = ratios.get(k) {
            let ratio = ratio.unwrap_or_else(|| panic!("{what}: Q does not take or keep the new level {place}"));
            assert!(ratio <= limit, "{what}: {place} CLK to Q is {ratio} times settled");
        }
    }
    if let Some(r) = ratios[1] {
        assert!(r > limit, "{what}: {:.2} ps inside the reported value CLK to Q is only {r} times settled", INSIDE * 1e12);
    }
}

/// At the reported setup Q must switch within the limit, and 0.5 ps earlier
/// it must not. A value twice too large or taken from the falling D edge
/// would fail one of the two, since the rising and falling setups of this
/// entry differ by far more than 0.5 ps.
#[test]
fn setup_entry_against_the_waveform() {
    let b = bench(CELL, "setup-wave");
    let Flop { pins, load } = flop(&b);
    let vdd = b.setup.corner.vdd;
    let thresholds = &b.setup.header.thresholds;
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

    let store = toggled_store(&b, fast, false, false);
    let clock_at = store.event_at;
    let mut clock = store.clock.clone();
    clock.push(edge(&b, clock_slew, true, clock_at));
    let offsets = [2e-9, found.value, found.value - INSIDE];
    let mut runs = Vec::new();
    for offset in offsets {
        let mut data = store.data.clone();
        data.push(edge(&b, data_slew, true, clock_at - offset));
        runs.push(HandRun { clock: pwl(0.0, &clock), data: pwl(store.start, &data), stop: clock_at + 2e-9 });
    }
    let waves = hand_runs(&b, &pins, load, "setup_wave", &runs);
    let mut delays = Vec::new();
    for (wave, offset) in waves.iter().zip(offsets) {
        wave.read_back(&wave.data, vdd * thresholds.input_rise, true, clock_at - offset, "D");
        delays.push(clock_to_q(&b, wave, &edge(&b, clock_slew, true, clock_at), 0.0, vdd));
    }
    judge("setup rise", &delays, found.settled_delay, kit.limit);
}

/// Hand run history
struct Store {
    /// D at time 0, V
    start: f64,
    clock: Vec<Vec<(f64, f64)>>,
    data: Vec<Vec<(f64, f64)>>,
    /// Measured clock crossing, s
    event_at: f64,
}

/// The flop of a hand run holds the old level from a store pulse that
/// toggled it, because a held level's history moves some entries by about
/// 1 ps.
fn toggled_store(b: &Bench, fast: f64, old: bool, stays_high: bool) -> Store {
    let [first, second] = STORE_AT;
    let mut clock = vec![edge(b, fast, true, first), edge(b, fast, false, first + STORE_WIDTH), edge(b, fast, true, second)];
    let mut last = second;
    if !stays_high {
        last = second + STORE_WIDTH;
        clock.push(edge(b, fast, false, last));
    }
    let start = if old { 0.0 } else { b.setup.corner.vdd };
    let data = vec![edge(b, fast, old, (first + STORE_WIDTH + second) / 2.0)];
    Store { start, clock, data, event_at: last + PHASE }
}

#[test]
fn hold_entry_against_the_waveform() {
    let b = bench(CELL, "hold-wave");
    let Flop { pins, load } = flop(&b);
    let vdd = b.setup.corner.vdd;
    let thresholds = &b.setup.header.thresholds;
    let kit = kit_constraint(&b.setup.header, CELL, &pins.data, "hold_rising").unwrap();
    let (clock_slew, data_slew) = (kit.index_1[1], kit.index_2[1]);
    let fast = kit.index_1[0].min(kit.index_2[0]);
    let edges = Edges::new(&b.setup, clock_slew, data_slew, true, fast).unwrap();
    let probe = hold_probe(&pins, &edges, "hold_rising rise_constraint");
    let session = bisection_session(&b.setup, &b.net, &pins, "hold_wave", &[probe], kit.limit, load).unwrap();
    let found = run(&b, &[session]).unwrap()[0][0];
    eprintln!(
        "hold rise at CLK {clock_slew} ns, D {data_slew} ns: {:.2} ps, settled CLK to Q {:.2} ps",
        found.value * 1e12,
        found.settled_delay * 1e12
    );

    let store = toggled_store(&b, fast, true, false);
    let clock_at = store.event_at;
    let held_at = clock_at - 2e-9;
    let offsets = [1.5e-9, found.value, found.value - INSIDE];
    let mut runs = Vec::new();
    for offset in offsets {
        let mut clock = store.clock.clone();
        clock.push(edge(&b, clock_slew, true, clock_at));
        let mut data = store.data.clone();
        data.push(edge(&b, fast, false, held_at));
        data.push(edge(&b, data_slew, true, clock_at + offset));
        runs.push(HandRun { clock: pwl(0.0, &clock), data: pwl(store.start, &data), stop: clock_at + offset.max(0.0) + 2e-9 });
    }
    let waves = hand_runs(&b, &pins, load, "hold_wave", &runs);
    let level = |stored: bool| if pins.output_level[usize::from(stored)] { vdd } else { 0.0 };
    let mut delays = Vec::new();
    for (wave, offset) in waves.iter().zip(offsets) {
        wave.read_back(&wave.data, vdd * thresholds.input_fall, false, held_at, "D");
        wave.read_back(&wave.data, vdd * thresholds.input_rise, true, clock_at + offset, "D");
        delays.push(clock_to_q(&b, wave, &edge(&b, clock_slew, true, clock_at), level(true), level(false)));
    }
    judge("hold rise", &delays, found.settled_delay, kit.limit);
}

/// Pulse width against hand decks
fn pulse_against_the_waveform(high: bool, stored: bool) {
    let kind = if high { "high pulse" } else { "low pulse" };
    let what = format!("{kind} storing {}", u8::from(stored));
    let name = format!("{}_{}", if high { "high" } else { "low" }, u8::from(stored));
    let b = bench(CELL, &name);
    let Flop { pins, load } = flop(&b);
    let vdd = b.setup.corner.vdd;
    let thresholds = &b.setup.header.thresholds;
    let kit = kit_constraint(&b.setup.header, CELL, &pins.clock, "min_pulse_width").unwrap();
    let slew = kit.index_1[0];
    let fast = kit.index_1[0];
    let mut probes = Vec::new();
    for level in [true, false] {
        let edges = Edges::new(&b.setup, slew, fast, level, fast).unwrap();
        let label = format!("{kind} storing {}", u8::from(level));
        probes.push(if high { high_pulse_probe(&pins, &edges, &label) } else { low_pulse_probe(&pins, &edges, &label) });
    }
    let session = bisection_session(&b.setup, &b.net, &pins, &name, &probes, kit.limit, load).unwrap();
    let found = run(&b, &[session]).unwrap().remove(0);
    let entry = found[slowest(&[found[0].value, found[1].value]).unwrap()].value;
    for (f, level) in found.iter().zip([1, 0]) {
        eprintln!("{kind} at CLK {slew} ns storing {level}: {:.2} ps, settled CLK to Q {:.2} ps", f.value * 1e12, f.settled_delay * 1e12);
    }
    eprintln!("{kind} entry at CLK {slew} ns: {:.2} ps", entry * 1e12);

    let f = found[usize::from(!stored)];
    let mut widths = vec![2e-9, f.value, f.value - INSIDE];
    if f.value < entry {
        widths.push(entry);
    }
    let store = toggled_store(&b, fast, !stored, !high);
    let clock_at = store.event_at;
    let mut data = store.data.clone();
    data.push(edge(&b, fast, stored, clock_at - 2e-9));
    let first = edge(&b, slew, high, clock_at);
    let seconds: Vec<Vec<(f64, f64)>> = widths.iter().map(|w| edge(&b, slew, !high, clock_at + w)).collect();
    let mut runs = Vec::new();
    for (width, second) in widths.iter().zip(&seconds) {
        assert!(first.last().unwrap().0 < second[0].0, "the edges of a {:.2} ps pulse overlap", width * 1e12);
        let mut clock = store.clock.clone();
        clock.push(first.clone());
        clock.push(second.clone());
        runs.push(HandRun { clock: pwl(0.0, &clock), data: pwl(store.start, &data), stop: clock_at + width + 2e-9 });
    }
    let waves = hand_runs(&b, &pins, load, &name, &runs);

    let (rise_level, fall_level) = (vdd * thresholds.input_rise, vdd * thresholds.input_fall);
    let level = |stored: bool| if pins.output_level[usize::from(stored)] { vdd } else { 0.0 };
    let mut delays = Vec::new();
    for ((wave, width), second) in waves.iter().zip(&widths).zip(&seconds) {
        let opens = wave.read_back(&wave.clock, if high { rise_level } else { fall_level }, high, clock_at, "CLK");
        let closes = wave.read_back(&wave.clock, if high { fall_level } else { rise_level }, !high, clock_at + width, "CLK");
        assert!((closes - opens - width).abs() <= 2.0 * READ_BACK, "the pulse is {} s wide where {width} s was laid out", closes - opens);
        let capturing = if high { &first } else { second };
        delays.push(clock_to_q(&b, wave, capturing, level(!stored), level(stored)));
    }
    judge(&what, &delays, f.settled_delay, kit.limit);
}

#[test]
fn high_pulse_storing_1_against_the_waveform() {
    pulse_against_the_waveform(true, true);
}

#[test]
fn high_pulse_storing_0_against_the_waveform() {
    pulse_against_the_waveform(true, false);
}

#[test]
fn low_pulse_storing_1_against_the_waveform() {
    pulse_against_the_waveform(false, true);
}

#[test]
fn low_pulse_storing_0_against_the_waveform() {
    pulse_against_the_waveform(false, false);
}

#[test]
fn garbled_waveforms_fail() {
    let rows = |n: usize| (0..n).map(|k| format!("{k}e-12 0 1.8 {}\n", k as f64 * 0.01)).collect::<String>();
    let wave = Wave::parse(&rows(200)).unwrap();
    assert_eq!(wave.crossings(&wave.q, 0.9, true), vec![90e-12]);
    assert!(wave.crossings(&wave.q, 0.9, false).is_empty());
    assert!(Wave::parse(&rows(99)).unwrap_err().contains("99 rows"));
    assert!(Wave::parse(&(rows(200) + "2e-10 0 1.8\n")).unwrap_err().contains("four finite values"));
    assert!(Wave::parse(&(rows(200) + "2e-10 0 nan 1\n")).unwrap_err().contains("four finite values"));
    assert!(Wave::parse(&(rows(200) + "2e-10 0 x 1\n")).unwrap_err().contains("garbled"));
    assert!(Wave::parse(&(rows(200) + "1e-10 0 1.8 1\n")).unwrap_err().contains("does not follow"));
    assert!(Wave::parse("").is_err());
}

// Failing cases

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

/// Result line at a ratio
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
        // read for the other edge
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

    // through the log reader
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

/// We keep the first two slews of each constraint index, so that the store
/// pulses keep the fastest slew and the entries match the whole table's.
fn first_two_slews(header: &mut Header) {
    let cell = header.library.subgroups.iter_mut().find(|g| g.type_ == "cell" && name_of(g) == CELL).unwrap();
    for pin in cell.subgroups.iter_mut().filter(|g| g.type_ == "pin") {
        for timing in pin.subgroups.iter_mut().filter(|g| g.type_ == "timing") {
            let kind = simple(timing, "timing_type").map(value_text).unwrap_or_default();
            if !["setup_rising", "hold_rising", "min_pulse_width"].contains(&kind.as_str()) {
                continue;
            }
            for table in timing.subgroups.iter_mut().filter(|g| g.type_ == "rise_constraint" || g.type_ == "fall_constraint") {
                for name in ["index_1", "index_2"] {
                    if table.attributes.contains_key(name) {
                        let first: Vec<String> = index(table, name).unwrap()[..2].iter().map(|v| v.to_string()).collect();
                        table.attributes.insert(name.into(), vec![Attribute::Complex(vec![Value::String(first.join(", "))])]);
                    }
                }
            }
        }
    }
}

/// An entry's one search
fn searched<'a>(c: &'a FlopConstraints, table: &str, clock_slew: f64, data_slew: f64, data_rise: bool) -> &'a Search {
    let found: Vec<&Search> = c
        .searches
        .iter()
        .filter(|s| s.table == table && s.clock_slew == clock_slew && s.data_slew == data_slew && s.data_rise == data_rise)
        .collect();
    assert_eq!(found.len(), 1, "{table} at {clock_slew} ns, {data_slew} ns, data rising {data_rise}: {found:?}");
    found[0]
}

fn inside(value: f64, search: &Search) {
    let [failing, passing] = search.bracket;
    assert!(failing < value && value <= passing, "{value} ns outside {search:?}");
    assert!(passing - failing <= RESOLUTION * 1e9 * (1.0 + 1e-6), "{search:?}");
}

/// The kit's 3 by 3 grid takes 5.4 core-minutes and this one 2.9.
#[test]
fn cell_tables_on_a_2_by_2_kit_grid() {
    let mut b = bench(CELL, "tables");
    first_two_slews(&mut b.setup.header);
    let kit = |pin: &str, kind: &str| kit_constraint(&b.setup.header, CELL, pin, kind).unwrap();
    let (setup, hold, pulse) = (kit("D", "setup_rising"), kit("D", "hold_rising"), kit("CLK", "min_pulse_width"));
    assert_eq!((setup.index_1.len(), setup.index_2.len(), pulse.index_1.len()), (2, 2, 2));

    let started = std::time::Instant::now();
    let c = characterise(&b.setup, &b.runner, &b.net, None).unwrap();
    eprintln!("characterise took {:.1} s on one worker", started.elapsed().as_secs_f64());
    assert_eq!((c.clock.as_str(), c.data.as_str(), c.output.as_str()), ("CLK", "D", "Q"));
    assert_eq!(c.searches.len(), 2 * 2 * 4 + 2 * 2 * 2);
    assert!((c.degrade_percent[0] - 100.0 * (setup.limit - 1.0)).abs() < 1e-9 && (c.degrade_percent[1] - 100.0 * (pulse.limit - 1.0)).abs() < 1e-9);

    for (kind, kit, tables) in [("setup_rising", &setup, &c.setup), ("hold_rising", &hold, &c.hold)] {
        for (table, (name, data_rise)) in tables.iter().zip([("rise_constraint", true), ("fall_constraint", false)]) {
            eprintln!("{kind} {name} (rows {} slew {:?}, columns {} slew {:?}):", c.clock, table.index_1, c.data, table.index_2);
            for row in &table.values {
                eprintln!("  {}", row.iter().map(|v| format!("{v:9.5}")).collect::<Vec<_>>().join(" "));
            }
            assert_eq!((&table.index_1, &table.index_2), (&kit.index_1, &kit.index_2));
            assert_eq!(table.values.len(), kit.index_1.len());
            for (row, &clock_slew) in table.values.iter().zip(&kit.index_1) {
                assert_eq!(row.len(), kit.index_2.len());
                for (&value, &data_slew) in row.iter().zip(&kit.index_2) {
                    inside(value, searched(&c, &format!("{kind}_{name}"), clock_slew, data_slew, data_rise));
                }
            }
        }
    }

    eprintln!("min_pulse_width at {} slew {:?}: high {:?}, low {:?}", c.clock, c.pulse_index, c.pulse_width[0], c.pulse_width[1]);
    assert_eq!(c.pulse_index, pulse.index_1);
    for (widths, name) in c.pulse_width.iter().zip(["rise_constraint", "fall_constraint"]) {
        assert_eq!(widths.len(), pulse.index_1.len());
        for (&width, &slew) in widths.iter().zip(&pulse.index_1) {
            let pair = [true, false].map(|stored| searched(&c, &format!("min_pulse_width_{name}"), slew, pulse.index_1[0], stored));
            let widest = pair.iter().max_by(|a, b| a.bracket[1].total_cmp(&b.bracket[1])).unwrap();
            assert_eq!(width, widest.bracket[1], "{name} at {slew} ns");
            inside(width, widest);
        }
    }
}
