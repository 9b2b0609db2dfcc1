//! The routing of one [`Grid`] posed to z3 (its SAT core: the model is
//! Boolean, the optional ranks bit-vectors).
//!
//! One Boolean per (element, net it may carry). Clauses: an element carries
//! at most one net; a link carries a net only where its nodes do; every
//! diffusion contact has a cut, every gate one poly contact, every signal
//! port a pin element; the conflicts of the grid (one net only, or never
//! both); a used node that carries no pin has two used links of its net
//! and one that does has one (no dead ends: a routing with them stays one
//! without them).
//!
//! Connectivity is exact, first by lazy cuts (as for the Steiner tree
//! problem): after each answer every net's used links are joined into
//! components; a component that holds some of the net's terminals but not
//! all must be left by a used link of that net, and one that holds none but
//! carries the net's pin must either drop that pin or be left. Each such
//! clause holds for every connected routing, so an unsat is final. When
//! `lazy_rounds` rounds do not settle it, a second model poses it whole:
//! per net a tree of parent links of rising rank to a root.
//!
//! Objective ([`route`] with `optimise`): first the cut levels of the
//! diffusion contacts left without a cut (contact resistance), then the li1
//! each element adds summed over the output nets (their capacitance), then
//! over every element (with the poly bars): each bound lowered below the last answer
//! until a probe is unsat (the least), runs out of its resource count, or
//! `descents` probes were made (counts); the best answer found stands.

use crate::grid::{ElemKind, Grid, Vertex};
use crate::RouteError;
use z3::ast::{Bool, BV};
use z3::{Params, SatResult, Solver};

/// Solver settings. Limits are counts, never seconds.
#[derive(Debug, Clone, Copy)]
pub struct ModelConfig {
    /// `smt.random_seed` and `sat.random_seed`.
    pub seed: u32,
    /// z3 resource limit of one model (`rlimit`).
    pub rlimit: u32,
    /// Most rounds of lazy cuts before the tree is posed, and with it.
    pub lazy_rounds: usize,
    pub tree_rounds: usize,
    /// Most improving probes per objective level, and the z3 resource
    /// count of each.
    pub descents: usize,
    pub probe_rlimit: u32,
    /// Most lazy rounds of one probe.
    pub probe_rounds: usize,
    /// z3 resource count of the tree model; a placement it cannot decide
    /// within it is taken as not routing ([`ModelStats::undecided`]).
    pub tree_rlimit: u32,
}

impl Default for ModelConfig {
    fn default() -> Self {
        ModelConfig { seed: 0, rlimit: 200_000_000, lazy_rounds: 80, tree_rounds: 50, descents: 6, probe_rlimit: 20_000_000, probe_rounds: 20, tree_rlimit: 5_000_000 }
    }
}

/// What routings cost the solver.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct ModelStats {
    pub checks: u64,
    pub conflicts: u64,
    pub cuts: u64,
    /// Placements the tree model could not decide within its count.
    pub undecided: u64,
}

/// A routing: the net of every element (None: unused).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Routing {
    pub net: Vec<Option<usize>>,
}

/// Route `grid`: `Ok(None)` when it cannot be routed (or the tree model
/// cannot decide within its count); with `optimise` the routing of fewest
/// empty cut levels, then least output li1, then least li1 in all (module
/// notes).
pub fn route(grid: &Grid, cell: &str, optimise: bool, cfg: &ModelConfig, stats: &mut ModelStats) -> Result<Option<Routing>, RouteError> {
    // A new z3 context per routing, so that nothing of an earlier one in
    // this thread (term ids, caches) can change the answer.
    z3::with_z3_config(&z3::Config::new(), || route_in_context(grid, cell, optimise, cfg, stats))
}

