use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::compare;
use crate::liberty::parse::{numbers, Group};

// LIMITS
// A cut is accepted where both builds of a cell agree this closely (architecture, Budgets):
// constraints within the search's resolution, delays and slews within the step criterion.
pub const CONSTRAINT_LIMIT_PS: f64 = crate::arcs::RESOLUTION_PS;
pub const DELAY_LIMIT_PS: f64 = crate::kit::STEP_CRITERION_PS;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Class {
    Constraint,
    Delay,
    Slew,
}

impl Class {
    fn of(table: &str) -> Option<Class> {
        match table {
            "rise_constraint" | "fall_constraint" => Some(Class::Constraint),
            "cell_rise" | "cell_fall" => Some(Class::Delay),
            "rise_transition" | "fall_transition" => Some(Class::Slew),
            _ => None,
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Class::Constraint => "constraint",
            Class::Delay => "delay",
            Class::Slew => "slew",
        }
    }

    // A constraint may move by one resolution step; a delay or slew by less than the criterion.
    pub fn within(&self, difference_ps: f64) -> bool {
        match self {
            Class::Constraint => difference_ps <= CONSTRAINT_LIMIT_PS,
            Class::Delay | Class::Slew => difference_ps < DELAY_LIMIT_PS,
        }
    }
}

// ENTRIES
// Every value of every timing table of the cell, keyed by pin, arc, table and grid point.
pub type Entries = BTreeMap<String, (Class, f64)>;

pub fn entries(library: &Group, cell: &str) -> Result<Entries> {
    let cell_group = library.child("cell", cell).ok_or_else(|| anyhow!("no cell {cell}"))?;
    let mut out = Entries::new();
    for pin in cell_group.children("pin") {
        let pin_name = pin.name().ok_or_else(|| anyhow!("line {}: pin without a name", pin.line))?;
        for timing in pin.children("timing") {
            let arc = format!(
                "{pin_name} {} {} {}",
                timing.simple("related_pin").unwrap_or("-"),
                timing.simple("timing_type").unwrap_or("combinational"),
                timing.simple("when").unwrap_or("-")
            );
            for table in &timing.groups {
                let Some(class) = Class::of(&table.kind) else { continue };
                let values = table.complex("values").ok_or_else(|| anyhow!("line {}: {} has no values", table.line, table.kind))?;
                let values = numbers(&values.join(","))?;
                let index = |name: &str| -> Result<Vec<f64>> { table.complex(name).map(|v| numbers(&v.join(","))).unwrap_or(Ok(vec![0.0])) };
                let (first, second) = (index("index_1")?, index("index_2")?);
                if values.len() != first.len() * second.len() {
                    bail!("line {}: {} holds {} values for a {}x{} grid", table.line, table.kind, values.len(), first.len(), second.len());
                }
                for (k, value) in values.iter().enumerate() {
                    let key = format!("{arc} {} {:.6} {:.6}", table.kind, first[k / second.len()], second[k % second.len()]);
                    if out.insert(key.clone(), (class, *value)).is_some() {
                        bail!("{key} appears twice");
                    }
                }
            }
        }
    }
    if out.is_empty() {
        bail!("cell {cell} has no timing tables");
    }
    Ok(out)
}

// COMPARISON
pub struct Largest {
    pub entries: usize,
    pub moved: usize,
    pub difference_ps: f64,
    pub key: String,
}

// The largest difference of each class. An entry of the first file missing from the second is
// an error, and so is one of the second missing from the first unless the first is a narrowed
// copy of the second.
pub fn compare(before: &Entries, after: &Entries, narrowed: bool) -> Result<BTreeMap<Class, Largest>> {
    if let Some(key) = before.keys().find(|k| !after.contains_key(*k)) {
        bail!("{key} is only in the first file");
    }
    if let Some(key) = after.keys().find(|k| !narrowed && !before.contains_key(*k)) {
        bail!("{key} is only in the second file");
    }
    let mut out: BTreeMap<Class, Largest> = BTreeMap::new();
    for (key, (class, old)) in before {
        let (_, new) = after[key];
        let difference_ps = difference_ps(*old, new);
        let largest = out.entry(*class).or_insert(Largest { entries: 0, moved: 0, difference_ps: -1.0, key: String::new() });
        largest.entries += 1;
        largest.moved += usize::from(difference_ps > 0.0);
        if difference_ps > largest.difference_ps {
            largest.difference_ps = difference_ps;
            largest.key = key.clone();
        }
    }
    Ok(out)
}

// Rounded to 1e-6 ps as replay rounds its errors, since two values one picosecond apart in ns
// can differ in binary floating point by a few 1e-15 ps past the limit they equal.
pub fn difference_ps(old_ns: f64, new_ns: f64) -> f64 {
    crate::replay::error_ps(old_ns, new_ns)
}

