use anyhow::{anyhow, bail, Result};

use super::{establish_loaded, forced_value, pulse_reduce, settle_time, take, Bench, SideState};
use crate::cell::{Asynchronous, CellDesc};
use crate::search::{bisect, Probe, SearchOptions, SearchResult, Start};
use crate::stimulus::ramp;
use crate::table::{six_decimals, Axis, Table};

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Pulse {
    ClockHigh,
    ClockLow,
    // An active-low clear or preset pin, by name.
    AsynchronousLow(String),
}

impl Pulse {
    // As an engineer names it: "CLK high", "RESET_B low".
    pub fn label(&self, clock: &str) -> String {
        match self {
            Pulse::ClockHigh => format!("{clock} high"),
            Pulse::ClockLow => format!("{clock} low"),
            Pulse::AsynchronousLow(pin) => format!("{pin} low"),
        }
    }

    // Side states searched for this pulse. An asynchronous pulse starts from the value opposite
    // to the one it forces and is searched at both clock levels, because with the clock high
    // the master drives the slave and must be forced too. An open latch takes D again once the
    // pin releases, so nothing stays cleared, and a latch's pulse is searched with GATE closed.
    // A scan flop repeats every state at both scan enable levels, with the pin it selects at
    // the state's data level.
    pub fn side_states(&self, cell: &CellDesc) -> Result<Vec<SideState>> {
        let mut states = Vec::new();
        for scan in cell.scan_states() {
            for data in [false, true] {
                match self {
                    Pulse::ClockHigh => states.push(SideState { stored: !data, clock: false, data, scan }),
                    Pulse::ClockLow if cell.is_latch() => bail!("{}: a latch's GATE low pulse has nothing to fail", cell.cell),
                    Pulse::ClockLow => states.push(SideState { stored: !data, clock: true, data, scan }),
                    Pulse::AsynchronousLow(pin) => {
                        let stored = !forced_value(asynchronous(cell, pin)?);
                        let levels: &[bool] = if cell.is_latch() { &[false] } else { &[false, true] };
                        for clock in levels {
                            states.push(SideState { stored, clock: *clock, data, scan });
                        }
                    }
                }
            }
        }
        Ok(states)
    }

    pub fn pin<'a>(&'a self, clock: &'a str) -> &'a str {
        match self {
            Pulse::ClockHigh | Pulse::ClockLow => clock,
            Pulse::AsynchronousLow(pin) => pin,
        }
    }

    // The name that keys its grid and its results.
    pub fn key(&self) -> String {
        format!("{:?}", self)
    }

    // The pin and the constraint table of its min_pulse_width group.
    pub fn group(&self, cell: &CellDesc) -> (String, &'static str) {
        match self {
            Pulse::ClockHigh => (cell.clock.clone(), "rise_constraint"),
            Pulse::ClockLow => (cell.clock.clone(), "fall_constraint"),
            Pulse::AsynchronousLow(pin) => (pin.clone(), "fall_constraint"),
        }
    }
}

// PULSE LIST
// Both clock levels, then a low pulse on each asynchronous pin. A latch has no GATE low pulse,
// since a closed latch holds whatever the pulse's width.
pub fn pulses(cell: &CellDesc) -> Vec<Pulse> {
    let mut list = vec![Pulse::ClockHigh];
    if !cell.is_latch() {
        list.push(Pulse::ClockLow);
    }
    list.extend(cell.asynchronous.iter().map(|a| Pulse::AsynchronousLow(a.pin.clone())));
    list
}

fn asynchronous<'a>(cell: &'a CellDesc, pin: &str) -> Result<&'a Asynchronous> {
    cell.asynchronous.iter().find(|a| a.pin == pin).ok_or_else(|| anyhow!("{}: no asynchronous pin {pin}", cell.cell))
}

// The narrowest pulse that reaches the rail: its two edges meet at the peak.
pub fn floor(slew: f64) -> f64 {
    ramp(slew)
}

