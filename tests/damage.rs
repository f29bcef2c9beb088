mod common;
mod project;

use common::{Scratch, scratch};
use project::{command, copy, digest, extracted_project, run, settings_of, stderr};
use std::path::{Path, PathBuf};
use std::process::{Child, Stdio};
use std::sync::OnceLock;

const CELL: &str = "sky130_fd_sc_hd__nand2_1";
const CORNER: &str = "tt_025C_1v80";
const LIB: &str = "build/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";

fn jobs() -> String {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1).to_string()
}

/// A scratch project with the repository's templates, scripts and cell
/// descriptions, nand2_1 extracted and characterised once.
fn prepared() -> &'static (PathBuf, String) {
    static PREPARED: OnceLock<(PathBuf, String)> = OnceLock::new();
    PREPARED.get_or_init(|| {
        let root = extracted_project("prepared", CELL);
        let out = run(&root, &["liberty", CORNER, "--jobs", &jobs()]);
        assert!(out.status.success(), "{}", stderr(&out));
        let lib = digest(&root.join(LIB));
        (root, lib)
    })
}

/// A copy of the prepared project, build folder and cache included.
fn project(name: &str) -> Scratch {
    let (prepared, _) = prepared();
    let root = scratch(name);
    copy(&prepared.join("."), &root);
    root
}

