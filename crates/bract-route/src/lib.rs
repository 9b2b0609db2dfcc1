//! Bract in-cell router: the li1 and poly contacts of a placed cell on a
//! grid over and between the rows, posed to z3, and the staged search that
//! chooses order, width and routing.
//!
//! The pipeline reads netlist → fold → order → place (`bract-place`) →
//! route (this crate) → draw (`bract-layout`):
//! - [`grid`]: the routing grid of one placement, its elements and the
//!   pairs that conflict, all from the rule values in `tech/`;
//! - [`model`]: the z3 encoding, exact connectivity as commodity paths;
//! - [`clean`]: the routing as a finished plan (more cuts, gap fills, pins);
//! - [`search`]: row lower bound, feasibility at increasing width, the
//!   objective on the survivors.

pub mod clean;
pub mod grid;
pub mod model;
pub mod search;

pub use search::{search, Cost, Routed, SearchConfig, SearchStats};

#[derive(Debug, thiserror::Error)]
pub enum RouteError {
    #[error(transparent)]
    Place(#[from] bract_place::PlaceError),
    /// One placement that cannot be routed, and why (the model's own
    /// refusal, before the solver is asked).
    #[error("{cell}: a placement does not route: {what}")]
    Unroutable { cell: String, what: String },
    /// The solver could not decide one placement within its resource count.
    #[error("{cell}: solver gave up on a placement ({reason}) within its z3 resource count (route.rlimit)")]
    SolverUnknown { cell: String, reason: String },
    /// The search's answer: no width, placement or routing within the
    /// counts of `[route]` (`within`), and per width the count it used up
    /// (`why`); `undecided` placements were left undecided by the solver.
    #[error("{cell}: does not route within {within}: {why}")]
    NoRoute { cell: String, within: String, why: String, undecided: u64 },
    #[error("{cell}: routed plan fails its check: {what}")]
    Check { cell: String, what: String },
}

/// Set z3's random seeds (process-wide parameters) under a lock, only when
/// they change, so that solves in several threads do not race on them.
pub(crate) fn seed(v: u32) {
    static SEED: std::sync::Mutex<Option<u32>> = std::sync::Mutex::new(None);
    let mut cur = SEED.lock().unwrap_or_else(|e| e.into_inner());
    if *cur != Some(v) {
        z3::set_global_param("smt.random_seed", &v.to_string());
        z3::set_global_param("sat.random_seed", &v.to_string());
        *cur = Some(v);
    }
}
