//! Placement and in-cell track assignment posed to z3.
//!
//! Variables: which candidate order (`sel`), the x of every gate column and
//! diffusion contact, the cell width in sites, and per signal net its li1 x
//! track, its horizontal channel (or none), its poly-contact channel and x.
//! Constraints: the row rules of [`Rules`] (gate, contact and diffusion
//! spacing, cell edges), pins on distinct li1 tracks, and no li1 or poly
//! shape of one net within spacing of another net's (the shapes of
//! [`bract_plan::Plan::shapes`], posed symbolically).
//!
//! Objective, lexicographic ([`Cost`]; tech/TEMPLATE.md, "Placement
//! objective", says why in this order): the output diffusion capacitance
//! ([`Rules::diff_cap`] over every output node), the width in sites, the
//! output li1 capacitance (its bounding box's half perimeter in the band
//! times [`Rules::cap_li`]), then the fewest channel bars. The li1 comes
//! after the width: before it, INV_X1 grew to 3 sites to save 20 nm
//! (1.75 aF) of li1.
//!
//! All coordinates are in grid units (the manufacturing grid) so every
//! solution lands on the grid. The solver is deterministic: fixed seeds and
//! a resource limit (`rlimit`, a count), never a time limit.

use crate::diffusion::{diffusion, At, Diffusion};
use crate::error::PlaceError;
use crate::netlist::{Finger, NetId, Netlist, Role};
use crate::order::Candidate;
use crate::rules::{row_index as ri, Rules};
use bract_spice::Kind;
use std::time::Instant;
use z3::ast::{Bool, Int};
use z3::{Optimize, Params, SatResult};

/// Far-away coordinate for shapes that run out of the band (grid units).
const INF: i64 = 1_000_000;

/// Solver settings. Limits are counts, never seconds.
#[derive(Debug, Clone, Copy)]
pub struct SolveConfig {
    /// Candidates posed to z3 at once.
    pub batch: usize,
    /// z3 resource limit per batch (`rlimit`).
    pub rlimit: u32,
    /// `smt.random_seed` and `sat.random_seed`.
    pub seed: u32,
    /// Widest cell allowed, in sites (None: any).
    pub max_sites: Option<i64>,
    /// Pose the routing (tracks, channels, li1/poly shapes). Off, only the
    /// rows are placed: the brute-force test compares that part exactly.
    pub routing: bool,
}

impl Default for SolveConfig {
    fn default() -> Self {
        SolveConfig { batch: 4, rlimit: 400_000_000, seed: 0, max_sites: None, routing: true }
    }
}

/// What the solver did.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct SolveStats {
    pub wall_ms: u64,
    pub conflicts: u64,
    pub decisions: u64,
    /// Candidate orders from the Euler step, and how many were posed.
    pub candidates: usize,
    pub posed: usize,
    pub batches: usize,
    /// Most z3 resource units one batch used (`rlimit count`), against
    /// the limit [`SolveConfig::rlimit`].
    pub rlimit_used: u64,
}

/// The lexicographic cost (see the module notes): output diffusion
/// capacitance, width, output li1 capacitance. Capacitances in yF (1e-24 F).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Cost {
    pub diff_cap: i64,
    pub sites: i64,
    pub li_cap: i64,
}

impl Cost {
    /// A capacitance of this cost in aF.
    pub fn af(yf: i64) -> f64 {
        yf as f64 / 1e6
    }
}

/// Routing of one signal net.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct RouteSol {
    pub net: NetId,
    pub track: Option<usize>,
    pub channel: Option<usize>,
    pub poly_channel: Option<usize>,
    /// Poly contact centre x, nm.
    pub poly_x: Option<i64>,
}

/// A solved placement, nm.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Solution {
    pub cand: Candidate,
    pub diff: Diffusion,
    /// Gate column centres.
    pub x: Vec<i64>,
    /// Contact centre of each junction (None: uncontacted).
    pub cx: Vec<Option<i64>>,
    pub sites: i64,
    pub routes: Vec<RouteSol>,
    pub cost: Cost,
}

/// How a net is routed, independent of the order.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct NetNeeds {
    pub routed: bool,
    pub pin: bool,
    pub track: bool,
    pub gate: bool,
}

pub fn needs(nl: &Netlist, fingers: &[Finger], n: NetId) -> NetNeeds {
    let role = nl.role(n);
    let gate = fingers.iter().any(|f| f.gate == n);
    let pin = matches!(role, Role::Input | Role::Output);
    NetNeeds { routed: !role.is_supply(), pin, track: pin || gate, gate }
}

/// One rectangle of li1 or poly (grid units), present when `on` holds.
struct Sh {
    net: NetId,
    x0: Int,
    x1: Int,
    y0: Int,
    y1: Int,
    on: Bool,
}

fn k(v: i64) -> Int {
    Int::from_i64(v)
}

fn max2(a: &Int, b: &Int) -> Int {
    a.ge(b).ite(a, b)
}
fn min2(a: &Int, b: &Int) -> Int {
    a.le(b).ite(a, b)
}

/// Separation of two rectangles by `sp` in x or in y.
fn apart(a: &Sh, b: &Sh, sp: i64) -> Bool {
    Bool::or(&[
        (&a.x1 + sp).le(&b.x0),
        (&b.x1 + sp).le(&a.x0),
        (&a.y1 + sp).le(&b.y0),
        (&b.y1 + sp).le(&a.y0),
    ])
}

