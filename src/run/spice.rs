use crate::run::cache::{Cache, Entry, hash_file, write_file};
use crate::run::lock::BuildLock;
use anyhow::{Context, Result, anyhow, bail};
use indicatif::{ProgressBar, ProgressStyle};
use std::collections::VecDeque;
use std::io::{Read, Write};
use std::os::unix::fs::PermissionsExt;
use std::os::unix::process::{CommandExt, ExitStatusExt};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

/// What a session's values must satisfy, point by point, whether they come
/// from ngspice or from the cache.
pub type Check = std::sync::Arc<dyn Fn(usize, &[f64]) -> Result<(), String> + Send + Sync>;

/// One ngspice process: a deck whose control loop writes one result line a point.
#[derive(Clone)]
pub struct Session {
    pub name: String,
    pub deck: String,
    pub points: usize,
    pub values: usize,
    pub inputs: Vec<String>,
    pub check: Option<Check>,
}

impl Session {
    fn checked(&self, results: Vec<PointResult>) -> Vec<PointResult> {
        let Some(check) = &self.check else { return results };
        results
            .into_iter()
            .enumerate()
            .map(|(i, r)| r.and_then(|v| check(i, &v).map(|()| v)))
            .collect()
    }
}

pub type PointResult = Result<Vec<f64>, String>;

/// The first file called `name` in the folders of PATH that may be run,
/// as the system's own lookup finds it, with its links followed.
pub fn on_path(name: &str) -> Result<PathBuf> {
    find_in(name, std::env::var_os("PATH"))
}

fn find_in(name: &str, path: Option<std::ffi::OsString>) -> Result<PathBuf> {
    let Some(path) = path else { bail!("no {name}: PATH is not set") };
    for folder in std::env::split_paths(&path) {
        let candidate = folder.join(name);
        let Ok(meta) = std::fs::metadata(&candidate) else { continue };
        if meta.is_file() && meta.permissions().mode() & 0o111 != 0 {
            return std::fs::canonicalize(&candidate).with_context(|| format!("cannot follow {}", candidate.display()));
        }
    }
    bail!("no {name} in any folder of PATH ({})", path.to_string_lossy())
}

/// The ngspice that runs the sessions. A cache key holds its version and
/// the digest of its executable, so that a rebuilt or wrapped ngspice that
/// prints the same version never reads another's results.
#[derive(Clone, Debug)]
pub struct Simulator {
    pub path: PathBuf,
    pub digest: String,
    pub version: String,
}

impl Simulator {
    pub fn find() -> Result<Simulator> {
        Simulator::at(&on_path("ngspice")?)
    }

    /// What a cache key holds of the simulator
    pub fn identity(&self) -> [&str; 2] {
        [&self.version, &self.digest]
    }

    pub fn at(path: &Path) -> Result<Simulator> {
        let digest = hash_file(path)?;
        let out = Command::new(path)
            .arg("--version")
            .stdin(std::process::Stdio::null())
            .output()
            .with_context(|| format!("cannot run {} --version", path.display()))?;
        let text = String::from_utf8_lossy(&out.stdout);
        let version = text
            .lines()
            .find(|l| l.contains("ngspice-"))
            .map(|l| l.trim_matches(|c| c == '*' || c == ' ').to_string())
            .ok_or_else(|| anyhow!("{} --version printed no version", path.display()))?;
        Ok(Simulator { path: path.to_path_buf(), digest, version })
    }
}

const ERROR_WORDS: &[&str] = &[
    "error",
    "failed",
    "warning",
    "too small",
    "singular",
    "no such",
    "not available",
    "aborted",
    "can't find",
    "unknown",
];

const NO_RESULT: &str = "no result line";

