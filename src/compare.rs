use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::corner::KitName;
use crate::liberty::parse::{numbers, parse_library, Group};
use crate::table::{Axis, Table};

const TIMING_TYPES: [&str; 4] = [
    "recovery_rising",
    "removal_rising",
    "recovery_falling",
    "removal_falling",
];

const TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];
const CONSTRAINED: &str = "constrained_pin_transition";
const RELATED: &str = "related_pin_transition";

// Slews count as equal within 1e-6 ns, because garace prints index values to six decimals and
// sky130 prints ten.
const SAME_SLEW_NS: f64 = 1e-6;

// ROWS

/// One grid point both files share, values in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: String,
    pub constrained_slew: f64,
    pub related_slew: f64,
    pub ours: f64,
    pub kit: f64,
}

impl Row {
    pub fn difference_ps(&self) -> f64 {
        (self.ours - self.kit) * 1000.0
    }

    /// The difference as a share of the kit's value, or none where that value is under 1 ps.
    pub fn percent(&self) -> Option<f64> {
        let kit_ps = self.kit.abs() * 1000.0;
        (kit_ps >= 1.0).then(|| 100.0 * self.difference_ps() / kit_ps)
    }
}

// COMPARISON

/// Our recovery and removal tables of one cell against the kit's, at the points both share.
pub fn compare(ours: &Path, kit: &Path, cell: &str) -> Result<Vec<Row>> {
    let our_library = read(ours)?;
    let kit_library = read(kit)?;
    compare_cell(&our_library, &kit_library, cell)
        .with_context(|| format!("{} against {}", ours.display(), kit.display()))
}

// Values are taken as they stand, so a library in another time unit is refused rather than scaled.
pub fn read(path: &Path) -> Result<Group> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let library = parse_library(&text).with_context(|| format!("parsing {}", path.display()))?;
    let unit = library
        .required("time_unit")
        .with_context(|| format!("{}", path.display()))?;
    if unit != "1ns" {
        bail!("{}: time_unit is {}, not 1ns", path.display(), unit);
    }
    Ok(library)
}

fn compare_cell(ours: &Group, kit: &Group, cell: &str) -> Result<Vec<Row>> {
    let our_cell = ours
        .child("cell", cell)
        .ok_or_else(|| anyhow!("our library has no cell {}", cell))?;
    let kit_cell = kit
        .child("cell", cell)
        .ok_or_else(|| anyhow!("the kit has no cell {}", cell))?;

    let mut rows = Vec::new();
    for pin in our_cell.children("pin") {
        let pin_name = pin
            .name()
            .ok_or_else(|| anyhow!("line {}: pin without a name", pin.line))?;
        for timing in pin.children("timing") {
            let timing_type = timing.simple("timing_type").unwrap_or("combinational");
            if !TIMING_TYPES.contains(&timing_type) {
                continue;
            }
            let related_pin = timing.required("related_pin")?;
            for table in timing
                .groups
                .iter()
                .filter(|group| TABLES.contains(&group.kind.as_str()))
            {
                let arc = format!(
                    "{} of {} related to {} ({})",
                    table.kind, pin_name, related_pin, timing_type
                );
                let kit_table =
                    kit_table(kit_cell, pin_name, related_pin, timing_type, &table.kind)
                        .ok_or_else(|| anyhow!("the kit has no {}", arc))?;
                let our_grid = Grid::read(ours, table).with_context(|| format!("our {}", arc))?;
                let kit_grid =
                    Grid::read(kit, kit_table).with_context(|| format!("the kit's {}", arc))?;

                let before = rows.len();
                for (constrained, related, ours_value, kit_value) in shared(&our_grid, &kit_grid) {
                    rows.push(Row {
                        pin: pin_name.to_string(),
                        related_pin: related_pin.to_string(),
                        timing_type: timing_type.to_string(),
                        table: table.kind.clone(),
                        constrained_slew: constrained,
                        related_slew: related,
                        ours: ours_value,
                        kit: kit_value,
                    });
                }
                if rows.len() == before {
                    bail!("our {} shares no grid point with the kit's", arc);
                }
            }
        }
    }
    if rows.is_empty() {
        bail!("our cell {} has no recovery or removal table", cell);
    }
    Ok(rows)
}

