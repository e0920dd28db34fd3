// Safe handle on libngspice

use std::collections::HashMap;
use std::ffi::{CStr, CString};
use std::fs::{File, OpenOptions};
use std::io::{self, Write};
use std::marker::PhantomData;
use std::os::raw::{c_char, c_int, c_void};
use std::path::{Path, PathBuf};
use std::ptr;
use std::sync::{Mutex, MutexGuard};

use thiserror::Error;

use super::ffi;

/// ngSpice_Command copies the command into a 1024-byte buffer with strncpy, so a longer command loses
/// its terminating NUL.
pub const COMMAND_LIMIT: usize = 1023;

#[derive(Debug, Error)]
pub enum SessionError {
    #[error("a libngspice session is already open in this process")]
    AlreadyRunning,
    #[error("ngspice has exited (status {status}, quit {quit}) and cannot be used again")]
    Dead { status: i32, quit: bool },
    #[error("ngSpice_Init returned {0}")]
    Init(i32),
    #[error("cannot open log {path}: {source}")]
    LogOpen { path: PathBuf, source: io::Error },
    #[error("cannot write log {path}: {message}")]
    LogWrite { path: PathBuf, message: String },
    #[error("ngspice command `{command}` returned {code}")]
    Command {
        command: String,
        code: i32,
        lines: Vec<String>,
    },
    #[error("command `{command}` refused: {reason}")]
    Refused {
        command: String,
        reason: &'static str,
    },
    #[error("deck line {line}: {reason}")]
    Deck { line: usize, reason: &'static str },
    #[error("circuit not loaded (code {code}): {}", errors.join(" | "))]
    Circuit {
        code: i32,
        errors: Vec<String>,
        lines: Vec<String>,
    },
    #[error("`{0}` contains a NUL byte")]
    Nul(String),
    #[error("vector {0} not found")]
    MissingVector(String),
    #[error("vector {0} holds complex data")]
    ComplexVector(String),
    #[error("vector {name} has {length} points where exactly 1 is expected")]
    NotScalar { name: String, length: usize },
    #[error("plot {0} not found")]
    UnknownPlot(String),
}

/// without its stream prefix
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Line {
    pub text: String,
    pub stderr: bool,
}

// process-wide engine state
struct Log {
    path: PathBuf,
    file: File,
    failure: Option<String>,
}

struct Engine {
    initialised: bool,
    open: bool,
    exit: Option<(i32, bool)>,
    lines: Vec<Line>,
    progress: Option<(String, i32)>,
    log: Option<Log>,
    /// last point sent, while capturing
    capture: Option<HashMap<String, f64>>,
}

impl Engine {
    fn record(&mut self, text: &str, stderr: bool) {
        if let Some(log) = self.log.as_mut() {
            let stream = if stderr { "stderr" } else { "stdout" };
            if let Err(error) = writeln!(log.file, "{stream} {text}") {
                log.failure.get_or_insert_with(|| error.to_string());
            }
        }
        self.lines.push(Line {
            text: text.to_string(),
            stderr,
        });
    }
}

static ENGINE: Mutex<Engine> = Mutex::new(Engine {
    initialised: false,
    open: false,
    exit: None,
    lines: Vec::new(),
    progress: None,
    log: None,
    capture: None,
});

// The callbacks take this lock on the calling thread while ngspice runs, so it must never be held
// across a call into ngspice.
fn engine() -> MutexGuard<'static, Engine> {
    ENGINE
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
}

// ngspice callbacks
unsafe extern "C" fn on_char(text: *mut c_char, _ident: c_int, _user: *mut c_void) -> c_int {
    if text.is_null() {
        return 0;
    }
    let raw = CStr::from_ptr(text).to_string_lossy();
    // A line ended by a carriage return arrives without its stream prefix.
    let (body, stderr) = match raw.strip_prefix("stderr ") {
        Some(rest) => (rest, true),
        None => (raw.strip_prefix("stdout ").unwrap_or(&raw), false),
    };
    engine().record(body.trim_end_matches(['\r', '\n']), stderr);
    0
}

unsafe extern "C" fn on_status(text: *mut c_char, _ident: c_int, _user: *mut c_void) -> c_int {
    if text.is_null() {
        return 0;
    }
    let text = CStr::from_ptr(text).to_string_lossy().into_owned();
    let percent = status_percent(&text);
    engine().progress = Some((text, percent));
    0
}

unsafe extern "C" fn on_exit(
    status: c_int,
    _immediate: bool,
    quit: bool,
    _ident: c_int,
    _user: *mut c_void,
) -> c_int {
    engine().exit = Some((status, quit));
    0
}

