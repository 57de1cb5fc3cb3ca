use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Context, Result};

use crate::arcs::constraint::Kind;
use crate::arcs::delay::Transitions;
use crate::arcs::pulse::Pulse;
use crate::arcs::pulse_reduce;
use crate::characterise::{self, clear_states, pulses, run_pool, Job, Output, Request, Task};
use crate::model::CellModel;
use crate::netlist;
use crate::table::Table;

pub use crate::verdict::{verdict_path, Miss, Verdict};

// GATES
// Constraints against their 1 ps bisection, delays and slews against the larger of 5% and 2 ps.
pub const CONSTRAINT_LIMIT_PS: f64 = 5.0;
pub const DELAY_LIMIT_PCT: f64 = 5.0;
pub const DELAY_LIMIT_PS: f64 = 2.0;

// UNSEEN POINTS
// On each axis the point one third into every interval, and two thirds into the first and
// the last, with the other axis at its middle grid value; then the centre of the last cell.
// Refinement simulates midpoints, so none of these is a point the search saw.
pub fn unseen(index: &[f64]) -> Vec<f64> {
    let mut points = Vec::new();
    let last = index.len().saturating_sub(2);
    for (i, pair) in index.windows(2).enumerate() {
        points.push(pair[0] + (pair[1] - pair[0]) / 3.0);
        if i == 0 || i == last {
            points.push(pair[0] + 2.0 * (pair[1] - pair[0]) / 3.0);
        }
    }
    points
}

pub fn points(table: &Table) -> Vec<Vec<f64>> {
    let axes = &table.axes;
    if axes.len() == 1 {
        return unseen(&axes[0].index).into_iter().map(|x| vec![x]).collect();
    }
    let middle = |k: usize| axes[k].index[axes[k].index.len() / 2];
    let centre = |k: usize| {
        let n = axes[k].index.len();
        (axes[k].index[n - 2] + axes[k].index[n - 1]) / 2.0
    };
    let mut list: Vec<Vec<f64>> = unseen(&axes[0].index).into_iter().map(|x| vec![x, middle(1)]).collect();
    list.extend(unseen(&axes[1].index).into_iter().map(|y| vec![middle(0), y]));
    list.push(vec![centre(0), centre(1)]);
    list
}

// RANDOM DRAW
// With a seed, replay draws its points at random inside each table's grid, as many as the
// fixed set has. The result is a score for review and never a verdict.
pub struct Draw {
    state: u64,
}

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw { state: seed.wrapping_mul(0x9e37_79b9_7f4a_7c15) | 1 }
    }

    // xorshift64*, uniform in [0, 1)
    fn next(&mut self) -> f64 {
        self.state ^= self.state >> 12;
        self.state ^= self.state << 25;
        self.state ^= self.state >> 27;
        (self.state.wrapping_mul(0x2545_f491_4f6c_dd1d) >> 11) as f64 / (1u64 << 53) as f64
    }

    pub fn points(&mut self, table: &Table) -> Vec<Vec<f64>> {
        (0..points(table).len())
            .map(|_| {
                table
                    .axes
                    .iter()
                    .map(|a| {
                        let (low, high) = (a.index[0], a.index[a.index.len() - 1]);
                        low + (high - low) * self.next()
                    })
                    .collect()
            })
            .collect()
    }
}

fn pick(table: &Table, draw: &mut Option<Draw>) -> Vec<Vec<f64>> {
    match draw {
        Some(d) => d.points(table),
        None => points(table),
    }
}

// ERRORS

pub fn limit_ps(kind: &str, replayed_ns: f64) -> f64 {
    if kind == "constraint" {
        CONSTRAINT_LIMIT_PS
    } else {
        (replayed_ns.abs() * 1000.0 * DELAY_LIMIT_PCT / 100.0).max(DELAY_LIMIT_PS)
    }
}

