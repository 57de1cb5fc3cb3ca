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

pub fn search(
    bench: &mut Bench,
    kind: Kind,
    pin: &Asynchronous,
    constrained_slew: f64,
    related_slew: f64,
    start_ps: f64,
) -> Result<SearchResult> {
    let reference = match kind {
        Kind::Recovery => {
            let key = (pin.pin.clone(), constrained_slew.to_bits(), related_slew.to_bits());
            match bench.references.get(&key) {
                Some(d) => Some(*d),
                None => {
                    let wide = wide_separation(constrained_slew, related_slew);
                    let outcome = simulate(bench, kind, pin, constrained_slew, related_slew, wide, None)?;
                    match outcome.delay {
                        Some(d) if outcome.probe.pass_fail => {
                            bench.references.insert(key, d);
                            Some(d)
                        }
                        _ => bail!("{}: no capture at the wide separation {:.3e} s", pin.pin, wide),
                    }
                }
            }
        }
        Kind::Removal => None,
    };
    let options = SearchOptions { resolution_ps: super::RESOLUTION_PS, ..SearchOptions::default() };
    bisect(
        |ps| Ok(simulate(bench, kind, pin, constrained_slew, related_slew, ps * 1e-12, reference)?.probe),
        start_ps,
        &options,
    )
}
