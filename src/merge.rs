use std::collections::BTreeMap;
use std::ops::Range;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::liberty::parse::parse_library;
use crate::verdict;

// A per-cell file cut into its library-level header, its table templates and its cell groups.
// Templates are named after their content, so the merged header takes their union.
struct Piece {
    prefix: String,
    template_at: usize,
    templates: BTreeMap<String, String>,
    suffix: String,
    cells: Vec<(String, String)>,
}

// MERGE BY VERDICT
// A per-cell file joins its corner's library only with a passing replay verdict beside it.
// A corner without any per-cell file or a missing replay verdict stops the merge. A failing
// replay verdict leaves the cell out, and its pending row, with the measured error, is written
// beside the library. From the second merge on, the path and signoff verdicts that still stand
// for the file leave it out the same way, and a failing signoff verdict on the whole library
// drops the library.
pub fn merge_corner(build: &Path, kit: &str, netlist: &str, corner: &str) -> Result<(PathBuf, Vec<String>, Vec<String>)> {
    let dir = build.join("cell").join(kit).join(netlist).join(corner);
    let entries: Vec<PathBuf> = std::fs::read_dir(&dir)
        .with_context(|| format!("no per-cell files in {}", dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .collect();
    let mut files: Vec<PathBuf> = Vec::new();
    for path in &entries {
        let name = path.file_name().and_then(|n| n.to_str()).unwrap_or_default();
        if let Some(cell) = name.strip_suffix(".verdict.json") {
            files.push(dir.join(format!("{cell}.lib")));
        } else if name.ends_with(".lib") {
            files.push(path.clone());
        }
    }
    files.sort();
    files.dedup();
    if files.is_empty() {
        bail!("no per-cell file or replay verdict in {}; run garace characterise and garace replay first", dir.display());
    }
    let gates = verdict::read_gates(build, kit, netlist, corner)?;
    let mut inputs = Vec::new();
    let mut judged = BTreeMap::new();
    let mut left_out = Vec::new();
    for file in files {
        let verdict_path = verdict::verdict_path(&file);
        let text = std::fs::read_to_string(&verdict_path)
            .with_context(|| format!("{} has no replay verdict; run garace replay first", file.display()))?;
        let verdict: verdict::Verdict = serde_json::from_str(&text).with_context(|| format!("garbled verdict {}", verdict_path.display()))?;
        if verdict.passed && file.is_file() {
            let sha256 = verdict::sha256_file(&file)?;
            let failing = verdict::standing_failures(&gates, Some(&verdict.cell), &sha256);
            if failing.is_empty() {
                judged.insert(verdict.cell.clone(), verdict::Judged { file: file.clone(), sha256 });
                inputs.push(file);
            } else {
                left_out.extend(failing.iter().map(|v| v.row()));
            }
        } else if let Some(error) = &verdict.error {
            left_out.push(format!("garace:cell:{}/{}/{}  left out: {}", verdict.cell, verdict.netlist, verdict.corner, error));
        } else if verdict.passed {
            bail!("{} passed replay but its Liberty is missing", verdict.cell);
        } else {
            left_out.push(format!("garace:cell:{}/{}/{}  left out: replay misses {}", verdict.cell, verdict.netlist, verdict.corner, verdict.misses().join("; ")));
        }
    }
    let output = build.join("lib").join(kit).join(netlist).join(corner).join(format!("garace_{kit}_{corner}.lib"));
    let rows = output.with_file_name("left_out.rows");
    std::fs::create_dir_all(rows.parent().ok_or_else(|| anyhow::anyhow!("no folder"))?)?;
    let mut manifest = verdict::Manifest::default();
    let mut cells = Vec::new();
    if !inputs.is_empty() {
        let (text, names) = assemble(&inputs)?;
        let sha256 = verdict::sha256_bytes(text.as_bytes());
        let failing = verdict::standing_failures(&gates, None, &sha256);
        if failing.is_empty() {
            write(&output, &text)?;
            manifest = verdict::Manifest { library: Some(output.clone()), sha256: Some(sha256), cells: judged };
            cells = names;
        } else {
            left_out.extend(failing.iter().map(|v| v.row()));
        }
    }
    if manifest.library.is_none() && output.exists() {
        std::fs::remove_file(&output)?;
    }
    manifest.write(&verdict::manifest_path(build, kit, netlist, corner))?;
    std::fs::write(&rows, left_out.iter().map(|r| format!("{r}\n")).collect::<String>())?;
    Ok((output, cells, left_out))
}

// Per-cell Liberty files whose library-level headers are equal, into one library.
#[cfg(test)]
pub fn merge(inputs: &[PathBuf], output: &Path) -> Result<Vec<String>> {
    let (merged, cells) = assemble(inputs)?;
    write(output, &merged)?;
    Ok(cells)
}

fn write(output: &Path, merged: &str) -> Result<()> {
    if let Some(folder) = output
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    {
        std::fs::create_dir_all(folder)
            .with_context(|| format!("creating {}", folder.display()))?;
    }
    std::fs::write(output, merged).with_context(|| format!("writing {}", output.display()))
}

// The merged text and its cell names, written nowhere yet. A corner verdict judges the
// library by its hash, so merge knows the text before it decides to write it.
fn assemble(inputs: &[PathBuf]) -> Result<(String, Vec<String>)> {
    if inputs.is_empty() {
        bail!("no Liberty files to merge");
    }

    let mut pieces = Vec::new();
    for path in inputs {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        pieces.push(split(&text).with_context(|| format!("reading {}", path.display()))?);
    }

    // Headers
    let first = &pieces[0];
    for (path, piece) in inputs.iter().zip(&pieces).skip(1) {
        let header = format!("{}{}", piece.prefix, piece.suffix);
        let expected = format!("{}{}", first.prefix, first.suffix);
        if header != expected {
            bail!(
                "the library header of {} differs from that of {}: {}",
                path.display(),
                inputs[0].display(),
                first_difference(&expected, &header)
            );
        }
    }

    // Cells
    let mut cells: BTreeMap<String, (String, &Path)> = BTreeMap::new();
    for (path, piece) in inputs.iter().zip(&pieces) {
        for (name, text) in &piece.cells {
            if let Some((_, earlier)) = cells.get(name) {
                bail!(
                    "cell {} is in both {} and {}",
                    name,
                    earlier.display(),
                    path.display()
                );
            }
            cells.insert(name.clone(), (text.clone(), path.as_path()));
        }
    }

    let mut templates: BTreeMap<String, String> = BTreeMap::new();
    for (path, piece) in inputs.iter().zip(&pieces) {
        for (name, text) in &piece.templates {
            match templates.get(name) {
                Some(known) if known != text => bail!("template {} differs in {}", name, path.display()),
                _ => {
                    templates.insert(name.clone(), text.clone());
                }
            }
        }
    }
    let mut merged = first.prefix[..first.template_at].to_string();
    for text in templates.values() {
        merged.push_str(text);
    }
    merged.push_str(&first.prefix[first.template_at..]);
    for (text, _) in cells.values() {
        merged.push_str(text);
    }
    merged.push_str(&first.suffix);

    let library = parse_library(&merged).context("reading back the merged library")?;
    if library.children("cell").count() != cells.len() {
        bail!(
            "the merged library does not hold the {} cells it was given",
            cells.len()
        );
    }
    Ok((merged, cells.into_keys().collect()))
}

fn split(text: &str) -> Result<Piece> {
    let library = parse_library(text)?;
    let mut cells = Vec::new();
    let mut spans: Vec<Range<usize>> = Vec::new();
    for cell in library.children("cell") {
        let name = cell
            .name()
            .ok_or_else(|| anyhow!("line {}: cell without a name", cell.line))?;
        let span = whole_lines(text, cell.span.clone());
        cells.push((name.to_string(), text[span.clone()].to_string()));
        spans.push(span);
    }
    let (Some(first), Some(last)) = (spans.first(), spans.last()) else {
        bail!("no cell group");
    };

    // Anything between cell groups would belong to neither the header nor a cell.
    for pair in spans.windows(2) {
        if !text[pair[0].end..pair[1].start].trim().is_empty() {
            bail!("text between the cell groups");
        }
    }

    let header = &text[..first.start];
    let mut templates = BTreeMap::new();
    let mut prefix = String::new();
    let mut template_at = None;
    let mut cursor = 0;
    for template in library.children("lu_table_template") {
        let name = template.name().ok_or_else(|| anyhow!("line {}: template without a name", template.line))?;
        let span = whole_lines(text, template.span.clone());
        if span.end > header.len() {
            bail!("line {}: template after the first cell", template.line);
        }
        prefix.push_str(&header[cursor..span.start]);
        template_at.get_or_insert(prefix.len());
        templates.insert(name.to_string(), header[span.clone()].to_string());
        cursor = span.end;
    }
    prefix.push_str(&header[cursor..]);
    let template_at = template_at.unwrap_or(prefix.len());

    Ok(Piece {
        prefix,
        template_at,
        templates,
        suffix: text[last.end..].to_string(),
        cells,
    })
}

// Widens a group's span to its indentation and its line end.
fn whole_lines(text: &str, span: Range<usize>) -> Range<usize> {
    let line_start = text[..span.start]
        .rfind('\n')
        .map_or(0, |position| position + 1);
    let start = if text[line_start..span.start].trim().is_empty() {
        line_start
    } else {
        span.start
    };
    let rest = &text[span.end..];
    let end = match rest.find('\n') {
        Some(position) if rest[..position].trim().is_empty() => span.end + position + 1,
        _ => span.end,
    };
    start..end
}

fn first_difference(expected: &str, found: &str) -> String {
    let mut expected_lines = expected.lines();
    let mut found_lines = found.lines();
    let mut number = 1;
    loop {
        match (expected_lines.next(), found_lines.next()) {
            (Some(a), Some(b)) if a == b => number += 1,
            (a, b) => {
                return format!(
                    "header line {}: {:?} against {:?}",
                    number,
                    a.unwrap_or("end of header"),
                    b.unwrap_or("end of header")
                )
            }
        }
    }
}

// TESTS

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::write::tests::{flop, header};
    use crate::liberty::write::write_library;

    fn write(dir: &Path, file: &str, text: &str) -> PathBuf {
        let path = dir.join(file);
        std::fs::write(&path, text).unwrap();
        path
    }

    fn cell_file(dir: &Path, file: &str, cell: &str, run: &str) -> PathBuf {
        write(
            dir,
            file,
            &write_library(&header(), &[flop(cell, run)]).unwrap(),
        )
    }

    #[test]
    fn two_files_merge() {
        let dir = tempfile::tempdir().unwrap();
        let inputs = [
            cell_file(dir.path(), "b.lib", "sky130_fd_sc_hd__dfrtp_2", "run 2"),
            cell_file(dir.path(), "a.lib", "sky130_fd_sc_hd__dfrtp_1", "run 1"),
        ];
        let output = dir.path().join("merged/corner/garace.lib");
        let names = merge(&inputs, &output).unwrap();
        assert_eq!(
            names,
            ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtp_2"]
        );

        let text = std::fs::read_to_string(&output).unwrap();
        let library = parse_library(&text).unwrap();
        let cells: Vec<&str> = library
            .children("cell")
            .filter_map(|cell| cell.name())
            .collect();
        assert_eq!(cells, names);
        assert_eq!(library.children("lu_table_template").count(), 3);
        assert!(text.contains("/* run: run 1 */") && text.contains("/* run: run 2 */"));
        assert!(text.find("/* run: run 1 */").unwrap() < text.find("/* run: run 2 */").unwrap());

        let single = std::fs::read_to_string(&inputs[1]).unwrap();
        let alone = dir.path().join("alone.lib");
        merge(&inputs[1..], &alone).unwrap();
        assert_eq!(std::fs::read_to_string(&alone).unwrap(), single);
    }

    #[test]
    fn cells_on_their_own_refined_grids_merge() {
        let dir = tempfile::tempdir().unwrap();
        let mut refined = flop("sky130_fd_sc_hd__dfrtp_2", "run 2");
        let table = refined.inputs[2].constraints[0].rise_constraint.as_mut().unwrap();
        table.axes[0].index[1] = 0.25;
        let inputs = [
            cell_file(dir.path(), "a.lib", "sky130_fd_sc_hd__dfrtp_1", "run 1"),
            write(dir.path(), "b.lib", &write_library(&header(), &[refined]).unwrap()),
        ];
        let output = dir.path().join("merged.lib");
        merge(&inputs, &output).unwrap();
        let library = parse_library(&std::fs::read_to_string(&output).unwrap()).unwrap();
        assert_eq!(library.children("lu_table_template").count(), 4);
        assert_eq!(library.children("cell").count(), 2);
        crate::liberty::write::tests::sta_reads_cells(&output, 2);
    }

    #[test]
    fn unequal_headers_fail() {
        let dir = tempfile::tempdir().unwrap();
        let first = cell_file(dir.path(), "a.lib", "a", "r1");
        let mut other = header();
        other.records[0].1 = "20 %".to_string();
        let second = write(
            dir.path(),
            "b.lib",
            &write_library(&other, &[flop("b", "r1")]).unwrap(),
        );
        let output = dir.path().join("out.lib");
        for inputs in [[first.clone(), second.clone()], [second, first]] {
            let error = merge(&inputs, &output).unwrap_err();
            assert!(
                format!("{:#}", error).contains("push-out limit"),
                "{:#}",
                error
            );
        }
        assert!(!output.exists());
    }

    #[test]
    fn duplicate_cell_fails() {
        let dir = tempfile::tempdir().unwrap();
        let inputs = [
            cell_file(dir.path(), "a.lib", "a", "r1"),
            cell_file(dir.path(), "b.lib", "a", "r2"),
        ];
        let error = merge(&inputs, &dir.path().join("out.lib")).unwrap_err();
        assert!(
            format!("{:#}", error).contains("cell a is in both"),
            "{:#}",
            error
        );
    }

    #[test]
    fn empty_and_unreadable_inputs_fail() {
        let dir = tempfile::tempdir().unwrap();
        let output = dir.path().join("out.lib");
        assert!(merge(&[], &output).is_err());

        let good = cell_file(dir.path(), "a.lib", "a", "r1");
        let missing = dir.path().join("missing.lib");
        assert!(merge(&[good.clone(), missing], &output).is_err());

        let text = std::fs::read_to_string(&good).unwrap();
        let start = text.find("  cell (").unwrap();
        let no_cell = write(dir.path(), "none.lib", &format!("{}}}\n", &text[..start]));
        let error = merge(&[no_cell], &output).unwrap_err();
        assert!(
            format!("{:#}", error).contains("no cell group"),
            "{:#}",
            error
        );

        let garbled = write(dir.path(), "garbled.lib", &text[..text.len() - 3]);
        assert!(merge(&[good, garbled], &output).is_err());
        assert!(!output.exists());
    }
}

#[cfg(test)]
mod verdict_tests {
    use super::*;
    use crate::verdict::{Miss, Verdict};

    fn verdict(cell: &str, passed: bool) -> String {
        let mut worst = BTreeMap::new();
        worst.insert(
            "constraint".to_string(),
            Miss { arc: "RESET_B recovery_rising".into(), point: vec![0.17, 0.5], table_ns: 0.1, replayed_ns: 0.106, error_ps: if passed { 1.0 } else { 6.0 }, limit_ps: 5.0 },
        );
        serde_json::to_string(&Verdict { cell: cell.into(), kit: "sky130".into(), corner: "tt_025C_1v80".into(), netlist: "plain".into(), run: "test".into(), points: 1, passed, worst, error: None }).unwrap()
    }

    fn corner_dir(build: &Path) -> PathBuf {
        let dir = build.join("cell/sky130/plain/tt_025C_1v80");
        std::fs::create_dir_all(&dir).unwrap();
        dir
    }

    #[test]
    fn failing_verdict_leaves_the_cell_out_with_its_row() {
        let build = tempfile::tempdir().unwrap();
        let dir = corner_dir(build.path());
        std::fs::write(dir.join("cell_a.lib"), "library (x) { }").unwrap();
        std::fs::write(dir.join("cell_a.verdict.json"), verdict("cell_a", false)).unwrap();
        let (output, cells, rows) = merge_corner(build.path(), "sky130", "plain", "tt_025C_1v80").unwrap();
        assert!(cells.is_empty());
        assert!(!output.exists());
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with("garace:cell:cell_a/plain/tt_025C_1v80"));
        assert!(rows[0].contains("6.00 ps against 5.0 ps"));
        let written = std::fs::read_to_string(output.with_file_name("left_out.rows")).unwrap();
        assert!(written.contains("cell_a"));
    }

    #[test]
    fn failed_characterisation_is_listed_and_the_rest_merges() {
        let build = tempfile::tempdir().unwrap();
        let dir = corner_dir(build.path());
        let mut failed: Verdict = serde_json::from_str(&verdict("cell_b", false)).unwrap();
        failed.error = Some("characterisation failed: no bracket for RESET_B recovery_rising".into());
        std::fs::write(dir.join("cell_b.verdict.json"), serde_json::to_string(&failed).unwrap()).unwrap();
        let (_, cells, rows) = merge_corner(build.path(), "sky130", "plain", "tt_025C_1v80").unwrap();
        assert!(cells.is_empty());
        assert_eq!(rows.len(), 1);
        assert!(rows[0].contains("no bracket"));
    }

    #[test]
    fn missing_verdict_stops_the_merge() {
        let build = tempfile::tempdir().unwrap();
        let dir = corner_dir(build.path());
        std::fs::write(dir.join("cell_a.lib"), "library (x) { }").unwrap();
        assert!(merge_corner(build.path(), "sky130", "plain", "tt_025C_1v80").is_err());
    }

    // A corner folder with no per-cell file would merge into an empty rows file, which reads
    // as a corner with nothing left out.
    #[test]
    fn corner_without_per_cell_files_stops_the_merge() {
        let build = tempfile::tempdir().unwrap();
        assert!(merge_corner(build.path(), "sky130", "plain", "tt_025C_1v80").is_err());

        let dir = corner_dir(build.path());
        std::fs::create_dir_all(dir.join("gates")).unwrap();
        std::fs::write(dir.join("cell_a.replay.txt"), "replay of cell_a\n").unwrap();
        let error = merge_corner(build.path(), "sky130", "plain", "tt_025C_1v80").unwrap_err();
        assert!(format!("{error:#}").contains("no per-cell file"), "{error:#}");
        assert!(!build.path().join("lib/sky130/plain/tt_025C_1v80").exists());
    }

    #[test]
    fn garbled_verdict_stops_the_merge() {
        let build = tempfile::tempdir().unwrap();
        let dir = corner_dir(build.path());
        std::fs::write(dir.join("cell_a.lib"), "library (x) { }").unwrap();
        std::fs::write(dir.join("cell_a.verdict.json"), "{ passed: maybe").unwrap();
        assert!(merge_corner(build.path(), "sky130", "plain", "tt_025C_1v80").is_err());
    }
}

