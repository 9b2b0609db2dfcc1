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
    /// Each row placed on its own, the N row packed to the left and the P
    /// row to the right (`ShearRight`) or the other way: every gate's P part
    /// sits right (left) of its N part, the jogs kept within `jog_max` by
    /// moving the rows toward each other. Where one row packs tighter than
    /// the other, its contacts and stripes leave room the other's do not.
    ShearRight,
    ShearLeft,
}

pub const SPREADS: [Spread; 5] = [Spread::Packed, Spread::Even, Spread::Gates, Spread::ShearRight, Spread::ShearLeft];

/// A placement of a candidate's rows: every gate column's x (its N part,
/// or its only part) and jog (its P part's x less its N part's), every
/// junction's contact x (None: uncontacted).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placement {
    pub x: Vec<i64>,
    pub jog: Vec<i64>,
    pub cx: Vec<Option<i64>>,
}

impl Placement {
    /// x of column `col`'s part in `row`.
    pub fn x_in(&self, col: usize, row: Kind) -> i64 {
        if row == Kind::P { self.x[col] + self.jog[col] } else { self.x[col] }
    }
}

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
    /// Width the rows need, nm, with straight stripes.
    pub need_nm: i64,
    /// Width each row needs on its own, nm: the most either needs, the
    /// least width a shear (jogged stripes) may reach.
    pub row_need_nm: i64,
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
        let mut rows = Rows { cand: c.clone(), diff, vars, cons, left, right, asap, need_nm, row_need_nm: need_nm };
        rows.row_need_nm = [Kind::N, Kind::P].iter().map(|&r| {
            let a = rows.row_asap(r);
            (0..nv).filter(|&v| rows.of_row(v, r)).map(|v| a[v] + rows.right[v]).max().unwrap_or(0)
        }).max().unwrap_or(0);
        rows
    }

    /// The least width of these rows in sites (with jogs where the rows
    /// alone need less than straight stripes).
    pub fn sites(&self, g: &Geom) -> i64 {
        (self.need_nm.min(self.row_need_nm) + g.site - 1) / g.site
    }

    /// The placement at `width` nm spent by `spread`, on the `grid`. `None`
    /// when the rows do not fit (or a shear's jogs cannot be kept within
    /// `g.jog_max`).
    pub fn positions(&self, width: i64, spread: Spread, g: &Geom, fingers: &[Finger], grid: i64) -> Option<Placement> {
        let shear = matches!(spread, Spread::ShearRight | Spread::ShearLeft);
        let slack = width - self.need_nm;
        if width < if shear { self.row_need_nm } else { self.need_nm } {
            return None;
        }
        let snap = |v: i64| v.div_euclid(grid) * grid;
        let nv = self.vars.len();
        let n = self.cand.columns();
        // Gate columns per row (N, P); both rows alike but for a shear.
        let (gn, gp): (Vec<i64>, Vec<i64>) = match spread {
            Spread::Packed => {
                let x: Vec<i64> = self.asap.iter().take(n).map(|&a| a + snap(slack / 2)).collect();
                (x.clone(), x)
            }
            Spread::Even => {
                let mut rank: Vec<usize> = (0..nv).collect();
                rank.sort_by_key(|&v| (self.asap[v], v));
                let mut x = self.asap.clone();
                for (k, &v) in rank.iter().enumerate() {
                    x[v] += snap(slack * (k as i64 + 1) / (nv as i64 + 1));
                }
                x.truncate(n);
                (x.clone(), x)
            }
            Spread::Gates => {
                let nn = n as i64;
                let x: Vec<i64> = (0..n).map(|i| self.asap[i] + if nn > 1 { snap(slack * i as i64 / (nn - 1)) } else { snap(slack / 2) }).collect();
                (x.clone(), x)
            }
            Spread::ShearRight | Spread::ShearLeft => self.shear(width, spread == Spread::ShearRight, g, grid)?,
        };
        let c = &self.cand;
        let has = |row: Kind, col: usize| l_at(c, fingers, row, col).is_some();
        let x: Vec<i64> = (0..n).map(|i| if has(Kind::N, i) { gn[i] } else { gp[i] }).collect();
        let jog: Vec<i64> = (0..n).map(|i| if has(Kind::N, i) && has(Kind::P, i) { gp[i] - gn[i] } else { 0 }).collect();
        let at = |row: Kind, col: usize| if row == Kind::P { gp[col] } else { gn[col] };
        let mut cx = vec![None; self.diff.junctions.len()];
        for var in &self.vars[n..] {
            let Var::Contact(j) = *var else { continue };
            let jn = &self.diff.junctions[j];
            let gc = |col: usize| g.gate_contact_l(jn.row, l_at(c, fingers, jn.row, col).unwrap());
            cx[j] = Some(match jn.at {
                At::Left(i) => at(jn.row, i) - gc(i),
                At::Right(i) => at(jn.row, i) + gc(i),
                At::Between(a, b) => snap((at(jn.row, a) + gc(a) + at(jn.row, b) - gc(b)) / 2),
            });
        }
        let p = Placement { x, jog, cx };
        debug_assert!(self.fits(&p, width, &gn, &gp));
        Some(p)
    }

    /// Whether positions keep every constraint of their rows: a contact's
    /// constraint in its own row, a constraint between two gate columns in
    /// both.
    fn fits(&self, p: &Placement, width: i64, gn: &[i64], gp: &[i64]) -> bool {
        let n = self.cand.columns();
        let row_of = |v: usize| match self.vars[v] {
            Var::Contact(j) => Some(self.diff.junctions[j].row),
            Var::Gate(_) => None,
        };
        let pos = |v: usize, row: Kind| match self.vars[v] {
            Var::Gate(i) if row == Kind::P => gp[i],
            Var::Gate(i) => gn[i],
            Var::Contact(j) => p.cx[j].unwrap(),
        };
        self.cons.iter().all(|&(a, b, d)| match row_of(a).or(row_of(b)) {
            Some(r) => pos(b, r) - pos(a, r) >= d,
            None => gn[b] - gn[a] >= d && gp[b] - gp[a] >= d,
        }) && (0..n).all(|i| gn[i].min(gp[i]) >= self.left[i] && gn[i].max(gp[i]) + self.right[i] <= width)
    }

    /// Gate columns (N, P) of a shear at `width`: each row's columns from
    /// its own constraints, N packed left and P right (`p_right`) or the
    /// other way, the two rows moved toward each other until no jog exceeds
    /// `g.jog_max`; None when their slack cannot do that.
    fn shear(&self, width: i64, p_right: bool, g: &Geom, grid: i64) -> Option<(Vec<i64>, Vec<i64>)> {
        let n = self.cand.columns();
        let (lo_n, hi_n) = (self.row_asap(Kind::N), self.row_alap(Kind::N, width));
        let (lo_p, hi_p) = (self.row_asap(Kind::P), self.row_alap(Kind::P, width));
        // The row packed right moves left by `b`, the one packed left moves
        // right by `a`: each jog shrinks by a + b.
        let (slack_n, slack_p) = (self.row_slack(Kind::N, &lo_n, &hi_n), self.row_slack(Kind::P, &lo_p, &hi_p));
        let (l, r, slack_l, slack_r) = if p_right { (&lo_n, &hi_p, slack_n, slack_p) } else { (&lo_p, &hi_n, slack_p, slack_n) };
        let over = (0..n).map(|i| r[i] - l[i]).max()? - g.jog_max;
        let take = over.max(0);
        if take > slack_l + slack_r {
            return None;
        }
        let a = (take / 2).min(slack_l);
        let a = (a + grid - 1).div_euclid(grid) * grid;
        let b = take - a;
        let left: Vec<i64> = l.iter().take(n).map(|&v| v + a).collect();
        let right: Vec<i64> = r.iter().take(n).map(|&v| v - b).collect();
        if (0..n).any(|i| (right[i] - left[i]).abs() > g.jog_max) {
            return None;
        }
        Some(if p_right { (left, right) } else { (right, left) })
    }

    /// Whether constraint `(a, b, d)` binds row `row` (its contact ends lie
    /// in that row, or it joins two gate columns).
    fn in_row(&self, c: &(usize, usize, i64), row: Kind) -> bool {
        self.of_row(c.0, row) && self.of_row(c.1, row)
    }

    /// Whether variable `v` places something of `row` (a gate column places
    /// both rows).
    fn of_row(&self, v: usize, row: Kind) -> bool {
        v < self.cand.columns() || matches!(self.vars[v], Var::Contact(j) if self.diff.junctions[j].row == row)
    }

    /// Tightest positions of `row`'s variables from the left edge, that row
    /// alone.
    fn row_asap(&self, row: Kind) -> Vec<i64> {
        let mut x = self.left.clone();
        for _ in 0..self.vars.len() {
            let mut moved = false;
            for c in self.cons.iter().filter(|c| self.in_row(c, row)) {
                if x[c.0] + c.2 > x[c.1] {
                    x[c.1] = x[c.0] + c.2;
                    moved = true;
                }
            }
            if !moved {
                break;
            }
        }
        x
    }

    /// Tightest positions of `row`'s variables from the right edge of a
    /// cell `width` wide, that row alone.
    fn row_alap(&self, row: Kind, width: i64) -> Vec<i64> {
        let mut d = self.right.clone();
        for _ in 0..self.vars.len() {
            let mut moved = false;
            for c in self.cons.iter().filter(|c| self.in_row(c, row)) {
                if d[c.1] + c.2 > d[c.0] {
                    d[c.0] = d[c.1] + c.2;
                    moved = true;
                }
            }
            if !moved {
                break;
            }
        }
        d.iter().map(|&v| width - v).collect()
    }

    /// Room `row` alone leaves between its packings `lo` (from the left)
    /// and `hi` (from the right).
    fn row_slack(&self, row: Kind, lo: &[i64], hi: &[i64]) -> i64 {
        let vars = (0..self.vars.len()).filter(|&v| self.of_row(v, row));
        vars.map(|v| hi[v] - lo[v]).min().unwrap_or(0).max(0)
    }

    /// Output diffusion capacitance (yF) at these positions: every diffusion
    /// node of an output net priced by [`Rules::diff_cap`].
    pub fn output_cap(&self, nl: &Netlist, fingers: &[Finger], r: &Rules, p: &Placement) -> i64 {
        let cx = &p.cx;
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
                At::Between(a, b) => (p.x_in(b, jn.row) - p.x_in(a, jn.row) - (l(a) + l(b)) / 2, (jn.w_left.unwrap() - jn.w_right.unwrap()).abs()),
                At::Left(i) => (p.x_in(i, jn.row) - l(i) / 2 - (cx[j].unwrap() - ce), h),
                At::Right(i) => (cx[j].unwrap() + ce - (p.x_in(i, jn.row) + l(i) / 2), h),
            };
            cap += r.diff_cap(jn.row, ext, h, sides);
        }
        cap
    }

    /// The plan of these rows at the given positions, rows only.
    pub fn plan(&self, nl: &Netlist, ports: &[String], fingers: &[Finger], width: i64, p: &Placement, ce: i64) -> Plan {
        let cx = &p.cx;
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
        let gates = (0..c.columns()).map(|i| Gate { x_nm: p.x[i], jog_nm: p.jog[i], net: name(c.gate(i)), p: finger(&c.p[i]), n: finger(&c.n[i]) }).collect();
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
        let pl = rows.positions(960, Spread::Packed, &g, &f, 5).unwrap();
        assert_eq!((pl.x.clone(), pl.jog.clone()), (vec![480], vec![0]), "centred: half the 10 nm slack on each side");
        let mut c: Vec<i64> = pl.cx.iter().flatten().copied().collect();
        c.sort();
        assert_eq!(c, vec![265, 270, 690, 695]);
        assert!(rows.positions(945, Spread::Packed, &g, &f, 5).is_none());
        // Output ends at their least extent (gate to contact, less half the
        // gate, plus the contact's diffusion enclosure), as the rules price them.
        let end = |row: Kind| g.gate_contact(row) - g.l / 2 + g.contact_diff_edge();
        let (ep, en) = (end(Kind::P), end(Kind::N));
        let want = r.diff_cap(Kind::P, ep, 1120, 1120) + r.diff_cap(Kind::N, en, 740, 740);
        assert_eq!(rows.output_cap(&nl, &f, &r, &pl), want);
    }

    #[test]
    fn nand2_rows_and_spreads_keep_every_constraint() {
        let (g, _, nl, f, v) = setup(&nand2());
        let c = v.iter().find(|c| total_breaks(c) == 0).unwrap();
        let rows = Rows::new(c, &nl, &f, &g);
        assert_eq!(rows.sites(&g), 3);
        for w in [1440, 1920, 2400] {
            for s in SPREADS {
                let Some(pl) = rows.positions(w, s, &g, &f, 5) else {
                    assert!(matches!(s, Spread::ShearRight | Spread::ShearLeft), "{s:?} at {w}");
                    continue;
                };
                let p = rows.plan(&nl, &["A".into(), "B".into(), "Y".into(), "VPWR".into(), "VGND".into(), "VPB".into(), "VNB".into()], &f, w, &pl, g.contact_diff_edge());
                p.check(&g, false).unwrap_or_else(|e| panic!("{s:?} at {w}: {e}"));
                assert!(pl.x.iter().chain(&pl.jog).chain(pl.cx.iter().flatten()).all(|v| v % 5 == 0));
                assert!(pl.jog.iter().all(|j| j.abs() <= g.jog_max));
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
