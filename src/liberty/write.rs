use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use super::kit::KitHeader;
use crate::model::{CellModel, Constraint, DelayArc, InputPin, OutputPin, Storage};
use crate::table::{six_decimals, Table};

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LibraryHeader {
    pub name: String,
    pub kit: KitHeader,
    pub corner: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    /// One entry per supply port of the SPICE subcircuit.
    pub voltage_map: Vec<(String, f64)>,
    /// Push-out limit, glitch limit, criterion, resolution, pulse floor rule, load, step and netlist kind.
    pub records: Vec<(String, String)>,
}

// TREE

enum Node {
    Comment(String),
    Simple(&'static str, String),
    Complex(&'static str, Vec<String>),
    Group(&'static str, Vec<String>, Vec<Node>),
    Values(Vec<String>),
}

fn print(node: &Node, depth: usize, out: &mut String) {
    let indent = "  ".repeat(depth);
    match node {
        Node::Comment(text) => {
            let _ = writeln!(out, "{}/* {} */", indent, text);
        }
        Node::Simple(name, value) => {
            let _ = writeln!(out, "{}{} : {};", indent, name, value);
        }
        Node::Complex(name, values) => {
            let _ = writeln!(out, "{}{} ({});", indent, name, values.join(", "));
        }
        Node::Group(kind, args, children) => {
            let _ = writeln!(out, "{}{} ({}) {{", indent, kind, args.join(", "));
            for child in children {
                print(child, depth + 1, out);
            }
            let _ = writeln!(out, "{}}}", indent);
        }
        Node::Values(rows) => {
            let continued = format!(", \\\n{}        ", indent);
            let _ = writeln!(out, "{}values ({});", indent, rows.join(&continued));
        }
    }
}

// TEXT

fn quote(text: &str) -> Result<String> {
    if text.contains('"') || text.contains('\\') || text.contains('\n') {
        bail!("cannot quote {:?} in Liberty", text);
    }
    Ok(format!("\"{}\"", text))
}

fn comment(text: &str) -> Result<Node> {
    if text.contains("*/") || text.contains('\n') {
        bail!("cannot write {:?} as a Liberty comment", text);
    }
    Ok(Node::Comment(text.to_string()))
}

// Six decimals, for ns, pF, V, C and percentages, in tables and comments alike.
pub fn fixed(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("cannot write {} in Liberty", value);
    }
    Ok(six_decimals(value))
}

/// At least six significant digits, for leakage, whose unit may be far from its values.
fn fine(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("cannot write {} in Liberty", value);
    }
    let magnitude = if value == 0.0 {
        0
    } else {
        value.abs().log10().floor() as i32
    };
    let decimals = (6 - magnitude).clamp(6, 15) as usize;
    Ok(format!("{:.*}", decimals, value + 0.0))
}

fn list(values: &[f64]) -> Result<String> {
    let printed = values
        .iter()
        .map(|value| fixed(*value))
        .collect::<Result<Vec<_>>>()?;
    Ok(format!("\"{}\"", printed.join(", ")))
}

// TEMPLATES

const TRANSITIONS: [&str; 3] = [
    "input_net_transition",
    "related_pin_transition",
    "constrained_pin_transition",
];
const LOAD: &str = "total_output_net_capacitance";

const CONSTRAINT_TYPES: [&str; 9] = [
    "setup_rising",
    "setup_falling",
    "hold_rising",
    "hold_falling",
    "recovery_rising",
    "recovery_falling",
    "removal_rising",
    "removal_falling",
    "min_pulse_width",
];
const DELAY_TYPES: [&str; 5] = [
    "rising_edge",
    "falling_edge",
    "clear",
    "preset",
    "combinational",
];
const SENSES: [&str; 3] = ["positive_unate", "negative_unate", "non_unate"];

// Kind, shape, variables and printed indices; the printed text is what the reader compares.
type TemplateKey = (String, String, Vec<String>, Vec<String>);

fn check_table(table: &Table) -> Result<()> {
    if table.axes.is_empty() || table.axes.len() > 2 {
        bail!(
            "a table has {} axes; the writer takes one or two",
            table.axes.len()
        );
    }
    for axis in &table.axes {
        if !TRANSITIONS.contains(&axis.variable.as_str()) && axis.variable != LOAD {
            bail!("unknown table variable {:?}", axis.variable);
        }
        if axis.index.is_empty() {
            bail!("axis {} has no points", axis.variable);
        }
        if axis.index.iter().any(|value| !value.is_finite()) {
            bail!("axis {} has a value that is not finite", axis.variable);
        }
        if axis.index.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("axis {} does not increase: {:?}", axis.variable, axis.index);
        }
    }
    let points: usize = table.axes.iter().map(|axis| axis.index.len()).product();
    if table.values.len() != points {
        bail!(
            "a table has {} values for axes of {} points",
            table.values.len(),
            points
        );
    }
    Ok(())
}

fn template_key(table: &Table) -> Result<TemplateKey> {
    check_table(table)?;
    let variables: Vec<String> = table
        .axes
        .iter()
        .map(|axis| axis.variable.clone())
        .collect();
    let kind = if variables
        .iter()
        .any(|variable| variable.ends_with("pin_transition"))
    {
        "constraint"
    } else {
        "delay"
    };
    let shape = table
        .axes
        .iter()
        .map(|axis| axis.index.len().to_string())
        .collect::<Vec<_>>()
        .join("x");
    let indices = table
        .axes
        .iter()
        .map(|axis| list(&axis.index))
        .collect::<Result<Vec<_>>>()?;
    Ok((kind.to_string(), shape, variables, indices))
}

