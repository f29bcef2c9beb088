mod common;

use jointdelaywatch::kit::{self, Header, Kit};
use std::path::{Path, PathBuf};

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases")
}

#[test]
fn tt_section_matches_its_text() {
    let kit = Kit::open("sky130hd").unwrap();
    let lib = kit.models();
    let text = std::fs::read_to_string(&lib).unwrap();
    let body: Vec<&str> = text
        .lines()
        .skip_while(|l| l.trim() != ".lib tt")
        .skip(1)
        .take_while(|l| l.trim() != ".endl tt")
        .map(|l| l.trim())
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
        .collect();
    let expanded = kit::expand_section(&lib, "tt").unwrap();
    assert_eq!(body.len(), expanded.len());
    let dir = lib.parent().unwrap();
    for (line, out) in body.iter().zip(&expanded) {
        if let Some(file) = line.strip_prefix(".include ") {
            let whole = dir.join(file.trim().trim_matches('"'));
            assert_eq!(out, &format!(".include \"{}\"", whole.display()));
            assert!(whole.is_file(), "{} is missing", whole.display());
        } else {
            assert_eq!(out, line);
        }
    }
    assert!(expanded.iter().any(|l| l.contains("parameters_fet_tt.spice")));
    assert!(expanded.iter().any(|l| l == ".param MC_MM_SWITCH=0"));
}

#[test]
fn mismatch_section_switches_mismatch_on() {
    let kit = Kit::open("sky130hd").unwrap();
    let expanded = kit::expand_section(&kit.models(), "tt_mm").unwrap();
    assert!(expanded.iter().any(|l| l == ".param MC_MM_SWITCH=1"));
}

#[test]
fn nested_library_is_expanded_and_followed() {
    let top = cases().join("nested/top.lib.spice");
    let expanded = kit::expand_section(&top, "tt").unwrap();
    let dir = top.parent().unwrap();
    assert_eq!(
        expanded,
        vec![
            ".param corner_factor=1".to_string(),
            format!(".include \"{}\"", dir.join("first.spice").display()),
            format!(".include \"{}\"", dir.join("sub/second.spice").display()),
        ]
    );
    let files = kit::model_files(&expanded).unwrap();
    let names: Vec<String> = files.iter().map(|f| f.file_name().unwrap().to_string_lossy().into_owned()).collect();
    assert_eq!(names, vec!["first.spice", "third.spice", "second.spice"]);
}

#[test]
fn unknown_section_fails() {
    let top = cases().join("nested/top.lib.spice");
    let e = kit::expand_section(&top, "fs").unwrap_err().to_string();
    assert!(e.contains("no section fs"), "{e}");
}

#[test]
fn nokit_is_refused() {
    let e = Kit::open("nokit").unwrap_err().to_string();
    assert!(e.contains("kit nokit is not on this machine"), "{e}");
}

#[test]
fn kit_header_is_read() {
    let kit = Kit::open("sky130hd").unwrap();
    let h = Header::read(&kit.header()).unwrap();
    assert_eq!(h.get("time_unit"), Some("1ns"));
    assert_eq!(h.capacitive_load_unit.1, "pf");
    assert_eq!(h.thresholds.slew_lower_rise, 0.2);
    assert_eq!(h.thresholds.slew_upper_fall, 0.8);
    assert_eq!(h.thresholds.input_rise, 0.5);
    assert_eq!(h.operating_conditions.0, "tt_025C_1v80");
    // the kit's driver is a straight ramp whose full swing lasts slew / 0.6
    let t = h.waveform.times_at(0.5);
    assert!((t[2] - 0.5 / 0.6).abs() < 1e-6, "{t:?}");
    let (slews, loads) = h.arc_grid("sky130_fd_sc_hd__clkinv_8", "A", "Y").unwrap();
    assert_eq!(slews.len(), 7);
    assert_eq!(*loads.last().unwrap(), 1.38154);
}

#[test]
fn missing_header_fails() {
    let e = Header::read(&cases().join("no_such_header.lib")).unwrap_err().to_string();
    assert!(e.contains("cannot read Liberty file"), "{e}");
}

