// Reads build/bench, which `make bench` prepares, so make runs it by name
mod common;
mod project;

use common::{root, scratch};
use jointdelaywatch::bench::baseline::Baseline;
use jointdelaywatch::run::cache::{sign, signed_body};
use project::{copy, stderr};
use std::path::Path;
use std::process::Output;

const CORNER: &str = "tt_025C_1v80";

/// A scratch project with the bench sample's settings and baselines and a
/// copy of build/bench, whose netlists and cache the rerun reads
fn prepared(name: &str) -> common::Scratch {
    let built = root().join("build/bench");
    assert!(built.join("extracted/manifest.txt").is_file(), "no {}: run `make bench` first", built.display());
    let project = scratch(name);
    for folder in ["templates", "tcl", "cells"] {
        copy(&root().join(folder), &project.join(folder));
    }
    copy(&root().join("tests/cases/bench/settings.toml"), &project.join("settings.toml"));
    copy(&root().join("tests/cases/bench/baselines"), &project.join("baselines"));
    std::fs::create_dir_all(project.join("build")).unwrap();
    for folder in ["extracted", "cache"] {
        copy(&built.join(folder), &project.join("build").join(folder));
    }
    project
}

fn bench(project: &Path, args: &[&str]) -> Output {
    let mut all = vec!["--settings", "settings.toml", "--build", "build"];
    all.extend_from_slice(args);
    project::run(project, &all)
}

/// The project's tt baseline narrowed to nand2_1, so that a rerun
/// simulates one cell
fn only_nand2(project: &Path) {
    let path = project.join("baselines/tt_025C_1v80.tsv");
    let mut baseline = Baseline::read(&path).unwrap();
    baseline.tables.retain(|t| t.cell == "sky130_fd_sc_hd__nand2_1");
    baseline.inputs.iter_mut().find(|(name, _)| name == "cells").unwrap().1 = "sky130_fd_sc_hd__nand2_1".into();
    std::fs::write(&path, baseline.render("test copy narrowed to nand2_1")).unwrap();
}

fn stdout(out: &Output) -> String {
    String::from_utf8_lossy(&out.stdout).into_owned()
}

/// Rows of the table of moved values: cell, table, slew, load and cause
fn rows(report: &str) -> Vec<Vec<String>> {
    report
        .lines()
        .filter(|l| l.starts_with("| sky130"))
        .map(|l| l.split('|').map(|f| f.trim().to_string()).filter(|f| !f.is_empty()).collect::<Vec<_>>())
        .map(|f| vec![f[0].clone(), f[2].clone(), f[4].clone(), f[5].clone(), f[9].clone()])
        .collect()
}

#[test]
fn unchanged_rerun_prints_nothing_and_simulates_nothing() {
    let project = prepared("bench-silent");
    let out = bench(&project, &["diff", CORNER]);
    assert_eq!(out.status.code(), Some(0), "{}{}", stdout(&out), stderr(&out));
    assert_eq!(stdout(&out), "");
    let log = stderr(&out);
    let batches: Vec<&str> = log.lines().filter(|l| l.contains("points simulated")).collect();
    assert!(batches.len() >= 4, "{log}");
    for line in batches {
        assert!(line.contains(" 0 points simulated"), "{line}");
    }
}

#[test]
fn reltol_plant_names_reltol_with_its_largest_move() {
    let project = prepared("bench-reltol");
    let out = bench(&project, &["diff", CORNER, "--option", "reltol=1e-2"]);
    let report = stdout(&out);
    assert!(
        report.starts_with("changed input: option reltol 1e-4 -> 1e-2: largest move of a delay or slew "),
        "{report}{}",
        stderr(&out)
    );
    assert!(report.contains("; largest move of an energy "), "{report}");
    assert_eq!(report.lines().filter(|l| l.starts_with("changed input:")).count(), 1, "{report}");

    // Of 1864 values six energies of clkinv_8 pass their tolerance, five of
    // them falling into 1.38 pF, and no delay or slew does (the largest,
    // clkinv_8 cell_fall at 1.5 ns and 0.5 fF, moves 0.47 ps against 0.5 ps)
    let past = rows(&report);
    let row = |kind: &str, slew: &str, load: &str| -> Vec<String> {
        ["sky130_fd_sc_hd__clkinv_8", kind, slew, load, "option reltol 1e-4 -> 1e-2"].iter().map(|f| f.to_string()).collect()
    };
    let wanted = vec![
        row("rise_power", "0.282311 ns", "1.38154 pF"),
        row("fall_power", "0.01 ns", "0.0005 pF"),
        row("fall_power", "0.01 ns", "1.38154 pF"),
        row("fall_power", "0.0531329 ns", "1.38154 pF"),
        row("fall_power", "0.282311 ns", "1.38154 pF"),
        row("fall_power", "1.5 ns", "1.38154 pF"),
    ];
    assert_eq!(past, wanted, "{report}");
    assert_eq!(out.status.code(), Some(1));
}

