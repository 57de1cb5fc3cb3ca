use std::collections::{BTreeMap, BTreeSet};
use std::fs::{File, OpenOptions};
use std::io::{BufRead, BufReader, Read, Write};
use std::path::PathBuf;
use std::process::{Child, ChildStdin, Command, Stdio};
use std::sync::atomic::{AtomicU64, Ordering};
use std::sync::mpsc::{self, Receiver, RecvTimeoutError, Sender};
use std::thread;
use std::time::Duration;

use anyhow::{anyhow, bail, Context, Result};

// LIMITS

const POLL: Duration = Duration::from_secs(1);
const DEFAULT_WAIT_POLLS: usize = 30 * 60;
const DEFAULT_RESTART_AFTER: usize = 500;
const LINE_LIMIT: usize = 50_000_000;
const QUIT_POLLS: usize = 100;
const QUIT_POLL: Duration = Duration::from_millis(20);
const REPORT_LINES: usize = 40;

const LOAD_TAG: &str = "GARACE_LOAD";

// CONFIGURATION

pub struct SessionConfig {
    pub ngspice: String,
    pub deck: PathBuf,
    pub workdir: PathBuf,
    pub env: Vec<(String, String)>,
    pub restart_after: usize,
    /// One-second polls a load or a step may wait for its end tags. This guards against a
    /// process that stopped answering; it does not decide a result.
    pub wait_polls: usize,
}