#[cfg(test)]
mod gate_tests {
    use super::*;
    use crate::verdict::tests::{gate, place, KIT, NETLIST};
    use crate::verdict::{manifest_path, write_paths, Gate, Manifest};

    const CORNER: &str = "tt_025C_1v80";

    fn merge(build: &Path) -> (Vec<String>, Vec<String>) {
        let (_, cells, rows) = merge_corner(build, KIT, NETLIST, CORNER).unwrap();
        (cells, rows)
    }

    #[test]
    fn first_merge_reads_replay_verdicts_alone() {
        let build = tempfile::tempdir().unwrap();
        place(build.path(), CORNER, "cell_a", "r1");
        place(build.path(), CORNER, "cell_b", "r1");
        let (cells, rows) = merge(build.path());
        assert_eq!(cells, ["cell_a", "cell_b"]);
        assert!(rows.is_empty());
        let manifest = Manifest::read(&manifest_path(build.path(), KIT, NETLIST, CORNER)).unwrap();
        assert_eq!(manifest.cells.len(), 2);
        manifest.check_library().unwrap();
    }

    #[test]
    fn void_verdict_is_ignored() {
        let build = tempfile::tempdir().unwrap();
        let file = place(build.path(), CORNER, "cell_a", "r1");
        place(build.path(), CORNER, "cell_b", "r1");
        gate(Gate::Signoff, "sky130-plain", CORNER, Some("cell_a"), false, "arcs item cell_a/tt_025C_1v80/slew/CLK-Q/rise", &file).write(build.path()).unwrap();
        let (cells, rows) = merge(build.path());
        assert_eq!(cells, ["cell_b"]);
        assert_eq!(rows.len(), 1);
        assert!(rows[0].starts_with("sky130-plain:liberty:cell_a/tt_025C_1v80/present  left out: signoff sky130-plain fails arcs item"));

        // The file changes after the verdict: the verdict is void and the cell merges.
        place(build.path(), CORNER, "cell_a", "r2");
        let (cells, rows) = merge(build.path());
        assert_eq!(cells, ["cell_a", "cell_b"]);
        assert!(rows.is_empty());
    }

