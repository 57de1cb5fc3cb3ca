use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::parse::{numbers, parse_library, Group};
use crate::table::{Axis, Table};

// THE POINT
// RESET_B 0.8 ns and CLK 0.11 ns lie between grid points on both axes of the sg13g2 recovery
// table, where the value is some 300 ps and the axes swapped give about 80 ps.
const CELL: &str = "sg13g2_dfrbp_2";
// The committed sample, since CI builds only the pulse widths of this cell.
const LIBRARY: &str = "liberty/sg13g2/plain/sg13g2_dfrbp_2.typ_1p20V_25C.lib";
const CONSTRAINED_NS: f64 = 0.8;
const RELATED_NS: f64 = 0.11;
const CONSTRAINED_AXIS: &str = "constrained_pin_transition";
const RELATED_AXIS: &str = "related_pin_transition";

// CORNER AND DECK
// Both outputs carry the smallest load of the delay grid, as in the bench's constraint steps.
// The step is half the kit's, so the two simulations do not share that either.
const SECTION: &str = "mos_tt";
const VDD: f64 = 1.2;
const TEMPERATURE: f64 = 25.0;
const LOAD_FARAD: f64 = 1e-15;
const STEP_PS: f64 = 1.0;
const LEAD_NS: f64 = 0.5;
const SETTLE_NS: f64 = 2.0;
const WIDE_NS: f64 = 2.0;

// CRITERIA
// The specification's limits are restated here rather than taken from the bench, so that a
// wrong limit in the bench cannot hide behind the same figure in its check.
const PUSH_OUT_LIMIT: f64 = 0.10;
const SETTLE_LIMIT: f64 = 0.10;

// A crossing read back this far from the requested edge means the deck is not the one meant.
const EDGE_TOLERANCE_NS: f64 = 0.0005;

// BRACKET
// A table that meets the replay gate lies within the gate and one bisection step of the
// cell's own boundary, so the second simulation must pass that far above the value and fail
// that far below it.
fn margin_ps() -> f64 {
    crate::replay::CONSTRAINT_LIMIT_PS + crate::arcs::RESOLUTION_PS
}

// A table off by a factor of 2 either way, or with its axes swapped, must land outside the
// bracket, or the bracket could not tell it from the right one.
fn distinct(value_ps: f64, swapped_ps: f64, margin_ps: f64) -> Result<()> {
    for (what, other) in [("twice the value", 2.0 * value_ps), ("half the value", value_ps / 2.0), ("the swapped lookup", swapped_ps)] {
        if !((other - value_ps).abs() > margin_ps) {
            bail!("{what}, {other:.3} ps, lies within {margin_ps} ps of the table's {value_ps:.3} ps");
        }
    }
    Ok(())
}

// The table value at the point and the swapped lookup, in ns, once the point is inside the
// grid and off it on both axes and the value tells a factor of 2 and a swapped axis apart.
fn point_value(table: &Table, constrained: f64, related: f64, margin_ps: f64) -> Result<(f64, f64)> {
    for (variable, x) in [(CONSTRAINED_AXIS, constrained), (RELATED_AXIS, related)] {
        let axis = table.axis(variable).ok_or_else(|| anyhow!("the table has no {variable} axis"))?;
        let index = &table.axes[axis].index;
        if !(x > index[0] && x < index[index.len() - 1]) {
            bail!("{x} ns lies outside the {variable} index");
        }
        if index.iter().any(|&p| (p - x).abs() < 1e-9) {
            bail!("{x} ns lies on the {variable} grid");
        }
    }
    let value = table.lookup_named(&[(CONSTRAINED_AXIS, constrained), (RELATED_AXIS, related)])?;
    let swapped = table.lookup_named(&[(CONSTRAINED_AXIS, related), (RELATED_AXIS, constrained)])?;
    distinct(value * 1e3, swapped * 1e3, margin_ps)?;
    Ok((value, swapped))
}

// LIBRARY
#[derive(Debug)]
struct Thresholds {
    input: f64,
    output: f64,
    slew_lower: f64,
    slew_upper: f64,
}

impl Thresholds {
    fn full_ramp(&self, slew: f64) -> f64 {
        slew / (self.slew_upper - self.slew_lower)
    }
}

#[derive(Debug)]
struct Library {
    table: Table,
    thresholds: Thresholds,
}

fn read_library(path: &Path) -> Result<Library> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    library(&text).with_context(|| format!("in {}", path.display()))
}

