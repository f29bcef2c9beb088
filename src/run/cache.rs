use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

pub fn hash_text(text: &[u8]) -> String {
    hex(&Sha256::digest(text))
}

pub fn hash_file(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(hash_text(&bytes))
}

/// Writes a file whole: to a name of its own in the same folder, then
/// renamed, so that no reader ever sees half of it.
pub fn write_whole(path: &Path, text: &str) -> Result<()> {
    static WRITTEN: AtomicUsize = AtomicUsize::new(0);
    let serial = WRITTEN.fetch_add(1, Ordering::Relaxed);
    let name = path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();
    let tmp = path.with_file_name(format!("{name}.{}.{serial}.tmp", std::process::id()));
    if let Err(e) = std::fs::write(&tmp, text).and_then(|()| std::fs::rename(&tmp, path)) {
        let _ = std::fs::remove_file(&tmp);
        return Err(e).with_context(|| format!("cannot write {}", path.display()));
    }
    Ok(())
}

/// Writes a file, with an error that names it.
pub fn write_file(path: &Path, bytes: &[u8]) -> Result<()> {
    std::fs::write(path, bytes).with_context(|| format!("cannot write {}", path.display()))
}

const TITLE: &str = "jointdelaywatch cache entry";

/// What a lookup found.
#[derive(Debug, PartialEq)]
pub enum Entry {
    Missing,
    Found(Vec<Vec<f64>>),
    Damaged(String),
}

/// One small text file per session, named by the hash of all that the
/// session's result depends on.
pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(dir: PathBuf) -> Result<Cache> {
        std::fs::create_dir_all(&dir).with_context(|| format!("cannot make {}", dir.display()))?;
        Ok(Cache { dir })
    }

    /// Key of a session: the rendered deck, the hashes of every model file
    /// and of the netlist, and the identity of the simulator that runs it
    /// (for ngspice, its version and the digest of its executable).
    pub fn key(deck: &str, inputs: &[String], simulator: &[&str]) -> String {
        let mut h = Sha256::new();
        h.update(deck.as_bytes());
        for i in inputs {
            h.update(b"\n");
            h.update(i.as_bytes());
        }
        for part in simulator {
            h.update(b"\n");
            h.update(part.as_bytes());
        }
        hex(&h.finalize())
    }

    pub fn path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.txt"))
    }

    /// The rows of a session of `points` points and `values` values a point.
    /// The whole entry is checked: its title, its key, its counts, every
    /// number and the digest of its text.
    pub fn get(&self, key: &str, points: usize, values: usize) -> Entry {
        let bytes = match std::fs::read(self.path(key)) {
            Ok(b) => b,
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Entry::Missing,
            Err(e) => return Entry::Damaged(format!("cannot be read: {e}")),
        };
        match parse(&bytes, key, points, values) {
            Ok(rows) => Entry::Found(rows),
            Err(why) => Entry::Damaged(why),
        }
    }

    pub fn put(&self, key: &str, rows: &[Vec<f64>]) -> Result<()> {
        write_whole(&self.path(key), &render(key, rows))
    }

    /// Removes what an interrupted run left half written.
    pub fn sweep(&self) -> Result<()> {
        for entry in std::fs::read_dir(&self.dir).with_context(|| format!("cannot read {}", self.dir.display()))? {
            let path = entry?.path();
            if path.extension().is_some_and(|e| e == "tmp") {
                std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
            }
        }
        Ok(())
    }
}

fn render(key: &str, rows: &[Vec<f64>]) -> String {
    let values = rows.first().map_or(0, |r| r.len());
    let mut text = format!("{TITLE}\nkey {key}\npoints {} values {values}\n", rows.len());
    for row in rows {
        text.push_str(&row.iter().map(|x| format!("{x:e}")).collect::<Vec<_>>().join(" "));
        text.push('\n');
    }
    sign(text)
}

/// Text followed by a line with its SHA-256, so that damage shows on reading
pub fn sign(mut text: String) -> String {
    let digest = hash_text(text.as_bytes());
    text.push_str(&format!("sha256 {digest}\n"));
    text
}

/// The text of a signed file without its digest line, when the two agree
pub fn signed_body(bytes: &[u8]) -> Result<&str, String> {
    let text = std::str::from_utf8(bytes).map_err(|_| "it is not text".to_string())?;
    let body_end = text
        .trim_end_matches('\n')
        .rfind('\n')
        .map(|k| k + 1)
        .ok_or_else(|| "it has no digest line".to_string())?;
    let (body, last) = text.split_at(body_end);
    if !last.ends_with('\n') {
        return Err("its last line is cut".into());
    }
    let digest = last
        .trim_end()
        .strip_prefix("sha256 ")
        .ok_or_else(|| "its last line is not a digest".to_string())?;
    if digest != hash_text(body.as_bytes()) {
        return Err("its text does not match its digest".into());
    }
    Ok(body)
}

