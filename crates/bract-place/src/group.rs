//! Orders of a large cell by groups: a flip-flop's rows have too many
//! Euler orders to enumerate whole (a 22-device flip-flop: more than
//! 200000 N row orders), but it falls apart into channel-connected groups,
//! fingers joined by their diffusion nets other than the supplies (a latch
//! with its keeper, an inverter). Each group is ordered whole
//! ([`crate::order::whole_candidates`] on its fingers), and the groups are
//! then laid side by side:
//!
//! 1. group orders: every order of the groups (one of each mirror pair;
//!    past `MAX_GROUPS_PERMUTED` groups, one greedy order from each),
//!    least total span first, the span of a net being how many groups
//!    apart its farthest two uses sit (signals between groups are wires
//!    across the cell); up to `GROUP_ORDERS` of the least span are kept
//!    (a longer span only adds wires that cross the others);
//! 2. along each, a beam of `BEAM` partial rows grows group by group, each
//!    group by one of its `PER_GROUP` best orders, either way round,
//!    least (diffusion breaks, column span of the nets) first: a supply
//!    at the end of one group and the start of the next shares diffusion.
//!
//! Every limit is a count. Cells of up to `WHOLE_CELL_FINGERS` fingers, and
//! cells of one group, are ordered whole: only there may groups interleave
//! (XOR2 routes narrowest with its two gates interleaved).

use crate::error::PlaceError;
use crate::euler::{breaks, Slot};
use crate::netlist::{Finger, NetId, Netlist};
use crate::order::{whole_candidates, Candidate};
use std::collections::BTreeMap;

/// Cells of at most this many fingers are ordered whole.
pub const WHOLE_CELL_FINGERS: usize = 12;
/// Orders kept per group, group orders kept, and the beam's width.
pub const PER_GROUP: usize = 4;
pub const GROUP_ORDERS: usize = 4;
pub const BEAM: usize = 8;
/// Groups beyond which their orders are not all tried: there each group
/// starts one greedy order, which appends next the group sharing the most
/// nets with the last (then with all placed).
pub const MAX_GROUPS_PERMUTED: usize = 8;

/// The channel-connected groups of `fingers` (indices), each in netlist
/// order, ordered by their first finger.
pub fn groups(nl: &Netlist, fingers: &[Finger]) -> Vec<Vec<usize>> {
    let mut parent: Vec<usize> = (0..fingers.len()).collect();
    fn find(p: &mut [usize], mut x: usize) -> usize {
        while p[x] != x {
            p[x] = p[p[x]];
            x = p[x];
        }
        x
    }
    let mut first: BTreeMap<NetId, usize> = BTreeMap::new();
    for (i, f) in fingers.iter().enumerate() {
        for n in [f.source, f.drain] {
            if nl.role(n).is_supply() {
                continue;
            }
            match first.get(&n) {
                Some(&j) => {
                    let (a, b) = (find(&mut parent, i), find(&mut parent, j));
                    parent[a.max(b)] = a.min(b);
                }
                None => {
                    first.insert(n, i);
                }
            }
        }
    }
    let mut by_root: BTreeMap<usize, Vec<usize>> = BTreeMap::new();
    for i in 0..fingers.len() {
        let r = find(&mut parent, i);
        by_root.entry(r).or_default().push(i);
    }
    by_root.into_values().collect()
}

/// Whether `candidates` orders the cell whole.
pub fn whole(nl: &Netlist, fingers: &[Finger]) -> bool {
    fingers.len() <= WHOLE_CELL_FINGERS || groups(nl, fingers).len() < 2
}

/// The candidates of a cell ordered by groups (module notes).
pub fn grouped_candidates(nl: &Netlist, fingers: &[Finger]) -> Result<Vec<Candidate>, PlaceError> {
    let gs = groups(nl, fingers);
    // Each group's best orders, finger indices back in the cell's.
    let mut orders: Vec<Vec<Candidate>> = Vec::new();
    for g in &gs {
        let sub: Vec<Finger> = g.iter().map(|&i| fingers[i].clone()).collect();
        let mut cs = whole_candidates(nl, &sub)?;
        cs.sort_by_key(|c| (breaks(&c.p) + breaks(&c.n), span(nl, c)));
        cs.truncate(PER_GROUP);
        let to_cell = |s: &Slot| match *s {
            Slot::Fet { finger, gate, left, right, w } => Slot::Fet { finger: g[finger], gate, left, right, w },
            e => e,
        };
        orders.push(cs.iter().map(|c| Candidate { p: c.p.iter().map(to_cell).collect(), n: c.n.iter().map(to_cell).collect() }).collect());
    }
    let mut out: Vec<Candidate> = Vec::new();
    for seq in group_orders(nl, fingers, &gs) {
        let mut beam: Vec<Candidate> = vec![Candidate { p: Vec::new(), n: Vec::new() }];
        for &k in &seq {
            let mut next: Vec<Candidate> = Vec::new();
            for part in &beam {
                for c in &orders[k] {
                    for c in [c.clone(), c.mirrored()] {
                        let mut p = part.clone();
                        p.p.extend(c.p);
                        p.n.extend(c.n);
                        if !next.contains(&p) {
                            next.push(p);
                        }
                    }
                }
            }
            next.sort_by_key(|c| (breaks(&c.p) + breaks(&c.n), span(nl, c)));
            next.truncate(BEAM);
            beam = next;
        }
        for c in beam {
            if !out.contains(&c) && !out.contains(&c.mirrored()) {
                out.push(c);
            }
        }
    }
    Ok(out)
}

