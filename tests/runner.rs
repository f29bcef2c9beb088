use jointdelaywatch::cache::hash_file;
use jointdelaywatch::spice::{Runner, Session};
use std::path::PathBuf;

/// A scratch folder with an empty model file and a one-worker runner.
fn scratch(name: &str) -> (PathBuf, PathBuf, Runner) {
    let dir = std::env::temp_dir().join(format!("jdw-test-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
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
    }
}

#[test]
fn cache_hit_simulates_nothing_and_a_changed_model_misses() {
    let (_, model, runner) = scratch("cache");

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
}
