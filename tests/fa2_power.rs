mod common;

use common::{Bench, bench, root};
use jointdelaywatch::run::spice::{Session, all_ok};

const CELL: &str = "sky130_fd_sc_hd__fa_2";
const LIBRARY: &str = "build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
/// Transitions of A per second
const DENSITY: f64 = 2e7;
const PERIODS: usize = 10;
/// Input transition in ns
const SLEW: f64 = 0.053;
/// Load on each output in pF
const LOAD: f64 = 0.010;
/// Largest step of the ngspice run. A 2 ps step moved the power by 0.01%.
const STEP: f64 = 10e-12;
/// Share by which OpenSTA's internal power may differ from ngspice's
const AGREE: f64 = 0.05;

// OpenSTA

/// What report_power gives: the design's internal, switching and leakage
/// power in W, and each internal_power group of an output as
/// (related, output, when, weight, energy in J).
#[derive(Debug)]
struct Report {
    internal: f64,
    switching: f64,
    leakage: f64,
    groups: Vec<(String, String, String, f64, f64)>,
}

fn parse_report(text: &str) -> Result<Report, String> {
    let number = |word: &str, line: &str| word.parse::<f64>().map_err(|_| format!("unparsed value {word:?} in {line:?}"));
    let mut total = None;
    let mut groups = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() == Some(&"Total") && words.len() >= 5 {
            let values = words[1..5].iter().map(|w| number(w, line)).collect::<Result<Vec<f64>, String>>()?;
            if total.replace(values).is_some() {
                return Err("two Total lines".into());
            }
        }
        if words.first() == Some(&"power:") && words.get(2) == Some(&"->") {
            // power: A -> SUM B*!CIN 0.020 1.000 0.250 4.07e-14 2.04e-07 no pg_pin
            if words.len() != 12 {
                return Err(format!("unparsed group line {line:?}"));
            }
            groups.push((words[1].to_string(), words[3].to_string(), words[4].to_string(), number(words[7], line)?, number(words[8], line)?));
        }
    }
    let Some(total) = total else { return Err("no Total line".into()) };
    if groups.is_empty() {
        return Err("no internal_power group lines".into());
    }
    if let Some(v) = total.iter().find(|v| !v.is_finite() || **v < 0.0) {
        return Err(format!("a total is not a finite power ({v})"));
    }
    Ok(Report { internal: total[0], switching: total[1], leakage: total[2], groups })
}

fn opensta(lib: &str) -> Report {
    let env = [("LIB", lib.to_string()), ("DENSITY", format!("{}", DENSITY * 1e-9)), ("LOAD", format!("{LOAD}")), ("SLEW", format!("{SLEW}"))];
    let text = common::sta("tcl/power.tcl", &env);
    parse_report(&text).unwrap_or_else(|e| panic!("{e}\n{text}"))
}

// ngspice

/// Power of fa_2 in W with B high and CIN low while A toggles at DENSITY:
/// the supply energy over PERIODS periods, less C·V² of each load where the
/// cell charges it and less the leakage, the mean supply current 1 ns
/// before each edge over the run. Returns the power, the supply energy,
/// leakage and load energies in J, and COUT and SUM with A high and at
/// the end.
fn simulated(b: &Bench) -> Vec<f64> {
    let vdd = b.setup.corner.vdd;
    let half = 1.0 / DENSITY;
    let start = 5e-9;
    let stop = PERIODS as f64 * 2.0 * half;

    // A rises first and falls last, each edge the kit's driver waveform
    let wave = &b.setup.header.waveform;
    let times = wave.times_at(SLEW);
    let mut pwl = vec!["0 0".to_string()];
    for edge in 0..2 * PERIODS {
        let at = start + edge as f64 * half;
        for (t, level) in times.iter().zip(&wave.levels) {
            let v = if edge % 2 == 0 { vdd * level } else { vdd * (1.0 - level) };
            pwl.push(format!("{:e} {:e}", at + t * 1e-9, v));
        }
    }

    let ports = b.deck_ports();
    let before: Vec<String> = (0..2 * PERIODS).map(|edge| format!("{:e}", start + edge as f64 * half - 1e-9)).collect();
    let mut body = format!(
        "X1 {} {CELL}\nVb b 0 {vdd}\nVcin cin 0 0\nVa a 0 pwl({})\nCsum sum 0 {LOAD}p\nCcout cout 0 {LOAD}p\n.control\nset num_threads=1\necho \"POINT 0\"\ntran {STEP:e} {stop:e} 0 {STEP:e}\nmeas tran q_vdd integ i(vvdd) from=0 to={stop:e}\nlet i_sum = 0\n",
        ports.join(" "),
        pwl.join(" ")
    );
    for (k, at) in before.iter().enumerate() {
        body.push_str(&format!("meas tran i_{k} find i(vvdd) at={at}\nlet i_sum = i_sum + i_{k}\n"));
    }
    body.push_str(&format!(
        "meas tran c_high find v(cout) at={at}\nmeas tran s_high find v(sum) at={at}\nlet c_end = v(cout)[length(time) - 1]\nlet s_end = v(sum)[length(time) - 1]\n\
         let r_supply = -q_vdd * {vdd}\nlet r_leak = -i_sum / {count} * {vdd} * {stop:e}\nlet r_loads = {loads:e}\nlet r_power = (r_supply - r_leak - r_loads) / {stop:e}\n\
         echo \"RESULT 0 $&r_power $&r_supply $&r_leak $&r_loads $&c_high $&s_high $&c_end $&s_end\"\nquit\n.endc\n",
        at = before[1],
        count = before.len(),
        loads = PERIODS as f64 * 2.0 * LOAD * 1e-12 * vdd * vdd
    ));
    let deck = b.deck("fa_2 with A toggling, B high and CIN low, supply energy", &body);
    let sessions = vec![Session { name: "toggle".into(), deck, points: 1, values: 8, inputs: vec![], check: None }];
    let results = b.runner.run("toggle", &sessions);
    let values = all_ok(&sessions, &results, &|_, _| "fa_2 toggling".to_string()).unwrap().remove(0).remove(0);

    // COUT follows A and SUM is its inverse
    let margin = 0.1 * vdd;
    assert!(values.iter().all(|v| v.is_finite()), "{values:?}");
    assert!((values[4] - vdd).abs() < margin && values[5].abs() < margin, "A high: COUT {} V, SUM {} V", values[4], values[5]);
    assert!(values[6].abs() < margin && (values[7] - vdd).abs() < margin, "at the end: COUT {} V, SUM {} V", values[6], values[7]);
    assert!(values[1] > values[3], "supply {} J does not cover the loads' {} J", values[1], values[3]);
    values
}

