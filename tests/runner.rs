mod common;

use jointdelaywatch::run::cache::hash_file;
use jointdelaywatch::run::spice::{Runner, Session};
use std::path::PathBuf;

/// A scratch folder with an empty model file and a one-worker runner.
fn scratch(name: &str) -> (common::Scratch, PathBuf, Runner) {
    let dir = common::scratch(name);
    let model = dir.join("model.spice");
    std::fs::write(&model, "* empty model file\n").unwrap();
    let runner = Runner::new(&dir.join("build"), 1).unwrap();
    (dir, model, runner)
}

/// An RC step: the 50% point of v(out) lies at R C ln 2 after the step.
fn rc_deck(model: &std::path::Path, thresholds: &[f64]) -> String {
    let mut values: Vec<String> = thresholds.iter().map(|v| v.to_string()).collect();
    values.push(values[0].clone());
    let indices: Vec<String> = (0..thresholds.len()).map(|i| i.to_string()).collect();
    format!(
        "* rc step\n.include \"{}\"\nV1 in 0 pwl(0 0 1p 0 2p 1)\nR1 in out 1k\nC1 out 0 1p\n.control\ncompose p_v values {}\nforeach i {}\n  let a_v = p_v[$i]\n  echo \"POINT $i\"\n  tran 1p 10n 0 5p\n  meas tran t_out when v(out)=$&a_v cross=1\n  echo \"RESULT $i $&t_out\"\nend\nquit\n.endc\n.end\n",
        model.display(),
        values.join(" "),
        indices.join(" ")
    )
}

fn session(model: &std::path::Path, thresholds: &[f64]) -> Session {
    Session {
        name: "rc".into(),
        deck: rc_deck(model, thresholds),
        points: thresholds.len(),
        values: 1,
        inputs: vec![hash_file(model).unwrap()],
        check: None,
    }
}

#[test]
fn cache_hit_simulates_nothing_and_a_changed_model_misses() {
    let (_dir, model, runner) = scratch("cache");

    let first = runner.run("rc", &[session(&model, &[0.5])]);
    let t = first[0][0].as_ref().unwrap()[0];
    let by_hand = 1e3 * 1e-12 * 2f64.ln() + 1.5e-12;
    assert!((t - by_hand).abs() / by_hand < 0.01, "{t} against {by_hand}");
    assert_eq!(*runner.simulated.lock().unwrap(), 1);

    let again = runner.run("rc", &[session(&model, &[0.5])]);
    assert_eq!(again[0][0].as_ref().unwrap()[0], t);
    assert_eq!(*runner.simulated.lock().unwrap(), 1, "a cache hit simulated");

    std::fs::write(&model, "* changed model file\n").unwrap();
    runner.run("rc", &[session(&model, &[0.5])]);
    assert_eq!(*runner.simulated.lock().unwrap(), 2, "a changed model file hit the cache");
}

#[test]
fn failed_measure_makes_its_point_an_error() {
    let (dir, model, runner) = scratch("failed");
    // 1.5 V is never reached by a 1 V step
    let out = runner.run("rc", &[session(&model, &[0.5, 1.5, 0.2])]);
    assert!(out[0][0].is_ok());
    let e = out[0][1].as_ref().unwrap_err();
    assert!(e.contains("failed") || e.to_lowercase().contains("error"), "{e}");
    assert!(out[0][2].is_ok());
    // a session with a failed point is not cached
    let cached = std::fs::read_dir(dir.join("build/cache")).unwrap().count();
    assert_eq!(cached, 0);
    // its deck and log are kept until the next run starts
    let kept = dir.join("build/runs/failed/rc");
    assert!(kept.join("deck.sp").is_file() && kept.join("run.log").is_file());
    drop(runner);
    // Another test's child process can hold a copy of the lock's descriptor
    // between its fork and its exec, so the lock may be busy for a moment.
    let mut next = Runner::new(&dir.join("build"), 1);
    for _ in 0..200 {
        match &next {
            Err(e) if e.to_string().contains("is in use") => {
                std::thread::sleep(std::time::Duration::from_millis(10));
                next = Runner::new(&dir.join("build"), 1);
            }
            _ => break,
        }
    }
    next.unwrap();
    assert!(!kept.exists(), "the failures of an earlier run were kept");
}