fn route_in_context(grid: &Grid, cell: &str, optimise: bool, cfg: &ModelConfig, stats: &mut ModelStats) -> Result<Option<Routing>, RouteError> {
    for tree in [false, true] {
        let m = Model::new(grid, cell, tree, cfg)?;
        let rounds = if tree { cfg.tree_rounds } else { cfg.lazy_rounds };
        if tree {
            // The whole tree is large: its own resource count.
            let mut p = Params::new();
            p.set_u32("rlimit", cfg.tree_rlimit);
            m.solver.set_params(&p);
        }
        let first = match m.settle(&[], rounds, stats) {
            Ok(Answer::Unsat) => return Ok(None),
            Ok(Answer::Unsettled) => continue,
            Ok(Answer::Routed(r)) => r,
            // Undecided within the count: taken as not routing, and counted.
            Err(RouteError::SolverUnknown { .. }) if tree => {
                stats.undecided += 1;
                return Ok(None);
            }
            Err(e) => return Err(e),
        };
        if !optimise {
            return Ok(Some(first));
        }
        // Each level lowered below the last answer's cost, each probe with
        // the smaller resource count `probe_rlimit`: a probe that routes
        // gives the new best, one that is unsat (the least is reached) or
        // runs out ends the level; at most `descents` probes.
        let mut p = Params::new();
        p.set_u32("rlimit", cfg.probe_rlimit);
        m.solver.set_params(&p);
        let mut best = first;
        for level in [Level::Cuts, Level::Output, Level::Total] {
            let mut bound = m.cost(&best, level);
            for k in 0..cfg.descents {
                if bound == 0 {
                    break;
                }
                let lit = Bool::new_const(format!("bound{}_{k}", level as usize));
                m.solver.assert(&lit.implies(m.cost_below(level, bound)));
                match m.settle(&[lit], cfg.probe_rounds, stats) {
                    Ok(Answer::Routed(r)) => {
                        bound = m.cost(&r, level);
                        best = r;
                    }
                    Ok(_) | Err(RouteError::SolverUnknown { .. }) => break,
                    Err(e) => return Err(e),
                }
            }
            // Keep this level's least while the next is lowered.
            m.solver.assert(&m.cost_below(level, bound + 1));
        }
        return Ok(Some(best));
    }
    Err(RouteError::SolverUnknown { cell: cell.into(), reason: format!("connectivity not settled after {} + {} rounds", cfg.lazy_rounds, cfg.tree_rounds) })
}

enum Answer {
    Unsat,
    Routed(Routing),
    Unsettled,
}

struct Model<'a> {
    grid: &'a Grid,
    cell: &'a str,
    solver: Solver,
    /// u[e][k]: element e carries its k-th allowed net.
    u: Vec<Vec<Bool>>,
    used: Vec<Bool>,
}

impl<'a> Model<'a> {
    fn var(&self, e: usize, n: usize) -> Option<&Bool> {
        self.grid.elems[e].nets.iter().position(|&m| m == n).map(|k| &self.u[e][k])
    }

