// ----------------------------------------------------------------------
// session.rs  One libngspice instance in this process
// ----------------------------------------------------------------------

use std::ffi::{CStr, CString};
use std::os::raw::{c_char, c_int, c_void};
use std::path::{Path, PathBuf};
use std::ptr;
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::Mutex;

use anyhow::{anyhow, bail, Context, Result};

use super::ffi;

// ----------------------------------------------------------------------
// Callback state
// ----------------------------------------------------------------------

struct Collected {
    lines: Vec<String>,
    status: Vec<String>,
    exit: Option<(i32, bool)>,
}

static COLLECTED: Mutex<Collected> =
    Mutex::new(Collected { lines: Vec::new(), status: Vec::new(), exit: None });
static STARTED: AtomicBool = AtomicBool::new(false);

fn collected() -> std::sync::MutexGuard<'static, Collected> {
    COLLECTED.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

extern "C" fn send_char(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
        collected().lines.push(line);
    }
    0
}

extern "C" fn send_stat(text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    if !text.is_null() {
        let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
        collected().status.push(line);
    }
    0
}

extern "C" fn controlled_exit(
    status: c_int,
    _unload: bool,
    quit: bool,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    collected().exit = Some((status, quit));
    0
}

// ----------------------------------------------------------------------
// Error lines
// ----------------------------------------------------------------------

/// True for an output line that ngspice uses to report a failure. A clean run writes
/// nothing to stderr, so every stderr line counts, warnings included.
pub fn is_error_line(line: &str) -> bool {
    if let Some(text) = line.strip_prefix("stderr ") {
        if !text.trim().is_empty() {
            return true;
        }
    }
    let text = line
        .strip_prefix("stderr ")
        .or_else(|| line.strip_prefix("stdout "))
        .unwrap_or(line)
        .trim();
    let lower = text.to_ascii_lowercase();
    const MARKS: [&str; 17] = [
        "error",
        "not available",
        "not yet available",
        "unable",
        "fatal",
        "aborted",
        "abort",
        "timestep too small",
        "singular matrix",
        "no such vector",
        "not found",
        "could not find",
        "can't find",
        "cannot",
        "unknown",
        "no model",
        "doanalyses",
    ];
    MARKS.iter().any(|mark| lower.contains(mark))
}

// ----------------------------------------------------------------------
// Session
// ----------------------------------------------------------------------

/// The process's libngspice instance. ngspice keeps global state, so a second
/// session in the same process is refused.
pub struct Session {
    run_dir: PathBuf,
    log: Vec<String>,
}

