//! Candidate diffusion orders for both rows with one gate order
//! (Uehara and van Cleemput): the P row order and the N row order must name
//! the same gate net in every column, so one poly stripe serves both.
//!
//! A gate with more fingers in one row than in the other gets empty slots
//! in the other row. Each row's orders come from [`crate::euler::row_orders`];
//! the break allowance starts at the trail-cover minimum and grows until a
//! P order and an N order agree on the gate sequence, then one more step is
//! taken so that orders which trade a break for a smaller output node are
//! also offered to the solver. Mirror images are listed once.

use crate::error::PlaceError;
use crate::euler::{breaks, row_orders, Slot};
use crate::netlist::{DiffGraph, Finger, NetId, Netlist};
use bract_spice::Kind;
use std::collections::BTreeMap;

/// A placement order: `p[i]` and `n[i]` sit under the same gate column.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Candidate {
    pub p: Vec<Slot>,
    pub n: Vec<Slot>,
}

impl Candidate {
    pub fn columns(&self) -> usize {
        self.p.len()
    }
    pub fn gate(&self, col: usize) -> NetId {
        self.p[col].gate()
    }
    pub fn row(&self, kind: Kind) -> &[Slot] {
        match kind { Kind::P => &self.p, Kind::N => &self.n }
    }
    pub fn mirrored(&self) -> Candidate {
        Candidate {
            p: self.p.iter().rev().map(Slot::mirrored).collect(),
            n: self.n.iter().rev().map(Slot::mirrored).collect(),
        }
    }
    /// The gate net of every column, left to right.
    pub fn gates(&self) -> Vec<NetId> {
        self.p.iter().map(Slot::gate).collect()
    }
}

/// Most row orders enumerated for one row before giving up.
pub const ROW_ORDER_CAP: usize = 200_000;
/// Most candidates offered in all.
pub const CANDIDATE_CAP: usize = 200_000;

/// Empty slots each row needs: per gate, the other row's surplus fingers.
fn empties(fingers: &[Finger]) -> (Vec<NetId>, Vec<NetId>) {
    let mut count: BTreeMap<NetId, (usize, usize)> = BTreeMap::new();
    for f in fingers {
        let e = count.entry(f.gate).or_default();
        match f.kind { Kind::P => e.0 += 1, Kind::N => e.1 += 1 }
    }
    let (mut ep, mut en) = (Vec::new(), Vec::new());
    for (&g, &(p, n)) in &count {
        ep.extend(std::iter::repeat(g).take(n.saturating_sub(p)));
        en.extend(std::iter::repeat(g).take(p.saturating_sub(n)));
    }
    (ep, en)
}

/// Every candidate order of the cell: of the whole cell as described in
/// the module notes, or of a large one by groups ([`crate::group`]); a
/// cell of several groups whose whole orders pass a count cap is ordered
/// by groups too (a transmission-gate latch of 12 fingers has more than
/// 200000 candidates whole).
pub fn candidates(nl: &Netlist, fingers: &[Finger]) -> Result<Vec<Candidate>, PlaceError> {
    if !crate::group::whole(nl, fingers) {
        return crate::group::grouped_candidates(nl, fingers);
    }
    match whole_candidates(nl, fingers) {
        Err(PlaceError::Capped { .. }) if crate::group::groups(nl, fingers).len() > 1 => crate::group::grouped_candidates(nl, fingers),
        r => r,
    }
}

