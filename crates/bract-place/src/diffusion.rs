//! The diffusion of a candidate order: per row, chains of fingers that share
//! diffusion (one drawn region each) and the junctions between them. A
//! junction is one diffusion node: at the left or right end of a chain, or
//! between two fingers of a chain. Every chain end is contacted; a node
//! between two fingers is contacted unless it is an internal net that
//! appears nowhere else (the middle of a series stack).

use crate::euler::{fets, Slot};
use crate::netlist::{Finger, NetId, Netlist, Role};
use crate::order::Candidate;
use bract_spice::Kind;

/// Where a junction sits, by gate column.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum At {
    /// Left of the finger in this column (a chain's left end).
    Left(usize),
    /// Between the fingers of these two columns (shared diffusion).
    Between(usize, usize),
    /// Right of the finger in this column (a chain's right end).
    Right(usize),
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Junction {
    pub row: Kind,
    pub at: At,
    pub net: NetId,
    pub contacted: bool,
    /// Widths of the fingers on each side (one side for a chain end).
    pub w_left: Option<i64>,
    pub w_right: Option<i64>,
    /// Chain index within the row.
    pub chain: usize,
}

impl Junction {
    /// Height of the diffusion at this node: the wider neighbour.
    pub fn height(&self) -> i64 {
        self.w_left.unwrap_or(0).max(self.w_right.unwrap_or(0))
    }
}

/// One chain of a row: fingers that share diffusion, left to right.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Chain {
    pub row: Kind,
    /// Gate columns of its fingers.
    pub cols: Vec<usize>,
    /// Its junctions (indices into `Diffusion::junctions`), left to right.
    pub junctions: Vec<usize>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Diffusion {
    pub junctions: Vec<Junction>,
    pub p_chains: Vec<Chain>,
    pub n_chains: Vec<Chain>,
}

impl Diffusion {
    pub fn chains(&self, row: Kind) -> &[Chain] {
        match row { Kind::P => &self.p_chains, Kind::N => &self.n_chains }
    }

    /// Contacted junctions of net `n`.
    pub fn contacts_of(&self, n: NetId) -> Vec<usize> {
        (0..self.junctions.len()).filter(|&j| self.junctions[j].net == n && self.junctions[j].contacted).collect()
    }
}

/// Build the chains and junctions of candidate `c`.
pub fn diffusion(c: &Candidate, nl: &Netlist, fingers: &[Finger]) -> Diffusion {
    let mut junctions: Vec<Junction> = Vec::new();
    let mut chains: [Vec<Chain>; 2] = [Vec::new(), Vec::new()];
    for (ri, row) in [Kind::P, Kind::N].into_iter().enumerate() {
        let fs = fets(c.row(row));
        let mut k = 0;
        while k < fs.len() {
            // One chain: fs[k..=e].
            let mut e = k;
            while e + 1 < fs.len() && crate::euler::shares(&fs[e].1, &fs[e + 1].1) {
                e += 1;
            }
            let ci = chains[ri].len();
            let mut ch = Chain { row, cols: Vec::new(), junctions: Vec::new() };
            let w = |s: &Slot| match *s { Slot::Fet { finger, .. } => fingers[finger].w_nm, Slot::Empty { .. } => 0 };
            let l = match fs[k].1 { Slot::Fet { left, .. } => left, Slot::Empty { .. } => unreachable!("fets() keeps fingers only") };
            ch.junctions.push(junctions.len());
            junctions.push(Junction { row, at: At::Left(fs[k].0), net: l, contacted: true, w_left: None, w_right: Some(w(&fs[k].1)), chain: ci });
            for m in k..=e {
                ch.cols.push(fs[m].0);
                let right = match fs[m].1 { Slot::Fet { right, .. } => right, Slot::Empty { .. } => unreachable!() };
                ch.junctions.push(junctions.len());
                if m < e {
                    junctions.push(Junction {
                        row, at: At::Between(fs[m].0, fs[m + 1].0), net: right, contacted: true,
                        w_left: Some(w(&fs[m].1)), w_right: Some(w(&fs[m + 1].1)), chain: ci,
                    });
                } else {
                    junctions.push(Junction { row, at: At::Right(fs[m].0), net: right, contacted: true, w_left: Some(w(&fs[m].1)), w_right: None, chain: ci });
                }
            }
            chains[ri].push(ch);
            k = e + 1;
        }
    }
    // A node between two fingers needs no contact when it is an internal
    // net that drives no gate and has no other junction.
    let gate_nets: Vec<NetId> = c.gates();
    for j in 0..junctions.len() {
        let n = junctions[j].net;
        if let At::Between(..) = junctions[j].at {
            let others = junctions.iter().filter(|x| x.net == n).count();
            if nl.role(n) == Role::Internal && others == 1 && !gate_nets.contains(&n) {
                junctions[j].contacted = false;
            }
        }
    }
    let [p_chains, n_chains] = chains;
    Diffusion { junctions, p_chains, n_chains }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fold::{fold, FoldLimits};
    use crate::netlist::testnets::*;
    use crate::order::candidates;

    const LIM: FoldLimits = FoldLimits { max_w_p: 1120, max_w_n: 740, w_min: 420, grid: 5 };

    #[test]
    fn series_node_is_uncontacted_and_shared_nodes_are() {
        let nl = Netlist::from_subckt(&nand2()).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        let n1 = nl.net("n1").unwrap();
        let y = nl.net("Y").unwrap();
        for c in candidates(&nl, &f).unwrap() {
            let d = diffusion(&c, &nl, &f);
            if crate::order::total_breaks(&c) == 0 {
                // One chain per row; the N stack's middle node has no contact.
                assert_eq!((d.p_chains.len(), d.n_chains.len()), (1, 1));
                let j = d.junctions.iter().find(|j| j.net == n1).unwrap();
                assert!(matches!(j.at, At::Between(0, 1)) && !j.contacted);
            }
            // Every chain end is contacted, Y always is.
            for ch in d.p_chains.iter().chain(&d.n_chains) {
                assert!(d.junctions[ch.junctions[0]].contacted);
                assert!(d.junctions[*ch.junctions.last().unwrap()].contacted);
            }
            assert!(d.junctions.iter().filter(|j| j.net == y).all(|j| j.contacted));
        }
    }

    #[test]
    fn internal_node_in_two_places_is_contacted() {
        // AOI21's P node n1 joins the A1 || A2 pair and B1: it appears in
        // two junctions (or more), so each is contacted and routed.
        let nl = Netlist::from_subckt(&aoi21()).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        let n1 = nl.net("n1").unwrap();
        for c in candidates(&nl, &f).unwrap() {
            let d = diffusion(&c, &nl, &f);
            let js: Vec<&Junction> = d.junctions.iter().filter(|j| j.net == n1).collect();
            if js.len() > 1 {
                assert!(js.iter().all(|j| j.contacted));
            }
            assert_eq!(d.contacts_of(n1).len(), js.iter().filter(|j| j.contacted).count());
        }
    }
}
