//! Diffusion orders of one row from Euler trails.
//!
//! A row order is a sequence of slots, one per gate column: a transistor
//! finger in one of its two orientations, or an empty slot (the other row
//! has more fingers of that gate; the poly stripe does not cross this row).
//! Consecutive fingers (empty slots between them do not count) share
//! diffusion when the net on the right of one is the net on the left of the
//! next; else the diffusion breaks. An order with the fewest breaks is a cover of the row's
//! diffusion graph by the fewest trails (Euler trails when one suffices).
//!
//! [`row_orders`] enumerates every distinct order whose break count is at
//! most the trail-cover minimum plus `slack`. Fingers that could stand in
//! for each other (same gate, nets and width) are not permuted among
//! themselves, so every order is listed once.

use crate::netlist::{Finger, NetId};

/// One column of one row.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Slot {
    /// Finger `finger` (width `w` nm) with net `left` on its left and
    /// `right` on its right.
    Fet { finger: usize, gate: NetId, left: NetId, right: NetId, w: i64 },
    /// No transistor in this row under this gate column.
    Empty { gate: NetId },
}

impl Slot {
    pub fn gate(&self) -> NetId {
        match *self { Slot::Fet { gate, .. } | Slot::Empty { gate } => gate }
    }
    pub fn is_fet(&self) -> bool {
        matches!(self, Slot::Fet { .. })
    }
    /// The same slot mirrored left-right.
    pub fn mirrored(&self) -> Slot {
        match *self {
            Slot::Fet { finger, gate, left, right, w } => Slot::Fet { finger, gate, left: right, right: left, w },
            e => e,
        }
    }
}

/// May fingers of unequal width share one diffusion region? Not yet: the
/// drawer draws one finger width per region (see `bract_plan`'s "What the
/// drawer makes of a plan"), so unequal neighbours break the diffusion.
pub const SHARE_UNEQUAL_WIDTHS: bool = false;

/// Do two fingers that follow each other in a row (empty slots between
/// them aside) share one diffusion region? When the net between them is
/// the same (and, see [`SHARE_UNEQUAL_WIDTHS`], so is their width).
pub fn shares(a: &Slot, b: &Slot) -> bool {
    match (a, b) {
        (Slot::Fet { right, w: wa, .. }, Slot::Fet { left, w: wb, .. }) => right == left && (SHARE_UNEQUAL_WIDTHS || wa == wb),
        _ => false,
    }
}

/// The fingers of a row order with their column, empty slots left out.
pub fn fets(order: &[Slot]) -> Vec<(usize, Slot)> {
    order.iter().enumerate().filter(|(_, s)| s.is_fet()).map(|(i, s)| (i, *s)).collect()
}

/// Diffusion breaks between fingers that follow each other in a row.
pub fn breaks(order: &[Slot]) -> usize {
    fets(order).windows(2).filter(|w| !shares(&w[0].1, &w[1].1)).count()
}

/// An item to place in a row: a finger or an empty slot.
#[derive(Debug, Clone, Copy)]
enum Item {
    Fet(usize),
    Empty(NetId),
}

/// Enumerate the row orders of `fingers` (indices into `all`) plus
/// `empties` (one gate net per empty slot) whose break count is at most
/// `max_breaks`. Stops with `None` once more than `cap` orders are found.
pub fn row_orders(all: &[Finger], fingers: &[usize], empties: &[NetId], max_breaks: usize, cap: usize) -> Option<Vec<Vec<Slot>>> {
    let mut items: Vec<Item> = fingers.iter().map(|&f| Item::Fet(f)).collect();
    items.extend(empties.iter().map(|&g| Item::Empty(g)));
    // Interchangeable items share a class; only the first unused of a class is tried.
    let classes = items
        .iter()
        .map(|it| match *it {
            Item::Fet(f) => {
                let (g, a, b, w, l) = all[f].class();
                (0, g, a, b, w, l)
            }
            Item::Empty(g) => (1, g, 0, 0, 0, 0),
        })
        .collect();
    let mut e = Enumeration { all, used: vec![false; items.len()], items, classes, max_breaks, cap, cur: Vec::new(), out: Vec::new() };
    if e.extend(None, 0) { Some(e.out) } else { None }
}

type Class = (u8, NetId, NetId, NetId, i64, i64);

/// The depth-first enumeration of [`row_orders`]: the items, which are in
/// use, the order built so far and the orders found.
struct Enumeration<'a> {
    all: &'a [Finger],
    items: Vec<Item>,
    classes: Vec<Class>,
    max_breaks: usize,
    cap: usize,
    used: Vec<bool>,
    cur: Vec<Slot>,
    out: Vec<Vec<Slot>>,
}

