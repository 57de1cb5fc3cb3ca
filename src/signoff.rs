use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::verdict::{manifest_path, Gate, GateVerdict, Manifest};

// REPORT
// The parts of signoff's report.json that a verdict needs; the rest is not read. A field
// missing from these, an unknown status or an unknown verdict line fails the step.
#[derive(Debug, Deserialize)]
pub struct Report {
    pub name: String,
    pub verdict: String,
    pub checks: BTreeMap<String, Check>,
    pub inputs: BTreeMap<String, String>,
}

#[derive(Debug, Deserialize)]
pub struct Check {
    pub status: String,
    pub items: Vec<Item>,
}

#[derive(Debug, Deserialize)]
pub struct Item {
    pub name: String,
    pub status: String,
    pub text: String,
}

const VERDICTS: [&str; 3] = ["PASS", "OPEN", "FAIL"];
const STATUSES: [&str; 4] = ["pass", "n/a", "fail", "error"];

pub fn read(path: &Path) -> Result<Report> {
    let text = std::fs::read_to_string(path).with_context(|| format!("no signoff report {}", path.display()))?;
    let report: Report = serde_json::from_str(&text).with_context(|| format!("garbled signoff report {}", path.display()))?;
    if !VERDICTS.contains(&report.verdict.as_str()) {
        bail!("{}: verdict {} is not one a whole run gives", path.display(), report.verdict);
    }
    for (name, check) in &report.checks {
        for status in std::iter::once(&check.status).chain(check.items.iter().map(|i| &i.status)) {
            if !STATUSES.contains(&status.as_str()) {
                bail!("{}: check {name} holds the unknown status {status}", path.display());
            }
        }
    }
    Ok(report)
}

// LIBRARIES JUDGED
// The report names each library it read with its hash. It must be the library that the last
// merge of that corner wrote and that lies there now, or the verdicts would judge another file.
struct Judged {
    library: PathBuf,
    sha256: String,
    manifest: Manifest,
}

fn libraries(report: &Report, build: &Path, kit: &str, netlist: &str) -> Result<BTreeMap<String, Judged>> {
    let folder = build.join("lib").join(kit).join(netlist);
    let mut judged = BTreeMap::new();
    for (input, sha256) in &report.inputs {
        let Ok(rest) = Path::new(input).strip_prefix(&folder) else { continue };
        let parts: Vec<&str> = rest.iter().filter_map(|p| p.to_str()).collect();
        let [corner, file] = parts[..] else { continue };
        if !file.ends_with(".lib") {
            continue;
        }
        let manifest = Manifest::read(&manifest_path(build, kit, netlist, corner))?;
        let library = manifest.check_library()?.to_path_buf();
        if library != Path::new(input) || manifest.sha256.as_deref() != Some(sha256.as_str()) {
            bail!("signoff {} judged {input}, which is not the library that lies there now; run signoff again", report.name);
        }
        judged.insert(corner.to_string(), Judged { library, sha256: sha256.clone(), manifest });
    }
    Ok(judged)
}

// VERDICTS
// One verdict per corner judged and per cell of its library. A failed item names a cell as
// CELL/CORNER/... or the whole corner as CORNER/...; `present` items are effects of a cell
// or library left out, not causes, and give no verdict. An item that names neither cannot be
// met by leaving anything out, so it fails the step. So does an item whose check could not
// run: it measured nothing, and leaving its cell out would hide it.
type Subject = (String, Option<String>);

struct Failure<'a> {
    check: &'a str,
    item: &'a str,
    figure: String,
}

