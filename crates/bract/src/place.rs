//! The placer (`bract-place`), behind one call with its statistics.

use bract_plan::Plan;
use bract_spice::Subckt;
use bract_tech::Tech;

/// A solved plan and the solver's effort.
pub struct Placed {
    pub plan: Plan,
    pub solver_ms: u64,
    pub conflicts: u64,
    pub candidates: usize,
}

pub fn place(ckt: &Subckt, t: &Tech) -> Result<Placed, String> {
    let p = bract_place::place_with_stats(ckt, t, &bract_place::SolveConfig::default())
        .map_err(|e| format!("{}: {e}", ckt.path.display()))?;
    Ok(Placed { plan: p.plan, solver_ms: p.stats.wall_ms, conflicts: p.stats.conflicts, candidates: p.stats.candidates })
}