/// A parameter check that BSIM4 prints at every analysis of a bin whose
/// card sets a negative DIBL coefficient, and then simulates with it. The
/// kit's ss cards do this for a bin of clkinv_8's devices, so the line is
/// the model's, not a fault of the point.
fn model_remark(line: &str) -> bool {
    line.strip_prefix("Warning: Eta0 = ")
        .and_then(|rest| rest.strip_suffix(" is negative."))
        .and_then(|value| value.parse::<f64>().ok())
        .is_some_and(|value| value < 0.0)
}

/// Reads an ngspice log: `POINT i` opens point i, `RESULT i v...` gives its
/// values, and any error line inside a point makes that point an error.
pub fn parse_log(log: &str, points: usize, values: usize) -> Vec<PointResult> {
    let mut results: Vec<Option<PointResult>> = vec![None; points];
    let mut current: Option<usize> = None;
    let mut before = Vec::new();
    for line in log.lines() {
        let trimmed = line.trim();
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        if words.first() == Some(&"POINT") {
            current = words.get(1).and_then(|w| w.parse().ok()).filter(|&i: &usize| i < points);
            if current.is_none() {
                before.push(format!("unparsed marker {trimmed:?}"));
            }
            continue;
        }
        if words.first() == Some(&"RESULT") {
            let index: Option<usize> = words.get(1).and_then(|w| w.parse().ok()).filter(|&i| i < points);
            let parsed: Option<Vec<f64>> = words.iter().skip(2).map(|w| w.parse::<f64>().ok()).collect();
            let Some(i) = index else {
                before.push(format!("unparsed result line {trimmed:?}"));
                continue;
            };
            let outcome = match parsed {
                Some(v) if v.len() != values || Some(i) != current => Err(format!("unparsed result line {trimmed:?}")),
                Some(v) if v.iter().any(|x| !x.is_finite()) => Err(format!("a value is not finite in {trimmed:?}")),
                Some(v) => Ok(v),
                None => Err(format!("unparsed result line {trimmed:?}")),
            };
            match (&results[i], outcome) {
                (None, outcome) => results[i] = Some(outcome),
                (Some(Ok(_)), Err(e)) => results[i] = Some(Err(e)),
                _ => {}
            }
            continue;
        }
        let lower = trimmed.to_ascii_lowercase();
        if ERROR_WORDS.iter().any(|w| lower.contains(w)) && !model_remark(trimmed) {
            match current {
                Some(i) => {
                    if !matches!(results[i], Some(Err(_))) {
                        results[i] = Some(Err(trimmed.to_string()));
                    }
                }
                None => before.push(trimmed.to_string()),
            }
        }
    }
    results
        .into_iter()
        .map(|r| {
            if let Some(first) = before.first() {
                return Err(format!("before the first point: {first}"));
            }
            r.unwrap_or_else(|| Err(NO_RESULT.into()))
        })
        .collect()
}

fn signal_name(signal: i32) -> &'static str {
    match signal {
        libc::SIGHUP => "SIGHUP",
        libc::SIGINT => "SIGINT",
        libc::SIGQUIT => "SIGQUIT",
        libc::SIGILL => "SIGILL",
        libc::SIGABRT => "SIGABRT",
        libc::SIGBUS => "SIGBUS",
        libc::SIGFPE => "SIGFPE",
        libc::SIGKILL => "SIGKILL",
        libc::SIGSEGV => "SIGSEGV",
        libc::SIGPIPE => "SIGPIPE",
        libc::SIGTERM => "SIGTERM",
        libc::SIGXCPU => "SIGXCPU",
        _ => "unnamed signal",
    }
}