fn library(text: &str) -> Result<Library> {
    let lib = parse_library(text)?;
    let share = |name: &str| -> Result<f64> { Ok(lib.number(name)? / 100.0) };
    let thresholds = Thresholds {
        input: share("input_threshold_pct_rise")?,
        output: share("output_threshold_pct_rise")?,
        slew_lower: share("slew_lower_threshold_pct_rise")?,
        slew_upper: share("slew_upper_threshold_pct_rise")?,
    };
    if !(thresholds.slew_upper > thresholds.slew_lower) {
        bail!("slew thresholds do not rise");
    }

    let cell = lib.child("cell", CELL).ok_or_else(|| anyhow!("no cell {CELL}"))?;
    let pin = cell.child("pin", "RESET_B").ok_or_else(|| anyhow!("{CELL} has no pin RESET_B"))?;
    let timings: Vec<&Group> = pin
        .children("timing")
        .filter(|t| t.simple("timing_type") == Some("recovery_rising") && t.simple("related_pin") == Some("CLK"))
        .collect();
    let timing = match timings.as_slice() {
        [one] => *one,
        _ => bail!("RESET_B has {} recovery_rising groups on CLK, one is needed", timings.len()),
    };
    let group = timing.children("rise_constraint").next().ok_or_else(|| anyhow!("recovery_rising has no rise_constraint"))?;
    let template_name = group.name().ok_or_else(|| anyhow!("rise_constraint names no template"))?;
    let template = lib.child("lu_table_template", template_name).ok_or_else(|| anyhow!("no template {template_name}"))?;

    let list = |attribute: &str| -> Result<Vec<f64>> {
        let values = group.complex(attribute).ok_or_else(|| anyhow!("rise_constraint has no {attribute}"))?;
        numbers(&values.join(","))
    };
    let axes = ["1", "2"]
        .iter()
        .map(|n| -> Result<Axis> {
            Ok(Axis { variable: template.required(&format!("variable_{n}"))?.to_string(), index: list(&format!("index_{n}"))? })
        })
        .collect::<Result<Vec<_>>>()?;
    let table = Table::new(axes, list("values")?)?;
    Ok(Library { table, thresholds })
}

// DECK
// RESET_B is low from time zero, so the operating point holds the cleared state, and D is
// high, so a taken clock edge shows on Q. Separations and times are in ns.
struct Timeline {
    release: f64,
    clock: f64,
    stop: f64,
}

fn timeline(thresholds: &Thresholds, separation: f64) -> Timeline {
    let constrained = thresholds.full_ramp(CONSTRAINED_NS);
    let related = thresholds.full_ramp(RELATED_NS);
    let release = LEAD_NS + constrained.max(related) + (-separation).max(0.0);
    let clock = release + separation;
    let last = (release + constrained * (1.0 - thresholds.input)).max(clock + related * (1.0 - thresholds.input));
    Timeline { release, clock, stop: last + SETTLE_NS }
}

fn deck(thresholds: &Thresholds, models: &Path, separation: f64) -> String {
    let at = timeline(thresholds, separation);
    let constrained = thresholds.full_ramp(CONSTRAINED_NS);
    let related = thresholds.full_ramp(RELATED_NS);
    let release_start = at.release - constrained * thresholds.input;
    let clock_start = at.clock - related * thresholds.input;
    let input = VDD * thresholds.input;
    let output = VDD * thresholds.output;
    format!(
        "* {CELL} recovery at a separation of {separation} ns\n\
         .lib \"{models}\" {SECTION}\n\
         .include \"cell.spice\"\n\
         .temp {TEMPERATURE}\n\
         vdd VDD 0 {VDD}\n\
         vss VSS 0 0\n\
         vd D 0 {VDD}\n\
         vr RESET_B 0 pwl(0 0 {release_start}n 0 {release_end}n {VDD})\n\
         vc CLK 0 pwl(0 0 {clock_start}n 0 {clock_end}n {VDD})\n\
         cq Q 0 {LOAD_FARAD}\n\
         cqn Q_N 0 {LOAD_FARAD}\n\
         x1 Q Q_N CLK D RESET_B VDD VSS {CELL}\n\
         .tran {STEP_PS}p {stop}n\n\
         .meas tran release when v(reset_b)={input} rise=1\n\
         .meas tran clock when v(clk)={input} rise=1\n\
         .meas tran qend find v(q) at={end}n\n\
         .meas tran clk_to_q trig v(clk) val={input} rise=1 targ v(q) val={output} rise=1\n\
         .end\n",
        models = models.display(),
        release_end = release_start + constrained,
        clock_end = clock_start + related,
        stop = at.stop,
        end = at.stop - 0.01,
    )
}