impl SessionConfig {
    pub fn new(deck: PathBuf, workdir: PathBuf) -> SessionConfig {
        SessionConfig {
            ngspice: "ngspice".to_string(),
            deck,
            workdir,
            env: Vec::new(),
            restart_after: DEFAULT_RESTART_AFTER,
            wait_polls: DEFAULT_WAIT_POLLS,
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Measure {
    pub name: String,
    pub optional: bool,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Step {
    pub commands: Vec<String>,
    pub measures: Vec<Measure>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct StepResult {
    pub values: BTreeMap<String, Option<f64>>,
    pub step: u64,
}

// PROCESS

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Stream {
    Out,
    Err,
}

enum Event {
    Line(Stream, String),
    Closed(Stream),
}

struct Process {
    child: Child,
    stdin: Option<ChildStdin>,
    events: Receiver<Event>,
}

impl Process {
    fn spawn(config: &SessionConfig) -> Result<Process> {
        let mut child = Command::new(&config.ngspice)
            .arg("-p")
            .current_dir(&config.workdir)
            .envs(config.env.iter().map(|(key, value)| (key, value)))
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .with_context(|| {
                format!(
                    "cannot start {} -p in {}",
                    config.ngspice,
                    config.workdir.display()
                )
            })?;
        let (sender, events) = mpsc::channel();
        let stdout = child
            .stdout
            .take()
            .context("ngspice stdout is not a pipe")?;
        let stderr = child
            .stderr
            .take()
            .context("ngspice stderr is not a pipe")?;
        spawn_reader(stdout, Stream::Out, sender.clone());
        spawn_reader(stderr, Stream::Err, sender);
        let stdin = child.stdin.take();
        Ok(Process {
            child,
            stdin,
            events,
        })
    }

    fn send(&mut self, text: &str) -> Result<()> {
        let stdin = self.stdin.as_mut().context("ngspice stdin is closed")?;
        stdin
            .write_all(text.as_bytes())
            .and_then(|()| stdin.flush())
            .context("cannot write to ngspice stdin")
    }

    fn kill(mut self) {
        self.stdin = None;
        let _ = self.child.kill();
        let _ = self.child.wait();
    }

    fn quit(mut self) {
        let _ = self.send("quit\n");
        self.stdin = None;
        for _ in 0..QUIT_POLLS {
            if let Ok(Some(_)) = self.child.try_wait() {
                return;
            }
            thread::sleep(QUIT_POLL);
        }
        self.kill();
    }
}

// Lines are read as bytes, so a stray non-UTF-8 byte in a model warning does not end the
// stream early and pass for a closed process.
fn spawn_reader<R: Read + Send + 'static>(pipe: R, stream: Stream, sender: Sender<Event>) {
    thread::spawn(move || {
        for line in BufReader::new(pipe).split(b'\n') {
            let Ok(bytes) = line else { break };
            let text = String::from_utf8_lossy(&bytes)
                .trim_end_matches('\r')
                .to_string();
            if sender.send(Event::Line(stream, text)).is_err() {
                return;
            }
        }
        let _ = sender.send(Event::Closed(stream));
    });
}

// FRAME READING

#[derive(Default)]
struct Frame {
    out: Vec<String>,
    err: Vec<String>,
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Position {
    Before,
    Inside,
    After,
}

// The prompt `ngspice N -> ` is printed without a newline, so it heads the echo of the
// next command on the same line.
fn strip_prompt(line: &str) -> &str {
    let trimmed = line.trim();
    if let Some(rest) = trimmed.strip_prefix("ngspice ") {
        if let Some((number, command)) = rest.split_once(" -> ") {
            if number.chars().all(|c| c.is_ascii_digit()) {
                return command.trim();
            }
        }
    }
    if let Some(rest) = trimmed.strip_prefix("ngspice ") {
        if let Some(number) = rest.strip_suffix(" ->") {
            if number.chars().all(|c| c.is_ascii_digit()) {
                return "";
            }
        }
    }
    trimmed
}

fn tail(lines: &[String]) -> String {
    let start = lines.len().saturating_sub(REPORT_LINES);
    lines[start..].join("\n")
}

fn log_line(log: &mut Option<File>, label: &str, text: &str) -> Result<()> {
    if let Some(file) = log.as_mut() {
        for line in text.lines() {
            writeln!(file, "{label} {line}").context("cannot write the ngspice log")?;
        }
    }
    Ok(())
}

/// Reads both streams until each shows `end`. With `begin` given, only lines after it are
/// kept; without it, every line from the start of the process is.
fn read_frame(
    events: &Receiver<Event>,
    log: &mut Option<File>,
    begin: Option<&str>,
    end: &str,
    wait_polls: usize,
) -> Result<Frame> {
    let start = if begin.is_some() {
        Position::Before
    } else {
        Position::Inside
    };
    let mut out_position = start;
    let mut err_position = start;
    let mut frame = Frame::default();
    let mut idle_polls = 0;
    let mut seen = Vec::new();

    for _ in 0..LINE_LIMIT {
        if out_position == Position::After && err_position == Position::After {
            return Ok(frame);
        }
        match events.recv_timeout(POLL) {
            Ok(Event::Line(stream, line)) => {
                let label = match stream {
                    Stream::Out => "out",
                    Stream::Err => "err",
                };
                log_line(log, label, &line)?;
                let (position, kept) = match stream {
                    Stream::Out => (&mut out_position, &mut frame.out),
                    Stream::Err => (&mut err_position, &mut frame.err),
                };
                let text = strip_prompt(&line);
                match *position {
                    Position::Before if Some(text) == begin => *position = Position::Inside,
                    Position::Inside if text == end => *position = Position::After,
                    Position::Inside => kept.push(line.clone()),
                    _ => {}
                }
                if stream == Stream::Err {
                    seen.push(line);
                }
            }
            Ok(Event::Closed(stream)) => {
                let position = match stream {
                    Stream::Out => out_position,
                    Stream::Err => err_position,
                };
                if position != Position::After {
                    bail!(
                        "ngspice {} closed before `{end}` (process exited)\n{}",
                        match stream {
                            Stream::Out => "stdout",
                            Stream::Err => "stderr",
                        },
                        tail(&seen)
                    );
                }
            }
            Err(RecvTimeoutError::Timeout) => {
                idle_polls += 1;
                if idle_polls >= wait_polls {
                    bail!(
                        "no `{end}` from ngspice after {wait_polls} polls of {} s\n{}",
                        POLL.as_secs(),
                        tail(&seen)
                    );
                }
            }
            Err(RecvTimeoutError::Disconnected) => {
                bail!(
                    "ngspice streams closed before `{end}` (process exited)\n{}",
                    tail(&seen)
                );
            }
        }
    }
    bail!("ngspice printed more than {LINE_LIMIT} lines without `{end}`")
}

// STEP CHECKS

fn starts_with_error(line: &str) -> bool {
    let text = line.trim_start();
    text.len() >= 5 && text[..5].eq_ignore_ascii_case("error")
}

// A missing crossing is reported by `meas`; for an optional measure it is a result.
fn missing_crossing(line: &str, optional: &BTreeSet<String>) -> bool {
    let text = line.trim().to_ascii_lowercase();
    if let Some(rest) = text.strip_prefix("error: measure ") {
        if let Some(name) = rest.split_whitespace().next() {
            return optional.contains(name);
        }
    }
    false
}

// ABORTED TRANSIENTS
// ngspice gives up a transient on stderr without the word error ("doAnalyses: TRAN: Timestep
// too small; ...", then "tran simulation(s) aborted") and still measures the part it
// simulated, so these lines fail the step. It also gives up on the rounding remainder of the
// last step, because its smallest step is 1e-11 of the largest (seen here: "time = 9.39422e-09,
// timestep = 5e-24" in a transient to 9.394219 ns, with every measure in place). An abort at a
// transient's stop time, to the six digits printed, with a step under 1e-18 s is no error.
pub fn early_aborts<'a>(lines: impl Iterator<Item = &'a str>, stops: &[f64]) -> Vec<String> {
    let mut early = Vec::new();
    let mut at_end = 0;
    let mut ends = 0;
    for line in lines {
        if line.contains("Timestep too small") {
            let number = |key: &str| -> Option<f64> {
                let rest = &line[line.find(key)? + key.len()..];
                rest.split(|c: char| c == ',' || c == ':' || c.is_whitespace()).find(|w| !w.is_empty())?.parse().ok()
            };
            let ended = match (number("time = "), number("timestep = ")) {
                (Some(time), Some(step)) => step < 1e-18 && stops.iter().any(|stop| (time - stop).abs() <= 1e-5 * stop),
                _ => false,
            };
            if ended {
                at_end += 1;
            } else {
                early.push(line.trim().to_string());
            }
        } else if line.contains("simulation(s) aborted") {
            ends += 1;
            if ends > at_end {
                early.push(line.trim().to_string());
            }
        }
    }
    early
}

// Stop times of the step's transients, tran's second argument.
fn stops(step: &Step) -> Vec<f64> {
    step.commands
        .iter()
        .flat_map(|c| c.lines())
        .filter_map(|l| l.trim_start().strip_prefix("tran "))
        .filter_map(|rest| rest.split_whitespace().nth(1)?.parse().ok())
        .collect()
}

fn valid_name(name: &str) -> bool {
    !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn check_step(step: &Step) -> Result<()> {
    for command in &step.commands {
        if command.contains('\n') || command.contains('\r') {
            bail!("ngspice command spans lines: {command:?}");
        }
    }
    let mut names = BTreeSet::new();
    for measure in &step.measures {
        if !valid_name(&measure.name) {
            bail!("measure name {:?} is not a plain identifier", measure.name);
        }
        if !names.insert(measure.name.to_ascii_lowercase()) {
            bail!("measure {} is listed twice", measure.name);
        }
    }
    Ok(())
}

// Values come from `print`, one measure a line, because echo prints `$&NAME` with six
// significant digits whatever numdgt says (seen here: 2.00061E-08 where print gave
// 2.000612000000000e-08), and an edge at 20 ns then comes back in 0.1 ps steps. meas itself
// keeps seven (an edge at 20.00512345 ns is stored as 2.000512e-08), so a value at 20 ns is
// good to 5 fs. A measure that failed has no vector, and its print writes only a warning.
fn frame_text(number: u64, step: &Step) -> String {
    let mut text = format!("shell sh -c \"echo GARACE_BEGIN {number} >&2\"\n");
    text += &format!("echo GARACE_BEGIN {number}\n");
    for command in &step.commands {
        text += command;
        text += "\n";
    }
    text += &format!("echo GARACE_VALUES {number}\n");
    for measure in &step.measures {
        text += &format!("print {}\n", measure.name);
    }
    text += &format!("echo GARACE_END {number}\n");
    text += &format!("shell sh -c \"echo GARACE_END {number} >&2\"\n");
    text += "destroy all\n";
    text
}

fn parse_value(name: &str, text: &str, optional: bool) -> Result<Option<f64>, String> {
    if text.is_empty() {
        return if optional {
            Ok(None)
        } else {
            Err(format!("required measure {name} has no value"))
        };
    }
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(Some(value)),
        _ => Err(format!(
            "measure {name} has the value {text:?}, not a number"
        )),
    }
}

fn step_values(number: u64, step: &Step, frame: &Frame) -> Result<BTreeMap<String, Option<f64>>> {
    let optional: BTreeSet<String> = step
        .measures
        .iter()
        .filter(|measure| measure.optional)
        .map(|measure| measure.name.to_ascii_lowercase())
        .collect();
    let mut problems = Vec::new();

    // Error lines
    for line in frame.err.iter().chain(frame.out.iter()) {
        if starts_with_error(line) && !missing_crossing(line, &optional) {
            problems.push(line.trim().to_string());
        }
    }
    problems.extend(early_aborts(frame.err.iter().chain(frame.out.iter()).map(String::as_str), &stops(step)));

    // Values
    // The lines between the values tag and the end tag are the echoed print commands and one
    // `name = value` line for each measure that has a vector.
    let tag = format!("GARACE_VALUES {number}");
    let texts: Vec<&str> = frame.out.iter().map(|line| strip_prompt(line)).collect();
    let tags = texts.iter().filter(|text| **text == tag).count();
    if tags != 1 {
        problems.push(format!("{tags} values tags for step {number}"));
        bail!("{}", problems.join("\n"));
    }
    let after = texts.iter().position(|text| *text == tag).map_or(texts.len(), |k| k + 1);
    let wanted: BTreeMap<String, &Measure> = step.measures.iter().map(|m| (m.name.to_ascii_lowercase(), m)).collect();
    let mut printed: BTreeMap<String, &str> = BTreeMap::new();
    for text in &texts[after..] {
        if text.is_empty() || text.starts_with("print ") || text.starts_with("echo ") || text.starts_with("shell ") {
            continue;
        }
        match text.split_once(" = ") {
            Some((name, value)) if wanted.contains_key(&name.trim().to_ascii_lowercase()) => {
                if printed.insert(name.trim().to_ascii_lowercase(), value.trim()).is_some() {
                    problems.push(format!("measure {} printed twice", name.trim()));
                }
            }
            _ => problems.push(format!("garbled values line: {text}")),
        }
    }
    let mut values = BTreeMap::new();
    for measure in &step.measures {
        let text = printed.get(&measure.name.to_ascii_lowercase()).copied().unwrap_or("");
        match parse_value(&measure.name, text, measure.optional) {
            Ok(value) => {
                values.insert(measure.name.clone(), value);
            }
            Err(problem) => problems.push(problem),
        }
    }

    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    Ok(values)
}

// COST

static TRANSIENTS: AtomicU64 = AtomicU64::new(0);

// Transients run by every session of this process.
pub fn transients() -> u64 {
    TRANSIENTS.load(Ordering::Relaxed)
}

fn transient_count(step: &Step) -> u64 {
    step.commands.iter().flat_map(|c| c.lines()).filter(|l| l.trim_start().starts_with("tran ")).count() as u64
}

// CPU seconds of the ngspice processes this process has reaped, from /proc/self/stat.
pub fn child_cpu_seconds() -> Result<f64> {
    let stat = std::fs::read_to_string("/proc/self/stat").context("no /proc/self/stat")?;
    parse_child_cpu(&stat)
}

// utime and stime are fields 14 and 15 of /proc/PID/stat, cutime and cstime 16 and 17, all in
// USER_HZ ticks, which Linux fixes at 100 a second for user space. The name in field 2 may
// hold spaces, so fields count from its ')'.
fn parse_cpu(stat: &str, first_field: usize) -> Result<f64> {
    let close = stat.rfind(')').ok_or_else(|| anyhow!("garbled process status: {stat}"))?;
    let fields: Vec<&str> = stat[close + 1..].split_whitespace().collect();
    let tick = |index: usize| -> Result<f64> {
        fields
            .get(index)
            .and_then(|f| f.parse::<u64>().ok())
            .map(|t| t as f64 / 100.0)
            .ok_or_else(|| anyhow!("garbled process status: {stat}"))
    };
    Ok(tick(first_field - 3)? + tick(first_field - 2)?)
}

fn parse_child_cpu(stat: &str) -> Result<f64> {
    parse_cpu(stat, 16)
}

// SESSION

pub struct Session {
    config: SessionConfig,
    process: Option<Process>,
    steps: u64,
    steps_in_process: usize,
    log: Option<File>,
    // CPU seconds of the processes this session has ended
    ended_cpu: f64,
    transients: u64,
}

impl Session {
    pub fn start(config: SessionConfig) -> Result<Session> {
        if config.restart_after == 0 {
            bail!("restart_after must be at least 1");
        }
        if config.wait_polls == 0 {
            bail!("wait_polls must be at least 1");
        }
        let deck = config.deck.to_string_lossy();
        if deck.chars().any(|c| c.is_whitespace() || c == '"') {
            bail!("deck path {deck:?} holds a space or quote, which `source` cannot take");
        }
        let mut session = Session {
            config,
            process: None,
            steps: 0,
            steps_in_process: 0,
            log: None,
            ended_cpu: 0.0,
            transients: 0,
        };
        session.load()?;
        Ok(session)
    }

    /// Appends every line sent to and read from ngspice to `path`, from now on and across
    /// restarts.
    pub fn keep_log(&mut self, path: PathBuf) -> Result<()> {
        let file = OpenOptions::new()
            .create(true)
            .append(true)
            .open(&path)
            .with_context(|| format!("cannot open the ngspice log {}", path.display()))?;
        self.log = Some(file);
        Ok(())
    }

    #[cfg(test)]
    pub fn steps_done(&self) -> u64 {
        self.steps
    }

    // Process id of the running ngspice, or 0 when a restart failed and none runs.
    pub fn pid(&self) -> u32 {
        self.process
            .as_ref()
            .map_or(0, |process| process.child.id())
    }

    // Transients this session has asked for, counted as the process-wide total is.
    pub fn transients(&self) -> u64 {
        self.transients
    }

    // CPU seconds of every ngspice process this session has run, the live one read from /proc.
    pub fn cpu_seconds(&self) -> Result<f64> {
        Ok(self.ended_cpu + self.live_cpu()?)
    }

    fn live_cpu(&self) -> Result<f64> {
        let pid = self.pid();
        if pid == 0 {
            bail!("no ngspice process");
        }
        let stat = std::fs::read_to_string(format!("/proc/{pid}/stat")).with_context(|| format!("no status of process {pid}"))?;
        parse_cpu(&stat, 14)
    }

    pub fn run(&mut self, step: &Step) -> Result<StepResult> {
        check_step(step)?;
        if self.process.is_none() || self.steps_in_process >= self.config.restart_after {
            self.restart()?;
        }
        self.steps += 1;
        self.steps_in_process += 1;
        self.transients += transient_count(step);
        TRANSIENTS.fetch_add(transient_count(step), Ordering::Relaxed);
        let number = self.steps;

        match self.run_frame(number, step) {
            Ok(values) => Ok(StepResult {
                values,
                step: number,
            }),
            Err(error) => {
                let error = anyhow!("ngspice step {number} failed: {error:#}");
                match self.restart() {
                    Ok(()) => Err(error),
                    Err(restart) => Err(anyhow!("{error:#}\nrestart failed: {restart:#}")),
                }
            }
        }
    }

    fn run_frame(&mut self, number: u64, step: &Step) -> Result<BTreeMap<String, Option<f64>>> {
        let text = frame_text(number, step);
        let process = self.process.as_mut().context("no ngspice process")?;
        log_line(&mut self.log, ">", &text)?;
        process.send(&text)?;
        let begin = format!("GARACE_BEGIN {number}");
        let end = format!("GARACE_END {number}");
        let frame = read_frame(
            &process.events,
            &mut self.log,
            Some(&begin),
            &end,
            self.config.wait_polls,
        )?;
        step_values(number, step, &frame)
    }

    fn restart(&mut self) -> Result<()> {
        if self.process.is_some() {
            self.ended_cpu += self.live_cpu()?;
        }
        if let Some(process) = self.process.take() {
            process.kill();
        }
        self.load()
    }

    // Thread count goes before `source`: ngspice takes it when the circuit is built.
    fn load(&mut self) -> Result<()> {
        self.steps_in_process = 0;
        let mut process = Process::spawn(&self.config)?;
        let text = format!(
            "set noaskquit\nset num_threads=1\nset numdgt=15\nsource {}\nshell sh -c \"echo {LOAD_TAG} >&2\"\necho {LOAD_TAG}\n",
            self.config.deck.display()
        );
        let result = log_line(&mut self.log, ">", &text)
            .and_then(|()| process.send(&text))
            .and_then(|()| {
                read_frame(
                    &process.events,
                    &mut self.log,
                    None,
                    LOAD_TAG,
                    self.config.wait_polls,
                )
            });
        let frame = match result {
            Ok(frame) => frame,
            Err(error) => {
                process.kill();
                return Err(error.context(format!(
                    "loading {} in ngspice failed",
                    self.config.deck.display()
                )));
            }
        };
        let problems: Vec<&str> = frame
            .err
            .iter()
            .chain(frame.out.iter())
            .map(|line| line.trim())
            .filter(|line| {
                starts_with_error(line) || line.to_ascii_lowercase().contains("could not find")
            })
            .collect();
        if !problems.is_empty() {
            let message = format!(
                "loading {} in ngspice failed:\n{}",
                self.config.deck.display(),
                problems.join("\n")
            );
            process.kill();
            bail!(message);
        }
        self.process = Some(process);
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        if let Some(process) = self.process.take() {
            process.quit();
        }
    }
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spice")
    }

    fn fake(dir: &Path, mode: &str, values: &str, missing: &str) -> SessionConfig {
        let mut config = SessionConfig::new(cases().join("rc.sp"), dir.to_path_buf());
        config.ngspice = cases().join("fake_ngspice.sh").display().to_string();
        config.env = vec![
            ("FAKE_MODE".to_string(), mode.to_string()),
            ("FAKE_VALUES".to_string(), values.to_string()),
            ("FAKE_MISSING".to_string(), missing.to_string()),
        ];
        config
    }

    fn measure(name: &str, optional: bool) -> Measure {
        Measure {
            name: name.to_string(),
            optional,
        }
    }

    fn step(commands: &[&str], measures: Vec<Measure>) -> Step {
        Step {
            commands: commands.iter().map(|command| command.to_string()).collect(),
            measures,
        }
    }

    fn fake_step() -> Step {
        step(
            &[
                "alter @v1[pwl] = [ 0 0 1n 0 1.1n 1 ]",
                "tran 1p 5n",
                "meas tran tq when v(out)=0.5 rise=1",
                "meas tran tz when v(out)=2 rise=1",
            ],
            vec![measure("tq", false), measure("tz", true)],
        )
    }

    // FAKE PROCESS

    #[test]
    fn clean_step_returns_values() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "clean", "tq=1.557856e-09 tz=2.5E-09", "");
        let mut session = Session::start(config).unwrap();
        let result = session.run(&fake_step()).unwrap();
        assert_eq!(result.step, 1);
        assert_eq!(result.values["tq"], Some(1.557856e-09));
        assert_eq!(result.values["tz"], Some(2.5e-09));
        assert_eq!(session.steps_done(), 1);
    }

    #[test]
    fn warnings_are_not_errors() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "warn", "tq=1.557856e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let result = session.run(&fake_step()).unwrap();
        assert_eq!(result.values["tq"], Some(1.557856e-09));
    }

