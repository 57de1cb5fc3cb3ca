use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, atomic::{AtomicBool, Ordering}};

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::constraint::{self, History, Kind};
use crate::arcs::delay::{self, Transitions};
use crate::arcs::pulse::{self, Pulse};
use crate::arcs::{rest, Bench, SideState};
use crate::resolve::Job;
use crate::search::{search_table, Start};
use crate::spice::{Session, SessionConfig};

// TASKS

// Each task walks a list of points, so a search starts warm from its neighbours. A constraint
// task is a whole table of (constrained, related) slews, row by row, or a single point, and
// `start` places its first point. A pulse task takes a start per slew where `starts` has one;
// without starts it begins at the floor and each point starts from the one before. Points are
// in seconds and farads; `row` says where the results go.
#[derive(Clone, Debug)]
pub enum Task {
    Constraint { kind: Kind, pin: usize, history: History, scan: Option<bool>, row: usize, slews: Vec<Vec<(f64, f64)>>, start: Start },
    Pulse { pulse: Pulse, state: SideState, slews: Vec<f64>, loads: Vec<f64>, starts: Vec<Start> },
    ClockDelay { scan: Option<bool>, row: usize, slew: f64, loads: Vec<f64> },
    // a latch's D to output while GATE is open
    DataDelay { row: usize, slew: f64, loads: Vec<f64> },
    AsyncDelay { pin: usize, state: SideState, row: usize, slew: f64, loads: Vec<f64> },
    Capacitance { pin: String },
    Leakage { asserted: Option<usize>, state: SideState },
    ClearPreset { stored: bool },
    // one clock edge from a stored value at the given data pin levels
    NextState { stored: bool, levels: Vec<(String, bool)> },
}

#[derive(Debug)]
pub enum Output {
    Constraint(Vec<Vec<f64>>),
    Pulse(Vec<(f64, bool)>),
    Delay(Vec<Transitions>),
    Capacitance(f64, f64),
    Leakage(String, f64),
    Levels(Vec<(String, f64)>),
}

// The single value of a one-point task, or none where the task returned none or several.
pub fn only<T>(list: Vec<T>) -> Option<T> {
    let mut list = list.into_iter();
    match (list.next(), list.next()) {
        (Some(first), None) => Some(first),
        _ => None,
    }
}

// A point as the Liberty index prints it, in ns.
pub fn shown(point: &[f64]) -> String {
    point.iter().map(|x| crate::table::six_decimals(*x)).collect::<Vec<_>>().join(", ")
}

// ONE TASK

pub fn run_task(bench: &mut Bench, task: &Task) -> Result<Output> {
    let cell = bench.cell.clone();
    match task {
        Task::Constraint { kind, pin, history, scan, slews, start, .. } => {
            let asynchronous = &cell.asynchronous[*pin];
            let values = search_table(slews, *start, |(constrained, related), start| {
                Ok(constraint::search(bench, *kind, asynchronous, *constrained, *related, *history, *scan, start)?.value_ps)
            })?;
            Ok(Output::Constraint(values))
        }
        Task::Pulse { pulse, state, slews, loads, starts } => {
            if !starts.is_empty() && starts.len() != slews.len() {
                bail!("a pulse task of {} slews has {} starts", slews.len(), starts.len());
            }
            let mut values = Vec::new();
            let mut start = Start::wide(0.0);
            for (i, slew) in slews.iter().enumerate() {
                if let Some(own) = starts.get(i) {
                    start = *own;
                }
                let found = pulse::search_loads(bench, pulse, *state, *slew, loads, start)?;
                start = Start::wide(found.0);
                values.push(found);
            }
            Ok(Output::Pulse(values))
        }
        Task::ClockDelay { scan, slew, loads, .. } => {
            let mut row = Vec::new();
            for load in loads {
                row.push(delay::clock_to_output(bench, *scan, *slew, *load)?);
            }
            Ok(Output::Delay(row))
        }
        Task::DataDelay { slew, loads, .. } => {
            let mut row = Vec::new();
            for load in loads {
                row.push(delay::data_to_output(bench, *slew, *load)?);
            }
            Ok(Output::Delay(row))
        }
        Task::AsyncDelay { pin, state, slew, loads, .. } => {
            let mut row = Vec::new();
            for load in loads {
                row.push(delay::asynchronous_to_output(bench, &cell.asynchronous[*pin], *state, *slew, *load)?);
            }
            Ok(Output::Delay(row))
        }
        Task::Capacitance { pin } => {
            let (rise, fall) = rest::capacitance(bench, pin)?;
            Ok(Output::Capacitance(rise, fall))
        }
        Task::Leakage { asserted, state } => {
            let (when, power) = rest::leakage(bench, *asserted, *state)?;
            Ok(Output::Leakage(when, power))
        }
        Task::ClearPreset { stored } => Ok(Output::Levels(rest::both_asserted(bench, *stored)?)),
        Task::NextState { stored, levels } => Ok(Output::Levels(vec![(cell.primary_output().pin.clone(), rest::captured(bench, *stored, levels)?)])),
    }
}

