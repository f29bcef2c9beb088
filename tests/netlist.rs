mod common;
mod project;

use common::{Scratch, scratch};
use project::{copy, digest, extracted_project, run, stderr};
use std::path::{Path, PathBuf};
use std::process::Output;
use std::sync::OnceLock;

const CELL: &str = "sky130_fd_sc_hd__nand2_1";
const CORNER: &str = "tt_025C_1v80";
const NETLIST: &str = "build/extracted/sky130_fd_sc_hd__nand2_1.spice";

/// A scratch project with the repository's templates, scripts and cell
/// descriptions, nand2_1 extracted in the settings' mode, c.
fn prepared() -> &'static PathBuf {
    static PREPARED: OnceLock<PathBuf> = OnceLock::new();
    PREPARED.get_or_init(|| {
        extracted_project("netlist-prepared", CELL)
    })
}

/// A copy of the prepared project.
fn project(name: &str) -> Scratch {
    let root = scratch(name);
    copy(&prepared().join("."), &root);
    root
}

/// The line number and text of the netlist's first transistor whose model
/// holds `model`.
fn first_device(text: &str, model: &str) -> (usize, String) {
    let (k, line) = text.lines().enumerate().find(|(_, l)| l.starts_with('X') && l.contains(model)).unwrap();
    (k + 1, line.to_string())
}

/// A copy of the prepared project whose first NMOS line is cut by `cut`,
/// and the liberty run on it. Returns the project, the line's number and
/// the run.
fn cut_and_run(name: &str, cut: &dyn Fn(&str) -> String) -> (Scratch, usize, Output) {
    let root = project(name);
    let netlist = root.join(NETLIST);
    let text = std::fs::read_to_string(&netlist).unwrap();
    let (number, line) = first_device(&text, "nfet");
    std::fs::write(&netlist, text.replacen(&line, &cut(&line), 1)).unwrap();
    let out = run(&root, &["liberty", CORNER, "--jobs", "2"]);
    (root, number, out)
}

// An NMOS line cut after its `pd=` word loses its w and l, and ngspice
// takes the model's defaults without a word. Cut inside that word, it
// leaves `pd=` without a value. Either run fails naming the file and line,
// before any worker starts.
#[test]
fn device_line_cut_after_pd_is_refused_before_simulating() {
    let after_word = |line: &str| {
        let start = line.find(" pd=").unwrap() + 1;
        let end = line[start..].find(' ').map_or(line.len(), |k| start + k);
        line[..end].to_string()
    };
    let after_name = |line: &str| line[..line.find(" pd=").unwrap() + 4].to_string();
    let cases: [(&str, &dyn Fn(&str) -> String, &str); 2] =
        [("cut-device", &after_word, "transistor X1 has no w="), ("cut-parameter", &after_name, "device X1 pd= has no number")];
    for (name, cut, says) in cases {
        let (root, number, out) = cut_and_run(name, cut);
        let log = stderr(&out);
        assert!(!out.status.success(), "a netlist without w and l was characterised:\n{log}");
        let netlist = std::fs::canonicalize(root.join(NETLIST)).unwrap();
        assert!(log.contains(&format!("netlist {}: line {number}: {says}", netlist.display())), "{log}");
        assert!(!root.join("build/runs").exists() && !root.join("build/cache").exists(), "simulation started:\n{log}");
    }
}

// A well-formed netlist edited after extraction is characterised, and named
// in the run's output and summary with both digests. The edit moves every
// cache key of the cell, so the whole cell is simulated.
#[test]
fn edited_netlist_is_named_not_refused() {
    let root = project("edited");
    let netlist = root.join(NETLIST);
    let extracted = digest(&netlist);
    let text = std::fs::read_to_string(&netlist).unwrap();
    let (_, line) = first_device(&text, "pfet");
    assert!(line.contains(" w=1 "), "{line}");
    std::fs::write(&netlist, text.replacen(&line, &line.replace(" w=1 ", " w=1.1 "), 1)).unwrap();
    let edited = digest(&netlist);

    let started = std::time::Instant::now();
    let out = run(&root, &["liberty", CORNER, "--jobs", "2"]);
    eprintln!("liberty of the edited nand2_1 on 2 workers: {:.1} s", started.elapsed().as_secs_f64());
    let log = stderr(&out);
    assert!(out.status.success(), "{log}");
    let named = format!(
        "netlist {} departs from its extraction manifest: edited after extraction (manifest {}, present {})",
        std::fs::canonicalize(&netlist).unwrap().display(),
        &extracted[..12],
        &edited[..12]
    );
    assert_eq!(log.lines().filter(|l| *l == named).count(), 1, "{named}\n{log}");
    let summary = std::fs::read_to_string(root.join("build/runs/summary.txt")).unwrap();
    assert!(summary.contains(&format!("netlists that depart from their extraction manifest 1\n  {named}\n")), "{summary}");
}

