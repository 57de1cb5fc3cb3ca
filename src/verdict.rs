use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

use crate::resolve::Request;

// REPLAY
// One per cell and corner, beside the per-cell file. Merge needs it before anything else.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Miss {
    pub arc: String,
    pub point: Vec<f64>,
    pub table_ns: f64,
    pub replayed_ns: f64,
    pub error_ps: f64,
    pub limit_ps: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Verdict {
    pub cell: String,
    pub kit: String,
    pub corner: String,
    pub netlist: String,
    pub run: String,
    pub points: usize,
    pub passed: bool,
    pub worst: BTreeMap<String, Miss>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub error: Option<String>,
}

impl Verdict {
    // The worst point of each arc kind that is past its limit.
    pub fn misses(&self) -> Vec<String> {
        self.worst
            .iter()
            .filter(|(_, m)| !(m.error_ps <= m.limit_ps))
            .map(|(kind, m)| {
                let point: Vec<String> = m.point.iter().map(|x| crate::table::six_decimals(*x)).collect();
                format!("at {} [{}], {kind} {:.2} ps against {:.1} ps", m.arc, point.join(", "), m.error_ps, m.limit_ps)
            })
            .collect()
    }

    pub fn failed(request: &Request, error: &str) -> Verdict {
        Verdict {
            cell: request.cell.clone(),
            kit: request.kit.as_str().into(),
            corner: request.corner.name.clone(),
            netlist: request.netlist.clone(),
            run: request.run.clone(),
            points: 0,
            passed: false,
            worst: BTreeMap::new(),
            error: Some(error.lines().next().unwrap_or(error).to_string()),
        }
    }
}

pub fn verdict_path(lib: &Path) -> PathBuf {
    lib.with_extension("verdict.json")
}

// GATES
// The path check and signoff judge a merged library, so their verdicts exist only after a
// first merge. Each names the file it judged by its hash and is void once that file changes,
// so a mended cell or corner is judged again rather than left out for good.
#[derive(Clone, Copy, Debug, Serialize, Deserialize, PartialEq, Eq, PartialOrd, Ord)]
#[serde(rename_all = "lowercase")]
pub enum Gate {
    Paths,
    Signoff,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct GateVerdict {
    pub gate: Gate,
    // "paths", or the name of the signoff configuration
    pub name: String,
    // None for a verdict on the whole corner
    pub cell: Option<String>,
    pub kit: String,
    pub netlist: String,
    pub corner: String,
    pub passed: bool,
    pub figure: String,
    pub file: PathBuf,
    pub sha256: String,
}

impl GateVerdict {
    fn subject(&self) -> &str {
        self.cell.as_deref().unwrap_or(&self.corner)
    }

    pub fn path(&self, build: &Path) -> PathBuf {
        let file = match self.gate {
            Gate::Paths => format!("{}.paths.json", self.subject()),
            Gate::Signoff => format!("{}.signoff.{}.json", self.subject(), self.name),
        };
        gates_dir(build, &self.kit, &self.netlist, &self.corner).join(file)
    }

    pub fn write(&self, build: &Path) -> Result<PathBuf> {
        let path = self.path(build);
        std::fs::create_dir_all(path.parent().ok_or_else(|| anyhow!("no folder"))?)?;
        std::fs::write(&path, serde_json::to_string_pretty(self)? + "\n").with_context(|| format!("writing {}", path.display()))?;
        Ok(path)
    }

    // Signoff's own key for a part it judged that leaves its library; the project's otherwise.
    pub fn key(&self) -> String {
        match (self.gate, &self.cell) {
            (Gate::Signoff, Some(cell)) => format!("{}:liberty:{}/{}/present", self.name, cell, self.corner),
            (Gate::Signoff, None) => format!("{}:liberty:{}/present", self.name, self.corner),
            (Gate::Paths, _) => format!("garace:cell:{}/{}/{}", self.subject(), self.netlist, self.corner),
        }
    }

    pub fn row(&self) -> String {
        match (self.gate, &self.cell) {
            (Gate::Signoff, Some(_)) => format!("{}  left out: signoff {} fails {}", self.key(), self.name, self.figure),
            (Gate::Signoff, None) => format!("{}  left out of the {} library: signoff {} fails {}", self.key(), self.netlist, self.name, self.figure),
            (Gate::Paths, _) => format!("{}  left out: the timed-path check misses, {}", self.key(), self.figure),
        }
    }

