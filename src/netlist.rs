use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::kit::KitConfig;

#[derive(Clone, Debug, PartialEq)]
pub struct Subcircuit {
    pub name: String,
    pub ports: Vec<String>,
    pub text: String,
}

// Joins continuation lines and cuts one .subckt ... .ends block out of a kit netlist.
pub fn extract(kit_netlist: &str, cell: &str) -> Result<Subcircuit> {
    let mut joined: Vec<String> = Vec::new();
    for line in kit_netlist.lines() {
        if let Some(rest) = line.strip_prefix('+') {
            match joined.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest.trim());
                }
                None => bail!("netlist starts with a continuation line"),
            }
        } else {
            joined.push(line.to_string());
        }
    }

    let mut inside = false;
    let mut block = Vec::new();
    let mut ports = Vec::new();
    for line in joined {
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words.first().map(|w| w.to_ascii_lowercase());
        if !inside {
            if head.as_deref() == Some(".subckt") && words.get(1) == Some(&cell) {
                inside = true;
                ports = words[2..]
                    .iter()
                    .take_while(|w| !w.contains('='))
                    .map(|w| w.to_string())
                    .collect();
                block.push(line.clone());
            }
            continue;
        }
        if head.as_deref() == Some(".subckt") {
            bail!("{cell}: nested .subckt in the kit netlist");
        }
        block.push(line.clone());
        if head.as_deref() == Some(".ends") {
            if ports.is_empty() {
                bail!("{cell}: subcircuit has no ports");
            }
            return Ok(Subcircuit { name: cell.to_string(), ports, text: block.join("\n") + "\n" });
        }
    }
    if inside {
        bail!("{cell}: no .ends in the kit netlist");
    }
    bail!("{cell}: no such subcircuit in the kit netlist")
}

pub fn write_plain(kit_netlist: &Path, cell: &str, build: &Path, kit: &str) -> Result<(PathBuf, Subcircuit)> {
    write_copy(kit_netlist, cell, build, kit, "plain")
}

// The cell cut from a netlist file into build/netlist/<kit>/<kind>/.
pub fn write_copy(source: &Path, cell: &str, build: &Path, kit: &str, kind: &str) -> Result<(PathBuf, Subcircuit)> {
    let text = std::fs::read_to_string(source)
        .with_context(|| format!("reading netlist {}", source.display()))?;
    let subckt = extract(&text, cell)?;
    let dir = build.join("netlist").join(kit).join(kind);
    std::fs::create_dir_all(&dir)?;
    let path = dir.join(format!("{cell}.spice"));
    write_whole(&path, &subckt.text)?;
    Ok((path, subckt))
}

pub fn read(path: &Path, cell: &str) -> Result<Subcircuit> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading netlist {}", path.display()))?;
    extract(&text, cell)
}

// EXTRACTED NETLIST

pub struct Extraction<'a> {
    pub script: &'a Path,
    pub mag_dir: &'a Path,
    pub magicrc: &'a Path,
    pub kit_netlist: &'a Path,
}

// Runs Magic on the kit's layout and writes the cell with the kit subcircuit's port order into
// build/netlist/<kit>/extracted/. The kit's own SPICE is the schematic it must match.
pub fn write_extracted(extraction: &Extraction, cell: &str, build: &Path, kit: &str) -> Result<(PathBuf, Subcircuit)> {
    let dir = build.join("netlist").join(kit).join("extracted");
    // Release parts run side by side in one build folder, so each run has its own scratch.
    let scratch = dir.join("magic").join(format!("{cell}.{}", std::process::id()));
    if scratch.exists() {
        std::fs::remove_dir_all(&scratch)?;
    }
    std::fs::create_dir_all(&scratch)?;
    let raw = scratch.join(format!("{cell}.spice"));
    let output = std::process::Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(extraction.magicrc)
        .arg(extraction.script.canonicalize().with_context(|| format!("no Magic script {}", extraction.script.display()))?)
        .env("GARACE_CELL", cell)
        .env("GARACE_MAG_DIR", extraction.mag_dir)
        .env("GARACE_OUT", std::path::absolute(&raw)?)
        .current_dir(&scratch)
        .stdin(std::process::Stdio::null())
        .output()
        .context("Magic is not runnable")?;
    std::fs::write(scratch.join("magic.out"), [&output.stdout[..], &output.stderr[..]].concat())?;
    if !output.status.success() {
        let said = String::from_utf8_lossy(&output.stderr);
        bail!("{cell}: Magic extraction failed: {}", said.lines().last().unwrap_or("no message"));
    }
    let text = std::fs::read_to_string(&raw).with_context(|| format!("{cell}: Magic wrote no netlist {}", raw.display()))?;
    let schematic = read(extraction.kit_netlist, cell)?;
    let subckt = matched(&schematic, &extract(&text, cell)?)?;
    let path = dir.join(format!("{cell}.spice"));
    write_whole(&path, &subckt.text)?;
    std::fs::remove_dir_all(&scratch)?;
    Ok((path, subckt))
}