impl Session {
    /// Writes `.spiceinit` into `run_dir`, makes it the working and home folder so
    /// that no file of the user's applies, and starts ngspice.
    pub fn start(run_dir: &Path, spiceinit: &str) -> Result<Session> {
        if STARTED.swap(true, Ordering::SeqCst) {
            bail!("a libngspice session already runs in this process");
        }
        std::fs::create_dir_all(run_dir)
            .with_context(|| format!("creating run folder {}", run_dir.display()))?;
        let run_dir = run_dir.canonicalize()?;
        std::fs::write(run_dir.join(".spiceinit"), spiceinit)?;
        std::env::set_current_dir(&run_dir)?;
        std::env::set_var("HOME", &run_dir);

        let status = unsafe {
            ffi::ngSpice_Init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                None,
                None,
                None,
                ptr::null_mut(),
            )
        };
        let mut session = Session { run_dir, log: Vec::new() };
        let lines = session.take_lines();
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }
        session.check(&lines, "start")?;
        Ok(session)
    }

    pub fn run_dir(&self) -> &Path {
        &self.run_dir
    }

    /// Every output line since the session started.
    pub fn log(&self) -> &[String] {
        &self.log
    }

    fn take_lines(&mut self) -> Vec<String> {
        let mut state = collected();
        let lines = std::mem::take(&mut state.lines);
        state.status.clear();
        self.log.extend(lines.iter().cloned());
        lines
    }

    fn check(&self, lines: &[String], what: &str) -> Result<()> {
        if let Some((status, _)) = collected().exit {
            bail!("ngspice asked to exit (status {status}) during {what}");
        }
        if let Some(line) = lines.iter().find(|line| is_error_line(line)) {
            bail!("ngspice error during {what}: {}", line.trim());
        }
        Ok(())
    }

    fn alive(&self) -> Result<()> {
        match collected().exit {
            Some((status, _)) => bail!("ngspice instance is dead (exit status {status})"),
            None => Ok(()),
        }
    }

    /// Loads a whole deck, title line first, `.end` last.
    pub fn load(&mut self, deck: &str) -> Result<Vec<String>> {
        self.alive()?;
        let owned: Vec<CString> = deck
            .lines()
            .map(|line| CString::new(line).map_err(|_| anyhow!("deck line holds a NUL byte")))
            .collect::<Result<_>>()?;
        let mut pointers: Vec<*mut c_char> =
            owned.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(ptr::null_mut());

        let status = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        let lines = self.take_lines();
        if status != 0 {
            bail!("ngSpice_Circ returned {status}: {}", last_lines(&lines));
        }
        self.check(&lines, "circuit load")?;
        Ok(lines)
    }

    /// Runs one command in the calling thread and returns its output lines.
    pub fn command(&mut self, command: &str) -> Result<Vec<String>> {
        self.alive()?;
        let text = CString::new(command)?;
        let status = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        let lines = self.take_lines();
        if status != 0 {
            bail!("ngspice command `{command}` returned {status}: {}", last_lines(&lines));
        }
        self.check(&lines, &format!("`{command}`"))?;
        Ok(lines)
    }

    /// The ngspice version word (`ngspice-45`), as `version -s` prints it.
    pub fn version(&mut self) -> Result<String> {
        let printed = self.command("version -s")?;
        printed
            .iter()
            .find_map(|line| line.split_whitespace().find(|word| word.starts_with("ngspice-")))
            .map(str::to_string)
            .ok_or_else(|| anyhow!("ngspice printed no version: {}", printed.join(" | ")))
    }

    /// A real vector of the current plot; a missing or empty vector is an error.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        self.alive()?;
        let text = CString::new(name)?;
        let info = unsafe { ffi::ngGet_Vec_Info(text.as_ptr() as *mut c_char) };
        if info.is_null() {
            bail!("ngspice has no vector {name}");
        }
        let info = unsafe { &*info };
        if info.real.is_null() || info.length <= 0 {
            bail!("ngspice vector {name} is empty or not real");
        }
        let values = unsafe { std::slice::from_raw_parts(info.real, info.length as usize) };
        if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
            bail!("ngspice vector {name} holds {bad}");
        }
        Ok(values.to_vec())
    }

    /// One instance or model parameter (`@m.x1.x0.m...[delvto]`) of the loaded circuit, read
    /// through a vector so that no printed rounding enters.
    pub fn parameter(&mut self, path: &str) -> Result<f64> {
        self.command(&format!("let alder_parameter = {path}"))?;
        let values = self.vector("alder_parameter")?;
        self.command("unlet alder_parameter")?;
        match values.as_slice() {
            [value] => Ok(*value),
            _ => bail!("{path} read as {} values", values.len()),
        }
    }

    /// Names of the vectors of the current plot.
    pub fn vector_names(&self) -> Result<Vec<String>> {
        self.alive()?;
        unsafe {
            let plot = ffi::ngSpice_CurPlot();
            if plot.is_null() {
                bail!("ngspice has no current plot");
            }
            let list = ffi::ngSpice_AllVecs(plot);
            if list.is_null() {
                bail!("ngspice returned no vector list");
            }
            let mut names = Vec::new();
            let mut index = 0;
            while !(*list.add(index)).is_null() {
                names.push(CStr::from_ptr(*list.add(index)).to_string_lossy().into_owned());
                index += 1;
            }
            Ok(names)
        }
    }
}

impl Drop for Session {
    // Every line ngspice printed stays in the run folder for diagnosis.
    fn drop(&mut self) {
        let mut text = self.log.join("\n");
        text.push('\n');
        std::fs::write(self.run_dir.join("ngspice.log"), text).ok();
    }
}

fn last_lines(lines: &[String]) -> String {
    let start = lines.len().saturating_sub(3);
    lines[start..].join(" | ")
}

#[cfg(test)]
mod tests {
    use super::is_error_line;

    #[test]
    fn error_lines_are_recognised() {
        for line in [
            "stderr Error: no such vector vpwr#branch",
            "stderr Error on line 12 :",
            "stdout doAnalyses: TRAN:  Timestep too small",
            "stderr Could not find include file x.spice",
            "stderr Unable to find definition of model nokit_nfet - default assumed",
            "stderr Fatal error: instance x1 is not found",
            "stdout tran simulation(s) aborted",
            "stderr Warning: vector nosuchvector not or not yet available!",
            "stderr Warning: v(q) has zero length",
        ] {
            assert!(is_error_line(line), "{line}");
        }
    }

    #[test]
    fn ordinary_lines_pass() {
        for line in [
            "stdout Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
            "stdout No. of Data Rows : 268",
            "stdout Note: Compatibility modes selected: hs a",
            "stdout Circuit: * dfrtp_1 leakage",
            "stderr ",
        ] {
            assert!(!is_error_line(line), "{line}");
        }
    }
}