// COST BY FAMILY
// ngspice CPU and transients of the tasks of each family, from each worker's own session.
// A restart inside a task counts in that task's family; the first load of each session is a
// family of its own.

#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct FamilyCost {
    pub points: u64,
    pub transients: u64,
    pub cpu_seconds: f64,
}

impl FamilyCost {
    pub fn transients_per_point(&self) -> Option<f64> {
        (self.points > 0).then(|| self.transients as f64 / self.points as f64)
    }
}

pub const SESSION_START: &str = "session start";

static COSTS: Mutex<BTreeMap<String, FamilyCost>> = Mutex::new(BTreeMap::new());

pub fn family(task: &Task) -> String {
    match task {
        Task::Constraint { kind, history, scan, .. } => {
            let state = match history {
                History::Rest => "clock at rest",
                History::Pulse { .. } => "clock pulse",
            };
            let level = scan.map(|high| format!(", scan enable {}", u8::from(high))).unwrap_or_default();
            format!("{}, {state}{level}", match kind {
                Kind::Recovery => "recovery",
                Kind::Removal => "removal",
            })
        }
        Task::Pulse { .. } => "pulse".into(),
        Task::ClockDelay { .. } | Task::DataDelay { .. } => "delay".into(),
        Task::AsyncDelay { .. } => "asynchronous delay".into(),
        Task::Capacitance { .. } | Task::Leakage { .. } | Task::ClearPreset { .. } => "capacitance and leakage".into(),
        Task::NextState { .. } => "next state".into(),
    }
}

pub fn points(task: &Task) -> u64 {
    match task {
        Task::Constraint { slews, .. } => slews.iter().map(|row| row.len() as u64).sum(),
        Task::Pulse { slews, loads, .. } => (slews.len() * loads.len()) as u64,
        Task::ClockDelay { loads, .. } | Task::DataDelay { loads, .. } | Task::AsyncDelay { loads, .. } => loads.len() as u64,
        Task::Capacitance { .. } | Task::Leakage { .. } | Task::ClearPreset { .. } | Task::NextState { .. } => 1,
    }
}

fn add_cost(costs: &mut BTreeMap<String, FamilyCost>, family: &str, points: u64, transients: u64, cpu_seconds: f64) {
    let entry = costs.entry(family.to_string()).or_default();
    entry.points += points;
    entry.transients += transients;
    entry.cpu_seconds += cpu_seconds;
}

fn record(family: &str, points: u64, transients: u64, cpu_seconds: f64) -> Result<()> {
    let mut costs = COSTS.lock().map_err(|_| anyhow!("costs poisoned"))?;
    add_cost(&mut costs, family, points, transients, cpu_seconds);
    Ok(())
}

// Every family this process has run so far.
pub fn costs() -> Result<BTreeMap<String, FamilyCost>> {
    Ok(COSTS.lock().map_err(|_| anyhow!("costs poisoned"))?.clone())
}

// Runs one task and books its session's CPU and transients to the task's family.
fn run_counted(bench: &mut Bench, task: &Task) -> Result<Output> {
    let cpu = bench.session.cpu_seconds()?;
    let transients = bench.session.transients();
    let out = run_task(bench, task)?;
    record(&family(task), points(task), bench.session.transients() - transients, bench.session.cpu_seconds()? - cpu)?;
    Ok(out)
}

// POOL
// One ngspice session per worker, each in its own run folder. The first error stops the
// other workers after their current task, and the cell is not written.
pub fn run_pool(job: &Job, deck: &Path, default_load: f64, list: Vec<Task>, jobs: usize) -> Result<Vec<(Task, Output)>> {
    Pool::new(job, deck, default_load, jobs).run(list)
}

// Workers keep their sessions between batches, so a refinement round does not pay the model
// load again.
pub struct Pool<'a> {
    job: &'a Job,
    deck: PathBuf,
    default_load: f64,
    benches: Vec<Mutex<Option<Bench>>>,
}