/// Per-net z3 variables, shared by all candidates of a batch (only the
/// selected candidate constrains them).
struct NetVars {
    track: Option<Int>,
    ch: Int,
    pc: Option<Int>,
    px: Option<Int>,
    plo: Option<Int>,
    phi: Option<Int>,
}

/// Grid-unit rules.
struct U {
    site: i64,
    l2: i64,
    stripe_pitch: i64,
    stripe_edge: i64,
    gc: [i64; 2],
    ce: i64,
    diff_edge: i64,
    diff_space: i64,
    hw: i64,
    li_space: i64,
    li_edge: i64,
    ch_half: i64,
    lpx: i64,
    lpy: i64,
    pc_margin: i64,
    ppx: i64,
    ppy: i64,
    poly_space: i64,
    poly_edge: i64,
    ys: Vec<i64>,
    p_edge_y: i64,
    n_edge_y: i64,
    t_off: i64,
    t_pitch: i64,
    li_w: i64,
    mid0: i64,
    mid1: i64,
    /// Rules::cap_area per grid unit^2 and cap_perim per grid unit (P, N),
    /// so that a capacitance from grid-unit lengths comes out in yF.
    cap_area: [i64; 2],
    cap_perim: [i64; 2],
}

fn units(r: &Rules, cell: &str) -> Result<U, PlaceError> {
    for (what, v) in r.grid_values() {
        if v % r.grid != 0 {
            return Err(PlaceError::Infeasible { cell: cell.into(), what: format!("{what} = {v} nm is off the {} nm grid", r.grid) });
        }
    }
    let g = |v: i64| v / r.grid;
    Ok(U {
        site: g(r.site),
        l2: g(r.l / 2),
        stripe_pitch: g(r.stripe_pitch),
        stripe_edge: g(r.stripe_edge),
        gc: [g(r.gate_contact[0]), g(r.gate_contact[1])],
        ce: g(r.contact_diff_edge),
        diff_edge: g(r.diff_edge),
        diff_space: g(r.diff_space),
        hw: g(r.li_w / 2),
        li_space: g(r.li_space),
        li_edge: g(r.li_edge),
        ch_half: g(r.contact_half),
        lpx: g(r.li_pad_hx),
        lpy: g(r.li_pad_hy),
        pc_margin: g(r.pc_margin),
        ppx: g(r.poly_pad_hx),
        ppy: g(r.poly_pad_hy),
        poly_space: g(r.poly_space),
        poly_edge: g(r.poly_edge),
        ys: r.channel_y.iter().map(|&y| g(y)).collect(),
        p_edge_y: g(r.p_li_edge_y),
        n_edge_y: g(r.n_li_edge_y),
        t_off: g(r.track_offset),
        t_pitch: g(r.track_pitch),
        li_w: g(r.li_w),
        mid0: g(r.middle_y.0),
        mid1: g(r.middle_y.1),
        cap_area: r.cap_area.map(|c| c * r.grid * r.grid),
        cap_perim: r.cap_perim.map(|c| c * r.grid),
    })
}

/// y of channel `c` (an Int in 0..H); out-of-range values map to the last.
fn chan_y(u: &U, c: &Int) -> Int {
    let mut e = k(*u.ys.last().unwrap());
    for (i, &y) in u.ys.iter().enumerate().rev().skip(1) {
        e = c.eq(k(i as i64)).ite(&k(y), &e);
    }
    e
}