    #[test]
    fn cell_fails_the_path_check_once_and_comes_back_after_its_file_changes() {
        let build = tempfile::tempdir().unwrap();
        place(build.path(), CORNER, "cell_a", "r1");
        place(build.path(), CORNER, "cell_b", "r1");
        merge(build.path());
        let figure = "worst 12.40% on clock 0.1000 ns to q2 rise (limit 10%): miss".to_string();
        write_paths(build.path(), KIT, NETLIST, CORNER, "cell_a", false, figure).unwrap();
        write_paths(build.path(), KIT, NETLIST, CORNER, "cell_b", true, "worst 1.20% on clock 0.1000 ns to q2 rise (limit 10%): pass".into()).unwrap();

        let (cells, rows) = merge(build.path());
        assert_eq!(cells, ["cell_b"]);
        assert_eq!(rows, ["garace:cell:cell_a/plain/tt_025C_1v80  left out: the timed-path check misses, worst 12.40% on clock 0.1000 ns to q2 rise (limit 10%): miss"]);
        let written = std::fs::read_to_string(build.path().join("lib/sky130/plain/tt_025C_1v80/left_out.rows")).unwrap();
        assert_eq!(written, format!("{}\n", rows[0]));

        // The path check cannot judge a cell that is not in the library.
        assert!(write_paths(build.path(), KIT, NETLIST, CORNER, "cell_a", true, "pass".into()).is_err());

        place(build.path(), CORNER, "cell_a", "r2");
        let (cells, rows) = merge(build.path());
        assert_eq!(cells, ["cell_a", "cell_b"]);
        assert!(rows.is_empty());
        write_paths(build.path(), KIT, NETLIST, CORNER, "cell_a", true, "worst 3.10% on clock 0.1000 ns to q2 rise (limit 10%): pass".into()).unwrap();
        assert_eq!(merge(build.path()).0, ["cell_a", "cell_b"]);
    }