pub struct Outcome {
    pub probe: Probe,
    pub delay: Option<f64>,
}

// One pulse with `load` on every output. A heavier load lengthens the preamble and the settle
// tail as it does for a delay step.
#[allow(clippy::too_many_arguments)]
pub fn simulate(bench: &mut Bench, pulse: &Pulse, state: SideState, slew: f64, load: f64, width: f64, reference: Option<f64>) -> Result<Outcome> {
    if width < floor(slew) * (1.0 - 1e-9) {
        bail!("pulse of {:.4e} s is narrower than its own ramp", width);
    }
    let cell = bench.cell.clone();
    let (mut waves, ready) = establish_loaded(&cell, state, load)?;
    let edge_ramp = ramp(slew);
    let t_first = ready + edge_ramp;
    let t_second = t_first + width;
    let pin = pulse.pin(&cell.clock).to_string();
    let wave = take(&mut waves, &pin)?;
    let (expected, t_working) = match pulse {
        Pulse::ClockHigh => (state.data, t_first),
        Pulse::ClockLow => (state.data, t_second),
        Pulse::AsynchronousLow(pin) => (forced_value(asynchronous(&cell, pin)?), t_first),
    };
    let first_level = !wave.level_at_end();
    waves.push(wave.to(first_level, t_first, slew).to(!first_level, t_second, slew));

    let stop = t_second + edge_ramp / 2.0 + settle_time(load);
    let watch = t_working - edge_ramp / 2.0;
    // Q's race starts at the pulse's first edge, which for a low clock pulse comes before the
    // watched capture edge.
    let capture = bench.capture_loaded(&waves, load, t_first - edge_ramp / 2.0, watch, stop)?;
    let worked = bench.switched(&capture, expected)?;
    let delay = capture.crossing.map(|t| t - t_working);
    let in_time = super::within_push_out(reference, delay);
    Ok(Outcome { probe: Probe { pass_fail: worked, second: worked && in_time }, delay })
}

pub fn wide_width(slew: f64) -> f64 {
    floor(slew) + 2.0e-9
}

// The delay of a wide pulse, push-out's reference at this slew and load.
pub fn reference(bench: &mut Bench, pulse: &Pulse, state: SideState, slew: f64, load: f64) -> Result<f64> {
    let wide = simulate(bench, pulse, state, slew, load, wide_width(slew), None)?;
    match wide.delay {
        Some(d) if wide.probe.pass_fail => Ok(d),
        _ => bail!("{:?} pulse: the wide pulse does not work in state {:?} at {:.4e} F", pulse, state, load),
    }
}

pub fn search(bench: &mut Bench, pulse: &Pulse, state: SideState, slew: f64, start_ps: f64) -> Result<SearchResult> {
    let load = bench.default_load;
    let reference = reference(bench, pulse, state, slew, load)?;
    search_from(bench, pulse, state, slew, load, reference, Start::wide(start_ps))
}

// A start below the floor starts at the floor, since no narrower pulse reaches the rail.
#[allow(clippy::too_many_arguments)]
pub fn search_from(bench: &mut Bench, pulse: &Pulse, state: SideState, slew: f64, load: f64, reference: f64, start: Start) -> Result<SearchResult> {
    let options = SearchOptions {
        resolution_ps: super::RESOLUTION_PS,
        bracket_ps: start.bracket_ps,
        floor_ps: Some(floor(slew) * 1e12),
        ..SearchOptions::default()
    };
    bisect(
        |ps| Ok(simulate(bench, pulse, state, slew, load, ps * 1e-12, Some(reference))?.probe),
        start.ps.max(floor(slew) * 1e12),
        &options,
    )
}

