use jointdelaywatch::bench::report::{self, Class, Spread, Summary, read, summarise};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report").join(name)
}

fn spread(classes: &[Summary], class: Class) -> &Spread {
    classes.iter().find(|s| s.class == class).and_then(|s| s.spread.as_ref()).unwrap()
}

fn close(found: f64, wanted: f64) {
    assert!((found - wanted).abs() < 1e-9, "{found} where {wanted} was wanted");
}

fn failure(name: &str) -> String {
    format!("{:#}", read(&case(name)).unwrap_err())
}

// Hand calculation of small.csv, in percent of the kit's size:
// combinational delay +10 -5 +20 +2, median (2 + 10) / 2 = 6, sizes' median (5 + 10) / 2 = 7.5
// slew -25 +10 +2.5 -4, median (-4 + 2.5) / 2 = -0.75, sizes' median (4 + 10) / 2 = 7
// constraint, setup -30 ps against -40 ps is +25, hold 45 against 50 is -10

#[test]
fn combinational_delay_median_and_worst_by_hand() {
    for name in ["small.csv", "small_reversed.csv"] {
        let classes = summarise(&read(&case(name)).unwrap());
        let delay = spread(&classes, Class::Combinational);
        assert_eq!(delay.count, 4, "{name}");
        close(delay.median, 6.0);
        close(delay.median_size, 7.5);
        close(delay.worst.error(), 20.0);
        assert_eq!((delay.worst.arc.as_str(), delay.worst.table.as_str(), delay.worst.index.as_str()), ("B-Y", "cell_rise", "0 1"));
    }
}

#[test]
fn slew_median_and_worst_by_hand() {
    for name in ["small.csv", "small_reversed.csv"] {
        let classes = summarise(&read(&case(name)).unwrap());
        let slew = spread(&classes, Class::Slew);
        assert_eq!(slew.count, 4, "{name}");
        close(slew.median, -0.75);
        close(slew.median_size, 7.0);
        close(slew.worst.error(), -25.0);
        assert_eq!((slew.worst.arc.as_str(), slew.worst.table.as_str()), ("A-Y", "rise_transition"));
    }
}

#[test]
fn negative_kit_constraint_is_positive_when_ours_is_larger() {
    let classes = summarise(&read(&case("small.csv")).unwrap());
    let constraint = spread(&classes, Class::Constraint);
    assert_eq!(constraint.count, 2);
    close(constraint.median, 7.5);
    close(constraint.worst.error(), 25.0);
    assert_eq!(constraint.worst.timing_type, "setup_rising");
}

#[test]
fn three_state_on_the_top_edge_and_clock_to_output_classes() {
    let classes = summarise(&read(&case("small.csv")).unwrap());
    let three_state = spread(&classes, Class::ThreeStateEnable);
    assert_eq!(three_state.count, 1);
    assert_eq!(three_state.bins[report::BINS - 1], 1);
    let clocked = spread(&classes, Class::ClockToOutput);
    close(clocked.median, -1.0);
    assert_eq!(clocked.bins[10], 1);
}

#[test]
fn text_table_rows_by_hand() {
    let classes = summarise(&read(&case("small.csv")).unwrap());
    let text = report::text("jointdelaywatch report tt_025C_1v80 at commit abc1234", "tt_025C_1v80", &classes);
    assert!(text.starts_with("# Error against the kit at tt_025C_1v80: jointdelaywatch report tt_025C_1v80 at commit abc1234\n"), "{text}");
    for row in [
        "| combinational delay | 4 | +6.00% | 7.50% | +20.00% | nand2_1 B-Y cell_rise at 0 1, 60 ps for the kit's 50 ps |",
        "| slew | 4 | -0.75% | 7.00% | -25.00% | nand2_1 A-Y rise_transition at 0 0, 30 ps for the kit's 40 ps |",
        "| three-state enable delay | 1 | +20.00% | 20.00% | +20.00% | ebufn_2 TE_B-Z cell_rise at 0 0, 120 ps for the kit's 100 ps |",
        "| clock-to-output delay | 1 | -1.00% | 1.00% | -1.00% | dfxtp_4 CLK-Q cell_rise at 0 0, 297 ps for the kit's 300 ps |",
        "| constraint | 2 | +7.50% | 17.50% | +25.00% | dfxtp_4 CLK-D rise_constraint at 0 0, -30 ps for the kit's -40 ps |",
    ] {
        assert!(text.contains(&format!("\n{row}\n")), "{row}\n{text}");
    }
    assert_eq!(text.matches("```text\n").count(), 5);
    assert!(text.contains(&format!("\n+20% and above | {} 1\n", "#".repeat(50))), "{text}");
    assert!(text.contains(&format!("\n     -2% to 0% | {} 1\n", "#".repeat(50))), "{text}");
    assert!(!text.contains("The reference file holds no"), "{text}");
    assert!(text.contains(" The disable tables are not in this report, because the reference file holds no three_state_disable table. "), "{text}");
}