    #[test]
    fn failing_gates_in_either_order_leave_the_cell_out_with_every_row() {
        for order in [[0, 1, 2], [2, 1, 0]] {
            let build = tempfile::tempdir().unwrap();
            let file = place(build.path(), CORNER, "cell_a", "r1");
            place(build.path(), CORNER, "cell_b", "r1");
            let verdicts = [
                gate(Gate::Signoff, "sky130-plain-tt_025C_1v80", CORNER, Some("cell_a"), true, "no item against it", &file),
                gate(Gate::Signoff, "sky130-plain", CORNER, Some("cell_a"), false, "slew 2.26 ps against 2 ps", &file),
                gate(Gate::Paths, "paths", CORNER, Some("cell_a"), false, "worst 10.40%", &file),
            ];
            for k in order {
                verdicts[k].write(build.path()).unwrap();
            }
            let (cells, rows) = merge(build.path());
            assert_eq!(cells, ["cell_b"]);
            assert_eq!(rows.len(), 2);
            assert!(rows[0].starts_with("garace:cell:cell_a/plain/tt_025C_1v80  left out: the timed-path check misses, worst 10.40%"));
            assert!(rows[1].starts_with("sky130-plain:liberty:cell_a/tt_025C_1v80/present  left out: signoff sky130-plain fails slew 2.26 ps"));
        }
    }

