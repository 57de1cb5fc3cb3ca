use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::corner::{Corner, KitName};

// STEP CRITERION
// The Q crossing at a separation just inside the recovery boundary may move by less than this
// against the 1 ps step (architecture, ngspice sessions). The kit file's step_shift_ps is held
// to it, and the step study chooses its setting by it.
pub const STEP_CRITERION_PS: f64 = 0.25;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct KitConfig {
    pub kit: String,
    pub library: String,
    pub models: String,
    pub netlist: String,
    pub liberty_dir: String,
    pub liberty_pattern: String,
    pub reference_corner: String,
    #[serde(default)]
    pub spiceinit: Option<String>,
    #[serde(default)]
    pub spice_env: BTreeMap<String, String>,
    pub step_ps: f64,
    pub largest_step_ps: f64,
    // The Q crossing's largest shift at these steps against a 1 ps step, from `garace step`
    pub step_shift_ps: f64,
    // ngspice's cap outside the spans of the time-step scheme, and the Q crossing's largest
    // shift under it against a 1 ps step, from `garace step --scheme`
    #[serde(default)]
    pub loose_step_ps: Option<f64>,
    #[serde(default)]
    pub loose_shift_ps: Option<f64>,
    // Magic's folder of .mag layouts and its start-up file, for the extracted netlist
    #[serde(default)]
    pub layout: Option<Layout>,
    pub sections: BTreeMap<String, String>,
    #[serde(default)]
    pub mismatch: BTreeMap<String, String>,
    pub shipped: CornerList,
    pub new: CornerList,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Layout {
    pub mag_dir: String,
    pub magicrc: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerList {
    pub corners: Vec<String>,
}

pub fn load(root: &Path, kit: KitName) -> Result<KitConfig> {
    let path = root.join("corners").join(format!("{}.toml", kit.as_str()));
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("reading kit file {}", path.display()))?;
    let config: KitConfig =
        toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    if config.kit != kit.as_str() {
        bail!("{} names kit {}, expected {}", path.display(), config.kit, kit.as_str());
    }
    if let Some(process) = config.mismatch.keys().find(|p| !config.sections.contains_key(*p)) {
        bail!("{}: mismatch section for process {} that has no model section", path.display(), process);
    }
    if !(config.step_ps > 0.0) {
        bail!("{}: step_ps must be positive", path.display());
    }
    if !(config.largest_step_ps >= config.step_ps) {
        bail!("{}: largest_step_ps must be at least step_ps", path.display());
    }
    if !(config.step_shift_ps >= 0.0 && config.step_shift_ps < STEP_CRITERION_PS) {
        bail!(
            "{}: step_shift_ps {} does not meet the step criterion of {} ps",
            path.display(),
            config.step_shift_ps,
            STEP_CRITERION_PS
        );
    }
    match (config.loose_step_ps, config.loose_shift_ps) {
        (None, None) => {}
        (Some(loose), Some(shift)) => {
            if !(loose >= config.largest_step_ps) {
                bail!("{}: loose_step_ps must be at least largest_step_ps", path.display());
            }
            if !(shift >= 0.0 && shift < STEP_CRITERION_PS) {
                bail!("{}: loose_shift_ps {shift} does not meet the step criterion of {STEP_CRITERION_PS} ps", path.display());
            }
        }
        _ => bail!("{}: loose_step_ps and loose_shift_ps go together", path.display()),
    }
    Ok(config)
}

// PATHS

pub fn expand(text: &str) -> Result<PathBuf> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(at) = rest.find('$') {
        out.push_str(&rest[..at]);
        let tail = &rest[at + 1..];
        let end = tail
            .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
            .unwrap_or(tail.len());
        let name = &tail[..end];
        let value = std::env::var(name)
            .map_err(|_| anyhow!("{} names ${} but it is not set", text, name))?;
        out.push_str(&value);
        rest = &tail[end..];
    }
    out.push_str(rest);
    Ok(PathBuf::from(out))
}

fn existing(text: &str) -> Result<PathBuf> {
    let path = expand(text)?;
    if !path.is_file() {
        bail!("kit file {} is missing", path.display());
    }
    Ok(path)
}

impl KitConfig {
    pub fn models_path(&self) -> Result<PathBuf> {
        existing(&self.models)
    }

    pub fn netlist_path(&self) -> Result<PathBuf> {
        existing(&self.netlist)
    }

    pub fn liberty_path(&self, corner: &str) -> Result<PathBuf> {
        let dir = expand(&self.liberty_dir)?;
        existing(
            dir.join(self.liberty_pattern.replace("{corner}", corner))
                .to_str()
                .ok_or_else(|| anyhow!("kit Liberty path is not text"))?,
        )
    }

