use jointdelaywatch::bench::worst_check::check_liberty;
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/worst").join(name)
}

#[test]
fn slowest_sibling_in_both_orders_holds() {
    assert!(check_liberty(&case("holds.lib"), 5.0, 0.002).unwrap().is_empty());
    assert!(check_liberty(&case("holds_swapped.lib"), 5.0, 0.002).unwrap().is_empty());
}

#[test]
fn on_the_bound_holds() {
    assert!(check_liberty(&case("inside.lib"), 5.0, 0.002).unwrap().is_empty());
}

#[test]
fn just_past_the_bound_fails_in_both_orders() {
    for name in ["short.lib", "short_swapped.lib"] {
        let found = check_liberty(&case(name), 5.0, 0.002).unwrap();
        assert_eq!(found.len(), 1, "{name}: {found:?}");
        assert!(found[0].contains("x A to Y cell_rise"), "{}", found[0]);
        assert!(found[0].contains("below its slowest side state of its sense at slew 0.01 ns, load 0.001 pF"), "{}", found[0]);
    }
}

#[test]
fn missing_and_garbled_files_fail() {
    let e = format!("{:#}", check_liberty(&case("no_such.lib"), 5.0, 0.002).unwrap_err());
    assert!(e.contains("cannot read Liberty file") && e.contains("no_such.lib"), "{e}");
    let e = format!("{:#}", check_liberty(&case("garbled.lib"), 5.0, 0.002).unwrap_err());
    assert!(e.contains("cannot parse Liberty file") && e.contains("garbled.lib"), "{e}");
}

// At 100 ps the 5% term (5 ps) is the bound and at 20 ps the 2 ps term is.
// Cell x lists the slow side state first and cell y second.

#[test]
fn inside_five_percent_at_100_ps_holds() {
    let found = check_liberty(&case("percent_inside.lib"), 5.0, 0.002).unwrap();
    assert!(found.is_empty(), "{found:?}");
}

#[test]
fn just_past_five_percent_at_100_ps_fails_in_both_orders() {
    let found = check_liberty(&case("percent_past.lib"), 5.0, 0.002).unwrap();
    assert_eq!(found.len(), 2, "{found:?}");
    for (line, cell) in found.iter().zip(["x", "y"]) {
        assert!(line.starts_with(&format!("{cell} A to Y cell_rise:")), "{line}");
        assert!(line.contains("is 5.0 ps below its slowest side state of its sense at slew 0.01 ns, load 0.001 pF"), "{line}");
    }
}

#[test]
fn inside_2_ps_at_20_ps_holds() {
    let found = check_liberty(&case("ps_inside.lib"), 5.0, 0.002).unwrap();
    assert!(found.is_empty(), "{found:?}");
}

#[test]
fn just_past_2_ps_at_20_ps_fails_in_both_orders() {
    let found = check_liberty(&case("ps_past.lib"), 5.0, 0.002).unwrap();
    assert_eq!(found.len(), 2, "{found:?}");
    for (line, cell) in found.iter().zip(["x", "y"]) {
        assert!(line.starts_with(&format!("{cell} A to Y cell_fall:")), "{line}");
        assert!(line.contains("is 2.0 ps below its slowest side state of its sense at slew 0.01 ns, load 0.01 pF"), "{line}");
    }
}

#[test]
fn library_without_when_groups_fails() {
    let e = check_liberty(&case("no_when.lib"), 5.0, 0.002).unwrap_err().to_string();
    assert!(e.contains("no_when.lib has no when-less arc with when groups to compare"), "{e}");
}

#[test]
fn table_with_fewer_values_than_its_index_fails() {
    let e = check_liberty(&case("short_table.lib"), 5.0, 0.002).unwrap_err().to_string();
    assert!(e.contains("x A to Y: cell_rise holds 3 values for a 2 by 2 index"), "{e}");
}

// Transitions: 5.01 ps below 100 ps (rise) and 2.01 ps below 20 ps (fall)

#[test]
fn when_less_transitions_just_past_the_bound_fail_in_both_orders() {
    let found = check_liberty(&case("trans_past.lib"), 5.0, 0.002).unwrap();
    assert_eq!(found.len(), 4, "{found:?}");
    for cell in ["x", "y"] {
        let lines: Vec<_> = found.iter().filter(|l| l.starts_with(&format!("{cell} A to Y "))).collect();
        assert!(lines.iter().any(|l| l.contains("rise_transition: the when-less table is 5.0 ps below its largest side state of its sense at slew 0.01 ns, load 0.001 pF")), "{lines:?}");
        assert!(lines.iter().any(|l| l.contains("fall_transition: the when-less table is 2.0 ps below its largest side state of its sense at slew 0.01 ns, load 0.01 pF")), "{lines:?}");
    }
}

#[test]
fn when_less_transitions_inside_the_bound_hold() {
    let found = check_liberty(&case("trans_inside.lib"), 5.0, 0.002).unwrap();
    assert!(found.is_empty(), "{found:?}");
}

#[test]
fn group_without_a_transition_fails() {
    let e = format!("{:#}", check_liberty(&case("no_transition.lib"), 5.0, 0.002).unwrap_err());
    assert!(e.contains("x A to Y: a timing group has no rise_transition"), "{e}");
}

// Arcs of both senses, as mux2i_1 S to Y: a when-less group a sense beside
// the when groups. Only cell_rise differs between groups.