// The cell extracted afresh from the kit's layout by extract/extract.tcl.
pub fn extract_layout(root: &Path, kit: &KitConfig, cell: &str, build: &Path) -> Result<(PathBuf, Subcircuit)> {
    let (mag_dir, magicrc) = kit.layout_paths()?;
    let extraction = Extraction {
        script: &root.join("extract").join("extract.tcl"),
        mag_dir: &mag_dir,
        magicrc: &magicrc,
        kit_netlist: &kit.netlist_path()?,
    };
    write_extracted(&extraction, cell, build, kit.kit.as_str())
}

// Written beside its place and renamed, so an ngspice of another run that loads the same
// netlist never reads it half written.
fn write_whole(path: &Path, text: &str) -> Result<()> {
    let part = path.with_extension(format!("spice.{}", std::process::id()));
    std::fs::write(&part, text)?;
    std::fs::rename(&part, path).with_context(|| format!("writing {}", path.display()))
}

// The extracted subcircuit with the schematic's port order, once its ports and transistors
// are the schematic's and it carries capacitance.
pub fn matched(schematic: &Subcircuit, extracted: &Subcircuit) -> Result<Subcircuit> {
    let cell = &schematic.name;
    let mut ours = extracted.ports.clone();
    let mut theirs = schematic.ports.clone();
    ours.sort();
    theirs.sort();
    if ours != theirs {
        bail!("{cell}: extracted ports {} differ from the kit's {}", extracted.ports.join(" "), schematic.ports.join(" "));
    }
    let wanted = transistors(&schematic.text)?;
    let found = transistors(&extracted.text)?;
    if wanted != found {
        let missing: Vec<String> = wanted.iter().filter(|t| !found.contains(t)).map(|t| t.to_string()).collect();
        let extra: Vec<String> = found.iter().filter(|t| !wanted.contains(t)).map(|t| t.to_string()).collect();
        bail!(
            "{cell}: extracted transistors differ from the kit's ({} against {}); missing: {}; extra: {}",
            found.len(),
            wanted.len(),
            if missing.is_empty() { "none".into() } else { missing.join(", ") },
            if extra.is_empty() { "none".into() } else { extra.join(", ") }
        );
    }
    if !extracted.text.lines().any(|l| l.starts_with(['C', 'c'])) {
        bail!("{cell}: the extracted netlist holds no capacitance");
    }
    let mut lines = extracted.text.lines();
    lines.next();
    let mut text = format!(".subckt {} {}\n", cell, schematic.ports.join(" "));
    for line in lines {
        text.push_str(line);
        text.push('\n');
    }
    Ok(Subcircuit { name: cell.clone(), ports: schematic.ports.clone(), text })
}

// TRANSISTORS

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Transistor {
    model: String,
    gate: String,
    bulk: String,
    channel: [String; 2],
    // width, length and multiplier in units of 0.1 nm or 1
    sizes: [i64; 3],
}