// c to rc writes the same file name and extracts again, saying so; a rerun
// in either mode with nothing changed leaves Magic alone
#[test]
fn change_of_mode_extracts_again_and_a_rerun_skips_magic() {
    let root = project("mode");
    let skipped = format!("{CELL} (c): every manifest entry holds, Magic skipped");
    let out = run(&root, &["extract", CELL]);
    assert!(out.status.success() && stderr(&out).contains(&skipped), "{}", stderr(&out));

    let out = run(&root, &["extract", "--mode", "rc", CELL]);
    let log = stderr(&out);
    assert!(out.status.success(), "{log}");
    assert!(log.contains(&format!("extracted {CELL} (rc) in ")) && log.contains("because mode c -> rc;"), "{log}");
    let text = std::fs::read_to_string(root.join(NETLIST)).unwrap();
    assert!(text.lines().next().unwrap().ends_with(", mode rc"), "{text}");

    let out = run(&root, &["extract", "--mode", "rc", CELL]);
    let log = stderr(&out);
    assert!(out.status.success() && log.contains(&format!("{CELL} (rc): every manifest entry holds, Magic skipped")), "{log}");
    assert!(!log.contains("extracted"), "{log}");
}

// A matching netlist says nothing; a damaged manifest is named as the cause
// of a departure, and the netlist is still read
#[test]
fn damaged_manifest_is_named_when_a_run_reads_it() {
    let root = project("manifest");
    let build = root.join("build");
    let net = jointdelaywatch::characterise::flow::cell_net(&root, &build, CELL).unwrap();
    assert!(net.departures.is_empty(), "{:?}", net.departures);

    let manifest = build.join("extracted/manifest.txt");
    let text = std::fs::read_to_string(&manifest).unwrap();
    std::fs::write(&manifest, text.replacen("mode c", "mode rc", 1)).unwrap();
    let net = jointdelaywatch::characterise::flow::cell_net(&root, &build, CELL).unwrap();
    assert_eq!(net.departures.len(), 1, "{:?}", net.departures);
    let line = net.departures[0].line();
    assert!(line.contains("manifest.txt is damaged: its text does not match its digest"), "{line}");
    assert_eq!(net.departures[0].present, net.netlist_hash);
    assert!(net.departures[0].manifest.is_none());
}

// The same naming without a simulation: the departure that cell_net records
// is what the summary lists
#[test]
fn edited_netlist_reaches_the_summary_without_simulating() {
    let root = project("edited-summary");
    let netlist = root.join(NETLIST);
    let text = std::fs::read_to_string(&netlist).unwrap();
    let (_, line) = first_device(&text, "nfet");
    std::fs::write(&netlist, text.replacen(&line, &line.replace(" l=0.15", " l=0.3"), 1)).unwrap();

    let net = jointdelaywatch::characterise::flow::cell_net(&root, &root.join("build"), CELL).unwrap();
    assert_eq!(net.departures.len(), 1, "{:?}", net.departures);
    let kit = jointdelaywatch::kit::Kit::open(&common::settings().kit).unwrap();
    let run = jointdelaywatch::characterise::flow::Characterised {
        header: jointdelaywatch::kit::Header::read(&kit.header()).unwrap(),
        cells: Vec::new(),
        simulated: 0,
        added: 0,
        misses: Vec::new(),
        capacitance_points: Vec::new(),
        departures: net.departures.clone(),
        energy_tail: None,
        inputs: jointdelaywatch::characterise::flow::RunInputs {
            models: Default::default(),
            model_files: Vec::new(),
            header: Default::default(),
            templates: Vec::new(),
            netlists: Vec::new(),
            simulator: jointdelaywatch::run::spice::Simulator { path: Default::default(), digest: String::new(), version: String::new() },
        },
    };
    let summary = jointdelaywatch::characterise::flow::summary(&run, Path::new("x.lib"), 0.0, 1);
    let wanted = format!("netlists that depart from their extraction manifest 1\n  {}\n", net.departures[0].line());
    assert!(summary.contains(&wanted), "{summary}");
    assert!(wanted.contains("edited after extraction"), "{wanted}");

    let clean = jointdelaywatch::characterise::flow::Characterised { departures: Vec::new(), ..run };
    assert!(!jointdelaywatch::characterise::flow::summary(&clean, Path::new("x.lib"), 0.0, 1).contains("depart"));
}
