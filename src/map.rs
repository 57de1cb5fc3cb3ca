use std::collections::BTreeMap;
use std::fs::File;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Duration;

use anyhow::{anyhow, bail, Context, Result};

const YOSYS_LIMIT: Duration = Duration::from_secs(300);
const POLL: Duration = Duration::from_millis(100);

// Generic storage cells that Yosys leaves when a flop or latch was not mapped.
const GENERIC_FINE: &[&str] = &["$_DFF", "$_SDFF", "$_ALDFF", "$_DLATCH", "$_SR_", "$_FF_"];
const GENERIC_COARSE: &[&str] = &[
    "$dff",
    "$dffe",
    "$adff",
    "$adffe",
    "$sdff",
    "$sdffe",
    "$sdffce",
    "$dffsr",
    "$dffsre",
    "$aldff",
    "$aldffe",
    "$dlatch",
    "$adlatch",
    "$dlatchsr",
    "$sr",
    "$ff",
];

#[derive(Clone, Debug, PartialEq)]
pub struct MapReport {
    pub library: PathBuf,
    pub flops: usize,
    pub mapped: BTreeMap<String, usize>,
}

impl MapReport {
    pub fn summary(&self) -> String {
        let cells: Vec<String> = self.mapped.iter().map(|(cell, count)| format!("{count} x {cell}")).collect();
        format!("{}: {} flops mapped onto {}", self.library.display(), self.flops, cells.join(", "))
    }
}

pub fn run(root: &Path, lib: &Path, build: &Path) -> Result<MapReport> {
    run_with("yosys", root, lib, build)
}

fn run_with(program: &str, root: &Path, lib: &Path, build: &Path) -> Result<MapReport> {
    let script = root.join("synth").join("map.tcl");
    let design = root.join("synth").join("counter.v");
    for path in [&script, &design, &lib.to_path_buf()] {
        if !path.is_file() {
            bail!("mapping check: {} is missing", path.display());
        }
    }
    let stem = lib
        .file_stem()
        .and_then(|s| s.to_str())
        .ok_or_else(|| anyhow!("library path {} has no file name", lib.display()))?;
    let folder = fresh_folder(&build.join("map").join(stem))?;
    let absolute = |path: &Path| std::fs::canonicalize(path).with_context(|| format!("resolving {}", path.display()));

    // Yosys's abc hangs where TERM is dumb and TMPDIR is long, so TMPDIR is set short.
    let mut command = Command::new(program);
    command
        .arg("-q")
        .arg("-c")
        .arg(absolute(&script)?)
        .arg("--")
        .arg(absolute(lib)?)
        .arg(absolute(&design)?)
        .arg(absolute(&folder)?)
        .env("TMPDIR", "/tmp");
    run_tool(&mut command, "yosys", &folder, YOSYS_LIMIT)?;

    let before = read_stat(&folder.join("before.json"))?;
    let after = read_stat(&folder.join("after.json"))?;
    let report = compare(lib, &before, &after)?;
    std::fs::write(folder.join("map.txt"), report.summary() + "\n")?;
    Ok(report)
}

// COUNTS

pub fn is_generic_storage(cell_type: &str) -> bool {
    GENERIC_FINE.iter().any(|prefix| cell_type.starts_with(prefix)) || GENERIC_COARSE.contains(&cell_type)
}

fn read_stat(path: &Path) -> Result<BTreeMap<String, usize>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("yosys wrote no {}", path.display()))?;
    cells_by_type(&text).with_context(|| format!("reading {}", path.display()))
}

// Cell counts by type from `stat -json`, summed over the modules.
pub fn cells_by_type(text: &str) -> Result<BTreeMap<String, usize>> {
    let stat: serde_json::Value = serde_json::from_str(text).context("stat output is not JSON")?;
    let modules =
        stat.get("modules").and_then(|m| m.as_object()).ok_or_else(|| anyhow!("stat output has no modules"))?;
    if modules.is_empty() {
        bail!("stat output lists no module");
    }
    let mut counts = BTreeMap::new();
    for (name, module) in modules {
        let types = module
            .get("num_cells_by_type")
            .and_then(|t| t.as_object())
            .ok_or_else(|| anyhow!("module {name} has no num_cells_by_type"))?;
        for (cell_type, count) in types {
            let count =
                count.as_u64().ok_or_else(|| anyhow!("module {name}: count of {cell_type} is not a whole number"))?;
            *counts.entry(cell_type.clone()).or_insert(0) += count as usize;
        }
    }
    Ok(counts)
}

pub fn compare(lib: &Path, before: &BTreeMap<String, usize>, after: &BTreeMap<String, usize>) -> Result<MapReport> {
    let flops: usize = before.iter().filter(|(t, _)| is_generic_storage(t)).map(|(_, n)| n).sum();
    if flops == 0 {
        bail!("the design holds no flop before mapping, so the check would prove nothing");
    }
    let left: Vec<String> =
        after.iter().filter(|(t, _)| is_generic_storage(t)).map(|(t, n)| format!("{n} x {t}")).collect();
    if !left.is_empty() {
        bail!("{}: generic storage left after dfflibmap: {}", lib.display(), left.join(", "));
    }
    let mapped: BTreeMap<String, usize> =
        after.iter().filter(|(t, _)| !t.starts_with('$')).map(|(t, n)| (t.clone(), *n)).collect();
    let total: usize = mapped.values().sum();
    if total != flops {
        bail!("{}: {} flops before mapping but {} library cells after", lib.display(), flops, total);
    }
    Ok(MapReport { library: lib.to_path_buf(), flops, mapped })
}

// TOOLS

