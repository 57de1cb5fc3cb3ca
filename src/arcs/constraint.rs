use anyhow::{bail, Result};

use super::Bench;
use crate::cell::Asynchronous;
use crate::search::{bisect, Probe, SearchOptions, SearchResult};
use crate::stimulus::{ramp, Wave};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Recovery,
    Removal,
}

impl Kind {
    pub fn timing_type(&self) -> &'static str {
        match self {
            Kind::Recovery => "recovery_rising",
            Kind::Removal => "removal_rising",
        }
    }
}

// One simulated separation, in seconds: for recovery the release edge leads the clock edge
// by it, for removal the clock edge leads the release by it (the Liberty sign convention).
pub struct Outcome {
    pub probe: Probe,
    pub delay: Option<f64>,
}

// The data pin is driven opposite to the value the pin forces, so a taken clock edge shows on Q.
fn capture_level(pin: &Asynchronous) -> bool {
    pin.action == "clear"
}

pub fn simulate(
    bench: &mut Bench,
    kind: Kind,
    pin: &Asynchronous,
    constrained_slew: f64,
    related_slew: f64,
    separation: f64,
    reference: Option<f64>,
) -> Result<Outcome> {
    let cell = bench.cell.clone();
    let forced = !capture_level(pin);

    // No preamble: the pin under test is asserted from time zero, so the operating point
    // already holds the forced value in master and slave, and the window is only the event.
    let constrained_ramp = ramp(constrained_slew);
    let related_ramp = ramp(related_slew);
    let base = super::START + constrained_ramp.max(related_ramp);
    let (t_release, t_clock) = match kind {
        Kind::Recovery => {
            let t_release = base + (-separation).max(0.0);
            (t_release, t_release + separation)
        }
        Kind::Removal => {
            let t_clock = base + (-separation).max(0.0);
            (t_clock + separation, t_clock)
        }
    };
    let mut waves = vec![
        Wave::new(&pin.pin, false).to(true, t_release, constrained_slew),
        Wave::new(&cell.clock, false).to(true, t_clock, related_slew),
        Wave::steady(&cell.data, capture_level(pin)),
    ];
    for other in cell.asynchronous.iter().filter(|a| a.pin != pin.pin) {
        waves.push(Wave::steady(&other.pin, true));
    }

    let last = (t_release + constrained_ramp / 2.0).max(t_clock + related_ramp / 2.0);
    let stop = last + super::SETTLE;
    let watch = (t_clock - related_ramp / 2.0).min(t_release - constrained_ramp / 2.0);
    let capture = bench.capture(&waves, watch, stop)?;

    match kind {
        Kind::Recovery => {
            let captured = bench.switched(&capture, !forced)?;
            let delay = capture.crossing.map(|t| t - t_clock);
            let in_time = super::within_push_out(reference, delay);
            Ok(Outcome { probe: Probe { pass_fail: captured, second: captured && in_time }, delay })
        }
        Kind::Removal => {
            let kept = bench.settled(capture.end, forced);
            let excursion = if forced { bench.vdd - capture.lowest } else { capture.highest };
            let quiet = super::within_glitch(excursion, bench.vdd);
            Ok(Outcome { probe: Probe { pass_fail: kept, second: kept && quiet }, delay: None })
        }
    }
}

// A wide margin for the push-out reference: far from the race on either side.
pub fn wide_separation(constrained_slew: f64, related_slew: f64) -> f64 {
    1.0e-9 + ramp(constrained_slew) + ramp(related_slew)
}

// Recovery's wide-margin clock-to-Q at one point, measured once a bench. The key holds both
// slews, so a value never depends on which point the bench searched first.
pub fn reference(bench: &mut Bench, pin: &Asynchronous, constrained_slew: f64, related_slew: f64) -> Result<f64> {
    let key = (pin.pin.clone(), constrained_slew.to_bits(), related_slew.to_bits());
    if let Some(d) = bench.references.get(&key) {
        return Ok(*d);
    }
    let wide = wide_separation(constrained_slew, related_slew);
    let outcome = simulate(bench, Kind::Recovery, pin, constrained_slew, related_slew, wide, None)?;
    match outcome.delay {
        Some(d) if outcome.probe.pass_fail => {
            bench.references.insert(key, d);
            Ok(d)
        }
        _ => bail!("{}: no capture at the wide separation {:.3e} s", pin.pin, wide),
    }
}