/// Every candidate order of `fingers` as one group (module notes).
pub fn whole_candidates(nl: &Netlist, fingers: &[Finger]) -> Result<Vec<Candidate>, PlaceError> {
    let no = |what: String| PlaceError::NoOrder { cell: nl.cell.clone(), what };
    let capped = |what: String| PlaceError::Capped { cell: nl.cell.clone(), what };
    let gp = DiffGraph::new(Kind::P, fingers);
    let gn = DiffGraph::new(Kind::N, fingers);
    if gp.edges.is_empty() || gn.edges.is_empty() {
        return Err(no("the template needs at least one P and one N transistor".into()));
    }
    let (ep, en) = empties(fingers);
    // Breaks at least: trail minimum - 1 (empty slots do not break).
    let base_p = gp.min_trails() - 1;
    let base_n = gn.min_trails() - 1;
    let total = fingers.len() + ep.len() + en.len();
    let mut found_at: Option<usize> = None;
    let mut slack = 0;
    loop {
        let op = row_orders(fingers, &gp.edges, &ep, base_p + slack, ROW_ORDER_CAP)
            .ok_or_else(|| capped(format!("more than {ROW_ORDER_CAP} P row orders")))?;
        let on = row_orders(fingers, &gn.edges, &en, base_n + slack, ROW_ORDER_CAP)
            .ok_or_else(|| capped(format!("more than {ROW_ORDER_CAP} N row orders")))?;
        let mut by_gates: BTreeMap<Vec<NetId>, Vec<&Vec<Slot>>> = BTreeMap::new();
        for o in &on {
            by_gates.entry(o.iter().map(Slot::gate).collect()).or_default().push(o);
        }
        let mut out: Vec<Candidate> = Vec::new();
        for p in &op {
            let key: Vec<NetId> = p.iter().map(Slot::gate).collect();
            if let Some(ns) = by_gates.get(&key) {
                for n in ns {
                    let c = Candidate { p: p.clone(), n: (*n).clone() };
                    let m = c.mirrored();
                    // Keep one of each mirror pair (fingers of one class are
                    // interchangeable, so compare by nets, not finger ids).
                    if sig(&c, fingers) <= sig(&m, fingers) {
                        out.push(c);
                    }
                    if out.len() > CANDIDATE_CAP {
                        return Err(capped(format!("more than {CANDIDATE_CAP} candidates")));
                    }
                }
            }
        }
        if !out.is_empty() {
            match found_at {
                Some(_) => return Ok(dedup(out, fingers)),
                None => found_at = Some(slack),
            }
        }
        slack += 1;
        // Past `total` breaks every order is allowed; none will ever match.
        if slack > total + 1 {
            return Err(no(format!("P and N rows share no gate order (P gates {:?}, N gates {:?})",
                gp.edges.iter().map(|&e| nl.nets[fingers[e].gate].name.clone()).collect::<Vec<_>>(),
                gn.edges.iter().map(|&e| nl.nets[fingers[e].gate].name.clone()).collect::<Vec<_>>())));
        }
    }
}

/// A finger-id-free signature: per slot (gate, left, right, width) or empty.
fn sig(c: &Candidate, fingers: &[Finger]) -> Vec<(u8, NetId, NetId, NetId, i64)> {
    let s = |x: &Slot| match *x {
        Slot::Fet { finger, gate, left, right, .. } => (0u8, gate, left, right, fingers[finger].w_nm),
        Slot::Empty { gate } => (1u8, gate, 0, 0, 0),
    };
    c.p.iter().map(s).chain(c.n.iter().map(s)).collect()
}

fn dedup(mut v: Vec<Candidate>, fingers: &[Finger]) -> Vec<Candidate> {
    v.sort_by_key(|c| sig(c, fingers));
    v.dedup_by_key(|c| sig(c, fingers));
    v
}