#[test]
fn garbled_header_fails() {
    let e = Header::read(&cases().join("header_garbled.lib")).unwrap_err().to_string();
    assert!(e.contains("cannot parse Liberty file"), "{e}");
}

#[test]
fn header_without_thresholds_fails() {
    let e = format!("{:#}", Header::read(&cases().join("header_no_thresholds.lib")).unwrap_err());
    assert!(e.contains("header_no_thresholds.lib has no input_threshold_pct_fall"), "{e}");
    let e = format!("{:#}", Header::read(&cases().join("header_no_slew_derate.lib")).unwrap_err());
    assert!(e.contains("header_no_slew_derate.lib has no slew_derate_from_library"), "{e}");
}

#[test]
fn header_without_any_one_threshold_fails() {
    let path = cases().join("header_30_70.lib");
    assert!(Header::read(&path).is_ok());
    for key in kit::THRESHOLD_KEYS {
        let mut library = kit::parse_liberty(&path).unwrap();
        assert!(library.attributes.shift_remove(*key).is_some(), "header_30_70.lib has no {key}");
        let e = format!("{:#}", Header::from_group(&path, library).unwrap_err());
        assert!(e.contains(&format!("has no {key}")), "{key}: {e}");
    }
}

#[test]
fn header_with_a_threshold_that_is_no_number_fails() {
    let e = format!("{:#}", Header::read(&cases().join("header_garbled_threshold.lib")).unwrap_err());
    assert!(e.contains("output_threshold_pct_rise is not a number"), "{e}");
}

#[test]
fn lef_area_of_clkinv_8() {
    let kit = Kit::open("sky130hd").unwrap();
    let area = kit::lef_area(&kit.lef(), "sky130_fd_sc_hd__clkinv_8").unwrap();
    assert!((area - 16.2656).abs() < 1e-3, "{area}");
}

#[test]
fn garbled_cell_description_fails() {
    use jointdelaywatch::kit::cells::CellDef;
    let dir = cases().join("cells");
    let e = format!("{:#}", CellDef::load(&dir, "garbled").unwrap_err());
    assert!(e.contains("is garbled"), "{e}");
    let e = format!("{:#}", CellDef::load(&dir, "stranger").unwrap_err());
    assert!(e.contains("reads C, which is not an input"), "{e}");
    let e = format!("{:#}", CellDef::load(&dir, "missing").unwrap_err());
    assert!(e.contains("cannot read"), "{e}");
}

/// A private kit copy whose corner file is a link into another folder:
/// ngspice resolves the corner's nested include from the link's own folder,
/// and the hashed files must be the ones it reads.
#[test]
fn linked_corner_file_is_followed_as_ngspice_reads_it() {
    let dir = common::scratch("linked");
    std::fs::create_dir_all(dir.join("real")).unwrap();
    std::fs::create_dir_all(dir.join("kit")).unwrap();
    std::fs::write(dir.join("real/corner.spice"), ".include \"nested.spice\"\n").unwrap();
    std::fs::write(dir.join("real/nested.spice"), ".param pv=1\n").unwrap();
    std::fs::write(dir.join("kit/nested.spice"), ".param pv=2\n").unwrap();
    std::os::unix::fs::symlink("../real/corner.spice", dir.join("kit/corner.spice")).unwrap();
    let cards = vec![format!(".include \"{}\"", dir.join("kit/corner.spice").display())];

    // what ngspice reads: the resistor is pv kilohms
    let deck = dir.join("deck.sp");
    std::fs::write(
        &deck,
        format!(
            "* linked corner\n{}\nR1 a 0 'pv*1k'\nV1 a 0 1\n.control\nop\nlet r = -1/i(v1)\necho \"RESULT $&r\"\nquit\n.endc\n.end\n",
            cards[0]
        ),
    )
    .unwrap();
    let out = std::process::Command::new("ngspice").args(["-n", "-b"]).arg(&deck).output().unwrap();
    let log = String::from_utf8_lossy(&out.stdout);
    assert!(log.contains("RESULT 2000"), "{log}");

    let files = kit::model_files(&cards).unwrap();
    assert!(files.contains(&dir.join("kit/nested.spice")), "{files:?}");
    let hashes = |files: &[PathBuf]| -> Vec<String> {
        files.iter().map(|f| jointdelaywatch::run::cache::hash_file(f).unwrap()).collect()
    };
    let before = hashes(&files);
    std::fs::write(dir.join("kit/nested.spice"), ".param pv=3\n").unwrap();
    let after = hashes(&kit::model_files(&cards).unwrap());
    assert_ne!(before, after, "a change to the nested file that ngspice reads left every hash alone");
}

