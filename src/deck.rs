use std::path::PathBuf;

use anyhow::{anyhow, Context, Result};
use minijinja::Environment;
use serde::Serialize;
use serde_json::json;

use crate::resolve::Job;

const TEMPLATES: &[(&str, &str)] = &[
    ("cell.sp", include_str!("../decks/cell.sp")),
    ("edges.sp", include_str!("../decks/edges.sp")),
    ("delay.sp", include_str!("../decks/delay.sp")),
    ("capture.sp", include_str!("../decks/capture.sp")),
    ("capacitance.sp", include_str!("../decks/capacitance.sp")),
    ("leakage.sp", include_str!("../decks/leakage.sp")),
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
pub fn write_deck(job: &Job, netlist_kind: &str) -> Result<PathBuf> {
    let vdd = job.corner.vdd;
    let supplies: Vec<_> = job
        .cell
        .supplies
        .keys()
        .map(|name| json!({"name": name, "volts": num(job.cell.supply_voltage(name, vdd).unwrap_or(0.0))}))
        .collect();
    let text = render(
        "cell.sp",
        json!({
            "cell": job.cell.cell,
            "corner": job.corner.name,
            "netlist_kind": netlist_kind,
            "models": job.kit.models_path()?.display().to_string(),
            "section": job.kit.section(&job.corner)?,
            "netlist": job.netlist.canonicalize()?.display().to_string(),
            "temp": job.corner.temp,
            "supplies": supplies,
            "inputs": job.cell.inputs(),
            "outputs": job.cell.outputs.iter().map(|o| o.pin.clone()).collect::<Vec<_>>(),
            "ports": job.ports,
        }),
    )?;
    std::fs::create_dir_all(&job.run_dir)?;
    let path = job.run_dir.join("deck.sp");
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
}
