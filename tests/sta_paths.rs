mod common;

use common::{Assembly, arrival, assembly, parse_arrivals, root};
use jointdelaywatch::run::spice::{Session, all_ok};

const LIBRARY: &str = "build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
const BUF: &str = "sky130_fd_sc_hd__buf_1";
const EBUFN: &str = "sky130_fd_sc_hd__ebufn_2";
const NAND: &str = "sky130_fd_sc_hd__nand2_1";
/// Input transitions in ns, as OpenSTA's set_input_transition gives them
const SLEWS: [f64; 2] = [0.02, 0.8];
/// Largest step of the transistor runs
const STEP: f64 = 1e-12;
/// Share by which OpenSTA's arrival may differ from the transistor run
/// over a whole timed path
const PATH_BOUND: f64 = 0.10;
/// Where the input crosses its threshold, in s
const BUS_MIDDLE: f64 = 1e-9;
const ENABLE_MIDDLE: f64 = 3e-9;
/// How long the bus floats at the other driver's level before the input's
/// threshold, in s
const FLOAT: f64 = 2e-9;
/// The other driver's enable edge, in ns
const RELEASE_SLEW: f64 = 0.02;
/// The run goes on this long past the input's ramp, in s
const SETTLE: f64 = 1.5e-9;

// OpenSTA

/// OpenSTA's arrival at z from each edge of a in max and min analysis,
/// keyed "a from z to analysis", or None where it finds no path. The
/// ports in `cases` are held at their levels by set_case_analysis.
fn arrivals(design: &str, top: &str, slew: f64, cases: &[(&str, bool)]) -> Vec<(String, Option<f64>)> {
    let lib = root().join(LIBRARY);
    assert!(lib.is_file(), "no library {}, which make liberty builds", lib.display());
    let cases: Vec<String> = cases.iter().map(|(port, high)| format!("{port} {}", u8::from(*high))).collect();
    let env = [
        ("LIB", lib.display().to_string()),
        ("DESIGN", design.to_string()),
        ("TOP", top.to_string()),
        ("SLEW", format!("{slew}")),
        ("FROM", "a".to_string()),
        ("TO", "z".to_string()),
        ("CASES", cases.join(" ")),
    ];
    let text = common::sta("tcl/paths.tcl", &env);
    paths(&text).unwrap_or_else(|e| panic!("{e}\n{text}"))
}

// ngspice

/// A linear ramp as pwl points after the level at 0 (`Assembly::ramp`),
/// with its start and end in s
fn ramp(cells: &Assembly, rise: bool, slew: f64, middle: f64) -> (String, f64, f64) {
    let (start, end, from, to) = cells.ramp(rise, slew, middle);
    (format!("0 {from} {start:e} {from} {end:e} {to}"), start, end)
}