pub fn judge(report: &Report, build: &Path, kit: &str, netlist: &str) -> Result<Vec<GateVerdict>> {
    let judged = libraries(report, build, kit, netlist)?;
    let mut failures: BTreeMap<Subject, Vec<Failure>> = BTreeMap::new();
    for (check, body) in &report.checks {
        for item in &body.items {
            if matches!(item.status.as_str(), "pass" | "n/a") || item.name.ends_with("/present") {
                continue;
            }
            if item.status == "error" {
                bail!("signoff {} {check} item {} could not run, so no verdict can be drawn from it: {}", report.name, item.name, item.text);
            }
            let parts: Vec<&str> = item.name.split('/').collect();
            let (subject, what) = if judged.contains_key(parts[0]) {
                ((parts[0].to_string(), None), parts[1..].join("/"))
            } else if parts.len() > 2 && judged.get(parts[1]).is_some_and(|j| j.manifest.cells.contains_key(parts[0])) {
                ((parts[1].to_string(), Some(parts[0].to_string())), parts[2..].join("/"))
            } else {
                bail!(
                    "signoff {} {check} item {} names no cell or corner of a {kit} {netlist} library it judged, so no verdict can leave it out: {}",
                    report.name,
                    item.name,
                    item.text
                );
            };
            failures.entry(subject).or_default().push(Failure { check, item: &item.name, figure: format!("{check} {what}: {}", item.text) });
        }
    }
    for list in failures.values_mut() {
        list.sort_by_key(|f| (f.check, f.item));
    }

    let mut verdicts = Vec::new();
    for (corner, one) in &judged {
        let mut add = |cell: Option<&String>, file: &Path, sha256: &str| {
            let failed = failures.remove(&(corner.clone(), cell.cloned()));
            verdicts.push(GateVerdict {
                gate: Gate::Signoff,
                name: report.name.clone(),
                cell: cell.cloned(),
                kit: kit.into(),
                netlist: netlist.into(),
                corner: corner.clone(),
                passed: failed.is_none(),
                figure: failed.map_or_else(|| "no item against it".to_string(), |f| f.into_iter().map(|f| f.figure).collect::<Vec<_>>().join("; ")),
                file: file.to_path_buf(),
                sha256: sha256.into(),
            });
        };
        add(None, &one.library, &one.sha256);
        for (cell, file) in &one.manifest.cells {
            add(Some(cell), &file.file, &file.sha256);
        }
    }
    Ok(verdicts)
}