impl std::fmt::Display for Transistor {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            f,
            "{} g={} d/s={}/{} b={} w={} l={}",
            self.model,
            self.gate,
            self.channel[0],
            self.channel[1],
            self.bulk,
            self.sizes[0] as f64 / 1e4,
            self.sizes[1] as f64 / 1e4
        )?;
        if self.sizes[2] != 1 {
            write!(f, " m={}", self.sizes[2])?;
        }
        Ok(())
    }
}

// Sorted transistors of a subcircuit. Drain and source are one unordered pair, and sizes are
// in um whether the kit writes 420000u or Magic 0.42.
pub fn transistors(text: &str) -> Result<Vec<Transistor>> {
    let mut out = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        if !first.starts_with(['X', 'x', 'M', 'm']) {
            continue;
        }
        let params = words.iter().position(|w| w.contains('=')).unwrap_or(words.len());
        if params != 6 {
            bail!("{first}: not a four-terminal transistor: {line}");
        }
        let value = |key: &str| -> Result<Option<f64>> {
            words[params..]
                .iter()
                .find_map(|w| w.strip_prefix(key).and_then(|v| v.strip_prefix('=')))
                .map(|v| number(v).with_context(|| format!("{first}: garbled {key}")))
                .transpose()
        };
        let scaled = |key: &str| -> Result<i64> {
            let v = value(key)?.ok_or_else(|| anyhow!("{first}: no {key}"))?;
            // 420000u in the kit's SPICE and 0.42 from Magic are one size, 0.42 um.
            Ok((v * 1e4).round() as i64)
        };
        let mut channel = [words[1].to_string(), words[3].to_string()];
        channel.sort();
        out.push(Transistor {
            model: words[5].to_string(),
            gate: words[2].to_string(),
            bulk: words[4].to_string(),
            channel,
            sizes: [scaled("w")?, scaled("l")?, value("m")?.unwrap_or(1.0).round() as i64],
        });
    }
    out.sort();
    Ok(out)
}

