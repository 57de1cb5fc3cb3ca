use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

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
    let text = std::fs::read_to_string(kit_netlist)
        .with_context(|| format!("reading kit netlist {}", kit_netlist.display()))?;
    let subckt = extract(&text, cell)?;
    let dir = build.join("netlist").join(kit).join("plain");
    std::fs::create_dir_all(&dir)?;
    let path = dir.join(format!("{cell}.spice"));
    std::fs::write(&path, &subckt.text)?;
    Ok((path, subckt))
}

pub fn read(path: &Path, cell: &str) -> Result<Subcircuit> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading netlist {}", path.display()))?;
    extract(&text, cell)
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
