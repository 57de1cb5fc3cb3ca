use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

// A pending row is its key, then the reason.
pub fn rows(text: &str) -> Vec<(String, String)> {
    text.lines()
        .map(str::trim)
        .filter(|l| !l.is_empty() && !l.starts_with('#'))
        .map(|l| {
            let mut parts = l.splitn(2, char::is_whitespace);
            let key = parts.next().unwrap_or_default().to_string();
            let reason = parts.next().unwrap_or_default().trim().to_string();
            (key, reason)
        })
        .collect()
}

// An accuracy gate never stands pending: signoff's kit median (reference), a delay or slew
// of its arcs check, or the project's replay, path and mapping gates.
pub fn is_accuracy_gate(key: &str) -> bool {
    let fields: Vec<&str> = key.split(':').collect();
    if fields.len() >= 2 && fields[0] != "garace" {
        if fields[1] == "reference" {
            return true;
        }
        if fields[1] == "arcs" {
            let item = fields.get(2).copied().unwrap_or("*");
            return item == "*" || !["recovery", "removal", "pulse", "capacitance", "leakage", "energy"].iter().any(|k| item.contains(k));
        }
    }
    fields[0] == "garace" && matches!(fields.get(1).copied(), Some("replay") | Some("paths") | Some("map") | Some("median"))
}

// A listed key matches as signoff matches it: `*` stands for any run of characters, so
// `sky130-plain*` covers the whole-release configuration and each of its parts.
pub fn matches(pattern: &str, key: &str) -> bool {
    let parts: Vec<&str> = pattern.split('*').collect();
    if parts.len() == 1 {
        return pattern == key;
    }
    let (first, last) = (parts[0], parts[parts.len() - 1]);
    if !key.starts_with(first) || key.len() < first.len() + last.len() || !key.ends_with(last) {
        return false;
    }
    let mut rest = &key[first.len()..key.len() - last.len()];
    for middle in &parts[1..parts.len() - 1] {
        match rest.find(middle) {
            Some(at) => rest = &rest[at + middle.len()..],
            None => return false,
        }
    }
    true
}

// Rows the merge generated for cells it left out must stand in the list by key.
pub fn check(pending: &str, generated: &[String]) -> Result<Vec<String>> {
    let listed = rows(pending);
    let mut problems = Vec::new();
    for (key, reason) in &listed {
        if reason.is_empty() {
            problems.push(format!("{key} has no reason"));
        }
        if is_accuracy_gate(key) {
            problems.push(format!("{key} is an accuracy gate, which may never be pending"));
        }
    }
    for row in generated {
        let Some((key, reason)) = rows(row).into_iter().next() else { continue };
        if reason.is_empty() {
            problems.push(format!("{key} stands in left_out.rows without a reason"));
        }
        if !listed.iter().any(|(k, _)| matches(k, &key)) {
            problems.push(format!("{key} was left out of its library and is not listed: {row}"));
        }
    }
    Ok(problems)
}

pub fn run(pending: &Path, build: &Path) -> Result<()> {
    let text = std::fs::read_to_string(pending).with_context(|| format!("no pending list {}", pending.display()))?;
    println!("{}: {} rows", pending.display(), rows(&text).len());
    print!("{text}");
    let generated = left_out(build)?;
    let problems = check(&text, &generated)?;
    if !problems.is_empty() {
        bail!("signoff/pending: {}", problems.join("\n"));
    }
    Ok(())
}

// ROWS OF EVERY MERGED CORNER
// Merge writes left_out.rows last, also when it leaves nothing out. A corner folder without
// it is a merge that stopped part way, so its left-out cells are unknown and the check fails.
fn left_out(build: &Path) -> Result<Vec<String>> {
    let lib = build.join("lib");
    if !lib.is_dir() {
        bail!("no merged library: {} is missing; run garace merge first", lib.display());
    }
    let mut generated = Vec::new();
    let mut corners = 0;
    for kit in folders(&lib)? {
        for netlist in folders(&kit)? {
            for corner in folders(&netlist)? {
                let rows_file = corner.join("left_out.rows");
                let text = std::fs::read_to_string(&rows_file)
                    .with_context(|| format!("{} holds no finished merge: reading {}", corner.display(), rows_file.display()))?;
                generated.extend(text.lines().map(String::from));
                corners += 1;
            }
        }
    }
    if corners == 0 {
        bail!("no merged corner in {}; run garace merge first", lib.display());
    }
    Ok(generated)
}

