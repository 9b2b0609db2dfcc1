//! The routing of one [`Grid`] posed to z3 (its SAT core: the model is
//! Boolean throughout).
//!
//! One Boolean per (element, net it may carry). Clauses: an element carries
//! at most one net; a link carries a net only where its nodes do; every
//! diffusion contact has a cut, every gate one poly contact, every signal
//! port a pin element; the conflicts of the grid (one net only, or never
//! both).
//!
//! Connectivity is exact and local, as paths of commodities: each net has a
//! root (a supply net its rail, another its first terminal) and one
//! commodity per other terminal, plus one for its pin. A commodity is a
//! set of links of its net in which its two ends have degree one and every
//! other vertex degree zero or two, so it holds a path from the root to its
//! sink (a pin commodity ends through a virtual link at either end of a
//! used pin element). An element carries a net only on some path of that
//! net's commodities, so a net is the union of paths from its root:
//! connected, with no dead end but its terminals and pin. Every connected routing contains such paths, so an unsat is
//! final. Paths may pass through a diffusion contact (its cuts join in the
//! diffusion) or a rail.
//!
//! Objective ([`route`] with `optimise`): first the cut levels of the
//! diffusion contacts left without a cut (contact resistance), then the li1
//! each element adds summed over the output nets (their capacitance), then
//! over every element (with the poly bars): each level by descent from the
//! best answer's cost, each probe asking for any answer below it (the cut
//! levels first ask for none empty), a probe that is unsat or runs out of
//! its resource count ending the level, for at most `descents` probes
//! (counts); the best answer found stands.
//! Pieces of a net that reach none of its terminals (cycles the paths
//! allow) are dropped from every answer.
//!
//! Two solvers: whether a placement routes is asked of z3's SAT tactic
//! after a simplify pass (most placements tried do not route, and the
//! incremental solver's preprocessing costs several times the search),
//! first of the model without its paths, which most placements that do
//! not route already fail;
//! the objective of one that routes is lowered on the incremental QF_FD
//! solver, where each probe adds only its bound. Each solver has a z3
//! context of its own: z3 counts resources per context, and a shared one
//! let the feasibility check's work change the probes' answers.

use crate::grid::{ElemKind, Grid, Vertex};
use crate::RouteError;
use z3::ast::Bool;
use z3::{Params, SatResult, Solver};

/// Solver settings. Limits are counts, never seconds; `rlimit`,
/// `descents` and `probe_rlimit` come from the template's `[route]`
/// ([`ModelConfig::new`]).
#[derive(Debug, Clone, Copy)]
pub struct ModelConfig {
    /// `smt.random_seed` and `sat.random_seed`.
    pub seed: u32,
    /// z3 resource limit of the first check (`rlimit`); a placement it
    /// cannot decide within it is [`RouteError::SolverUnknown`].
    pub rlimit: u32,
    /// Most improving probes per objective level, and the z3 resource
    /// count of each.
    pub descents: usize,
    pub probe_rlimit: u32,
    /// Conflicts before the feasibility check's SAT solver first
    /// simplifies its clauses (`simplify.delay`): a placement is decided
    /// in a few thousand, and the simplification cost more than it saved
    /// (an AOI21_X1 placement that does not route: 0.32 s against 0.10 s).
    /// Not on the incremental solver: there it left the objective worse.
    pub simplify_delay: u32,
    /// Ask the model without its paths first ([`feasible`]); off only to
    /// check that the answer is the same without it.
    pub unplaced_first: bool,
}

impl ModelConfig {
    /// The solver settings of the template `t`: its `[route]` counts, seed 0.
    pub fn new(t: &bract_tech::Tech) -> Self {
        let r = &t.route;
        ModelConfig {
            seed: 0,
            rlimit: r.rlimit,
            descents: r.descents as usize,
            probe_rlimit: r.probe_rlimit,
            simplify_delay: 100_000,
            unplaced_first: true,
        }
    }
}

