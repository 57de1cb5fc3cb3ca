use std::path::Path;

use anyhow::{anyhow, Result};

use super::write::{write_library, LibraryHeader};
use crate::model::CellModel;

// PER-CELL FILE

pub fn write_cell(header: &LibraryHeader, model: &CellModel, path: &Path) -> Result<()> {
    let text = write_library(header, std::slice::from_ref(model))?;
    std::fs::create_dir_all(path.parent().ok_or_else(|| anyhow!("no folder"))?)?;
    std::fs::write(path, text)?;
    Ok(())
}