    /// The model of the module notes.
    fn new(grid: &'a Grid, cell: &'a str, tree: bool, cfg: &ModelConfig) -> Result<Model<'a>, RouteError> {
        crate::seed(cfg.seed);
        let mut p = Params::new();
        p.set_u32("rlimit", cfg.rlimit);
        let solver = Solver::new_for_logic(if tree { "QF_BV" } else { "QF_FD" }).unwrap_or_default();
        solver.set_params(&p);
        let ne = grid.elems.len();
        let u: Vec<Vec<Bool>> = (0..ne).map(|e| grid.elems[e].nets.iter().map(|n| Bool::new_const(format!("u{e}_{n}"))).collect()).collect();
        let used: Vec<Bool> = (0..ne).map(|e| match u[e].len() {
            0 => Bool::from_bool(false),
            1 => u[e][0].clone(),
            _ => {
                let v = Bool::new_const(format!("used{e}"));
                solver.assert(&v.iff(Bool::or(&u[e])));
                for a in 0..u[e].len() {
                    for b in a + 1..u[e].len() {
                        solver.assert(&Bool::or(&[u[e][a].not(), u[e][b].not()]));
                    }
                }
                v
            }
        }).collect();
        let m = Model { grid, cell, solver, u, used };
        m.pose(tree)?;
        Ok(m)
    }

    /// Pose every clause; unroutable when some terminal or pin has no
    /// element at all.
    fn pose(&self, tree: bool) -> Result<(), RouteError> {
        let (grid, s) = (self.grid, &self.solver);
        let u = &self.u;
        // Links use their nodes.
        for (e, el) in grid.elems.iter().enumerate() {
            for v in [Some(el.a), el.b].into_iter().flatten() {
                if let Vertex::Node(k) = v {
                    if k == e {
                        continue;
                    }
                    for (i, &n) in el.nets.iter().enumerate() {
                        match self.var(k, n) {
                            Some(nv) => s.assert(&u[e][i].implies(nv)),
                            None => s.assert(&u[e][i].not()),
                        }
                    }
                }
            }
        }
        // Every terminal reached; every pin net has a pin.
        for (t, term) in grid.terms.iter().enumerate() {
            if matches!(term.kind, crate::grid::TermKind::Rail) {
                continue;
            }
            let opts: Vec<Bool> = grid.elems.iter().enumerate().filter(|(_, el)| el.b == Some(Vertex::Term(t))).filter_map(|(e, _)| self.var(e, term.net).cloned()).collect();
            if opts.is_empty() {
                let what = format!("{} of {} has no cut or poly contact position", term_name(grid, t), grid.nets[term.net].name);
                return Err(RouteError::Unroutable { cell: self.cell.into(), what });
            }
            s.assert(&Bool::or(&opts));
            // One poly contact per gate (two gates may share one).
            if matches!(term.kind, crate::grid::TermKind::Gate(_)) {
                for a in 0..opts.len() {
                    for b in a + 1..opts.len() {
                        s.assert(&Bool::or(&[opts[a].not(), opts[b].not()]));
                    }
                }
            }
        }
        for (n, net) in grid.nets.iter().enumerate() {
            if net.pin {
                let opts: Vec<Bool> = grid.elems.iter().enumerate().filter(|(_, el)| !el.pins.is_empty()).filter_map(|(e, _)| self.var(e, n).cloned()).collect();
                if opts.is_empty() {
                    return Err(RouteError::Unroutable { cell: self.cell.into(), what: format!("pin {} has no li1 over a grid point", net.name) });
                }
                s.assert(&Bool::or(&opts));
            }
        }
        for c in &grid.conflicts {
            if c.same_net_ok {
                for (i, &n) in grid.elems[c.a].nets.iter().enumerate() {
                    let mut cl = vec![u[c.a][i].not(), self.used[c.b].not()];
                    cl.extend(self.var(c.b, n).cloned());
                    s.assert(&Bool::or(&cl));
                }
            } else {
                s.assert(&Bool::or(&[self.used[c.a].not(), self.used[c.b].not()]));
            }
        }
        let nn = grid.xs.len() * grid.ys.len();
        let nv = nn + grid.terms.len();
        let vid = |v: Vertex| match v {
            Vertex::Node(k) => k,
            Vertex::Term(t) => nn + t,
        };
        let mut links_at: Vec<Vec<usize>> = vec![Vec::new(); nv];
        for (e, el) in grid.elems.iter().enumerate() {
            if let Some(b) = el.b {
                links_at[vid(el.a)].push(e);
                links_at[vid(b)].push(e);
            }
        }
        // No dead ends: a used node has two used links of its net, or one
        // when one of its links carries the net's pin.
        for k in 0..nn {
            for (i, &n) in grid.elems[k].nets.iter().enumerate() {
                let links: Vec<(usize, Bool)> = links_at[k].iter().filter_map(|&e| self.var(e, n).map(|b| (e, b.clone()))).collect();
                let all: Vec<Bool> = links.iter().map(|l| l.1.clone()).collect();
                s.assert(&u[k][i].implies(Bool::or(&all)));
                let pin_here: Vec<Bool> = links.iter().filter(|(e, _)| !grid.elems[*e].pins.is_empty()).map(|l| l.1.clone()).chain(
                    (!grid.elems[k].pins.is_empty()).then(|| u[k][i].clone())).collect();
                for (j, (_, b)) in links.iter().enumerate() {
                    let mut cl = vec![u[k][i].not(), b.not()];
                    cl.extend(links.iter().enumerate().filter(|&(q, _)| q != j).map(|(_, l)| l.1.clone()));
                    cl.extend(pin_here.iter().cloned());
                    s.assert(&Bool::or(&cl));
                }
            }
        }
        if tree {
            let rank_bits = (usize::BITS - nv.leading_zeros()).max(1);
            for n in 0..grid.nets.len() {
                let Some(root_t) = grid.terms_of(n).next() else { continue };
                let root = nn + root_t;
                let rank: Vec<Option<BV>> = (0..nv).map(|v| {
                    let mine = if v < nn { grid.elems[v].nets.contains(&n) } else { grid.terms[v - nn].net == n };
                    mine.then(|| BV::new_const(format!("r{n}_{v}"), rank_bits))
                }).collect();
                let mut into: Vec<Vec<Bool>> = vec![Vec::new(); nv];
                for (e, el) in grid.elems.iter().enumerate() {
                    let (Some(b), Some(ue)) = (el.b, self.var(e, n)) else { continue };
                    let (va, vb) = (vid(el.a), vid(b));
                    for (from, to) in [(va, vb), (vb, va)] {
                        let (Some(rf), Some(rt)) = (&rank[from], &rank[to]) else { continue };
                        if to == root {
                            continue;
                        }
                        let d = Bool::new_const(format!("d{n}_{e}_{to}"));
                        s.assert(&d.implies(ue));
                        s.assert(&d.implies(rf.bvult(rt)));
                        into[to].push(d);
                    }
                }
                for v in 0..nv {
                    if v == root || rank[v].is_none() {
                        continue;
                    }
                    let used_v = if v < nn { self.var(v, n).cloned().unwrap() } else { Bool::from_bool(true) };
                    if into[v].is_empty() {
                        s.assert(&used_v.not());
                    } else {
                        s.assert(&used_v.implies(Bool::or(&into[v])));
                    }
                }
            }
        }
        Ok(())
    }

    /// Check under `assume`, adding lazy cuts until the answer is connected.
    fn settle(&self, assume: &[Bool], rounds: usize, stats: &mut ModelStats) -> Result<Answer, RouteError> {
        for _ in 0..rounds {
            stats.checks += 1;
            let res = self.solver.check_assumptions(assume);
            stats.conflicts += conflicts(&self.solver);
            match res {
                SatResult::Unsat => return Ok(Answer::Unsat),
                SatResult::Unknown => {
                    return Err(RouteError::SolverUnknown { cell: self.cell.into(), reason: self.solver.get_reason_unknown().unwrap_or_default() });
                }
                SatResult::Sat => {}
            }
            let m = self.solver.get_model().ok_or_else(|| RouteError::SolverUnknown { cell: self.cell.into(), reason: "no model".into() })?;
            let on = |b: &Bool| m.eval(b, true).and_then(|v| v.as_bool()) == Some(true);
            // An element's nets are asked only when it is used.
            let net: Vec<Option<usize>> = (0..self.u.len()).map(|e| {
                if self.u[e].is_empty() || !on(&self.used[e]) {
                    return None;
                }
                self.u[e].iter().position(on).map(|k| self.grid.elems[e].nets[k])
            }).collect();
            let cuts = connectivity_cuts(self.grid, &net);
            if cuts.is_empty() {
                return Ok(Answer::Routed(Routing { net }));
            }
            for (n, leave, drop) in cuts {
                stats.cuts += 1;
                let mut cl: Vec<Bool> = leave.iter().filter_map(|&e| self.var(e, n).cloned()).collect();
                cl.extend(drop.iter().filter_map(|&e| self.var(e, n).map(|b| b.not())));
                self.solver.assert(&Bool::or(&cl));
            }
        }
        Ok(Answer::Unsettled)
    }

    /// Weighted literals of an objective level, each counted when true.
    fn terms(&self, level: Level) -> Vec<(Bool, i32)> {
        let mut v = Vec::new();
        match level {
            Level::Cuts => {
                // A cut level of a contact that none of its pads uses.
                let mut slots: Vec<(usize, usize)> = Vec::new();
                for el in &self.grid.elems {
                    if let ElemKind::Cut { term, y, .. } = el.kind {
                        if !slots.contains(&(term, y)) {
                            slots.push((term, y));
                        }
                    }
                }
                for (term, y) in slots {
                    let n = self.grid.terms[term].net;
                    let pads: Vec<Bool> = self.grid.elems.iter().enumerate()
                        .filter(|(_, el)| matches!(el.kind, ElemKind::Cut { term: t, y: l, .. } if t == term && l == y))
                        .filter_map(|(e, _)| self.var(e, n).cloned()).collect();
                    v.push((Bool::or(&pads).not(), 1));
                }
            }
            Level::Output | Level::Total => {
                for (e, el) in self.grid.elems.iter().enumerate() {
                    let poly = if level == Level::Total { el.poly.map_or(0, |p| p.area() / UNIT) } else { 0 };
                    let w = weight(self.grid, e) + poly;
                    for &n in &el.nets {
                        if (level == Level::Total || self.grid.nets[n].output) && w > 0 {
                            v.push((self.var(e, n).unwrap().clone(), w as i32));
                        }
                    }
                }
            }
        }
        v
    }

    fn cost(&self, r: &Routing, level: Level) -> i64 {
        match level {
            Level::Cuts => missing_cuts(self.grid, &r.net) as i64,
            _ => {
                let mut c = 0;
                for (e, el) in self.grid.elems.iter().enumerate() {
                    let Some(n) = r.net[e] else { continue };
                    let poly = if level == Level::Total { el.poly.map_or(0, |p| p.area() / UNIT) } else { 0 };
                    if level == Level::Total || self.grid.nets[n].output {
                        c += weight(self.grid, e) + poly;
                    }
                }
                c
            }
        }
    }

    /// The level's weighted sum below `bound`.
    fn cost_below(&self, level: Level, bound: i64) -> Bool {
        let terms = self.terms(level);
        let refs: Vec<(&Bool, i32)> = terms.iter().map(|(b, w)| (b, *w)).collect();
        Bool::pb_le(&refs, (bound - 1).clamp(0, i32::MAX as i64) as i32)
    }
}