/// A timing group of S to Y with cell_rise at the first point as given
fn group(sense: &str, when: Option<&str>, first: f64) -> String {
    let table = |kind: &str, values: &str| {
        format!("                {kind} (\"del_1_2_2\") {{\n                    index_1(\"0.01, 0.1\");\n                    index_2(\"0.001, 0.01\");\n                    values({values});\n                }}\n")
    };
    let mut text = String::from("            timing () {\n");
    text += &table("cell_rise", &format!("\"{first}, 0.20\", \"0.30, 0.40\""));
    text += &table("cell_fall", "\"0.10, 0.20\", \"0.30, 0.40\"");
    text += &table("rise_transition", "\"0.041, 0.083\", \"0.12, 0.25\"");
    text += &table("fall_transition", "\"0.036, 0.071\", \"0.11, 0.23\"");
    text += "                related_pin : \"S\";\n";
    if let Some(w) = when {
        text += &format!("                when : \"{w}\";\n");
    }
    text += &format!("                timing_sense : \"{sense}\";\n                timing_type : \"combinational\";\n            }}\n");
    text
}

/// A library of cells, each one output Y with the groups given, written to a scratch file
fn library(name: &str, cells: &[(&str, Vec<String>)]) -> PathBuf {
    let mut text = String::from("library (\"senses\") {\n");
    for (cell, groups) in cells {
        text += &format!("    cell (\"{cell}\") {{\n        pin (\"Y\") {{\n            direction : \"output\";\n");
        for g in groups {
            text += g;
        }
        text += "        }\n    }\n";
    }
    text += "}\n";
    let dir = std::env::temp_dir().join(format!("jdw-worst-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

/// Two states of each sense, the negative ones slower in cell x and the
/// positive ones in cell y, listed in the other order
fn states(x_first: bool) -> Vec<String> {
    let (positive, negative) = if x_first { ([0.100, 0.120], [0.300, 0.250]) } else { ([0.300, 0.250], [0.100, 0.120]) };
    let mut groups = vec![
        group("positive_unate", Some("A0&!A1"), positive[0]),
        group("positive_unate", Some("A0&A1"), positive[1]),
        group("negative_unate", Some("!A0&A1"), negative[0]),
        group("negative_unate", Some("!A0&!A1"), negative[1]),
    ];
    if !x_first {
        groups.reverse();
    }
    groups
}

#[test]
fn each_sense_holds_its_own_slowest_state_in_both_orders() {
    let x: Vec<String> = [group("positive_unate", None, 0.120), group("negative_unate", None, 0.300)].into_iter().chain(states(true)).collect();
    let y: Vec<String> = [group("negative_unate", None, 0.120), group("positive_unate", None, 0.300)].into_iter().chain(states(false)).collect();
    let found = check_liberty(&library("senses_hold.lib", &[("x", x), ("y", y)]), 5.0, 0.002).unwrap();
    assert!(found.is_empty(), "{found:?}");
}

#[test]
fn a_sense_that_holds_the_other_sense_worst_fails_in_both_orders() {
    // the largest of every state, as one non_unate table gave it
    let x: Vec<String> = [group("positive_unate", None, 0.300), group("negative_unate", None, 0.300)].into_iter().chain(states(true)).collect();
    let y: Vec<String> = [group("negative_unate", None, 0.300), group("positive_unate", None, 0.300)].into_iter().chain(states(false)).collect();
    let found = check_liberty(&library("senses_crossed.lib", &[("x", x), ("y", y)]), 5.0, 0.002).unwrap();
    assert_eq!(found.len(), 2, "{found:?}");
    assert!(found[0].starts_with("x S to Y (positive_unate) cell_rise: the when-less table is 180.0 ps above its slowest side state of its sense"), "{}", found[0]);
    assert!(found[1].starts_with("y S to Y (negative_unate) cell_rise: the when-less table is 180.0 ps above"), "{}", found[1]);
}

#[test]
fn a_non_unate_when_less_group_beside_states_of_both_senses_fails() {
    let x: Vec<String> = [group("non_unate", None, 0.300)].into_iter().chain(states(true)).collect();
    let found = check_liberty(&library("non_unate.lib", &[("x", x)]), 5.0, 0.002).unwrap();
    assert_eq!(found.len(), 3, "{found:?}");
    assert!(found.contains(&"x S to Y (positive_unate): when groups of this sense have no when-less group of their own".to_string()), "{found:?}");
    assert!(found.contains(&"x S to Y (negative_unate): when groups of this sense have no when-less group of their own".to_string()), "{found:?}");
    assert!(found.contains(&"x S to Y (non_unate): the when-less group has no when group of its sense".to_string()), "{found:?}");
}

#[test]
fn above_the_slowest_state_just_past_the_bound_fails() {
    // 5.01 ps over 100 ps in x, 4.99 ps in y
    let above = |first: f64| -> Vec<String> {
        vec![
            group("positive_unate", None, first),
            group("positive_unate", Some("A0"), 0.100),
            group("positive_unate", Some("!A0"), 0.090),
        ]
    };
    let found = check_liberty(&library("above.lib", &[("x", above(0.10501)), ("y", above(0.10499))]), 5.0, 0.002).unwrap();
    assert_eq!(found.len(), 1, "{found:?}");
    assert!(found[0].starts_with("x S to Y (positive_unate) cell_rise: the when-less table is 5.0 ps above"), "{}", found[0]);
}
