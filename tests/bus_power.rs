mod common;

use common::{Assembly, assembly, root};
use jointdelaywatch::run::spice::{Session, all_ok};

const LIBRARY: &str = "build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const BUF: &str = "sky130_fd_sc_hd__buf_1";
const EBUFN: &str = "sky130_fd_sc_hd__ebufn_2";
/// Transitions of a per second
const DENSITY: f64 = 1e8;
/// Periods measured after one period of settling
const PERIODS: usize = 10;
/// Input transition in ns
const SLEW: f64 = 0.053;
/// Where a crosses its threshold first, in s
const FIRST_EDGE: f64 = 5e-9;
/// Largest step of the ngspice run. A 2.5 ps step moved the supply energy
/// by 0.04%.
const STEP: f64 = 5e-12;
/// Share by which OpenSTA's driver power may differ from ngspice's
const AGREE: f64 = 0.05;
/// Largest supply current of the driver at the ends of the window, as a
/// share of its mean current over the window
const QUIET: f64 = 1e-3;

// OpenSTA

/// One instance's row of report_power, in W
#[derive(Debug, PartialEq)]
struct Power {
    internal: f64,
    switching: f64,
    leakage: f64,
}

fn parse_report(text: &str, instance: &str) -> Result<Power, String> {
    let mut lines = text.lines().skip_while(|l| !l.trim_end().ends_with("Power (Watts)"));
    if lines.next().is_none() {
        return Err("no header in watts".into());
    }
    match lines.next() {
        Some(rule) if !rule.is_empty() && rule.chars().all(|c| c == '-') => {}
        other => return Err(format!("no rule under the header: {other:?}")),
    }
    let rows: Vec<&str> = lines.filter(|l| !l.trim().is_empty()).collect();
    if rows.len() != 1 {
        return Err(format!("{} rows where one was asked for: {rows:?}", rows.len()));
    }

    let words: Vec<&str> = rows[0].split_whitespace().collect();
    if words.len() != 5 || words[4] != instance {
        return Err(format!("unparsed row {:?}", rows[0]));
    }
    let mut values = Vec::new();
    for word in &words[..4] {
        let v = word.parse::<f64>().map_err(|_| format!("unparsed value {word:?} in {:?}", rows[0]))?;
        if !v.is_finite() || v < 0.0 {
            return Err(format!("{word} is not a finite power"));
        }
        values.push(v);
    }
    let [internal, switching, leakage, total] = values[..] else { unreachable!() };
    if (internal + switching + leakage - total).abs() > 1e-5 * total {
        return Err(format!("the parts do not sum to the total in {:?}", rows[0]));
    }
    Ok(Power { internal, switching, leakage })
}

fn opensta() -> Power {
    let lib = root().join(LIBRARY);
    assert!(lib.is_file(), "no library {}, which make liberty builds", lib.display());
    let env = [("LIB", lib.display().to_string()), ("DENSITY", format!("{}", DENSITY * 1e-9)), ("SLEW", format!("{SLEW}"))];
    let text = common::sta("tcl/bus_power.tcl", &env);
    parse_report(&text, "driver").unwrap_or_else(|e| panic!("{e}\n{text}"))
}

// ngspice

/// What the driver's own supply gives over the window, in J and W
#[derive(Debug)]
struct Simulated {
    energy: f64,
    leakage: f64,
    power: f64,
}