/// The fixture header with one attribute given another value.
fn header_with(key: &str, value: &str) -> anyhow::Result<Header> {
    let path = cases().join("header_30_70.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    let line = text.lines().find(|l| l.trim_start().starts_with(&format!("{key} :"))).unwrap();
    let changed = text.replace(line, &format!("    {key} : {value};"));
    let out = std::env::temp_dir().join(format!("jdw-test-{}-{key}-{value}.lib", std::process::id()));
    std::fs::write(&out, changed).unwrap();
    let header = Header::read(&out);
    let _ = std::fs::remove_file(&out);
    header
}

#[test]
fn thresholds_just_past_their_range_fail() {
    assert!(header_with("input_threshold_pct_rise", "0.01").is_ok());
    assert!(header_with("input_threshold_pct_rise", "99.99").is_ok());
    for (key, value) in [("input_threshold_pct_rise", "0"), ("output_threshold_pct_fall", "100"), ("slew_upper_threshold_pct_fall", "100.01")] {
        let e = format!("{:#}", header_with(key, value).unwrap_err());
        assert!(e.contains(&format!("{key} is")) && e.contains("not between 0 and 100"), "{key}: {e}");
    }
}

#[test]
fn slew_lower_threshold_at_or_above_the_upper_fails() {
    assert!(header_with("slew_lower_threshold_pct_rise", "89.99").is_ok());
    for value in ["90", "90.01"] {
        let e = format!("{:#}", header_with("slew_lower_threshold_pct_rise", value).unwrap_err());
        assert!(e.contains("slew_lower_threshold_pct_rise is not below slew_upper_threshold_pct_rise"), "{e}");
    }
    let e = format!("{:#}", header_with("slew_upper_threshold_pct_fall", "10").unwrap_err());
    assert!(e.contains("slew_lower_threshold_pct_fall is not below slew_upper_threshold_pct_fall"), "{e}");
}

#[test]
fn derate_that_is_not_positive_fails() {
    assert!(header_with("slew_derate_from_library", "0.001").is_ok());
    for value in ["0", "-0.6"] {
        let e = format!("{:#}", header_with("slew_derate_from_library", value).unwrap_err());
        assert!(e.contains("slew_derate_from_library is") && e.contains("not a positive value"), "{e}");
        assert!(e.contains("jdw-test-"), "the file is not named: {e}");
    }
}

#[test]
fn driver_waveform_that_does_not_increase_fails() {
    let path = cases().join("header_30_70.lib");
    let text = std::fs::read_to_string(&path).unwrap();
    let out = std::env::temp_dir().join(format!("jdw-test-{}-waveform.lib", std::process::id()));
    let index = text.lines().find(|l| l.contains("index_1(") && text.find(l) > text.find("normalized_driver_waveform")).unwrap();
    let numbers: Vec<&str> = index.split('"').nth(1).unwrap().split(',').map(|x| x.trim()).collect();
    let mut repeated = numbers.clone();
    repeated[1] = numbers[0];
    std::fs::write(&out, text.replace(index, &index.replace(&numbers.join(", "), &repeated.join(", ")))).unwrap();
    let e = format!("{:#}", Header::read(&out).unwrap_err());
    let _ = std::fs::remove_file(&out);
    assert!(e.contains("normalized_driver_waveform must increase strictly"), "{e}");
}
