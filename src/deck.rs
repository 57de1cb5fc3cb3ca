use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use minijinja::Environment;
use serde::Serialize;

const TEMPLATES: &[(&str, &str)] = &[
    ("cell.sp", include_str!("../decks/cell.sp")),
    ("edges.sp", include_str!("../decks/edges.sp")),
    ("delay.sp", include_str!("../decks/delay.sp")),
    ("capture.sp", include_str!("../decks/capture.sp")),
    ("capacitance.sp", include_str!("../decks/capacitance.sp")),
    ("leakage.sp", include_str!("../decks/leakage.sp")),
    ("levels.sp", include_str!("../decks/levels.sp")),
];

fn environment() -> Result<Environment<'static>> {
    let mut env = Environment::new();
    env.set_undefined_behavior(minijinja::UndefinedBehavior::Strict);
    for (name, text) in TEMPLATES {
        env.add_template(name, text).with_context(|| format!("template decks/{name}"))?;
    }
    Ok(env)
}

pub fn render<S: Serialize>(name: &str, context: S) -> Result<String> {
    let env = environment()?;
    let template = env.get_template(name).map_err(|e| anyhow!("decks/{name}: {e}"))?;
    template.render(context).map_err(|e| anyhow!("decks/{name}: {e}"))
}

// Control lines of a step template, without comments and blank lines.
pub fn commands<S: Serialize>(name: &str, context: S) -> Result<Vec<String>> {
    Ok(render(name, context)?
        .lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('*'))
        .map(String::from)
        .collect())
}

// Numbers in decks: seconds and volts in plain exponent form.
pub fn num(value: f64) -> String {
    format!("{:.6e}", value)
}

// CELL DECK
// The cell, its supplies and the corner's models, which every step of a session alters.
#[derive(Clone, Debug, Serialize)]
pub struct CellDeck {
    pub cell: String,
    pub corner: String,
    pub netlist_kind: String,
    #[serde(serialize_with = "displayed")]
    pub models: PathBuf,
    pub section: String,
    #[serde(serialize_with = "displayed")]
    pub netlist: PathBuf,
    pub temperature: f64,
    pub supplies: Vec<SupplyLevel>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub ports: Vec<String>,
    #[serde(skip)]
    pub run_dir: PathBuf,
}

#[derive(Clone, Debug, Serialize)]
pub struct SupplyLevel {
    pub name: String,
    #[serde(serialize_with = "plain_exponent")]
    pub volts: f64,
}

fn displayed<S: serde::Serializer>(path: &Path, serializer: S) -> std::result::Result<S::Ok, S::Error> {
    serializer.serialize_str(&path.display().to_string())
}

fn plain_exponent<S: serde::Serializer>(value: &f64, serializer: S) -> std::result::Result<S::Ok, S::Error> {
    serializer.serialize_str(&num(*value))
}

// Refuse a pin that is not a port, since its source or load would hang on a net the cell never sees.
fn check(deck: &CellDeck) -> Result<()> {
    if deck.ports.is_empty() {
        bail!("{}: the deck has no ports to instance", deck.cell);
    }
    let pins = deck.supplies.iter().map(|s| &s.name).chain(&deck.inputs).chain(&deck.outputs);
    for pin in pins {
        if !deck.ports.contains(pin) {
            bail!("{}: pin {} is not among the deck's ports", deck.cell, pin);
        }
    }
    Ok(())
}

pub fn write_deck(deck: &CellDeck) -> Result<PathBuf> {
    check(deck)?;
    let mut context = serde_json::to_value(deck)?;
    context["grid"] = serde_json::json!((0..crate::arcs::GRID_SOURCES).collect::<Vec<_>>());
    let text = render("cell.sp", context)?;
    std::fs::create_dir_all(&deck.run_dir)?;
    let path = deck.run_dir.join("deck.sp");
    std::fs::write(&path, text)?;
    Ok(path.canonicalize()?)
}

#[cfg(test)]
mod tests {
    use super::*;
    use serde_json::json;

    #[test]
    fn capture_template_gives_four_measures() {
        let lines = commands(
            "capture.sp",
            json!({"q": "Q", "at_end": "3e-9", "watch": "1e-9", "stop": "3.1e-9", "mid": "0.9"}),
        )
        .unwrap();
        assert_eq!(lines.len(), 4);
        assert!(lines[3].starts_with("meas tran tq when v(Q)=0.9 cross=1"));
    }

    #[test]
    fn missing_field_is_an_error() {
        assert!(commands("capture.sp", json!({"q": "Q"})).is_err());
    }

    #[test]
    fn unknown_template_is_an_error() {
        assert!(commands("nokit.sp", json!({})).is_err());
    }

    fn small_deck(run_dir: &Path) -> CellDeck {
        CellDeck {
            cell: "cell_a".into(),
            corner: "tt_025C_1v80".into(),
            netlist_kind: "plain".into(),
            models: "models.lib".into(),
            section: "tt".into(),
            netlist: "cell_a.spice".into(),
            temperature: 25.0,
            supplies: vec![SupplyLevel { name: "VPWR".into(), volts: 1.8 }],
            inputs: vec!["CLK".into()],
            outputs: vec!["Q".into()],
            ports: vec!["CLK".into(), "VPWR".into(), "Q".into()],
            run_dir: run_dir.to_path_buf(),
        }
    }

    #[test]
    fn cell_deck_instances_its_ports() {
        let dir = tempfile::tempdir().unwrap();
        let text = std::fs::read_to_string(write_deck(&small_deck(dir.path())).unwrap()).unwrap();
        assert!(text.contains(".temp 25.0\n") && text.contains("vsupply_vpwr VPWR 0 1.800000e0\n"));
        assert!(text.contains("xdut CLK VPWR Q cell_a\n"));
        assert!(text.contains("vgrid_0 garace_grid_0 0 pulse(") && text.contains("vgrid_1 garace_grid_1 0 pulse("));
    }

    #[test]
    fn pin_outside_the_ports_is_refused() {
        let dir = tempfile::tempdir().unwrap();
        let mut deck = small_deck(dir.path());
        deck.ports.retain(|p| p != "Q");
        assert!(write_deck(&deck).is_err());
        deck.ports.clear();
        assert!(write_deck(&deck).is_err());
        assert!(!dir.path().join("deck.sp").exists());
    }
}