// The sg13g2 kit repeats a timing group per `when` state; the first one is compared, as
// the kit reader takes its base grid from it.
fn kit_table<'a>(
    cell: &'a Group,
    pin: &str,
    related_pin: &str,
    timing_type: &str,
    table: &str,
) -> Option<&'a Group> {
    cell.child("pin", pin)?
        .children("timing")
        .filter(|timing| {
            timing.simple("related_pin") == Some(related_pin)
                && timing.simple("timing_type") == Some(timing_type)
        })
        .find_map(|timing| timing.groups.iter().find(|group| group.kind == table))
}

// GRID

// A constraint table with the positions of its two slew axes, whichever order the file uses.
struct Grid {
    table: Table,
    constrained: usize,
    related: usize,
}

impl Grid {
    fn read(library: &Group, table: &Group) -> Result<Grid> {
        let name = table
            .name()
            .ok_or_else(|| anyhow!("line {}: {} names no template", table.line, table.kind))?;
        let template = library.child("lu_table_template", name).ok_or_else(|| {
            anyhow!(
                "line {}: {} names template {}, which the library lacks",
                table.line,
                table.kind,
                name
            )
        })?;

        let mut axes = Vec::new();
        for number in 1..=3 {
            let Some(variable) = template.simple(&format!("variable_{}", number)) else {
                break;
            };
            let key = format!("index_{}", number);
            let index = table
                .complex(&key)
                .or_else(|| template.complex(&key))
                .ok_or_else(|| anyhow!("line {}: {} has no {}", table.line, table.kind, key))?;
            axes.push(Axis {
                variable: variable.to_string(),
                index: numbers(&index.join(","))
                    .with_context(|| format!("line {}: {}", table.line, key))?,
            });
        }
        let values = table
            .complex("values")
            .ok_or_else(|| anyhow!("line {}: {} has no values", table.line, table.kind))?;
        let values =
            numbers(&values.join(",")).with_context(|| format!("line {}: values", table.line))?;
        let table = Table::new(axes, values)
            .with_context(|| format!("line {}: {} ({})", table.line, table.kind, name))?;

        let position = |variable: &str| {
            table
                .axis(variable)
                .ok_or_else(|| anyhow!("template {} has no {} axis", name, variable))
        };
        let constrained = position(CONSTRAINED)?;
        let related = position(RELATED)?;
        Ok(Grid {
            table,
            constrained,
            related,
        })
    }

    fn index(&self, axis: usize) -> &[f64] {
        &self.table.axes[axis].index
    }

    fn value(&self, constrained: usize, related: usize) -> f64 {
        let mut at = [0; 2];
        at[self.constrained] = constrained;
        at[self.related] = related;
        self.table.values[at[0] * self.table.axes[1].index.len() + at[1]]
    }
}

fn position(index: &[f64], value: f64) -> Option<usize> {
    index
        .iter()
        .position(|point| (point - value).abs() <= SAME_SLEW_NS)
}

// Our points in our order, each with its value in both files.
fn shared(ours: &Grid, kit: &Grid) -> Vec<(f64, f64, f64, f64)> {
    let mut points = Vec::new();
    for (our_constrained, &constrained) in ours.index(ours.constrained).iter().enumerate() {
        let Some(kit_constrained) = position(kit.index(kit.constrained), constrained) else {
            continue;
        };
        for (our_related, &related) in ours.index(ours.related).iter().enumerate() {
            let Some(kit_related) = position(kit.index(kit.related), related) else {
                continue;
            };
            points.push((
                constrained,
                related,
                ours.value(our_constrained, our_related),
                kit.value(kit_constrained, kit_related),
            ));
        }
    }
    points
}

// SUMMARY

/// The mean of the two middle values for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    match sorted.len() {
        0 => None,
        count if count % 2 == 1 => Some(sorted[middle]),
        _ => Some(0.5 * (sorted[middle - 1] + sorted[middle])),
    }
}

/// Per timing type present: the median of |difference| in ps and the row count.
pub fn medians(rows: &[Row]) -> Vec<(&'static str, f64, usize)> {
    TIMING_TYPES
        .iter()
        .filter_map(|&timing_type| {
            let differences: Vec<f64> = rows
                .iter()
                .filter(|row| row.timing_type == timing_type)
                .map(|row| row.difference_ps().abs())
                .collect();
            median(&differences).map(|value| (timing_type, value, differences.len()))
        })
        .collect()
}

