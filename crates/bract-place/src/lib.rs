//! Bract in-cell placement: from a transistor netlist to a solved
//! [`bract_plan::Plan`] (gate columns, diffusion regions and contacts, li1
//! tracks and channels).
//!
//! The steps, one module each:
//! - [`netlist`]: nets with roles, devices, the P and N diffusion graphs;
//! - [`fold`]: wide devices split into equal fingers the row can hold;
//! - [`euler`]: row orders from Euler trails (fewest diffusion breaks);
//! - [`order`]: P and N orders with one gate order (candidates);
//! - [`diffusion`]: chains, nodes and contacts of a candidate;
//! - [`rules`]: the distances of the model, from `bract_plan::Geom`;
//! - [`solve`]: candidate choice, x positions and tracks posed to z3,
//!   least output capacitance first, then width (see its notes);
//! - [`to_plan`]: the solution as a Plan, checked by
//!   [`bract_plan::Plan::spacing_faults`] before it is returned.

pub mod diffusion;
pub mod error;
pub mod euler;
pub mod fold;
pub mod netlist;
pub mod order;
pub mod rules;
pub mod solve;
pub mod to_plan;

pub use error::PlaceError;
pub use solve::{Cost, SolveConfig, SolveStats};

use bract_plan::{Geom, Plan};
use bract_spice::Subckt;
use bract_tech::Tech;

/// A placement with what it cost and what the solver did.
#[derive(Debug, Clone)]
pub struct Placed {
    pub plan: Plan,
    pub cost: Cost,
    pub stats: SolveStats,
}

/// Place and route one cell in the row template.
pub fn place(ckt: &Subckt, tech: &Tech) -> Result<Plan, PlaceError> {
    Ok(place_with_stats(ckt, tech, &SolveConfig::default())?.plan)
}

/// [`place`] with solver settings, returning the cost and solver statistics.
pub fn place_with_stats(ckt: &Subckt, tech: &Tech, cfg: &SolveConfig) -> Result<Placed, PlaceError> {
    let g = Geom::new(tech);
    let r = rules::Rules::new(&g, tech);
    place_with_rules(ckt, &g, &r, cfg)
}

/// One cell through the steps before the plan.
#[derive(Debug, Clone)]
pub struct Solved {
    pub netlist: netlist::Netlist,
    pub fingers: Vec<netlist::Finger>,
    pub solution: solve::Solution,
    pub stats: SolveStats,
}

/// Netlist, fingers, candidate orders and the z3 solution of one cell.
pub fn solve_cell(ckt: &Subckt, r: &rules::Rules, cfg: &SolveConfig) -> Result<Solved, PlaceError> {
    let netlist = netlist::Netlist::from_subckt(ckt)?;
    let lim = fold::FoldLimits { max_w_p: r.w_max[0], max_w_n: r.w_max[1], w_min: r.w_min, grid: r.grid };
    let fingers = fold::fold(&netlist, &lim)?;
    let cands = order::candidates(&netlist, &fingers)?;
    let (solution, stats) = solve::solve(&netlist, &fingers, &cands, r, cfg)?;
    Ok(Solved { netlist, fingers, solution, stats })
}

/// [`place_with_stats`] against given rules (tests use a changed template).
pub fn place_with_rules(ckt: &Subckt, g: &Geom, r: &rules::Rules, cfg: &SolveConfig) -> Result<Placed, PlaceError> {
    if !cfg.routing {
        return Err(PlaceError::Infeasible { cell: ckt.name.clone(), what: "a plan needs the routing; use solve_cell for rows only".into() });
    }
    let Solved { netlist: nl, fingers, solution: sol, stats } = solve_cell(ckt, r, cfg)?;
    let plan = to_plan::to_plan(&nl, &ckt.ports, &fingers, &sol, r)?;
    let bad = |what: String| PlaceError::Infeasible { cell: nl.cell.clone(), what };
    plan.check(g).map_err(|e| bad(format!("solved plan fails the template check: {e}")))?;
    let faults = plan.spacing_faults(g);
    if !faults.is_empty() {
        return Err(bad(format!("solved plan has {} spacing faults, first: {}", faults.len(), faults[0])));
    }
    Ok(Placed { plan, cost: sol.cost, stats })
}