// Keeps the worst error per arc kind, measured against its own limit.
pub fn judge(compared: &[(String, Miss)]) -> (bool, BTreeMap<String, Miss>) {
    let mut worst: BTreeMap<String, Miss> = BTreeMap::new();
    let mut passed = !compared.is_empty();
    for (kind, miss) in compared {
        if !(miss.error_ps <= miss.limit_ps) {
            passed = false;
        }
        let keep = match worst.get(kind) {
            Some(w) => miss.error_ps / miss.limit_ps > w.error_ps / w.limit_ps,
            None => true,
        };
        if keep {
            worst.insert(kind.clone(), miss.clone());
        }
    }
    (passed, worst)
}

// The error is kept to 1e-6 ps. Both values sit on the bisection's 0.5 ps steps, and their
// difference in binary floating point can land a few 1e-15 ps past a limit it equals.
pub fn error_ps(table_ns: f64, replayed_ns: f64) -> f64 {
    ((table_ns - replayed_ns).abs() * 1e9).round() / 1e6
}

fn compare(kind: &str, arc: String, table: &Table, point: &[f64], replayed_ns: f64) -> Result<(String, Miss)> {
    let table_ns = table.lookup(point)?;
    let error_ps = error_ps(table_ns, replayed_ns);
    Ok((
        kind.to_string(),
        Miss { arc, point: point.to_vec(), table_ns, replayed_ns, error_ps, limit_ps: limit_ps(kind, replayed_ns) },
    ))
}

// REPLAY

struct Planned {
    label: String,
    table: Table,
    point: Vec<f64>,
    kind: &'static str,
}

fn slews_of(table: &Table, point: &[f64]) -> (f64, f64) {
    let at = |name: &str| table.axis(name).map(|k| point[k] * 1e-9).unwrap_or(0.0);
    (at("constrained_pin_transition"), at("related_pin_transition"))
}