pub fn run(report: &Path, build: &Path, kit: &str, netlist: &str) -> Result<Vec<PathBuf>> {
    let report = read(report)?;
    let verdicts = judge(&report, build, kit, netlist)?;
    let mut written = Vec::new();
    for verdict in &verdicts {
        written.push(verdict.write(build)?);
        if !verdict.passed {
            println!("{}", verdict.row());
        }
    }
    Ok(written)
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use crate::merge::merge_corner;
    use crate::verdict::tests::{place, KIT, NETLIST};

    fn recorded(name: &str) -> serde_json::Value {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/verdicts").join(name);
        serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap()
    }

    fn save(dir: &Path, report: &serde_json::Value) -> PathBuf {
        let path = dir.join("report.json");
        std::fs::write(&path, serde_json::to_string(report).unwrap()).unwrap();
        path
    }

    fn error_of(result: Result<Vec<PathBuf>>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    // A recorded report names the library that signoff read by its hash; the test builds its
    // own library at the same place and puts that library's hash in its stead.
    fn judging(report: &str, build: &Path, corner: &str) -> PathBuf {
        let (library, _, _) = merge_corner(build, KIT, NETLIST, corner).unwrap();
        let mut report = recorded(report);
        report["inputs"] = serde_json::json!({ library.to_str().unwrap(): crate::verdict::sha256_file(&library).unwrap() });
        save(build, &report)
    }

    fn verdict_of(build: &Path, corner: &str, file: &str) -> GateVerdict {
        let path = crate::verdict::gates_dir(build, KIT, NETLIST, corner).join(file);
        serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap()
    }

    const CELL: &str = "sky130_fd_sc_hd__dfrtp_1";
    const PART: &str = "sky130-plain-ss_100C_1v60";

    #[test]
    fn failed_median_gives_a_corner_verdict_that_drops_the_library() {
        let build = tempfile::tempdir().unwrap();
        place(build.path(), "ss_100C_1v60", CELL, "r1");
        let report = judging("sky130-plain-ss_100C_1v60.median.json", build.path(), "ss_100C_1v60");
        assert_eq!(run(&report, build.path(), KIT, NETLIST).unwrap().len(), 2);

        let corner = verdict_of(build.path(), "ss_100C_1v60", &format!("ss_100C_1v60.signoff.{PART}.json"));
        assert!(!corner.passed && corner.cell.is_none());
        assert!(corner.figure.starts_with("reference plain: 35.705 % (at most 25)"), "{}", corner.figure);
        // The median names the furthest cell, which is not left out for it.
        assert!(verdict_of(build.path(), "ss_100C_1v60", &format!("{CELL}.signoff.{PART}.json")).passed);

        let (output, cells, rows) = merge_corner(build.path(), KIT, NETLIST, "ss_100C_1v60").unwrap();
        assert!(cells.is_empty() && !output.exists());
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with(&format!("{PART}:liberty:ss_100C_1v60/present  left out of the plain library: signoff {PART} fails reference plain: 35.705 % (at most 25)")), "{}", rows[0]);

        // A mended cell changes the library, and the corner verdict is void.
        place(build.path(), "ss_100C_1v60", CELL, "r2");
        let (output, cells, rows) = merge_corner(build.path(), KIT, NETLIST, "ss_100C_1v60").unwrap();
        assert_eq!(cells, [CELL]);
        assert!(output.exists() && rows.is_empty());
    }

    #[test]
    fn present_items_write_no_verdict() {
        let build = tempfile::tempdir().unwrap();
        place(build.path(), "ss_125C_1v62", CELL, "r1");
        let report = judging("present.json", build.path(), "ss_125C_1v62");
        let written = run(&report, build.path(), KIT, NETLIST).unwrap();
        let names: Vec<&str> = written.iter().filter_map(|p| p.file_name()?.to_str()).collect();
        assert_eq!(names, ["ss_125C_1v62.signoff.present.json", "sky130_fd_sc_hd__dfrtp_1.signoff.present.json"]);
        for path in &written {
            let verdict: GateVerdict = serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap();
            assert!(verdict.passed, "{}", verdict.figure);
        }
        // Neither the cell that was never built nor the corner without a library has one.
        let gates = crate::verdict::gates_dir(build.path(), KIT, NETLIST, "ss_125C_1v62");
        assert_eq!(std::fs::read_dir(gates).unwrap().count(), 2);
        assert!(!crate::verdict::gates_dir(build.path(), KIT, NETLIST, "ss_100C_1v60").exists());
        let (_, cells, rows) = merge_corner(build.path(), KIT, NETLIST, "ss_125C_1v62").unwrap();
        assert_eq!(cells, [CELL]);
        assert!(rows.is_empty());
    }

    // Four failing arcs items of one cell, with unequal errors, in the report's order and reversed.
    #[test]
    fn failed_items_leave_their_cell_out_until_its_file_changes() {
        let mut figures = Vec::new();
        for reversed in [false, true] {
            let build = tempfile::tempdir().unwrap();
            place(build.path(), "ss_125C_1v62", CELL, "r1");
            let mut report = recorded("sky130-plain-ss_125C_1v62.arcs.json");
            if reversed {
                report["checks"]["arcs"]["items"].as_array_mut().unwrap().reverse();
            }
            let (library, _, _) = merge_corner(build.path(), KIT, NETLIST, "ss_125C_1v62").unwrap();
            report["inputs"] = serde_json::json!({ library.to_str().unwrap(): crate::verdict::sha256_file(&library).unwrap() });
            run(&save(build.path(), &report), build.path(), KIT, NETLIST).unwrap();

            let part = "sky130-plain-ss_125C_1v62";
            let cell = verdict_of(build.path(), "ss_125C_1v62", &format!("{CELL}.signoff.{part}.json"));
            assert!(!cell.passed);
            assert_eq!(cell.figure.matches("arcs ").count(), 4);
            assert!(cell.figure.starts_with("arcs delay/CLK-Q/rise: the table gives 408.7 ps"), "{}", cell.figure);
            assert!(cell.figure.contains("arcs slew/CLK-Q/rise: the table gives 177.7 ps"));
            assert!(verdict_of(build.path(), "ss_125C_1v62", &format!("ss_125C_1v62.signoff.{part}.json")).passed);
            figures.push(cell.figure);

            let (output, cells, rows) = merge_corner(build.path(), KIT, NETLIST, "ss_125C_1v62").unwrap();
            assert!(cells.is_empty() && !output.exists());
            assert_eq!(rows.len(), 1);
            assert!(rows[0].starts_with(&format!("{part}:liberty:{CELL}/ss_125C_1v62/present  left out: signoff {part} fails arcs delay/CLK-Q/rise")), "{}", rows[0]);

            place(build.path(), "ss_125C_1v62", CELL, "r2");
            let (output, cells, rows) = merge_corner(build.path(), KIT, NETLIST, "ss_125C_1v62").unwrap();
            assert_eq!(cells, [CELL]);
            assert!(output.exists() && rows.is_empty());
        }
        assert_eq!(figures[0], figures[1]);
    }

    // After the corner verdict dropped the part's one library, signoff cannot run at all.
    #[test]
    fn report_whose_checks_could_not_run_fails() {
        let build = tempfile::tempdir().unwrap();
        let report = save(build.path(), &recorded("sky130-plain-ss_100C_1v60.dropped.json"));
        let error = error_of(run(&report, build.path(), KIT, NETLIST));
        assert!(error.contains("could not run"), "{error}");
        assert!(!build.path().join("cell").exists());
    }

    #[test]
    fn fault_item_names_no_cell_and_fails() {
        let build = tempfile::tempdir().unwrap();
        let mut report = recorded("sg13g2-ci.fault_build.json");
        let error = error_of(run(&save(build.path(), &report), build.path(), "sg13g2", "plain"));
        assert!(error.contains("faults item clock_sense_flipped could not run"), "{error}");

        report["checks"]["faults"]["items"][0]["status"] = "fail".into();
        let error = error_of(run(&save(build.path(), &report), build.path(), "sg13g2", "plain"));
        assert!(error.contains("faults item clock_sense_flipped names no cell or corner"), "{error}");
        assert!(!build.path().join("cell").exists());
    }

    #[test]
    fn missing_garbled_and_unknown_reports_fail() {
        let build = tempfile::tempdir().unwrap();
        assert!(error_of(run(&build.path().join("none.json"), build.path(), KIT, NETLIST)).contains("no signoff report"));

        let good = serde_json::to_string(&recorded("sg13g2-ci.fault_build.json")).unwrap();
        let path = build.path().join("report.json");
        std::fs::write(&path, &good[..good.len() / 2]).unwrap();
        assert!(error_of(run(&path, build.path(), KIT, NETLIST)).contains("garbled signoff report"));

        let mut status = recorded("sg13g2-ci.fault_build.json");
        status["checks"]["liberty"]["items"][0]["status"] = "waived".into();
        assert!(error_of(run(&save(build.path(), &status), build.path(), KIT, NETLIST)).contains("unknown status waived"));

        let mut verdict = recorded("sg13g2-ci.fault_build.json");
        verdict["verdict"] = "PARTIAL".into();
        assert!(error_of(run(&save(build.path(), &verdict), build.path(), KIT, NETLIST)).contains("verdict PARTIAL"));

        let mut no_items = recorded("sg13g2-ci.fault_build.json");
        no_items["checks"]["arcs"].as_object_mut().unwrap().remove("items");
        assert!(error_of(run(&save(build.path(), &no_items), build.path(), KIT, NETLIST)).contains("garbled signoff report"));
    }

    #[test]
    fn report_on_another_library_fails() {
        let build = tempfile::tempdir().unwrap();
        place(build.path(), "tt_025C_1v80", "cell_a", "r1");
        let (library, _, _) = merge_corner(build.path(), KIT, NETLIST, "tt_025C_1v80").unwrap();
        let report = serde_json::json!({
            "name": "sky130-plain",
            "verdict": "FAIL",
            "checks": {},
            "inputs": { library.to_str().unwrap(): crate::verdict::sha256_bytes(b"an earlier library") },
        });
        let error = error_of(run(&save(build.path(), &report), build.path(), KIT, NETLIST));
        assert!(error.contains("not the library that lies there now"), "{error}");

        // Without a merge record no library can be named.
        std::fs::remove_file(manifest_path(build.path(), KIT, NETLIST, "tt_025C_1v80")).unwrap();
        assert!(error_of(run(&save(build.path(), &report), build.path(), KIT, NETLIST)).contains("no merge record"));
    }
}
