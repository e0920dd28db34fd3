// Steps of the commands

pub mod audit;
pub mod characterise;
pub mod decoder;
pub mod merge;
pub mod pending;
pub mod plan;
pub mod verify;
pub mod worker;

use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{bail, Context, Result};

/// `merge` prints only commands on stdout, for the scheduler.
#[derive(Clone, Copy)]
pub enum Out {
    Stdout,
    Stderr,
}

impl Out {
    pub fn line(self, text: String) {
        match self {
            Out::Stdout => println!("{text}"),
            Out::Stderr => eprintln!("{text}"),
        }
    }
}

pub fn exit(failed: bool) -> ExitCode {
    if failed {
        ExitCode::FAILURE
    } else {
        ExitCode::SUCCESS
    }
}

/// A `flock` on `TREE/run/KIT/CORNER.lock`, which the kernel drops with the process. The file
/// holds the holder's pid and run for the message of the next one.
pub struct Lock {
    file: std::fs::File,
    pub path: PathBuf,
}

impl Lock {
    pub fn take(tree: &Path, kit: &str, corner: &str, run: &str) -> Result<Lock> {
        let path = tree.join("run").join(kit).join(format!("{corner}.lock"));
        let folder = path.parent().expect("lock folder");
        std::fs::create_dir_all(folder).with_context(|| folder.display().to_string())?;
        let mut file = std::fs::OpenOptions::new()
            .read(true)
            .write(true)
            .create(true)
            .truncate(false)
            .open(&path)
            .with_context(|| format!("cannot open lock {}", path.display()))?;
        let holder = std::fs::read_to_string(&path).unwrap_or_default().trim().to_string();
        if unsafe { libc::flock(std::os::fd::AsRawFd::as_raw_fd(&file), libc::LOCK_EX | libc::LOCK_NB) } != 0 {
            let pid = holder.split_whitespace().next().unwrap_or("unknown");
            bail!("{kit} {corner} is held by process {pid} ({}), and one run at a time may hold a corner", path.display());
        }
        if let Some(pid) = holder.split_whitespace().next() {
            eprintln!("{kit} {corner}: taking over the lock of process {pid}, which ended without releasing it ({})", path.display());
        }
        file.set_len(0)?;
        writeln!(file, "{} {run}", std::process::id()).with_context(|| path.display().to_string())?;
        Ok(Lock { file, path })
    }
}

impl Drop for Lock {
    fn drop(&mut self) {
        // empty file means free
        let _ = self.file.set_len(0);
    }
}