fn cell_tables(cell: &CellModel) -> Vec<(String, &Table)> {
    let mut tables = Vec::new();
    for pin in &cell.inputs {
        for constraint in &pin.constraints {
            let place = format!(
                "pin {} {} {}",
                pin.name, constraint.timing_type, constraint.related_pin
            );
            for table in [&constraint.rise_constraint, &constraint.fall_constraint]
                .into_iter()
                .flatten()
            {
                tables.push((place.clone(), table));
            }
        }
    }
    for pin in &cell.outputs {
        for arc in &pin.arcs {
            let place = format!("pin {} {} {}", pin.name, arc.timing_type, arc.related_pin);
            for table in [
                &arc.cell_rise,
                &arc.cell_fall,
                &arc.rise_transition,
                &arc.fall_transition,
            ]
            .into_iter()
            .flatten()
            {
                tables.push((place.clone(), table));
            }
        }
    }
    tables
}

fn templates(cells: &[CellModel]) -> Result<BTreeMap<TemplateKey, String>> {
    let mut keys = BTreeMap::new();
    for cell in cells {
        for (place, table) in cell_tables(cell) {
            let key =
                template_key(table).with_context(|| format!("cell {}, {}", cell.cell, place))?;
            keys.insert(key, String::new());
        }
    }
    for (key, name) in keys.iter_mut() {
        *name = template_name(key);
    }
    Ok(keys)
}

