use jointdelaywatch::kit::cells::{Sense, TimingType};
use jointdelaywatch::characterise::flow::{self, ArcTables, CellResult, OutputPin, Tables};
use jointdelaywatch::kit::grid::Table;
use jointdelaywatch::kit::{Header, Kit};
use jointdelaywatch::liberty::{self, WHEN_SPREAD};
use jointdelaywatch::kit::settings::Settings;
use jointdelaywatch::characterise::worst;
use std::path::Path;

fn table(last: f64) -> Table {
    Table {
        index_1: vec![0.01, 0.5],
        index_2: vec![0.0005, 0.01],
        values: vec![vec![0.031, 0.052], vec![0.087, last]],
    }
}

/// Two side states that differ only in the last cell_fall entry.
fn states(b: f64, not_b: f64) -> Vec<(String, Tables)> {
    vec![
        ("B".into(), [table(0.12), table(b), table(0.2), table(0.18)]),
        ("!B".into(), [table(0.12), table(not_b), table(0.2), table(0.18)]),
    ]
}

/// The spread as flow takes it: the largest over the four tables.
fn spread_of(states: &[(String, Tables)]) -> f64 {
    (0..4)
        .map(|t| worst::spread(&states.iter().map(|(_, tables)| tables[t].values.clone()).collect::<Vec<_>>()))
        .fold(0.0, f64::max)
}

/// A to Y with the side states B and !B: a unate arc (B and !B both
/// negative_unate, as in an and-or-invert), or an exclusive or, whose
/// states differ in sense.
fn cell_of(sense: Sense, states: Vec<(String, Tables)>) -> CellResult {
    let spread = spread_of(&states);
    let function = if sense == Sense::Non { "A^B" } else { "!(A&(B|C))" };
    let states = states
        .into_iter()
        .enumerate()
        .map(|(k, (when, tables))| {
            let own = match sense {
                Sense::Non if k == 0 => Sense::Negative,
                Sense::Non => Sense::Positive,
                other => other,
            };
            (when, own, tables)
        })
        .collect::<Vec<_>>();
    let defaults = flow::slowest_by_sense(&states).unwrap();
    CellResult {
        name: "x".into(),
        area: 10.0,
        inputs: vec![("A".into(), 0.002, 0.002), ("B".into(), 0.002, 0.002)],
        outputs: vec![OutputPin { name: "Y".into(), function: function.into(), max_capacitance: 0.01, max_transition: 0.5, three_state: None, capacitance: None }],
        arcs: vec![ArcTables { related: "A".into(), pin: "Y".into(), sense, timing: TimingType::Combinational, states, defaults, spread, decks: String::new() }],
        ff: None,
        leakage: vec![],
        power: vec![],
        constraints: None,
    }
}

fn write(cell: CellResult) -> String {
    let settings = Settings::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("jointdelaywatch.toml")).unwrap();
    let header = Header::read(&Kit::open("sky130hd").unwrap().header()).unwrap();
    liberty::write(&header, settings.corner("tt_025C_1v80").unwrap(), &[cell], "test").unwrap()
}

// 0.1 ns against 0.09801 ns is a spread of 1.99%, against 0.09799 ns 2.01%

#[test]
fn spread_with_the_larger_first_and_second() {
    for (low, want) in [(0.09801, 0.0199), (0.09799, 0.0201)] {
        let high = table(0.1).values;
        let low = table(low).values;
        let first = worst::spread(&[high.clone(), low.clone()]);
        let second = worst::spread(&[low, high]);
        assert!((first - want).abs() < 1e-12, "{first}");
        assert!((second - want).abs() < 1e-12, "{second}");
    }
}

#[test]
fn states_just_inside_the_spread_share_one_timing_group() {
    for states in [states(0.1, 0.09801), states(0.09801, 0.1)] {
        let spread = spread_of(&states);
        assert!(spread < WHEN_SPREAD, "{spread}");
        let text = write(cell_of(Sense::Negative, states));
        assert_eq!(text.matches("timing ()").count(), 1, "{text}");
        assert!(!text.contains("when :"), "{text}");
        assert!(!text.contains("sdf_cond :"), "{text}");
    }
}

#[test]
fn states_just_past_the_spread_get_their_own_when_groups() {
    for states in [states(0.1, 0.09799), states(0.09799, 0.1)] {
        let spread = spread_of(&states);
        assert!(spread > WHEN_SPREAD, "{spread}");
        let text = write(cell_of(Sense::Negative, states));
        assert_eq!(text.matches("timing ()").count(), 3, "{text}");
        assert!(text.contains("when : \"B\";"), "{text}");
        assert!(text.contains("when : \"!B\";"), "{text}");
        assert!(text.contains("sdf_cond : \"~B\";"), "{text}");
    }
}

#[test]
fn arc_of_both_senses_writes_each_state_with_its_own_sense() {
    for states in [states(0.1, 0.09801), states(0.09801, 0.1)] {
        let text = write(cell_of(Sense::Non, states));
        assert_eq!(text.matches("timing ()").count(), 4, "{text}");
        assert!(!text.contains("non_unate"), "{text}");
        let b = text.find("when : \"B\";").unwrap();
        let not_b = text.find("when : \"!B\";").unwrap();
        let sense_after = |at: usize| text[at..].split("timing_sense : \"").nth(1).unwrap().split('"').next().unwrap().to_string();
        assert_eq!(sense_after(b), "negative_unate", "{text}");
        assert_eq!(sense_after(not_b), "positive_unate", "{text}");
    }
}