    // Header facts and base grids come from the reference corner, which every kit ships.
    // Units and thresholds are the same at every corner of both kits, but index vectors are
    // not: sky130's ss_100C_1v60 runs its slews to 5 ns where tt_025C_1v80 stops at 1.5 ns.
    pub fn reference_liberty(&self) -> Result<PathBuf> {
        self.liberty_path(&self.reference_corner)
    }

    pub fn section(&self, corner: &Corner) -> Result<&str> {
        self.sections
            .get(&corner.process)
            .map(|s| s.as_str())
            .ok_or_else(|| anyhow!("kit {} has no model section for process {}", self.kit, corner.process))
    }

    pub fn is_shipped(&self, corner: &str) -> bool {
        self.shipped.corners.iter().any(|c| c == corner)
    }

    // How the kit's own corner lists name a corner, for the run's log.
    pub fn corner_kind(&self, corner: &str) -> &'static str {
        if self.is_shipped(corner) {
            "a corner the kit ships"
        } else if self.new.corners.iter().any(|c| c == corner) {
            "a new corner of the specification"
        } else {
            "a user-named corner"
        }
    }

    pub fn spiceinit_path(&self) -> Result<Option<PathBuf>> {
        self.spiceinit.as_deref().map(existing).transpose()
    }

    // The layout folder and Magic's start-up file; a kit without them has no extracted netlist.
    pub fn layout_paths(&self) -> Result<(PathBuf, PathBuf)> {
        let layout = self
            .layout
            .as_ref()
            .ok_or_else(|| anyhow!("kit {} has no layouts to extract in this release", self.kit))?;
        let dir = expand(&layout.mag_dir)?;
        if !dir.is_dir() {
            bail!("layout folder {} is missing", dir.display());
        }
        Ok((dir, existing(&layout.magicrc)?))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn both_kit_files_load() {
        let sky = load(&root(), KitName::Sky130).unwrap();
        assert_eq!(sky.sections["ss"], "ss");
        let ihp = load(&root(), KitName::Sg13g2).unwrap();
        assert_eq!(ihp.sections["typ"], "mos_tt");
        assert!(ihp.is_shipped("typ_1p20V_25C"));
        assert!(!ihp.is_shipped("slow_1p08V_m40C"));
        assert!(sky.layout_paths().is_ok());
        assert!(ihp.layout_paths().is_err());
    }

    #[test]
    fn unset_variable_is_an_error() {
        let err = expand("$GARACE_SURELY_UNSET_ROOT/x").unwrap_err();
        assert!(err.to_string().contains("GARACE_SURELY_UNSET_ROOT"));
    }

    #[test]
    fn missing_kit_file_is_an_error() {
        let mut sky = load(&root(), KitName::Sky130).unwrap();
        sky.netlist = "/nonexistent/nokit.spice".into();
        assert!(sky.netlist_path().is_err());
    }

    #[test]
    fn unknown_process_has_no_section() {
        let sky = load(&root(), KitName::Sky130).unwrap();
        let corner = Corner { kit: KitName::Sky130, name: "xx_025C_1v80".into(), process: "xx".into(), vdd: 1.8, temp: 25.0 };
        assert!(sky.section(&corner).is_err());
    }

    fn sky130_with(extra: &str) -> Result<KitConfig> {
        let dir = tempfile::tempdir().unwrap();
        let text = std::fs::read_to_string(root().join("corners/sky130.toml")).unwrap();
        let text = text.replace("\nloose_step_ps", "\n# loose_step_ps").replace("\nloose_shift_ps", "\n# loose_shift_ps");
        let at = text.find("\n[").unwrap();
        std::fs::create_dir_all(dir.path().join("corners")).unwrap();
        std::fs::write(dir.path().join("corners/sky130.toml"), format!("{}\n{extra}\n{}", &text[..at], &text[at..])).unwrap();
        load(dir.path(), KitName::Sky130)
    }

    #[test]
    fn loose_step_needs_its_shift_within_the_criterion() {
        assert!(sky130_with("").is_ok());
        assert!(sky130_with("loose_step_ps = 50\nloose_shift_ps = 0.249").is_ok());
        assert!(sky130_with("loose_step_ps = 50\nloose_shift_ps = 0.25").is_err());
        assert!(sky130_with("loose_step_ps = 50").is_err());
        assert!(sky130_with("loose_shift_ps = 0.1").is_err());
        assert!(sky130_with("loose_step_ps = 3\nloose_shift_ps = 0.1").is_err());
        assert!(sky130_with("loose_step_ps = \"fifty\"\nloose_shift_ps = 0.1").is_err());
    }
}