unsafe extern "C" fn on_data(
    values: *mut ffi::vecvaluesall,
    _count: c_int,
    _ident: c_int,
    _user: *mut c_void,
) -> c_int {
    let mut engine = engine();
    let Some(capture) = engine.capture.as_mut() else {
        return 0;
    };
    if values.is_null() {
        return 0;
    }
    let all = &*values;
    for index in 0..usize::try_from(all.veccount).unwrap_or(0) {
        let value = *all.vecsa.add(index);
        if value.is_null() || (*value).name.is_null() || (*value).is_complex {
            continue;
        }
        let name = CStr::from_ptr((*value).name).to_string_lossy().to_ascii_lowercase();
        capture.insert(name, (*value).creal);
    }
    0
}

unsafe extern "C" fn on_init_data(
    _info: *mut ffi::vecinfoall,
    _ident: c_int,
    _user: *mut c_void,
) -> c_int {
    0
}

unsafe extern "C" fn on_thread(_running: bool, _ident: c_int, _user: *mut c_void) -> c_int {
    0
}

fn status_percent(text: &str) -> i32 {
    if text == "--ready--" {
        return 100;
    }
    text.rsplit_once(':')
        .and_then(|(_, value)| value.trim().trim_end_matches('%').parse::<f64>().ok())
        .map_or(0, |value| value as i32)
}

// error markers, lower case
const ERROR_STARTS: [&str; 3] = ["error", "doanalyses:", "dc solution failed"];
const ERROR_MARKS: [&str; 9] = [
    "error:",
    "simulation(s) aborted",
    "stepping failed",
    "timestep too small",
    "is not a valid",
    "can't find model",
    "cannot recover",
    "has zero length",
    "no such command",
];

/// A failed gmin or source step is reported even when a later aid rescued the point.
pub fn error_lines(lines: &[String]) -> Vec<String> {
    lines
        .iter()
        .filter(|line| {
            let lower = line.trim().to_ascii_lowercase();
            ERROR_STARTS.iter().any(|start| lower.starts_with(start))
                || ERROR_MARKS.iter().any(|mark| lower.contains(mark))
        })
        .cloned()
        .collect()
}

fn first_word(text: &str) -> String {
    text.split_whitespace()
        .next()
        .unwrap_or("")
        .to_ascii_lowercase()
}

fn is_quit(word: &str) -> bool {
    word == "quit" || word == "exit"
}

fn check_deck(lines: &[String]) -> Result<(), SessionError> {
    let mut in_control = false;
    let mut end = None;
    for (index, line) in lines.iter().enumerate() {
        let number = index + 1;
        if line.contains('\0') {
            return Err(SessionError::Deck {
                line: number,
                reason: "NUL byte",
            });
        }
        if end.is_some() {
            return Err(SessionError::Deck {
                line: number,
                reason: "text after .end",
            });
        }
        match first_word(line).as_str() {
            ".end" => end = Some(number),
            ".control" => in_control = true,
            ".endc" => in_control = false,
            _ if in_control && line.split(';').any(|part| is_quit(&first_word(part))) => {
                return Err(SessionError::Deck {
                    line: number,
                    reason: "quit in a .control block",
                });
            }
            _ => {}
        }
    }
    if end.is_none() {
        return Err(SessionError::Deck {
            line: lines.len(),
            reason: "no .end line",
        });
    }
    Ok(())
}

fn copy_names(mut list: *mut *mut c_char) -> Vec<String> {
    let mut names = Vec::new();
    if list.is_null() {
        return names;
    }
    // SAFETY: ngspice ends the array with a null entry and keeps it until the next call
    unsafe {
        while !(*list).is_null() {
            names.push(CStr::from_ptr(*list).to_string_lossy().into_owned());
            list = list.add(1);
        }
    }
    names
}

/// The process owns one ngspice instance, reached through at most one open session. A later session
/// reuses the instance with its circuits, plots and variables. Once ngspice has exited every call
/// returns [`SessionError::Dead`], and no later session can be started.
#[derive(Debug)]
pub struct Session {
    _local: PhantomData<*const ()>,
}