// Measures as ngspice -b prints them; one whose line is missing failed.
fn measures(stdout: &str) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for line in stdout.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if !["release", "clock", "qend", "clk_to_q"].contains(&name) {
            continue;
        }
        let field = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = field.parse().map_err(|_| anyhow!("measure {name} reads {field:?}"))?;
        if found.insert(name.to_string(), value).is_some() {
            bail!("measure {name} printed twice");
        }
    }
    Ok(found)
}

// OUTCOME
// Q at the end of the window in volts and the CLK-to-Q delay in ns, if Q crossed.
struct Outcome {
    end: f64,
    delay: Option<f64>,
}

fn outcome(found: &BTreeMap<String, f64>, at: &Timeline) -> Result<Outcome> {
    let get = |name: &str| found.get(name).copied().ok_or_else(|| anyhow!("measure {name} missing"));
    for (name, wanted) in [("release", at.release), ("clock", at.clock)] {
        let seen = get(name)? * 1e9;
        if (seen - wanted).abs() > EDGE_TOLERANCE_NS {
            bail!("{name} edge asked at {wanted} ns crossed at {seen} ns");
        }
    }
    Ok(Outcome { end: get("qend")?, delay: found.get("clk_to_q").map(|d| d * 1e9) })
}

struct Criteria {
    settled: bool,
    in_time: bool,
}

impl Criteria {
    fn pass(&self) -> bool {
        self.settled && self.in_time
    }
}

// A missing crossing fails the push-out criterion when Q stayed low, and is an error when Q
// reached its rail.
fn criteria(outcome: &Outcome, reference: f64) -> Result<Criteria> {
    let settled = (outcome.end - VDD).abs() <= SETTLE_LIMIT * VDD;
    match outcome.delay {
        Some(delay) => Ok(Criteria { settled, in_time: delay <= (1.0 + PUSH_OUT_LIMIT) * reference }),
        None if settled => bail!("Q settled high without a crossing"),
        None => Ok(Criteria { settled, in_time: false }),
    }
}

// SIMULATION
// One ngspice -b run in a folder of its own, with the kit's .spiceinit, which loads the PSP
// models, and one thread.
fn simulate(kit: &Path, thresholds: &Thresholds, separation: f64) -> Result<Outcome> {
    let dir = tempfile::tempdir()?;
    let cell = crate::netlist::read(&kit.join("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"), CELL)?;
    std::fs::write(dir.path().join("cell.spice"), &cell.text)?;
    let mut init = std::fs::read_to_string(kit.join("libs.tech/ngspice/.spiceinit")).context("reading the kit's .spiceinit")?;
    init.push_str("\nset num_threads=1\n");
    std::fs::write(dir.path().join(".spiceinit"), init)?;
    let models = kit.join("libs.tech/ngspice/models/cornerMOSlv.lib");
    std::fs::write(dir.path().join("deck.sp"), deck(thresholds, &models, separation))?;

    let run = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(dir.path())
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("ngspice is not runnable")?;
    let stdout = String::from_utf8_lossy(&run.stdout);
    if !run.status.success() {
        bail!("ngspice failed at {separation} ns: {}", String::from_utf8_lossy(&run.stderr));
    }
    outcome(&measures(&stdout)?, &timeline(thresholds, separation))
        .with_context(|| format!("at a separation of {separation} ns"))
}