// Every run starts in an empty folder, so no file from an earlier run is read as a result.
pub(crate) fn fresh_folder(folder: &Path) -> Result<PathBuf> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("clearing {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("creating {}", folder.display()))?;
    Ok(folder.to_path_buf())
}

// Runs a tool in its folder with stdout and stderr in <name>.log and <name>.err. A tool
// that cannot start, exits non-zero or runs past the limit is an error.
pub(crate) fn run_tool(command: &mut Command, name: &str, folder: &Path, limit: Duration) -> Result<()> {
    let program = command.get_program().to_string_lossy().to_string();
    let log = folder.join(format!("{name}.log"));
    let err = folder.join(format!("{name}.err"));
    let mut child = command
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(File::create(&log)?)
        .stderr(File::create(&err)?)
        .spawn()
        .with_context(|| format!("cannot start {program}; is it installed and on PATH?"))?;

    let polls = (limit.as_millis() / POLL.as_millis()).max(1);
    for _ in 0..polls {
        if let Some(status) = child.try_wait()? {
            if !status.success() {
                let tail = last_lines(&err, 5).or_else(|| last_lines(&log, 5)).unwrap_or_default();
                bail!("{program} failed ({status}), see {}\n{tail}", log.display());
            }
            return Ok(());
        }
        std::thread::sleep(POLL);
    }
    let _ = child.kill();
    let _ = child.wait();
    bail!("{program} ran past {:.1} s and was stopped, see {}", limit.as_secs_f64(), log.display())
}

fn last_lines(path: &Path, count: usize) -> Option<String> {
    let text = std::fs::read_to_string(path).ok()?;
    let lines: Vec<&str> = text.lines().filter(|l| !l.trim().is_empty()).collect();
    if lines.is_empty() {
        return None;
    }
    Some(lines[lines.len().saturating_sub(count)..].join("\n"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn case(name: &str) -> PathBuf {
        root().join("tests/cases/map").join(name)
    }

    fn stat(name: &str) -> BTreeMap<String, usize> {
        cells_by_type(&std::fs::read_to_string(case(name)).unwrap()).unwrap()
    }

    #[test]
    fn reset_flop_library_maps_every_flop() {
        let build = tempfile::tempdir().unwrap();
        let report = run(&root(), &case("reset_flop.lib"), build.path()).unwrap();
        assert_eq!(report.flops, 5);
        assert_eq!(report.mapped, BTreeMap::from([("case_dfr".to_string(), 5)]));
    }

    #[test]
    fn library_without_flop_fails() {
        let build = tempfile::tempdir().unwrap();
        assert!(run(&root(), &case("no_flop.lib"), build.path()).is_err());
    }

    #[test]
    fn missing_library_fails() {
        let build = tempfile::tempdir().unwrap();
        assert!(run(&root(), &case("nokit.lib"), build.path()).is_err());
    }

    #[test]
    fn missing_yosys_fails() {
        let build = tempfile::tempdir().unwrap();
        let error = run_with("garace-no-such-yosys", &root(), &case("reset_flop.lib"), build.path()).unwrap_err();
        assert!(format!("{error:#}").contains("cannot start"), "{error:#}");
    }

    #[test]
    fn stat_counts_are_read() {
        let report = compare(Path::new("x.lib"), &stat("before.json"), &stat("after_mapped.json")).unwrap();
        assert_eq!(report.flops, 5);
        assert_eq!(report.mapped["case_dfr"], 5);
    }

    #[test]
    fn generic_flop_left_fails() {
        let error = compare(Path::new("x.lib"), &stat("before.json"), &stat("after_generic_left.json")).unwrap_err();
        assert!(error.to_string().contains("$_DFF_PN0_"), "{error}");
    }

    #[test]
    fn lost_flop_fails() {
        assert!(compare(Path::new("x.lib"), &stat("before.json"), &stat("after_short.json")).is_err());
    }

    #[test]
    fn design_without_flop_fails() {
        assert!(compare(Path::new("x.lib"), &stat("after_mapped.json"), &stat("after_mapped.json")).is_err());
    }

    #[test]
    fn garbled_stat_fails() {
        assert!(cells_by_type(&std::fs::read_to_string(case("garbled.json")).unwrap()).is_err());
        assert!(cells_by_type("{\"modules\": {}}").is_err());
        assert!(cells_by_type("{\"modules\": {\"\\\\counter\": {\"num_cells_by_type\": {\"$_AND_\": -1}}}}").is_err());
    }

    #[test]
    fn generic_storage_names() {
        for name in ["$_DFF_PN0_", "$_DFFE_PN0P_", "$_SDFF_PP0_", "$_DLATCH_P_", "$adff", "$dff", "$_DFFSR_PNN_"] {
            assert!(is_generic_storage(name), "{name}");
        }
        for name in ["$_AND_", "$_MUX_", "case_dfr", "$_XOR_", "sg13g2_dfrbp_2"] {
            assert!(!is_generic_storage(name), "{name}");
        }
    }

    #[test]
    fn tool_past_its_limit_is_stopped() {
        let folder = tempfile::tempdir().unwrap();
        let mut command = Command::new("sleep");
        command.arg("5");
        let error = run_tool(&mut command, "sleep", folder.path(), Duration::from_millis(300)).unwrap_err();
        assert!(error.to_string().contains("ran past"), "{error}");
    }

    #[test]
    fn tool_exit_status_is_an_error() {
        let folder = tempfile::tempdir().unwrap();
        let mut command = Command::new("false");
        assert!(run_tool(&mut command, "false", folder.path(), Duration::from_secs(5)).is_err());
    }
}