    #[test]
    fn optional_missing_is_none() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "clean", "tq=1.557856e-09", "tz");
        let mut session = Session::start(config).unwrap();
        let result = session.run(&fake_step()).unwrap();
        assert_eq!(result.values["tq"], Some(1.557856e-09));
        assert_eq!(result.values["tz"], None);
    }

    #[test]
    fn required_missing_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "clean", "tz=2e-09", "tq");
        let mut session = Session::start(config).unwrap();
        let first = session.pid();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(error.contains("Error: measure  tq  when(WHEN)"), "{error}");
        assert!(
            error.contains("required measure tq has no value"),
            "{error}"
        );
        assert_ne!(session.pid(), first);
    }

    #[test]
    fn required_empty_without_stderr_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "clean", "tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(
            error.contains("required measure tq has no value"),
            "{error}"
        );
    }

    #[test]
    fn misnamed_source_is_error_and_restarts() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "clean", "tq=1e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let first = session.pid();
        let mut bad = fake_step();
        bad.commands[0] = "alter @vbogus[pwl] = [ 0 0 1 1 ]".to_string();
        let error = session.run(&bad).unwrap_err().to_string();
        assert!(
            error.contains("Error: no such device or model name vbogus"),
            "{error}"
        );
        assert_ne!(session.pid(), first);
        let result = session.run(&fake_step()).unwrap();
        assert_eq!(result.step, 2);
        assert_eq!(result.values["tq"], Some(1e-09));
    }

    #[test]
    fn garbled_value_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "garbled", "tq=1e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(error.contains("\"1.2.3e\""), "{error}");
    }

    #[test]
    fn aborted_transient_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "abort", "tq=1e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(error.contains("Timestep too small"), "{error}");
        assert!(error.contains("tran simulation(s) aborted"), "{error}");
    }

    #[test]
    fn value_printed_twice_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "twice", "tq=1e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(error.contains("measure tq printed twice"), "{error}");
    }

    #[test]
    fn stray_line_among_values_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "stray", "tq=1e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(error.contains("garbled values line: stray line"), "{error}");
    }

    #[test]
    fn exit_mid_step_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "exit_mid", "tq=1e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(error.contains("closed before `GARACE_END 1`"), "{error}");
        assert_ne!(session.pid(), 0);
    }

    #[test]
    fn silent_process_is_error_after_wait_polls() {
        let dir = tempfile::tempdir().unwrap();
        let mut config = fake(dir.path(), "hang", "tq=1e-09 tz=2e-09", "");
        config.wait_polls = 2;
        let mut session = Session::start(config).unwrap();
        let error = session.run(&fake_step()).unwrap_err().to_string();
        assert!(error.contains("after 2 polls"), "{error}");
    }

    #[test]
    fn stale_lines_are_ignored() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "stale", "tq=1.25e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let first = session.pid();
        for number in 1..=2 {
            let result = session.run(&fake_step()).unwrap();
            assert_eq!(result.step, number);
            assert_eq!(result.values["tq"], Some(1.25e-09));
        }
        assert_eq!(session.pid(), first);
    }

    #[test]
    fn child_cpu_reads_cutime_and_cstime() {
        let stat = std::fs::read_to_string(cases().join("proc_stat.txt")).unwrap();
        // utime 7, stime 3, cutime 250, cstime 50 ticks: 3.0 s of reaped children
        assert!((parse_child_cpu(&stat).unwrap() - 3.0).abs() < 1e-9);
        assert!((parse_cpu(&stat, 14).unwrap() - 0.1).abs() < 1e-9);
        assert!(parse_child_cpu("23411 garace R 1 2").is_err());
        assert!(parse_child_cpu("23411 (garace) R 1 2 3").is_err());
        assert!(child_cpu_seconds().is_ok());
    }

    #[test]
    fn transients_are_counted_per_tran_command() {
        assert_eq!(transient_count(&step(&["alter v1 1", "tran 1p 5n"], vec![])), 1);
        assert_eq!(transient_count(&step(&["tran 1p 5n\nquit", "tran 1p 6n 0 1p"], vec![])), 2);
        assert_eq!(transient_count(&step(&["op", "transient_note"], vec![])), 0);
    }

    #[test]
    fn cpu_does_not_fall_across_a_restart() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = rc(dir.path());
        for _ in 0..20 {
            session.run(&rc_step(1e-9)).unwrap();
        }
        let before = session.cpu_seconds().unwrap();
        assert!(before > 0.0);
        let first = session.pid();
        let mut bogus = rc_step(1e-9);
        bogus.commands[0] = "alter @vbogus[pwl] = [ 0 0 1 1 ]".to_string();
        assert!(session.run(&bogus).is_err());
        assert_ne!(session.pid(), first);
        assert!(session.cpu_seconds().unwrap() >= before);
        assert_eq!(session.transients(), 21);
    }

    #[test]
    fn restarts_after_count() {
        let dir = tempfile::tempdir().unwrap();
        let mut config = fake(dir.path(), "clean", "tq=1e-09 tz=2e-09", "");
        config.restart_after = 2;
        let mut session = Session::start(config).unwrap();
        let first = session.pid();
        session.run(&fake_step()).unwrap();
        assert_eq!(session.pid(), first);
        session.run(&fake_step()).unwrap();
        assert_eq!(session.pid(), first);
        let result = session.run(&fake_step()).unwrap();
        assert_eq!(result.step, 3);
        let second = session.pid();
        assert_ne!(second, first);
        session.run(&fake_step()).unwrap();
        assert_eq!(session.pid(), second);
        session.run(&fake_step()).unwrap();
        assert_ne!(session.pid(), second);
    }

    #[test]
    fn load_errors_fail_start() {
        let dir = tempfile::tempdir().unwrap();
        for mode in ["load_error", "load_missing", "load_exit"] {
            let config = fake(dir.path(), mode, "", "");
            let error = format!("{:#}", Session::start(config).err().unwrap());
            assert!(error.contains("loading"), "{mode}: {error}");
        }
    }

    #[test]
    fn missing_program_fails_start() {
        let dir = tempfile::tempdir().unwrap();
        let mut config = fake(dir.path(), "clean", "", "");
        config.ngspice = cases().join("nokit_ngspice").display().to_string();
        assert!(Session::start(config).is_err());
    }

    #[test]
    fn bad_steps_are_refused() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "clean", "tq=1e-09", "");
        let mut session = Session::start(config).unwrap();
        let twice = step(
            &["tran 1p 5n"],
            vec![measure("tq", false), measure("TQ", true)],
        );
        assert!(session.run(&twice).is_err());
        let spaced = step(&["tran 1p 5n"], vec![measure("t q", false)]);
        assert!(session.run(&spaced).is_err());
        let split = step(&["tran 1p 5n\nquit"], vec![measure("tq", false)]);
        assert!(session.run(&split).is_err());
        assert_eq!(session.steps_done(), 0);
    }

    #[test]
    fn zero_limits_are_refused() {
        let dir = tempfile::tempdir().unwrap();
        let mut config = fake(dir.path(), "clean", "", "");
        config.restart_after = 0;
        assert!(Session::start(config).is_err());
        let mut config = fake(dir.path(), "clean", "", "");
        config.wait_polls = 0;
        assert!(Session::start(config).is_err());
    }

    #[test]
    fn log_holds_sent_and_read_lines() {
        let dir = tempfile::tempdir().unwrap();
        let config = fake(dir.path(), "clean", "tq=1e-09 tz=2e-09", "");
        let mut session = Session::start(config).unwrap();
        let path = dir.path().join("spice.log");
        session.keep_log(path.clone()).unwrap();
        session.run(&fake_step()).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains("> echo GARACE_BEGIN 1"), "{text}");
        assert!(
            text.contains("out tq = 1e-09") && text.contains("> print tz"),
            "{text}"
        );
        assert!(text.contains("err GARACE_END 1"), "{text}");
    }

    // LINE RULES

    #[test]
    fn error_lines_and_exceptions() {
        let optional: BTreeSet<String> = ["tz".to_string()].into();
        assert!(starts_with_error(
            "Error: no such device or model name vbogus"
        ));
        assert!(starts_with_error("ERROR: x"));
        assert!(starts_with_error("  error x"));
        assert!(!starts_with_error("Warning: Error follows"));
        assert!(!starts_with_error("Erro"));
        assert!(missing_crossing(
            "Error: measure  tz  when(WHEN) : out of interval",
            &optional
        ));
        assert!(!missing_crossing(
            "Error: measure  tq  when(WHEN) : out of interval",
            &optional
        ));
        assert!(!missing_crossing(
            "Error: measure  tzz  when(WHEN) : out of interval",
            &optional
        ));
        assert!(!missing_crossing(
            "Error: no such device or model name tz",
            &optional
        ));
    }

    #[test]
    fn abort_on_the_last_remainder_is_no_error() {
        let end = ["doAnalyses: TRAN:  Timestep too small; time = 9.39422e-09, timestep = 5e-24: trouble with node \"vpin_reset_b#branch\"", "tran simulation(s) aborted"];
        assert!(early_aborts(end.into_iter(), &[9.394219e-9]).is_empty());
        assert_eq!(early_aborts(end.into_iter(), &[9.5e-9]).len(), 2);
        let middle = ["doAnalyses: TRAN:  Timestep too small; time = 6.7935e-09, timestep = 2.5e-24: trouble with node \"vsupply_vss#branch\"", "tran simulation(s) aborted"];
        assert_eq!(early_aborts(middle.into_iter(), &[8.7935e-9]).len(), 2);
        let large = ["doAnalyses: TRAN:  Timestep too small; time = 9.39422e-09, timestep = 5e-17: trouble", "tran simulation(s) aborted"];
        assert_eq!(early_aborts(large.into_iter(), &[9.394219e-9]).len(), 2);
        assert_eq!(early_aborts(["tran simulation(s) aborted"].into_iter(), &[9.4e-9]).len(), 1);
        assert!(early_aborts(["Note: Starting dynamic gmin stepping"].into_iter(), &[9.4e-9]).is_empty());
        assert_eq!(early_aborts(["doAnalyses: TRAN:  Timestep too small; time = garbled"].into_iter(), &[9.4e-9]).len(), 1);
        assert_eq!(stops(&step(&["tran 4.000000e-12 9.394219e-9 0 4.000000e-12"], vec![])), vec![9.394219e-9]);
    }

    #[test]
    fn prompt_is_stripped() {
        assert_eq!(
            strip_prompt("ngspice 62 -> echo GARACE_END 3"),
            "echo GARACE_END 3"
        );
        assert_eq!(strip_prompt("ngspice 62 -> GARACE_END 3"), "GARACE_END 3");
        assert_eq!(strip_prompt("GARACE_END 3 "), "GARACE_END 3");
        assert_eq!(strip_prompt("ngspice 62 ->"), "");
    }

    #[test]
    fn values_parse() {
        assert_eq!(
            parse_value("t", "1.557856e-09", false),
            Ok(Some(1.557856e-09))
        );
        assert_eq!(
            parse_value("t", "2.74356E-09", false),
            Ok(Some(2.74356e-09))
        );
        assert_eq!(parse_value("t", "", true), Ok(None));
        assert!(parse_value("t", "", false).is_err());
        assert!(parse_value("t", "1.2.3e", true).is_err());
        assert!(parse_value("t", "inf", false).is_err());
        assert!(parse_value("t", "nan", true).is_err());
    }

    // REAL NGSPICE

    fn rc(dir: &Path) -> Session {
        let config = SessionConfig::new(cases().join("rc.sp"), dir.to_path_buf());
        Session::start(config).unwrap()
    }

    fn rc_step(edge: f64) -> Step {
        let alter = format!(
            "alter @v1[pwl] = [ 0 0 {:e} 0 {:e} 1 ]",
            edge,
            edge + 100e-12
        );
        step(
            &[
                &alter,
                "tran 1p 6n 0 1p",
                "meas tran tq when v(out)=0.5 rise=1",
                "meas tran tz when v(out)=2 rise=1",
            ],
            vec![measure("tq", false), measure("tz", true)],
        )
    }

    #[test]
    fn ngspice_crossing_follows_shift() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = rc(dir.path());
        let early = session.run(&rc_step(1e-9)).unwrap();
        let late = session.run(&rc_step(1.5e-9)).unwrap();
        let early_time = early.values["tq"].unwrap();
        let late_time = late.values["tq"].unwrap();
        assert!(early_time > 1e-9 && early_time < 3e-9, "{early_time}");
        assert_eq!(early.values["tz"], None);
        let shift = late_time - early_time;
        assert!((shift - 0.5e-9).abs() < 0.1e-12, "shift {shift}");

        let mut bogus = rc_step(1e-9);
        bogus.commands[0] = "alter @vbogus[pwl] = [ 0 0 1 1 ]".to_string();
        let error = session.run(&bogus).unwrap_err().to_string();
        assert!(
            error.contains("Error: no such device or model name vbogus"),
            "{error}"
        );
        let again = session.run(&rc_step(1e-9)).unwrap();
        assert!((again.values["tq"].unwrap() - early_time).abs() < 0.1e-12);
    }

    // At 20 ns echo's six digits would round both crossings to 0.1 ps, so a 0.25 ps shift
    // would read as 0.2 or 0.3 ps; meas's own seven digits leave 10 fs.
    #[test]
    fn ngspice_late_crossing_keeps_its_digits() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = rc(dir.path());
        let late = |edge: f64| {
            let mut step = rc_step(edge);
            step.commands[1] = "tran 1p 24n 0 1p".to_string();
            step
        };
        let first = session.run(&late(20e-9)).unwrap().values["tq"].unwrap();
        let second = session.run(&late(20e-9 + 0.25e-12)).unwrap().values["tq"].unwrap();
        assert!(first > 20e-9, "{first}");
        let shift = second - first;
        assert!((shift - 0.25e-12).abs() < 0.02e-12, "shift {shift}");
    }

    #[test]
    fn ngspice_required_missing_is_error() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = rc(dir.path());
        let mut required = rc_step(1e-9);
        required.measures[1].optional = false;
        let error = session.run(&required).unwrap_err().to_string();
        assert!(error.contains("Error: measure  tz"), "{error}");
    }

    fn resident_kb(pid: u32) -> u64 {
        let status = std::fs::read_to_string(format!("/proc/{pid}/status")).unwrap();
        let line = status
            .lines()
            .find(|line| line.starts_with("VmRSS:"))
            .expect("VmRSS in /proc status");
        line.split_whitespace().nth(1).unwrap().parse().unwrap()
    }

    #[test]
    fn ngspice_memory_stays_flat() {
        let dir = tempfile::tempdir().unwrap();
        let mut session = rc(dir.path());
        let pid = session.pid();
        let mut at_ten = 0;
        for number in 1..=200u64 {
            let edge = 1e-9 + (number % 7) as f64 * 10e-12;
            session.run(&rc_step(edge)).unwrap();
            if number == 10 {
                at_ten = resident_kb(pid);
            }
        }
        assert_eq!(session.pid(), pid);
        let at_end = resident_kb(pid);
        assert!(
            at_end < 2 * at_ten,
            "VmRSS {at_ten} kB at step 10, {at_end} kB at 200"
        );
    }
}
