//! The staged search for a cell's layout (tech/TEMPLATE.md, "Objective"):
//!
//! 1. Every candidate order's rows give a lower bound in sites
//!    ([`Rows::sites`]); the search starts at the least.
//! 2. At each width, from the least up to `extra_sites` more (a count), the
//!    orders whose bound fits (one of each mirror pair) are placed (each
//!    [`Spread`]) and sorted by [`crowding`], then by their output
//!    diffusion capacitance; each is routed, one z3 solver per placement,
//!    until `survivors` distinct orders route, `tries` have been posed or
//!    `checks` z3 checks spent (counts, from the template's `[route]`).
//! 3. A placement that routes is optimised in the same solver (empty cut
//!    levels, output li1, total li1); the least (empty cut levels, output
//!    diffusion + output li1 capacitance, total li1) of the first width
//!    where any routes wins.
//!
//! A netlist that routes at no width up to the limit is the answer "does
//! not route within" the counts ([`RouteError::NoRoute`]): one line naming
//! the cell, the counts and, per width, the one it used up.

use crate::clean::finish;
use crate::grid::Grid;
use crate::model::{self, ModelConfig, ModelStats};
use crate::RouteError;
use bract_place::order::Candidate;
use bract_place::place::{Rows, Spread, SPREADS};
use bract_place::rules::Rules;
use bract_plan::{Geom, Plan, Rect};
use bract_spice::Subckt;
use bract_tech::Tech;
use std::time::Instant;

/// Search settings. Limits are counts, never seconds; they come from the
/// template's `[route]` ([`SearchConfig::new`]).
#[derive(Debug, Clone, Copy)]
pub struct SearchConfig {
    pub model: ModelConfig,
    /// Widths tried past the least row bound.
    pub extra_sites: i64,
    /// Placements that must route at one width before the search stops
    /// trying more there.
    pub survivors: usize,
    /// Most placements routed for feasibility at one width, and most z3
    /// checks spent on them there (counts).
    pub tries: usize,
    pub checks: u64,
    /// Farthest a poly contact sits from its gate along x, nm.
    pub reach_nm: i64,
    /// Route at exactly this many sites (None: the least that routes).
    pub sites: Option<i64>,
}

impl SearchConfig {
    /// The search of the template `t`: its `[route]` counts, every width.
    pub fn new(t: &Tech) -> Self {
        let r = &t.route;
        SearchConfig {
            model: ModelConfig::new(t),
            extra_sites: r.extra_sites as i64,
            survivors: r.survivors as usize,
            tries: r.tries as usize,
            checks: r.checks,
            reach_nm: 720,
            sites: None,
        }
    }
}

/// The objective, least first: width, then the cut levels left empty in
/// the diffusion contacts (each a cut's resistance in series with a
/// device), then output capacitance (diffusion and li1), then total li1.
/// Capacitances in aF, li1 in nm^2.
#[derive(Debug, Clone, Copy, PartialEq, PartialOrd)]
pub struct Cost {
    pub sites: i64,
    pub missing_cuts: usize,
    pub out_af: f64,
    pub li_nm2: i64,
}

/// Cut levels of a plan's contacts (those their finger holds) without a cut.
pub fn missing_cuts(plan: &Plan, g: &Geom) -> usize {
    let mut n = 0;
    for row in [bract_plan::Kind::P, bract_plan::Kind::N] {
        for r in plan.regions(row) {
            let levels = plan.region_w(row, r).map_or(0, |w| g.cut_levels(row, w).len());
            n += r.contacts.iter().map(|c| levels.saturating_sub(c.cuts.len())).sum::<usize>();
        }
    }
    n
}

/// What the search did.
#[derive(Debug, Clone, Default, PartialEq, Eq)]
pub struct SearchStats {
    pub wall_ms: u64,
    pub candidates: usize,
    /// Least row bound over the candidates, sites.
    pub row_bound: i64,
    /// Placements posed to z3 (feasibility and optimisation).
    pub routed: usize,
    pub model: ModelStats,
}

#[derive(Debug, Clone)]
pub struct Routed {
    pub plan: Plan,
    pub cost: Cost,
    pub stats: SearchStats,
}

