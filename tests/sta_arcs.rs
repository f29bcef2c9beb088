mod common;

use common::{Bench, arrival, bench, parse_arrivals, root};
use jointdelaywatch::run::spice::{Session, all_ok};

const LIBRARY: &str = "build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
/// Input slew in ns and load on every output in pF
const SLEW: f64 = 0.1;
const LOAD: f64 = 0.010;
/// Largest step of the transistor runs
const STEP: f64 = 1e-12;
/// Share by which OpenSTA's arrival may differ from the transistor run
const AGREE: f64 = 0.05;

// OpenSTA

/// OpenSTA's arrival at each output edge from each input edge of a
/// one-cell design, keyed "input from output to", or None where it finds
/// no path. No pin is cased, as in the STA of a whole design.
fn arrivals(design: &str, top: &str) -> Vec<(String, Option<f64>)> {
    let lib = root().join(LIBRARY);
    assert!(lib.is_file(), "no library {}, which make liberty builds", lib.display());
    let env = [
        ("LIB", lib.display().to_string()),
        ("DESIGN", design.to_string()),
        ("TOP", top.to_string()),
        ("SLEW", format!("{SLEW}")),
        ("LOAD", format!("{LOAD}")),
    ];
    let text = common::sta("tcl/arrivals.tcl", &env);
    edges(&text).unwrap_or_else(|e| panic!("{e}\n{text}"))
}

// ngspice

/// Delay in ns from the input's to the output's 50% point, with the side
/// inputs at the levels given, the input driven by the kit's waveform at
/// SLEW and every output loaded with LOAD. The deck is our own, not the
/// characterisation's, and runs at a fixed step.
fn delay(b: &Bench, input: &str, rise: bool, output: &str, out_rise: bool, sides: &[(&str, bool)]) -> f64 {
    let vdd = b.setup.corner.vdd;
    let th = &b.setup.header.thresholds;
    let wave = &b.setup.header.waveform;
    let start = 0.5e-9;
    let pwl: Vec<String> = wave
        .times_at(SLEW)
        .iter()
        .zip(&wave.levels)
        .map(|(t, level)| format!("{:e} {:e}", start + t * 1e-9, if rise { vdd * level } else { vdd * (1.0 - level) }))
        .collect();
    let node = |pin: &str| pin.to_ascii_lowercase();
    let ports = b.deck_ports();
    let mut body = format!("X1 {} {}\n", ports.join(" "), b.net.def.name);
    for (pin, high) in sides {
        body += &format!("V{pin} {} 0 {}\n", node(pin), if *high { vdd } else { 0.0 });
    }
    body += &format!("Vin {} 0 pwl(0 {} {})\n", node(input), if rise { 0.0 } else { vdd }, pwl.join(" "));
    for out in &b.net.def.outputs {
        body += &format!("C{} {} 0 {LOAD}p\n", out.name, node(&out.name));
    }
    let (in_edge, v_in) = if rise { ("rise", th.input_rise) } else { ("fall", th.input_fall) };
    let stop = start + 3e-9;
    body += &format!(
        ".control\nset num_threads=1\necho \"POINT 0\"\ntran {STEP:e} {stop:e} 0 {STEP:e}\n\
         meas tran t_in when v({i})={vi} {in_edge}=1\n\
         meas tran r_start find v({o}) at={start:e}\n\
         let r_end = v({o})[length(time) - 1]\n\
         meas tran t_out when v({o})={vo} {out_edge}=1\n\
         let r_delay = t_out - t_in\n\
         echo \"RESULT 0 $&r_delay $&r_start $&r_end\"\nquit\n.endc\n",
        i = node(input),
        o = node(output),
        vi = vdd * v_in,
        vo = vdd * if out_rise { th.output_rise } else { th.output_fall },
        out_edge = if out_rise { "rise" } else { "fall" },
    );
    let title = format!("{} {input} {in_edge} to {output}, sides {sides:?}", b.net.def.name);
    let deck = b.deck(&title, &body);
    let sessions = vec![Session { name: "edge".into(), deck, points: 1, values: 3, inputs: vec![], check: None }];
    let results = b.runner.run("edge", &sessions);
    let values = all_ok(&sessions, &results, &|_, _| title.clone()).unwrap().remove(0).remove(0);
    assert!(values.iter().all(|v| v.is_finite()), "{title}: {values:?}");
    let margin = 0.1 * vdd;
    let rails = |v: f64| v.abs() < margin || (v - vdd).abs() < margin;
    let moved = if out_rise { values[2] - values[1] } else { values[1] - values[2] };
    assert!(rails(values[1]) && rails(values[2]) && moved > vdd - 2.0 * margin, "{title}: output {} V to {} V", values[1], values[2]);
    values[0] * 1e9
}

