//! Transistor netlists in: a SPICE `.subckt` of the template's two devices.
//!
//! `read(path, &tech)` parses and validates; every error names the file, the
//! line and what is wrong, on one line.

use bract_tech::Tech;
use std::path::{Path, PathBuf};

/// Which row a device sits in.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    P,
    N,
}

/// One `XM...` line. Widths are nm; `nf` and `m` are kept as written.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub model: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    /// Total width of the device (all nf fingers, one multiplier), nm.
    pub w_nm: i64,
    pub l_nm: i64,
    pub nf: u32,
    pub m: u32,
    /// 1-based line of the device in the file.
    pub line: usize,
}

/// A validated subckt. `ports` is the port list as written: signal pins,
/// then VPWR, VGND, VPB, VNB.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub path: PathBuf,
}

impl Subckt {
    /// The signal pins: every port but the four supplies.
    pub fn signal_pins(&self) -> &[String] {
        &self.ports[..self.ports.len().saturating_sub(4)]
    }
}

/// Parse or validation fault. Display is the one-line message the CLI prints:
/// `FILE:LINE: what is wrong`.
#[derive(Debug, thiserror::Error)]
#[error("{path}:{line}: {what}")]
pub struct SpiceError {
    pub path: PathBuf,
    pub line: usize,
    pub what: String,
}

/// Read, parse and validate one netlist against the template.
pub fn read(path: &Path, tech: &Tech) -> Result<Subckt, SpiceError> {
    let _ = (path, tech);
    todo!("parser: see the task brief")
}
