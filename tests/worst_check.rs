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
        assert!(found[0].contains("below its slowest side state at slew 0.01 ns, load 0.001 pF"), "{}", found[0]);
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
        assert!(line.contains("is 5.0 ps below its slowest side state at slew 0.01 ns, load 0.001 pF"), "{line}");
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
        assert!(line.contains("is 2.0 ps below its slowest side state at slew 0.01 ns, load 0.01 pF"), "{line}");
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
        assert!(lines.iter().any(|l| l.contains("rise_transition: the when-less table is 5.0 ps below its largest side state at slew 0.01 ns, load 0.001 pF")), "{lines:?}");
        assert!(lines.iter().any(|l| l.contains("fall_transition: the when-less table is 2.0 ps below its largest side state at slew 0.01 ns, load 0.01 pF")), "{lines:?}");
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
