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
            slowest: tables,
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
