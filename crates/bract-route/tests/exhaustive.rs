//! Proven width: the search against brute force.
//!
//! For every case, every diffusion order is enumerated without the Euler
//! step: all permutations of each row's fingers and both orientations of
//! each finger; neighbours share their diffusion wherever their touching
//! nets (and widths, while the drawer needs one width per region) agree (a
//! break there only adds width). A P order and an N order pair up when
//! their gate sequences agree (one poly stripe per column). Each pair is
//! placed at every width from its rows' bound up to the search's answer,
//! with every spread, and routed by the same router (a width's placements
//! least crowded first, which only speeds finding one that routes); the
//! least width that routes over all pairs must equal the width the staged
//! search returns, and the search's plan must pass its checks.
//!
//! The brute force covers cells whose gates have as many P as N fingers
//! (every column holds both a P and an N finger); a case that breaks this
//! fails loudly instead of being skipped.
//!
//! To add a cell with up to four inputs: add one line to `CASES`.

use bract_place::euler::{Slot, SHARE_UNEQUAL_WIDTHS};
use bract_place::netlist::{Finger, NetId, Netlist};
use bract_place::order::Candidate;
use bract_place::place::{Rows, Spread, SPREADS};
use bract_place::rules::Rules;
use bract_place::fold;
use bract_plan::Geom;
use bract_route::grid::Grid;
use bract_route::model::{self, ModelStats};
use bract_route::search::crowding;
use bract_route::SearchConfig;
use bract_spice::Kind;
use bract_tech::Tech;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// (netlist path from the repo root, least width once routed, in sites).
const CASES: &[(&str, i64)] = &[
    ("cells/INV_X1.spice", 2),
    ("tests/cases/place/INV_X2.spice", 3),
    ("tests/cases/place/NAND2_X1.spice", 3),
    ("tests/cases/place/NOR2_X1.spice", 3),
    ("tests/cases/place/NAND2_UNEQUAL.spice", 4),
    ("tests/cases/place/NAND3_X1.spice", 4),
    ("cells/AOI21_X1.spice", 4),
    ("cells/OAI21_X1.spice", 5),
    ("tests/cases/place/NAND4_X1.spice", 5),
    ("tests/cases/route/AOI22.spice", 5),
    ("tests/cases/route/XOR2.spice", 7),
];

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// One finger placed in a row: (finger index, left net, right net).
type Placed = (usize, NetId, NetId);

/// A row order: fingers left to right.
#[derive(Clone, Debug)]
struct RowOrder {
    fets: Vec<Placed>,
}

fn permutations(n: usize) -> Vec<Vec<usize>> {
    if n == 0 {
        return vec![vec![]];
    }
    let mut out = Vec::new();
    for p in permutations(n - 1) {
        for i in 0..=p.len() {
            let mut q = p.clone();
            q.insert(i, n - 1);
            out.push(q);
        }
    }
    out
}

/// Every order of one row: permutations x orientations.
fn row_orders(fingers: &[Finger], idx: &[usize]) -> Vec<RowOrder> {
    let mut out = Vec::new();
    let n = idx.len();
    for perm in permutations(n) {
        for flips in 0..(1u32 << n) {
            let fets: Vec<Placed> = perm.iter().enumerate().map(|(k, &p)| {
                let f = &fingers[idx[p]];
                if flips >> k & 1 == 1 { (idx[p], f.drain, f.source) } else { (idx[p], f.source, f.drain) }
            }).collect();
            out.push(RowOrder { fets });
        }
    }
    out
}

fn slots(fingers: &[Finger], o: &RowOrder) -> Vec<Slot> {
    o.fets.iter().map(|&(f, left, right)| Slot::Fet { finger: f, gate: fingers[f].gate, left, right, w: fingers[f].w_nm }).collect()
}

/// Every candidate of the brute force, one per distinct pair.
fn brute_candidates(nl: &Netlist, fingers: &[Finger]) -> Vec<Candidate> {
    let _ = SHARE_UNEQUAL_WIDTHS;
    let idx = |k: Kind| -> Vec<usize> { (0..fingers.len()).filter(|&i| fingers[i].kind == k).collect() };
    let (pi, ni) = (idx(Kind::P), idx(Kind::N));
    let mut count: BTreeMap<NetId, (usize, usize)> = BTreeMap::new();
    for f in fingers {
        let e = count.entry(f.gate).or_default();
        if f.kind == Kind::P { e.0 += 1 } else { e.1 += 1 }
    }
    assert!(count.values().all(|(a, b)| a == b), "{}: the brute force needs as many P as N fingers per gate", nl.cell);
    let mut by_gates: BTreeMap<Vec<NetId>, Vec<RowOrder>> = BTreeMap::new();
    for o in row_orders(fingers, &ni) {
        by_gates.entry(o.fets.iter().map(|f| fingers[f.0].gate).collect()).or_default().push(o);
    }
    let mut out = Vec::new();
    for p in row_orders(fingers, &pi) {
        let key: Vec<NetId> = p.fets.iter().map(|f| fingers[f.0].gate).collect();
        for n in by_gates.get(&key).map(Vec::as_slice).unwrap_or(&[]) {
            out.push(Candidate { p: slots(fingers, &p), n: slots(fingers, n) });
        }
    }
    out
}