/// Area (nm^2) and perimeter (nm) of the union of `rects`.
pub fn union_area_perim(rects: &[Rect]) -> (i64, i64) {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    if xs.len() < 2 || ys.len() < 2 {
        return (0, 0);
    }
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut cell = vec![false; nx * ny];
    for r in rects {
        let (i0, i1) = (xs.binary_search(&r.x0).unwrap(), xs.binary_search(&r.x1).unwrap());
        let (j0, j1) = (ys.binary_search(&r.y0).unwrap(), ys.binary_search(&r.y1).unwrap());
        for i in i0..i1 {
            for j in j0..j1 {
                cell[i * ny + j] = true;
            }
        }
    }
    let on = |i: isize, j: isize| i >= 0 && j >= 0 && (i as usize) < nx && (j as usize) < ny && cell[i as usize * ny + j as usize];
    let (mut area, mut perim) = (0, 0);
    for i in 0..nx {
        for j in 0..ny {
            if !cell[i * ny + j] {
                continue;
            }
            let (w, h) = (xs[i + 1] - xs[i], ys[j + 1] - ys[j]);
            area += w * h;
            let (ii, jj) = (i as isize, j as isize);
            perim += if on(ii - 1, jj) { 0 } else { h } + if on(ii + 1, jj) { 0 } else { h };
            perim += if on(ii, jj - 1) { 0 } else { w } + if on(ii, jj + 1) { 0 } else { w };
        }
    }
    (area, perim)
}

/// The channel density of a placed plan: the most signal nets whose
/// terminals (gate parts, diffusion contacts) span one x. li1 is one layer,
/// so each such net needs a track of its own there; the placements of a
/// width are routed least crowded first. XOR2's two placements that route
/// at 7 sites were 194th and 195th of 200 by output diffusion alone, 9th
/// and 10th this way.
pub fn crowding(plan: &Plan) -> usize {
    let gates = plan.gates.iter().flat_map(|gt| gt.xs().into_iter().map(move |x| (gt.net.as_str(), x)));
    let rows = [bract_plan::Kind::P, bract_plan::Kind::N];
    let contacts = rows.into_iter().flat_map(|row| plan.regions(row).iter().flat_map(|r| &r.contacts)).map(|c| (c.net.as_str(), c.x_nm));
    let mut span: std::collections::BTreeMap<&str, (i64, i64)> = std::collections::BTreeMap::new();
    for (net, x) in gates.chain(contacts).filter(|&(n, _)| n != bract_plan::VPWR && n != bract_plan::VGND) {
        let e = span.entry(net).or_insert((x, x));
        e.0 = e.0.min(x);
        e.1 = e.1.max(x);
    }
    // The most spans over one x is reached at some span's left end.
    span.values().map(|&(x, _)| span.values().filter(|&&(a, b)| a <= x && x <= b).count()).max().unwrap_or(0)
}

/// Output li1 capacitance of a plan, aF: the union of every output net's
/// li1, area and edge priced by `[caps]` (Magic's li1 values).
pub fn output_li_af(plan: &Plan, t: &Tech) -> f64 {
    let mut af = 0.0;
    for p in plan.ports.iter().filter(|p| p.role == bract_plan::Role::Output) {
        let rects: Vec<Rect> = plan.li.iter().filter(|w| w.net == p.name).map(|w| w.rect).collect();
        let (a, per) = union_area_perim(&rects);
        af += a as f64 * 1e-6 * t.caps.li_area + per as f64 * 1e-3 * t.caps.li_perim;
    }
    af
}