/// Total breaks of a candidate (both rows).
pub fn total_breaks(c: &Candidate) -> usize {
    breaks(&c.p) + breaks(&c.n)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fold::{fold, FoldLimits};
    use crate::netlist::testnets::*;

    const LIM: FoldLimits = FoldLimits { max_w_p: 1120, max_w_n: 740, w_min: 420, grid: 5 };

    fn cands(c: &bract_spice::Subckt) -> (Netlist, Vec<Finger>, Vec<Candidate>) {
        let nl = Netlist::from_subckt(c).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        let v = candidates(&nl, &f).unwrap();
        (nl, f, v)
    }

    #[test]
    fn one_gate_order_per_candidate() {
        for c in [inv(), nand2(), aoi21()] {
            let (_, _, v) = cands(&c);
            assert!(!v.is_empty());
            for k in &v {
                let pg: Vec<NetId> = k.p.iter().map(Slot::gate).collect();
                let ng: Vec<NetId> = k.n.iter().map(Slot::gate).collect();
                assert_eq!(pg, ng, "{k:?}");
            }
        }
    }

    #[test]
    fn nand2_offers_the_break_free_orders() {
        let (nl, _, v) = cands(&nand2());
        let y = nl.net("Y").unwrap();
        // The classic NAND2: no break in either row, Y shared between the P
        // fingers, and only one of each mirror pair.
        let best: Vec<&Candidate> = v.iter().filter(|k| total_breaks(k) == 0).collect();
        assert!(!best.is_empty());
        assert!(best.iter().any(|k| matches!(k.p[0], Slot::Fet { right, .. } if right == y)));
        for k in &v {
            assert!(!v.contains(&k.mirrored()) || k.mirrored() == *k, "mirror pair listed twice: {k:?}");
        }
        // One slack step beyond the first agreement: orders with a break too.
        assert!(v.iter().any(|k| total_breaks(k) > 0));
    }

    #[test]
    fn aoi21_needs_no_break() {
        // P: A1 || A2 then B1 in series; N: A1-A2 stack || B1. A break-free
        // common gate order exists (A2 A1 B1 / B1 A1 A2 families).
        let (_, _, v) = cands(&aoi21());
        assert!(v.iter().any(|k| total_breaks(k) == 0));
    }

    #[test]
    fn a_row_without_transistors_is_a_typed_error() {
        let c = ckt("NONLY", &["A", "Y", "VPWR", "VGND", "VPB", "VNB"], &[("XMN", Kind::N, "Y", "A", "VGND", 740)]);
        let nl = Netlist::from_subckt(&c).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        let e = candidates(&nl, &f).unwrap_err();
        assert!(matches!(e, PlaceError::NoOrder { .. }), "{e}");
    }

    /// A transmission-gate latch: 12 fingers (whole by count) in three
    /// groups, whose whole orders pass the candidate cap.
    fn latch() -> bract_spice::Subckt {
        let (p, n) = (Kind::P, Kind::N);
        ckt("DLAT", &["D", "CK", "Q", "VPWR", "VGND", "VPB", "VNB"], &[
            ("XP0", p, "ckb", "CK", "VPWR", 640), ("XN0", n, "ckb", "CK", "VGND", 420),
            ("XP1", p, "D", "ckb", "n1", 640), ("XN1", n, "D", "CK", "n1", 420),
            ("XP2", p, "n2", "n1", "VPWR", 640), ("XN2", n, "n2", "n1", "VGND", 420),
            ("XP3", p, "n3", "n2", "VPWR", 420), ("XN3", n, "n3", "n2", "VGND", 420),
            ("XP4", p, "n3", "CK", "n1", 420), ("XN4", n, "n3", "ckb", "n1", 420),
            ("XP5", p, "Q", "n2", "VPWR", 1120), ("XN5", n, "Q", "n2", "VGND", 740),
        ])
    }

    #[test]
    fn a_capped_whole_enumeration_of_several_groups_orders_by_groups() {
        let nl = Netlist::from_subckt(&latch()).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        assert!(crate::group::whole(&nl, &f), "12 fingers: whole by count");
        assert!(matches!(whole_candidates(&nl, &f), Err(PlaceError::Capped { .. })));
        let v = candidates(&nl, &f).unwrap();
        assert!(!v.is_empty());
        for k in &v {
            assert_eq!(k.p.iter().map(Slot::gate).collect::<Vec<_>>(), k.n.iter().map(Slot::gate).collect::<Vec<_>>());
        }
        // Under the cap, the same cell less its output stage stays whole.
        let mut small = latch();
        small.devices.truncate(10);
        small.ports = ["D", "CK", "n2", "VPWR", "VGND", "VPB", "VNB"].iter().map(|s| s.to_string()).collect();
        let nl = Netlist::from_subckt(&small).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        assert_eq!(candidates(&nl, &f).unwrap(), whole_candidates(&nl, &f).unwrap());
    }

    #[test]
    fn unequal_fingers_get_empty_slots() {
        // P folds in two, N stays one: one empty N slot under gate A.
        let mut c = inv();
        c.devices[0].w_nm = 2240;
        let (_, _, v) = cands(&c);
        assert!(!v.is_empty());
        for k in &v {
            assert_eq!(k.columns(), 2);
            assert_eq!(k.n.iter().filter(|s| !s.is_fet()).count(), 1);
            assert_eq!(k.p.iter().filter(|s| s.is_fet()).count(), 2);
        }
    }
}