// OVER THE LOADS
// A pulse width holds at every load the searched loads stand for, so the written width is the
// largest over them. The first load is searched from `start`. Each further load first runs
// the largest width found so far, and only where that width fails either criterion is the
// load searched, upward from it, because a width that holds there bounds the load's own
// boundary as the bisection itself assumes. The flag says the binding width is the floor.
pub fn over_loads<H, S>(loads: &[f64], start: Start, mut holds: H, mut search: S) -> Result<(f64, bool)>
where
    H: FnMut(f64, f64) -> Result<bool>,
    S: FnMut(f64, Start) -> Result<(f64, bool)>,
{
    let Some((&first, rest)) = loads.split_first() else {
        bail!("a pulse searched at no load");
    };
    if let Some(bad) = loads.iter().find(|c| !(c.is_finite() && **c >= 0.0)) {
        bail!("a pulse load of {bad:e} F");
    }
    let mut largest = search(first, start)?;
    for &load in rest {
        if holds(load, largest.0)? {
            continue;
        }
        let found = search(load, Start::wide(largest.0 + SearchOptions::default().bracket_ps / 2.0))?;
        if !(found.0 > largest.0) {
            bail!("a pulse of {} ps fails at {load:e} F, but the search there gives {} ps", largest.0, found.0);
        }
        largest = found;
    }
    Ok(largest)
}

// One side state at one slew over the loads.
pub fn search_loads(bench: &mut Bench, pulse: &Pulse, state: SideState, slew: f64, loads: &[f64], start: Start) -> Result<(f64, bool)> {
    let references = std::cell::RefCell::new(Vec::<(f64, f64)>::new());
    let bench = std::cell::RefCell::new(bench);
    let reference_at = |load: f64| -> Result<f64> {
        if let Some((_, r)) = references.borrow().iter().find(|(c, _)| *c == load) {
            return Ok(*r);
        }
        let r = reference(&mut bench.borrow_mut(), pulse, state, slew, load)?;
        references.borrow_mut().push((load, r));
        Ok(r)
    };
    over_loads(
        loads,
        start,
        |load, width_ps| {
            let r = reference_at(load)?;
            let probe = simulate(&mut bench.borrow_mut(), pulse, state, slew, load, width_ps * 1e-12, Some(r))?.probe;
            Ok(probe.pass_fail && probe.second)
        },
        |load, start| {
            let r = reference_at(load)?;
            let found = search_from(&mut bench.borrow_mut(), pulse, state, slew, load, r, start)?;
            Ok((found.value_ps, found.at_floor))
        },
    )
}

// WIDTH TABLE
// The largest width over the side states at each slew, into ns. A width that is the floor in
// the state that sets it gets a note for the cell group.
pub fn width_table(rows: &[Vec<(f64, bool)>], axis: &Axis, label: &str, notes: &mut Vec<String>) -> Result<Table> {
    let mut values = Vec::new();
    for i in 0..axis.index.len() {
        let widths: Vec<f64> = rows.iter().map(|r| r[i].0).collect();
        let width = pulse_reduce::required(&widths)?;
        if rows.iter().any(|r| r[i].1 && (r[i].0 - width).abs() < 1e-9) {
            notes.push(floor_note(label, axis.index[i]));
        }
        values.push(width / 1000.0);
    }
    Table::new(vec![axis.clone()], values)
}