/// The bus stub with the driver's VPWR and VPB on a source of their own,
/// a toggling at DENSITY with duty 0.5 and te_b low. Each edge of a is a
/// linear ramp whose full swing takes SLEW over the share between the
/// library's slew thresholds and crosses the input threshold on time. The
/// window starts half way between two edges after one period of settling
/// and holds PERIODS whole periods. Leakage comes from an operating point
/// with a low and one with a high, weighted by the duty, rather than from
/// the library: it is the same source's current, VPB's included, and the
/// library's figure is about a quarter of it. Both lie below 1e-5 of the
/// power.
fn simulated(cells: &Assembly) -> Simulated {
    let vdd = cells.setup.corner.vdd;
    let half = 1.0 / DENSITY;
    let edges = 2 * (PERIODS + 1);
    let from = FIRST_EDGE + 1.5 * half;
    let to = from + PERIODS as f64 * 2.0 * half;
    let stop = to + 1e-9;

    // a rises first and falls last
    let mut pwl = vec!["0 0".to_string()];
    for edge in 0..edges {
        let (start, end, from_level, to_level) = cells.ramp(edge % 2 == 0, SLEW, FIRST_EDGE + edge as f64 * half);
        pwl.push(format!("{start:e} {from_level} {end:e} {to_level}"));
    }
    let before_fall = FIRST_EDGE + 3.0 * half - 1e-9;

    let circuit = [
        cells.instance("source", BUF, &[("A", "a"), ("X", "x")]),
        cells.instance_on("driver", EBUFN, "driver_vdd", &[("A", "x"), ("TE_B", "0"), ("Z", "z")]),
        cells.instance("receiver", BUF, &[("A", "z"), ("X", "receiver_x")]),
    ]
    .concat();

    // Each analysis opens a plot of its own (tran1, op1, op2), so the
    // figures are read back by plot name
    let body = format!(
        "{circuit}Vdriver driver_vdd 0 {vdd}\nVa a 0 dc 0 pwl({})\n\
         .control\nset num_threads=1\necho \"POINT 0\"\ntran {STEP:e} {stop:e} 0 {STEP:e}\n\
         meas tran q_driver integ i(vdriver) from={from:e} to={to:e}\n\
         meas tran i_from find i(vdriver) at={from:e}\n\
         meas tran i_to find i(vdriver) at={to:e}\n\
         meas tran z_from find v(z) at={from:e}\n\
         meas tran z_high find v(z) at={before_fall:e}\n\
         meas tran z_to find v(z) at={to:e}\n\
         op\nlet leak_low = -i(vdriver)\n\
         alter va dc = {vdd}\nop\nlet leak_high = -i(vdriver)\n\
         let r_energy = -tran1.q_driver * {vdd}\n\
         let r_leak_low = op1.leak_low * {vdd}\n\
         let r_leak_high = leak_high * {vdd}\n\
         let r_current = max(abs(tran1.i_from), abs(tran1.i_to))\n\
         let r_z_from = tran1.z_from\nlet r_z_high = tran1.z_high\nlet r_z_to = tran1.z_to\n\
         echo \"RESULT 0 $&r_energy $&r_leak_low $&r_leak_high $&r_current $&r_z_from $&r_z_high $&r_z_to\"\nquit\n.endc\n",
        pwl.join(" ")
    );
    let title = "bus stub with a toggling, the driver's supply energy";
    let deck = cells.deck(title, &body);
    let sessions = vec![Session { name: "toggle".into(), deck, points: 1, values: 7, inputs: vec![], check: None }];
    let results = cells.runner.run("toggle", &sessions);
    let values = all_ok(&sessions, &results, &|_, _| title.to_string()).unwrap_or_else(|e| panic!("{e:#}")).remove(0).remove(0);
    assert!(values.iter().all(|v| v.is_finite()), "{values:?}");
    let [energy, leak_low, leak_high, current, z_from, z_high, z_to] = values[..] else { unreachable!() };

    // z follows a, and the window's ends are quiet
    let margin = 0.1 * vdd;
    assert!(z_from.abs() < margin && (z_high - vdd).abs() < margin && z_to.abs() < margin, "z at {z_from} V, {z_high} V high, {z_to} V at the end");
    let window = to - from;
    assert!(energy > 0.0, "the driver's supply gives {energy} J");
    assert!(current < QUIET * energy / vdd / window, "the driver's supply carries {current} A at an end of the window");
    assert!(leak_low >= 0.0 && leak_high >= 0.0, "leakage {leak_low} W with a low, {leak_high} W with a high");

    let leakage = 0.5 * (leak_low + leak_high) * window;
    Simulated { energy, leakage, power: (energy - leakage) / window }
}

/// OpenSTA's internal and switching power of the driver against what the
/// driver's own supply gives in ngspice, less its leakage. Z's tables stand
/// for the whole net, so the two meet only if Z's own capacitance is
/// counted once. Run after make liberty by make power.
#[test]
fn driver_power_agrees_with_ngspice() {
    let report = opensta();
    let cells = assembly(&[BUF, EBUFN], "bus-power");
    let spice = simulated(&cells);
    let sta = report.internal + report.switching;
    let error = (sta - spice.power) / spice.power;

    eprintln!(
        "bus stub driver, a at {DENSITY:e} per s, {SLEW} ns: report_power internal {:.6e} W, switching {:.6e} W, leakage {:.3e} W",
        report.internal, report.switching, report.leakage
    );
    eprintln!(
        "ngspice: supply {:.6e} J, leakage {:.3e} J over {PERIODS} periods, {:.6e} W; OpenSTA {sta:.6e} W, {:+.2}%",
        spice.energy,
        spice.leakage,
        spice.power,
        error * 100.0
    );
    assert!(error.abs() < AGREE, "OpenSTA {sta:.6e} W against ngspice {:.6e} W, {:+.2}%", spice.power, error * 100.0);
}

// Reading the report

const REPORT: &str = "OpenSTA 3.1.0
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 7.255877e-07 1.210806e-06 4.284925e-12 1.936398e-06 driver
";

#[test]
fn driver_row_is_read() {
    let power = parse_report(REPORT, "driver").unwrap();
    assert_eq!(power, Power { internal: 7.255877e-07, switching: 1.210806e-06, leakage: 4.284925e-12 });
}

#[test]
fn a_damaged_report_fails() {
    let fails = |text: &str, why: &str| {
        let e = parse_report(text, "driver").unwrap_err();
        assert!(e.contains(why), "{e}");
    };
    fails("", "no header");
    fails(&REPORT.replace("(Watts)", "(mW)"), "no header");
    fails(&REPORT.replace("-----", "====="), "no rule");
    fails(&REPORT.replace(" driver\n", " source\n"), "unparsed row");
    fails(&REPORT.replace(" driver\n", "\n"), "unparsed row");
    fails(REPORT.rsplit_once(" 7.2").unwrap().0, "0 rows");
    fails(&format!("{REPORT}{}\n", REPORT.lines().last().unwrap()), "2 rows");
    fails(&REPORT.replace("1.210806e-06", "1.210806e-06x"), "unparsed value");
    fails(&REPORT.replace("1.210806e-06", "nan"), "not a finite power");
    fails(&REPORT.replace("1.210806e-06", "inf"), "not a finite power");
    fails(&REPORT.replace("4.284925e-12", "-4.284925e-12"), "not a finite power");
    fails(&REPORT.replace("1.936398e-06", "2.936398e-06"), "do not sum");
}
