use std::collections::BTreeMap;

use anyhow::{anyhow, Result};
use serde_json::json;

use super::{establish_loaded, forced_value, pulse_reduce, response, settle_time, take, value, Bench, SideState, Spans};
use crate::cell::Asynchronous;
use crate::deck;
use crate::stimulus::ramp;
use crate::table::{Axis, Table};

// One output transition: delay from the input's 50% point and the output's 20% to 80% time,
// both in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Transition {
    pub delay: f64,
    pub slew: f64,
}

// Measured transitions keyed by (output pin, output rising).
pub type Transitions = BTreeMap<(String, bool), Transition>;

// Side states of an asynchronous delay: the value opposite to the one the pin forces, at
// either clock and data level.
pub fn asynchronous_states(pin: &Asynchronous) -> Vec<SideState> {
    let stored = !forced_value(pin);
    let mut states = Vec::new();
    for clock in [false, true] {
        for data in [false, true] {
            states.push(SideState { stored, clock, data });
        }
    }
    states
}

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
    let inputs = watches.iter().map(|w| (w.after, 2.0 * w.input_t50 - w.after)).collect();
    let spans = Spans { inputs, response: response(load), timed: names.clone() };
    let values = bench.run_spanned(waves, &loads, stop, &spans, "delay.sp", json!({ "outputs": outputs }), &measures)?;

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

// Clear or preset to output from a side state in which the pin changes the output.
pub fn asynchronous_to_output(bench: &mut Bench, pin: &Asynchronous, state: SideState, slew: f64, load: f64) -> Result<Transitions> {
    let cell = bench.cell.clone();
    let forced = forced_value(pin);
    if state.stored == forced {
        return Err(anyhow!("{}: the {} already holds the value it forces", pin.pin, pin.action));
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
            rising: cell.output_level(output, forced),
            after: t_edge - edge_ramp / 2.0,
            input_t50: t_edge,
        })
        .collect();
    measure(bench, &waves, load, stop, &watches)
}

// TABLES
// Axes in ns and pF from a grid in seconds and farads.
pub fn axes_ns(slews: &[f64], loads: &[f64]) -> Vec<Axis> {
    vec![
        Axis { variable: "input_net_transition".into(), index: slews.iter().map(|s| s * 1e9).collect() },
        Axis { variable: "total_output_net_capacitance".into(), index: loads.iter().map(|c| c * 1e12).collect() },
    ]
}

// The delay and slew tables of one output edge, in ns.
pub fn tables(rows: &[Vec<Transitions>], axes: &[Axis], pin: &str, rising: bool) -> Result<(Table, Table)> {
    let mut delays = Vec::new();
    let mut slews = Vec::new();
    for row in rows {
        for point in row {
            let t = point.get(&(pin.to_string(), rising)).ok_or_else(|| anyhow!("{pin} edge missing"))?;
            delays.push(t.delay * 1e9);
            slews.push(t.slew * 1e9);
        }
    }
    Ok((Table::new(axes.to_vec(), delays)?, Table::new(axes.to_vec(), slews)?))
}

// The slowest side state at one load: largest delay, and largest slew.
pub fn slowest_state(states: &[Vec<Transitions>], load: usize) -> Result<Transitions> {
    let mut merged = Transitions::new();
    let keys: Vec<_> = states[0][load].keys().cloned().collect();
    for key in keys {
        let delays: Vec<f64> = states.iter().map(|s| s[load][&key].delay).collect();
        let slews: Vec<f64> = states.iter().map(|s| s[load][&key].slew).collect();
        merged.insert(key, Transition { delay: pulse_reduce::slowest(&delays)?, slew: pulse_reduce::slowest(&slews)? });
    }
    Ok(merged)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::KitName;
    use std::path::PathBuf;

    fn pin(cell: &str, name: &str) -> Asynchronous {
        let desc = crate::cell::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")), KitName::Sky130, cell).unwrap();
        desc.asynchronous.into_iter().find(|a| a.pin == name).unwrap()
    }

    #[test]
    fn clear_starts_from_a_one_and_preset_from_a_zero() {
        let clear = asynchronous_states(&pin("sky130_fd_sc_hd__dfbbp_1", "RESET_B"));
        let preset = asynchronous_states(&pin("sky130_fd_sc_hd__dfbbp_1", "SET_B"));
        assert_eq!(clear.len(), 4);
        assert_eq!(preset.len(), 4);
        assert!(clear.iter().all(|s| s.stored));
        assert!(preset.iter().all(|s| !s.stored));
        assert_eq!(asynchronous_states(&pin("sky130_fd_sc_hd__dfstp_2", "SET_B")), preset);
    }
}