#[test]
fn no_constraint_entries_is_said_plainly() {
    let classes = summarise(&read(&case("no_constraints.csv")).unwrap());
    assert_eq!(classes.iter().find(|s| s.class == Class::Constraint).unwrap().spread, None);
    let text = report::text("run", "tt_025C_1v80", &classes);
    assert_eq!(text.matches("The reference file holds no constraint entries.").count(), 2, "{text}");
    assert!(!text.contains("| constraint |"), "{text}");
    assert_eq!(text.matches("```text\n").count(), 4);
    assert!(text.ends_with("### Constraint\n\nThe reference file holds no constraint entries.\n"), "{text}");
    let svg = report::svg("run", "tt_025C_1v80", &classes);
    assert!(svg.contains("The reference file holds no constraint entries."));
    assert_eq!(svg.matches("class=\"median\"").count(), 4);
}

#[test]
fn svg_has_a_panel_and_a_median_a_class() {
    let classes = summarise(&read(&case("small.csv")).unwrap());
    let svg = report::svg("run & check", "tt_025C_1v80", &classes);
    assert!(svg.starts_with("<svg ") && svg.ends_with("</svg>\n"));
    assert_eq!(svg.matches("<g class=\"panel\">").count(), 5);
    assert_eq!(svg.matches("</g>").count(), 5);
    assert_eq!(svg.matches("class=\"median\"").count(), 5);
    assert_eq!(svg.matches(">error (%)</text>").count(), 5);
    assert!(svg.contains(">median +6.00%</text>") && svg.contains(">median -0.75%</text>"));
    assert!(svg.contains("run &amp; check") && !svg.contains("run & check"));
}

#[test]
fn excerpt_of_signoffs_file_reads_with_its_line_ends() {
    let rows = read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/report/reference.tt_025C_1v80.csv")).unwrap();
    assert_eq!(rows.len(), 11);
    assert!(rows.iter().all(|row| !row.index.ends_with('\r') && !row.kit_ps.is_nan()));
    let classes = summarise(&rows);
    let counts: Vec<usize> = classes.iter().map(|s| s.spread.as_ref().map_or(0, |spread| spread.count)).collect();
    assert_eq!(counts, [3, 3, 1, 1, 3]);
    let constraint = spread(&classes, Class::Constraint);
    assert_eq!((constraint.worst.timing_type.as_str(), constraint.worst.index.as_str()), ("setup_rising", "1 0"));
    assert!((constraint.worst.error() - 247.98).abs() < 0.01, "{}", constraint.worst.error());
    assert!((constraint.median - -7.147).abs() < 0.001, "{}", constraint.median);
    assert_eq!(spread(&classes, Class::Combinational).worst.index, "0 0");
}

#[test]
fn missing_file_fails() {
    let e = failure("no_such.csv");
    assert!(e.contains("no_such.csv is missing"), "{e}");
}

#[test]
fn missing_column_fails() {
    let e = failure("missing_column.csv");
    assert!(e.contains("missing_column.csv line 1: no column kit_ps"), "{e}");
}

#[test]
fn non_number_fails_with_its_line() {
    let e = failure("not_a_number.csv");
    assert!(e.contains("not_a_number.csv line 3") && e.contains("own_ps \"12.x\" is not a number"), "{e}");
}

#[test]
fn nan_and_infinity_fail() {
    let e = failure("nan.csv");
    assert!(e.contains("nan.csv line 2") && e.contains("kit_ps is NaN, not a finite number"), "{e}");
    let e = failure("infinite.csv");
    assert!(e.contains("infinite.csv line 2") && e.contains("own_ps is inf, not a finite number"), "{e}");
}

#[test]
fn cut_lines_fail() {
    let e = failure("cut.csv");
    assert!(e.contains("cut.csv line 3: no line end, so the file is cut"), "{e}");
    let e = failure("short_line.csv");
    assert!(e.contains("short_line.csv line 2: 6 fields where the header has 7"), "{e}");
}

#[test]
fn zero_kit_value_fails() {
    let e = failure("zero_kit.csv");
    assert!(e.contains("zero_kit.csv line 2") && e.contains("kit_ps is 0"), "{e}");
}

#[test]
fn delay_of_a_clear_arc_fails() {
    let e = failure("clear_delay.csv");
    assert!(e.contains("clear_delay.csv line 2") && e.contains("a clear delay is in none of the report's classes"), "{e}");
}

#[test]
fn disable_table_fails() {
    let e = failure("disable_slew.csv");
    assert!(e.contains("disable_slew.csv line 3") && e.contains("a three_state_disable table is in none of the report's classes"), "{e}");
}

#[test]
fn header_without_entries_fails() {
    let e = failure("header_only.csv");
    assert!(e.contains("header_only.csv holds a header and no entries"), "{e}");
}

#[test]
fn reference_file_of_a_corner() {
    let path = report::reference_csv(Path::new("build"), "tt_025C_1v80");
    assert_eq!(path, Path::new("build/signoff/ci/models/reference.tt_025C_1v80.csv"));
}
