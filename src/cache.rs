use anyhow::{Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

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
    /// and of the netlist, and the ngspice version.
    pub fn key(deck: &str, inputs: &[String], version: &str) -> String {
        let mut h = Sha256::new();
        h.update(deck.as_bytes());
        for i in inputs {
            h.update(b"\n");
            h.update(i.as_bytes());
        }
        h.update(b"\n");
        h.update(version.as_bytes());
        hex(&h.finalize())
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(format!("{key}.txt"))
    }

    pub fn get(&self, key: &str) -> Option<Vec<Vec<f64>>> {
        let text = std::fs::read_to_string(self.path(key)).ok()?;
        let mut rows = Vec::new();
        for line in text.lines() {
            let row: Result<Vec<f64>, _> = line.split_whitespace().map(|w| w.parse::<f64>()).collect();
            rows.push(row.ok()?);
        }
        Some(rows)
    }

    pub fn put(&self, key: &str, rows: &[Vec<f64>]) -> Result<()> {
        let text: String = rows
            .iter()
            .map(|r| r.iter().map(|x| format!("{x:e}")).collect::<Vec<_>>().join(" ") + "\n")
            .collect();
        let tmp = self.dir.join(format!("{key}.tmp"));
        std::fs::write(&tmp, text)?;
        std::fs::rename(&tmp, self.path(key))?;
        Ok(())
    }
}