/// Runs a session in `folder`. ngspice's output comes through one pipe, both
/// streams in order, into `output` and the folder's run.log.
fn run_one(session: &Session, folder: &Path, tools: (&Path, &Path), output: &mut Vec<u8>) -> Result<Vec<PointResult>> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    write_file(&folder.join("deck.sp"), session.deck.as_bytes())?;
    let log_path = folder.join("run.log");
    let mut log = std::fs::File::create(&log_path).with_context(|| format!("cannot write {}", log_path.display()))?;

    // Line-buffered stdout, so that error lines on stderr stay beside their
    // point. No init file is read (-n): every setting is in the deck.
    let (stdbuf, ngspice) = tools;
    let (mut reader, writer) = std::io::pipe().context("cannot make a pipe for ngspice")?;
    let mut command = Command::new(stdbuf);
    command
        .args(["-oL", "-eL"])
        .arg(ngspice)
        .args(["-n", "-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(std::process::Stdio::null())
        .stdout(writer.try_clone()?)
        .stderr(writer);
    // ngspice is killed when the worker thread that started it ends, so an
    // interrupted run leaves no process behind in its run folders
    let parent = std::process::id() as libc::pid_t;
    unsafe {
        command.pre_exec(move || {
            if libc::prctl(libc::PR_SET_PDEATHSIG, libc::SIGKILL) != 0 {
                return Err(std::io::Error::last_os_error());
            }
            if libc::getppid() != parent {
                return Err(std::io::Error::other("the run ended before ngspice started"));
            }
            Ok(())
        });
    }
    let mut child = command.spawn().context("cannot start ngspice")?;
    // The pipe ends only when no process holds its write end
    drop(command);

    // ngspice's own writes to a full disk fail silently, so the log is ours
    let mut chunk = vec![0u8; 1 << 16];
    let mut log_error = None;
    loop {
        let n = match reader.read(&mut chunk) {
            Ok(0) => break,
            Ok(n) => n,
            Err(e) if e.kind() == std::io::ErrorKind::Interrupted => continue,
            Err(e) => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(e).context("cannot read ngspice's output");
            }
        };
        output.extend_from_slice(&chunk[..n]);
        if log_error.is_none() {
            log_error = log.write_all(&chunk[..n]).err();
        }
    }
    let status = child.wait().context("cannot wait for ngspice")?;
    if let Some(e) = log_error {
        return Err(e).with_context(|| format!("cannot write {}", log_path.display()));
    }

    let text = String::from_utf8_lossy(output);
    let mut results = parse_log(&text, session.points, session.values);
    if !status.success() {
        let why = match (status.signal(), status.code()) {
            (Some(signal), _) => format!("ngspice was killed by signal {signal} ({})", signal_name(signal)),
            (None, Some(code)) => format!("ngspice exited with status {code}"),
            (None, None) => format!("ngspice ended with {status}"),
        };
        for r in results.iter_mut() {
            if r.is_ok() || r.as_ref().is_err_and(|e| e == NO_RESULT) {
                *r = Err(why.clone());
            }
        }
    }
    Ok(results)
}

pub struct Runner {
    pub runs: PathBuf,
    pub cache: Cache,
    pub jobs: usize,
    pub simulator: Simulator,
    stdbuf: PathBuf,
    pub simulated: Mutex<usize>,
    _lock: BuildLock,
}

impl Runner {
    /// Finds the tools, holds the build folder for the run, and clears the
    /// run folders, so that `runs/failed/` keeps only the failures of this
    /// run. A run that cannot start leaves the last run's folders alone.
    pub fn new(build: &Path, jobs: usize) -> Result<Runner> {
        if jobs == 0 {
            bail!("a run needs one worker or more, not 0");
        }
        let simulator = Simulator::find()?;
        let stdbuf = on_path("stdbuf")?;

        let lock = BuildLock::take(build)?;
        let runs = build.join("runs");
        if runs.exists() {
            std::fs::remove_dir_all(&runs).with_context(|| format!("cannot clear {}", runs.display()))?;
        }
        std::fs::create_dir_all(&runs).with_context(|| format!("cannot make {}", runs.display()))?;
        let cache = Cache::new(build.join("cache"))?;
        cache.sweep()?;
        Ok(Runner { runs, cache, jobs, simulator, stdbuf, simulated: Mutex::new(0), _lock: lock })
    }