/// OpenSTA's arrival against the slowest of the transistor runs
fn check(name: &str, sta: f64, runs: &[f64]) {
    let spice = runs.iter().cloned().fold(f64::MIN, f64::max);
    eprintln!("{name}: OpenSTA {:.1} ps, ngspice {:.1} ps over {:?} ps", sta * 1e3, spice * 1e3, runs.iter().map(|r| (r * 1e4).round() / 10.0).collect::<Vec<_>>());
    assert!((sta - spice).abs() < AGREE * spice, "{name}: OpenSTA {:.1} ps against ngspice {:.1} ps", sta * 1e3, spice * 1e3);
}

/// S of mux2i_1 switches Y one way with A0 low and A1 high and the other
/// way with A0 high and A1 low.
#[test]
fn mux2i_select_in_both_senses_agrees_with_ngspice() {
    let found = arrivals("tests/cases/mux2i_alone.v", "mux2i_alone");
    let b = bench("sky130_fd_sc_hd__mux2i_1", "sta-mux2i");
    let falling = delay(&b, "S", true, "Y", false, &[("A0", false), ("A1", true)]);
    let rising = delay(&b, "S", true, "Y", true, &[("A0", true), ("A1", false)]);
    check("mux2i_1 S rise to Y fall", arrival(&found, "s rise y fall"), &[falling]);
    check("mux2i_1 S rise to Y rise", arrival(&found, "s rise y rise"), &[rising]);
}

/// CIN of fa_2 gives SUM its own edge where A and B agree and the
/// opposite edge where they differ; OpenSTA takes the slower of each pair.
#[test]
fn fa2_carry_in_to_sum_in_both_senses_agrees_with_ngspice() {
    let found = arrivals("tests/cases/fa2_alone.v", "fa2_alone");
    let b = bench("sky130_fd_sc_hd__fa_2", "sta-fa2");
    let same = [[false, false], [true, true]];
    let differ = [[false, true], [true, false]];
    let runs = |states: &[[bool; 2]], out_rise: bool| -> Vec<f64> {
        states.iter().map(|[a, b_]| delay(&b, "CIN", true, "SUM", out_rise, &[("A", *a), ("B", *b_)])).collect()
    };
    check("fa_2 CIN rise to SUM rise", arrival(&found, "cin rise sum rise"), &runs(&same, true));
    check("fa_2 CIN rise to SUM fall", arrival(&found, "cin rise sum fall"), &runs(&differ, false));
}

// Reading OpenSTA

/// Lines "edges FROM EDGE TO EDGE: VALUE"
fn edges(text: &str) -> Result<Vec<(String, Option<f64>)>, String> {
    let edge = |w: &str| w == "rise" || w == "fall";
    parse_arrivals(text, "edges", |w| w.len() == 4 && edge(w[1]) && edge(w[3]))
}

#[test]
fn arrivals_are_read_and_damage_fails() {
    let text = "edges s rise y fall: 0.11650\nedges s rise y rise: none\n";
    let found = edges(text).unwrap();
    assert_eq!(found, [("s rise y fall".to_string(), Some(0.1165)), ("s rise y rise".to_string(), None)]);
    assert!(edges("").unwrap_err().contains("no edges line"));
    assert!(edges("edges s rise y fall 0.1\n").unwrap_err().contains("unparsed line"));
    assert!(edges("edges s rise y: 0.1\n").unwrap_err().contains("unparsed edges name"));
    assert!(edges("edges s up y fall: 0.1\n").unwrap_err().contains("unparsed edges name"));
    assert!(edges("edges s rise y fall: nan\n").unwrap_err().contains("unparsed arrival value"));
    assert!(edges("edges s rise y fall: 0.1x\n").unwrap_err().contains("unparsed arrival value"));
}