/// An RC step whose resistor has a temperature coefficient: at the default
/// 27 C its 50% point lies at R C ln 2 after the step, as in rc_deck.
fn temperature_deck(model: &std::path::Path) -> String {
    format!(
        "* rc step, temperature dependent\n.include \"{}\"\nV1 in 0 pwl(0 0 1p 0 2p 1)\nR1 in out 1k tc1=0.01\nC1 out 0 1p\n.control\necho \"POINT 0\"\ntran 1p 10n 0 5p\nmeas tran t_out when v(out)=0.5 cross=1\necho \"RESULT 0 $&t_out\"\nquit\n.endc\n.end\n",
        model.display()
    )
}

#[test]
fn init_file_in_the_run_folder_is_not_read() {
    let (dir, model, runner) = scratch("init");
    let folder = dir.join("build/runs/w0");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "option temp=150\n").unwrap();
    let mut s = session(&model, &[0.5]);
    s.deck = temperature_deck(&model);
    let out = runner.run("rc", &[s]);
    let t = out[0][0].as_ref().unwrap()[0];
    let by_hand = 1e3 * 1e-12 * 2f64.ln() + 1.5e-12;
    assert!((t - by_hand).abs() / by_hand < 0.01, "{t} against {by_hand}: an init file changed the run");
}

#[test]
fn ngspice_killed_by_a_signal_is_named() {
    let (dir, model, runner) = scratch("signal");
    // the script's parent is the shell that ngspice starts, whose parent is ngspice
    let killer = dir.join("killer.sh");
    std::fs::write(&killer, "kill -KILL $(ps -o ppid= -p $PPID)\n").unwrap();
    let mut s = session(&model, &[0.5]);
    s.deck = format!(
        "* killed\n.include \"{}\"\nV1 in 0 1\nR1 in 0 1k\n.control\necho \"POINT 0\"\nshell sh {}\necho \"RESULT 0 1\"\nquit\n.endc\n.end\n",
        model.display(),
        killer.display()
    );
    let out = runner.run("rc", &[s]);
    let e = out[0][0].as_ref().unwrap_err();
    assert!(e.contains("signal 9") && e.contains("SIGKILL"), "{e}");
}

#[test]
fn damaged_cache_entries_are_named_and_simulated_again() {
    let (dir, model, runner) = scratch("entries");
    let first = runner.run("rc", &[session(&model, &[0.5, 0.2])]);
    let t: Vec<f64> = first[0].iter().map(|p| p.as_ref().unwrap()[0]).collect();
    let entry = std::fs::read_dir(dir.join("build/cache")).unwrap().next().unwrap().unwrap().path();
    let clean = std::fs::read(&entry).unwrap();

    let damages: Vec<(&str, Vec<u8>)> = vec![
        ("empty", Vec::new()),
        ("cut by six bytes", clean[..clean.len() - 6].to_vec()),
        ("not text", vec![0xff, 0xfe, 0x00, 0x41]),
        ("a digit changed", {
            let mut d = clean.clone();
            let at = d.iter().position(|b| (b'1'..=b'8').contains(b)).unwrap();
            d[at] += 1;
            d
        }),
        ("a value past the last", {
            let text = String::from_utf8(clean.clone()).unwrap();
            text.replacen('\n', " 1e-9\n", 2).into_bytes()
        }),
    ];
    let mut simulated = *runner.simulated.lock().unwrap();
    for (what, bytes) in damages {
        std::fs::write(&entry, &bytes).unwrap();
        let again = runner.run("rc", &[session(&model, &[0.5, 0.2])]);
        let values: Vec<f64> = again[0].iter().map(|p| p.as_ref().unwrap()[0]).collect();
        assert_eq!(values, t, "{what}: a damaged entry gave values");
        let now = *runner.simulated.lock().unwrap();
        assert_eq!(now, simulated + 2, "{what}: the session was not simulated again");
        simulated = now;
        assert_eq!(std::fs::read(&entry).unwrap(), clean, "{what}: the entry was not written again");
    }
}

