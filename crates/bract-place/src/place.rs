//! Row placement: the x of every gate column and diffusion contact of one
//! candidate order at one cell width, as a [`Plan`] with its rows only (the
//! router adds cuts, poly contacts, li1 and pins).
//!
//! The rows are difference constraints (`x[b] - x[a] >= d`) between gate
//! columns and contact columns, from the rules of [`Geom`] with each
//! finger's own gate length. Their tightest solution from the left edge
//! gives the candidate's row lower bound ([`Rows::sites`]); at a wider cell
//! the slack is spent by a [`Spread`]. Chain-end contacts then hug their
//! gate and a shared contact sits midway between its two, so the output
//! diffusion is as small as the gate positions allow.

use crate::diffusion::{diffusion, At, Diffusion};
use crate::euler::Slot;
use crate::netlist::{Finger, NetId, Netlist, Role};
use crate::order::Candidate;
use crate::rules::Rules;
use bract_plan::{Contact, Gate, Geom, Plan, Port, Region};
use bract_spice::Kind;

/// How the slack of a cell wider than its rows is spent.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Spread {
    /// Packed from the left, the whole row centred in the cell: the least
    /// output diffusion.
    Packed,
    /// Every column moved right by its rank's share of the slack: the most
    /// room between columns for li1 and poly contacts.
    Even,
    /// The slack shared out between the gates alone, the first at the left,
    /// the last at the right: the most room between stripes in the band,
    /// for poly contacts between them.
    Gates,
}

pub const SPREADS: [Spread; 3] = [Spread::Packed, Spread::Even, Spread::Gates];

/// One variable: a gate column or a contacted junction.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Var {
    Gate(usize),
    Contact(usize),
}

/// The difference constraints of a candidate's rows.
#[derive(Debug, Clone)]
pub struct Rows {
    pub cand: Candidate,
    pub diff: Diffusion,
    vars: Vec<Var>,
    /// (a, b, d): x[b] - x[a] >= d.
    cons: Vec<(usize, usize, i64)>,
    /// Least distance of each variable from the left / right cell edge.
    left: Vec<i64>,
    right: Vec<i64>,
    /// Tightest positions from the left edge.
    asap: Vec<i64>,
    /// Width the rows need, nm.
    pub need_nm: i64,
}

/// A finger's gate length in `row` under column `col`, if it has one.
fn l_at(c: &Candidate, fingers: &[Finger], row: Kind, col: usize) -> Option<i64> {
    match c.row(row)[col] {
        Slot::Fet { finger, .. } => Some(fingers[finger].l_nm),
        Slot::Empty { .. } => None,
    }
}

fn l_max(c: &Candidate, fingers: &[Finger], col: usize) -> i64 {
    [Kind::P, Kind::N].iter().filter_map(|&r| l_at(c, fingers, r, col)).max().unwrap_or(0)
}