pub fn search(
    bench: &mut Bench,
    kind: Kind,
    pin: &Asynchronous,
    constrained_slew: f64,
    related_slew: f64,
    start_ps: f64,
) -> Result<SearchResult> {
    let reference = match kind {
        Kind::Recovery => Some(reference(bench, pin, constrained_slew, related_slew)?),
        Kind::Removal => None,
    };
    let options = SearchOptions { resolution_ps: super::RESOLUTION_PS, ..SearchOptions::default() };
    bisect(
        |ps| Ok(simulate(bench, kind, pin, constrained_slew, related_slew, ps * 1e-12, reference)?.probe),
        start_ps,
        &options,
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::rest::leakage;
    use crate::arcs::SideState;
    use crate::deck::write_deck;
    use crate::pool::start_bench;
    use crate::resolve::{constraint_slews, grids, kind_index, resolve, test_request};
    use std::path::{Path, PathBuf};

    // Printed values of the last step in a session log, as ngspice wrote them.
    fn last_values(log: &Path) -> Vec<String> {
        let text = std::fs::read_to_string(log).unwrap();
        let start = text.rfind("out GARACE_VALUES").expect("a values tag in the session log");
        text[start..]
            .lines()
            .filter(|line| line.starts_with("out ") && line.contains(" = "))
            .map(str::to_string)
            .collect()
    }

    // SESSION HISTORY
    // One recovery step near the boundary in a fresh session, and the same step after a
    // leakage step (gear, a 1 ms rest) and a recovery point at another constrained slew with
    // the same related slew. Both sessions load the sky130 plain deck at once, about 15 s.
    #[test]
    fn step_gives_the_same_values_after_an_unrelated_step() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let build = tempfile::tempdir().unwrap();
        let job = resolve(&test_request(&root, build.path(), "tt_025C_1v80")).unwrap();
        let deck = write_deck(&job, "plain").unwrap();
        let grids = grids(&job).unwrap();
        let load = grids.constraint_load().unwrap();
        let axes = &grids.constraint_axes[0][kind_index(Kind::Recovery)];
        let point = constraint_slews(axes, 0, 0);
        let other = (0..axes[0].index.len())
            .flat_map(|first| (0..axes[1].index.len()).map(move |second| (first, second)))
            .map(|(first, second)| constraint_slews(axes, first, second))
            .find(|(constrained, related)| *related == point.1 && *constrained != point.0)
            .expect("a point that shares the related slew");
        let pin = job.cell.asynchronous[0].clone();
        let separation = -150e-12;

        let step = |bench: &mut Bench| {
            let reference = reference(bench, &pin, point.0, point.1).unwrap();
            let outcome = simulate(bench, Kind::Recovery, &pin, point.0, point.1, separation, Some(reference)).unwrap();
            (reference, outcome.probe, outcome.delay)
        };
        let (fresh, after) = std::thread::scope(|scope| {
            let fresh = scope.spawn(|| {
                let mut bench = start_bench(&job, &deck, load, 0).unwrap();
                step(&mut bench)
            });
            let after = scope.spawn(|| {
                let mut bench = start_bench(&job, &deck, load, 1).unwrap();
                leakage(&mut bench, false, SideState { stored: true, clock: true, data: true }).unwrap();
                reference(&mut bench, &pin, other.0, other.1).unwrap();
                simulate(&mut bench, Kind::Recovery, &pin, other.0, other.1, separation, None).unwrap();
                step(&mut bench)
            });
            (fresh.join().unwrap(), after.join().unwrap())
        });
        assert_eq!(fresh, after);
        let values = |worker: &str| last_values(&job.run_dir.join(worker).join("session.log"));
        let (fresh_values, after_values) = (values("w0"), values("w1"));
        assert!(fresh_values.len() >= 6, "{fresh_values:?}");
        assert_eq!(fresh_values, after_values);
    }
}