impl Session {
    pub fn start(log: Option<&Path>) -> Result<Session, SessionError> {
        let first = {
            let mut engine = engine();
            if engine.open {
                return Err(SessionError::AlreadyRunning);
            }
            if let Some((status, quit)) = engine.exit {
                return Err(SessionError::Dead { status, quit });
            }
            let log = match log {
                Some(path) => {
                    let file = OpenOptions::new().create(true).append(true).open(path);
                    let file = file.map_err(|source| SessionError::LogOpen {
                        path: path.to_path_buf(),
                        source,
                    })?;
                    Some(Log {
                        path: path.to_path_buf(),
                        file,
                        failure: None,
                    })
                }
                None => None,
            };
            engine.open = true;
            engine.capture = None;
            engine.lines.clear();
            engine.progress = None;
            engine.log = log;
            !engine.initialised
        };

        if first {
            let code = unsafe {
                ffi::ngSpice_Init(
                    Some(on_char),
                    Some(on_status),
                    Some(on_exit),
                    Some(on_data),
                    Some(on_init_data),
                    Some(on_thread),
                    ptr::null_mut(),
                )
            };
            let mut engine = engine();
            if code != 0 {
                engine.open = false;
                engine.log = None;
                return Err(SessionError::Init(code));
            }
            engine.initialised = true;
        }
        Ok(Session {
            _local: PhantomData,
        })
    }

    /// Failed analyses mostly return 0, so the caller must read the lines.
    pub fn command(&mut self, command: &str) -> Result<Vec<String>, SessionError> {
        self.alive()?;
        let refuse = |reason| SessionError::Refused {
            command: command.to_string(),
            reason,
        };
        if command.len() > COMMAND_LIMIT {
            return Err(refuse("longer than 1023 bytes"));
        }
        let words: Vec<String> = command.split(';').map(first_word).collect();
        if words.iter().any(|word| word.starts_with("bg_")) {
            return Err(refuse("background commands are not supported"));
        }
        if words.iter().any(|word| is_quit(word)) {
            if words.len() > 1 {
                return Err(refuse("quit must be sent alone"));
            }
            // The quit cleanup of ngspice 45 corrupts its heap and aborts the process once a second circuit has
            // been parsed, so we retire the instance here instead.
            engine().exit = Some((0, true));
            return Ok(Vec::new());
        }
        let text = CString::new(command).map_err(|_| SessionError::Nul(command.to_string()))?;

        let start = engine().lines.len();
        let code = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        let printed = self.printed_since(start);
        self.alive()?;
        self.log_intact()?;
        if code != 0 {
            return Err(SessionError::Command {
                command: command.to_string(),
                code,
                lines: printed,
            });
        }
        Ok(printed)
    }

    /// Title line first, `.end` last. On error the engine can still hold the broken circuit as the
    /// current one.
    pub fn load_circuit(&mut self, lines: &[String]) -> Result<Vec<String>, SessionError> {
        self.alive()?;
        check_deck(lines)?;
        let texts: Vec<CString> = lines
            .iter()
            .map(|line| CString::new(line.as_str()).map_err(|_| SessionError::Nul(line.clone())))
            .collect::<Result<_, _>>()?;
        let mut pointers: Vec<*mut c_char> = texts
            .iter()
            .map(|text| text.as_ptr() as *mut c_char)
            .collect();
        pointers.push(ptr::null_mut());

        let start = engine().lines.len();
        let code = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        let printed = self.printed_since(start);
        self.alive()?;
        self.log_intact()?;
        let errors = error_lines(&printed);
        let created = printed.iter().any(|line| line.starts_with("Circuit: "));
        if code != 0 || !errors.is_empty() || !created {
            return Err(SessionError::Circuit {
                code,
                errors,
                lines: printed,
            });
        }
        Ok(printed)
    }

    pub fn current_plot(&self) -> Result<String, SessionError> {
        self.alive()?;
        let name = unsafe { ffi::ngSpice_CurPlot() };
        if name.is_null() {
            return Err(SessionError::UnknownPlot("current".to_string()));
        }
        Ok(unsafe { CStr::from_ptr(name) }
            .to_string_lossy()
            .into_owned())
    }

    pub fn plots(&self) -> Result<Vec<String>, SessionError> {
        self.alive()?;
        Ok(copy_names(unsafe { ffi::ngSpice_AllPlots() }))
    }

    pub fn vectors(&self, plot: &str) -> Result<Vec<String>, SessionError> {
        if !self
            .plots()?
            .iter()
            .any(|name| name.eq_ignore_ascii_case(plot))
        {
            return Err(SessionError::UnknownPlot(plot.to_string()));
        }
        let text = CString::new(plot).map_err(|_| SessionError::Nul(plot.to_string()))?;
        Ok(copy_names(unsafe {
            ffi::ngSpice_AllVecs(text.as_ptr() as *mut c_char)
        }))
    }

