use std::collections::BTreeMap;

use anyhow::{anyhow, Result};
use serde_json::json;

use super::{establish_loaded, settle_time, take, value, Bench, SideState};
use crate::cell::Asynchronous;
use crate::deck;
use crate::stimulus::ramp;

// One output transition: delay from the input's 50% point and the output's 20% to 80% time,
// both in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transition {
    pub delay: f64,
    pub slew: f64,
}

// Measured transitions keyed by (output pin, output rising).
pub type Transitions = BTreeMap<(String, bool), Transition>;

struct Watch {
    name: String,
    pin: String,
    rising: bool,
    after: f64,
    input_t50: f64,
}

fn measure(bench: &mut Bench, waves: &[crate::stimulus::Wave], load: f64, stop: f64, watches: &[Watch]) -> Result<Transitions> {
    let cell = bench.cell.clone();
    let vdd = bench.vdd;
    let outputs: Vec<_> = watches
        .iter()
        .map(|w| {
            // For a falling output the 80% level is crossed first, so t20 and t80 keep their
            // voltage names and the slew is their distance.
            json!({
                "name": w.name,
                "node": w.pin,
                "sense": if w.rising { "rise" } else { "fall" },
                "after": deck::num(w.after),
                "mid": deck::num(0.5 * vdd),
                "low": deck::num(0.2 * vdd),
                "high": deck::num(0.8 * vdd),
            })
        })
        .collect();
    let mut names: Vec<String> = Vec::new();
    for w in watches {
        for suffix in ["t50", "t20", "t80"] {
            names.push(format!("{}_{}", w.name, suffix));
        }
    }
    let measures: Vec<(&str, bool)> = names.iter().map(|n| (n.as_str(), false)).collect();
    let loads: Vec<(String, f64)> = cell.outputs.iter().map(|o| (o.pin.clone(), load)).collect();
    let values = bench.run(waves, &loads, stop, "delay.sp", json!({ "outputs": outputs }), &measures)?;

    let mut out = Transitions::new();
    for w in watches {
        let t50 = value(&values, &format!("{}_t50", w.name))?;
        let t20 = value(&values, &format!("{}_t20", w.name))?;
        let t80 = value(&values, &format!("{}_t80", w.name))?;
        let slew = (t80 - t20).abs();
        out.insert((w.pin.clone(), w.rising), Transition { delay: t50 - w.input_t50, slew });
    }
    Ok(out)
}

// Clock to output: one transient clocks a 1 in and then a 0, so each point gives both edges.
pub fn clock_to_output(bench: &mut Bench, slew: f64, load: f64) -> Result<Transitions> {
    let cell = bench.cell.clone();
    let (mut waves, ready) = establish_loaded(&cell, SideState { stored: false, clock: false, data: true }, load)?;
    let edge_ramp = ramp(slew);
    let settle = settle_time(load);
    let t_rise = ready + edge_ramp;
    let t_fall = t_rise + edge_ramp + settle;
    let t_data = t_fall + edge_ramp / 2.0 + super::GAP / 2.0;
    let t_second = t_data + super::GAP / 2.0 + edge_ramp;
    let stop = t_second + edge_ramp / 2.0 + settle;

    let clock = take(&mut waves, &cell.clock)?.to(true, t_rise, slew).to(false, t_fall, slew).to(true, t_second, slew);
    let data = take(&mut waves, &cell.data)?.to(false, t_data, super::PREAMBLE_SLEW);
    waves.push(clock);
    waves.push(data);

    let mut watches = Vec::new();
    for (k, output) in cell.outputs.iter().enumerate() {
        for (stored, t_edge) in [(true, t_rise), (false, t_second)] {
            let rising = cell.output_level(output, stored);
            watches.push(Watch {
                name: format!("o{}{}", k, if stored { "a" } else { "b" }),
                pin: output.pin.clone(),
                rising,
                after: t_edge - edge_ramp / 2.0,
                input_t50: t_edge,
            });
        }
    }
    measure(bench, &waves, load, stop, &watches)
}

// Clear (or preset) to output from a side state in which the pin changes the output.
pub fn asynchronous_to_output(bench: &mut Bench, pin: &Asynchronous, state: SideState, slew: f64, load: f64) -> Result<Transitions> {
    let cell = bench.cell.clone();
    if pin.action != "clear" || !state.stored {
        return Err(anyhow!("{}: only a clear from a stored 1 is built", pin.pin));
    }
    let (mut waves, ready) = establish_loaded(&cell, state, load)?;
    let edge_ramp = ramp(slew);
    let t_edge = ready + edge_ramp;
    let stop = t_edge + edge_ramp / 2.0 + settle_time(load);
    let wave = take(&mut waves, &pin.pin)?.to(false, t_edge, slew);
    waves.push(wave);

    let watches: Vec<Watch> = cell
        .outputs
        .iter()
        .enumerate()
        .map(|(k, output)| Watch {
            name: format!("o{k}"),
            pin: output.pin.clone(),
            rising: cell.output_level(output, false),
            after: t_edge - edge_ramp / 2.0,
            input_t50: t_edge,
        })
        .collect();
    measure(bench, &waves, load, stop, &watches)
}