/// Solve one batch of candidates; `Ok(None)` when none is feasible.
#[allow(clippy::too_many_arguments)]
fn solve_batch(
    nl: &Netlist, fingers: &[Finger], batch: &[(Candidate, Diffusion)], r: &Rules, u: &U, cfg: &SolveConfig,
    target: Option<i64>, stats: &mut SolveStats,
) -> Result<Option<Solution>, PlaceError> {
    let cell = &nl.cell;
    seed(cfg.seed);
    let opt = Optimize::new();
    let mut p = Params::new();
    p.set_u32("rlimit", cfg.rlimit);
    opt.set_params(&p);

    let ncols = batch[0].0.columns();
    let sel = Int::new_const("sel");
    opt.assert(sel.ge(k(0)));
    opt.assert(sel.lt(k(batch.len() as i64)));
    let w = Int::new_const("w_sites");
    opt.assert(w.ge(k(1)));
    if let Some(m) = cfg.max_sites {
        opt.assert(w.le(k(m)));
    }
    let wu = &w * u.site;
    let x: Vec<Int> = (0..ncols).map(|i| Int::new_const(format!("x{i}"))).collect();
    let nh = u.ys.len() as i64;

    // Net variables.
    let nets: Vec<Option<(NetNeeds, NetVars)>> = (0..nl.nets.len()).map(|n| {
        let nd = needs(nl, fingers, n);
        if !nd.routed {
            return None;
        }
        let name = &nl.nets[n].name;
        let v = NetVars {
            track: nd.track.then(|| Int::new_const(format!("trk_{name}"))),
            ch: Int::new_const(format!("ch_{name}")),
            pc: nd.gate.then(|| Int::new_const(format!("pc_{name}"))),
            // The poly contact sits at the track's x, moved inward to keep
            // its li1 pad off the cell edge (Geom::pc_x).
            px: nd.gate.then(|| {
                let xt = Int::new_const(format!("trk_{name}")) * u.t_pitch + u.t_off;
                let m = u.pc_margin;
                let hi = &wu - m;
                xt.lt(k(m)).ite(&k(m), &xt.gt(&hi).ite(&hi, &xt))
            }),
            plo: nd.gate.then(|| Int::new_const(format!("plo_{name}"))),
            phi: nd.gate.then(|| Int::new_const(format!("phi_{name}"))),
        };
        opt.assert(v.ch.ge(k(-1)));
        opt.assert(v.ch.lt(k(nh)));
        if let Some(t) = &v.track {
            opt.assert(t.ge(k(0)));
            // Track bar inside the cell.
            opt.assert((t * u.t_pitch + u.t_off + u.hw).le(&wu - u.li_edge));
        }
        if let Some(pc) = &v.pc {
            opt.assert(pc.ge(k(0)));
            opt.assert(pc.lt(k(nh)));
        }
        Some((nd, v))
    }).collect();
    // Pins on distinct tracks.
    let pins: Vec<NetId> = if cfg.routing {
        (0..nl.nets.len()).filter(|&n| nets[n].as_ref().is_some_and(|(nd, _)| nd.pin)).collect()
    } else {
        Vec::new()
    };
    for (a, &na) in pins.iter().enumerate() {
        for &nb in &pins[a + 1..] {
            let ta = nets[na].as_ref().unwrap().1.track.as_ref().unwrap();
            let tb = nets[nb].as_ref().unwrap().1.track.as_ref().unwrap();
            opt.assert(ta.eq(tb).not());
        }
    }

    let outputs = nl.outputs();
    let mut diff_terms: Vec<Int> = Vec::new();
    let mut wire_terms: Vec<Int> = Vec::new();
    let mut cxs: Vec<Vec<Option<Int>>> = Vec::new();

    for (ci, (cand, dif)) in batch.iter().enumerate() {
        let on = sel.eq(k(ci as i64));
        let mut cs: Vec<Bool> = Vec::new();
        // Stripes.
        for i in 0..ncols {
            if i + 1 < ncols {
                cs.push((&x[i + 1] - &x[i]).ge(k(u.stripe_pitch)));
            }
        }
        cs.push(x[0].ge(k(u.stripe_edge)));
        cs.push(x[ncols - 1].le(&wu - u.stripe_edge));
        // Contacts and regions.
        let cx: Vec<Option<Int>> = dif.junctions.iter().enumerate().map(|(j, jn)| {
            jn.contacted.then(|| Int::new_const(format!("c{ci}_cx{j}")))
        }).collect();
        for (j, jn) in dif.junctions.iter().enumerate() {
            let g = u.gc[ri(jn.row)];
            match (jn.at, &cx[j]) {
                (At::Left(i), Some(c)) => cs.push(c.le(&x[i] - g)),
                (At::Right(i), Some(c)) => cs.push(c.ge(&x[i] + g)),
                (At::Between(a, b), Some(c)) => {
                    cs.push(c.ge(&x[a] + g));
                    cs.push(c.le(&x[b] - g));
                }
                (At::Between(a, b), None) => cs.push((&x[b] - &x[a]).ge(k(u.stripe_pitch))),
                (_, None) => unreachable!("chain ends are always contacted"),
            }
        }
        for row in [Kind::P, Kind::N] {
            let chains = dif.chains(row);
            for (hi, ch) in chains.iter().enumerate() {
                let first = cx[ch.junctions[0]].as_ref().unwrap();
                let last = cx[*ch.junctions.last().unwrap()].as_ref().unwrap();
                cs.push((first - u.ce).ge(k(u.diff_edge)));
                cs.push((last + u.ce).le(&wu - u.diff_edge));
                if hi + 1 < chains.len() {
                    let nfirst = cx[chains[hi + 1].junctions[0]].as_ref().unwrap();
                    cs.push(((nfirst - u.ce) - (last + u.ce)).ge(k(u.diff_space)));
                }
            }
        }
        // Output diffusion capacitance, yF (Rules::diff_cap in grid units).
        let mut cap = k(0);
        for (j, jn) in dif.junctions.iter().enumerate() {
            if !outputs.contains(&jn.net) {
                continue;
            }
            let h = jn.height() / r.grid;
            let (ext, sides) = match jn.at {
                At::Between(a, b) => (&x[b] - &x[a] - 2 * u.l2, (jn.w_left.unwrap() - jn.w_right.unwrap()).abs() / r.grid),
                At::Left(i) => (&x[i] - u.l2 - (cx[j].as_ref().unwrap() - u.ce), h),
                At::Right(i) => (cx[j].as_ref().unwrap() + u.ce - (&x[i] + u.l2), h),
            };
            let (ca, cp) = (u.cap_area[ri(jn.row)], u.cap_perim[ri(jn.row)]);
            cap = cap + &ext * (ca * h) + (&ext * 2 + sides) * cp;
        }
        diff_terms.push(on.ite(&cap, &k(0)));

        // Routing shapes.
        let mut li: Vec<Sh> = Vec::new();
        let mut poly: Vec<Sh> = Vec::new();
        let tru = Bool::from_bool(true);
        for i in 0..ncols {
            poly.push(Sh { net: cand.gate(i), x0: &x[i] - u.l2, x1: &x[i] + u.l2, y0: k(-INF), y1: k(INF), on: tru.clone() });
        }
        // First pass: per net, its contacts, track, channel and the exact
        // extent of its channel bar (the drawer draws it from the leftmost
        // to the rightmost piece).
        struct Info {
            contacts: Vec<usize>,
            has_p: bool,
            has_n: bool,
            xt: Option<Int>,
            chan: Bool,
            yc: Int,
            ypc: Option<Int>,
            bar: Option<(Int, Int)>,
        }
        let mut info: Vec<Option<Info>> = Vec::new();
        for n in 0..nl.nets.len() {
            let Some((_, v)) = &nets[n] else { info.push(None); continue };
            if !cfg.routing {
                info.push(None);
                continue;
            }
            let contacts: Vec<usize> = dif.contacts_of(n);
            let has_p = contacts.iter().any(|&j| dif.junctions[j].row == Kind::P);
            let has_n = contacts.iter().any(|&j| dif.junctions[j].row == Kind::N);
            let xt = v.track.as_ref().map(|t| t * u.t_pitch + u.t_off);
            let chan = v.ch.ge(k(0));
            let yc = chan_y(u, &v.ch);
            let ypc = v.pc.as_ref().map(|pc| chan_y(u, pc));
            if contacts.is_empty() {
                cs.push(v.ch.eq(k(-1)));
            } else if let Some(xt) = &xt {
                // No channel: every contact column lies under the track.
                for &j in &contacts {
                    let c = cx[j].as_ref().unwrap();
                    cs.push(Bool::or(&[chan.clone(), Bool::and(&[(c - xt).le(k(u.hw)), (xt - c).le(k(u.hw))])]));
                }
            } else if contacts.len() > 1 {
                cs.push(chan.clone());
            }
            let mut ends: Vec<Int> = contacts.iter().map(|&j| cx[j].clone().unwrap()).collect();
            if let Some(xt) = &xt {
                ends.push(xt.clone());
            }
            let bar = (!contacts.is_empty()).then(|| {
                let lo = ends.iter().skip(1).fold(ends[0].clone(), |m, e| min2(&m, e)) - u.hw;
                let hi = ends.iter().skip(1).fold(ends[0].clone(), |m, e| max2(&m, e)) + u.hw;
                cs.push(Bool::or(&[chan.not(), Bool::and(&[lo.ge(k(u.li_edge)), hi.le(&wu - u.li_edge)])]));
                (lo, hi)
            });
            info.push(Some(Info { contacts, has_p, has_n, xt, chan, yc, ypc, bar }));
        }
        let mut wire = k(0);
        for n in 0..nl.nets.len() {
            let (Some((nd, v)), Some(inf)) = (&nets[n], &info[n]) else { continue };
            if inf.contacts.is_empty() && !nd.track {
                continue;
            }
            let Info { contacts, has_p, has_n, xt, chan, yc, ypc, bar } = inf;
            let (has_p, has_n) = (*has_p, *has_n);
            // Column span when there is no channel.
            let (span_lo, span_hi) = {
                let mut lo = if has_n { k(-INF) } else { k(u.p_edge_y - u.li_w) };
                let mut hi = if has_p { k(INF) } else { k(u.n_edge_y + u.li_w) };
                if let Some(yp) = ypc {
                    if !has_n { lo = min2(&lo, &(yp - u.hw)); }
                    if !has_p { hi = max2(&hi, &(yp + u.hw)); }
                }
                (lo, hi)
            };
            let mut bx0: Vec<Int> = Vec::new();
            let mut bx1: Vec<Int> = Vec::new();
            let mut by0: Vec<Int> = Vec::new();
            let mut by1: Vec<Int> = Vec::new();
            // Contact columns, run into the band to the channel.
            for &j in contacts {
                let c = cx[j].as_ref().unwrap();
                let (y0, y1) = match dif.junctions[j].row {
                    Kind::P => (chan.ite(&(yc - u.hw), &span_lo), k(INF)),
                    Kind::N => (k(-INF), chan.ite(&(yc + u.hw), &span_hi)),
                };
                bx0.push(c - u.ch_half);
                bx1.push(c + u.ch_half);
                by0.push(max2(&y0, &k(u.n_edge_y)));
                by1.push(min2(&y1, &k(u.p_edge_y)));
                li.push(Sh { net: n, x0: c - u.ch_half, x1: c + u.ch_half, y0, y1, on: tru.clone() });
            }
            if let Some((lo, hi)) = bar {
                // Channel bar.
                li.push(Sh { net: n, x0: lo.clone(), x1: hi.clone(), y0: yc - u.hw, y1: yc + u.hw, on: chan.clone() });
                bx0.push(chan.ite(lo, &k(INF)));
                bx1.push(chan.ite(hi, &k(-INF)));
                by0.push(chan.ite(&(yc - u.hw), &k(INF)));
                by1.push(chan.ite(&(yc + u.hw), &k(-INF)));
                // No channel: one li1 rectangle over the columns and the track.
                let (y0, y1) = (if has_n { k(-INF) } else { span_lo.clone() }, if has_p { k(INF) } else { span_hi.clone() });
                li.push(Sh { net: n, x0: lo.clone(), x1: hi.clone(), y0, y1, on: chan.not() });
                bx0.push(chan.ite(&k(INF), lo));
                bx1.push(chan.ite(&k(-INF), hi));
            }
            if let Some(xt) = xt {
                // The track where the channel meets it (or the band when
                // channel-less), and a gate net's pin column (below).
                if ypc.is_none() {
                    let (nl0, nl1) = match (has_p, has_n) {
                        (true, true) => (k(u.n_edge_y), k(u.p_edge_y)),
                        (true, false) => (k(u.p_edge_y - u.li_w), k(u.p_edge_y)),
                        _ => (k(u.n_edge_y), k(u.n_edge_y + u.li_w)),
                    };
                    let (t0, t1) = (chan.ite(&(yc - u.hw), &nl0), chan.ite(&(yc + u.hw), &nl1));
                    bx0.push(xt - u.hw);
                    bx1.push(xt + u.hw);
                    by0.push(t0.clone());
                    by1.push(t1.clone());
                    li.push(Sh { net: n, x0: xt - u.hw, x1: xt + u.hw, y0: t0, y1: t1, on: tru.clone() });
                } else {
                    // Channel: the track joined to the bar.
                    li.push(Sh { net: n, x0: xt - u.hw, x1: xt + u.hw, y0: yc - u.hw, y1: yc + u.hw, on: chan.clone() });
                }
            }
            // Poly contact: li1 pad, pin column, poly pad.
            if let (Some(px), Some(yp), Some(plo), Some(phi), Some(xt)) = (&v.px, ypc, &v.plo, &v.phi, xt) {
                // The pad must still cover the track (the pin).
                cs.push((px - xt).le(k(u.lpx - u.hw)));
                cs.push((xt - px).le(k(u.lpx - u.hw)));
                li.push(Sh { net: n, x0: px - u.lpx, x1: px + u.lpx, y0: yp - u.lpy, y1: yp + u.lpy, on: tru.clone() });
                bx0.push(px - u.lpx);
                bx1.push(px + u.lpx);
                // Pin column over the middle band, cut short li.3 before any
                // other net's channel bar that crosses the track.
                let mut lo = k(u.mid0);
                let mut hi = k(u.mid1);
                for (m, im) in info.iter().enumerate() {
                    let Some(im) = im else { continue };
                    let Some((qlo, qhi)) = &im.bar else { continue };
                    if m == n {
                        continue;
                    }
                    let cross = Bool::and(&[
                        im.chan.clone(),
                        qlo.lt(xt + (u.hw + u.li_space)),
                        qhi.gt(xt - (u.hw + u.li_space)),
                    ]);
                    let above = im.yc.ge(yp);
                    let cut_hi = &im.yc - (u.hw + u.li_space);
                    let cut_lo = &im.yc + (u.hw + u.li_space);
                    hi = Bool::and(&[cross.clone(), above.clone()]).ite(&min2(&hi, &cut_hi), &hi);
                    lo = Bool::and(&[cross, above.not()]).ite(&max2(&lo, &cut_lo), &lo);
                }
                let y0 = min2(&lo, &(yp - u.hw));
                let y1 = max2(&hi, &(yp + u.hw));
                li.push(Sh { net: n, x0: xt - u.hw, x1: xt + u.hw, y0: y0.clone(), y1: y1.clone(), on: tru.clone() });
                by0.push(y0);
                by1.push(y1);
                cs.push(plo.le(px - u.ppx));
                cs.push(phi.ge(px + u.ppx));
                for i in 0..ncols {
                    if cand.gate(i) == n {
                        cs.push(plo.le(&x[i] - u.l2));
                        cs.push(phi.ge(&x[i] + u.l2));
                    }
                }
                cs.push(plo.ge(k(u.poly_edge)));
                cs.push(phi.le(&wu - u.poly_edge));
                poly.push(Sh { net: n, x0: plo.clone(), x1: phi.clone(), y0: yp - u.ppy, y1: yp + u.ppy, on: tru.clone() });
            }
            // Output wire: bounding box of the net's li1 in the band.
            if outputs.contains(&n) {
                let name = &nl.nets[n].name;
                let (b0, b1, c0, c1) = (
                    Int::new_const(format!("c{ci}_bx0_{name}")), Int::new_const(format!("c{ci}_bx1_{name}")),
                    Int::new_const(format!("c{ci}_by0_{name}")), Int::new_const(format!("c{ci}_by1_{name}")),
                );
                for e in &bx0 { cs.push(b0.le(e)); }
                for e in &bx1 { cs.push(b1.ge(e)); }
                for e in &by0 { cs.push(c0.le(max2(e, &k(u.n_edge_y)))); }
                for e in &by1 { cs.push(c1.ge(min2(e, &k(u.p_edge_y)))); }
                wire = wire + (&b1 - &b0) + (&c1 - &c0);
            }
        }
        wire_terms.push(on.ite(&wire, &k(0)));
        // No two nets' shapes within spacing.
        for (a, sa) in li.iter().enumerate() {
            for sb in &li[a + 1..] {
                if sa.net != sb.net {
                    cs.push(Bool::or(&[sa.on.not(), sb.on.not(), apart(sa, sb, u.li_space)]));
                }
            }
        }
        for (a, sa) in poly.iter().enumerate() {
            for sb in &poly[a + 1..] {
                if sa.net != sb.net {
                    cs.push(apart(sa, sb, u.poly_space));
                }
            }
        }
        opt.assert(on.implies(Bool::and(&cs)));
        cxs.push(cx);
    }

    let diff_cap = Int::add(&diff_terms);
    let wire = Int::add(&wire_terms);
    match target {
        // The batch's least lower bound of the diffusion capacitance, asked
        // for outright: when it is met it is the minimum.
        Some(c) => opt.assert(diff_cap.eq(k(c))),
        None => opt.minimize(&diff_cap),
    }
    opt.minimize(&w);
    opt.minimize(&wire);
    // Ties: fewest channel bars (a net that fits one li1 column keeps it).
    let bars: Vec<Int> = nets.iter().flatten().map(|(_, v)| v.ch.ge(k(0)).ite(&k(1), &k(0))).collect();
    opt.minimize(&Int::add(&bars));

    let res = opt.check(&[]);
    let st = opt.get_statistics();
    for e in st.entries() {
        let v = match e.value { z3::StatisticsValue::UInt(v) => v as u64, z3::StatisticsValue::Double(d) => d as u64 };
        if e.key == "conflicts" || e.key.ends_with(" conflicts") || e.key == "sat conflicts" {
            stats.conflicts += v;
        }
        if e.key == "decisions" || e.key.ends_with(" decisions") || e.key == "sat decisions" {
            stats.decisions += v;
        }
        if e.key == "rlimit count" {
            stats.rlimit_used = stats.rlimit_used.max(v);
        }
    }
    stats.batches += 1;
    stats.posed += batch.len();
    match res {
        SatResult::Unsat => return Ok(None),
        SatResult::Unknown => {
            return Err(PlaceError::SolverUnknown { cell: cell.clone(), reason: opt.get_reason_unknown().unwrap_or_default() });
        }
        SatResult::Sat => {}
    }
    let m = opt.get_model().ok_or_else(|| PlaceError::SolverUnknown { cell: cell.clone(), reason: "no model".into() })?;
    let val = |e: &Int| -> i64 { m.eval(e, true).and_then(|v| v.as_i64()).expect("model value") };
    let ci = val(&sel) as usize;
    let (cand, dif) = batch[ci].clone();
    let g = r.grid;
    let xs: Vec<i64> = x.iter().map(|e| val(e) * g).collect();
    let cx: Vec<Option<i64>> = cxs[ci].iter().map(|o| o.as_ref().map(|e| val(e) * g)).collect();
    let mut routes = Vec::new();
    for n in 0..nl.nets.len() {
        let Some((nd, v)) = &nets[n] else { continue };
        if !cfg.routing {
            break;
        }
        let has_contacts = !dif.contacts_of(n).is_empty();
        if !has_contacts && !nd.track {
            continue;
        }
        let ch = val(&v.ch);
        routes.push(RouteSol {
            net: n,
            track: v.track.as_ref().map(|t| val(t) as usize),
            channel: (ch >= 0).then_some(ch as usize),
            poly_channel: v.pc.as_ref().map(|e| val(e) as usize),
            poly_x: v.px.as_ref().map(|e| val(e) * g),
        });
    }
    let cost = Cost { diff_cap: val(&diff_cap), sites: val(&w), li_cap: val(&wire) * g * r.cap_li };
    Ok(Some(Solution { cand, diff: dif, x: xs, cx, sites: cost.sites, routes, cost }))
}