#[test]
fn ss_for_tt_names_the_section() {
    let project = prepared("bench-ss");
    let out = bench(&project, &["diff", CORNER, "--process", "ss"]);
    let report = stdout(&out);
    assert_eq!(out.status.code(), Some(1), "{report}{}", stderr(&out));
    let changed: Vec<&str> = report.lines().filter(|l| l.starts_with("changed input:")).collect();
    assert_eq!(changed.len(), 1, "{report}");
    assert!(changed[0].starts_with("changed input: section tt -> ss (with "), "{report}");
    let past = rows(&report);
    assert!(past.len() > 100, "{report}");
    assert!(past.iter().all(|r| r[4] == "section tt -> ss"), "{report}");
    for cell in ["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__nand2_1"] {
        assert!(past.iter().any(|r| r[0] == cell), "{cell}");
    }
}

#[test]
fn model_file_changed_in_a_copy_of_the_model_folder() {
    let project = prepared("bench-models");
    let kit = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    // the library's folder copied, the device cards that it reaches by
    // relative paths linked
    let models = project.join("models/sky130A");
    std::fs::create_dir_all(models.join("libs.tech")).unwrap();
    copy(&Path::new(&kit).join("sky130A/libs.tech/combined"), &models.join("libs.tech/combined"));
    std::os::unix::fs::symlink(Path::new(&kit).join("sky130A/libs.ref"), models.join("libs.ref")).unwrap();

    // sw_vth0 of nfet_01v8 from 0 to 0.03, a higher threshold for every NMOS
    let file = models.join("libs.tech/combined/continuous/parameters_fet_tt.spice");
    let text = std::fs::read_to_string(&file).unwrap();
    let line = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}\n";
    assert_eq!(text.matches(line).count(), 1);
    std::fs::write(&file, text.replace(line, ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.03+corner_factor*0.0}\n")).unwrap();

    let library = models.join("libs.tech/combined/sky130.lib.spice");
    only_nand2(&project);
    let out = bench(&project, &["diff", CORNER, "--models", library.to_str().unwrap()]);
    let report = stdout(&out);
    assert_eq!(out.status.code(), Some(1), "{report}{}", stderr(&out));
    let cause = "model continuous/parameters_fet_tt.spice (content changed)";
    assert!(report.contains(&format!("changed input: {cause}: largest move of a delay or slew +")), "{report}");
    assert!(report.contains("never a cause by itself"), "{report}");
    let past = rows(&report);
    assert!(!past.is_empty());
    assert!(past.iter().all(|r| r[4] == cause), "{report}");
    // slower NMOS: falling outputs move
    assert!(past.iter().any(|r| r[1] == "cell_fall"), "{report}");
}

/// The committed sample baseline with one more slew point on clkinv_8 A
/// to Y: a row between the first two, on every delay and slew table
fn with_extra_point(text: &str) -> String {
    let mut baseline = Baseline::parse(text.as_bytes()).unwrap();
    let mut edited = 0;
    for t in baseline.tables.iter_mut().filter(|t| t.cell.ends_with("clkinv_8") && t.timing_type == "combinational") {
        let columns = t.index_2.len();
        let middle = 0.5 * (t.index_1[0] + t.index_1[1]);
        let row: Vec<f64> = (0..columns).map(|j| 0.5 * (t.values[j] + t.values[columns + j])).collect();
        t.index_1.insert(1, middle);
        t.values.splice(columns..columns, row);
        edited += 1;
    }
    assert_eq!(edited, 4);
    baseline.render("test copy with one more slew point")
}