fn folders(parent: &Path) -> Result<Vec<PathBuf>> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(parent).with_context(|| format!("reading {}", parent.display()))? {
        let path = entry.with_context(|| format!("reading {}", parent.display()))?.path();
        if !path.is_dir() {
            bail!("{} is not a folder; build/lib holds only <kit>/<netlist>/<corner> folders", path.display());
        }
        found.push(path);
    }
    found.sort();
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn star_covers_the_parts_of_a_configuration() {
        let key = "sky130-plain*:liberty:ss_100C_1v60/present";
        assert!(matches(key, "sky130-plain:liberty:ss_100C_1v60/present"));
        assert!(matches(key, "sky130-plain-ss_100C_1v60:liberty:ss_100C_1v60/present"));
        assert!(!matches(key, "sky130:liberty:ss_100C_1v60/present"));
        assert!(!matches(key, "sky130-plain:liberty:ss_125C_1v62/present"));
        assert!(matches("a*b*c", "abc") && matches("a*b*c", "axxbyyc") && !matches("a*b*c", "acb"));
        assert!(!matches("ab*ba", "aba"));
        let problems = check(&format!("{key}  median 35.7%\n"), &["sky130-plain-ss_100C_1v60:liberty:ss_100C_1v60/present  dropped".to_string()]).unwrap();
        assert!(problems.is_empty(), "{problems:?}");
    }

    #[test]
    fn rows_skip_comments_and_blanks() {
        let r = rows("# head\n\ngarace:study:race   not built yet\n");
        assert_eq!(r, vec![("garace:study:race".to_string(), "not built yet".to_string())]);
    }

    #[test]
    fn accuracy_gates_are_recognised() {
        assert!(is_accuracy_gate("sky130-ci:reference"));
        assert!(is_accuracy_gate("sky130-ci:reference:ss_125C_1v62"));
        assert!(is_accuracy_gate("sg13g2-ci:arcs:sg13g2_dfrbp_2/typ_1p20V_25C/delay/CLK/Q"));
        assert!(is_accuracy_gate("sg13g2-ci:arcs"));
        assert!(is_accuracy_gate("garace:replay"));
        assert!(is_accuracy_gate("garace:paths:sky130"));
        assert!(!is_accuracy_gate("sg13g2-ci:arcs:sg13g2_dfrbp_2/typ_1p20V_25C/leakage/CLK&D"));
        assert!(!is_accuracy_gate("garace:cell:sky130_fd_sc_hd__dlrtp_1"));
        assert!(!is_accuracy_gate("sg13g2-ci:liberty:sg13g2_dfrbp_2/typ_1p20V_25C/present"));
    }

    #[test]
    fn gate_in_the_list_fails() {
        let problems = check("sky130-ci:reference   12% median\n", &[]).unwrap();
        assert_eq!(problems.len(), 1);
    }

    #[test]
    fn row_without_reason_fails() {
        assert_eq!(check("garace:study:race\n", &[]).unwrap().len(), 1);
    }

    #[test]
    fn generated_row_must_be_listed() {
        let generated = vec!["garace:cell:x/tt_025C_1v80  left out: replay misses".to_string()];
        assert_eq!(check("garace:study:race  not built yet\n", &generated).unwrap().len(), 1);
        assert!(check("garace:cell:x/tt_025C_1v80  left out: replay misses by 6 ps\n", &generated).unwrap().is_empty());
    }

    #[test]
    fn generated_row_without_reason_fails() {
        let generated = vec!["garace:cell:x/plain/tt_025C_1v80".to_string()];
        let problems = check("garace:cell:x/plain/tt_025C_1v80  left out: replay misses\n", &generated).unwrap();
        assert_eq!(problems.len(), 1, "{problems:?}");
    }

    #[test]
    fn missing_list_fails() {
        assert!(run(Path::new("/nonexistent/pending"), Path::new("/nonexistent")).is_err());
    }

    // RUN ON A BUILD FOLDER

    const ROW: &str = "garace:cell:cell_a/plain/tt_025C_1v80  left out: replay misses 6.00 ps against 5.0 ps";

    fn list(folder: &Path, text: &[u8]) -> PathBuf {
        let path = folder.join("pending");
        std::fs::write(&path, text).unwrap();
        path
    }

    fn merged(build: &Path, corner: &str, rows: &str) -> PathBuf {
        let folder = build.join("lib/sky130/plain").join(corner);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("merged.json"), "{}").unwrap();
        std::fs::write(folder.join("left_out.rows"), rows).unwrap();
        folder
    }

    #[test]
    fn merged_corners_pass_when_their_rows_are_listed() {
        let build = tempfile::tempdir().unwrap();
        let pending = list(build.path(), format!("{ROW}\n").as_bytes());
        merged(build.path(), "tt_025C_1v80", &format!("{ROW}\n"));
        merged(build.path(), "ss_100C_1v60", "");
        run(&pending, build.path()).unwrap();

        let other = list(build.path(), b"garace:study:race  not built yet\n");
        let error = run(&other, build.path()).unwrap_err();
        assert!(format!("{error:#}").contains("cell_a/plain/tt_025C_1v80 was left out"), "{error:#}");
    }

    #[test]
    fn missing_build_lib_fails() {
        let build = tempfile::tempdir().unwrap();
        let pending = list(build.path(), b"garace:study:race  not built yet\n");
        let error = run(&pending, build.path()).unwrap_err();
        assert!(format!("{error:#}").contains("garace merge"), "{error:#}");
    }

    #[test]
    fn build_lib_without_a_merged_corner_fails() {
        let build = tempfile::tempdir().unwrap();
        let pending = list(build.path(), b"garace:study:race  not built yet\n");
        std::fs::create_dir_all(build.path().join("lib")).unwrap();
        assert!(run(&pending, build.path()).is_err());
        std::fs::create_dir_all(build.path().join("lib/sky130/plain")).unwrap();
        assert!(run(&pending, build.path()).is_err());
    }

    // A corner folder without its rows file is a merge that stopped before its end, and the
    // corner's left-out cells are unknown.
    #[test]
    fn corner_without_left_out_rows_fails() {
        let build = tempfile::tempdir().unwrap();
        let pending = list(build.path(), format!("{ROW}\n").as_bytes());
        merged(build.path(), "tt_025C_1v80", &format!("{ROW}\n"));
        let stopped = merged(build.path(), "ss_100C_1v60", "");
        std::fs::remove_file(stopped.join("left_out.rows")).unwrap();
        let error = run(&pending, build.path()).unwrap_err();
        assert!(format!("{error:#}").contains("ss_100C_1v60"), "{error:#}");
    }

    #[test]
    fn garbled_build_lib_or_list_fails() {
        let build = tempfile::tempdir().unwrap();
        let pending = list(build.path(), format!("{ROW}\n").as_bytes());
        merged(build.path(), "tt_025C_1v80", &format!("{ROW}\n"));
        run(&pending, build.path()).unwrap();

        std::fs::write(build.path().join("lib/sky130/stray"), "").unwrap();
        assert!(run(&pending, build.path()).is_err());
        std::fs::remove_file(build.path().join("lib/sky130/stray")).unwrap();

        std::fs::write(build.path().join("lib/sky130/plain/tt_025C_1v80/left_out.rows"), b"\xff\xfe row\n").unwrap();
        assert!(run(&pending, build.path()).is_err());
        merged(build.path(), "tt_025C_1v80", &format!("{ROW}\n"));

        let garbled = list(build.path(), b"garace:study:race  \xff\xfe\n");
        assert!(run(&garbled, build.path()).is_err());
    }
}