// A template is named after its content, so per-cell files with refined grids of their own
// never give one name to two templates, and merge can take the union of their templates.
fn template_name(key: &TemplateKey) -> String {
    let text = format!("{:?}", key);
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in text.bytes() {
        hash ^= u64::from(byte);
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    format!("garace_{}_{}_{:08x}", key.0, key.1, hash & 0xffff_ffff)
}

fn template_node(key: &TemplateKey, name: &str) -> Node {
    let mut children = Vec::new();
    for (position, variable) in key.2.iter().enumerate() {
        children.push(Node::Simple(VARIABLES[position], variable.clone()));
    }
    for (position, index) in key.3.iter().enumerate() {
        children.push(Node::Complex(INDICES[position], vec![index.clone()]));
    }
    Node::Group("lu_table_template", vec![name.to_string()], children)
}

const VARIABLES: [&str; 2] = ["variable_1", "variable_2"];
const INDICES: [&str; 2] = ["index_1", "index_2"];

fn table_node(
    kind: &'static str,
    table: &Table,
    names: &BTreeMap<TemplateKey, String>,
) -> Result<Node> {
    let key = template_key(table)?;
    let name = names
        .get(&key)
        .ok_or_else(|| anyhow!("no template for a {} table", kind))?;
    let mut children = Vec::new();
    for (position, index) in key.3.iter().enumerate() {
        children.push(Node::Complex(INDICES[position], vec![index.clone()]));
    }

    // A one-axis table is one string; a two-axis table has one string per first-axis point.
    let columns = table.axes.last().map(|axis| axis.index.len()).unwrap_or(1);
    let rows = table
        .values
        .chunks(columns)
        .map(list)
        .collect::<Result<Vec<_>>>()?;
    children.push(Node::Values(rows));
    Ok(Node::Group(kind, vec![name.clone()], children))
}

// LIBRARY

pub fn write_library(header: &LibraryHeader, cells: &[CellModel]) -> Result<String> {
    let names = templates(cells)?;
    let kit = &header.kit;
    let mut library = Vec::new();

    // Records
    for (key, value) in &header.records {
        library.push(comment(&format!("{}: {}", key, value))?);
    }

    // Units and thresholds
    library.push(Node::Complex("technology", vec!["cmos".to_string()]));
    library.push(Node::Simple("delay_model", "table_lookup".to_string()));
    library.push(Node::Simple("time_unit", quote(&kit.time_unit)?));
    library.push(Node::Simple("voltage_unit", quote(&kit.voltage_unit)?));
    library.push(Node::Simple("current_unit", quote(&kit.current_unit)?));
    library.push(Node::Simple(
        "leakage_power_unit",
        quote(&kit.leakage_power_unit)?,
    ));
    library.push(Node::Simple(
        "pulling_resistance_unit",
        quote(&kit.pulling_resistance_unit)?,
    ));
    library.push(Node::Complex(
        "capacitive_load_unit",
        vec![
            fixed(kit.capacitive_load_unit.0)?,
            quote(&kit.capacitive_load_unit.1)?,
        ],
    ));
    let thresholds = [
        ("input_threshold_pct_rise", kit.input_threshold_pct_rise),
        ("input_threshold_pct_fall", kit.input_threshold_pct_fall),
        ("output_threshold_pct_rise", kit.output_threshold_pct_rise),
        ("output_threshold_pct_fall", kit.output_threshold_pct_fall),
        (
            "slew_lower_threshold_pct_rise",
            kit.slew_lower_threshold_pct_rise,
        ),
        (
            "slew_lower_threshold_pct_fall",
            kit.slew_lower_threshold_pct_fall,
        ),
        (
            "slew_upper_threshold_pct_rise",
            kit.slew_upper_threshold_pct_rise,
        ),
        (
            "slew_upper_threshold_pct_fall",
            kit.slew_upper_threshold_pct_fall,
        ),
        ("slew_derate_from_library", kit.slew_derate_from_library),
    ];
    for (name, value) in thresholds {
        library.push(Node::Simple(name, fixed(value)?));
    }

    // Operating conditions
    library.push(Node::Simple("nom_process", fixed(header.process)?));
    library.push(Node::Simple("nom_voltage", fixed(header.voltage)?));
    library.push(Node::Simple("nom_temperature", fixed(header.temperature)?));
    library.push(Node::Group(
        "operating_conditions",
        vec![quote(&header.corner)?],
        vec![
            Node::Simple("process", fixed(header.process)?),
            Node::Simple("voltage", fixed(header.voltage)?),
            Node::Simple("temperature", fixed(header.temperature)?),
        ],
    ));
    library.push(Node::Simple(
        "default_operating_conditions",
        quote(&header.corner)?,
    ));

    // Supplies
    if header.voltage_map.is_empty() {
        bail!("library {} has no voltage_map entries", header.name);
    }
    for (supply, voltage) in &header.voltage_map {
        library.push(Node::Complex(
            "voltage_map",
            vec![quote(supply)?, fixed(*voltage)?],
        ));
    }

    // Templates
    for (key, name) in &names {
        library.push(template_node(key, name));
    }

    // Cells
    for cell in cells {
        library
            .push(cell_node(header, cell, &names).with_context(|| format!("cell {}", cell.cell))?);
    }

    let mut out = String::new();
    print(
        &Node::Group("library", vec![quote(&header.name)?], library),
        0,
        &mut out,
    );
    Ok(out)
}

// CELL

fn cell_node(
    header: &LibraryHeader,
    cell: &CellModel,
    names: &BTreeMap<TemplateKey, String>,
) -> Result<Node> {
    let mut children = Vec::new();
    children.push(comment(&format!("run: {}", cell.run))?);
    for note in &cell.notes {
        children.push(comment(note)?);
    }
    children.push(Node::Simple("area", fixed(cell.area)?));

    // Power pins
    let mut power = None;
    let mut ground = None;
    for pg in &cell.pg_pins {
        let (_, voltage) = header
            .voltage_map
            .iter()
            .find(|(supply, _)| *supply == pg.name)
            .ok_or_else(|| anyhow!("pg_pin {} is not in the voltage_map", pg.name))?;
        if (voltage - pg.voltage).abs() > 1e-9 {
            bail!(
                "pg_pin {} is at {} V but the voltage_map gives {} V",
                pg.name,
                pg.voltage,
                voltage
            );
        }
        match pg.pg_type.as_str() {
            "primary_power" if power.is_none() => power = Some(pg.name.clone()),
            "primary_ground" if ground.is_none() => ground = Some(pg.name.clone()),
            "primary_power" | "primary_ground" => bail!("more than one {} pin", pg.pg_type),
            "nwell" | "pwell" | "backup_power" | "backup_ground" => {}
            other => bail!("pg_pin {} has unknown pg_type {:?}", pg.name, other),
        }
        children.push(Node::Group(
            "pg_pin",
            vec![quote(&pg.name)?],
            vec![
                Node::Simple("pg_type", pg.pg_type.clone()),
                Node::Simple("voltage_name", quote(&pg.name)?),
            ],
        ));
    }
    let power = power.ok_or_else(|| anyhow!("no primary_power pg_pin"))?;
    let ground = ground.ok_or_else(|| anyhow!("no primary_ground pg_pin"))?;

    children.push(storage_node(&cell.storage)?);

    // Leakage
    for leakage in &cell.leakage {
        children.push(Node::Group(
            "leakage_power",
            Vec::new(),
            vec![
                Node::Simple("when", quote(&leakage.when)?),
                Node::Simple("value", fine(leakage.value)?),
            ],
        ));
    }
    if !cell.leakage.is_empty() {
        let mean = cell
            .leakage
            .iter()
            .map(|leakage| leakage.value)
            .sum::<f64>()
            / cell.leakage.len() as f64;
        children.push(Node::Simple("cell_leakage_power", fine(mean)?));
    }

    // Pins
    let tables = cell_tables(cell);
    let max_transition = tables
        .iter()
        .flat_map(|(_, table)| table.axes.iter())
        .filter(|axis| TRANSITIONS.contains(&axis.variable.as_str()))
        .flat_map(|axis| axis.index.iter().copied())
        .fold(None, |largest: Option<f64>, value| {
            Some(largest.map_or(value, |l| l.max(value)))
        });
    for pin in &cell.inputs {
        children.push(
            input_node(pin, &power, &ground, max_transition, names)
                .with_context(|| format!("pin {}", pin.name))?,
        );
    }
    for pin in &cell.outputs {
        children.push(
            output_node(pin, &power, &ground, names)
                .with_context(|| format!("pin {}", pin.name))?,
        );
    }

    Ok(Node::Group("cell", vec![quote(&cell.cell)?], children))
}

fn storage_node(storage: &Storage) -> Result<Node> {
    match storage.group.as_str() {
        "ff" | "latch" => {}
        other => bail!("storage group {:?} is neither ff nor latch", other),
    }
    let fields = [
        ("clocked_on", &storage.clocked_on),
        ("next_state", &storage.next_state),
        ("enable", &storage.enable),
        ("data_in", &storage.data_in),
        ("clear", &storage.clear),
        ("preset", &storage.preset),
        ("clear_preset_var1", &storage.clear_preset_var1),
        ("clear_preset_var2", &storage.clear_preset_var2),
    ];
    let mut children = Vec::new();
    for (name, value) in fields {
        if let Some(value) = value {
            let printed = if name.starts_with("clear_preset_var") {
                value.clone()
            } else {
                quote(value)?
            };
            children.push(Node::Simple(name, printed));
        }
    }
    let args = vec![quote(&storage.variables[0])?, quote(&storage.variables[1])?];
    let group = if storage.group == "ff" { "ff" } else { "latch" };
    Ok(Node::Group(group, args, children))
}

fn input_node(
    pin: &InputPin,
    power: &str,
    ground: &str,
    max_transition: Option<f64>,
    names: &BTreeMap<TemplateKey, String>,
) -> Result<Node> {
    let mut children = vec![Node::Simple("direction", "input".to_string())];
    if pin.clock {
        children.push(Node::Simple("clock", "true".to_string()));
    }
    children.push(Node::Simple(
        "capacitance",
        fixed((pin.rise_capacitance + pin.fall_capacitance) / 2.0)?,
    ));
    children.push(Node::Simple(
        "rise_capacitance",
        fixed(pin.rise_capacitance)?,
    ));
    children.push(Node::Simple(
        "fall_capacitance",
        fixed(pin.fall_capacitance)?,
    ));
    children.push(Node::Simple("related_power_pin", quote(power)?));
    children.push(Node::Simple("related_ground_pin", quote(ground)?));
    if let Some(largest) = max_transition {
        children.push(Node::Simple("max_transition", fixed(largest)?));
    }
    for constraint in &pin.constraints {
        children.push(constraint_node(constraint, names).with_context(|| {
            format!(
                "{} related to {}",
                constraint.timing_type, constraint.related_pin
            )
        })?);
    }
    Ok(Node::Group("pin", vec![quote(&pin.name)?], children))
}

fn constraint_node(constraint: &Constraint, names: &BTreeMap<TemplateKey, String>) -> Result<Node> {
    if !CONSTRAINT_TYPES.contains(&constraint.timing_type.as_str()) {
        bail!(
            "unknown constraint timing_type {:?}",
            constraint.timing_type
        );
    }
    if constraint.rise_constraint.is_none() && constraint.fall_constraint.is_none() {
        bail!("constraint group has no table");
    }
    let mut children = vec![
        Node::Simple("related_pin", quote(&constraint.related_pin)?),
        Node::Simple("timing_type", constraint.timing_type.clone()),
    ];
    if let Some(table) = &constraint.rise_constraint {
        children.push(table_node("rise_constraint", table, names)?);
    }
    if let Some(table) = &constraint.fall_constraint {
        children.push(table_node("fall_constraint", table, names)?);
    }
    Ok(Node::Group("timing", Vec::new(), children))
}

fn output_node(
    pin: &OutputPin,
    power: &str,
    ground: &str,
    names: &BTreeMap<TemplateKey, String>,
) -> Result<Node> {
    let mut children = vec![
        Node::Simple("direction", "output".to_string()),
        Node::Simple("function", quote(&pin.function)?),
    ];
    let largest_load = pin
        .arcs
        .iter()
        .flat_map(|arc| {
            [
                &arc.cell_rise,
                &arc.cell_fall,
                &arc.rise_transition,
                &arc.fall_transition,
            ]
        })
        .flatten()
        .flat_map(|table| table.axes.iter())
        .filter(|axis| axis.variable == LOAD)
        .flat_map(|axis| axis.index.iter().copied())
        .fold(None, |largest: Option<f64>, value| {
            Some(largest.map_or(value, |l| l.max(value)))
        });
    if let Some(largest) = largest_load {
        children.push(Node::Simple("max_capacitance", fixed(largest)?));
    }
    children.push(Node::Simple("related_power_pin", quote(power)?));
    children.push(Node::Simple("related_ground_pin", quote(ground)?));
    for arc in &pin.arcs {
        children.push(
            arc_node(arc, names)
                .with_context(|| format!("{} related to {}", arc.timing_type, arc.related_pin))?,
        );
    }
    Ok(Node::Group("pin", vec![quote(&pin.name)?], children))
}

fn arc_node(arc: &DelayArc, names: &BTreeMap<TemplateKey, String>) -> Result<Node> {
    if !DELAY_TYPES.contains(&arc.timing_type.as_str()) {
        bail!("unknown delay timing_type {:?}", arc.timing_type);
    }
    if !SENSES.contains(&arc.timing_sense.as_str()) {
        bail!("unknown timing_sense {:?}", arc.timing_sense);
    }
    let mut children = vec![
        Node::Simple("related_pin", quote(&arc.related_pin)?),
        Node::Simple("timing_sense", arc.timing_sense.clone()),
        Node::Simple("timing_type", arc.timing_type.clone()),
    ];
    let tables = [
        ("cell_rise", &arc.cell_rise),
        ("cell_fall", &arc.cell_fall),
        ("rise_transition", &arc.rise_transition),
        ("fall_transition", &arc.fall_transition),
    ];
    let mut any = false;
    for (kind, table) in tables {
        if let Some(table) = table {
            children.push(table_node(kind, table, names)?);
            any = true;
        }
    }
    if !any {
        bail!("delay arc has no table");
    }
    Ok(Node::Group("timing", Vec::new(), children))
}

// TESTS

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::liberty::parse::{numbers, parse_library, Group};
    use crate::model::{Leakage, PgPin};
    use crate::table::Axis;
    use std::process::Command;

    fn axis(variable: &str, index: &[f64]) -> Axis {
        Axis {
            variable: variable.to_string(),
            index: index.to_vec(),
        }
    }

    fn table(axes: Vec<Axis>, start: f64) -> Table {
        let points: usize = axes.iter().map(|axis| axis.index.len()).product();
        Table {
            axes,
            values: (0..points)
                .map(|point| start + 0.001 * point as f64)
                .collect(),
        }
    }

    fn constraint_table(start: f64) -> Table {
        table(
            vec![
                axis("related_pin_transition", &[0.01, 0.5, 1.5]),
                axis("constrained_pin_transition", &[0.01, 0.5, 1.5]),
            ],
            start,
        )
    }

    fn pulse_table(start: f64) -> Table {
        table(
            vec![axis("related_pin_transition", &[0.01, 0.5, 1.5])],
            start,
        )
    }

    fn delay_table(start: f64) -> Table {
        table(
            vec![
                axis("input_net_transition", &[0.01, 0.1, 1.5]),
                axis("total_output_net_capacitance", &[0.0005, 0.01, 0.1, 0.2]),
            ],
            start,
        )
    }

    pub(crate) fn header() -> LibraryHeader {
        LibraryHeader {
            name: "garace_sky130_ss_125C_1v62".to_string(),
            kit: KitHeader {
                time_unit: "1ns".to_string(),
                voltage_unit: "1V".to_string(),
                current_unit: "1mA".to_string(),
                leakage_power_unit: "1nW".to_string(),
                pulling_resistance_unit: "1kohm".to_string(),
                capacitive_load_unit: (1.0, "pf".to_string()),
                input_threshold_pct_rise: 50.0,
                input_threshold_pct_fall: 50.0,
                output_threshold_pct_rise: 50.0,
                output_threshold_pct_fall: 50.0,
                slew_lower_threshold_pct_rise: 20.0,
                slew_lower_threshold_pct_fall: 20.0,
                slew_upper_threshold_pct_rise: 80.0,
                slew_upper_threshold_pct_fall: 80.0,
                slew_derate_from_library: 1.0,
            },
            corner: "ss_125C_1v62".to_string(),
            process: 1.0,
            voltage: 1.62,
            temperature: 125.0,
            voltage_map: vec![
                ("VGND".to_string(), 0.0),
                ("VNB".to_string(), 0.0),
                ("VPB".to_string(), 1.62),
                ("VPWR".to_string(), 1.62),
            ],
            records: vec![
                ("push-out limit".to_string(), "10 %".to_string()),
                ("glitch limit".to_string(), "10 % of supply".to_string()),
                ("criterion".to_string(), "push-out".to_string()),
                ("resolution".to_string(), "1 ps".to_string()),
                (
                    "pulse floor rule".to_string(),
                    "output reaches 90 %".to_string(),
                ),
                ("netlist".to_string(), "plain".to_string()),
            ],
        }
    }

    fn pg(name: &str, pg_type: &str, voltage: f64) -> PgPin {
        PgPin {
            name: name.to_string(),
            pg_type: pg_type.to_string(),
            voltage,
        }
    }

    fn constraint(
        related_pin: &str,
        timing_type: &str,
        rise: Option<Table>,
        fall: Option<Table>,
    ) -> Constraint {
        Constraint {
            related_pin: related_pin.to_string(),
            timing_type: timing_type.to_string(),
            rise_constraint: rise,
            fall_constraint: fall,
        }
    }

    pub(crate) fn flop(name: &str, run: &str) -> CellModel {
        CellModel {
            cell: name.to_string(),
            kit: "sky130_fd_sc_hd".to_string(),
            corner: "ss_125C_1v62".to_string(),
            netlist: "plain".to_string(),
            run: run.to_string(),
            area: 25.024,
            pg_pins: vec![
                pg("VGND", "primary_ground", 0.0),
                pg("VNB", "pwell", 0.0),
                pg("VPB", "nwell", 1.62),
                pg("VPWR", "primary_power", 1.62),
            ],
            inputs: vec![
                InputPin {
                    name: "CLK".to_string(),
                    clock: true,
                    rise_capacitance: 0.0018,
                    fall_capacitance: 0.0017,
                    constraints: vec![constraint(
                        "CLK",
                        "min_pulse_width",
                        Some(pulse_table(0.2)),
                        Some(pulse_table(0.3)),
                    )],
                },
                InputPin {
                    name: "D".to_string(),
                    clock: false,
                    rise_capacitance: 0.0017,
                    fall_capacitance: 0.0016,
                    constraints: vec![
                        constraint(
                            "CLK",
                            "setup_rising",
                            Some(constraint_table(0.1)),
                            Some(constraint_table(0.15)),
                        ),
                        constraint(
                            "CLK",
                            "hold_rising",
                            Some(constraint_table(-0.05)),
                            Some(constraint_table(-0.04)),
                        ),
                    ],
                },
                InputPin {
                    name: "RESET_B".to_string(),
                    clock: false,
                    rise_capacitance: 0.0035,
                    fall_capacitance: 0.0033,
                    constraints: vec![
                        constraint("CLK", "recovery_rising", Some(constraint_table(0.4)), None),
                        constraint("CLK", "removal_rising", Some(constraint_table(-0.3)), None),
                        constraint("RESET_B", "min_pulse_width", None, Some(pulse_table(0.5))),
                    ],
                },
            ],
            outputs: vec![OutputPin {
                name: "Q".to_string(),
                function: "IQ".to_string(),
                arcs: vec![
                    DelayArc {
                        related_pin: "CLK".to_string(),
                        timing_type: "rising_edge".to_string(),
                        timing_sense: "non_unate".to_string(),
                        cell_rise: Some(delay_table(0.3)),
                        cell_fall: Some(delay_table(0.35)),
                        rise_transition: Some(delay_table(0.05)),
                        fall_transition: Some(delay_table(0.04)),
                    },
                    DelayArc {
                        related_pin: "RESET_B".to_string(),
                        timing_type: "clear".to_string(),
                        timing_sense: "positive_unate".to_string(),
                        cell_rise: None,
                        cell_fall: Some(delay_table(0.45)),
                        rise_transition: None,
                        fall_transition: Some(delay_table(0.06)),
                    },
                ],
            }],
            storage: Storage {
                group: "ff".to_string(),
                variables: ["IQ".to_string(), "IQ_N".to_string()],
                clocked_on: Some("CLK".to_string()),
                next_state: Some("D".to_string()),
                enable: None,
                data_in: None,
                clear: Some("!RESET_B".to_string()),
                preset: None,
                clear_preset_var1: None,
                clear_preset_var2: None,
            },
            leakage: vec![
                Leakage {
                    when: "!RESET_B&!CLK&!D&!Q".to_string(),
                    value: 0.0102,
                },
                Leakage {
                    when: "RESET_B&CLK&D&Q".to_string(),
                    value: 0.0131,
                },
            ],
            notes: vec!["clear arc measured from RESET_B fall".to_string()],
            families: crate::model::Family::ALL.to_vec(),
        }
    }

    fn timing<'a>(pin: &'a Group, related_pin: &str, timing_type: &str) -> &'a Group {
        pin.children("timing")
            .find(|group| {
                group.simple("related_pin") == Some(related_pin)
                    && group.simple("timing_type") == Some(timing_type)
            })
            .unwrap_or_else(|| panic!("no {} group related to {}", timing_type, related_pin))
    }

    fn values(table: &Group) -> Vec<Vec<f64>> {
        table
            .complex("values")
            .unwrap()
            .iter()
            .map(|row| numbers(row).unwrap())
            .collect()
    }

    #[test]
    fn flop_reads_back() {
        let text = write_library(&header(), &[flop("sky130_fd_sc_hd__dfrtp_1", "r1")]).unwrap();
        let library = parse_library(&text).unwrap();
        assert_eq!(library.name(), Some("garace_sky130_ss_125C_1v62"));
        assert_eq!(library.complex("technology").unwrap(), ["cmos"]);
        assert_eq!(library.simple("delay_model"), Some("table_lookup"));
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(
            library.complex("capacitive_load_unit").unwrap(),
            ["1.000000", "pf"]
        );
        assert_eq!(library.number("nom_voltage").unwrap(), 1.62);
        assert_eq!(library.number("nom_temperature").unwrap(), 125.0);
        assert_eq!(
            library.simple("default_operating_conditions"),
            Some("ss_125C_1v62")
        );
        let conditions = library
            .child("operating_conditions", "ss_125C_1v62")
            .unwrap();
        assert_eq!(conditions.number("voltage").unwrap(), 1.62);
        assert_eq!(
            library
                .attributes
                .iter()
                .filter(|a| a.name == "voltage_map")
                .count(),
            4
        );

        let templates: Vec<&str> = library
            .children("lu_table_template")
            .filter_map(Group::name)
            .collect();
        assert_eq!(templates.len(), 3);
        for (name, prefix) in templates.iter().zip(["garace_constraint_3_", "garace_constraint_3x3_", "garace_delay_3x4_"]) {
            assert!(name.starts_with(prefix), "{name}");
        }

        let cell = library.child("cell", "sky130_fd_sc_hd__dfrtp_1").unwrap();
        assert_eq!(cell.number("area").unwrap(), 25.024);
        assert_eq!(cell.number("cell_leakage_power").unwrap(), 0.01165);
        assert_eq!(cell.children("leakage_power").count(), 2);
        assert_eq!(cell.children("pg_pin").count(), 4);
        let storage = cell.child("ff", "IQ").unwrap();
        assert_eq!(storage.args, ["IQ", "IQ_N"]);
        assert_eq!(storage.simple("clear"), Some("!RESET_B"));
        assert_eq!(storage.simple("preset"), None);

        let clock = cell.child("pin", "CLK").unwrap();
        assert_eq!(clock.simple("clock"), Some("true"));
        assert_eq!(clock.number("capacitance").unwrap(), 0.00175);
        assert_eq!(clock.number("max_transition").unwrap(), 1.5);
        assert_eq!(clock.simple("related_power_pin"), Some("VPWR"));
        assert_eq!(clock.simple("related_ground_pin"), Some("VGND"));
        let pulse = timing(clock, "CLK", "min_pulse_width");
        assert_eq!(
            values(
                pulse
                    .children("rise_constraint").next()
                    .unwrap()
            ),
            [[0.2, 0.201, 0.202]]
        );
        assert_eq!(
            values(
                pulse
                    .children("fall_constraint").next()
                    .unwrap()
            ),
            [[0.3, 0.301, 0.302]]
        );

        let reset = cell.child("pin", "RESET_B").unwrap();
        let recovery = timing(reset, "CLK", "recovery_rising");
        let rise = recovery
            .children("rise_constraint").next()
            .unwrap();
        assert_eq!(
            values(rise),
            [
                [0.4, 0.401, 0.402],
                [0.403, 0.404, 0.405],
                [0.406, 0.407, 0.408]
            ]
        );
        assert!(recovery
            .children("fall_constraint").next()
            .is_none());
        timing(reset, "CLK", "removal_rising");
        let reset_pulse = timing(reset, "RESET_B", "min_pulse_width");
        assert!(reset_pulse.children("rise_constraint").next().is_none());
        assert_eq!(reset_pulse.children("fall_constraint").count(), 1);

        let output = cell.child("pin", "Q").unwrap();
        assert_eq!(output.simple("function"), Some("IQ"));
        assert_eq!(output.number("max_capacitance").unwrap(), 0.2);
        let edge = timing(output, "CLK", "rising_edge");
        assert_eq!(edge.simple("timing_sense"), Some("non_unate"));
        assert_eq!(edge.groups.len(), 4);
        assert_eq!(
            values(edge.children("cell_rise").next().unwrap()).len(),
            3
        );
        let clear = timing(output, "RESET_B", "clear");
        assert_eq!(clear.simple("timing_sense"), Some("positive_unate"));
        let kinds: Vec<&str> = clear
            .groups
            .iter()
            .map(|group| group.kind.as_str())
            .collect();
        assert_eq!(kinds, ["cell_fall", "fall_transition"]);
    }

    #[test]
    fn records_and_run_are_comments() {
        let text = write_library(
            &header(),
            &[flop("sky130_fd_sc_hd__dfrtp_1", "2024-05-01T10:00 a1b2")],
        )
        .unwrap();
        for line in [
            "/* push-out limit: 10 % */",
            "/* glitch limit: 10 % of supply */",
            "/* criterion: push-out */",
            "/* resolution: 1 ps */",
            "/* pulse floor rule: output reaches 90 % */",
            "/* netlist: plain */",
        ] {
            assert!(
                text.lines().take(10).any(|l| l.trim() == line),
                "{} missing",
                line
            );
        }
        let cell_start = text.find("cell (").unwrap();
        let run = text.find("/* run: 2024-05-01T10:00 a1b2 */").unwrap();
        assert!(run > cell_start);
        assert!(text[cell_start..].contains("/* clear arc measured from RESET_B fall */"));
        assert!(!text.contains("e-") && !text.contains("e+"));
    }

    #[test]
    fn latch_and_both_asynchronous_pins() {
        let mut cell = flop("latch", "r1");
        cell.storage = Storage {
            group: "latch".to_string(),
            variables: ["IQ".to_string(), "IQ_N".to_string()],
            clocked_on: None,
            next_state: None,
            enable: Some("GATE".to_string()),
            data_in: Some("D".to_string()),
            clear: Some("!RESET_B".to_string()),
            preset: Some("!SET_B".to_string()),
            clear_preset_var1: Some("L".to_string()),
            clear_preset_var2: Some("H".to_string()),
        };
        let text = write_library(&header(), &[cell]).unwrap();
        let library = parse_library(&text).unwrap();
        let latch = library
            .child("cell", "latch")
            .unwrap()
            .child("latch", "IQ")
            .unwrap();
        assert_eq!(latch.simple("enable"), Some("GATE"));
        assert_eq!(latch.simple("data_in"), Some("D"));
        assert_eq!(latch.simple("preset"), Some("!SET_B"));
        assert_eq!(latch.simple("clear_preset_var1"), Some("L"));
        assert_eq!(latch.simple("clear_preset_var2"), Some("H"));
    }

    #[test]
    fn templates_split_by_index() {
        let mut cell = flop("a", "r1");
        let mut wide = delay_table(0.3);
        wide.axes[1].index[3] = 0.3;
        cell.outputs[0].arcs[0].cell_fall = Some(wide);
        let text = write_library(&header(), &[cell]).unwrap();
        let library = parse_library(&text).unwrap();
        let delays: Vec<&str> = library
            .children("lu_table_template")
            .filter_map(Group::name)
            .filter(|name| name.starts_with("garace_delay"))
            .collect();
        assert_eq!(delays.len(), 2);
        assert_ne!(delays[0], delays[1]);
        assert!(delays.iter().all(|name| name.starts_with("garace_delay_3x4_")));
        let q = library
            .child("cell", "a")
            .unwrap()
            .child("pin", "Q")
            .unwrap();
        assert_eq!(q.number("max_capacitance").unwrap(), 0.3);
    }

    #[test]
    fn largest_indices_in_both_orders() {
        for (first, second) in [(1.5, 2.5), (2.5, 1.5)] {
            let mut cell = flop("a", "r1");
            cell.inputs[0].constraints[0].rise_constraint = Some(table(
                vec![axis("related_pin_transition", &[0.01, 0.5, first])],
                0.2,
            ));
            cell.inputs[0].constraints[0].fall_constraint = Some(table(
                vec![axis("related_pin_transition", &[0.01, 0.5, second])],
                0.3,
            ));
            let text = write_library(&header(), &[cell]).unwrap();
            let library = parse_library(&text).unwrap();
            let pin = library
                .child("cell", "a")
                .unwrap()
                .child("pin", "D")
                .unwrap();
            assert_eq!(pin.number("max_transition").unwrap(), 2.5);
        }
        for (first, second) in [(0.2, 0.25), (0.25, 0.2)] {
            let mut cell = flop("a", "r1");
            cell.outputs[0].arcs[0].cell_rise.as_mut().unwrap().axes[1].index[3] = first;
            cell.outputs[0].arcs[0].cell_fall.as_mut().unwrap().axes[1].index[3] = second;
            let text = write_library(&header(), &[cell]).unwrap();
            let library = parse_library(&text).unwrap();
            let pin = library
                .child("cell", "a")
                .unwrap()
                .child("pin", "Q")
                .unwrap();
            assert_eq!(pin.number("max_capacitance").unwrap(), 0.25);
        }
    }

    #[test]
    fn bad_models_fail() {
        let mut cell = flop("a", "r1");
        cell.inputs[2].constraints[0]
            .rise_constraint
            .as_mut()
            .unwrap()
            .values
            .pop();
        let error = write_library(&header(), &[cell]).unwrap_err();
        assert!(
            format!("{:#}", error).contains("8 values for axes of 9 points"),
            "{:#}",
            error
        );

        let mut cell = flop("a", "r1");
        cell.inputs[2].constraints[0]
            .rise_constraint
            .as_mut()
            .unwrap()
            .values
            .push(0.0);
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.inputs[2].constraints[0].timing_type = "recovery_rise".to_string();
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.outputs[0].arcs[0].timing_sense = "unate".to_string();
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.outputs[0].arcs[0].cell_rise.as_mut().unwrap().axes[0].index = vec![0.01, 0.01, 1.5];
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.outputs[0].arcs[0].cell_rise.as_mut().unwrap().axes[0].variable =
            "input_transition".to_string();
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.outputs[0].arcs[0].cell_rise.as_mut().unwrap().values[0] = f64::NAN;
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.storage.group = "flop".to_string();
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.pg_pins.retain(|pg| pg.pg_type != "primary_power");
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.pg_pins[3].voltage = 1.8;
        assert!(write_library(&header(), &[cell]).is_err());

        let mut cell = flop("a", "r1");
        cell.run = "a */ b".to_string();
        assert!(write_library(&header(), &[cell]).is_err());

        let mut bad = header();
        bad.voltage_map.retain(|(name, _)| name != "VPB");
        assert!(write_library(&bad, &[flop("a", "r1")]).is_err());
    }

    #[test]
    fn numbers_are_fixed() {
        assert_eq!(fixed(1e-7).unwrap(), "0.000000");
        assert_eq!(fixed(-0.0).unwrap(), "0.000000");
        assert_eq!(fixed(1234.5).unwrap(), "1234.500000");
        assert_eq!(fine(0.011652).unwrap(), "0.01165200");
        assert_eq!(fine(686.11).unwrap(), "686.110000");
        assert_eq!(fine(0.0).unwrap(), "0.000000");
        assert!(fixed(f64::INFINITY).is_err());
        assert!(fine(f64::NAN).is_err());
    }

    fn written(dir: &tempfile::TempDir) -> std::path::PathBuf {
        let text = write_library(&header(), &[flop("sky130_fd_sc_hd__dfrtp_1", "r1")]).unwrap();
        let path = dir.path().join("garace.lib");
        std::fs::write(&path, text).unwrap();
        path
    }

    fn sta_reads(path: &std::path::Path) {
        sta_reads_cells(path, 1);
    }

    pub fn sta_reads_cells(path: &std::path::Path, cells: usize) {
        let script = path.with_extension("tcl");
        std::fs::write(
            &script,
            format!(
                "read_liberty {}\nputs \"cells [llength [get_lib_cells */*]]\"\n",
                path.display()
            ),
        )
        .unwrap();
        let output = Command::new("sta")
            .arg("-no_init")
            .arg("-exit")
            .arg(&script)
            .output()
            .expect("sta is not runnable");
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(output.status.success(), "{}", text);
        assert!(text.contains(&format!("cells {cells}")), "{}", text);
        assert!(
            !text
                .lines()
                .any(|line| line.starts_with("Warning") || line.starts_with("Error")),
            "{}",
            text
        );
    }

    #[test]
    fn opensta_reads_without_warning() {
        let dir = tempfile::tempdir().unwrap();
        sta_reads(&written(&dir));
    }

    #[test]
    fn opensta_reads_sg13g2_order() {
        let mut library = header();
        library.name = "garace_sg13g2_slow_1p08V_m40C".to_string();
        library.kit.current_unit = "1uA".to_string();
        library.kit.leakage_power_unit = "1pW".to_string();
        library.corner = "slow_1p08V_m40C".to_string();
        library.voltage = 1.08;
        library.temperature = -40.0;
        library.voltage_map = vec![("VDD".to_string(), 1.08), ("VSS".to_string(), 0.0)];

        let mut cell = flop("sg13g2_dfrbp_1", "r1");
        cell.pg_pins = vec![
            pg("VDD", "primary_power", 1.08),
            pg("VSS", "primary_ground", 0.0),
        ];
        for pin in &mut cell.inputs {
            for constraint in &mut pin.constraints {
                for table in [
                    &mut constraint.rise_constraint,
                    &mut constraint.fall_constraint,
                ]
                .into_iter()
                .flatten()
                {
                    table.axes.reverse();
                    for axis in &mut table.axes {
                        if axis.variable == "related_pin_transition" && table.values.len() == 3 {
                            axis.variable = "constrained_pin_transition".to_string();
                        }
                    }
                }
            }
        }
        let text = write_library(&library, &[cell]).unwrap();
        let parsed = parse_library(&text).unwrap();
        let template = parsed
            .children("lu_table_template")
            .find(|t| t.name().is_some_and(|n| n.starts_with("garace_constraint_3x3_")))
            .unwrap();
        assert_eq!(
            template.simple("variable_1"),
            Some("constrained_pin_transition")
        );

        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("sg13g2.lib");
        std::fs::write(&path, text).unwrap();
        sta_reads(&path);
    }

    #[test]
    fn yosys_reads() {
        let dir = tempfile::tempdir().unwrap();
        let path = written(&dir);
        let output = Command::new("yosys")
            .arg("-q")
            .arg("-p")
            .arg(format!(
                "read_liberty -lib {}; select -assert-mod-count 1 =sky130_fd_sc_hd__dfrtp_1",
                path.display()
            ))
            .output()
            .expect("yosys is not runnable");
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(output.status.success(), "{}", text);
        assert!(!text.to_lowercase().contains("warning"), "{}", text);
    }
}
