use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::parse::{numbers, parse_library, Group};
use crate::table::Axis;

// KIT FACTS

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitHeader {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitCell {
    pub area: f64,
    /// Name and direction of each pin, in the kit's order.
    pub pins: Vec<(String, String)>,
    pub grids: Vec<KitGrid>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitGrid {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub table: String,
    pub axes: Vec<Axis>,
}

const TABLES: [&str; 6] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
];

impl KitCell {
    pub fn grid(
        &self,
        pin: &str,
        related_pin: &str,
        timing_type: &str,
        table: &str,
    ) -> Result<&KitGrid> {
        self.grids
            .iter()
            .find(|grid| {
                grid.pin == pin
                    && grid.related_pin == related_pin
                    && grid.timing_type == timing_type
                    && grid.table == table
            })
            .ok_or_else(|| {
                anyhow!(
                    "the kit has no {} table on pin {} related to {} with timing_type {}",
                    table,
                    pin,
                    related_pin,
                    timing_type
                )
            })
    }
}

/// Reads the header facts and the named cells' areas, pins and table grids from a kit's Liberty.
pub fn read_kit(path: &Path, cells: &[&str]) -> Result<(KitHeader, Vec<(String, KitCell)>)> {
    let text =
        std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let library = parse_library(&text).with_context(|| format!("parsing {}", path.display()))?;
    let facts = || format!("{}", path.display());

    let header = read_header(&library).with_context(facts)?;
    let templates = read_templates(&library).with_context(facts)?;

    let mut read = Vec::new();
    for name in cells {
        let cell = library
            .child("cell", name)
            .ok_or_else(|| anyhow!("{}: no cell {}", path.display(), name))?;
        let kit_cell = read_cell(cell, &templates)
            .with_context(|| format!("{}: cell {}", path.display(), name))?;
        read.push((name.to_string(), kit_cell));
    }
    Ok((header, read))
}

// HEADER

fn read_header(library: &Group) -> Result<KitHeader> {
    let unit = library
        .complex("capacitive_load_unit")
        .ok_or_else(|| anyhow!("library has no capacitive_load_unit"))?;
    let capacitive_load_unit = match unit {
        [scale, name] => (
            scale
                .trim()
                .parse::<f64>()
                .map_err(|_| anyhow!("capacitive_load_unit scale is not a number: {:?}", scale))?,
            name.clone(),
        ),
        _ => bail!("capacitive_load_unit takes two values, found {:?}", unit),
    };

    Ok(KitHeader {
        time_unit: library.required("time_unit")?.to_string(),
        voltage_unit: library.required("voltage_unit")?.to_string(),
        current_unit: library.required("current_unit")?.to_string(),
        leakage_power_unit: library.required("leakage_power_unit")?.to_string(),
        pulling_resistance_unit: library.required("pulling_resistance_unit")?.to_string(),
        capacitive_load_unit,
        input_threshold_pct_rise: library.number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: library.number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: library.number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: library.number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: library.number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: library.number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: library.number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: library.number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: library.number("slew_derate_from_library")?,
    })
}

// TEMPLATES

fn read_templates(library: &Group) -> Result<BTreeMap<String, Vec<Axis>>> {
    let mut templates = BTreeMap::new();
    for template in library.children("lu_table_template") {
        let name = template
            .name()
            .ok_or_else(|| anyhow!("line {}: lu_table_template without a name", template.line))?;
        let mut axes = Vec::new();
        for number in 1..=3 {
            let Some(variable) = template.simple(&format!("variable_{}", number)) else {
                break;
            };
            axes.push(Axis {
                variable: variable.to_string(),
                index: index(template, number)?.unwrap_or_default(),
            });
        }
        if axes.is_empty() {
            bail!(
                "line {}: lu_table_template {} has no variable_1",
                template.line,
                name
            );
        }
        templates.insert(name.to_string(), axes);
    }
    Ok(templates)
}

fn index(group: &Group, number: usize) -> Result<Option<Vec<f64>>> {
    let Some(values) = group.complex(&format!("index_{}", number)) else {
        return Ok(None);
    };
    let joined = values.join(",");
    let index =
        numbers(&joined).with_context(|| format!("line {}: index_{}", group.line, number))?;
    if index.is_empty() {
        bail!("line {}: index_{} is empty", group.line, number);
    }
    Ok(Some(index))
}

// CELL

fn read_cell(cell: &Group, templates: &BTreeMap<String, Vec<Axis>>) -> Result<KitCell> {
    let area = cell.number("area")?;
    let mut pins = Vec::new();
    let mut grids: Vec<KitGrid> = Vec::new();

    for pin in cell.children("pin") {
        let name = pin
            .name()
            .ok_or_else(|| anyhow!("line {}: pin without a name", pin.line))?;
        pins.push((name.to_string(), pin.required("direction")?.to_string()));

        for timing in pin.children("timing") {
            let related_pin = timing.required("related_pin")?;
            let timing_type = timing.simple("timing_type").unwrap_or("combinational");
            for table in timing
                .groups
                .iter()
                .filter(|group| TABLES.contains(&group.kind.as_str()))
            {
                // The sg13g2 kit repeats a timing group per `when` state; the first one names the grid.
                let taken = grids.iter().any(|grid| {
                    grid.pin == name
                        && grid.related_pin == related_pin
                        && grid.timing_type == timing_type
                        && grid.table == table.kind
                });
                if taken {
                    continue;
                }
                grids.push(KitGrid {
                    pin: name.to_string(),
                    related_pin: related_pin.to_string(),
                    timing_type: timing_type.to_string(),
                    table: table.kind.clone(),
                    axes: table_axes(table, templates)?,
                });
            }
        }
    }
    Ok(KitCell { area, pins, grids })
}

fn table_axes(table: &Group, templates: &BTreeMap<String, Vec<Axis>>) -> Result<Vec<Axis>> {
    let name = table
        .name()
        .ok_or_else(|| anyhow!("line {}: {} without a template", table.line, table.kind))?;
    let template = templates.get(name).ok_or_else(|| {
        anyhow!(
            "line {}: {} names unknown template {}",
            table.line,
            table.kind,
            name
        )
    })?;
    let mut axes = Vec::new();
    for (position, axis) in template.iter().enumerate() {
        let index = match index(table, position + 1)? {
            Some(index) => index,
            None if !axis.index.is_empty() => axis.index.clone(),
            None => bail!(
                "line {}: {} gives no index_{} and template {} has none",
                table.line,
                table.kind,
                position + 1,
                name
            ),
        };
        axes.push(Axis {
            variable: axis.variable.clone(),
            index,
        });
    }
    Ok(axes)
}

// UNITS
// "1nW" gives 1e-9.
pub fn leakage_unit(text: &str) -> Result<f64> {
    let t = text.trim().trim_matches('"');
    let digits: String = t.chars().take_while(|c| c.is_ascii_digit() || *c == '.').collect();
    let rest = &t[digits.len()..];
    let number: f64 = if digits.is_empty() { 1.0 } else { digits.parse()? };
    let scale = match rest {
        "W" => 1.0,
        "mW" => 1e-3,
        "uW" => 1e-6,
        "nW" => 1e-9,
        "pW" => 1e-12,
        "fW" => 1e-15,
        _ => bail!("leakage_power_unit {text} is not understood"),
    };
    Ok(number * scale)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn fixture(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/fixtures/liberty")
            .join(name)
    }

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn variables(grid: &KitGrid) -> Vec<&str> {
        grid.axes
            .iter()
            .map(|axis| axis.variable.as_str())
            .collect()
    }

    #[test]
    fn sky130_excerpt() {
        let (header, cells) = read_kit(
            &fixture("sky130_fd_sc_hd__dfrtp_1.lib"),
            &["sky130_fd_sc_hd__dfrtp_1"],
        )
        .unwrap();
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.voltage_unit, "1V");
        assert_eq!(header.current_unit, "1mA");
        assert_eq!(header.leakage_power_unit, "1nW");
        assert_eq!(header.pulling_resistance_unit, "1kohm");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.input_threshold_pct_rise, 50.0);
        assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
        assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
        assert_eq!(header.slew_derate_from_library, 1.0);

        let (name, cell) = &cells[0];
        assert_eq!(name, "sky130_fd_sc_hd__dfrtp_1");
        assert_eq!(cell.area, 25.024);
        let pins: Vec<(&str, &str)> = cell
            .pins
            .iter()
            .map(|(n, d)| (n.as_str(), d.as_str()))
            .collect();
        assert_eq!(
            pins,
            [
                ("CLK", "input"),
                ("D", "input"),
                ("Q", "output"),
                ("RESET_B", "input")
            ]
        );

        let recovery = cell
            .grid("RESET_B", "CLK", "recovery_rising", "rise_constraint")
            .unwrap();
        assert_eq!(
            variables(recovery),
            ["related_pin_transition", "constrained_pin_transition"]
        );
        assert_eq!(recovery.axes[0].index, [0.01, 0.5, 1.5]);
        assert_eq!(recovery.axes[1].index, [0.01, 0.5, 1.5]);
        assert!(cell
            .grid("RESET_B", "CLK", "recovery_rising", "fall_constraint")
            .is_err());

        let pulse = cell
            .grid("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")
            .unwrap();
        assert_eq!(variables(pulse), ["related_pin_transition"]);
        assert_eq!(pulse.axes[0].index, [0.01, 0.5, 1.5]);

        let delay = cell.grid("Q", "CLK", "rising_edge", "cell_rise").unwrap();
        assert_eq!(
            variables(delay),
            ["input_net_transition", "total_output_net_capacitance"]
        );
        assert_eq!(delay.axes[0].index.len(), 7);
        assert_eq!(delay.axes[1].index[0], 0.0005);
        assert_eq!(delay.axes[1].index[6], 0.174876);

        assert!(cell.grid("Q", "RESET_B", "clear", "cell_fall").is_ok());
        assert!(cell.grid("Q", "RESET_B", "clear", "cell_rise").is_err());
        assert_eq!(cell.grids.len(), 4 + 2 + 2 + 2 + 2 + 1 + 1 + 1);
    }

    #[test]
    fn sg13g2_excerpt() {
        let (header, cells) =
            read_kit(&fixture("sg13g2_dfrbp_2.lib"), &["sg13g2_dfrbp_2"]).unwrap();
        assert_eq!(header.current_unit, "1uA");
        assert_eq!(header.leakage_power_unit, "1pW");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.output_threshold_pct_fall, 50.0);

        let cell = &cells[0].1;
        assert_eq!(cell.area, 54.432);
        assert!(cell
            .pins
            .contains(&("Q_N".to_string(), "output".to_string())));
        assert!(cell
            .pins
            .contains(&("RESET_B".to_string(), "input".to_string())));

        let recovery = cell
            .grid("RESET_B", "CLK", "recovery_rising", "rise_constraint")
            .unwrap();
        assert_eq!(
            variables(recovery),
            ["constrained_pin_transition", "related_pin_transition"]
        );
        assert_eq!(recovery.axes[0].index, [0.0186, 0.51636, 1.263, 2.5074]);

        let pulse = cell
            .grid("CLK", "CLK", "min_pulse_width", "rise_constraint")
            .unwrap();
        assert_eq!(variables(pulse), ["constrained_pin_transition"]);

        // The group's own index_2 overrides the template's loads.
        let delay = cell.grid("Q", "CLK", "rising_edge", "cell_rise").unwrap();
        assert_eq!(delay.axes[1].index[6], 0.6);

        let keys: Vec<_> = cell
            .grids
            .iter()
            .map(|grid| (&grid.pin, &grid.related_pin, &grid.timing_type, &grid.table))
            .collect();
        let mut unique = keys.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(keys.len(), unique.len());
    }

    #[test]
    fn first_timing_group_wins() {
        let (_, cells) = read_kit(&case("kit_repeated.lib"), &["repeated"]).unwrap();
        let cell = &cells[0].1;
        let grid = cell
            .grid("RESET_B", "CLK", "recovery_rising", "rise_constraint")
            .unwrap();
        assert_eq!(grid.axes[0].index, [0.1, 0.2]);
        assert_eq!(cell.grids.len(), 1);
    }

    #[test]
    fn missing_facts_fail() {
        let error = read_kit(&case("kit_no_time_unit.lib"), &["repeated"]).unwrap_err();
        assert!(format!("{:#}", error).contains("time_unit"), "{:#}", error);

        let error = read_kit(&case("kit_unknown_template.lib"), &["unknown"]).unwrap_err();
        assert!(
            format!("{:#}", error).contains("unknown template vio_9"),
            "{:#}",
            error
        );

        let error = read_kit(&case("kit_repeated.lib"), &["repeated", "absent"]).unwrap_err();
        assert!(
            format!("{:#}", error).contains("no cell absent"),
            "{:#}",
            error
        );

        assert!(read_kit(&case("no_such_file.lib"), &[]).is_err());
        assert!(read_kit(&case("unclosed_group.lib"), &[]).is_err());
    }

    #[test]
    fn kit_files_parse() {
        let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set"));
        let sky130 =
            root.join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let (header, cells) = read_kit(
            &sky130,
            &["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1"],
        )
        .unwrap();
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(cells.len(), 2);
        assert!(cells[1]
            .1
            .grid("Q", "GATE", "rising_edge", "cell_rise")
            .is_ok());

        let sg13g2 =
            root.join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib");
        let (header, cells) = read_kit(
            &sg13g2,
            &["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1"],
        )
        .unwrap();
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(cells.len(), 3);
    }

    #[test]
    fn leakage_units_of_both_kits() {
        assert_eq!(leakage_unit("1nW").unwrap(), 1e-9);
        assert_eq!(leakage_unit("\"1pW\"").unwrap(), 1e-12);
        assert!(leakage_unit("1nA").is_err());
    }
}