/// Least width (sites) at which any brute-force order routes, trying up to
/// `limit`; with the number of distinct placements routed.
fn brute_force(ckt: &bract_spice::Subckt, nl: &Netlist, fingers: &[Finger], g: &Geom, t: &Tech, limit: i64) -> (Option<i64>, usize) {
    let cfg = SearchConfig::new(t);
    let mut seen = BTreeSet::new();
    let mut routed = 0;
    // The rows of each candidate are made again where needed: XOR2 has
    // about half a million candidates, too many to keep their rows.
    let cands = brute_candidates(nl, fingers);
    let bound: Vec<i64> = cands.iter().map(|c| Rows::new(c, nl, fingers, g).sites(g)).collect();
    let low = *bound.iter().min().unwrap();
    for sites in low..=limit {
        let w = sites * g.site;
        let plan_of = |rw: &Rows, s| rw.positions(w, s, g, fingers, 5).map(|pl| rw.plan(nl, &ckt.ports, fingers, w, &pl, g.contact_diff_edge()));
        // Each distinct plan once, least crowded first: the order only
        // changes how soon one that routes is met, not whether one is
        // (every plan of a width is routed before the next width).
        let mut order: Vec<(usize, usize, Spread)> = Vec::new();
        for k in (0..cands.len()).filter(|&k| bound[k] <= sites) {
            let rw = Rows::new(&cands[k], nl, fingers, g);
            for s in SPREADS {
                let Some(plan) = plan_of(&rw, s) else { continue };
                if seen.insert(format!("{plan:?}")) {
                    order.push((crowding(&plan), k, s));
                }
            }
        }
        order.sort();
        for (_, k, s) in order {
            routed += 1;
            let plan = plan_of(&Rows::new(&cands[k], nl, fingers, g), s).unwrap();
            let grid = Grid::new(&plan, g, cfg.reach_nm, sites == low);
            let mut st = ModelStats::default();
            if let Ok(Some(_)) = model::route(&grid, &nl.cell, false, &cfg.model, &mut st) {
                return (Some(sites), routed);
            }
        }
    }
    (None, routed)
}

/// One case: (log line, disagreements).
fn one_case((path, want): (&str, i64), g: &Geom, t: &Tech) -> (String, Vec<String>) {
    let mut bad = Vec::new();
    let ckt = bract_spice::read(&root().join(path), t).unwrap_or_else(|e| panic!("{e}"));
    let r = Rules::new(g, t);
    let nl = Netlist::from_subckt(&ckt).unwrap();
    let lim = fold::FoldLimits { max_w_p: r.w_max[0], max_w_n: r.w_max[1], w_min: r.w_min, grid: r.grid };
    let fingers = fold::fold(&nl, &lim).unwrap();
    let found = match bract_route::search(&ckt, t, &SearchConfig::new(t)) {
        Ok(x) => x,
        Err(e) => return (format!("{path}: {e}"), vec![format!("{}: search: {e}", nl.cell)]),
    };
    let (brute, routed) = brute_force(&ckt, &nl, &fingers, g, t, found.cost.sites);
    let line = format!(
        "{:<14} brute force: least routed width {:?} sites ({routed} placements routed) | search: {} sites ({} candidates, {} routed, {} ms)",
        nl.cell, brute, found.cost.sites, found.stats.candidates, found.stats.routed, found.stats.wall_ms
    );
    if brute != Some(found.cost.sites) {
        bad.push(format!("{}: search {} sites, brute force {brute:?}", nl.cell, found.cost.sites));
    }
    if found.cost.sites != want {
        bad.push(format!("{}: routed in {} sites, expected {want}", nl.cell, found.cost.sites));
    }
    if let Err(e) = found.plan.check(g, true) {
        bad.push(format!("{}: {e}", nl.cell));
    }
    (line, bad)
}

#[test]
fn search_matches_brute_force() {
    let t = Tech::load_default().unwrap();
    let g = Geom::new(&t);
    let results: Vec<(String, Vec<String>)> = std::thread::scope(|s| {
        let hs: Vec<_> = CASES.iter().map(|&case| {
            let (g, t) = (&g, &t);
            s.spawn(move || one_case(case, g, t))
        }).collect();
        hs.into_iter().map(|h| h.join().expect("case thread")).collect()
    });
    let mut bad = Vec::new();
    for (line, b) in results {
        println!("{line}");
        bad.extend(b);
    }
    for b in &bad {
        println!("MISMATCH {b}");
    }
    assert!(bad.is_empty(), "{} mismatches between search and brute force", bad.len());
}