impl Enumeration<'_> {
    /// Extend `cur` (whose last finger is `last`, with `nbreaks` breaks) in
    /// every way; false once more than `cap` orders are found.
    fn extend(&mut self, last: Option<Slot>, nbreaks: usize) -> bool {
        if self.cur.len() == self.items.len() {
            self.out.push(self.cur.clone());
            return self.out.len() <= self.cap;
        }
        let mut tried: Vec<Class> = Vec::new();
        for i in 0..self.items.len() {
            if self.used[i] || tried.contains(&self.classes[i]) {
                continue;
            }
            tried.push(self.classes[i]);
            let slots: Vec<Slot> = match self.items[i] {
                Item::Fet(f) => {
                    let fg = &self.all[f];
                    vec![
                        Slot::Fet { finger: f, gate: fg.gate, left: fg.source, right: fg.drain, w: fg.w_nm },
                        Slot::Fet { finger: f, gate: fg.gate, left: fg.drain, right: fg.source, w: fg.w_nm },
                    ]
                }
                Item::Empty(g) => vec![Slot::Empty { gate: g }],
            };
            for s in slots {
                let b = match last { Some(p) if s.is_fet() && !shares(&p, &s) => 1, _ => 0 };
                if nbreaks + b > self.max_breaks {
                    continue;
                }
                self.used[i] = true;
                self.cur.push(s);
                let ok = self.extend(if s.is_fet() { Some(s) } else { last }, nbreaks + b);
                self.cur.pop();
                self.used[i] = false;
                if !ok {
                    return false;
                }
            }
        }
        true
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::DiffGraph;
    use bract_spice::Kind;

    fn fet(dev: usize, gate: NetId, s: NetId, d: NetId) -> Finger {
        Finger { dev, index: 0, kind: Kind::N, gate, source: s, drain: d, w_nm: 500, l_nm: 150 }
    }

    // Nets: 0 = VGND, 1 = Y, 2 = mid, 3 = mid2; gates 10, 11, 12.
    #[test]
    fn series_chain_has_one_trail_each_way() {
        // NAND2 N stack: VGND -B- mid -A- Y.
        let all = vec![fet(0, 10, 1, 2), fet(1, 11, 2, 0)];
        let g = DiffGraph::new(Kind::N, &all);
        assert_eq!(g.min_trails(), 1);
        let o = row_orders(&all, &[0, 1], &[], 0, 100).unwrap();
        // Y-A-mid-B-VGND and its mirror.
        assert_eq!(o.len(), 2, "{o:?}");
        for ord in &o {
            assert_eq!(breaks(ord), 0);
        }
        let gates: Vec<Vec<NetId>> = o.iter().map(|s| s.iter().map(Slot::gate).collect()).collect();
        assert!(gates.contains(&vec![10, 11]) && gates.contains(&vec![11, 10]));
    }

    #[test]
    fn parallel_pair_is_an_euler_circuit() {
        // NAND2 P: VPWR -A- Y, VPWR -B- Y: both degree 2, one closed trail.
        let all = vec![fet(0, 10, 0, 1), fet(1, 11, 0, 1)];
        let g = DiffGraph::new(Kind::N, &all);
        assert_eq!(g.min_trails(), 1);
        let o = row_orders(&all, &[0, 1], &[], 0, 100).unwrap();
        // Orders A,B and B,A, each with the shared net Y or VPWR in the middle.
        assert_eq!(o.len(), 4, "{o:?}");
        assert!(o.iter().all(|s| breaks(s) == 0));
    }

    #[test]
    fn star_needs_two_trails() {
        // Three edges from one node: 3 odd leaves + odd centre -> 2 trails.
        let all = vec![fet(0, 10, 0, 1), fet(1, 11, 0, 2), fet(2, 12, 0, 3)];
        let g = DiffGraph::new(Kind::N, &all);
        assert_eq!(g.min_trails(), 2);
        assert!(row_orders(&all, &[0, 1, 2], &[], 0, 100).unwrap().is_empty());
        let o = row_orders(&all, &[0, 1, 2], &[], 1, 1000).unwrap();
        assert!(!o.is_empty());
        assert!(o.iter().all(|s| breaks(s) == 1));
    }

    #[test]
    fn unequal_widths_break() {
        // A series pair whose fingers differ in width: the shared node
        // cannot be drawn as one region, so the only orders break once.
        let all = vec![fet(0, 10, 1, 2), Finger { w_nm: 600, ..fet(1, 11, 2, 0) }];
        assert!(row_orders(&all, &[0, 1], &[], 0, 100).unwrap().is_empty());
        let o = row_orders(&all, &[0, 1], &[], 1, 100).unwrap();
        assert!(!o.is_empty() && o.iter().all(|s| breaks(s) == 1));
    }

    #[test]
    fn identical_fingers_are_not_permuted() {
        // Two fingers of one device: orders differ only by orientation.
        let all = vec![fet(0, 10, 0, 1), Finger { index: 1, ..fet(0, 10, 0, 1) }];
        let o = row_orders(&all, &[0, 1], &[], 0, 100).unwrap();
        // 0-1-0 and 1-0-1.
        assert_eq!(o.len(), 2, "{o:?}");
    }

    #[test]
    fn empty_slots_do_not_break_and_overflow_is_reported() {
        let all = vec![fet(0, 10, 0, 1)];
        let o = row_orders(&all, &[0], &[10], 0, 100).unwrap();
        // Fet then empty, empty then fet, each in two orientations.
        assert_eq!(o.len(), 4);
        assert!(o.iter().all(|s| breaks(s) == 0));
        assert!(row_orders(&all, &[0], &[10], 0, 2).is_none());
        // A shared node across an empty column: 0 -a- 1 [empty b] 1 -c- 2.
        let all = vec![fet(0, 10, 0, 1), fet(1, 12, 1, 2)];
        let o = row_orders(&all, &[0, 1], &[11], 0, 100).unwrap();
        assert!(o.iter().any(|s| s[0].is_fet() && !s[1].is_fet() && s[2].is_fet()));
        assert!(o.iter().all(|s| breaks(s) == 0));
    }
}