/// Difference constraints of a candidate's rows alone (no routing):
/// `(a, b, d)` means x[b] - x[a] >= d; plus per column the smallest
/// distance from the left and from the right cell edge.
pub fn row_constraints(c: &Candidate, d: &Diffusion, r: &Rules) -> (Vec<(usize, usize, i64)>, Vec<i64>, Vec<i64>) {
    let n = c.columns();
    let mut cons: Vec<(usize, usize, i64)> = (1..n).map(|i| (i - 1, i, r.pitch_bare())).collect();
    let mut left = vec![r.stripe_edge; n];
    let mut right = vec![r.stripe_edge; n];
    for row in [Kind::P, Kind::N] {
        let chains = d.chains(row);
        for (hi, ch) in chains.iter().enumerate() {
            if hi == 0 {
                left[ch.cols[0]] = left[ch.cols[0]].max(r.edge_fet(row));
            }
            if hi + 1 == chains.len() {
                let l = *ch.cols.last().unwrap();
                right[l] = right[l].max(r.edge_fet(row));
            }
            for &j in &ch.junctions {
                let jn = &d.junctions[j];
                if let At::Between(a, b) = jn.at {
                    cons.push((a, b, if jn.contacted { r.pitch_contacted(row) } else { r.pitch_bare() }));
                }
            }
            if hi + 1 < chains.len() {
                cons.push((*ch.cols.last().unwrap(), chains[hi + 1].cols[0], r.pitch_broken(row)));
            }
        }
    }
    (cons, left, right)
}

