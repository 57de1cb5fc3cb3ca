use anyhow::{bail, Result};
use serde_json::json;

use super::{establish, take, value, Bench, SideState};
use crate::deck;
use crate::stimulus::ramp;

// Input slew for the capacitance runs, in seconds.
pub const CAPACITANCE_SLEW: f64 = 0.1e-9;
const CHARGE_WINDOW: f64 = 1.0e-9;

// Rise and fall capacitance of one input, in farads: the charge its source delivers over
// each edge divided by the swing. The other inputs rest with the cell holding a 0.
pub fn capacitance(bench: &mut Bench, pin: &str) -> Result<(f64, f64)> {
    let cell = bench.cell.clone();
    let (mut waves, ready) = establish(&cell, SideState { stored: false, clock: false, data: false })?;
    let edge_ramp = ramp(CAPACITANCE_SLEW);
    let t_rise;
    let t_fall;
    let wave = take(&mut waves, pin)?;
    let start_high = wave.level_at_end();
    let first = ready + edge_ramp;
    let second = first + edge_ramp + CHARGE_WINDOW;
    if start_high {
        t_fall = first;
        t_rise = second;
        waves.push(wave.to(false, t_fall, CAPACITANCE_SLEW).to(true, t_rise, CAPACITANCE_SLEW));
    } else {
        t_rise = first;
        t_fall = second;
        waves.push(wave.to(true, t_rise, CAPACITANCE_SLEW).to(false, t_fall, CAPACITANCE_SLEW));
    }
    let stop = second + edge_ramp / 2.0 + CHARGE_WINDOW;
    let context = json!({
        "source": format!("vpin_{}", pin.to_ascii_lowercase()),
        "rise_from": deck::num(t_rise - edge_ramp / 2.0),
        "rise_to": deck::num(t_rise + edge_ramp / 2.0 + CHARGE_WINDOW * 0.9),
        "fall_from": deck::num(t_fall - edge_ramp / 2.0),
        "fall_to": deck::num(t_fall + edge_ramp / 2.0 + CHARGE_WINDOW * 0.9),
    });
    let values = bench.run(&waves, &[], stop, "capacitance.sp", context, &[("qrise", false), ("qfall", false)])?;
    let rise = charge_to_capacitance(value(&values, "qrise")?, bench.vdd);
    let fall = charge_to_capacitance(value(&values, "qfall")?, bench.vdd);
    if !(rise > 0.0 && fall > 0.0) {
        bail!("{pin}: no input charge measured");
    }
    Ok((rise, fall))
}

// The source delivers the charge on the rising edge and takes it back on the falling one,
// so the sign is dropped.
pub fn charge_to_capacitance(charge: f64, vdd: f64) -> f64 {
    charge.abs() / vdd
}

// States for leakage: the asynchronous pins asserted, then each stored value with both clock
// levels and both data levels that keep it.
pub fn leakage_states() -> Vec<(bool, SideState)> {
    let mut states = vec![(true, SideState { stored: false, clock: false, data: false })];
    for (stored, clock, data) in [
        (false, false, false),
        (false, true, false),
        (true, false, true),
        (true, true, true),
        (false, false, true),
        (true, true, false),
    ] {
        states.push((false, SideState { stored, clock, data }));
    }
    states
}

// Floating inner nodes drift for microseconds at picoamp leakage, so the supply current is
// averaged over the last 0.2 ms of a 1 ms rest, with the time step let grow to 0.1 ms.
pub const REST_FROM: f64 = 0.8e-3;
const REST_TO: f64 = 1.0e-3;
const REST_STEP: f64 = 0.1e-9;
const REST_MAX_STEP: f64 = 0.1e-3;

// Supply power at rest, in watts, and the Liberty when condition of the state.
pub fn leakage(bench: &mut Bench, asserted: bool, state: SideState) -> Result<(String, f64)> {
    let cell = bench.cell.clone();
    let (mut waves, ready) = establish(&cell, state)?;
    let mut when = vec![state.when(&cell)];
    for pin in &cell.asynchronous {
        let wave = take(&mut waves, &pin.pin)?;
        if asserted {
            waves.push(wave.to(false, ready + super::GAP / 2.0, super::PREAMBLE_SLEW));
            when.push(format!("!{}", pin.pin));
        } else {
            waves.push(wave);
            when.push(pin.pin.clone());
        }
    }
    let stored = state.stored && !asserted;
    let q = cell.primary_output().pin.clone();
    when.push(if cell.output_level(cell.primary_output(), stored) { q.clone() } else { format!("!{q}") });

    let supplies: Vec<_> = cell
        .supplies
        .iter()
        .filter(|(_, s)| s.voltage == "vdd")
        .map(|(name, _)| json!({"name": format!("i_{}", name.to_ascii_lowercase()), "source": format!("vsupply_{}", name.to_ascii_lowercase())}))
        .collect();
    let from = ready + REST_FROM;
    let to = ready + REST_TO;
    let names: Vec<String> = supplies.iter().map(|s| s["name"].as_str().unwrap_or_default().to_string()).collect();
    let mut measures: Vec<(&str, bool)> = names.iter().map(|n| (n.as_str(), false)).collect();
    measures.push(("qend", false));
    let context = json!({"supplies": supplies, "from": deck::num(from), "to": deck::num(to), "q": q});
    let step = bench.step;
    bench.step = REST_STEP;
    let values = bench.run_stepped(&waves, &[], to + 10e-12, Some(REST_MAX_STEP), "leakage.sp", context, &measures);
    bench.step = step;
    let values = values?;
    if !bench.settled(value(&values, "qend")?, cell.output_level(cell.primary_output(), stored)) {
        bail!("{}: leakage state {} not reached", cell.cell, when.join("&"));
    }
    let mut power = 0.0;
    for name in &names {
        // A source that delivers current shows a negative branch current in ngspice.
        power += -value(&values, name)? * bench.vdd;
    }
    when.sort();
    Ok((when.join("&"), power))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn capacitance_by_hand() {
        // 3.6 fC over a 1.8 V swing is 2 fF, either sign of charge.
        assert!((charge_to_capacitance(3.6e-15, 1.8) - 2e-15).abs() < 1e-24);
        assert!((charge_to_capacitance(-3.6e-15, 1.8) - 2e-15).abs() < 1e-24);
    }

    #[test]
    fn leakage_states_are_distinct_and_include_the_asserted_one() {
        let states = leakage_states();
        assert!(states.iter().any(|(asserted, _)| *asserted));
        for (i, a) in states.iter().enumerate() {
            for b in &states[i + 1..] {
                assert_ne!(a, b);
            }
        }
    }
}