/// A link to /dev/full in place of a file that the runner writes: every
/// write to it fails as on a full disk.
fn full_disk_at(path: &std::path::Path) {
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    let _ = std::fs::remove_file(path);
    std::os::unix::fs::symlink("/dev/full", path).unwrap();
}

#[test]
fn unwritable_deck_is_named() {
    let (dir, model, runner) = scratch("full-deck");
    let deck = dir.join("build/runs/w0/deck.sp");
    full_disk_at(&deck);
    let out = runner.run("rc", &[session(&model, &[0.5])]);
    let e = out[0][0].as_ref().unwrap_err();
    assert!(e.contains(&format!("cannot write {}: No space left on device", deck.display())), "{e}");
}

#[test]
fn unwritable_log_is_named() {
    let (dir, model, runner) = scratch("full-log");
    let log = dir.join("build/runs/w0/run.log");
    full_disk_at(&log);
    let out = runner.run("rc", &[session(&model, &[0.5])]);
    let e = out[0][0].as_ref().unwrap_err();
    assert!(e.contains(&format!("cannot write {}: No space left on device", log.display())), "{e}");
    // the copy in runs/failed/ holds what ngspice printed
    let kept = std::fs::read_to_string(dir.join("build/runs/failed/rc/run.log")).unwrap();
    assert!(kept.contains("RESULT 0 "), "{kept}");
}

#[test]
fn unwritable_copy_of_a_failed_session_is_added_to_its_errors() {
    let (dir, model, runner) = scratch("full-copy");
    let copy = dir.join("build/runs/failed/rc/run.log");
    full_disk_at(&copy);
    // 1.5 V is never reached by a 1 V step
    let out = runner.run("rc", &[session(&model, &[0.5, 1.5])]);
    assert!(out[0][0].is_ok());
    let e = out[0][1].as_ref().unwrap_err();
    assert!(e.contains("failed") || e.to_lowercase().contains("error"), "{e}");
    assert!(e.contains(&format!("cannot write {}: No space left on device", copy.display())), "{e}");
    let deck = std::fs::read_to_string(dir.join("build/runs/failed/rc/deck.sp")).unwrap();
    assert!(deck.starts_with("* rc step"), "{deck}");
}

#[test]
fn failed_cache_write_is_an_error_of_its_points() {
    let (dir, model, runner) = scratch("cache-write");
    let cache = dir.join("build/cache");
    std::fs::remove_dir_all(&cache).unwrap();
    std::fs::write(&cache, "a file where the cache folder was\n").unwrap();
    let out = runner.run("rc", &[session(&model, &[0.5, 0.2])]);
    for point in &out[0] {
        let e = point.as_ref().unwrap_err();
        assert!(e.contains(&format!("cannot write {}/", cache.display())) && e.contains("Not a directory"), "{e}");
    }
}

#[test]
fn runner_of_no_workers_is_refused() {
    let dir = common::scratch("no-workers");
    let marker = dir.join("build/runs/marker");
    std::fs::create_dir_all(marker.parent().unwrap()).unwrap();
    std::fs::write(&marker, "").unwrap();
    let e = Runner::new(&dir.join("build"), 0).err().unwrap().to_string();
    assert!(e.contains("one worker or more, not 0"), "{e}");
    assert!(marker.is_file(), "a refused runner cleared the run folders");
}