/// The objective's levels, in order: cut levels left empty, output li1,
/// total li1 (with the poly bars).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Level {
    Cuts,
    Output,
    Total,
}

/// Cut levels of the contacts that no used pad covers.
pub fn missing_cuts(grid: &Grid, net: &[Option<usize>]) -> usize {
    let mut slots: Vec<((usize, usize), bool)> = Vec::new();
    for (e, el) in grid.elems.iter().enumerate() {
        if let ElemKind::Cut { term, y, .. } = el.kind {
            let on = net[e].is_some();
            match slots.iter_mut().find(|s| s.0 == (term, y)) {
                Some(s) => s.1 |= on,
                None => slots.push(((term, y), on)),
            }
        }
    }
    slots.iter().filter(|s| !s.1).count()
}

fn conflicts(s: &Solver) -> u64 {
    s.get_statistics()
        .entries()
        .filter(|e| e.key == "conflicts" || e.key.ends_with(" conflicts"))
        .map(|e| match e.value {
            z3::StatisticsValue::UInt(v) => v as u64,
            z3::StatisticsValue::Double(d) => d as u64,
        })
        .sum()
}

/// Area unit of the objective's weights, nm^2 (10 nm of li.1-wide li1).
const UNIT: i64 = 1700;

/// Objective weight of an element: the li1 it adds in [`UNIT`]s, a node
/// its square.
fn weight(grid: &Grid, e: usize) -> i64 {
    let el = &grid.elems[e];
    match el.kind {
        ElemKind::Node { .. } => el.li.area() / UNIT,
        _ => el.cost / UNIT,
    }
}