#[test]
#[ignore = "simulates the kit's transistors for about a minute; make second runs it"]
fn sample_recovery_point_is_bracketed_by_a_second_simulation() -> Result<()> {
    let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let library = read_library(&root.join(LIBRARY))?;
    let margin = margin_ps() * 1e-3;
    let (value, swapped) = point_value(&library.table, CONSTRAINED_NS, RELATED_NS, margin_ps())?;
    let kit = PathBuf::from(std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?).join("ihp-sg13g2");
    let t = &library.thresholds;

    // Reference at a wide margin
    let wide = t.full_ramp(CONSTRAINED_NS) + t.full_ramp(RELATED_NS) + WIDE_NS;
    let reference = simulate(&kit, t, wide)?;
    let reference_delay = match reference.delay {
        Some(delay) if criteria(&reference, delay)?.settled => delay,
        _ => bail!("no capture at the wide separation of {wide} ns"),
    };

    // Both sides of the table value
    let above = simulate(&kit, t, value + margin)?;
    let below = simulate(&kit, t, value - margin)?;
    let (pass, fail) = (criteria(&above, reference_delay)?, criteria(&below, reference_delay)?);

    let show = |o: &Outcome| format!("Q {:.3} V, CLK-to-Q {}", o.end, o.delay.map_or("none".into(), |d| format!("{:.1} ps", d * 1e3)));
    println!("table {:.1} ps at RESET_B {CONSTRAINED_NS} ns, CLK {RELATED_NS} ns, {:.1} ps with the axes swapped", value * 1e3, swapped * 1e3);
    println!("wide {:.0} ps: {}, push-out limit {:.1} ps", wide * 1e3, show(&reference), (1.0 + PUSH_OUT_LIMIT) * reference_delay * 1e3);
    println!("{:.1} ps: {}", (value + margin) * 1e3, show(&above));
    println!("{:.1} ps: {}", (value - margin) * 1e3, show(&below));

    if !pass.pass() {
        bail!("no pass {} ps above the table's {:.1} ps: {}", margin_ps(), value * 1e3, show(&above));
    }
    if fail.pass() {
        bail!("a pass {} ps below the table's {:.1} ps: {}", margin_ps(), value * 1e3, show(&below));
    }
    Ok(())
}

// BRACKET TESTS
fn grid(values: Vec<f64>, constrained_outer: bool) -> Table {
    let constrained = Axis::new(CONSTRAINED_AXIS, vec![0.1, 1.0]);
    let related = Axis::new(RELATED_AXIS, vec![0.1, 1.0]);
    let axes = if constrained_outer { vec![constrained, related] } else { vec![related, constrained] };
    Table::new(axes, values).unwrap()
}

#[test]
fn margin_is_the_replay_gate_and_one_step() {
    assert_eq!(margin_ps(), 6.0);
}

#[test]
fn factor_of_two_just_past_the_margin() {
    assert!(distinct(12.0, 100.0, 6.0).is_err());
    assert!(distinct(12.5, 100.0, 6.0).is_ok());
    assert!(distinct(-12.0, 100.0, 6.0).is_err());
    assert!(distinct(-12.5, 100.0, 6.0).is_ok());
}

#[test]
fn swapped_lookup_just_past_the_margin_on_either_side() {
    assert!(distinct(100.0, 106.0, 6.0).is_err());
    assert!(distinct(100.0, 106.5, 6.0).is_ok());
    assert!(distinct(100.0, 94.0, 6.0).is_err());
    assert!(distinct(100.0, 93.5, 6.0).is_ok());
}

#[test]
fn axes_are_found_by_name_on_a_table_whose_corners_differ() {
    let outer = grid(vec![0.050, 0.020, 0.400, 0.300], true);
    let inner = grid(vec![0.050, 0.400, 0.020, 0.300], false);
    let close = |a: (f64, f64), b: (f64, f64)| (a.0 - b.0).abs() < 1e-12 && (a.1 - b.1).abs() < 1e-12;
    let (value, swapped) = point_value(&outer, 0.8, 0.2, 6.0).unwrap();
    assert!(close(point_value(&inner, 0.8, 0.2, 6.0).unwrap(), (value, swapped)));
    assert!(close(point_value(&outer, 0.2, 0.8, 6.0).unwrap(), (swapped, value)));
    assert!((value - 0.3128).abs() < 1e-4, "{value}");
    assert!((swapped - 0.0595).abs() < 1e-4, "{swapped}");
}

#[test]
fn symmetric_table_cannot_show_a_swap() {
    let table = grid(vec![0.050, 0.300, 0.300, 0.400], true);
    let error = point_value(&table, 0.8, 0.2, 6.0).unwrap_err().to_string();
    assert!(error.contains("swapped"), "{error}");
}

#[test]
fn point_on_or_outside_the_grid_is_refused() {
    let table = grid(vec![0.050, 0.020, 0.400, 0.300], true);
    assert!(point_value(&table, 1.0, 0.2, 6.0).is_err());
    assert!(point_value(&table, 0.8, 0.1, 6.0).is_err());
    assert!(point_value(&table, 1.2, 0.2, 6.0).is_err());
    assert!(point_value(&table, 0.8, 0.05, 6.0).is_err());
}

// LIBRARY TESTS
fn sample() -> String {
    std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(LIBRARY)).unwrap()
}

#[test]
fn committed_sample_gives_a_point_that_tells_the_faults_apart() {
    let lib = library(&sample()).unwrap();
    let (value, swapped) = point_value(&lib.table, CONSTRAINED_NS, RELATED_NS, margin_ps()).unwrap();
    assert!(value > 0.2 && value < 0.4, "{value}");
    assert!(swapped > 0.05 && swapped < 0.1, "{swapped}");
    assert_eq!(lib.thresholds.input, 0.5);
    assert_eq!(lib.thresholds.output, 0.5);
}