/// Lay out one cell: the staged search of the module notes.
pub fn search(ckt: &Subckt, t: &Tech, cfg: &SearchConfig) -> Result<Routed, RouteError> {
    let t0 = Instant::now();
    let g = Geom::new(t);
    let r = Rules::new(&g, t);
    let prep = bract_place::prepare(ckt, &r)?;
    let (nl, fingers) = (&prep.netlist, &prep.fingers);
    // One order of each mirror pair: the grid is mirror-symmetric
    // ([`Grid::new`]), so an order's mirror image routes exactly when its
    // own placement mirrored does.
    let mut seen = std::collections::BTreeSet::new();
    let mut orders: Vec<Candidate> = Vec::new();
    for c in &prep.candidates {
        let key = c.clone().min(c.mirrored());
        if seen.insert(key.clone()) {
            orders.push(key);
        }
    }
    let rows: Vec<Rows> = orders.iter().map(|c| Rows::new(c, nl, fingers, &g)).collect();
    let row_bound = rows.iter().map(|x| x.sites(&g)).min().unwrap_or(1);
    let mut stats = SearchStats { candidates: rows.len(), row_bound, ..Default::default() };
    let cell = ckt.name.clone();
    let (first, last) = match cfg.sites {
        Some(s) => (s, s),
        None => (row_bound, row_bound + cfg.extra_sites),
    };
    // What ended each width where nothing routed, and the last refusal a
    // placement gave for itself.
    let mut ended: Vec<String> = Vec::new();
    let mut refusal: Option<String> = None;
    let mut undecided = 0u64;
    for sites in first..=last {
        let w = sites * g.site;
        // Every placement that fits this width, least crowded first, then
        // least output diffusion.
        let mut pool: Vec<(i64, usize, Spread, Plan)> = Vec::new();
        for (k, rw) in rows.iter().enumerate() {
            if rw.sites(&g) > sites {
                continue;
            }
            // Spreads of one order may coincide (no slack); other orders
            // differ at least by their devices' names.
            let first = pool.len();
            for s in SPREADS {
                let Some(pl) = rw.positions(w, s, &g, fingers, r.grid) else { continue };
                let cap = rw.output_cap(nl, fingers, &r, &pl);
                let plan = rw.plan(nl, &ckt.ports, fingers, w, &pl, g.contact_diff_edge());
                if pool[first..].iter().any(|q| q.3 == plan) {
                    continue;
                }
                pool.push((cap, k, s, plan));
            }
        }
        pool.sort_by_key(|q| (crowding(&q.3), q.0, q.1, q.2));
        let fit = pool.len();
        let (mut posed, mut gave_up, mut out_of_checks) = (0usize, 0u64, false);
        // Survivors are distinct orders: the spreads of one order differ by
        // little, other orders by where their output sits. Each placement
        // that routes is optimised in the same model at once.
        let mut best: Option<(Cost, Plan)> = None;
        let mut survived: Vec<usize> = Vec::new();
        let spent = stats.model.checks;
        for (cap, k, _, plan) in pool.into_iter().take(cfg.tries) {
            if survived.contains(&k) {
                continue;
            }
            if stats.model.checks - spent >= cfg.checks {
                out_of_checks = true;
                break;
            }
            let grid = Grid::new(&plan, &g, cfg.reach_nm, sites == row_bound);
            stats.routed += 1;
            posed += 1;
            let rt = match model::route(&grid, &cell, true, &cfg.model, &mut stats.model) {
                Ok(Some(rt)) => rt,
                Ok(None) => continue,
                Err(RouteError::Unroutable { what, .. }) => {
                    refusal = Some(what);
                    continue;
                }
                Err(RouteError::SolverUnknown { .. }) => {
                    gave_up += 1;
                    continue;
                }
                Err(e) => return Err(e),
            };
            survived.push(k);
            let done = finish(&plan, &grid, &rt, &g);
            let li_nm2 = union_area_perim(&done.li.iter().map(|w| w.rect).collect::<Vec<_>>()).0;
            let cost = Cost { sites, missing_cuts: missing_cuts(&done, &g), out_af: cap as f64 / 1e6 + output_li_af(&done, t), li_nm2 };
            if best.as_ref().is_none_or(|b| cost < b.0) {
                best = Some((cost, done));
            }
            if survived.len() >= cfg.survivors {
                break;
            }
        }
        if let Some((cost, plan)) = best {
            plan.check(&g, true).map_err(|e| RouteError::Check { cell: cell.clone(), what: e.to_string() })?;
            let faults = plan.spacing_faults(&g);
            if let Some(f) = faults.first() {
                return Err(RouteError::Check { cell: cell.clone(), what: format!("{} spacing faults, first: {f}", faults.len()) });
            }
            stats.wall_ms = t0.elapsed().as_millis() as u64;
            return Ok(Routed { plan, cost, stats });
        }
        // Nothing routed at this width: the count it used up, or none.
        let mut e = if fit == 0 {
            "no placement fits".to_string()
        } else if out_of_checks {
            format!("route.checks used up ({} z3 checks on {posed} of {fit} placements that fit)", cfg.checks)
        } else if fit > cfg.tries {
            format!("route.tries used up ({posed} of {fit} placements that fit)")
        } else {
            format!("every placement that fits refused ({fit})")
        };
        if gave_up > 0 {
            e += &format!(", {gave_up} of them undecided within route.rlimit");
        }
        undecided += gave_up;
        ended.push(format!("{sites} sites: {e}"));
    }
    let widths = match cfg.sites {
        Some(s) => format!("{s} sites (--sites {s})"),
        None if first == last => format!("{first} sites (row bound {first} + route.extra_sites 0)"),
        None => format!("{first} to {last} sites (row bound {first} + route.extra_sites {})", cfg.extra_sites),
    };
    let file = t.path.file_name().map_or_else(|| t.path.display().to_string(), |f| f.to_string_lossy().into_owned());
    let within = format!(
        "{widths}, per width route.tries = {} (placements) and route.checks = {} (z3 checks), route.rlimit = {} \
         (z3 resources per check) ({file} [route])",
        cfg.tries, cfg.checks, cfg.model.rlimit
    );
    let mut why = ended.join("; ");
    if let Some(r) = refusal {
        why += &format!("; last refusal: {r}");
    }
    if undecided > 0 {
        why += "; a larger route.rlimit may route it";
    }
    Err(RouteError::NoRoute { cell, within, why, undecided })
}