pub fn replay(request: &Request, seed: Option<u64>) -> Result<Verdict> {
    let mut draw = seed.map(Draw::new);
    let (model_path, lib_path) = characterise::paths(&request.build, request.kit.as_str(), &request.netlist, &request.corner.name, &request.cell);
    let text = std::fs::read_to_string(&model_path).with_context(|| format!("no characterised model {}", model_path.display()))?;
    let model: CellModel = serde_json::from_str(&text).with_context(|| format!("garbled model {}", model_path.display()))?;
    if !lib_path.is_file() {
        bail!("no Liberty {} to replay", lib_path.display());
    }

    // The reference netlist is cut or extracted afresh from the kit's files, so a damaged
    // characterisation copy shows as a miss here.
    let mut job: Job = characterise::resolve(request)?;
    let reference_build = request.build.join("replay");
    let (reference, _) = match request.netlist.as_str() {
        "plain" => netlist::write_plain(&job.kit.netlist_path()?, &request.cell, &reference_build, &job.kit.kit)?,
        "extracted" => characterise::extract_layout(&request.root, &job.kit, &request.cell, &reference_build)?,
        other => bail!("netlist kind {other} is neither plain nor extracted"),
    };
    job.netlist = reference;
    job.run_dir = request.build.join("run").join(format!("replay-{}-{}-{}-{}", job.kit.kit, request.netlist, job.corner.name, request.cell));
    let deck = characterise::write_deck(&job, &request.netlist)?;

    let cell = job.cell.clone();
    let mut plan: Vec<Planned> = Vec::new();
    let mut tasks = Vec::new();

    // constraints
    for (k, pin) in cell.asynchronous.iter().enumerate() {
        let input = model.inputs.iter().find(|i| i.name == pin.pin).ok_or_else(|| anyhow!("{} missing from the model", pin.pin))?;
        for kind in [Kind::Recovery, Kind::Removal] {
            let table = input
                .constraints
                .iter()
                .find(|c| c.timing_type == kind.timing_type())
                .and_then(|c| c.rise_constraint.clone())
                .ok_or_else(|| anyhow!("{} {} missing", pin.pin, kind.timing_type()))?;
            for point in pick(&table, &mut draw) {
                let start_ps = table.lookup(&point)? * 1000.0;
                tasks.push(Task::Constraint { kind, pin: k, row: plan.len(), slews: vec![slews_of(&table, &point)], start_ps });
                plan.push(Planned { label: format!("{} {}", pin.pin, kind.timing_type()), table: table.clone(), point, kind: "constraint" });
            }
        }
    }

    // pulse widths, each the largest over its side states
    let mut pulse_lists: BTreeMap<String, Vec<Vec<f64>>> = BTreeMap::new();
    for p in pulses(&cell) {
        let pin = p.pin(&cell.clock).to_string();
        let input = model.inputs.iter().find(|i| i.name == pin).ok_or_else(|| anyhow!("{pin} missing from the model"))?;
        let group = input.constraints.iter().find(|c| c.timing_type == "min_pulse_width").ok_or_else(|| anyhow!("{pin} min_pulse_width missing"))?;
        let table = match p {
            Pulse::ClockHigh => group.rise_constraint.clone(),
            _ => group.fall_constraint.clone(),
        }
        .ok_or_else(|| anyhow!("{pin} pulse table missing"))?;
        let list = pick(&table, &mut draw);
        pulse_lists.insert(format!("{:?}", p), list.clone());
        for point in &list {
            plan.push(Planned { label: format!("{pin} {:?} pulse", p), table: table.clone(), point: point.clone(), kind: "constraint" });
        }
        for state in p.side_states() {
            let slews = list.iter().map(|x| x[0] * 1e-9).collect();
            tasks.push(Task::Pulse { pulse: p.clone(), state, slews, start_ps: table.lookup(&list[0])? * 1000.0 * 0.8 });
        }
    }

    // delays
    let mut delay_points: Vec<(String, usize, Vec<f64>)> = Vec::new();
    for output in &model.outputs {
        for arc in &output.arcs {
            let table = arc.cell_rise.as_ref().or(arc.cell_fall.as_ref()).ok_or_else(|| anyhow!("{} arc has no delay table", output.name))?;
            for point in pick(table, &mut draw) {
                delay_points.push((arc.related_pin.clone(), 0, point));
            }
        }
    }
    delay_points.sort_by(|a, b| a.0.cmp(&b.0).then(a.2.partial_cmp(&b.2).unwrap_or(std::cmp::Ordering::Equal)));
    delay_points.dedup_by(|a, b| a.0 == b.0 && a.2 == b.2);
    for (k, (related, _, point)) in delay_points.iter().enumerate() {
        let (slew, load) = (point[0] * 1e-9, point[1] * 1e-12);
        if related == &cell.clock {
            tasks.push(Task::ClockDelay { row: k, slew, loads: vec![load] });
        } else {
            let pin = cell.asynchronous.iter().position(|a| &a.pin == related).ok_or_else(|| anyhow!("no pin {related}"))?;
            for state in clear_states() {
                tasks.push(Task::AsyncDelay { pin, state, row: k, slew, loads: vec![load] });
            }
        }
    }

    let default_load = model.outputs[0].arcs[0].cell_rise.as_ref().map(|t| t.axes[1].index[0] * 1e-12).ok_or_else(|| anyhow!("no load axis"))?;
    let results = run_pool(&job, &deck, default_load, tasks, request.jobs)?;

    // COMPARE
    let mut compared = Vec::new();
    let mut pulse_widths: BTreeMap<String, Vec<Vec<f64>>> = BTreeMap::new();
    let mut delays: BTreeMap<usize, Vec<Transitions>> = BTreeMap::new();
    for (task, out) in results {
        match (task, out) {
            (Task::Constraint { row, .. }, Output::Constraint(values)) => {
                let planned = &plan[row];
                compared.push(compare(planned.kind, planned.label.clone(), &planned.table, &planned.point, values[0] / 1000.0)?);
            }
            (Task::Pulse { pulse, .. }, Output::Pulse(values)) => {
                pulse_widths.entry(format!("{:?}", pulse)).or_default().push(values.iter().map(|v| v.0).collect());
            }
            (Task::ClockDelay { row, .. }, Output::Delay(mut t)) | (Task::AsyncDelay { row, .. }, Output::Delay(mut t)) => {
                delays.entry(row).or_default().push(t.remove(0));
            }
            (task, _) => bail!("result does not match its task {:?}", task),
        }
    }
    for planned in plan.iter().filter(|p| p.label.ends_with("pulse")) {
        let key = planned.label.split_whitespace().nth(1).unwrap_or_default().to_string();
        let states = pulse_widths.get(&key).ok_or_else(|| anyhow!("{key} replay missing"))?;
        let list = pulse_lists.get(&key).ok_or_else(|| anyhow!("{key} points lost"))?;
        let index = list.iter().position(|p| p == &planned.point).ok_or_else(|| anyhow!("pulse point lost"))?;
        let widths: Vec<f64> = states.iter().map(|s| s[index]).collect();
        compared.push(compare("constraint", planned.label.clone(), &planned.table, &planned.point, pulse_reduce::required(&widths)? / 1000.0)?);
    }
    for (k, (related, _, point)) in delay_points.iter().enumerate() {
        let states = delays.get(&k).ok_or_else(|| anyhow!("delay replay {k} missing"))?;
        for output in &model.outputs {
            for arc in output.arcs.iter().filter(|a| &a.related_pin == related) {
                for (rising, delay_table, slew_table) in [(true, &arc.cell_rise, &arc.rise_transition), (false, &arc.cell_fall, &arc.fall_transition)] {
                    let (Some(delay_table), Some(slew_table)) = (delay_table, slew_table) else { continue };
                    let key = (output.name.clone(), rising);
                    let mut delays_ns = Vec::new();
                    let mut slews_ns = Vec::new();
                    for s in states {
                        let t = s.get(&key).ok_or_else(|| anyhow!("{} edge missing in replay", output.name))?;
                        delays_ns.push(t.delay * 1e9);
                        slews_ns.push(t.slew * 1e9);
                    }
                    let edge = if rising { "rise" } else { "fall" };
                    compared.push(compare("delay", format!("{} {} cell_{edge}", output.name, related), delay_table, point, pulse_reduce::slowest(&delays_ns)?)?);
                    compared.push(compare("slew", format!("{} {} {edge}_transition", output.name, related), slew_table, point, pulse_reduce::slowest(&slews_ns)?)?);
                }
            }
        }
    }

    // Results come back in the order the workers finish; a fixed order keeps the report
    // and the worst of equal errors the same from run to run.
    compared.sort_by(|a, b| {
        (a.0.as_str(), a.1.arc.as_str())
            .cmp(&(b.0.as_str(), b.1.arc.as_str()))
            .then(a.1.point.partial_cmp(&b.1.point).unwrap_or(std::cmp::Ordering::Equal))
    });
    let (passed, worst) = judge(&compared);
    let verdict = Verdict {
        cell: request.cell.clone(),
        kit: request.kit.as_str().into(),
        corner: request.corner.name.clone(),
        netlist: request.netlist.clone(),
        run: request.run.clone(),
        points: compared.len(),
        passed,
        worst,
        error: None,
    };
    let mut report = report(&verdict, &compared);

    // histograms of error over limit, per kind
    let mut kinds: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for (kind, m) in &compared {
        kinds.entry(kind.as_str()).or_default().push(m.error_ps / m.limit_ps);
    }
    for (kind, shares) in &kinds {
        let counts = crate::histogram::bins(shares);
        report.push_str(&format!("histogram of error over limit, {}\n", crate::histogram::text(kind, &counts)));
        let suffix = match seed {
            Some(seed) => format!("score.{seed}.{kind}.png"),
            None => format!("replay.{kind}.png"),
        };
        std::fs::write(lib_path.with_extension(suffix), crate::histogram::png(&counts))?;
    }
    match seed {
        Some(seed) => std::fs::write(lib_path.with_extension(format!("score.{seed}.txt")), &report)?,
        None => {
            std::fs::write(verdict_path(&lib_path), serde_json::to_string_pretty(&verdict)?)?;
            std::fs::write(lib_path.with_extension("replay.txt"), &report)?;
        }
    }
    print!("{report}");
    Ok(verdict)
}