fn parse(bytes: &[u8], key: &str, points: usize, values: usize) -> Result<Vec<Vec<f64>>, String> {
    let body = signed_body(bytes)?;
    let mut lines = body.lines();
    if lines.next() != Some(TITLE) {
        return Err("its first line is not the entry title".into());
    }
    // An entry copied or renamed onto another key is whole but wrong
    match lines.next().unwrap_or_default().strip_prefix("key ") {
        None => return Err("its second line is not a key".into()),
        Some(held) if held != key => return Err(format!("it holds the results of key {held}")),
        Some(_) => {}
    }
    let counts = lines.next().unwrap_or_default();
    let expected = format!("points {points} values {values}");
    if counts != expected {
        return Err(format!("it says {counts:?}, the session needs {expected:?}"));
    }
    let mut rows = Vec::new();
    for (k, line) in lines.enumerate() {
        let row: Vec<f64> = line
            .split_whitespace()
            .map(|w| w.parse::<f64>().ok().filter(|x| x.is_finite()))
            .collect::<Option<_>>()
            .ok_or_else(|| format!("row {} holds a word that is not a finite number", k + 1))?;
        if row.len() != values {
            return Err(format!("row {} has {} values, not {values}", k + 1, row.len()));
        }
        rows.push(row);
    }
    if rows.len() != points {
        return Err(format!("it has {} rows, not {points}", rows.len()));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const KEY: &str = "5e0c";

    fn rows() -> Vec<Vec<f64>> {
        vec![vec![1.25e-11, 4.369e-11], vec![-2.5e-12, 3.0e-11]]
    }

    #[test]
    fn entry_reads_back_whole() {
        let text = render(KEY, &rows());
        assert_eq!(parse(text.as_bytes(), KEY, 2, 2).unwrap(), rows());
    }

    #[test]
    fn damage_is_an_error_never_a_value() {
        let text = render(KEY, &rows());
        let cut = &text.as_bytes()[..text.len() - 6];
        assert!(parse(cut, KEY, 2, 2).unwrap_err().contains("cut"));
        let without_digest: String = text.lines().take(4).map(|l| format!("{l}\n")).collect();
        assert!(parse(without_digest.as_bytes(), KEY, 2, 2).is_err());
        let changed = text.replacen("4.369", "4.368", 1);
        assert!(parse(changed.as_bytes(), KEY, 2, 2).unwrap_err().contains("digest"));
        assert!(parse(b"", KEY, 2, 2).is_err());
        assert!(parse(&[0xff, 0x00], KEY, 2, 2).unwrap_err().contains("not text"));
    }

    #[test]
    fn counts_just_off_the_session_fail() {
        let text = render(KEY, &rows());
        assert!(parse(text.as_bytes(), KEY, 3, 2).unwrap_err().contains("points 3 values 2"));
        assert!(parse(text.as_bytes(), KEY, 1, 2).is_err());
        assert!(parse(text.as_bytes(), KEY, 2, 1).is_err());
        assert!(parse(text.as_bytes(), KEY, 2, 3).is_err());
    }

    #[test]
    fn row_that_disagrees_with_its_header_fails_even_with_a_good_digest() {
        // a digest made over the damaged text: the counts must still hold
        let mut body = format!("{TITLE}\nkey {KEY}\npoints 2 values 2\n1.25e-11\n-2.5e-12 3e-11\n");
        body.push_str(&format!("sha256 {}\n", hash_text(body.as_bytes())));
        assert!(parse(body.as_bytes(), KEY, 2, 2).unwrap_err().contains("row 1 has 1 values"));
        let mut body = format!("{TITLE}\nkey {KEY}\npoints 1 values 2\nnan 3e-11\n");
        body.push_str(&format!("sha256 {}\n", hash_text(body.as_bytes())));
        assert!(parse(body.as_bytes(), KEY, 1, 2).unwrap_err().contains("finite"));
    }

    #[test]
    fn entry_under_another_key_is_damage() {
        let text = render("5e0d", &rows());
        assert!(parse(text.as_bytes(), KEY, 2, 2).unwrap_err().contains("key 5e0d"));
        let text = render(KEY, &rows());
        assert!(parse(text.as_bytes(), "5e0d", 2, 2).unwrap_err().contains(&format!("key {KEY}")));
        assert!(parse(text.as_bytes(), "", 2, 2).is_err());
    }

    #[test]
    fn entry_without_a_key_line_is_damage() {
        // a digest made over the text without its key: the key must still be there
        let mut body = format!("{TITLE}\npoints 2 values 2\n1.25e-11 4.369e-11\n-2.5e-12 3e-11\n");
        body.push_str(&format!("sha256 {}\n", hash_text(body.as_bytes())));
        assert!(parse(body.as_bytes(), KEY, 2, 2).unwrap_err().contains("not a key"));
        let mut body = format!("{TITLE}\nkey\npoints 2 values 2\n1.25e-11 4.369e-11\n-2.5e-12 3e-11\n");
        body.push_str(&format!("sha256 {}\n", hash_text(body.as_bytes())));
        assert!(parse(body.as_bytes(), KEY, 2, 2).is_err());
    }
}