/// Longest path from column `a` to every later column.
fn longest_from(a: usize, n: usize, cons: &[(usize, usize, i64)]) -> Vec<Option<i64>> {
    let mut dist: Vec<Option<i64>> = vec![None; n];
    dist[a] = Some(0);
    for c in a + 1..n {
        for &(p, q, d) in cons {
            if q == c {
                if let Some(dp) = dist[p] {
                    dist[c] = Some(dist[c].map_or(dp + d, |v: i64| v.max(dp + d)));
                }
            }
        }
    }
    dist
}

/// Diffusion-level lower bound of a candidate: (output diffusion
/// capacitance yF, sites). Routing can only add to each.
pub fn lower_bound(c: &Candidate, d: &Diffusion, nl: &Netlist, r: &Rules) -> (i64, i64) {
    let n = c.columns();
    let (cons, left, right) = row_constraints(c, d, r);
    let mut x = left.clone();
    for col in 1..n {
        for &(p, q, dd) in &cons {
            if q == col {
                x[col] = x[col].max(x[p] + dd);
            }
        }
    }
    let width = (0..n).map(|col| x[col] + right[col]).max().unwrap_or(0);
    let sites = (width + r.site - 1) / r.site;
    let outputs = nl.outputs();
    let mut cap = 0;
    for jn in &d.junctions {
        if !outputs.contains(&jn.net) {
            continue;
        }
        let h = jn.height();
        let (ext, sides) = match jn.at {
            At::Between(a, b) => (longest_from(a, n, &cons)[b].unwrap() - r.l, (jn.w_left.unwrap() - jn.w_right.unwrap()).abs()),
            At::Left(_) | At::Right(_) => (r.end_extent(jn.row), h),
        };
        cap += r.diff_cap(jn.row, ext, h, sides);
    }
    (cap, sites)
}