/// What routings cost the solver.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct ModelStats {
    pub checks: u64,
    pub conflicts: u64,
    /// Placements the solver could not decide within its count.
    pub undecided: u64,
    /// Placements the model without paths refused.
    pub unplaced: u64,
}

/// A routing: the net of every element (None: unused).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Routing {
    pub net: Vec<Option<usize>>,
}

/// Route `grid`: `Ok(None)` when it cannot be routed; with `optimise` the
/// routing of fewest empty cut levels, then least output li1, then least
/// li1 in all (module notes).
pub fn route(grid: &Grid, cell: &str, optimise: bool, cfg: &ModelConfig, stats: &mut ModelStats) -> Result<Option<Routing>, RouteError> {
    // A new z3 context for each solver, so that nothing of an earlier one
    // in this thread (term ids, caches, the resource count, which z3 keeps
    // per context) can change the answer.
    let fresh = || z3::Config::new();
    let Some(first) = z3::with_z3_config(&fresh(), || feasible(grid, cell, cfg, stats))? else { return Ok(None) };
    if !optimise {
        return Ok(Some(first));
    }
    z3::with_z3_config(&fresh(), || optimised(grid, cell, cfg, stats, first)).map(Some)
}

/// Whether `grid` routes, on z3's SAT tactic after one simplify pass:
/// most placements tried do not route, and the incremental solver's
/// preprocessing costs several times the search that proves it.
/// The model without its paths is asked first, in a context of its own:
/// when the terminals, pins and conflicts alone cannot be met, nothing
/// routes. Most placements that do not route fail there, in a few
/// conflicts, and the model without paths is a fifth of the clauses
/// (XOR2: ten of thirteen placements that do not route at 7 sites).
fn feasible(grid: &Grid, cell: &str, cfg: &ModelConfig, stats: &mut ModelStats) -> Result<Option<Routing>, RouteError> {
    let placed = !cfg.unplaced_first || z3::with_z3_config(&z3::Config::new(), || -> Result<bool, RouteError> {
        let m = Model::new(grid, cell, cfg, Engine::Once, false)?;
        stats.checks += 1;
        let res = m.solver.check();
        stats.conflicts += conflicts(&m.solver);
        Ok(res != SatResult::Unsat)
    })?;
    if !placed {
        stats.unplaced += 1;
        return Ok(None);
    }
    let m = Model::new(grid, cell, cfg, Engine::Once, true)?;
    m.check(&[], stats).inspect_err(|_| stats.undecided += 1)
}

/// The objective's least from `first` (a routing of `grid`), on the
/// incremental solver.
fn optimised(grid: &Grid, cell: &str, cfg: &ModelConfig, stats: &mut ModelStats, first: Routing) -> Result<Routing, RouteError> {
    // The objective on the incremental solver: its first check (known
    // to route) takes the preprocessing, each probe then only its bound.
    // Should it not decide within its count, the first answer stands.
    let m = Model::new(grid, cell, cfg, Engine::Incremental, true)?;
    let mut best = match m.check(&[], stats) {
        Ok(Some(r)) => r,
        Ok(None) | Err(RouteError::SolverUnknown { .. }) => return Ok(first),
        Err(e) => return Err(e),
    };
    // Each level descends from the best answer's cost (hi), every probe
    // with the resource count `probe_rlimit`. The first probe of the cut
    // levels asks for every level whole (the least, and most often met);
    // every other asks for any answer below hi, which z3 most often finds
    // well below it (asking a fraction of the gap at once mostly ran out).
    // A probe that routes lowers hi to its cost; one that is unsat or runs
    // out rules out what it asked (lo); a level ends after `descents`
    // probes or when lo reaches hi.
    let mut p = Params::new();
    p.set_u32("rlimit", cfg.probe_rlimit);
    m.solver.set_params(&p);
    for level in [Level::Cuts, Level::Output, Level::Total] {
        let (mut lo, mut hi) = (0, m.cost(&best, level));
        for k in 0..cfg.descents {
            if lo >= hi {
                break;
            }
            let ask = if k == 0 && level == Level::Cuts { lo } else { hi - 1 };
            let lit = Bool::new_const(format!("bound{}_{k}", level as usize));
            m.solver.assert(&lit.implies(m.cost_below(level, ask + 1)));
            match m.check(&[lit], stats) {
                Ok(Some(r)) => {
                    hi = m.cost(&r, level);
                    best = r;
                }
                Ok(None) | Err(RouteError::SolverUnknown { .. }) => lo = ask + 1,
                Err(e) => return Err(e),
            }
        }
        // Keep this level's least while the next is lowered.
        m.solver.assert(&m.cost_below(level, hi + 1));
    }
    Ok(best)
}

