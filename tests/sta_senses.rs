mod common;

/// OpenSTA's arrival at each output edge from each input edge of fa_2, or
/// None where it finds no path.
fn edges(lib: &str) -> Vec<(String, Option<f64>)> {
    let env = [
        ("LIB", lib.to_string()),
        ("DESIGN", "tests/cases/fa2_alone.v".to_string()),
        ("TOP", "fa2_alone".to_string()),
        ("SLEW", "0".to_string()),
        ("LOAD", "0".to_string()),
    ];
    let text = common::sta("tcl/arrivals.tcl", &env);
    let found: Vec<(String, Option<f64>)> = text
        .lines()
        .filter_map(|line| line.strip_prefix("edges "))
        .map(|line| {
            let (name, value) = line.split_once(": ").unwrap_or_else(|| panic!("unparsed line {line:?}"));
            let value = if value == "none" { None } else { Some(value.parse().unwrap_or_else(|_| panic!("unparsed arrival {value:?}"))) };
            (name.to_string(), value)
        })
        .collect();
    assert_eq!(found.len(), 24, "{text}");
    found
}

#[test]
fn sum_is_timed_in_both_senses_and_carry_in_one() {
    for (name, arrival) in edges("liberty/sky130_fd_sc_hd__tt_025C_1v80.lib") {
        let words: Vec<&str> = name.split(' ').collect();
        let same = words[1] == words[3];
        match (words[2], arrival) {
            ("sum", Some(t)) => assert!(t > 0.05 && t < 2.0, "{name}: {t} ns"),
            ("cout", Some(t)) if same => assert!(t > 0.05 && t < 2.0, "{name}: {t} ns"),
            ("cout", None) if !same => {}
            _ => panic!("{name}: {arrival:?}"),
        }
    }
}
