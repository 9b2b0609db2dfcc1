//! Bract in-cell placement: from a transistor netlist to the rows of a
//! cell, one [`bract_plan::Plan`] (rows only) per candidate order and width.
//! The router (`bract-route`) routes them and chooses among them.
//!
//! The steps, one module each:
//! - [`netlist`]: nets with roles, devices, the P and N diffusion graphs;
//! - [`fold`]: wide devices split into equal fingers the row can hold;
//! - [`euler`]: row orders from Euler trails (fewest diffusion breaks);
//! - [`order`]: P and N orders with one gate order (candidates);
//! - [`group`]: a large cell's orders, group by group;
//! - [`diffusion`]: chains, nodes and contacts of a candidate;
//! - [`rules`]: the placer's distances and capacitances, from `bract_plan::Geom`;
//! - [`place`]: x positions of a candidate at a width, its row lower bound
//!   and its output diffusion capacitance.

pub mod diffusion;
pub mod error;
pub mod euler;
pub mod fold;
pub mod group;
pub mod netlist;
pub mod order;
pub mod place;
pub mod rules;

pub use error::PlaceError;

use bract_spice::Subckt;

/// A cell before placement: its netlist, folded fingers and candidate orders.
#[derive(Debug, Clone)]
pub struct Prepared {
    pub netlist: netlist::Netlist,
    pub fingers: Vec<netlist::Finger>,
    pub candidates: Vec<order::Candidate>,
}

/// Netlist, fingers and candidate orders of one cell.
pub fn prepare(ckt: &Subckt, r: &rules::Rules) -> Result<Prepared, PlaceError> {
    let netlist = netlist::Netlist::from_subckt(ckt)?;
    let lim = fold::FoldLimits { max_w_p: r.w_max[0], max_w_n: r.w_max[1], w_min: r.w_min, grid: r.grid };
    let fingers = fold::fold(&netlist, &lim)?;
    let candidates = order::candidates(&netlist, &fingers)?;
    Ok(Prepared { netlist, fingers, candidates })
}
