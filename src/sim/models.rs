//! Placeholder until the cut-down model include lands: the full library.

use crate::spec::Spec;
use std::path::{Path, PathBuf};

/// A model include written for one run.
#[derive(Debug, Clone, PartialEq, serde::Serialize)]
pub struct ModelFile {
    /// The file.
    pub path: PathBuf,
    /// The section.
    pub section: String,
    /// The device subcircuits it holds.
    pub devices: Vec<String>,
}

/// The full library (placeholder).
pub fn cut(spec: &Spec, _netlists: &[PathBuf], _dir: &Path) -> Result<ModelFile, String> {
    Ok(ModelFile { path: spec.kit_file(&spec.kit.models).map_err(|e| e.to_string())?, section: spec.corner.model_section.clone(), devices: vec![] })
}