impl Rows {
    pub fn new(c: &Candidate, nl: &Netlist, fingers: &[Finger], g: &Geom) -> Rows {
        let diff = diffusion(c, nl, fingers);
        let n = c.columns();
        let mut vars: Vec<Var> = (0..n).map(Var::Gate).collect();
        let mut cv: Vec<Option<usize>> = vec![None; diff.junctions.len()];
        for (j, jn) in diff.junctions.iter().enumerate() {
            if jn.contacted {
                cv[j] = Some(vars.len());
                vars.push(Var::Contact(j));
            }
        }
        let nv = vars.len();
        let mut cons = Vec::new();
        let (mut left, mut right) = (vec![i64::MIN / 4; nv], vec![i64::MIN / 4; nv]);
        for i in 0..n {
            let l2 = l_max(c, fingers, i) / 2;
            left[i] = g.poly_edge + l2;
            right[i] = g.poly_edge + l2;
            if i + 1 < n {
                cons.push((i, i + 1, l2 + l_max(c, fingers, i + 1) / 2 + g.poly_space));
            }
        }
        let ce = g.contact_diff_edge();
        for row in [Kind::P, Kind::N] {
            let gc = |col: usize| g.gate_contact_l(row, l_at(c, fingers, row, col).unwrap());
            for (hi, ch) in diff.chains(row).iter().enumerate() {
                for &j in &ch.junctions {
                    match (diff.junctions[j].at, cv[j]) {
                        (At::Left(i), Some(v)) => cons.push((v, i, gc(i))),
                        (At::Right(i), Some(v)) => cons.push((i, v, gc(i))),
                        (At::Between(a, b), Some(v)) => {
                            cons.push((a, v, gc(a)));
                            cons.push((v, b, gc(b)));
                        }
                        (At::Between(a, b), None) => {
                            let d = (l_at(c, fingers, row, a).unwrap() + l_at(c, fingers, row, b).unwrap()) / 2 + g.poly_space;
                            cons.push((a, b, d));
                        }
                        (_, None) => unreachable!("chain ends are always contacted"),
                    }
                }
                let first = cv[ch.junctions[0]].unwrap();
                let last = cv[*ch.junctions.last().unwrap()].unwrap();
                if hi == 0 {
                    left[first] = left[first].max(g.diff_edge + ce);
                }
                if let Some(next) = diff.chains(row).get(hi + 1) {
                    cons.push((last, cv[next.junctions[0]].unwrap(), 2 * ce + g.diff_space));
                } else {
                    right[last] = right[last].max(g.diff_edge + ce);
                }
            }
        }
        let mut asap = left.clone();
        // Longest paths; the constraints form a DAG, so nv rounds settle it.
        for _ in 0..nv {
            let mut moved = false;
            for &(a, b, d) in &cons {
                if asap[a] + d > asap[b] {
                    asap[b] = asap[a] + d;
                    moved = true;
                }
            }
            if !moved {
                break;
            }
        }
        let need_nm = (0..nv).map(|v| asap[v] + right[v]).max().unwrap_or(0);
        Rows { cand: c.clone(), diff, vars, cons, left, right, asap, need_nm }
    }

    /// The least width of these rows in sites.
    pub fn sites(&self, g: &Geom) -> i64 {
        (self.need_nm + g.site - 1) / g.site
    }

    /// Positions at `width` nm spent by `spread`, on the `grid`: gate
    /// columns, then per junction its contact's x (None: uncontacted).
    /// `None` when the rows do not fit.
    pub fn positions(&self, width: i64, spread: Spread, g: &Geom, fingers: &[Finger], grid: i64) -> Option<(Vec<i64>, Vec<Option<i64>>)> {
        let slack = width - self.need_nm;
        if slack < 0 {
            return None;
        }
        let snap = |v: i64| v.div_euclid(grid) * grid;
        let nv = self.vars.len();
        let mut x: Vec<i64> = match spread {
            Spread::Packed => self.asap.iter().map(|&a| a + snap(slack / 2)).collect(),
            Spread::Even => {
                let mut rank: Vec<usize> = (0..nv).collect();
                rank.sort_by_key(|&v| (self.asap[v], v));
                let mut x = self.asap.clone();
                for (k, &v) in rank.iter().enumerate() {
                    x[v] += snap(slack * (k as i64 + 1) / (nv as i64 + 1));
                }
                x
            }
            Spread::Gates => {
                let n = self.cand.columns() as i64;
                let mut x = self.asap.clone();
                for (i, v) in x.iter_mut().enumerate().take(n as usize) {
                    *v += if n > 1 { snap(slack * i as i64 / (n - 1)) } else { snap(slack / 2) };
                }
                x
            }
        };
        let n = self.cand.columns();
        let c = &self.cand;
        for (v, var) in self.vars.iter().enumerate() {
            let Var::Contact(j) = *var else { continue };
            let jn = &self.diff.junctions[j];
            let gc = |col: usize| g.gate_contact_l(jn.row, l_at(c, fingers, jn.row, col).unwrap());
            x[v] = match jn.at {
                At::Left(i) => x[i] - gc(i),
                At::Right(i) => x[i] + gc(i),
                At::Between(a, b) => snap((x[a] + gc(a) + x[b] - gc(b)) / 2),
            };
        }
        debug_assert!(self.cons.iter().all(|&(a, b, d)| x[b] - x[a] >= d));
        debug_assert!((0..nv).all(|v| x[v] >= self.left[v] && x[v] + self.right[v] <= width));
        let mut cx = vec![None; self.diff.junctions.len()];
        for (v, var) in self.vars.iter().enumerate().skip(n) {
            if let Var::Contact(j) = *var {
                cx[j] = Some(x[v]);
            }
        }
        x.truncate(n);
        Some((x, cx))
    }