    /// `name` or `plot.name`, copied out
    pub fn vector(&self, name: &str) -> Result<Vec<f64>, SessionError> {
        self.alive()?;
        let text = CString::new(name).map_err(|_| SessionError::Nul(name.to_string()))?;
        let info = unsafe { ffi::ngGet_Vec_Info(text.as_ptr() as *mut c_char) };
        if info.is_null() {
            return Err(SessionError::MissingVector(name.to_string()));
        }

        // ngspice fills one shared vector_info on every call, so copy before anything else runs.
        let info = unsafe { &*info };
        let length = usize::try_from(info.v_length).unwrap_or(0);
        if info.v_realdata.is_null() {
            if !info.v_compdata.is_null() {
                return Err(SessionError::ComplexVector(name.to_string()));
            }
            if length > 0 {
                return Err(SessionError::MissingVector(name.to_string()));
            }
            return Ok(Vec::new());
        }
        Ok(unsafe { std::slice::from_raw_parts(info.v_realdata, length) }.to_vec())
    }

    /// exactly one point
    pub fn scalar(&self, name: &str) -> Result<f64, SessionError> {
        match self.vector(name)?.as_slice() {
            [value] => Ok(*value),
            values => Err(SessionError::NotScalar {
                name: name.to_string(),
                length: values.len(),
            }),
        }
    }

    /// By vector name in lower case, a later point overwriting an earlier one. Only the vectors the
    /// circuit saves are sent (`save all` and `save @device[quantity]`).
    pub fn capture_start(&mut self) {
        engine().capture = Some(HashMap::new());
    }

    /// ends the capture
    pub fn capture_take(&mut self) -> HashMap<String, f64> {
        engine().capture.take().unwrap_or_default()
    }

    pub fn is_dead(&self) -> bool {
        engine().exit.is_some()
    }

    pub fn lines(&self) -> Vec<String> {
        engine()
            .lines
            .iter()
            .map(|line| line.text.clone())
            .collect()
    }

    /// lines with their stream
    pub fn output(&self) -> Vec<Line> {
        engine().lines.clone()
    }

    pub fn progress(&self) -> Option<(String, i32)> {
        engine().progress.clone()
    }

    fn alive(&self) -> Result<(), SessionError> {
        match engine().exit {
            Some((status, quit)) => Err(SessionError::Dead { status, quit }),
            None => Ok(()),
        }
    }

    fn log_intact(&self) -> Result<(), SessionError> {
        let engine = engine();
        match engine.log.as_ref() {
            Some(Log {
                path,
                failure: Some(message),
                ..
            }) => Err(SessionError::LogWrite {
                path: path.clone(),
                message: message.clone(),
            }),
            _ => Ok(()),
        }
    }

    fn printed_since(&self, start: usize) -> Vec<String> {
        let engine = engine();
        engine
            .lines
            .get(start..)
            .unwrap_or(&[])
            .iter()
            .map(|line| line.text.clone())
            .collect()
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let mut engine = engine();
        engine.open = false;
        engine.log = None;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn deck(lines: &[&str]) -> Vec<String> {
        lines.iter().map(|line| line.to_string()).collect()
    }

    #[test]
    fn status_text_to_percent() {
        assert_eq!(status_percent("tran: 45.3%"), 45);
        assert_eq!(status_percent("--ready--"), 100);
        assert_eq!(status_percent("op"), 0);
    }

    #[test]
    fn deck_checks() {
        assert!(check_deck(&deck(&["t", "r1 a 0 1k", ".end"])).is_ok());
        assert!(check_deck(&deck(&["t", ".control", "op", ".endc", ".END"])).is_ok());

        let missing_end = check_deck(&deck(&["t", "r1 a 0 1k"]));
        assert!(matches!(
            missing_end,
            Err(SessionError::Deck { line: 2, .. })
        ));

        let trailing = check_deck(&deck(&["t", ".end", ""]));
        assert!(matches!(trailing, Err(SessionError::Deck { line: 3, .. })));

        let quit = check_deck(&deck(&["t", ".control", "op", "quit", ".endc", ".end"]));
        assert!(matches!(quit, Err(SessionError::Deck { line: 4, .. })));

        let joined = check_deck(&deck(&["t", ".control", "op; exit", ".endc", ".end"]));
        assert!(matches!(joined, Err(SessionError::Deck { line: 3, .. })));

        let nul = check_deck(&deck(&["t", "r1 a\0 0 1k", ".end"]));
        assert!(matches!(nul, Err(SessionError::Deck { line: 2, .. })));
    }
}