/// Per timing type present: the row of the largest |difference|, the first of equal ones.
pub fn largest(rows: &[Row]) -> Vec<(&'static str, Row)> {
    TIMING_TYPES
        .iter()
        .filter_map(|&timing_type| {
            let mut found: Option<&Row> = None;
            for row in rows.iter().filter(|row| row.timing_type == timing_type) {
                if found.is_none_or(|f| row.difference_ps().abs() > f.difference_ps().abs()) {
                    found = Some(row);
                }
            }
            found.map(|row| (timing_type, row.clone()))
        })
        .collect()
}

// MARKDOWN

pub fn render(rows: &[Row]) -> String {
    let mut out = String::from(
        "| Pin | Related pin | Timing type | Table | Constrained slew (ns) | Related slew (ns) \
         | Ours (ns) | Kit (ns) | Difference (ps) | Difference (%) |\n",
    );
    out.push_str("|---|---|---|---|---:|---:|---:|---:|---:|---:|\n");
    for row in rows {
        let percent = match row.percent() {
            Some(percent) => format!("{:.1}", percent),
            None => "n/a".to_string(),
        };
        out.push_str(&format!(
            "| {} | {} | {} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.1} | {} |\n",
            row.pin,
            row.related_pin,
            row.timing_type,
            row.table,
            row.constrained_slew,
            row.related_slew,
            row.ours,
            row.kit,
            row.difference_ps(),
            percent
        ));
    }
    out.push('\n');
    for (timing_type, value, count) in medians(rows) {
        out.push_str(&format!(
            "{}: median absolute difference {:.1} ps over {} points\n",
            timing_type, value, count
        ));
    }
    for (timing_type, row) in largest(rows) {
        out.push_str(&format!(
            "{}: largest difference {:.1} ps at constrained {:.6} ns, related {:.6} ns ({:.6} ns against {:.6} ns)\n",
            timing_type,
            row.difference_ps(),
            row.constrained_slew,
            row.related_slew,
            row.ours,
            row.kit
        ));
    }
    out
}

// COMMAND