/// The signal nets each group touches (gates and diffusion).
fn group_nets(nl: &Netlist, fingers: &[Finger], g: &[usize]) -> Vec<NetId> {
    let mut v: Vec<NetId> = g.iter().flat_map(|&i| [fingers[i].gate, fingers[i].source, fingers[i].drain]).filter(|&n| !nl.role(n).is_supply()).collect();
    v.sort();
    v.dedup();
    v
}

/// Up to `GROUP_ORDERS` group orders of the least span (module notes),
/// one of each mirror pair, in lexicographic order.
fn group_orders(nl: &Netlist, fingers: &[Finger], gs: &[Vec<usize>]) -> Vec<Vec<usize>> {
    let nets: Vec<Vec<NetId>> = gs.iter().map(|g| group_nets(nl, fingers, g)).collect();
    let cost = |seq: &[usize]| -> usize {
        let mut at: BTreeMap<NetId, (usize, usize)> = BTreeMap::new();
        for (pos, &k) in seq.iter().enumerate() {
            for &n in &nets[k] {
                let e = at.entry(n).or_insert((pos, pos));
                e.0 = e.0.min(pos);
                e.1 = e.1.max(pos);
            }
        }
        at.values().map(|&(a, b)| b - a).sum()
    };
    let n = gs.len();
    let seqs: Vec<Vec<usize>> = if n <= MAX_GROUPS_PERMUTED {
        permutations(n)
    } else {
        (0..n).map(|start| {
            let mut seq = vec![start];
            while seq.len() < n {
                let shared = |a: usize, b: usize| nets[a].iter().filter(|x| nets[b].contains(x)).count();
                let last = *seq.last().unwrap();
                let next = (0..n)
                    .filter(|k| !seq.contains(k))
                    .min_by_key(|&k| (std::cmp::Reverse(shared(last, k)), std::cmp::Reverse(seq.iter().map(|&j| shared(j, k)).sum::<usize>()), k))
                    .unwrap();
                seq.push(next);
            }
            if seq.first() > seq.last() {
                seq.reverse();
            }
            seq
        }).collect()
    };
    let mut scored: Vec<(usize, Vec<usize>)> = seqs.into_iter().filter(|s| s.first() <= s.last()).map(|s| (cost(&s), s)).collect();
    scored.sort();
    scored.dedup();
    let least = scored.first().map_or(0, |s| s.0);
    scored.into_iter().take_while(|s| s.0 == least).take(GROUP_ORDERS).map(|s| s.1).collect()
}

/// Every permutation of 0..n, in lexicographic order.
fn permutations(n: usize) -> Vec<Vec<usize>> {
    let mut out = Vec::new();
    let mut cur: Vec<usize> = Vec::new();
    fn rec(n: usize, cur: &mut Vec<usize>, out: &mut Vec<Vec<usize>>) {
        if cur.len() == n {
            out.push(cur.clone());
            return;
        }
        for i in 0..n {
            if !cur.contains(&i) {
                cur.push(i);
                rec(n, cur, out);
                cur.pop();
            }
        }
    }
    rec(n, &mut cur, &mut out);
    out
}

