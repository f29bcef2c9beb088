use jointdelaywatch::kit::cells::{Sense, TimingType};
use jointdelaywatch::characterise::flow::{ArcTables, CellResult, OutputPin};
use jointdelaywatch::kit::grid::Table;
use jointdelaywatch::kit::{Header, Kit};
use jointdelaywatch::liberty;
use jointdelaywatch::kit::settings::Settings;
use std::path::Path;

fn cell(delay: f64, capacitance: f64) -> CellResult {
    let table = |first: f64| Table {
        index_1: vec![0.01, 0.5],
        index_2: vec![0.0005, 0.01],
        values: vec![vec![first, 0.031], vec![0.052, 0.087]],
    };
    let tables = [table(delay), table(0.018), table(0.025), table(0.021)];
    CellResult {
        name: "sky130_fd_sc_hd__clkinv_8".into(),
        area: 16.2656,
        inputs: vec![("A".into(), capacitance, 0.0221)],
        outputs: vec![OutputPin { name: "Y".into(), function: "!A".into(), max_capacitance: 0.01, max_transition: 0.5, three_state: None, capacitance: None }],
        arcs: vec![ArcTables {
            related: "A".into(),
            pin: "Y".into(),
            sense: Sense::Negative,
            timing: TimingType::Combinational,
            states: vec![(String::new(), Sense::Negative, tables.clone())],
            defaults: vec![(Sense::Negative, tables)],
            spread: 0.0,
            decks: String::new(),
        }],
        ff: None,
        leakage: vec![],
        power: vec![],
        constraints: None,
    }
}

fn write(cells: &[CellResult]) -> anyhow::Result<String> {
    let settings = Settings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("jointdelaywatch.toml")).unwrap();
    let header = Header::read(&Kit::open("sky130hd").unwrap().header()).unwrap();
    liberty::write(&header, settings.corner("tt_025C_1v80").unwrap(), cells, "test")
}

#[test]
fn values_that_are_not_finite_are_refused() {
    let text = write(&[cell(0.012, 0.0222)]).unwrap();
    assert!(text.contains("values(\"0.0120000000, 0.0310000000\""), "{text}");

    for (what, bad) in [("NaN delay", cell(f64::NAN, 0.0222)), ("infinite capacitance", cell(0.012, f64::INFINITY))] {
        let e = format!("{:#}", write(&[bad]).unwrap_err());
        assert!(e.contains("sky130_fd_sc_hd__clkinv_8") && e.contains("not a finite value"), "{what}: {e}");
    }
    let e = format!("{:#}", write(&[cell(f64::NAN, 0.0222)]).unwrap_err());
    assert!(e.contains("A to Y cell_rise"), "{e}");
}

#[test]
fn footprint_drops_the_drive_strength_only() {
    assert_eq!(liberty::footprint("sky130_fd_sc_hd__clkinv_8"), "sky130_fd_sc_hd__clkinv");
    assert_eq!(liberty::footprint("sky130_fd_sc_hd__o211ai_2"), "sky130_fd_sc_hd__o211ai");
    assert_eq!(liberty::footprint("sky130_fd_sc_hd__fa_2"), "sky130_fd_sc_hd__fa");
    assert_eq!(liberty::footprint("sky130_fd_sc_hd__buf_"), "sky130_fd_sc_hd__buf_");
    assert_eq!(liberty::footprint("inverter"), "inverter");
}

#[test]
fn output_limits_and_input_waveforms_are_written() {
    let text = write(&[cell(0.012, 0.0222)]).unwrap();
    assert!(text.contains("cell_footprint : \"sky130_fd_sc_hd__clkinv\";"), "{text}");
    let output = text.split("pin (\"Y\")").nth(1).unwrap();
    assert!(output.contains("max_transition : 0.5000000000;"), "{output}");
    assert!(output.contains("max_capacitance : 0.0100000000;"), "{output}");
    let input = text.split("pin (\"A\")").nth(1).unwrap().split("pin (\"Y\")").next().unwrap();
    assert!(input.contains("driver_waveform_rise : \"ramp\";"), "{input}");
    assert!(input.contains("driver_waveform_fall : \"ramp\";"), "{input}");
}

