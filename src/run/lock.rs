use anyhow::{Context, Result, bail};
use std::fs::{File, OpenOptions, TryLockError};
use std::io::{Read, Write};
use std::path::Path;

/// An exclusive hold on a build folder for the life of one run: its run
/// folders, its record of failed sessions and its netlists. The operating
/// system lets go of it when the process ends, however it ends.
pub struct BuildLock {
    _file: File,
}

impl BuildLock {
    pub fn take(build: &Path) -> Result<BuildLock> {
        std::fs::create_dir_all(build).with_context(|| format!("cannot make {}", build.display()))?;
        let path = build.join("lock");
        let mut file = OpenOptions::new()
            .read(true)
            .write(true)
            .create(true)
            .truncate(false)
            .open(&path)
            .with_context(|| format!("cannot open {}", path.display()))?;
        match file.try_lock() {
            Ok(()) => {}
            Err(TryLockError::WouldBlock) => {
                let mut holder = String::new();
                let _ = file.read_to_string(&mut holder);
                bail!(
                    "build folder {} is in use by another jointdelaywatch run ({}); wait for it to end, or give this run another --build",
                    build.display(),
                    holder.trim()
                );
            }
            Err(TryLockError::Error(e)) => return Err(e).with_context(|| format!("cannot lock {}", path.display())),
        }
        file.set_len(0)?;
        let args: Vec<String> = std::env::args().collect();
        writeln!(file, "pid {}: {}", std::process::id(), args.join(" "))?;
        Ok(BuildLock { _file: file })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn second_hold_is_refused_until_the_first_ends() {
        let build = std::env::temp_dir().join(format!("jdw-test-{}-lock", std::process::id()));
        let _ = std::fs::remove_dir_all(&build);
        let first = BuildLock::take(&build).unwrap();
        let e = BuildLock::take(&build).err().unwrap().to_string();
        assert!(e.contains("is in use by another jointdelaywatch run (pid "), "{e}");
        drop(first);
        // A process that another test forks holds a copy of the lock until
        // it execs, so the free lock may take a few tries
        let free = (0..200).any(|_| BuildLock::take(&build).is_ok() || {
            std::thread::sleep(std::time::Duration::from_millis(5));
            false
        });
        assert!(free);
        let _ = std::fs::remove_dir_all(&build);
    }
}
