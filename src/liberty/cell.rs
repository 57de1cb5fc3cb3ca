use std::path::Path;

use anyhow::{anyhow, Result};

use super::write::{write_library, LibraryHeader};
use crate::arcs;
use crate::model::CellModel;
use crate::resolve::Job;

pub fn library_header(job: &Job, netlist_kind: &str) -> Result<LibraryHeader> {
    let vdd = job.corner.vdd;
    Ok(LibraryHeader {
        name: format!("garace_{}_{}", job.kit.kit, job.corner.name),
        kit: job.kit_header.clone(),
        corner: job.corner.name.clone(),
        process: 1.0,
        voltage: vdd,
        temperature: job.corner.temp,
        voltage_map: job.cell.supplies.keys().map(|n| (n.clone(), job.cell.supply_voltage(n, vdd).unwrap_or(0.0))).collect(),
        records: vec![
            ("push-out limit".into(), format!("{:.0}% above the delay at a wide margin", arcs::PUSH_OUT_LIMIT * 100.0)),
            ("glitch limit".into(), format!("{:.0}% of the swing", arcs::GLITCH_LIMIT * 100.0)),
            ("criterion".into(), "the more conservative of pass-fail (Q within 10% of its rail at the end of the window) and push-out (glitch for removal)".into()),
            ("bisection resolution".into(), format!("{} ps", arcs::RESOLUTION_PS)),
            (
                "clock history".into(),
                "recovery and removal are the larger over two states of the clock while the pin is asserted, at rest since the operating point and one full pulse at the table's sharpest clock slew held high for 1 ns and ending before the first measured edge; each cell group says which state set its largest entry".into(),
            ),
            ("pulse floor".into(), "a searched pulse is never narrower than the full ramp of its edges (20% to 80% time / 0.6); where the cell works at the floor the floor is written and the cell group says so".into()),
            (
                "constraint load".into(),
                "every output carries the first load of the cell's clock-to-output table while constraints and pulse widths are searched, and each cell group gives that load".into(),
            ),
            (
                "transient step".into(),
                format!("{} ps print step, {} ps largest internal step", job.kit.step_ps, job.kit.largest_step_ps),
            ),
            ("netlist".into(), netlist_kind.into()),
        ],
    })
}

// PER-CELL FILE

pub fn write_cell(job: &Job, netlist_kind: &str, model: &CellModel, path: &Path) -> Result<()> {
    let text = write_library(&library_header(job, netlist_kind)?, std::slice::from_ref(model))?;
    std::fs::create_dir_all(path.parent().ok_or_else(|| anyhow!("no folder"))?)?;
    std::fs::write(path, text)?;
    Ok(())
}