// A short text table: every compared point, then the worst per kind.
pub fn report(verdict: &Verdict, compared: &[(String, Miss)]) -> String {
    let mut out = format!(
        "replay {} {} {} netlist, {} points: {}\n",
        verdict.cell,
        verdict.corner,
        verdict.netlist,
        verdict.points,
        if verdict.passed { "PASS" } else { "FAIL" }
    );
    out.push_str(&format!("{:<44} {:<22} {:>10} {:>10} {:>8} {:>6}\n", "arc", "point", "table ns", "ngspice ns", "err ps", "limit"));
    for (_, m) in compared {
        let point: Vec<String> = m.point.iter().map(|x| format!("{:.4}", x)).collect();
        out.push_str(&format!("{:<44} {:<22} {:>10.4} {:>10.4} {:>8.2} {:>6.1}\n", m.arc, point.join(","), m.table_ns, m.replayed_ns, m.error_ps, m.limit_ps));
    }
    for (kind, m) in &verdict.worst {
        out.push_str(&format!("worst {kind}: {:.2} ps against {:.1} ps at {} {:?}\n", m.error_ps, m.limit_ps, m.arc, m.point));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Axis;

    fn miss(error_ps: f64, limit_ps: f64) -> Miss {
        Miss { arc: "a".into(), point: vec![0.1], table_ns: 0.0, replayed_ns: 0.0, error_ps, limit_ps }
    }

    #[test]
    fn unseen_points_fall_in_every_interval() {
        let points = unseen(&[0.0, 3.0, 6.0, 9.0]);
        assert_eq!(points, vec![1.0, 2.0, 4.0, 7.0, 8.0]);
        for pair in [0.0, 3.0, 6.0, 9.0].windows(2) {
            assert!(points.iter().any(|p| *p > pair[0] && *p < pair[1]));
        }
    }

    #[test]
    fn two_axis_points_include_the_last_cell_centre() {
        let table = Table::new(
            vec![Axis { variable: "x".into(), index: vec![0.0, 3.0, 9.0] }, Axis { variable: "y".into(), index: vec![1.0, 2.0, 4.0] }],
            vec![0.0; 9],
        )
        .unwrap();
        let list = points(&table);
        assert!(list.contains(&vec![6.0, 3.0]));
        assert!(list.contains(&vec![1.0, 2.0]));
        assert!(list.contains(&vec![3.0, 1.0 + 1.0 / 3.0]));
        assert_eq!(list.len(), 9);
    }

    #[test]
    fn random_draw_stays_inside_the_grid_and_repeats_with_its_seed() {
        let table = Table::new(
            vec![Axis { variable: "x".into(), index: vec![0.01, 0.5, 1.5] }, Axis { variable: "y".into(), index: vec![0.02, 0.4] }],
            vec![0.0; 6],
        )
        .unwrap();
        let first = Draw::new(7).points(&table);
        assert_eq!(first, Draw::new(7).points(&table));
        assert_ne!(first, Draw::new(8).points(&table));
        assert_eq!(first.len(), points(&table).len());
        for p in &first {
            assert!(p[0] >= 0.01 && p[0] <= 1.5 && p[1] >= 0.02 && p[1] <= 0.4);
        }
    }

    #[test]
    fn missing_and_garbled_models_fail_before_any_simulation() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let build = tempfile::tempdir().unwrap();
        let kit = crate::corner::KitName::Sky130;
        let request = Request {
            root,
            build: build.path().to_path_buf(),
            kit,
            corner: crate::corner::parse(kit, "ss_125C_1v62").unwrap(),
            cell: "sky130_fd_sc_hd__dfrtp_1".into(),
            netlist: "plain".into(),
            jobs: 1,
            run: "test".into(),
            spice: None,
            only: Vec::new(),
            force_range: false,
        };
        let error = replay(&request, None).unwrap_err().to_string();
        assert!(error.contains("no characterised model"), "{error}");
        let (model, _) = characterise::paths(build.path(), "sky130", "plain", "ss_125C_1v62", "sky130_fd_sc_hd__dfrtp_1");
        std::fs::create_dir_all(model.parent().unwrap()).unwrap();
        std::fs::write(&model, "{ \"cell\": 3").unwrap();
        let error = replay(&request, None).unwrap_err().to_string();
        assert!(error.contains("garbled model"), "{error}");
    }

    // SECOND SIMULATION
    // One point of the committed sg13g2 recovery table against decks written here, with
    // their own stimulus and no part of the bench or the search. The point lies between grid
    // points on both axes, and with the axes swapped the table gives a value 400 ps away.
    fn recovery_table(library: &str) -> Table {
        let text = std::fs::read_to_string(library).unwrap();
        let lib = crate::liberty::parse::parse_library(&text).unwrap();
        let cell = lib.children("cell").next().unwrap();
        let pin = cell.child("pin", "RESET_B").unwrap();
        let timing = pin.children("timing").find(|t| t.simple("timing_type") == Some("recovery_rising")).unwrap();
        let group = timing.children("rise_constraint").next().unwrap();
        let template = lib.child("lu_table_template", group.name().unwrap()).unwrap();
        let axes = ["1", "2"]
            .iter()
            .map(|n| Axis {
                variable: template.simple(&format!("variable_{n}")).unwrap().to_string(),
                index: crate::liberty::parse::numbers(&group.complex(&format!("index_{n}")).unwrap().join(",")).unwrap(),
            })
            .collect();
        let values = crate::liberty::parse::numbers(&group.complex("values").unwrap().join(",")).unwrap();
        Table::new(axes, values).unwrap()
    }

    fn captures(separation_ns: f64, constrained_ns: f64, related_ns: f64) -> bool {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the second simulation");
        let dir = tempfile::tempdir().unwrap();
        let kit = std::path::Path::new(&root).join("ihp-sg13g2");
        let cell = crate::netlist::read(&kit.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"), "sg13g2_dfrbp_2").unwrap();
        std::fs::write(dir.path().join("cell.spice"), &cell.text).unwrap();
        std::fs::copy(kit.join("libs.tech/ngspice/.spiceinit"), dir.path().join(".spiceinit")).unwrap();
        let (release, clock) = (5.0, 5.0 + separation_ns);
        let (rc, rr) = (constrained_ns / 0.6, related_ns / 0.6);
        let stop = clock + rr / 2.0 + 2.0;
        let deck = format!(
            "* second simulation of one recovery point\n.lib \"{models}\" mos_tt\n.include \"cell.spice\"\n.temp 25\n\
             vdd VDD 0 1.2\nvss VSS 0 0\nvd D 0 1.2\n\
             vr RESET_B 0 pwl(0 0 {r0}n 0 {r1}n 1.2)\nvc CLK 0 pwl(0 0 {c0}n 0 {c1}n 1.2)\n\
             cq Q 0 1f\ncqn Q_N 0 1f\nx1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_2\n\
             .tran 5p {stop}n\n.meas tran qend find v(q) at={end}n\n.end\n",
            models = kit.join("libs.tech/ngspice/models/cornerMOSlv.lib").display(),
            r0 = release - rc / 2.0,
            r1 = release + rc / 2.0,
            c0 = clock - rr / 2.0,
            c1 = clock + rr / 2.0,
            stop = stop,
            end = stop - 0.01,
        );
        std::fs::write(dir.path().join("deck.sp"), deck).unwrap();
        let output = std::process::Command::new("ngspice")
            .args(["-b", "deck.sp"])
            .current_dir(dir.path())
            .env("PDK", "ihp-sg13g2")
            .output()
            .expect("ngspice is not runnable");
        let text = String::from_utf8_lossy(&output.stdout).to_string();
        let line = text.lines().find(|l| l.trim_start().starts_with("qend")).unwrap_or_else(|| panic!("no qend in:\n{text}"));
        let volts: f64 = line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap();
        volts > 1.08
    }

    #[test]
    fn one_recovery_point_agrees_with_a_second_simulation() {
        let library = concat!(env!("CARGO_MANIFEST_DIR"), "/liberty/sg13g2/plain/sg13g2_dfrbp_2.typ_1p20V_25C.lib");
        let table = recovery_table(library);
        let (constrained, related) = (0.1, 1.5);
        let value = table.lookup(&[constrained, related]).unwrap();
        let swapped = table.lookup(&[related, constrained]).unwrap();
        assert!((swapped - value).abs() > 0.2, "a swapped axis would not show: {value} against {swapped}");
        assert!(captures(value + 0.002, constrained, related), "no capture 2 ps past the table's {value} ns");
        assert!(!captures(value - 0.1, constrained, related), "capture 100 ps short of the table's {value} ns");
    }

    #[test]
    fn constraint_gate_just_past_the_limit() {
        assert!(judge(&[("constraint".into(), miss(4.9, CONSTRAINT_LIMIT_PS))]).0);
        assert!(!judge(&[("constraint".into(), miss(5.1, CONSTRAINT_LIMIT_PS))]).0);
    }

    #[test]
    fn misses_name_only_the_kinds_past_their_limit() {
        let (passed, worst) = judge(&[
            ("delay".into(), Miss { arc: "Q CLK cell_rise".into(), ..miss(1.0, 2.0) }),
            ("constraint".into(), Miss { arc: "RESET_B recovery_rising".into(), ..miss(48.0, CONSTRAINT_LIMIT_PS) }),
        ]);
        let verdict = Verdict {
            cell: "c".into(),
            kit: "sky130".into(),
            corner: "tt_025C_1v80".into(),
            netlist: "extracted".into(),
            run: "r".into(),
            points: 2,
            passed,
            worst,
            error: None,
        };
        assert_eq!(verdict.misses(), ["at RESET_B recovery_rising [0.1], constraint 48.00 ps against 5.0 ps"]);
    }

    #[test]
    fn error_of_exactly_the_limit_passes() {
        // 0.2025 - 0.1975 ns is 5.000000000000004 ps in binary floating point
        assert!((0.2025f64 - 0.1975) * 1000.0 > 5.0);
        assert_eq!(error_ps(0.2025, 0.1975), 5.0);
        assert_eq!(error_ps(0.1975, 0.2025), 5.0);
        assert!(judge(&[("constraint".into(), miss(error_ps(0.2025, 0.1975), CONSTRAINT_LIMIT_PS))]).0);
        assert!(!judge(&[("constraint".into(), miss(error_ps(0.20251, 0.1975), CONSTRAINT_LIMIT_PS))]).0);
        assert_eq!(error_ps(0.2025, 0.19749), 5.01);
    }

    #[test]
    fn delay_limit_is_the_larger_of_five_percent_and_two_ps() {
        assert_eq!(limit_ps("delay", 0.010), 2.0);
        assert!((limit_ps("delay", 0.100) - 5.0).abs() < 1e-12);
        assert!((limit_ps("slew", -0.100) - 5.0).abs() < 1e-12);
    }

    #[test]
    fn worst_is_kept_in_either_order() {
        let a = ("delay".to_string(), miss(1.0, 2.0));
        let b = ("delay".to_string(), miss(3.0, 4.0));
        assert_eq!(judge(&[a.clone(), b.clone()]).1["delay"].error_ps, 3.0);
        assert_eq!(judge(&[b, a]).1["delay"].error_ps, 3.0);
    }

    #[test]
    fn nothing_compared_is_no_pass() {
        assert!(!judge(&[]).0);
    }

    #[test]
    fn not_a_number_fails() {
        assert!(!judge(&[("delay".into(), miss(f64::NAN, 2.0))]).0);
    }
}
