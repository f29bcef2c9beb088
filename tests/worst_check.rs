use jointdelaywatch::worst::check_liberty;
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
    assert!(check_liberty(&case("no_such.lib"), 5.0, 0.002).is_err());
    assert!(check_liberty(&case("garbled.lib"), 5.0, 0.002).is_err());
}