#[test]
fn missing_library_fails() {
    let dir = tempfile::tempdir().unwrap();
    let error = read_library(&dir.path().join("sg13g2_dfrbp_2.lib")).unwrap_err();
    assert!(format!("{error:#}").contains("reading"), "{error:#}");
}

#[test]
fn library_without_the_recovery_table_fails() {
    let text = sample().replace("recovery_rising", "removal_rising");
    let error = library(&text).unwrap_err().to_string();
    assert!(error.contains("0 recovery_rising"), "{error}");
}

#[test]
fn garbled_library_fails() {
    let text = sample();
    assert!(library(&text[..text.len() / 2]).is_err());
    assert!(library(&text.replacen("0.126000, 0.103000", "0.126000, 0.1o3000", 1)).is_err());
    assert!(library(&text.replacen("0.126000, 0.103000, ", "", 1)).is_err());
    assert!(library(&text.replace("input_threshold_pct_rise", "input_threshold_pct_ris")).is_err());
}

// DECK TESTS
fn half_way() -> Thresholds {
    Thresholds { input: 0.5, output: 0.5, slew_lower: 0.2, slew_upper: 0.8 }
}

#[test]
fn edges_start_after_the_lead_for_either_sign() {
    let t = half_way();
    for separation in [0.3, -0.3] {
        let at = timeline(&t, separation);
        assert!((at.clock - at.release - separation).abs() < 1e-12);
        assert!(at.release - t.full_ramp(CONSTRAINED_NS) / 2.0 >= LEAD_NS - 1e-12);
        assert!(at.clock - t.full_ramp(RELATED_NS) / 2.0 >= LEAD_NS - 1e-12);
        assert!(at.stop >= at.release.max(at.clock) + SETTLE_NS);
    }
    let text = deck(&t, Path::new("models.lib"), 0.3);
    assert!(text.contains("val=0.6 rise=1 targ v(q) val=0.6"), "{text}");
}

#[test]
fn measures_are_read_and_a_garbled_one_fails() {
    let stdout = "qend                =  1.200000e+00\nclk_to_q            =  2.598974e-10 targ=  2.326564e-09 trig=  2.066667e-09\nTotal analysis time (seconds) = 1.0\n";
    let found = measures(stdout).unwrap();
    assert_eq!(found["qend"], 1.2);
    assert_eq!(found["clk_to_q"], 2.598974e-10);
    assert_eq!(found.len(), 2);
    assert!(measures("qend = failed\n").is_err());
    assert!(measures("qend = 1.2\nqend = 1.2\n").is_err());
}

#[test]
fn moved_edge_or_missing_measure_fails() {
    let at = Timeline { release: 2.0, clock: 2.3, stop: 5.0 };
    let mut found: BTreeMap<String, f64> = [("release", 2.0e-9), ("clock", 2.3e-9), ("qend", 1.2)].iter().map(|(k, v)| (k.to_string(), *v)).collect();
    assert!(outcome(&found, &at).unwrap().delay.is_none());
    found.insert("clock".into(), 2.301e-9);
    assert!(outcome(&found, &at).is_err());
    found.insert("clock".into(), 2.3e-9);
    found.remove("qend");
    assert!(outcome(&found, &at).is_err());
}

// CRITERIA TESTS
#[test]
fn push_out_just_past_ten_percent() {
    let at = |delay: f64| criteria(&Outcome { end: VDD, delay: Some(delay) }, 0.2).unwrap();
    assert!(at(0.2199).pass());
    assert!(!at(0.2201).pass());
    assert!(!at(0.2201).in_time && at(0.2201).settled);
}

#[test]
fn settling_just_past_ten_percent_of_the_rail() {
    let at = |end: f64| criteria(&Outcome { end, delay: Some(0.2) }, 0.2).unwrap();
    assert!(at(1.081).pass());
    assert!(!at(1.079).pass());
    assert!(!at(1.079).settled && at(1.079).in_time);
}

#[test]
fn missing_crossing_fails_when_q_stayed_low_and_is_an_error_when_it_rose() {
    let low = criteria(&Outcome { end: 0.0, delay: None }, 0.2).unwrap();
    assert!(!low.settled && !low.in_time);
    assert!(criteria(&Outcome { end: VDD, delay: None }, 0.2).is_err());
}