    /// One session's results: from the cache when its entry is whole,
    /// otherwise simulated in `folder` and stored. A result that cannot be
    /// stored is an error of its points, since the run would not keep it.
    fn session(&self, session: &Session, folder: &Path, bar: &ProgressBar) -> Vec<PointResult> {
        let key = Cache::key(&session.deck, &session.inputs, &self.simulator.identity());
        match self.cache.get(&key, session.points, session.values) {
            Entry::Found(rows) => return session.checked(rows.into_iter().map(Ok).collect()),
            Entry::Missing => {}
            Entry::Damaged(why) => {
                let path = self.cache.path(&key);
                bar.suspend(|| {
                    eprintln!(
                        "cache entry {} of session {} is damaged ({why}); it is discarded and the session simulated again",
                        path.display(),
                        session.name
                    )
                });
                let _ = std::fs::remove_file(&path);
            }
        }
        *self.simulated.lock().unwrap() += session.points;
        let mut output = Vec::new();
        let tools = (self.stdbuf.as_path(), self.simulator.path.as_path());
        let results = run_one(session, folder, tools, &mut output).unwrap_or_else(|e| vec![Err(format!("{e:#}")); session.points]);
        let mut results = session.checked(results);
        if results.iter().all(|p| p.is_ok()) {
            let rows: Vec<Vec<f64>> = results.iter().map(|p| p.clone().unwrap()).collect();
            if let Err(e) = self.cache.put(&key, &rows) {
                results = vec![Err(format!("{e:#}")); session.points];
            }
        }
        if results.iter().any(|p| p.is_err()) {
            let kept = self.keep_failed(session, &output);
            for why in results.iter_mut().filter_map(|p| p.as_mut().err()) {
                for e in &kept {
                    why.push_str(&format!("; {e:#}"));
                }
            }
        }
        results
    }

    /// Copies a failed session's deck and output into `runs/failed/`, and
    /// returns the writes that failed. A copy cut short is removed, so that
    /// no part of a log passes for the whole of it.
    fn keep_failed(&self, session: &Session, output: &[u8]) -> Vec<anyhow::Error> {
        let keep = self.runs.join("failed").join(&session.name);
        if let Err(e) = std::fs::create_dir_all(&keep) {
            return vec![anyhow::Error::new(e).context(format!("cannot make {}", keep.display()))];
        }
        let mut failed = Vec::new();
        for (name, bytes) in [("deck.sp", session.deck.as_bytes()), ("run.log", output)] {
            let path = keep.join(name);
            if let Err(e) = write_file(&path, bytes) {
                let _ = std::fs::remove_file(&path);
                failed.push(e);
            }
        }
        failed
    }

    /// Runs the sessions on `jobs` workers, each in its own folder, and
    /// returns the point results in session order.
    pub fn run(&self, label: &str, sessions: &[Session]) -> Vec<Vec<PointResult>> {
        let total: usize = sessions.iter().map(|s| s.points).sum();
        let bar = ProgressBar::new(total as u64);
        bar.set_style(
            ProgressStyle::with_template("{msg:>12} [{bar:40}] {pos}/{len} points {elapsed}")
                .unwrap()
                .progress_chars("=> "),
        );
        bar.set_message(label.to_string());
        let started = std::time::Instant::now();
        let before = *self.simulated.lock().unwrap();
        eprintln!("{label}: {total} points in {} sessions on {} workers", sessions.len(), self.jobs);
        let queue: Mutex<VecDeque<usize>> = Mutex::new((0..sessions.len()).collect());
        let results: Mutex<Vec<Option<Vec<PointResult>>>> = Mutex::new(vec![None; sessions.len()]);
        std::thread::scope(|scope| {
            for worker in 0..self.jobs.min(sessions.len().max(1)) {
                let queue = &queue;
                let results = &results;
                let bar = &bar;
                scope.spawn(move || {
                    let folder = self.runs.join(format!("w{worker}"));
                    loop {
                        let Some(k) = queue.lock().unwrap().pop_front() else { break };
                        let session = &sessions[k];
                        let outcome = self.session(session, &folder, bar);
                        bar.inc(session.points as u64);
                        results.lock().unwrap()[k] = Some(outcome);
                    }
                });
            }
        });
        bar.finish_and_clear();
        let simulated = *self.simulated.lock().unwrap() - before;
        eprintln!(
            "{label}: done in {:.1} s, {simulated} points simulated, {} from the cache",
            started.elapsed().as_secs_f64(),
            total - simulated
        );
        results.into_inner().unwrap().into_iter().map(|r| r.unwrap()).collect()
    }
}

