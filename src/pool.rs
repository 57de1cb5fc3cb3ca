use std::collections::{BTreeMap, VecDeque};
use std::path::{Path, PathBuf};
use std::sync::{Mutex, atomic::{AtomicBool, Ordering}};

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::constraint::{self, History, Kind};
use crate::arcs::delay::{self, Transitions};
use crate::arcs::pulse::{self, Pulse};
use crate::arcs::{rest, Bench, SideState};
use crate::resolve::Job;
use crate::spice::{Session, SessionConfig};

// TASKS

// Each task walks a list of points, so a constraint search starts warm from its neighbour.
// Points are in seconds and farads; `row` says where the results go.
#[derive(Clone, Debug)]
pub enum Task {
    Constraint { kind: Kind, pin: usize, history: History, row: usize, slews: Vec<(f64, f64)>, start_ps: f64 },
    Pulse { pulse: Pulse, state: SideState, slews: Vec<f64>, start_ps: f64 },
    ClockDelay { row: usize, slew: f64, loads: Vec<f64> },
    AsyncDelay { pin: usize, state: SideState, row: usize, slew: f64, loads: Vec<f64> },
    Capacitance { pin: String },
    Leakage { asserted: bool, state: SideState },
}

#[derive(Debug)]
pub enum Output {
    Constraint(Vec<f64>),
    Pulse(Vec<(f64, bool)>),
    Delay(Vec<Transitions>),
    Capacitance(f64, f64),
    Leakage(String, f64),
}

// ONE TASK

pub fn run_task(bench: &mut Bench, task: &Task) -> Result<Output> {
    let cell = bench.cell.clone();
    match task {
        Task::Constraint { kind, pin, history, slews, start_ps, .. } => {
            let asynchronous = &cell.asynchronous[*pin];
            let mut values = Vec::new();
            let mut start = *start_ps;
            for (constrained, related) in slews {
                let found = constraint::search(bench, *kind, asynchronous, *constrained, *related, *history, start)?;
                start = found.value_ps;
                values.push(found.value_ps);
            }
            Ok(Output::Constraint(values))
        }
        Task::Pulse { pulse, state, slews, start_ps } => {
            let mut values = Vec::new();
            let mut start = *start_ps;
            for slew in slews {
                let found = pulse::search(bench, pulse, *state, *slew, start)?;
                start = found.value_ps;
                values.push((found.value_ps, found.at_floor));
            }
            Ok(Output::Pulse(values))
        }
        Task::ClockDelay { slew, loads, .. } => {
            let mut row = Vec::new();
            for load in loads {
                row.push(delay::clock_to_output(bench, *slew, *load)?);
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
    }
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
                                *bench = Some(start_bench(job, &self.deck, self.default_load, worker)?);
                            }
                            let b = bench.as_mut().ok_or_else(|| anyhow!("no bench"))?;
                            let out = run_task(b, &task).with_context(|| format!("{:?}", task))?;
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
    Ok(Bench { session, cell: job.cell.clone(), vdd: job.corner.vdd, step: job.kit.step_ps * 1e-12, largest_step: job.kit.largest_step_ps * 1e-12, default_load, references: BTreeMap::new(), trace: None })
}