    /// Output diffusion capacitance (yF) at these positions: every diffusion
    /// node of an output net priced by [`Rules::diff_cap`].
    pub fn output_cap(&self, nl: &Netlist, fingers: &[Finger], r: &Rules, x: &[i64], cx: &[Option<i64>]) -> i64 {
        let outputs = nl.outputs();
        let mut cap = 0;
        for (j, jn) in self.diff.junctions.iter().enumerate() {
            if !outputs.contains(&jn.net) {
                continue;
            }
            let l = |col: usize| l_at(&self.cand, fingers, jn.row, col).unwrap();
            let h = jn.height();
            let ce = r.contact_diff_edge;
            let (ext, sides) = match jn.at {
                At::Between(a, b) => (x[b] - x[a] - (l(a) + l(b)) / 2, (jn.w_left.unwrap() - jn.w_right.unwrap()).abs()),
                At::Left(i) => (x[i] - l(i) / 2 - (cx[j].unwrap() - ce), h),
                At::Right(i) => (cx[j].unwrap() + ce - (x[i] + l(i) / 2), h),
            };
            cap += r.diff_cap(jn.row, ext, h, sides);
        }
        cap
    }

    /// The plan of these rows at the given positions, rows only.
    pub fn plan(&self, nl: &Netlist, ports: &[String], fingers: &[Finger], width: i64, x: &[i64], cx: &[Option<i64>], ce: i64) -> Plan {
        let name = |n: NetId| nl.nets[n].name.clone();
        let finger = |slot: &Slot| match *slot {
            Slot::Fet { finger, .. } => Some(bract_plan::Finger {
                device: nl.devices[fingers[finger].dev].name.clone(),
                w_nm: fingers[finger].w_nm,
                l_nm: fingers[finger].l_nm,
            }),
            Slot::Empty { .. } => None,
        };
        let c = &self.cand;
        let gates = (0..c.columns()).map(|i| Gate { x_nm: x[i], net: name(c.gate(i)), p: finger(&c.p[i]), n: finger(&c.n[i]) }).collect();
        let regions = |row: Kind| -> Vec<Region> {
            self.diff.chains(row).iter().map(|ch| {
                let contacts: Vec<Contact> = ch.junctions.iter().filter_map(|&j| {
                    cx[j].map(|x| Contact { x_nm: x, net: name(self.diff.junctions[j].net), cuts: Vec::new() })
                }).collect();
                Region { x0_nm: contacts[0].x_nm - ce, x1_nm: contacts[contacts.len() - 1].x_nm + ce, contacts }
            }).collect()
        };
        Plan {
            cell: nl.cell.clone(),
            ports: ports_of(nl, ports),
            width_nm: width,
            gates,
            p_regions: regions(Kind::P),
            n_regions: regions(Kind::N),
            poly_contacts: Vec::new(),
            li: Vec::new(),
            pins: Vec::new(),
        }
    }
}