pub fn floor_note(label: &str, slew_ns: f64) -> String {
    format!("{label} pulse width at {} ns slew is the pulse floor", six_decimals(slew_ns))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(name: &str) -> CellDesc {
        crate::cell::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")), crate::corner::KitName::Sky130, name).unwrap()
    }

    fn searched_from(pulse: &Pulse, cell: &CellDesc, stored: bool) {
        let states = pulse.side_states(cell).unwrap();
        assert_eq!(states.len(), 4);
        for clock in [false, true] {
            for data in [false, true] {
                assert!(states.contains(&SideState { stored, clock, data, scan: None }), "{pulse:?} {clock} {data}");
            }
        }
    }

    #[test]
    fn clear_pulse_starts_from_a_stored_one_at_both_clock_levels() {
        searched_from(&Pulse::AsynchronousLow("RESET_B".into()), &cell("sky130_fd_sc_hd__dfrtp_1"), true);
        searched_from(&Pulse::AsynchronousLow("RESET_B".into()), &cell("sky130_fd_sc_hd__dfbbp_1"), true);
    }

    #[test]
    fn preset_pulse_starts_from_a_stored_zero_at_both_clock_levels() {
        searched_from(&Pulse::AsynchronousLow("SET_B".into()), &cell("sky130_fd_sc_hd__dfstp_2"), false);
        searched_from(&Pulse::AsynchronousLow("SET_B".into()), &cell("sky130_fd_sc_hd__dfbbp_1"), false);
    }

    #[test]
    fn pulse_on_a_pin_the_cell_lacks_fails() {
        assert!(Pulse::AsynchronousLow("SET_B".into()).side_states(&cell("sky130_fd_sc_hd__dfrtp_1")).is_err());
    }

    #[test]
    fn every_asynchronous_pin_has_its_low_pulse() {
        let both = cell("sky130_fd_sc_hd__dfbbp_1");
        assert_eq!(pulses(&both), vec![Pulse::ClockHigh, Pulse::ClockLow, Pulse::AsynchronousLow("RESET_B".into()), Pulse::AsynchronousLow("SET_B".into())]);
    }

    #[test]
    fn clock_pulses_capture_the_opposite_of_the_stored_value() {
        let cell = cell("sky130_fd_sc_hd__dfrtp_1");
        for pulse in [Pulse::ClockHigh, Pulse::ClockLow] {
            let states = pulse.side_states(&cell).unwrap();
            assert_eq!(states.len(), 2);
            assert!(states.iter().all(|s| s.stored != s.data));
            assert!(states.iter().all(|s| s.clock == (pulse == Pulse::ClockLow)));
        }
    }

    // The four side states of a SET_B low pulse, each largest at another slew, in both orders.
    #[test]
    fn preset_pulse_width_is_the_largest_side_state_in_either_order() {
        let axis = Axis::new("related_pin_transition", vec![0.01, 0.5, 1.5]);
        let rows = vec![
            vec![(226.0, false), (833.0, true), (2500.0, true)],
            vec![(231.0, false), (833.0, true), (2500.0, true)],
            vec![(219.0, false), (840.0, false), (2500.0, true)],
            vec![(224.0, false), (833.0, true), (2512.0, false)],
        ];
        let mut reversed = rows.clone();
        reversed.reverse();
        for order in [rows, reversed] {
            let mut notes = Vec::new();
            let table = width_table(&order, &axis, "SET_B low", &mut notes).unwrap();
            assert_eq!(table.values, vec![0.231, 0.84, 2.512]);
            assert!(notes.is_empty(), "{notes:?}");
        }
    }

    #[test]
    fn latch_has_a_gate_high_pulse_and_no_gate_low_pulse() {
        let latch = cell("sky130_fd_sc_hd__dlrtp_1");
        assert_eq!(pulses(&latch), vec![Pulse::ClockHigh, Pulse::AsynchronousLow("RESET_B".into())]);
        assert_eq!(Pulse::ClockHigh.group(&latch), ("GATE".to_string(), "rise_constraint"));
        assert!(Pulse::ClockLow.side_states(&latch).is_err());
    }

    // GATE opens on D opposite the stored value, and a clear pulse finds GATE closed.
    #[test]
    fn latch_pulses_start_from_states_the_latch_holds() {
        let latch = cell("sky130_fd_sc_hd__dlrtp_1");
        let gate = Pulse::ClockHigh.side_states(&latch).unwrap();
        assert_eq!(gate, vec![SideState { stored: true, clock: false, data: false, scan: None }, SideState { stored: false, clock: false, data: true, scan: None }]);
        let clear = Pulse::AsynchronousLow("RESET_B".into()).side_states(&latch).unwrap();
        assert_eq!(clear, vec![SideState { stored: true, clock: false, data: false, scan: None }, SideState { stored: true, clock: false, data: true, scan: None }]);
        for state in gate.iter().chain(&clear) {
            assert!(latch.holds(state.stored, state.clock, state.data), "{state:?}");
        }
    }

    // OVER THE LOADS
    // Each load's own boundary in ps; a width holds at a load from its boundary up.
    fn over(boundaries: &[(f64, f64)], start: f64) -> (f64, Vec<f64>, Vec<f64>) {
        let loads: Vec<f64> = boundaries.iter().map(|b| b.0).collect();
        let own = |load: f64| boundaries.iter().find(|b| b.0 == load).unwrap().1;
        let mut checked = Vec::new();
        let mut searched = Vec::new();
        let (width, _) = over_loads(
            &loads,
            Start::wide(start),
            |load, width| {
                checked.push(load);
                Ok(width >= own(load))
            },
            |load, _| {
                searched.push(load);
                Ok((own(load), false))
            },
        )
        .unwrap();
        (width, checked, searched)
    }

    #[test]
    fn width_is_the_largest_over_the_loads_in_either_order() {
        let rising = [(5e-16, 263.0), (2.5e-14, 260.0), (6.6e-14, 275.0), (1.7e-13, 270.0)];
        assert_eq!(over(&rising, 250.0).0, 275.0);
        let mut falling = rising;
        falling[1..].reverse();
        assert_eq!(over(&falling, 250.0).0, 275.0);
        assert_eq!(over(&[(5e-16, 263.0), (1.7e-13, 263.0)], 250.0).0, 263.0);
        assert_eq!(over(&[(5e-16, 263.0), (1.7e-13, 264.0)], 250.0).0, 264.0);
    }

    // Loads whose boundary lies at or under the running width cost one check and no search.
    #[test]
    fn a_load_is_searched_only_where_the_running_width_fails() {
        let (_, checked, searched) = over(&[(5e-16, 263.0), (2.5e-14, 263.0), (6.6e-14, 275.0), (1.7e-13, 270.0)], 250.0);
        assert_eq!(checked, vec![2.5e-14, 6.6e-14, 1.7e-13]);
        assert_eq!(searched, vec![5e-16, 6.6e-14]);
    }

    #[test]
    fn no_loads_a_bad_load_or_a_search_under_a_failing_width_fail() {
        assert!(over_loads(&[], Start::wide(0.0), |_, _| Ok(true), |_, _| Ok((1.0, false))).is_err());
        assert!(over_loads(&[5e-16, f64::NAN], Start::wide(0.0), |_, _| Ok(true), |_, _| Ok((1.0, false))).is_err());
        assert!(over_loads(&[5e-16, -1e-15], Start::wide(0.0), |_, _| Ok(true), |_, _| Ok((1.0, false))).is_err());
        assert!(over_loads(&[5e-16, 1e-13], Start::wide(0.0), |_, _| Ok(false), |_, _| Ok((100.0, false))).is_err());
    }

    // The floor flag follows the load that binds.
    #[test]
    fn floor_flag_is_the_binding_loads() {
        let floor = |load: f64, _| Ok(if load < 1e-14 { (250.0, true) } else { (262.0, false) });
        assert_eq!(over_loads(&[5e-16, 1e-13], Start::wide(0.0), |_, w| Ok(w > 261.0), floor).unwrap(), (262.0, false));
        assert_eq!(over_loads(&[5e-16, 1e-13], Start::wide(0.0), |_, _| Ok(true), floor).unwrap(), (250.0, true));
    }

    #[test]
    fn floor_is_the_full_ramp() {
        assert!((floor(0.3e-9) - 0.5e-9).abs() < 1e-18);
    }
}