#[test]
fn extra_index_point_in_either_baseline_is_an_index_change() {
    let project = prepared("bench-index");
    let committed = std::fs::read_to_string(project.join("baselines/tt_025C_1v80.tsv")).unwrap();
    std::fs::write(project.join("extra.tsv"), with_extra_point(&committed)).unwrap();
    let slews = Baseline::parse(committed.as_bytes()).unwrap().tables.iter().find(|t| t.cell.ends_with("clkinv_8") && t.kind == "cell_rise").unwrap().index_1.len();
    let (fewer, more) = (format!("index_1 has {slews} points against the baseline's {}", slews + 1), format!("index_1 has {} points against the baseline's {slews}", slews + 1));
    for (old, new, counts) in [("extra.tsv", "baselines/tt_025C_1v80.tsv", fewer), ("baselines/tt_025C_1v80.tsv", "extra.tsv", more)] {
        let out = bench(&project, &["compare", old, new]);
        let report = stdout(&out);
        assert_eq!(out.status.code(), Some(1), "{report}{}", stderr(&out));
        let lines: Vec<&str> = report.lines().collect();
        assert_eq!(lines.len(), 4, "{report}");
        for line in lines {
            assert!(line.starts_with("index changed: sky130_fd_sc_hd__clkinv_8 A to Y "), "{line}");
            assert!(line.contains(&counts) && line.contains("not compared; cause: unexplained"), "{line}");
        }
    }
}

#[test]
fn garbled_truncated_or_missing_baseline_fails_with_exit_2() {
    let project = prepared("bench-garbled");
    let path = project.join("baselines/tt_025C_1v80.tsv");
    let committed = std::fs::read_to_string(&path).unwrap();
    let body = signed_body(committed.as_bytes()).unwrap().to_string();
    let value_line = body.lines().find(|l| l.starts_with("table\t")).unwrap();
    let garbled_line = value_line.replacen(",0.", ",0.x", 1);
    let cases = [
        (committed[..committed.len() / 3].to_string(), "cut short or changed"),
        (committed.replacen("\t0.", "\t0.1", 1), "does not match its digest"),
        (sign(body.replacen(value_line, &garbled_line, 1)), "not a finite number"),
        (String::new(), "damaged"),
    ];
    for (text, says) in cases {
        std::fs::write(&path, &text).unwrap();
        let out = bench(&project, &["diff", CORNER]);
        let log = stderr(&out);
        assert_eq!(out.status.code(), Some(2), "{says}: {log}");
        assert!(log.contains("baseline baselines/tt_025C_1v80.tsv is damaged") && log.contains(says), "{says}: {log}");
        assert_eq!(stdout(&out), "");
        assert!(!log.contains("points simulated"), "{log}");
    }
    std::fs::remove_file(&path).unwrap();
    let out = bench(&project, &["diff", CORNER]);
    assert_eq!(out.status.code(), Some(2));
    assert!(stderr(&out).contains("cannot read baseline baselines/tt_025C_1v80.tsv"), "{}", stderr(&out));
}

/// Listed miss (signoff/pending, jdw:bench:method_plant): under trap the
/// energy runs of the sample ring and never settle, so the plant cannot
/// run. The test fails once it can, to be made a real plant then.
#[test]
fn trap_plant_is_a_listed_miss() {
    let project = prepared("bench-trap");
    only_nand2(&project);
    let out = bench(&project, &["diff", CORNER, "--option", "method=trap"]);
    let log = stderr(&out);
    assert_eq!(out.status.code(), Some(2), "the trap plant now runs: make it a plant and drop its pending row\n{}{log}", stdout(&out));
    assert!(log.contains("_energy_c") && log.contains("supply current has not settled"), "{log}");
    assert!(log.contains("sky130_fd_sc_hd__nand2_1_A_Y_s0_energy_c0 point 3 "), "{log}");
    assert!(!log.contains("_Y_s0_c0 point"), "a delay point failed too: {log}");
}

#[test]
fn baseline_made_again_equals_the_committed_one() {
    let project = prepared("bench-baseline");
    let out = bench(&project, &["baseline", CORNER, "--baselines", "again"]);
    let log = stderr(&out);
    assert!(out.status.success(), "{log}");
    assert!(log.contains("the rerun repeats every value of the library's 18 tables"), "{log}");
    let again = std::fs::read_to_string(project.join("again/tt_025C_1v80.tsv")).unwrap();
    let committed = std::fs::read_to_string(project.join("baselines/tt_025C_1v80.tsv")).unwrap();
    assert!(again == committed, "the baseline made again differs from the committed one");
}