/// Our per-cell file in build/cell/ against the kit's Liberty at the same corner, or against
/// another Liberty file of the cell, such as its committed sample before a change of bench.
pub fn run(
    root: &Path,
    build: &Path,
    kit: KitName,
    corner: &str,
    cell: &str,
    netlist: &str,
    against: Option<&Path>,
) -> Result<String> {
    let kit_path = match against {
        Some(path) => path.to_path_buf(),
        None => crate::kit::load(root, kit)?
            .liberty_path(corner)
            .with_context(|| format!("the {} kit ships no Liberty at {}", kit.as_str(), corner))?,
    };
    let (_, our_path) = crate::resolve::paths(build, kit.as_str(), netlist, corner, cell);
    let rows = compare(&our_path, &kit_path, cell)?;
    Ok(format!(
        "{} at {}: {} against {}\n\n{}",
        cell,
        corner,
        our_path.display(),
        kit_path.display(),
        render(&rows)
    ))
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/compare")
            .join(name)
    }

    fn rows() -> Vec<Row> {
        compare(&case("ours.lib"), &case("kit.lib"), "flop").unwrap()
    }

    fn line(rendered: &str, start: &str) -> String {
        rendered
            .lines()
            .find(|line| line.starts_with(start))
            .unwrap_or_else(|| panic!("no line {:?} in\n{}", start, rendered))
            .to_string()
    }

    fn failure(ours: &str, kit: &str, cell: &str) -> String {
        format!("{:#}", compare(&case(ours), &case(kit), cell).unwrap_err())
    }

    #[test]
    fn one_point_by_hand() {
        // Ours 0.4100 ns and kit 0.4000 ns give 10.0 ps and 2.5%. Swapped kit axes would read -0.0300.
        let rendered = render(&rows());
        assert!(rendered.contains(
            "| RESET_B | CLK | recovery_rising | rise_constraint | 1.5000 | 0.0100 | 0.4100 | 0.4000 | 10.0 | 2.5 |"
        ));
        // Ours 0.1234 ns and kit 0.1200 ns give 3.4 ps and 2.8%.
        assert!(rendered.contains("| 0.0100 | 0.0100 | 0.1234 | 0.1200 | 3.4 | 2.8 |"));
    }

    #[test]
    fn extra_point_is_left_out() {
        let rows = rows();
        assert_eq!(rows.len(), 2 * 3 * 3);
        assert!(rows
            .iter()
            .all(|row| (row.constrained_slew - 0.9).abs() > 1e-6));
        assert_eq!(
            rows.iter()
                .filter(|row| row.timing_type == "removal_rising")
                .count(),
            9
        );
    }

    #[test]
    fn largest_difference_is_found_in_either_order() {
        let row = |ours: f64| Row {
            pin: "RESET_B".into(),
            related_pin: "CLK".into(),
            timing_type: "recovery_rising".into(),
            table: "rise_constraint".into(),
            constrained_slew: ours,
            related_slew: 0.01,
            ours,
            kit: 0.1,
        };
        let (small, large, negative) = (row(0.105), row(0.125), row(0.080));
        for list in [vec![small.clone(), large.clone(), negative.clone()], vec![negative.clone(), large.clone(), small.clone()]] {
            let found = largest(&list);
            assert_eq!(found.len(), 1);
            assert_eq!(found[0].1, large);
        }
        assert_eq!(largest(&[small.clone(), negative.clone()])[0].1, negative);
        assert_eq!(largest(&[negative.clone(), small])[0].1, negative);
        let rendered = render(&rows());
        assert!(rendered.contains("recovery_rising: largest difference 10.0 ps at constrained 1.500000 ns, related 0.010000 ns"), "{rendered}");
    }

    #[test]
    fn medians_of_odd_and_even_counts() {
        assert_eq!(median(&[1.0, 5.0, 2.0]), Some(2.0));
        assert_eq!(median(&[2.0, 5.0, 1.0]), Some(2.0));
        assert_eq!(median(&[4.0, 1.0, 10.0, 3.0]), Some(3.5));
        assert_eq!(median(&[3.0, 10.0, 1.0, 4.0]), Some(3.5));
        assert_eq!(median(&[]), None);

        let rendered = render(&rows());
        assert!(
            rendered.contains("recovery_rising: median absolute difference 5.0 ps over 9 points")
        );
        assert!(
            rendered.contains("removal_rising: median absolute difference 5.6 ps over 9 points")
        );
    }

    #[test]
    fn faults_fail() {
        assert!(failure("ours.lib", "no_such.lib", "flop").contains("reading"));
        assert!(failure("ours.lib", "kit.lib", "absent").contains("no cell absent"));
        let ours = parse_library(&std::fs::read_to_string(case("ours.lib")).unwrap()).unwrap();
        let empty = parse_library("library (empty) { }").unwrap();
        let error = compare_cell(&ours, &empty, "flop").unwrap_err();
        assert!(error.to_string().contains("the kit has no cell flop"));
        assert!(failure("ours.lib", "garbled.lib", "flop").contains("parsing"));
        assert!(failure("ours.lib", "kit_short_values.lib", "flop")
            .contains("8 values, its axes need 9"));
        assert!(failure("ours.lib", "kit_no_removal.lib", "flop")
            .contains("the kit has no rise_constraint of RESET_B related to CLK (removal_rising)"));
        assert!(
            failure("ours.lib", "kit_no_template.lib", "flop").contains("which the library lacks")
        );
    }

    #[test]
    fn kit_under_one_ps_has_no_percent() {
        let rendered = render(&rows());
        let row = line(
            &rendered,
            "| RESET_B | CLK | removal_rising | rise_constraint | 0.5000 | 0.5000 |",
        );
        assert!(row.ends_with("| 0.0060 | 0.0004 | 5.6 | n/a |"), "{}", row);
    }

    #[test]
    fn unshipped_corner_fails() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let error = run(
            &root,
            &root.join("build"),
            KitName::Sky130,
            "ss_125C_1v62",
            "flop",
            "plain",
            None,
        )
        .unwrap_err();
        assert!(format!("{:#}", error).contains("ships no Liberty at ss_125C_1v62"));
    }

    #[test]
    fn another_file_is_compared_and_a_missing_one_fails() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let build = tempfile::tempdir().unwrap();
        let (_, ours) = crate::resolve::paths(build.path(), "sky130", "plain", "tt_025C_1v80", "flop");
        std::fs::create_dir_all(ours.parent().unwrap()).unwrap();
        std::fs::copy(case("ours.lib"), &ours).unwrap();
        let found = run(&root, build.path(), KitName::Sky130, "tt_025C_1v80", "flop", "plain", Some(&case("kit.lib"))).unwrap();
        assert!(found.contains("recovery_rising: largest difference 10.0 ps"), "{found}");
        let error = run(&root, build.path(), KitName::Sky130, "tt_025C_1v80", "flop", "plain", Some(&case("nokit.lib"))).unwrap_err();
        assert!(format!("{:#}", error).contains("reading") && format!("{:#}", error).contains("nokit.lib"), "{error:#}");
    }
}