    // A verdict stands only while the file it judged is unchanged.
    pub fn stands(&self, sha256: &str) -> bool {
        self.sha256 == sha256
    }
}

pub fn gates_dir(build: &Path, kit: &str, netlist: &str, corner: &str) -> PathBuf {
    build.join("cell").join(kit).join(netlist).join(corner).join("gates")
}

// Every gate verdict of one corner. A garbled file, or one that names another corner, stops
// the merge like a garbled replay verdict.
pub fn read_gates(build: &Path, kit: &str, netlist: &str, corner: &str) -> Result<Vec<GateVerdict>> {
    let dir = gates_dir(build, kit, netlist, corner);
    if !dir.exists() {
        return Ok(Vec::new());
    }
    let mut paths: Vec<PathBuf> = std::fs::read_dir(&dir)
        .with_context(|| format!("reading {}", dir.display()))?
        .map(|e| e.map(|e| e.path()))
        .collect::<std::io::Result<_>>()?;
    paths.sort();
    let mut verdicts = Vec::new();
    for path in paths {
        let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        let verdict: GateVerdict = serde_json::from_str(&text).with_context(|| format!("garbled gate verdict {}", path.display()))?;
        if (verdict.kit.as_str(), verdict.netlist.as_str(), verdict.corner.as_str()) != (kit, netlist, corner) || verdict.path(build) != path {
            bail!("gate verdict {} does not belong where it lies", path.display());
        }
        verdicts.push(verdict);
    }
    Ok(verdicts)
}

// The failing verdicts that stand against one cell (or, with None, the corner), in gate and
// name order whatever order the files were read in.
pub fn standing_failures<'a>(verdicts: &'a [GateVerdict], cell: Option<&str>, sha256: &str) -> Vec<&'a GateVerdict> {
    let mut failing: Vec<&GateVerdict> =
        verdicts.iter().filter(|v| v.cell.as_deref() == cell && !v.passed && v.stands(sha256)).collect();
    failing.sort_by(|a, b| (a.gate, &a.name).cmp(&(b.gate, &b.name)));
    failing
}

// HASHES

pub fn sha256_bytes(bytes: &[u8]) -> String {
    Sha256::digest(bytes).iter().map(|b| format!("{b:02x}")).collect()
}

pub fn sha256_file(path: &Path) -> Result<String> {
    Ok(sha256_bytes(&std::fs::read(path).with_context(|| format!("reading {}", path.display()))?))
}

// MANIFEST
// What the last merge of a corner put into its library, so that a gate judging the library
// can name the per-cell file behind each cell.
#[derive(Clone, Debug, Default, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Manifest {
    pub library: Option<PathBuf>,
    pub sha256: Option<String>,
    pub cells: BTreeMap<String, Judged>,
}

#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Judged {
    pub file: PathBuf,
    pub sha256: String,
}

pub fn manifest_path(build: &Path, kit: &str, netlist: &str, corner: &str) -> PathBuf {
    build.join("lib").join(kit).join(netlist).join(corner).join("merged.json")
}

impl Manifest {
    pub fn write(&self, path: &Path) -> Result<()> {
        std::fs::write(path, serde_json::to_string_pretty(self)? + "\n").with_context(|| format!("writing {}", path.display()))
    }

    pub fn read(path: &Path) -> Result<Manifest> {
        let text = std::fs::read_to_string(path).with_context(|| format!("no merge record {}; merge the corner again", path.display()))?;
        serde_json::from_str(&text).with_context(|| format!("garbled merge record {}", path.display()))
    }

    // The library as it lies now must be the one this merge wrote.
    pub fn check_library(&self) -> Result<&Path> {
        let (Some(library), Some(expected)) = (&self.library, &self.sha256) else {
            bail!("the last merge wrote no library, so no gate can have judged one");
        };
        if &sha256_file(library)? != expected {
            bail!("{} changed after the merge that wrote it", library.display());
        }
        Ok(library)
    }
}

// PATH CHECK
// The path check judges one cell of the merged library; its verdict names that cell's per-cell file.
pub fn write_paths(build: &Path, kit: &str, netlist: &str, corner: &str, cell: &str, passed: bool, figure: String) -> Result<PathBuf> {
    let manifest = Manifest::read(&manifest_path(build, kit, netlist, corner))?;
    manifest.check_library()?;
    let judged = manifest.cells.get(cell).ok_or_else(|| anyhow!("{cell} is not in the library that the path check judged"))?;
    let verdict = GateVerdict {
        gate: Gate::Paths,
        name: "paths".into(),
        cell: Some(cell.into()),
        kit: kit.into(),
        netlist: netlist.into(),
        corner: corner.into(),
        passed,
        figure,
        file: judged.file.clone(),
        sha256: judged.sha256.clone(),
    };
    verdict.write(build)
}