    #[test]
    fn standing_corner_verdict_drops_the_library_until_the_library_changes() {
        let build = tempfile::tempdir().unwrap();
        place(build.path(), CORNER, "cell_a", "r1");
        let (_, cells, _) = merge_corner(build.path(), KIT, NETLIST, CORNER).unwrap();
        assert_eq!(cells, ["cell_a"]);
        let manifest = Manifest::read(&manifest_path(build.path(), KIT, NETLIST, CORNER)).unwrap();
        let library = manifest.check_library().unwrap().to_path_buf();
        gate(Gate::Signoff, "sky130-plain", CORNER, None, false, "reference item tt_025C_1v80/plain: 27 % (at most 25)", &library).write(build.path()).unwrap();

        let (output, cells, rows) = merge_corner(build.path(), KIT, NETLIST, CORNER).unwrap();
        assert!(cells.is_empty() && !output.exists());
        assert_eq!(rows, ["sky130-plain:liberty:tt_025C_1v80/present  left out of the plain library: signoff sky130-plain fails reference item tt_025C_1v80/plain: 27 % (at most 25)"]);
        let manifest = Manifest::read(&manifest_path(build.path(), KIT, NETLIST, CORNER)).unwrap();
        assert!(manifest.library.is_none() && manifest.cells.is_empty());

        place(build.path(), CORNER, "cell_a", "r2");
        let (output, cells, rows) = merge_corner(build.path(), KIT, NETLIST, CORNER).unwrap();
        assert_eq!(cells, ["cell_a"]);
        assert!(output.exists() && rows.is_empty());
    }

    #[test]
    fn garbled_or_misplaced_gate_verdict_stops_the_merge() {
        let build = tempfile::tempdir().unwrap();
        let file = place(build.path(), CORNER, "cell_a", "r1");
        let verdict = gate(Gate::Paths, "paths", CORNER, Some("cell_a"), true, "pass", &file);
        let path = verdict.write(build.path()).unwrap();
        std::fs::write(&path, "{\"gate\": \"paths\", \"passed\": tru").unwrap();
        assert!(merge_corner(build.path(), KIT, NETLIST, CORNER).is_err());

        std::fs::remove_file(&path).unwrap();
        let mut elsewhere = verdict.clone();
        elsewhere.corner = "ss_100C_1v60".into();
        std::fs::write(&path, serde_json::to_string(&elsewhere).unwrap()).unwrap();
        assert!(merge_corner(build.path(), KIT, NETLIST, CORNER).is_err());
    }
}