/// Arrival in ns at z's output threshold from a's input threshold in a
/// deck of our own with the circuit given, a driven by a linear ramp at
/// `slew` that crosses its threshold at `middle`. The run fails unless a
/// and z start and end at their rails and z moves the way expected.
fn simulated(cells: &Assembly, title: &str, circuit: &str, rise: bool, out_rise: bool, slew: f64, middle: f64) -> f64 {
    let vdd = cells.setup.corner.vdd;
    let th = &cells.setup.header.thresholds;
    let (points, start, end) = ramp(cells, rise, slew, middle);
    let stop = end + SETTLE;
    let edge = |rise: bool| if rise { "rise" } else { "fall" };
    let body = format!(
        "{circuit}Va a 0 pwl({points})\n\
         .control\nset num_threads=1\necho \"POINT 0\"\ntran {STEP:e} {stop:e} 0 {STEP:e}\n\
         meas tran t_in when v(a)={vi} {in_edge}=1\n\
         meas tran t_out when v(z)={vo} {out_edge}=1\n\
         meas tran in_start find v(a) at={start:e}\n\
         meas tran z_start find v(z) at={start:e}\n\
         let in_end = v(a)[length(time) - 1]\n\
         let z_end = v(z)[length(time) - 1]\n\
         let r_arrival = t_out - t_in\n\
         echo \"RESULT 0 $&r_arrival $&in_start $&in_end $&z_start $&z_end\"\nquit\n.endc\n",
        vi = vdd * if rise { th.input_rise } else { th.input_fall },
        vo = vdd * if out_rise { th.output_rise } else { th.output_fall },
        in_edge = edge(rise),
        out_edge = edge(out_rise),
    );
    let deck = cells.deck(title, &body);
    let sessions = vec![Session { name: "path".into(), deck, points: 1, values: 5, inputs: vec![], check: None }];
    let results = cells.runner.run("path", &sessions);
    let values = all_ok(&sessions, &results, &|_, _| title.to_string()).unwrap_or_else(|e| panic!("{title}: {e:#}")).remove(0).remove(0);
    assert!(values.iter().all(|v| v.is_finite()), "{title}: {values:?}");

    // Rails and edges
    let margin = 0.1 * vdd;
    let at = |v: f64, high: bool| if high { (v - vdd).abs() < margin } else { v.abs() < margin };
    let [delay, in_start, in_end, z_start, z_end] = values[..] else { unreachable!() };
    assert!(at(in_start, !rise) && at(in_end, rise), "{title}: a goes from {in_start} V to {in_end} V");
    assert!(at(z_start, !out_rise) && at(z_end, out_rise), "{title}: z goes from {z_start} V to {z_end} V");
    assert!(delay > 0.0, "{title}: z crosses {delay:e} s after a");
    delay * 1e9
}

/// OpenSTA's arrival against ngspice's; prints both and returns a
/// message where they lie apart by more than PATH_BOUND
fn check(name: &str, sta: f64, spice: f64) -> Option<String> {
    let error = (sta - spice) / spice;
    let line = format!("{name}: OpenSTA {:.1} ps, ngspice {:.1} ps, {:+.2}%", sta * 1e3, spice * 1e3, error * 100.0);
    eprintln!("{line}");
    (error.abs() > PATH_BOUND).then_some(line)
}

fn report(design: &str, failures: &[String]) {
    assert!(failures.is_empty(), "{design}: {} arrivals past {}%:\n  {}", failures.len(), PATH_BOUND * 100.0, failures.join("\n  "));
}

/// buf_1 drives ebufn_2, enabled, onto a stub with one buf_1 on it. On
/// net z OpenSTA sums the pins' capacitance, 6.97 to 7.47 fF in the
/// library of make liberty: the driver's own Z (4.96 to 5.25 fF) and the
/// receiver's A (2.00 to 2.23 fF). The output port has no set_load and
/// adds nothing. The extracted ebufn_2 already holds Z's junctions, so
/// only the receiver loads z in ngspice.
#[test]
fn bus_stub_agrees_with_ngspice() {
    let cells = assembly(&[BUF, EBUFN], "paths-bus");
    let circuit = [
        cells.instance("source", BUF, &[("A", "a"), ("X", "x")]),
        cells.instance("driver", EBUFN, &[("A", "x"), ("TE_B", "0"), ("Z", "z")]),
        cells.instance("receiver", BUF, &[("A", "z"), ("X", "receiver_x")]),
    ]
    .concat();
    let mut failures = Vec::new();
    for slew in SLEWS {
        let found = arrivals("tests/cases/bus_stub.v", "bus_stub", slew, &[("te_b", false)]);
        for rise in [true, false] {
            let edge = if rise { "rise" } else { "fall" };
            let title = format!("bus stub, a {edge} at {} ps", slew * 1e3);
            let spice = simulated(&cells, &title, &circuit, rise, rise, slew, BUS_MIDDLE);
            for analysis in ["max", "min"] {
                let sta = arrival(&found, &format!("a {edge} z {edge} {analysis}"));
                failures.extend(check(&format!("{title}, {analysis}"), sta, spice));
            }
        }
    }
    report("bus stub", &failures);
}