/// OpenSTA's report_power on the library that make liberty built, against
/// the same stimulus in ngspice. Run after make liberty by make power.
#[test]
fn report_power_agrees_with_ngspice() {
    let lib = root().join(LIBRARY);
    assert!(lib.is_file(), "no library {}, which make liberty builds", lib.display());
    let report = opensta(lib.to_str().unwrap());
    let b = bench(CELL, "fa2-power");
    let values = simulated(&b);
    let spice = values[0];
    let vdd = b.setup.corner.vdd;

    // the density in OpenSTA's units, through the switching power of both loads
    let switching = 2.0 * 0.5 * LOAD * 1e-12 * vdd * vdd * DENSITY;
    assert!((report.switching - switching).abs() < 1e-3 * switching, "switching {} W against {switching} W", report.switching);

    // the groups of the simulated state, whatever weights OpenSTA gives them
    let held: Vec<&(String, String, String, f64, f64)> = report.groups.iter().filter(|g| g.0 == "A" && g.2 == "B*!CIN").collect();
    assert_eq!(held.len(), 2, "{:?}", report.groups);
    let state = DENSITY * held.iter().map(|g| g.4).sum::<f64>();

    eprintln!(
        "fa_2, A at {DENSITY:e} per s, {LOAD} pF, {SLEW} ns: ngspice {spice:.6e} W (supply {:.6e} J, leakage {:.3e} J, loads {:.6e} J over {PERIODS} periods)",
        values[1], values[2], values[3]
    );
    eprintln!(
        "report_power: internal {:.6e} W, switching {:.6e} W, leakage {:.3e} W; groups of B&!CIN {state:.6e} W",
        report.internal, report.switching, report.leakage
    );
    for (related, output, when, weight, energy) in &report.groups {
        if related == "A" {
            eprintln!("  {related} to {output} when {when}: weight {weight}, energy {energy:.4e} J");
        }
    }
    assert!((report.internal - spice).abs() < AGREE * spice, "report_power {} W against ngspice {spice} W", report.internal);
    assert!((state - spice).abs() < AGREE * spice, "groups of B&!CIN {state} W against ngspice {spice} W");
}

// Reading the report

const REPORT: &str = "power: A -> COUT B*!CIN  0.020 1.000 0.500  4.06e-14  4.06e-07 no pg_pin
power: A -> SUM B*!CIN  0.020 1.000 0.250  4.07e-14  2.04e-07 no pg_pin
Total                1.416717e-06 6.480000e-07 8.689214e-12 2.064725e-06 100.0%
";

#[test]
fn report_is_read_with_its_groups() {
    let report = parse_report(REPORT).unwrap();
    assert_eq!(report.internal, 1.416717e-06);
    assert_eq!(report.switching, 6.48e-07);
    assert_eq!(report.leakage, 8.689214e-12);
    assert_eq!(report.groups.len(), 2);
    assert_eq!(report.groups[1], ("A".into(), "SUM".into(), "B*!CIN".into(), 0.25, 4.07e-14));
}

#[test]
fn a_report_that_is_short_or_garbled_fails() {
    let no_total: String = REPORT.lines().take(2).map(|l| format!("{l}\n")).collect();
    assert!(parse_report(&no_total).unwrap_err().contains("no Total"));
    let no_groups: String = REPORT.lines().skip(2).collect();
    assert!(parse_report(&no_groups).unwrap_err().contains("no internal_power group"));
    assert!(parse_report(&REPORT.replace("1.416717e-06", "nan")).is_err());
    assert!(parse_report(&REPORT.replace("1.416717e-06", "-1.4e-06")).is_err());
    assert!(parse_report(&REPORT.replace("6.480000e-07", "6.48e-07x")).unwrap_err().contains("unparsed value"));
    assert!(parse_report(&REPORT.replace("4.07e-14", "garbled")).unwrap_err().contains("unparsed value"));
    assert!(parse_report(&REPORT.replace(" no pg_pin", "")).unwrap_err().contains("unparsed group line"));
    assert!(parse_report(&format!("{REPORT}{}", REPORT.lines().last().unwrap())).unwrap_err().contains("two Total"));
    assert!(parse_report("").is_err());
}