fn term_name(grid: &Grid, t: usize) -> String {
    match grid.terms[t].kind {
        crate::grid::TermKind::Contact(row, ri, ci) => format!("{row:?} contact {ci} of region {ri}"),
        crate::grid::TermKind::Gate(i) => format!("gate {i}"),
        crate::grid::TermKind::Rail => "rail".into(),
    }
}

/// The cut clauses of one answer: (net, links of which one must be used,
/// elements of which one must be dropped). Empty when every net is
/// connected and carries its pin on its terminals' component.
pub fn connectivity_cuts(grid: &Grid, net: &[Option<usize>]) -> Vec<(usize, Vec<usize>, Vec<usize>)> {
    let nn = grid.ys.len() * grid.xs.len();
    let nv = nn + grid.terms.len();
    let vid = |v: Vertex| match v {
        Vertex::Node(k) => k,
        Vertex::Term(t) => nn + t,
    };
    let mut out = Vec::new();
    for n in 0..grid.nets.len() {
        let mut parent: Vec<usize> = (0..nv).collect();
        fn find(p: &mut [usize], mut x: usize) -> usize {
            while p[x] != x {
                p[x] = p[p[x]];
                x = p[x];
            }
            x
        }
        let mut on = vec![false; nv];
        for t in grid.terms_of(n) {
            on[nn + t] = true;
        }
        for (e, el) in grid.elems.iter().enumerate() {
            if net[e] != Some(n) {
                continue;
            }
            on[vid(el.a)] = true;
            if let Some(b) = el.b {
                on[vid(b)] = true;
                let (ra, rb) = (find(&mut parent, vid(el.a)), find(&mut parent, vid(b)));
                if ra != rb {
                    parent[ra] = rb;
                }
            }
        }
        let terms: Vec<usize> = grid.terms_of(n).map(|t| nn + t).collect();
        let roots: Vec<usize> = (0..nv).map(|v| find(&mut parent, v)).collect();
        let mut comps: Vec<usize> = (0..nv).filter(|&v| on[v]).map(|v| roots[v]).collect();
        comps.sort();
        comps.dedup();
        let term_roots: Vec<usize> = terms.iter().map(|&t| roots[t]).collect();
        for &c in &comps {
            let has_term = term_roots.contains(&c);
            let all_terms = term_roots.iter().all(|&r| r == c);
            let pins: Vec<usize> = (0..grid.elems.len())
                .filter(|&e| net[e] == Some(n) && !grid.elems[e].pins.is_empty() && roots[vid(grid.elems[e].a)] == c)
                .collect();
            let need = (has_term && !all_terms) || (!has_term && !pins.is_empty());
            if !need {
                continue;
            }
            let leave: Vec<usize> = grid.elems.iter().enumerate()
                .filter(|(_, el)| el.nets.contains(&n))
                .filter_map(|(e, el)| {
                    let b = el.b?;
                    let (ia, ib) = (roots[vid(el.a)] == c && on[vid(el.a)], roots[vid(b)] == c && on[vid(b)]);
                    (ia != ib).then_some(e)
                })
                .collect();
            out.push((n, leave, if has_term { Vec::new() } else { pins }));
        }
    }
    out
}