/// a rises through nand2_1 onto TE_B of one ebufn_2 while another
/// ebufn_2 on z has let go of it 2 ns before; buf_1 receives. The other
/// driver's enable is cased off in OpenSTA. On net z it sums both Z pins
/// and the receiver's A, 11.93 to 12.72 fF.
#[test]
fn enable_into_light_bus_agrees_with_ngspice() {
    let cells = assembly(&[NAND, EBUFN, BUF], "paths-enable");
    let mut failures = Vec::new();
    for slew in SLEWS {
        for z_rise in [true, false] {
            let cases = [("b", true), ("other_te_b", true), ("data", z_rise), ("other_data", !z_rise)];
            let found = arrivals("tests/cases/enable_bus.v", "enable_bus", slew, &cases);

            // The other driver holds z at the far rail, then lets it float
            let level = |high: bool| if high { "vdd" } else { "0" };
            let (release, _, _) = ramp(&cells, true, RELEASE_SLEW, ENABLE_MIDDLE - FLOAT);
            let circuit = [
                cells.instance("gate", NAND, &[("A", "a"), ("B", "vdd"), ("Y", "enable_b")]),
                cells.instance("driver", EBUFN, &[("A", level(z_rise)), ("TE_B", "enable_b"), ("Z", "z")]),
                cells.instance("other", EBUFN, &[("A", level(!z_rise)), ("TE_B", "other_te_b"), ("Z", "z")]),
                cells.instance("receiver", BUF, &[("A", "z"), ("X", "receiver_x")]),
                format!("Vother_te_b other_te_b 0 pwl({release})\n"),
            ]
            .concat();

            let edge = if z_rise { "rise" } else { "fall" };
            let title = format!("enable bus, a rise, z {edge} at {} ps", slew * 1e3);
            let spice = simulated(&cells, &title, &circuit, true, z_rise, slew, ENABLE_MIDDLE);
            for analysis in ["max", "min"] {
                let sta = arrival(&found, &format!("a rise z {edge} {analysis}"));
                failures.extend(check(&format!("{title}, {analysis}"), sta, spice));
            }
        }
    }
    report("enable bus", &failures);
}

// Reading OpenSTA

/// Lines "arrival FROM EDGE TO EDGE ANALYSIS: VALUE"
fn paths(text: &str) -> Result<Vec<(String, Option<f64>)>, String> {
    let edge = |w: &str| w == "rise" || w == "fall";
    parse_arrivals(text, "arrival", |w| w.len() == 5 && edge(w[1]) && edge(w[3]) && ["max", "min"].contains(&w[4]))
}

#[test]
fn path_arrivals_are_read_and_damage_fails() {
    let text = "arrival a rise z rise max: 0.22787\narrival a rise z fall min: none\n";
    let found = paths(text).unwrap();
    assert_eq!(found, [("a rise z rise max".to_string(), Some(0.22787)), ("a rise z fall min".to_string(), None)]);
    assert!(paths("").unwrap_err().contains("no arrival line"));
    assert!(paths("arrival a rise z rise max 0.2\n").unwrap_err().contains("unparsed line"));
    assert!(paths("arrival a rise z rise: 0.2\n").unwrap_err().contains("unparsed arrival name"));
    assert!(paths("arrival a rise z rise typ: 0.2\n").unwrap_err().contains("unparsed arrival name"));
    assert!(paths("arrival a up z rise max: 0.2\n").unwrap_err().contains("unparsed arrival name"));
    assert!(paths("arrival a rise z rise max: inf\n").unwrap_err().contains("unparsed arrival value"));
    assert!(paths("arrival a rise z rise max: 0.2x\n").unwrap_err().contains("unparsed arrival value"));
    assert!(paths("arrival a rise z rise max: \n").unwrap_err().contains("unparsed arrival value"));
}
