use std::path::Path;
use std::process::Command;

fn map(lib: &str, design: &str, top: &str) -> (bool, String) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let out = Command::new("yosys")
        .args(["-c", "tcl/map.tcl"])
        .current_dir(root)
        .env("LIB", lib)
        .env("DESIGN", design)
        .env("TOP", top)
        .env("TMPDIR", "/tmp")
        .output()
        .expect("yosys is not on PATH");
    let text = String::from_utf8_lossy(&out.stdout).into_owned() + &String::from_utf8_lossy(&out.stderr);
    (out.status.success(), text)
}

const SAMPLE: &str = "liberty/sky130_fd_sc_hd__tt_025C_1v80.lib";

#[test]
fn adder_maps_onto_our_cells_only() {
    let (ok, log) = map(SAMPLE, "tests/cases/adder4.v", "adder4");
    assert!(ok, "{log}");
    assert!(log.contains("sky130_fd_sc_hd__nand2_1"), "{log}");
    assert!(!log.contains("ERROR"), "{log}");
}

#[test]
fn accumulator_maps_its_register_onto_our_flop() {
    let (ok, log) = map(SAMPLE, "tests/cases/accumulator4.v", "accumulator4");
    assert!(ok, "{log}");
    assert!(log.contains("sky130_fd_sc_hd__dfxtp_4"), "{log}");
    assert!(!log.contains("ERROR"), "{log}");
}

#[test]
fn register_with_a_reset_that_no_cell_has_fails() {
    let (ok, log) = map(SAMPLE, "tests/cases/register_reset1.v", "register_reset1");
    assert!(!ok, "{log}");
    assert!(log.contains("ERROR: FF register_reset1."), "{log}");
    assert!(log.contains("(type $_DFF_PN0_) cannot be legalized: dffs with async set or reset are not supported"), "{log}");
}

#[test]
fn missing_library_fails() {
    let (ok, log) = map("liberty/nokit.lib", "tests/cases/adder4.v", "adder4");
    assert!(!ok, "{log}");
    assert!(log.contains("ERROR: File `liberty/nokit.lib' not found"), "{log}");
}