// The report, and whether every class is within its limit.
pub fn run(before: &Path, after: &Path, cell: &str, narrowed: bool) -> Result<(String, bool)> {
    let old = entries(&compare::read(before)?, cell).with_context(|| before.display().to_string())?;
    let new = entries(&compare::read(after)?, cell).with_context(|| after.display().to_string())?;
    let classes = compare(&old, &new, narrowed)?;
    let mut text = String::new();
    let _ = writeln!(text, "| Class | Entries | Moved | Largest difference | Limit | Where |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let mut pass = true;
    for (class, largest) in &classes {
        pass &= class.within(largest.difference_ps);
        let limit = match class {
            Class::Constraint => format!("{CONSTRAINT_LIMIT_PS} ps or less"),
            _ => format!("under {DELAY_LIMIT_PS} ps"),
        };
        let _ = writeln!(text, "| {} | {} | {} | {:.3} ps | {limit} | {} |", class.name(), largest.entries, largest.moved, largest.difference_ps, largest.key);
    }
    Ok((text, pass))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_library;

    fn library(rise: &str, constraint: &str) -> Group {
        let text = format!(
            "library (l) {{ time_unit : \"1ns\"; cell (c) {{ pin (Q) {{ timing () {{ related_pin : \"CLK\"; timing_type : rising_edge; \
             cell_rise (t) {{ index_1 (\"0.1, 0.2\"); index_2 (\"0.001, 0.01\"); values (\"{rise}\"); }} }} }} \
             pin (RESET_B) {{ timing () {{ related_pin : \"CLK\"; timing_type : recovery_rising; \
             rise_constraint (r) {{ index_1 (\"0.1\"); index_2 (\"0.1, 0.3\"); values (\"{constraint}\"); }} }} }} }} }}"
        );
        parse_library(&text).unwrap()
    }

    fn classes(before: &Group, after: &Group) -> BTreeMap<Class, Largest> {
        compare(&entries(before, "c").unwrap(), &entries(after, "c").unwrap(), false).unwrap()
    }

    #[test]
    fn limits_just_inside_and_just_past() {
        assert!(Class::Constraint.within(1.0) && !Class::Constraint.within(1.001));
        assert!(Class::Delay.within(0.249) && !Class::Delay.within(0.25));
        assert!(Class::Slew.within(0.249) && !Class::Slew.within(0.251));
    }

    #[test]
    fn largest_difference_in_both_orders() {
        let before = library("0.3, 0.4, 0.5, 0.6", "0.100, 0.200");
        let after = library("0.3001, 0.4, 0.5, 0.6002", "0.101, 0.200");
        for (a, b) in [(&before, &after), (&after, &before)] {
            let got = classes(a, b);
            assert!((got[&Class::Delay].difference_ps - 0.2).abs() < 1e-6);
            assert!(got[&Class::Delay].key.contains("cell_rise 0.200000 0.010000"), "{}", got[&Class::Delay].key);
            assert!((got[&Class::Constraint].difference_ps - 1.0).abs() < 1e-6);
            assert_eq!(got[&Class::Delay].entries, 4);
            assert_eq!(got[&Class::Delay].moved, 2);
            assert_eq!(got[&Class::Constraint].moved, 1);
        }
    }

    #[test]
    fn one_picosecond_in_ns_is_one_picosecond() {
        assert_eq!(difference_ps(0.123, 0.122), 1.0);
        assert_eq!(difference_ps(-0.154, -0.155), 1.0);
        assert!(Class::Constraint.within(difference_ps(0.123, 0.122)));
        assert!(!Class::Constraint.within(difference_ps(0.123, 0.121999)));
    }

    #[test]
    fn entry_in_one_file_only_fails() {
        let before = entries(&library("0.3, 0.4, 0.5, 0.6", "0.1, 0.2"), "c").unwrap();
        let mut after = before.clone();
        after.insert("Q CLK rising_edge - cell_fall 0.100000 0.001000".into(), (Class::Delay, 0.3));
        assert!(compare(&before, &after, false).is_err());
        assert!(compare(&after, &before, false).is_err());

        // a narrowed first file may lack entries of the second, never the other way round
        assert_eq!(compare(&before, &after, true).unwrap()[&Class::Delay].entries, 4);
        assert!(compare(&after, &before, true).is_err());
    }

    #[test]
    fn garbled_or_missing_table_fails() {
        assert!(entries(&library("0.3, 0.4, 0.5", "0.1, 0.2"), "c").is_err());
        assert!(entries(&library("0.3, 0.4, 0.5, 0.6", "0.1, 0.2"), "nokit_cell").is_err());
        let text = "library (l) { time_unit : \"1ns\"; cell (c) { pin (Q) { } } }";
        assert!(entries(&parse_library(text).unwrap(), "c").is_err());
    }
}