/// Which z3 solver a model is posed to.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Engine {
    /// `simplify` then `sat`, solved afresh at each check.
    Once,
    /// The incremental QF_FD solver (checks under assumptions).
    Incremental,
}

/// A commodity of a net: a path from the net's root to `sink`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Sink {
    Term(usize),
    Pin,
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

    /// The model of the module notes; without `paths`, only the elements,
    /// terminals, pins and conflicts (no connectivity).
    fn new(grid: &'a Grid, cell: &'a str, cfg: &ModelConfig, engine: Engine, paths: bool) -> Result<Model<'a>, RouteError> {
        crate::seed(cfg.seed);
        let mut p = Params::new();
        p.set_u32("rlimit", cfg.rlimit);
        let solver = match engine {
            Engine::Once => {
                let mut sp = Params::new();
                sp.set_u32("simplify.delay", cfg.simplify_delay);
                z3::Tactic::new("simplify").and_then(&z3::Tactic::new("sat").with(&sp)).solver()
            }
            Engine::Incremental => Solver::new_for_logic("QF_FD").unwrap_or_default(),
        };
        solver.set_params(&p);
        let ne = grid.elems.len();
        let u: Vec<Vec<Bool>> = (0..ne).map(|e| grid.elems[e].nets.iter().map(|n| Bool::new_const(format!("u{e}_{n}"))).collect()).collect();
        let used: Vec<Bool> = (0..ne).map(|e| match u[e].len() {
            0 => Bool::from_bool(false),
            1 => u[e][0].clone(),
            _ => {
                let v = Bool::new_const(format!("used{e}"));
                solver.assert(&v.iff(Bool::or(&u[e])));
                // At most one net on a node; a link carries only nets of
                // both its nodes, so at most one follows for it.
                if grid.elems[e].b.is_none() {
                    at_most_one(&solver, &u[e]);
                }
                v
            }
        }).collect();
        let m = Model { grid, cell, solver, u, used };
        m.pose(paths)?;
        Ok(m)
    }

    /// Pose every clause; unroutable when some terminal or pin has no
    /// element at all.
    fn pose(&self, paths: bool) -> Result<(), RouteError> {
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
        for c in grid.conflicts.iter().filter(|c| !c.same_net_ok) {
            s.assert(&Bool::or(&[self.used[c.a].not(), self.used[c.b].not()]));
        }
        self.pose_one_net();
        for n in (0..grid.nets.len()).filter(|_| paths) {
            self.pose_paths(n);
        }
        Ok(())
    }

    /// Pairs that one net only may use: a member carrying net n keeps the
    /// other unused or on n.
    fn pose_one_net(&self) {
        let (grid, s) = (self.grid, &self.solver);
        for c in grid.conflicts.iter().filter(|c| c.same_net_ok) {
            for (i, &n) in grid.elems[c.a].nets.iter().enumerate() {
                let mut cl = vec![self.u[c.a][i].not(), self.used[c.b].not()];
                cl.extend(self.var(c.b, n).cloned());
                s.assert(&Bool::or(&cl));
            }
        }
    }

    /// The commodities of net `n` (module notes): per commodity, a Boolean
    /// per link of the net, degree one at its two ends and zero or two
    /// elsewhere; the net's elements are the union of its paths.
    fn pose_paths(&self, n: usize) {
        let (grid, s) = (self.grid, &self.solver);
        // The rail is a supply net's root: each contact's path to it is
        // short, where paths between contacts cross the cell.
        let mut terms: Vec<usize> = grid.terms_of(n).collect();
        terms.sort_by_key(|&t| !matches!(grid.terms[t].kind, crate::grid::TermKind::Rail));
        let Some(&root) = terms.first() else { return };
        let mut sinks: Vec<Sink> = terms[1..].iter().map(|&t| Sink::Term(t)).collect();
        if grid.nets[n].pin {
            sinks.push(Sink::Pin);
        }
        if sinks.is_empty() {
            return;
        }
        let nn = grid.xs.len() * grid.ys.len();
        let vid = |v: Vertex| match v {
            Vertex::Node(k) => k,
            Vertex::Term(t) => nn + t,
        };
        let nv = nn + grid.terms.len();
        let mine: Vec<usize> = (0..grid.elems.len()).filter(|&e| grid.elems[e].nets.contains(&n)).collect();
        // carriers[e]: the commodity Booleans that put net n on element e.
        let mut carriers: Vec<Vec<Bool>> = vec![Vec::new(); grid.elems.len()];
        for (c, &sink) in sinks.iter().enumerate() {
            let mut inc: Vec<Vec<Bool>> = vec![Vec::new(); nv];
            // link[e]: this commodity's Boolean of link e, where it may use it.
            let mut link: Vec<Option<Bool>> = vec![None; grid.elems.len()];
            for &e in &mine {
                let el = &grid.elems[e];
                let Some(b) = el.b else { continue };
                // A gate has one poly contact, so no path passes through it:
                // its poly contacts serve only the commodities that end there.
                if let Vertex::Term(t) = b {
                    if matches!(grid.terms[t].kind, crate::grid::TermKind::Gate(_)) && t != root && sink != Sink::Term(t) {
                        continue;
                    }
                }
                let f = Bool::new_const(format!("f{n}_{c}_{e}"));
                s.assert(&f.implies(self.var(e, n).unwrap()));
                inc[vid(el.a)].push(f.clone());
                inc[vid(b)].push(f.clone());
                link[e] = Some(f.clone());
                carriers[e].push(f);
            }
            // A pin commodity ends through a virtual link at either end of
            // a pin element it uses (or at a pin node it passes).
            let mut ends: Vec<Bool> = Vec::new();
            if sink == Sink::Pin {
                for &e in &mine {
                    let el = &grid.elems[e];
                    if el.pins.is_empty() || (el.b.is_some() && link[e].is_none()) {
                        continue;
                    }
                    let here: Vec<Vertex> = match el.b {
                        Some(b) => vec![el.a, b],
                        None => vec![el.a],
                    };
                    for (i, v) in here.into_iter().enumerate() {
                        let z = Bool::new_const(format!("z{n}_{e}_{i}"));
                        if let Some(f) = &link[e] {
                            s.assert(&z.implies(f));
                        }
                        inc[vid(v)].push(z.clone());
                        ends.push(z);
                    }
                }
                exactly_one(s, &ends);
            }
            for v in 0..nv {
                let links = &inc[v];
                let is_end = v == nn + root || (v >= nn && sink == Sink::Term(v - nn));
                if is_end {
                    exactly_one(s, links);
                    continue;
                }
                if links.is_empty() {
                    continue;
                }
                // Degree zero or two: no link alone, at most two.
                for (i, l) in links.iter().enumerate() {
                    let mut cl = vec![l.not()];
                    cl.extend(links.iter().enumerate().filter(|&(j, _)| j != i).map(|(_, o)| o.clone()));
                    s.assert(&Bool::or(&cl));
                }
                at_most_two(s, links);
                // A node carries the net when a path passes it.
                if v < nn {
                    if let Some(nu) = self.var(v, n) {
                        for l in links {
                            s.assert(&l.implies(nu));
                        }
                        carriers[v].push(Bool::or(links));
                    }
                }
            }
        }
        // Net n only on its paths.
        for &e in &mine {
            let nu = self.var(e, n).unwrap();
            s.assert(&nu.implies(Bool::or(&carriers[e])));
        }
    }

    /// One check under `assume`: the routing (pieces off every terminal
    /// dropped), None when unsat.
    fn check(&self, assume: &[Bool], stats: &mut ModelStats) -> Result<Option<Routing>, RouteError> {
        stats.checks += 1;
        let res = self.solver.check_assumptions(assume);
        stats.conflicts += conflicts(&self.solver);
        match res {
            SatResult::Unsat => return Ok(None),
            SatResult::Unknown => {
                return Err(RouteError::SolverUnknown { cell: self.cell.into(), reason: self.solver.get_reason_unknown().unwrap_or_default() });
            }
            SatResult::Sat => {}
        }
        let m = self.solver.get_model().ok_or_else(|| RouteError::SolverUnknown { cell: self.cell.into(), reason: "no model".into() })?;
        let on = |b: &Bool| m.eval(b, true).and_then(|v| v.as_bool()) == Some(true);
        // An element's nets are asked only when it is used.
        let mut net: Vec<Option<usize>> = (0..self.u.len()).map(|e| {
            if self.u[e].is_empty() || !on(&self.used[e]) {
                return None;
            }
            self.u[e].iter().position(on).map(|k| self.grid.elems[e].nets[k])
        }).collect();
        drop_islands(self.grid, &mut net);
        if let Some((n, _)) = disconnected(self.grid, &net).first() {
            let what = format!("the model's answer leaves net {} disconnected", self.grid.nets[*n].name);
            return Err(RouteError::Check { cell: self.cell.into(), what });
        }
        Ok(Some(Routing { net }))
    }

    /// The pad of cut `e` fits net `n` ([`Grid::fits`], as a formula).
    fn pad_fits(&self, e: usize, n: usize) -> Bool {
        let free_or_n = |f: usize| match self.var(f, n) {
            Some(v) => Bool::or(&[self.used[f].not(), v.clone()]),
            None => self.used[f].not(),
        };
        let mut all = Vec::new();
        if let Vertex::Node(k) = self.grid.elems[e].a {
            all.push(free_or_n(k));
        }
        for &(f, same) in &self.grid.near[e] {
            all.push(if same { free_or_n(f) } else { self.used[f].not() });
        }
        Bool::and(&all)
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
                // Empty unless a pad there is used or fits (the cleaner
                // draws it then, [`Grid::pad_fits`]).
                for (term, y) in slots {
                    let n = self.grid.terms[term].net;
                    let pads: Vec<usize> = (0..self.grid.elems.len())
                        .filter(|&e| matches!(self.grid.elems[e].kind, ElemKind::Cut { term: t, y: l, .. } if t == term && l == y))
                        .collect();
                    let whole: Vec<Bool> = pads.iter().filter_map(|&e| self.var(e, n).cloned()).chain(pads.iter().map(|&e| self.pad_fits(e, n))).collect();
                    v.push((Bool::or(&whole).not(), 1));
                }
            }
            Level::Output | Level::Total => {
                for (e, el) in self.grid.elems.iter().enumerate() {
                    let poly = if level == Level::Total { el.poly.iter().map(|p| p.area()).sum::<i64>() / UNIT } else { 0 };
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
                    let poly = if level == Level::Total { el.poly.iter().map(|p| p.area()).sum::<i64>() / UNIT } else { 0 };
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

/// Cut levels of the contacts where no pad is used or fits
/// ([`Grid::pad_fits`]): what the cleaner leaves without a cut.
pub fn missing_cuts(grid: &Grid, net: &[Option<usize>]) -> usize {
    let mut slots: Vec<((usize, usize), bool)> = Vec::new();
    for (e, el) in grid.elems.iter().enumerate() {
        if let ElemKind::Cut { term, y, .. } = el.kind {
            let on = net[e].is_some() || grid.pad_fits(net, e);
            match slots.iter_mut().find(|s| s.0 == (term, y)) {
                Some(s) => s.1 |= on,
                None => slots.push(((term, y), on)),
            }
        }
    }
    slots.iter().filter(|s| !s.1).count()
}

/// Exactly one of `xs` (none given: unsat).
fn exactly_one(s: &Solver, xs: &[Bool]) {
    s.assert(&Bool::or(xs));
    at_most_one(s, xs);
}

/// At most one of `xs`, pairwise (a handful of nets).
fn at_most_one(s: &Solver, xs: &[Bool]) {
    for a in 0..xs.len() {
        for b in a + 1..xs.len() {
            s.assert(&Bool::or(&[xs[a].not(), xs[b].not()]));
        }
    }
}

/// At most two of `xs`, as a clause per three: z3's own cardinality
/// constraint propagated far less (the hardest XOR2 placement took 73 s
/// with it, 10 s with the clauses).
fn at_most_two(s: &Solver, xs: &[Bool]) {
    for a in 0..xs.len() {
        for b in a + 1..xs.len() {
            for c in b + 1..xs.len() {
                s.assert(&Bool::or(&[xs[a].not(), xs[b].not(), xs[c].not()]));
            }
        }
    }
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

/// The component (a root vertex id) of every vertex that the used links of
/// net `n` join, and which vertices the net touches.
fn components(grid: &Grid, net: &[Option<usize>], n: usize) -> (Vec<usize>, Vec<bool>) {
    let nn = grid.ys.len() * grid.xs.len();
    let nv = nn + grid.terms.len();
    let vid = |v: Vertex| match v {
        Vertex::Node(k) => k,
        Vertex::Term(t) => nn + t,
    };
    fn find(p: &mut [usize], mut x: usize) -> usize {
        while p[x] != x {
            p[x] = p[p[x]];
            x = p[x];
        }
        x
    }
    let mut parent: Vec<usize> = (0..nv).collect();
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
    let roots = (0..nv).map(|v| find(&mut parent, v)).collect();
    (roots, on)
}

fn first_vertex(grid: &Grid, e: usize) -> usize {
    let nn = grid.ys.len() * grid.xs.len();
    match grid.elems[e].a {
        Vertex::Node(k) => k,
        Vertex::Term(t) => nn + t,
    }
}

/// Drop every used element of a net whose piece reaches none of the net's
/// terminals (a cycle the paths allow; it only adds li1).
pub fn drop_islands(grid: &Grid, net: &mut [Option<usize>]) {
    let nn = grid.ys.len() * grid.xs.len();
    for n in 0..grid.nets.len() {
        let (roots, _) = components(grid, net, n);
        let keep: Vec<usize> = grid.terms_of(n).map(|t| roots[nn + t]).collect();
        for e in 0..grid.elems.len() {
            if net[e] == Some(n) && !keep.contains(&roots[first_vertex(grid, e)]) {
                net[e] = None;
            }
        }
    }
}

/// Nets of a routing that are not one piece with their pin on it, each with
/// what is wrong (empty for a good routing).
pub fn disconnected(grid: &Grid, net: &[Option<usize>]) -> Vec<(usize, String)> {
    let nn = grid.ys.len() * grid.xs.len();
    let mut out = Vec::new();
    for n in 0..grid.nets.len() {
        let (roots, _) = components(grid, net, n);
        let terms: Vec<usize> = grid.terms_of(n).map(|t| roots[nn + t]).collect();
        if terms.windows(2).any(|w| w[0] != w[1]) {
            out.push((n, "terminals in more than one piece".into()));
        } else if grid.nets[n].pin {
            let pinned = (0..grid.elems.len()).any(|e| net[e] == Some(n) && !grid.elems[e].pins.is_empty() && terms.first() == Some(&roots[first_vertex(grid, e)]));
            if !pinned {
                out.push((n, "no pin on the piece of its terminals".into()));
            }
        }
    }
    out
}