/// Every result of a session list, or an error naming each failed point.
pub fn all_ok(sessions: &[Session], results: &[Vec<PointResult>], describe: &dyn Fn(usize, usize) -> String) -> Result<Vec<Vec<Vec<f64>>>> {
    let mut failures = Vec::new();
    let mut out = Vec::new();
    for (k, (s, r)) in sessions.iter().zip(results).enumerate() {
        let mut rows = Vec::new();
        for (i, p) in r.iter().enumerate() {
            match p {
                Ok(v) => rows.push(v.clone()),
                Err(e) => failures.push(format!("{} point {} ({}): {e}", s.name, i, describe(k, i))),
            }
        }
        out.push(rows);
    }
    if !failures.is_empty() {
        let shown: Vec<String> = failures.iter().take(20).cloned().collect();
        bail!(
            "{} point(s) failed; no table that needs them is written:\n  {}{}",
            failures.len(),
            shown.join("\n  "),
            if failures.len() > 20 { "\n  ..." } else { "" }
        );
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn results_by_point() {
        let log = "Circuit: x\nPOINT 0\nRESULT 0 1e-11 2e-11\nPOINT 1\nRESULT 1 3e-11 4e-11\n";
        let r = parse_log(log, 2, 2);
        assert_eq!(r[0].as_ref().unwrap(), &vec![1e-11, 2e-11]);
        assert_eq!(r[1].as_ref().unwrap(), &vec![3e-11, 4e-11]);
    }

    #[test]
    fn failed_measure_is_an_error_of_its_point() {
        let log = "POINT 0\nRESULT 0 1e-11 2e-11\nPOINT 1\nError: measure  f_out  when(WHEN) : out of interval\n meas tran f_out when v(out)=0.9 cross=1 failed!\nRESULT 1 1e-11 2e-11\n";
        let r = parse_log(log, 2, 2);
        assert!(r[0].is_ok());
        let e = r[1].as_ref().unwrap_err();
        assert!(e.contains("failed") || e.contains("Error"), "{e}");
    }

    #[test]
    fn missing_and_garbled_results_fail() {
        let r = parse_log("POINT 0\nRESULT 0 1e-11 nan?\n", 2, 2);
        assert!(r[0].is_err());
        assert!(r[1].as_ref().unwrap_err().contains("no result"));
    }

    #[test]
    fn values_that_are_not_finite_fail() {
        for line in ["RESULT 0 nan inf", "RESULT 0 1e-11 NaN", "RESULT 0 -inf 2e-11", "RESULT 0 1e-11 1e400"] {
            let r = parse_log(&format!("POINT 0\n{line}\n"), 1, 2);
            assert!(r[0].is_err(), "{line} gave {:?}", r[0]);
        }
    }

    #[test]
    fn error_before_first_point_fails_all() {
        let r = parse_log("Error: unknown subckt\nPOINT 0\nRESULT 0 1 2\n", 1, 2);
        assert!(r[0].is_err());
    }

    #[test]
    fn negative_eta0_of_a_model_card_is_no_error() {
        let r = parse_log("POINT 0\nWarning: Eta0 = -0.0286127 is negative.\nRESULT 0 1 2\n", 1, 2);
        assert_eq!(r[0].as_ref().unwrap(), &vec![1.0, 2.0]);
        for line in ["Warning: Eta0 = 0.0286127 is negative.", "Warning: Eta0 = -0.0286127 is negative. again", "Warning: Eta0 = nan is negative.", "Warning: Dvt0 = -0.1 is negative."] {
            let r = parse_log(&format!("POINT 0\n{line}\nRESULT 0 1 2\n"), 1, 2);
            assert!(r[0].is_err(), "{line}");
        }
    }

    #[test]
    fn timestep_too_small_fails() {
        let r = parse_log("POINT 0\ndoAnalyses: TRAN:  Timestep too small; time = 1e-10\nRESULT 0 1 2\n", 1, 2);
        assert!(r[0].is_err());
    }

    /// A scratch folder of this test process.
    fn scratch(name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("jdw-test-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn script(path: &Path, text: &str) {
        std::fs::write(path, text).unwrap();
        std::fs::set_permissions(path, std::fs::Permissions::from_mode(0o755)).unwrap();
        // A process forked by another test thread may still hold the file
        // open for writing until it execs, so the first start can give
        // ETXTBSY: wait, a bounded number of tries, until it runs
        for _ in 0..200 {
            match Command::new(path).output() {
                Err(e) if e.raw_os_error() == Some(libc::ETXTBSY) => std::thread::sleep(std::time::Duration::from_millis(5)),
                _ => return,
            }
        }
        panic!("{} stayed busy", path.display());
    }

    #[test]
    fn two_builds_of_one_version_give_two_keys() {
        let dir = scratch("builds");
        let version = "#!/bin/sh\necho '** ngspice-45 : Circuit level simulation program'\n";
        script(&dir.join("first"), version);
        script(&dir.join("second"), &format!("{version}# rebuilt\n"));
        let first = Simulator::at(&dir.join("first")).unwrap();
        let second = Simulator::at(&dir.join("second")).unwrap();
        assert_eq!(first.version, "ngspice-45 : Circuit level simulation program");
        assert_eq!(first.version, second.version);
        assert_ne!(first.digest, second.digest);
        let inputs = vec!["model".to_string()];
        assert_ne!(Cache::key("deck", &inputs, &first.identity()), Cache::key("deck", &inputs, &second.identity()));
        let again = Simulator::at(&dir.join("first")).unwrap();
        assert_eq!(Cache::key("deck", &inputs, &first.identity()), Cache::key("deck", &inputs, &again.identity()));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn simulator_without_a_version_fails() {
        let dir = scratch("no-version");
        script(&dir.join("ngspice"), "#!/bin/sh\necho 'ngspice 45'\n");
        let e = Simulator::at(&dir.join("ngspice")).unwrap_err().to_string();
        assert!(e.contains("printed no version"), "{e}");
        let e = Simulator::at(&dir.join("missing")).unwrap_err().to_string();
        assert!(e.contains("cannot read"), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn lookup_takes_the_first_program_of_path_and_follows_links() {
        let dir = scratch("lookup");
        for folder in ["empty", "plain", "linked", "later"] {
            std::fs::create_dir_all(dir.join(folder)).unwrap();
        }
        std::fs::write(dir.join("plain/ngspice"), "not a program\n").unwrap();
        script(&dir.join("later/ngspice"), "#!/bin/sh\n");
        std::os::unix::fs::symlink(dir.join("later/ngspice"), dir.join("linked/ngspice")).unwrap();
        let path = |folders: &[&str]| Some(std::env::join_paths(folders.iter().map(|f| dir.join(f))).unwrap());

        let found = find_in("ngspice", path(&["empty", "plain", "linked", "later"])).unwrap();
        assert_eq!(found, std::fs::canonicalize(dir.join("later/ngspice")).unwrap());

        let e = find_in("ngspice", path(&["empty", "plain"])).unwrap_err().to_string();
        assert!(e.contains("no ngspice in any folder of PATH") && e.contains("plain"), "{e}");
        let e = find_in("ngspice", None).unwrap_err().to_string();
        assert!(e.contains("PATH is not set"), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