/// The ports in subckt order with their roles.
pub fn ports_of(nl: &Netlist, ports: &[String]) -> Vec<Port> {
    ports.iter().map(|p| {
        let role = match nl.net(p).map(|n| nl.role(n)) {
            Some(Role::Input) => bract_plan::Role::Input,
            Some(Role::Output) => bract_plan::Role::Output,
            _ => bract_plan::Role::Supply,
        };
        Port { name: p.clone(), role }
    }).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fold::{fold, FoldLimits};
    use crate::netlist::testnets::*;
    use crate::order::{candidates, total_breaks};
    use bract_tech::Tech;

    fn setup(c: &bract_spice::Subckt) -> (Geom, Rules, Netlist, Vec<Finger>, Vec<Candidate>) {
        let t = Tech::load_default().unwrap();
        let g = Geom::new(&t);
        let r = Rules::new(&g, &t);
        let nl = Netlist::from_subckt(c).unwrap();
        let f = fold(&nl, &FoldLimits { max_w_p: r.w_max[0], max_w_n: r.w_max[1], w_min: r.w_min, grid: r.grid }).unwrap();
        let v = candidates(&nl, &f).unwrap();
        (g, r, nl, f, v)
    }

    #[test]
    fn inverter_rows() {
        let (g, r, nl, f, v) = setup(&inv());
        let rows = Rows::new(&v[0], &nl, &f, &g);
        // 0.135 + 0.125 + 0.215 on each side of the gate: 0.95 um, 2 sites.
        assert_eq!((rows.need_nm, rows.sites(&g)), (950, 2));
        let (x, cx) = rows.positions(960, Spread::Packed, &g, &f, 5).unwrap();
        assert_eq!(x, vec![480], "centred: half the 10 nm slack on each side");
        let mut c: Vec<i64> = cx.iter().flatten().copied().collect();
        c.sort();
        assert_eq!(c, vec![265, 270, 690, 695]);
        assert!(rows.positions(945, Spread::Packed, &g, &f, 5).is_none());
        // Output ends at their least extent (gate to contact, less half the
        // gate, plus the contact's diffusion enclosure), as the rules price them.
        let end = |row: Kind| g.gate_contact(row) - g.l / 2 + g.contact_diff_edge();
        let (ep, en) = (end(Kind::P), end(Kind::N));
        let want = r.diff_cap(Kind::P, ep, 1120, 1120) + r.diff_cap(Kind::N, en, 740, 740);
        assert_eq!(rows.output_cap(&nl, &f, &r, &x, &cx), want);
    }

    #[test]
    fn nand2_rows_and_spreads_keep_every_constraint() {
        let (g, _, nl, f, v) = setup(&nand2());
        let c = v.iter().find(|c| total_breaks(c) == 0).unwrap();
        let rows = Rows::new(c, &nl, &f, &g);
        assert_eq!(rows.sites(&g), 3);
        for w in [1440, 1920, 2400] {
            for s in SPREADS {
                let (x, cx) = rows.positions(w, s, &g, &f, 5).unwrap();
                let p = rows.plan(&nl, &["A".into(), "B".into(), "Y".into(), "VPWR".into(), "VGND".into(), "VPB".into(), "VNB".into()], &f, w, &x, &cx, g.contact_diff_edge());
                p.check(&g, false).unwrap_or_else(|e| panic!("{s:?} at {w}: {e}"));
                assert!(x.iter().chain(cx.iter().flatten()).all(|v| v % 5 == 0));
            }
        }
    }

    #[test]
    fn longer_gates_need_more_room() {
        // N at L 0.25: the contact moves 50 nm off the gate on each side.
        let mut c = inv();
        c.devices[1].l_nm = 250;
        let (g, _, nl, f, v) = setup(&c);
        let rows = Rows::new(&v[0], &nl, &f, &g);
        assert_eq!(rows.need_nm, 950 + 2 * 50);
        assert_eq!(rows.sites(&g), 3);
    }
}