fn cache_entries(root: &Path) -> Vec<PathBuf> {
    let mut entries: Vec<PathBuf> = std::fs::read_dir(root.join("build/cache"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .collect();
    entries.sort();
    entries
}

/// The entry of an arc session: the largest in the cache.
fn arc_entry(root: &Path) -> PathBuf {
    cache_entries(root)
        .into_iter()
        .max_by_key(|p| std::fs::metadata(p).unwrap().len())
        .unwrap()
}

/// An entry's path as a run in the project root names it.
fn named(entry: &Path) -> String {
    format!("build/cache/{} of session", entry.file_name().unwrap().to_string_lossy())
}

/// ngspice processes whose working folder lies under `root`.
fn ngspice_under(root: &Path) -> Vec<i32> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir("/proc").unwrap().flatten() {
        let Ok(pid) = entry.file_name().to_string_lossy().parse::<i32>() else { continue };
        let Ok(cwd) = std::fs::read_link(entry.path().join("cwd")) else { continue };
        let Ok(name) = std::fs::read_to_string(entry.path().join("comm")) else { continue };
        if name.trim() == "ngspice" && cwd.starts_with(root) {
            found.push(pid);
        }
    }
    found
}

fn end_strays(root: &Path) {
    for pid in ngspice_under(root) {
        unsafe { libc::kill(pid, libc::SIGKILL) };
    }
}

/// Waits, a bounded number of polls, until ngspice runs a deck whose
/// first line holds `title`.
fn wait_for_deck(root: &Path, child: &mut Child, title: &str) {
    let deck = root.join("build/runs/w0/deck.sp");
    for _ in 0..3000 {
        let text = std::fs::read_to_string(&deck).unwrap_or_default();
        if text.lines().next().unwrap_or_default().contains(title) && !ngspice_under(root).is_empty() {
            return;
        }
        assert!(child.try_wait().unwrap().is_none(), "the run ended before its first deck");
        std::thread::sleep(std::time::Duration::from_millis(10));
    }
    panic!("no worker started ngspice in {}", root.display());
}

/// A rerun after damage to one cache entry: the entry is named, and the
/// Liberty is byte for byte that of a clean run.
fn rerun_matches_clean(root: &Path, entry: &Path) -> String {
    let (_, clean) = prepared();
    let out = run(root, &["liberty", CORNER, "--jobs", &jobs()]);
    let log = stderr(&out);
    assert!(out.status.success(), "{log}");
    assert!(log.contains(&named(entry)), "the damaged entry is not named:\n{log}");
    assert_eq!(&digest(&root.join(LIB)), clean, "the Liberty differs from a clean run's");
    log
}

/// Points that a finished run simulated, from its last line.
fn simulated(log: &str) -> usize {
    let line = log.lines().find(|l| l.starts_with("wrote ")).unwrap_or_else(|| panic!("no last line:\n{log}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|w| *w == "points").unwrap();
    words[at - 1].parse().unwrap()
}

/// A copy of the prepared project with an empty cache, and a run started on
/// it that simulates for tens of seconds.
fn start_from_empty_cache(name: &str) -> (Scratch, Child) {
    let root = project(name);
    std::fs::remove_dir_all(root.join("build/cache")).unwrap();
    let child = command(&root, &["liberty", CORNER, "--jobs", "1"])
        .stderr(Stdio::null())
        .spawn()
        .unwrap();
    (root, child)
}

#[test]
fn cache_entry_cut_in_a_number_is_simulated_again() {
    let root = project("cut-number");
    let entry = arc_entry(&root);
    let length = std::fs::metadata(&entry).unwrap().len();
    let file = std::fs::OpenOptions::new().write(true).open(&entry).unwrap();
    file.set_len(length - 6).unwrap();

    rerun_matches_clean(&root, &entry);

    let again = run(&root, &["liberty", CORNER, "--jobs", &jobs()]);
    assert!(again.status.success(), "{}", stderr(&again));
    assert!(stderr(&again).contains("0 points simulated"), "the entry was not written again:\n{}", stderr(&again));
}

#[test]
fn cache_entry_with_a_changed_digit_is_simulated_again() {
    let root = project("changed-digit");
    let entry = arc_entry(&root);
    let text = std::fs::read_to_string(&entry).unwrap();
    // the first digit 1 to 8 of the second line is raised by one
    let start = text.find('\n').unwrap() + 1;
    let at = start + text[start..].find(|c: char| ('1'..='8').contains(&c)).unwrap();
    let mut bytes = text.into_bytes();
    bytes[at] += 1;
    std::fs::write(&entry, bytes).unwrap();

    rerun_matches_clean(&root, &entry);
}

#[test]
fn cache_row_cut_to_one_value_is_simulated_again() {
    let root = project("one-value");
    let entry = arc_entry(&root);
    let text = std::fs::read_to_string(&entry).unwrap();
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    // the first line that holds two or more numbers keeps only its first
    let row = lines
        .iter()
        .position(|l| {
            let words: Vec<&str> = l.split_whitespace().collect();
            words.len() > 1 && words.iter().all(|w| w.parse::<f64>().is_ok())
        })
        .unwrap();
    lines[row] = lines[row].split_whitespace().next().unwrap().to_string();
    std::fs::write(&entry, lines.join("\n") + "\n").unwrap();

    rerun_matches_clean(&root, &entry);
}

#[test]
fn swapped_cache_entries_are_named_and_simulated_again() {
    let root = project("swapped");
    // two arc entries of one point count, the largest there are
    let counts = |p: &PathBuf| {
        let text = std::fs::read_to_string(p).unwrap();
        text.lines().find(|l| l.starts_with("points ")).unwrap().to_string()
    };
    let mut entries = cache_entries(&root);
    entries.sort_by_key(|p| std::cmp::Reverse(std::fs::metadata(p).unwrap().len()));
    let first = entries[0].clone();
    let second = entries[1..].iter().find(|p| counts(p) == counts(&first)).unwrap().clone();
    let held = root.join("build/held");
    std::fs::rename(&first, &held).unwrap();
    std::fs::rename(&second, &first).unwrap();
    std::fs::rename(&held, &second).unwrap();

    let log = rerun_matches_clean(&root, &first);
    assert!(log.contains(&named(&second)), "the other swapped entry is not named:\n{log}");
}

/// A wrapper named ngspice that prints the real version, and multiplies
/// the first value of each result line by 7.
fn wrapped_ngspice(bin: &Path, real: &Path) {
    let script = format!(
        "#!/bin/sh\necho call >> {calls}\nif [ \"$1\" = --version ]; then exec {real} \"$@\"; fi\n{real} \"$@\" 2>&1 | awk '$1 == \"RESULT\" {{ $3 = $3 * 7 }} {{ print; fflush() }}'\n",
        calls = bin.join("calls").display(),
        real = real.display()
    );
    let path = bin.join("ngspice");
    std::fs::create_dir_all(bin).unwrap();
    std::fs::write(&path, script).unwrap();
    std::fs::set_permissions(&path, std::os::unix::fs::PermissionsExt::from_mode(0o755)).unwrap();
}

#[test]
fn results_of_another_ngspice_build_are_not_read() {
    let (_, clean) = prepared();
    let root = project("wrapped-ngspice");
    std::fs::remove_dir_all(root.join("build/cache")).unwrap();
    let bin = root.join("bin");
    wrapped_ngspice(&bin, &jointdelaywatch::run::spice::on_path("ngspice").unwrap());
    let path = std::env::join_paths(std::iter::once(bin.clone()).chain(std::env::split_paths(&std::env::var_os("PATH").unwrap()))).unwrap();

    let wrapped = command(&root, &["liberty", CORNER, "--jobs", &jobs()]).env("PATH", &path).output().unwrap();
    let calls = std::fs::read_to_string(bin.join("calls")).unwrap_or_default().lines().count();
    assert!(calls > 1, "the wrapper ran no session:\n{}", stderr(&wrapped));

    let out = run(&root, &["liberty", CORNER, "--jobs", &jobs()]);
    let log = stderr(&out);
    assert!(out.status.success(), "{log}");
    assert!(simulated(&log) > 0, "the run read what the wrapper cached:\n{log}");
    assert_eq!(&digest(&root.join(LIB)), clean, "the Liberty differs from a clean run's");
}

#[test]
fn run_without_ngspice_keeps_the_last_run_folders() {
    let root = project("no-ngspice");
    let marker = root.join("build/runs/marker");
    std::fs::write(&marker, "").unwrap();
    let empty = root.join("empty");
    std::fs::create_dir_all(&empty).unwrap();

    let out = command(&root, &["liberty", CORNER, "--jobs", &jobs()]).env("PATH", &empty).output().unwrap();
    let log = stderr(&out);
    assert!(!out.status.success(), "a run without ngspice passed:\n{log}");
    assert!(marker.is_file(), "a run that could not start cleared the run folders:\n{log}");
    assert!(log.contains("no ngspice in any folder of PATH"), "{log}");
}

#[test]
fn zero_jobs_is_refused() {
    let root = project("zero-jobs");
    for args in [vec!["liberty", CORNER, "--jobs", "0"], vec!["step-check", CORNER, "--jobs", "0", "--cells", CELL]] {
        let out = run(&root, &args);
        let log = stderr(&out);
        assert_eq!(out.status.code(), Some(2), "{args:?}:\n{log}");
        assert!(log.contains("--jobs 0"), "{args:?}:\n{log}");
    }
}

#[test]
fn wrong_function_fails_with_the_arc_named() {
    let root = project("wrong-function");
    let description = root.join(format!("cells/{CELL}.toml"));
    let text = std::fs::read_to_string(&description).unwrap();
    assert!(text.contains("\"!(A&B)\""), "{text}");
    std::fs::write(&description, text.replace("\"!(A&B)\"", "\"(A&B)\"")).unwrap();

    let out = run(&root, &["liberty", CORNER, "--jobs", &jobs()]);
    let log = stderr(&out);
    assert!(!out.status.success(), "a NAND described as an AND was characterised:\n{log}");
    assert!(log.contains(&format!("{CELL} A to Y")), "the arc is not named:\n{log}");
    assert!(log.contains("output rise expected"), "the expected edge is not named:\n{log}");
}

#[test]
fn second_run_in_one_build_folder_is_refused() {
    let (root, mut first) = start_from_empty_cache("two-runs");
    wait_for_deck(&root, &mut first, "");

    let second = run(&root, &["liberty", CORNER, "--jobs", "1"]);
    let _ = first.kill();
    let _ = first.wait();
    end_strays(&root);
    let log = stderr(&second);
    assert!(!second.status.success(), "a second run shared the build folder:\n{log}");
    assert!(log.contains("is in use by another jointdelaywatch run"), "{log}");
}

#[test]
fn interrupted_run_ends_its_ngspice_processes() {
    let (root, mut child) = start_from_empty_cache("interrupt");

    // a session of 40 arc points that has just started runs for seconds
    let deck = root.join("build/runs/w0/deck.sp");
    let mut seen = Vec::new();
    let mut fresh = None;
    for _ in 0..6000 {
        for pid in ngspice_under(&root) {
            if seen.contains(&pid) {
                continue;
            }
            seen.push(pid);
            let title = std::fs::read_to_string(&deck).unwrap_or_default();
            if title.lines().next().unwrap_or_default().contains("A to Y") {
                fresh = Some(pid);
            }
        }
        if fresh.is_some() || child.try_wait().unwrap().is_some() {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(5));
    }
    let Some(pid) = fresh else {
        let _ = child.kill();
        panic!("no arc session started in {}", root.display());
    };

    unsafe { libc::kill(child.id() as i32, libc::SIGINT) };
    child.wait().unwrap();
    let mut left = ngspice_under(&root);
    for _ in 0..10 {
        if !left.contains(&pid) {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(10));
        left = ngspice_under(&root);
    }
    end_strays(&root);
    assert!(!left.contains(&pid), "ngspice process {pid} outlived the interrupted run");
}

#[test]
fn narrowed_run_leaves_the_full_library_alone() {
    let (_, clean) = prepared();
    let root = project("narrowed");
    std::fs::write(root.join("jointdelaywatch.toml"), settings_of(&[CELL, "sky130_fd_sc_hd__buf_1"])).unwrap();

    let out = run(&root, &["liberty", CORNER, "--jobs", &jobs(), "--cells", CELL]);
    let log = stderr(&out);
    assert!(out.status.success(), "{log}");
    assert_eq!(&digest(&root.join(LIB)), clean, "a one-cell run overwrote the corner's library");
    let narrowed = root.join("build/lib/sky130_fd_sc_hd__tt_025C_1v80.only-nand2_1.lib");
    let text = std::fs::read_to_string(&narrowed).unwrap_or_else(|e| panic!("{}: {e}\n{log}", narrowed.display()));
    assert!(text.contains(&format!("cell (\"{CELL}\")")), "{text}");
}

/// With no refinement depth, the kit grid's own misses are those that the
/// depth limit leaves: each is printed and listed in the run's summary. The
/// run reads every point from the prepared cache.
#[test]
fn misses_left_by_the_depth_limit_are_printed_and_summarised() {
    let root = project("depth-zero");
    let mut value: toml::Table = toml::from_str(&settings_of(&[CELL])).unwrap();
    value["refine"].as_table_mut().unwrap().insert("depth".into(), toml::Value::Integer(0));
    std::fs::write(root.join("jointdelaywatch.toml"), toml::to_string(&value).unwrap()).unwrap();

    let out = run(&root, &["liberty", CORNER, "--jobs", &jobs()]);
    let log = stderr(&out);
    assert!(out.status.success(), "{log}");
    let printed = log.lines().filter(|l| l.starts_with("refinement miss left by the depth limit: ")).count();
    assert!(printed > 0, "no miss printed:\n{log}");

    let summary = std::fs::read_to_string(root.join("build/runs/summary.txt")).unwrap();
    assert!(summary.contains(&format!("refinement misses left by the depth limit {printed}\n")), "{summary}");
    let listed: Vec<&str> = summary.lines().filter(|l| l.starts_with("  ")).collect();
    assert_eq!(listed.len(), printed, "{summary}");
    assert!(listed.iter().all(|l| l.contains(CELL) && l.contains("ngspice")), "{summary}");
    assert!(summary.contains("index points added by refinement 0\n"), "{summary}");
    assert!(summary.contains(&format!("capacitance of {CELL} A at slew")), "{summary}");
}

/// A run that takes every point from the cache still writes its summary.
#[test]
fn run_from_the_cache_writes_its_summary() {
    let root = project("summary-from-cache");
    let out = run(&root, &["liberty", CORNER, "--jobs", &jobs()]);
    assert!(out.status.success(), "{}", stderr(&out));
    assert!(stderr(&out).contains("0 points simulated"), "{}", stderr(&out));
    let summary = std::fs::read_to_string(root.join("build/runs/summary.txt")).unwrap();
    assert!(summary.contains("refinement misses left by the depth limit 0\n"), "{summary}");
}