// TESTS

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::liberty::write::tests::{flop, header};
    use crate::liberty::write::write_library;

    pub const KIT: &str = "sky130";
    pub const NETLIST: &str = "plain";

    // A per-cell file that passed replay, as merge finds it.
    pub fn place(build: &Path, corner: &str, cell: &str, run: &str) -> PathBuf {
        let dir = build.join("cell").join(KIT).join(NETLIST).join(corner);
        std::fs::create_dir_all(&dir).unwrap();
        let file = dir.join(format!("{cell}.lib"));
        std::fs::write(&file, write_library(&header(), &[flop(cell, run)]).unwrap()).unwrap();
        let replay = Verdict {
            cell: cell.into(),
            kit: KIT.into(),
            corner: corner.into(),
            netlist: NETLIST.into(),
            run: run.into(),
            points: 1,
            passed: true,
            worst: BTreeMap::new(),
            error: None,
        };
        std::fs::write(verdict_path(&file), serde_json::to_string(&replay).unwrap()).unwrap();
        file
    }

    pub fn gate(gate: Gate, name: &str, corner: &str, cell: Option<&str>, passed: bool, figure: &str, file: &Path) -> GateVerdict {
        GateVerdict {
            gate,
            name: name.into(),
            cell: cell.map(String::from),
            kit: KIT.into(),
            netlist: NETLIST.into(),
            corner: corner.into(),
            passed,
            figure: figure.into(),
            file: file.to_path_buf(),
            sha256: sha256_file(file).unwrap(),
        }
    }

    #[test]
    fn keys_follow_the_pending_rows() {
        let file = Path::new(env!("CARGO_MANIFEST_DIR")).join("Cargo.toml");
        let paths = gate(Gate::Paths, "paths", "tt_025C_1v80", Some("cell_a"), false, "worst 12.00%", &file);
        assert_eq!(paths.key(), "garace:cell:cell_a/plain/tt_025C_1v80");
        assert!(paths.path(Path::new("build")).ends_with("cell/sky130/plain/tt_025C_1v80/gates/cell_a.paths.json"));
        let cell = gate(Gate::Signoff, "sky130-plain", "tt_025C_1v80", Some("cell_a"), false, "arcs", &file);
        assert_eq!(cell.key(), "sky130-plain:liberty:cell_a/tt_025C_1v80/present");
        let corner = gate(Gate::Signoff, "sky130-plain", "tt_025C_1v80", None, false, "reference", &file);
        assert_eq!(corner.key(), "sky130-plain:liberty:tt_025C_1v80/present");
        assert!(corner.path(Path::new("build")).ends_with("gates/tt_025C_1v80.signoff.sky130-plain.json"));
        assert!(corner.row().contains("left out of the plain library"));
    }

    #[test]
    fn unequal_failures_in_either_order_give_the_same_standing_list() {
        let build = tempfile::tempdir().unwrap();
        let file = place(build.path(), "tt_025C_1v80", "cell_a", "r1");
        let sha256 = sha256_file(&file).unwrap();
        let mut void = gate(Gate::Signoff, "c-void", "tt_025C_1v80", Some("cell_a"), false, "old arcs miss", &file);
        void.sha256 = sha256_bytes(b"an earlier file");
        let list = vec![
            gate(Gate::Signoff, "b-release", "tt_025C_1v80", Some("cell_a"), false, "slew 2.26 ps against 2 ps", &file),
            gate(Gate::Signoff, "a-part", "tt_025C_1v80", Some("cell_a"), true, "no item against it", &file),
            void,
            gate(Gate::Paths, "paths", "tt_025C_1v80", Some("cell_a"), false, "worst 12.00%", &file),
            gate(Gate::Signoff, "a-part", "tt_025C_1v80", None, false, "median 35.7%", &file),
        ];
        let mut reversed = list.clone();
        reversed.reverse();
        for verdicts in [&list, &reversed] {
            let figures: Vec<&str> = standing_failures(verdicts, Some("cell_a"), &sha256).iter().map(|v| v.figure.as_str()).collect();
            assert_eq!(figures, ["worst 12.00%", "slew 2.26 ps against 2 ps"]);
            assert_eq!(standing_failures(verdicts, None, &sha256).len(), 1);
            assert!(standing_failures(verdicts, Some("cell_b"), &sha256).is_empty());
        }
    }

    #[test]
    fn missing_and_garbled_merge_records_fail() {
        let build = tempfile::tempdir().unwrap();
        let path = manifest_path(build.path(), KIT, NETLIST, "tt_025C_1v80");
        assert!(Manifest::read(&path).is_err());
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(&path, "{\"library\": null, \"cells\": ").unwrap();
        assert!(Manifest::read(&path).is_err());
        assert!(Manifest::default().check_library().is_err());
    }
}