impl<'a> Pool<'a> {
    pub fn cell(&self) -> &'a crate::cell::CellDesc {
        &self.job.cell
    }

    pub fn job(&self) -> &'a Job {
        self.job
    }

    pub fn new(job: &'a Job, deck: &Path, default_load: f64, jobs: usize) -> Pool<'a> {
        Pool { job, deck: deck.to_path_buf(), default_load, benches: (0..jobs.max(1)).map(|_| Mutex::new(None)).collect() }
    }

    // A free worker takes the next task. No step depends on the steps its session ran
    // before, which the session test and `make workers` hold, so a table is the same for any
    // worker count and any order the tasks happen to run in.
    pub fn run(&self, list: Vec<Task>) -> Result<Vec<(Task, Output)>> {
        let job = self.job;
        let total = list.len();
        let workers = self.benches.len().min(total.max(1));
        let queue: Mutex<VecDeque<Task>> = Mutex::new(list.into_iter().collect());
        let results = Mutex::new(Vec::new());
        let errors = Mutex::new(Vec::new());
        let stop = AtomicBool::new(false);
        std::thread::scope(|scope| {
            for worker in 0..workers {
                let queue = &queue;
                let results = &results;
                let errors = &errors;
                let stop = &stop;
                let slot = &self.benches[worker];
                scope.spawn(move || {
                    let outcome = (|| -> Result<()> {
                        let mut bench = slot.lock().map_err(|_| anyhow!("bench poisoned"))?;
                        loop {
                            if stop.load(Ordering::SeqCst) {
                                return Ok(());
                            }
                            let task = match queue.lock().map_err(|_| anyhow!("queue poisoned"))?.pop_front() {
                                Some(t) => t,
                                None => return Ok(()),
                            };
                            if bench.is_none() {
                                let started = start_bench(job, &self.deck, self.default_load, worker)?;
                                record(SESSION_START, 0, 0, started.session.cpu_seconds()?)?;
                                *bench = Some(started);
                            }
                            let b = bench.as_mut().ok_or_else(|| anyhow!("no bench"))?;
                            let out = run_counted(b, &task).with_context(|| format!("{:?}", task))?;
                            let mut done = results.lock().map_err(|_| anyhow!("results poisoned"))?;
                            done.push((task, out));
                            eprintln!("{} {}: {}/{} tasks", job.cell.cell, job.corner.name, done.len(), total);
                        }
                    })();
                    if let Err(e) = outcome {
                        stop.store(true, Ordering::SeqCst);
                        if let Ok(mut list) = errors.lock() {
                            list.push(format!("worker {worker}: {e:#}"));
                        }
                    }
                });
            }
        });
        let errors = errors.into_inner().map_err(|_| anyhow!("errors poisoned"))?;
        if !errors.is_empty() {
            bail!("{} at {}: {}", job.cell.cell, job.corner.name, errors.join("\n"));
        }
        results.into_inner().map_err(|_| anyhow!("results poisoned"))
    }
}

pub fn start_bench(job: &Job, deck: &Path, default_load: f64, worker: usize) -> Result<Bench> {
    let dir = job.run_dir.join(format!("w{worker}"));
    std::fs::create_dir_all(&dir)?;
    if let Some(init) = job.kit.spiceinit_path()? {
        std::fs::copy(&init, dir.join(".spiceinit"))?;
    }
    let mut config = SessionConfig::new(deck.to_path_buf(), dir.clone());
    config.env = job.kit.spice_env.iter().map(|(k, v)| (k.clone(), v.clone())).collect();
    let mut session = Session::start(config)?;
    session.keep_log(dir.join("session.log"))?;
    Ok(Bench { session, cell: job.cell.clone(), vdd: job.corner.vdd, step: job.kit.step_ps * 1e-12, largest_step: job.kit.largest_step_ps * 1e-12, loose_step: job.kit.loose_step_ps.map(|ps| ps * 1e-12), default_load, references: BTreeMap::new(), trace: None })
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::pulse::Pulse;

    // Two rows of `columns` points.
    fn constraint(kind: Kind, history: History, columns: usize) -> Task {
        Task::Constraint { kind, pin: 0, history, scan: None, row: 0, slews: vec![vec![(1e-11, 1e-11); columns]; 2], start: Start::wide(0.0) }
    }

    #[test]
    fn families_name_the_arc_and_the_clock_history() {
        assert_eq!(family(&constraint(Kind::Recovery, History::Rest, 1)), "recovery, clock at rest");
        assert_eq!(family(&constraint(Kind::Removal, History::Pulse { slew: 1e-11 }, 1)), "removal, clock pulse");
        assert_eq!(family(&Task::ClockDelay { scan: None, row: 0, slew: 1e-11, loads: vec![1e-15; 3] }), "delay");
        assert_eq!(family(&Task::Capacitance { pin: "D".into() }), "capacitance and leakage");
        let pulse = Task::Pulse { pulse: Pulse::ClockHigh, state: SideState { stored: false, clock: false, data: true, scan: None }, slews: vec![1e-11; 4], loads: vec![5e-16, 1.7e-13], starts: Vec::new() };
        assert_eq!(family(&pulse), "pulse");
        assert_eq!(points(&pulse), 8);
        assert_eq!(points(&constraint(Kind::Recovery, History::Rest, 7)), 14);
    }

    #[test]
    fn only_takes_exactly_one_value() {
        assert_eq!(only(vec![vec![3.0]]).and_then(only), Some(3.0));
        assert_eq!(only(Vec::<Vec<f64>>::new()), None);
        assert_eq!(only(vec![Vec::<f64>::new()]).and_then(only), None);
        assert_eq!(only(vec![1.0, 2.0]), None);
    }

    #[test]
    fn costs_add_up_per_family() {
        let mut costs = BTreeMap::new();
        add_cost(&mut costs, "delay", 3, 3, 1.5);
        add_cost(&mut costs, "recovery, clock at rest", 2, 19, 7.0);
        add_cost(&mut costs, "delay", 5, 5, 2.0);
        assert_eq!(costs["delay"], FamilyCost { points: 8, transients: 8, cpu_seconds: 3.5 });
        assert_eq!(costs["recovery, clock at rest"].transients_per_point(), Some(9.5));
        assert_eq!(FamilyCost::default().transients_per_point(), None);
    }
}
