//! The placer, behind one call. Until crate `bract-place` is in the
//! workspace this refuses: the CLI never draws a plan that no solver made.

use bract_plan::Plan;
use bract_spice::Subckt;
use bract_tech::Tech;

/// A solved plan and the solver's effort.
pub struct Placed {
    pub plan: Plan,
    pub solver_ms: u64,
    pub conflicts: u64,
}

pub fn place(ckt: &Subckt, _t: &Tech) -> Result<Placed, String> {
    Err(format!("{}: {}: bract-place (the placer) is not in the workspace yet", ckt.path.display(), ckt.name))
}