/// mux2i_1 S to Y with one side state of each sense; each sense is slower
/// than the other at one corner of the table, in both orders of the states
fn select_arc(negative_first: bool) -> CellResult {
    let table = |values: [f64; 4]| Table { index_1: vec![0.01, 0.5], index_2: vec![0.0005, 0.01], values: vec![vec![values[0], values[1]], vec![values[2], values[3]]] };
    let tables = |delay: [f64; 4], slew: [f64; 4]| [table(delay), table(delay.map(|d| d + 0.003)), table(slew), table(slew.map(|s| s + 0.002))];
    let positive = ("A0&!A1".to_string(), Sense::Positive, tables([0.131, 0.162, 0.240, 0.305], [0.021, 0.060, 0.118, 0.190]));
    let negative = ("!A0&A1".to_string(), Sense::Negative, tables([0.184, 0.157, 0.251, 0.298], [0.026, 0.055, 0.121, 0.184]));
    let states = if negative_first { vec![negative, positive] } else { vec![positive, negative] };
    let defaults = jointdelaywatch::characterise::flow::slowest_by_sense(&states).unwrap();
    let mut cell = cell(0.012, 0.0222);
    cell.name = "sky130_fd_sc_hd__mux2i_1".into();
    cell.arcs = vec![ArcTables { related: "S".into(), pin: "Y".into(), sense: Sense::Non, timing: TimingType::Combinational, states, defaults, spread: 0.3, decks: String::new() }];
    cell
}

#[test]
fn each_sense_gets_a_when_less_group_of_its_own_states_in_both_orders() {
    use jointdelaywatch::kit::{lookup_table, parse_liberty, simple, value_text};
    for negative_first in [false, true] {
        let text = write(&[select_arc(negative_first)]).unwrap();
        let path = std::env::temp_dir().join(format!("jdw-senses-{}-{negative_first}.lib", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let library = parse_liberty(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        let cell = library.subgroups.iter().find(|g| g.type_ == "cell").unwrap();
        let pin = cell.subgroups.iter().find(|g| g.type_ == "pin" && g.name.contains('Y')).unwrap();
        let defaults: Vec<_> = pin.subgroups.iter().filter(|g| g.type_ == "timing" && simple(g, "when").is_none()).collect();
        let senses: Vec<String> = defaults.iter().map(|g| simple(g, "timing_sense").map(value_text).unwrap()).collect();
        assert_eq!(senses, ["positive_unate", "negative_unate"], "{negative_first}");
        let first = |sense: usize, kind: &str| lookup_table(defaults[sense], kind).unwrap().values;
        // each table holds its own sense's state, never the other's
        assert_eq!(first(0, "cell_rise"), vec![vec![0.131, 0.162], vec![0.240, 0.305]]);
        assert_eq!(first(1, "cell_rise"), vec![vec![0.184, 0.157], vec![0.251, 0.298]]);
        assert_eq!(first(0, "rise_transition"), vec![vec![0.021, 0.060], vec![0.118, 0.190]]);
        assert_eq!(first(1, "fall_transition"), vec![vec![0.028, 0.057], vec![0.123, 0.186]]);
        assert!(!text.contains("non_unate"), "{text}");
        let whens = pin.subgroups.iter().filter(|g| g.type_ == "timing" && simple(g, "when").is_some()).count();
        assert_eq!(whens, 2);
    }
}

#[test]
fn an_arc_of_one_sense_keeps_one_group() {
    let text = write(&[cell(0.012, 0.0222)]).unwrap();
    assert_eq!(text.matches("timing_sense").count(), 1, "{text}");
    assert!(text.contains("timing_sense : \"negative_unate\";"), "{text}");
}

#[test]
fn side_states_of_two_senses_with_two_states_each() {
    // fa_2 CIN to SUM: states 00 and 11 positive, 01 and 10 negative
    let table = |first: f64| Table { index_1: vec![0.01, 0.5], index_2: vec![0.0005, 0.01], values: vec![vec![first, 0.2], vec![0.3, 0.4]] };
    let tables = |first: f64| [table(first), table(first), table(first), table(first)];
    let states = vec![
        ("!A&!B".to_string(), Sense::Positive, tables(0.101)),
        ("!A&B".to_string(), Sense::Negative, tables(0.152)),
        ("A&!B".to_string(), Sense::Negative, tables(0.143)),
        ("A&B".to_string(), Sense::Positive, tables(0.117)),
    ];
    let defaults = jointdelaywatch::characterise::flow::slowest_by_sense(&states).unwrap();
    let firsts: Vec<(Sense, f64)> = defaults.iter().map(|(s, t)| (*s, t[0].values[0][0])).collect();
    assert_eq!(firsts, [(Sense::Positive, 0.117), (Sense::Negative, 0.152)]);
    let one: Vec<_> = states.iter().filter(|s| s.1 == Sense::Negative).cloned().collect();
    assert_eq!(jointdelaywatch::characterise::flow::slowest_by_sense(&one).unwrap().len(), 1);
    assert!(jointdelaywatch::characterise::flow::slowest_by_sense(&[]).is_err());
}
