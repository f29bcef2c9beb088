mod common;

use jointdelaywatch::bench::disable::compare;
use std::path::PathBuf;

fn case(name: &str) -> PathBuf {
    common::root().join("tests/cases/disable").join(name)
}

/// A copy of a case in a scratch folder, with one text replaced.
fn patched(dir: &std::path::Path, name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(case(name)).unwrap();
    assert!(text.contains(from), "{name} holds no {from:?}");
    let path = dir.join(name);
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

fn error(ours: &std::path::Path, kit: &std::path::Path) -> String {
    format!("{:#}", compare(ours, kit).unwrap_err())
}

// By hand, in ps, ours less the kit's at the kit's six points of the
// when-less group, ours interpolated at load 0.02 pF:
// cell_rise 10, 1, 0, -7, 0, 20, median 4 and worst +20 at 0.4 ns, 0.03 pF;
// cell_fall -25, 0, 3, -2, 0, 20, median 2.5 and worst -25 at 0.1 ns, 0.01 pF.
// The group when A differs only in its cell_fall, by -4 ps at one point.

#[test]
fn hand_made_pair_gives_the_hand_median_and_worst() {
    let found = compare(&case("ours.lib"), &case("kit.lib")).unwrap();
    for row in &found {
        eprintln!("{}", row.row());
    }
    let expected = [
        ("", "cell_rise", 6, 4.0, 20.0, (0.4, 0.03)),
        ("", "cell_fall", 6, 2.5, -25.0, (0.1, 0.01)),
        ("A", "cell_rise", 4, 0.0, 0.0, (0.1, 0.01)),
        ("A", "cell_fall", 4, 0.0, -4.0, (0.1, 0.01)),
    ];
    assert_eq!(found.len(), expected.len(), "{found:?}");
    for (row, (when, kind, points, median, worst, at)) in found.iter().zip(expected) {
        assert_eq!((row.cell.as_str(), row.pin.as_str(), row.related.as_str()), ("cell_x", "Z", "EN"));
        assert_eq!((row.when.as_str(), row.kind.as_str(), row.points), (when, kind, points), "{row:?}");
        assert!((row.median - median).abs() < 1e-9 && (row.worst - worst).abs() < 1e-9, "{row:?}");
        assert_eq!(row.worst_at, at, "{row:?}");
    }
}

#[test]
fn missing_table_or_group_fails() {
    let dir = common::scratch("disable-missing");
    let ours = patched(&dir, "ours.lib", "cell_fall (\"t_2_2\")", "cell_drop (\"t_2_2\")");
    let e = error(&ours, &case("kit.lib"));
    assert!(e.contains("when \"A\"") && e.contains("no cell_fall table"), "{e}");

    let kit = patched(&dir, "kit.lib", "cell (\"cell_x\")", "cell (\"cell_y\")");
    let e = error(&case("ours.lib"), &kit);
    assert!(e.contains("disable group of cell_x Z from EN when \"\" has none in the kit's"), "{e}");

    let kit = patched(&dir, "kit.lib", "when : \"A\";", "when : \"!A\";");
    let e = error(&case("ours.lib"), &kit);
    assert!(e.contains("the kit's disable group of cell_x Z from EN when \"!A\" has none in"), "{e}");

    let ours = patched(&dir, "ours.lib", "                when : \"A\";\n", "");
    let e = error(&ours, &case("kit.lib"));
    assert!(e.contains("holds two disable groups of cell_x Z from EN when \"\""), "{e}");

    let ours = dir.join("none.lib");
    let text = std::fs::read_to_string(case("ours.lib")).unwrap();
    std::fs::write(&ours, text.replace("three_state_disable", "three_state_enable")).unwrap();
    let e = error(&ours, &case("kit.lib"));
    assert!(e.contains("has no three_state_disable table"), "{e}");

    let e = error(&case("no_such.lib"), &case("kit.lib"));
    assert!(e.contains("cannot read Liberty file"), "{e}");
}

#[test]
fn garbled_table_fails() {
    let dir = common::scratch("disable-garbled");
    let ours = patched(&dir, "ours.lib", "index_1(\"0.1, 0.2, 0.4\")", "index_1(\"0.1, x, 0.4\")");
    let e = error(&ours, &case("kit.lib"));
    assert!(e.contains("cell_fall index_1") && e.contains("bad number"), "{e}");

    let ours = patched(&dir, "ours.lib", "\"0.030, 0.030\", \\\n", "");
    let e = error(&ours, &case("kit.lib"));
    assert!(e.contains("holds 4 values for a 3 by 2 index"), "{e}");

    let kit = patched(&dir, "kit.lib", "index_2(\"0.01, 0.02, 0.03\")", "index_2(\"0.01, 0.03, 0.02\")");
    let e = error(&case("ours.lib"), &kit);
    assert!(e.contains("not increasing"), "{e}");

    let kit = patched(&dir, "kit.lib", "index_1(\"0.1, 0.4\");\n                    index_2(\"0.01, 0.02, 0.03\")", "index_1(\"0.1, 0.5\");\n                    index_2(\"0.01, 0.02, 0.03\")");
    let e = error(&case("ours.lib"), &kit);
    assert!(e.contains("slew 0.5 ns, load 0.01 pF lies outside our index"), "{e}");

    let kit = patched(&dir, "kit.lib", "time_unit : \"1ns\";", "time_unit : \"1ps\";");
    let e = error(&case("ours.lib"), &kit);
    assert!(e.contains("time_unit"), "{e}");
}