/// Set z3's random seeds (process-wide parameters) under a lock, only when
/// they change, so that solves in several threads do not race on them.
fn seed(v: u32) {
    static SEED: std::sync::Mutex<Option<u32>> = std::sync::Mutex::new(None);
    let mut cur = SEED.lock().unwrap_or_else(|e| e.into_inner());
    if *cur != Some(v) {
        z3::set_global_param("smt.random_seed", &v.to_string());
        z3::set_global_param("sat.random_seed", &v.to_string());
        *cur = Some(v);
    }
}

/// Run `f` in a new z3 context, so that no state of an earlier solve in
/// this thread (term ids, caches) can change the answer.
fn fresh<R: Send + Sync>(f: impl FnOnce() -> R + Send + Sync) -> R {
    z3::with_z3_config(&z3::Config::new(), f)
}

/// Pose the candidates to z3 in batches, best lower bound first; stop once
/// no remaining candidate's lower bound can beat the best solution found.
pub fn solve(nl: &Netlist, fingers: &[Finger], cands: &[Candidate], r: &Rules, cfg: &SolveConfig) -> Result<(Solution, SolveStats), PlaceError> {
    let t0 = Instant::now();
    let u = units(r, &nl.cell)?;
    if u.ys.is_empty() {
        return Err(PlaceError::Infeasible { cell: nl.cell.clone(), what: "the row template has no channel track between the rows".into() });
    }
    let mut stats = SolveStats { candidates: cands.len(), ..Default::default() };
    let mut ranked: Vec<(Candidate, Diffusion, (i64, i64))> = cands.iter().map(|c| {
        let d = diffusion(c, nl, fingers);
        let lb = lower_bound(c, &d, nl, r);
        (c.clone(), d, lb)
    }).collect();
    // Stable: ties keep the enumeration order.
    ranked.sort_by_key(|(_, _, lb)| *lb);
    let mut best: Option<Solution> = None;
    let mut i = 0;
    while i < ranked.len() {
        if let Some(b) = &best {
            // Later candidates cannot beat the best in (diffusion
            // capacitance, sites); equal bounds may still route with less
            // output li1.
            if ranked[i].2 > (b.cost.diff_cap, b.cost.sites) {
                break;
            }
        }
        let end = (i + cfg.batch.max(1)).min(ranked.len());
        let batch: Vec<(Candidate, Diffusion)> = ranked[i..end].iter().map(|(c, d, _)| (c.clone(), d.clone())).collect();
        // First at the batch's least diffusion lower bound; when routing
        // cannot meet it, minimise instead.
        let target = ranked[i..end].iter().map(|(_, _, lb)| lb.0).min();
        let mut got = None;
        // Rows only (the brute-force comparison) always minimises outright,
        // so an encoding that allowed too little would show as a smaller cost.
        if target.is_some() && cfg.routing {
            got = fresh(|| solve_batch(nl, fingers, &batch, r, &u, cfg, target, &mut stats))?;
        }
        if got.is_none() {
            got = fresh(|| solve_batch(nl, fingers, &batch, r, &u, cfg, None, &mut stats))?;
        }
        if let Some(s) = got {
            if best.as_ref().is_none_or(|b| s.cost < b.cost) {
                best = Some(s);
            }
        }
        i = end;
    }
    stats.wall_ms = t0.elapsed().as_millis() as u64;
    best.map(|b| (b, stats)).ok_or_else(|| PlaceError::Infeasible {
        cell: nl.cell.clone(),
        what: format!("none of {} candidate orders can be placed and routed in the row template", cands.len()),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fold::{fold, FoldLimits};
    use crate::netlist::testnets::*;
    use crate::order::{candidates, total_breaks};
    use bract_plan::Geom;
    use bract_tech::Tech;

    fn rules() -> Rules {
        let t = Tech::load_default().unwrap();
        Rules::new(&Geom::new(&t), &t)
    }

    fn prep(c: &bract_spice::Subckt, r: &Rules) -> (Netlist, Vec<Finger>, Vec<Candidate>) {
        let nl = Netlist::from_subckt(c).unwrap();
        let lim = FoldLimits { max_w_p: r.w_max[0], max_w_n: r.w_max[1], w_min: r.w_min, grid: r.grid };
        let f = fold(&nl, &lim).unwrap();
        let v = candidates(&nl, &f).unwrap();
        (nl, f, v)
    }

    #[test]
    fn inverter_bound_and_solution() {
        let r = rules();
        let (nl, f, v) = prep(&inv(), &r);
        let d = diffusion(&v[0], &nl, &f);
        // Output ends at their least extent (gc - L/2 + contact to edge)
        // by w: P 260 x 1120 nm, N 265 x 740 nm, edges 2 x 260 + 1120 and
        // 2 x 265 + 740 nm; 215 + 162 + 237 + 41 aF.
        let (ep, en) = (r.end_extent(Kind::P), r.end_extent(Kind::N));
        assert_eq!((ep, en), (260, 265));
        let c = r.diff_cap(Kind::P, ep, 1120, 1120) + r.diff_cap(Kind::N, en, 740, 740);
        assert_eq!(c, 738 * 260 * 1120 + 98890 * 1640 + 1209 * 265 * 740 + 32300 * 1270);
        assert_eq!(lower_bound(&v[0], &d, &nl, &r), (c, 2));
        let (s, st) = solve(&nl, &f, &v, &r, &SolveConfig::default()).unwrap();
        assert_eq!((s.cost.diff_cap, s.cost.sites), (c, 2));
        assert!(st.posed >= 1 && st.decisions > 0);
        // The gate sits where both rows' ends allow, on the grid.
        assert!(s.x[0] >= r.edge_fet(Kind::N) && s.x[0] % r.grid == 0);
        let pins: Vec<Option<usize>> = s.routes.iter().map(|rt| rt.track).collect();
        assert_eq!(pins.len(), 2);
        assert_ne!(pins[0], pins[1]);
    }

    #[test]
    fn nand2_row_constraints() {
        let r = rules();
        let (nl, f, v) = prep(&nand2(), &r);
        let c = v.iter().find(|c| total_breaks(c) == 0).unwrap();
        let d = diffusion(c, &nl, &f);
        let (cons, left, right) = row_constraints(c, &d, &r);
        // Between the two gates: stripes (360), the P Y contact (2 x 210),
        // the uncontacted N stack node (360).
        let mut between: Vec<i64> = cons.iter().filter(|&&(a, b, _)| (a, b) == (0, 1)).map(|c| c.2).collect();
        between.sort();
        assert_eq!(between, vec![r.pitch_bare(), r.pitch_bare(), r.pitch_contacted(Kind::P)]);
        assert_eq!((left[0], right[1]), (r.edge_fet(Kind::N), r.edge_fet(Kind::N)));
        assert_eq!(lower_bound(c, &d, &nl, &r).1, 3);
    }

    #[test]
    fn too_narrow_or_no_channel_is_a_typed_error() {
        let r = rules();
        let (nl, f, v) = prep(&inv(), &r);
        let e = solve(&nl, &f, &v, &r, &SolveConfig { max_sites: Some(1), ..Default::default() }).unwrap_err();
        assert!(matches!(e, PlaceError::Infeasible { .. }), "{e}");
        assert!(e.to_string().contains("none of 2 candidate orders"), "{e}");
        // Just inside: two sites are enough.
        assert!(solve(&nl, &f, &v, &r, &SolveConfig { max_sites: Some(2), ..Default::default() }).is_ok());
        let mut r0 = r.clone();
        r0.channel_y.clear();
        let e = solve(&nl, &f, &v, &r0, &SolveConfig::default()).unwrap_err();
        assert!(e.to_string().contains("no channel track"), "{e}");
        let mut r1 = r.clone();
        r1.li_edge += 1;
        let e = solve(&nl, &f, &v, &r1, &SolveConfig::default()).unwrap_err();
        assert!(e.to_string().contains("off the 5 nm grid"), "{e}");
    }

    #[test]
    fn a_tiny_resource_limit_is_a_typed_error() {
        let r = rules();
        let (nl, f, v) = prep(&nand2(), &r);
        let e = solve(&nl, &f, &v, &r, &SolveConfig { rlimit: 1, ..Default::default() }).unwrap_err();
        assert!(matches!(e, PlaceError::SolverUnknown { .. }), "{e}");
    }

    #[test]
    fn deterministic() {
        let r = rules();
        let (nl, f, v) = prep(&nand2(), &r);
        let (a, sa) = solve(&nl, &f, &v, &r, &SolveConfig::default()).unwrap();
        let (b, sb) = solve(&nl, &f, &v, &r, &SolveConfig::default()).unwrap();
        assert_eq!(a, b);
        assert_eq!((sa.conflicts, sa.decisions), (sb.conflicts, sb.decisions));
    }
}