// A SPICE number with its scale suffix.
pub fn number(text: &str) -> Result<f64> {
    let lower = text.to_ascii_lowercase();
    let end = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(end);
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('t') => 1e12,
        s if s.starts_with('g') => 1e9,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('f') => 1e-15,
        _ => bail!("{text} is not a number"),
    };
    let value: f64 = digits.parse().map_err(|_| anyhow!("{text} is not a number"))?;
    Ok(value * scale)
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* two cells\n.subckt first A B\n+ C VDD\nX0 A B C VDD nfet w=1 l=1\n.ends\n.subckt second Y VSS\nR1 Y VSS 1k\n.ends\n";

    #[test]
    fn continuation_lines_join_ports() {
        let s = extract(NETLIST, "first").unwrap();
        assert_eq!(s.ports, ["A", "B", "C", "VDD"]);
        assert!(s.text.ends_with(".ends\n"));
    }

    #[test]
    fn second_cell_is_cut_alone() {
        let s = extract(NETLIST, "second").unwrap();
        assert_eq!(s.ports, ["Y", "VSS"]);
        assert!(!s.text.contains("X0"));
    }

    #[test]
    fn missing_cell_and_missing_ends_fail() {
        assert!(extract(NETLIST, "third").is_err());
        assert!(extract(".subckt open A\nR1 A 0 1\n", "open").is_err());
    }

    #[test]
    fn missing_netlist_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        assert!(write_plain(&dir.path().join("nokit.spice"), "first", dir.path(), "nokit").is_err());
    }

    // EXTRACTION

    fn case(name: &str) -> Subcircuit {
        read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/netlist").join(name), "case_inv_1").unwrap()
    }

    #[test]
    fn extracted_ports_take_the_kit_order() {
        let schematic = case("schematic.spice");
        let extracted = case("extracted.spice");
        assert_eq!(extracted.ports, ["Y", "A", "VPWR", "VPB", "VNB", "VGND"]);
        let out = matched(&schematic, &extracted).unwrap();
        assert_eq!(out.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert!(out.text.starts_with(".subckt case_inv_1 A VGND VNB VPB VPWR Y\n"));
        assert_eq!(out.text.lines().filter(|l| l.starts_with('C')).count(), 2);
        assert_eq!(extract(&out.text, "case_inv_1").unwrap().ports, out.ports);
    }

    #[test]
    fn kit_and_magic_sizes_are_one_size() {
        let kit = transistors(&case("schematic.spice").text).unwrap();
        let magic = transistors(&case("extracted.spice").text).unwrap();
        assert_eq!(kit, magic);
        assert_eq!(kit[0].sizes, [4200, 1500, 1]);
        assert!((number("420000u").unwrap() - 0.42).abs() < 1e-12);
        assert!((number("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert!((number("0.21045f").unwrap() - 0.21045e-15).abs() < 1e-24);
        assert!((number("2meg").unwrap() - 2e6).abs() < 1e-6);
        assert!(number("w").is_err());
        assert!(number("0.4x").is_err());
    }

    #[test]
    fn dropped_longer_or_garbled_devices_fail() {
        let schematic = case("schematic.spice");
        let dropped = matched(&schematic, &case("extracted_dropped.spice")).unwrap_err().to_string();
        assert!(dropped.contains("(2 against 3)") && dropped.contains("w=0.42"), "{dropped}");
        let longer = matched(&schematic, &case("extracted_longer.spice")).unwrap_err().to_string();
        assert!(longer.contains("l=0.3"), "{longer}");
        assert!(matched(&schematic, &case("extracted_garbled.spice")).is_err());
        assert!(matched(&schematic, &case("extracted_port_missing.spice")).unwrap_err().to_string().contains("ports"));
        assert!(matched(&schematic, &case("extracted_no_capacitance.spice")).unwrap_err().to_string().contains("no capacitance"));
    }

    #[test]
    fn magic_extracts_the_kit_cell() {
        let root = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the extraction tests"));
        let mag_dir = root.join("sky130A/libs.ref/sky130_fd_sc_hd/mag");
        let kit_netlist = root.join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("extract/extract.tcl");
        let magicrc = root.join("sky130A/libs.tech/magic/sky130A.magicrc");
        let build = tempfile::tempdir().unwrap();
        let extraction = Extraction { script: &script, mag_dir: &mag_dir, magicrc: &magicrc, kit_netlist: &kit_netlist };
        let (path, subckt) = write_extracted(&extraction, "sky130_fd_sc_hd__dfrtp_1", build.path(), "sky130").unwrap();
        assert_eq!(path, build.path().join("netlist/sky130/extracted/sky130_fd_sc_hd__dfrtp_1.spice"));
        assert_eq!(subckt.ports, ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]);
        let kit = read(&kit_netlist, "sky130_fd_sc_hd__dfrtp_1").unwrap();
        assert_eq!(transistors(&subckt.text).unwrap().len(), 28);
        assert_eq!(transistors(&subckt.text).unwrap(), transistors(&kit.text).unwrap());
        assert_eq!(read(&path, "sky130_fd_sc_hd__dfrtp_1").unwrap(), subckt);

        // no layout in the folder
        let empty = tempfile::tempdir().unwrap();
        let missing = Extraction { mag_dir: empty.path(), ..extraction };
        let err = write_extracted(&missing, "sky130_fd_sc_hd__dfrtp_1", build.path(), "sky130").unwrap_err();
        assert!(err.to_string().contains("Magic extraction failed"), "{err}");

        // a cell the kit does not have
        let err = write_extracted(&extraction, "sky130_fd_sc_hd__nocell_1", build.path(), "sky130").unwrap_err();
        assert!(err.to_string().contains("Magic extraction failed"), "{err}");
    }

    #[test]
    fn kit_cells_have_their_ports() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the kit netlist tests");
        let sky = read(
            &Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            "sky130_fd_sc_hd__dfrtp_1",
        )
        .unwrap();
        assert_eq!(sky.ports, ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]);
        let ihp = read(
            &Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
            "sg13g2_dfrbp_2",
        )
        .unwrap();
        assert_eq!(ihp.ports, ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]);
    }
}