/// Column span of the signal nets over a (partial) candidate: per net, the
/// columns between its first and last use (a gate, or a finger's
/// diffusion).
fn span(nl: &Netlist, c: &Candidate) -> usize {
    let mut at: BTreeMap<NetId, (usize, usize)> = BTreeMap::new();
    for row in [&c.p, &c.n] {
        for (col, s) in row.iter().enumerate() {
            let nets = match *s {
                Slot::Fet { gate, left, right, .. } => vec![gate, left, right],
                Slot::Empty { gate } => vec![gate],
            };
            for n in nets.into_iter().filter(|&n| !nl.role(n).is_supply()) {
                let e = at.entry(n).or_insert((col, col));
                e.0 = e.0.min(col);
                e.1 = e.1.max(col);
            }
        }
    }
    at.values().map(|&(a, b)| b - a).sum()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fold::{fold, FoldLimits};
    use crate::netlist::testnets::*;
    use bract_spice::Kind;

    const LIM: FoldLimits = FoldLimits { max_w_p: 1120, max_w_n: 740, w_min: 420, grid: 5 };

    /// Inverters in a chain n0 -> n1 -> ..., inverter i driving n(i+1),
    /// listed in the netlist in `listed` order: a group of two fingers each.
    fn chain(listed: &[usize]) -> (Netlist, Vec<Finger>) {
        let n = listed.len();
        let nets: Vec<String> = (0..=n).map(|i| format!("n{i}")).collect();
        let names: Vec<(String, String)> = listed.iter().map(|i| (format!("XP{i}"), format!("XN{i}"))).collect();
        let mut devs = Vec::new();
        for (k, &i) in listed.iter().enumerate() {
            devs.push((names[k].0.as_str(), Kind::P, nets[i + 1].as_str(), nets[i].as_str(), "VPWR", 1120));
            devs.push((names[k].1.as_str(), Kind::N, nets[i + 1].as_str(), nets[i].as_str(), "VGND", 740));
        }
        let c = ckt("CHAIN", &[nets[0].as_str(), nets[n].as_str(), "VPWR", "VGND", "VPB", "VNB"], &devs);
        let nl = Netlist::from_subckt(&c).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        (nl, f)
    }

    #[test]
    fn whole_up_to_the_finger_count_or_one_group() {
        // 12 fingers in six groups: whole; 14 in seven: by groups.
        let (nl, f) = chain(&[0, 1, 2, 3, 4, 5]);
        assert_eq!((f.len(), groups(&nl, &f).len()), (WHOLE_CELL_FINGERS, 6));
        assert!(whole(&nl, &f));
        let (nl, f) = chain(&[0, 1, 2, 3, 4, 5, 6]);
        assert_eq!(f.len(), WHOLE_CELL_FINGERS + 2);
        assert!(!whole(&nl, &f));
        // 14 fingers of one group (an inverter folded seven times): whole.
        let mut c = inv();
        c.devices[0].w_nm = 7 * 1120;
        c.devices[1].w_nm = 7 * 740;
        let nl = Netlist::from_subckt(&c).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        assert_eq!((f.len(), groups(&nl, &f).len()), (14, 1));
        assert!(whole(&nl, &f));
    }

    #[test]
    fn groups_are_joined_by_signal_diffusion_only() {
        // Three inverters in a chain share only supplies: three groups.
        let (nl, f) = chain(&[0, 1, 2]);
        assert_eq!(groups(&nl, &f), vec![vec![0, 1], vec![2, 3], vec![4, 5]]);
        // AOI21 is one group: its output joins every finger.
        let nl = Netlist::from_subckt(&aoi21()).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        assert_eq!(groups(&nl, &f).len(), 1);
        assert!(whole(&nl, &f));
    }

    #[test]
    fn grouped_rows_keep_one_gate_per_column_and_share_supplies() {
        let (nl, f) = chain(&[0, 1, 2]);
        let v = grouped_candidates(&nl, &f).unwrap();
        assert!(!v.is_empty() && v.len() <= GROUP_ORDERS * BEAM);
        for k in &v {
            let pg: Vec<NetId> = k.p.iter().map(Slot::gate).collect();
            let ng: Vec<NetId> = k.n.iter().map(Slot::gate).collect();
            assert_eq!(pg, ng, "{k:?}");
            let mut used: Vec<usize> = k.p.iter().chain(&k.n).filter_map(|s| match *s { Slot::Fet { finger, .. } => Some(finger), _ => None }).collect();
            used.sort();
            assert_eq!(used, (0..f.len()).collect::<Vec<_>>(), "every finger once: {k:?}");
            assert!(!v.contains(&k.mirrored()) || k.mirrored() == *k, "mirror pair listed twice");
        }
        // The best shares a supply between two neighbours in each row (the
        // third inverter breaks: its supply side faces away) and keeps the
        // chain n0 -> n1 -> n2 in its span order.
        let best = &v[0];
        assert_eq!((breaks(&best.p), breaks(&best.n)), (1, 1), "{best:?}");
        let gates: Vec<&str> = best.p.iter().map(|s| nl.nets[s.gate()].name.as_str()).collect();
        assert!(gates == ["n0", "n1", "n2"] || gates == ["n2", "n1", "n0"], "{gates:?}");
    }

    #[test]
    fn past_the_permuted_count_the_greedy_orders_find_the_chain() {
        // Ten inverters in a chain, listed out of order: ten groups, more
        // than MAX_GROUPS_PERMUTED; the least span is the chain itself.
        let (nl, f) = chain(&[3, 0, 7, 1, 9, 4, 2, 8, 5, 6]);
        let gs = groups(&nl, &f);
        assert!(gs.len() > MAX_GROUPS_PERMUTED);
        // The best order is the chain: each group shares a net with the next.
        let got = &group_orders(&nl, &f, &gs)[0];
        for w in got.windows(2) {
            let (a, b) = (group_nets(&nl, &f, &gs[w[0]]), group_nets(&nl, &f, &gs[w[1]]));
            assert!(a.iter().any(|n| b.contains(n)), "{got:?}: groups {} and {} share no net", w[0], w[1]);
        }
        assert!(!grouped_candidates(&nl, &f).unwrap().is_empty());
    }

    #[test]
    fn group_orders_put_connected_groups_side_by_side() {
        let (nl, f) = chain(&[0, 1, 2]);
        let gs = groups(&nl, &f);
        // 0-1-2 (span 2: n1 and n2 one group apart) beats 1-0-2 (span 3).
        assert_eq!(group_orders(&nl, &f, &gs)[0], vec![0, 1, 2]);
    }
}
