//! The solver against brute force.
//!
//! For every case, every diffusion order is enumerated without the Euler
//! step and without z3: all permutations of each row's fingers, both
//! orientations of each finger, and for every pair of neighbours whose
//! touching nets (and widths, while the drawer needs one width per region)
//! agree both choices (share the diffusion or break it); a P
//! order and an N order pair up when their gate sequences agree (one poly
//! stripe per column). Each pair is measured with plain arithmetic from the
//! row rules: cell width in sites, and the output diffusion's extent, height
//! and edges, priced by the objective's one formula (`Rules::diff_cap`).
//! The solver, posed the same rows (`SolveConfig { routing: false }`), must
//! reach the same least output diffusion capacitance and, among orders with
//! that, the same least width.
//!
//! Then each case is placed with its routing (tracks, channels, poly and li1
//! shapes). Routing can only cost: the placed (capacitance, sites) must
//! not be below the brute force's, and the placed width must be the one
//! listed (2 sites for INV_X1). Where the listed width exceeds the rows'
//! minimum, the row template's two channels are the limit; the placed plan
//! passes the independent shape check inside `place`.
//!
//! The brute force covers cells whose gates have as many P as N fingers
//! (every column holds both a P and an N finger); a case that breaks this
//! fails loudly instead of being skipped.
//!
//! To add a cell with up to four inputs: add one line to `CASES`.

use bract_place::euler::SHARE_UNEQUAL_WIDTHS;
use bract_place::netlist::{Finger, NetId, Netlist, Role};
use bract_place::rules::Rules;
use bract_place::{fold, place_with_rules, solve_cell, SolveConfig};
use bract_plan::Geom;
use bract_spice::Kind;
use bract_tech::Tech;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// (netlist path from the repo root, least width of the rows alone in
/// sites, width once placed and routed in sites).
const CASES: &[(&str, i64, i64)] = &[
    ("cells/INV_X1.spice", 2, 2),
    ("tests/cases/place/INV_X2.spice", 3, 3),
    ("tests/cases/place/NAND2_X1.spice", 3, 3),
    ("tests/cases/place/NOR2_X1.spice", 3, 3),
    ("tests/cases/place/NAND3_X1.spice", 4, 5),
    ("tests/cases/place/AOI21_X1.spice", 4, 6),
    ("tests/cases/place/NAND2_UNEQUAL.spice", 4, 5),
    ("tests/cases/place/NAND4_X1.spice", 5, 7),
];

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// One finger placed in a row: (finger index, left net, right net).
type Placed = (usize, NetId, NetId);

/// A row order: fingers left to right and, between neighbours, shared or not.
#[derive(Clone, Debug)]
struct RowOrder {
    fets: Vec<Placed>,
    shared: Vec<bool>,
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

/// Every order of one row: permutations x orientations x sharing choices.
fn row_orders(fingers: &[Finger], idx: &[usize]) -> Vec<RowOrder> {
    let mut out = Vec::new();
    let n = idx.len();
    for perm in permutations(n) {
        for flips in 0..(1u32 << n) {
            let fets: Vec<Placed> = perm.iter().enumerate().map(|(k, &p)| {
                let f = &fingers[idx[p]];
                if flips >> k & 1 == 1 { (idx[p], f.drain, f.source) } else { (idx[p], f.source, f.drain) }
            }).collect();
            // Sharing needs the same net, and (for the drawer) the same width.
            let same_w = |k: usize| SHARE_UNEQUAL_WIDTHS || fingers[fets[k].0].w_nm == fingers[fets[k + 1].0].w_nm;
            let can: Vec<usize> = (0..n.saturating_sub(1)).filter(|&k| fets[k].2 == fets[k + 1].1 && same_w(k)).collect();
            for choice in 0..(1u32 << can.len()) {
                let mut shared = vec![false; n.saturating_sub(1)];
                for (b, &k) in can.iter().enumerate() {
                    shared[k] = choice >> b & 1 == 1;
                }
                out.push(RowOrder { fets: fets.clone(), shared });
            }
        }
    }
    out
}

/// (output diffusion capacitance yF, sites) of one P/N pair.
fn measure(nl: &Netlist, fingers: &[Finger], p: &RowOrder, n: &RowOrder, r: &Rules) -> (i64, i64) {
    let cols = p.fets.len();
    let gates: Vec<NetId> = p.fets.iter().map(|f| fingers[f.0].gate).collect();
    // Nodes: (row, net, left col or None, right col or None).
    let mut nodes: Vec<(Kind, NetId, Option<usize>, Option<usize>)> = Vec::new();
    for (row, o) in [(Kind::P, p), (Kind::N, n)] {
        for c in 0..cols {
            if c == 0 || !o.shared[c - 1] {
                nodes.push((row, o.fets[c].1, None, Some(c)));
            }
            if c + 1 < cols && o.shared[c] {
                nodes.push((row, o.fets[c].2, Some(c), Some(c + 1)));
            } else {
                nodes.push((row, o.fets[c].2, Some(c), None));
            }
        }
    }
    let contacted = |k: usize| -> bool {
        let (_, net, l, rr) = nodes[k];
        let inner = l.is_some() && rr.is_some();
        let alone = nodes.iter().filter(|x| x.1 == net).count() == 1;
        !(inner && alone && nl.role(net) == Role::Internal && !gates.contains(&net))
    };
    let gc = |row: Kind| if row == Kind::P { r.gate_contact[0] } else { r.gate_contact[1] };
    // Smallest gap between neighbouring columns, and edge distances.
    let mut gap = vec![r.stripe_pitch; cols.saturating_sub(1)];
    for (k, &(row, _, l, rr)) in nodes.iter().enumerate() {
        if let (Some(a), Some(_)) = (l, rr) {
            let need = if contacted(k) { 2 * gc(row) } else { r.stripe_pitch };
            gap[a] = gap[a].max(need);
        }
    }
    for (row, o) in [(Kind::P, p), (Kind::N, n)] {
        for c in 0..cols.saturating_sub(1) {
            if !o.shared[c] {
                // contact, diffusion end, spacing, diffusion end, contact
                gap[c] = gap[c].max(2 * gc(row) + 2 * r.contact_diff_edge + r.diff_space);
            }
        }
    }
    let edge = |row: Kind| r.diff_edge + r.contact_diff_edge + gc(row);
    let left = edge(Kind::P).max(edge(Kind::N)).max(r.stripe_edge);
    let width = 2 * left + gap.iter().sum::<i64>();
    let sites = (width + r.site - 1) / r.site;
    let w = |row: Kind, c: usize| -> i64 {
        let o = if row == Kind::P { p } else { n };
        fingers[o.fets[c].0].w_nm
    };
    let mut cap = 0;
    for &(row, net, l, rr) in &nodes {
        if nl.role(net) != Role::Output {
            continue;
        }
        cap += match (l, rr) {
            (Some(a), Some(b)) => {
                let (wl, wr) = (w(row, a), w(row, b));
                r.diff_cap(row, gap[a] - r.l, wl.max(wr), (wl - wr).abs())
            }
            (Some(a), None) | (None, Some(a)) => r.diff_cap(row, gc(row) - r.l / 2 + r.contact_diff_edge, w(row, a), w(row, a)),
            (None, None) => unreachable!(),
        };
    }
    (cap, sites)
}

/// Least capacitance and least sites among the orders that reach it, plus
/// how many pairs were measured.
fn brute_force(nl: &Netlist, fingers: &[Finger], r: &Rules) -> ((i64, i64), usize) {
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
    let mut best: Option<(i64, i64)> = None;
    let mut pairs = 0;
    for p in row_orders(fingers, &pi) {
        let key: Vec<NetId> = p.fets.iter().map(|f| fingers[f.0].gate).collect();
        for n in by_gates.get(&key).map(Vec::as_slice).unwrap_or(&[]) {
            pairs += 1;
            let m = measure(nl, fingers, &p, n, r);
            if best.is_none_or(|b| m < b) {
                best = Some(m);
            }
        }
    }
    (best.expect("no P/N pair with one gate order"), pairs)
}

/// Run every case (in parallel threads; z3 contexts are per thread);
/// return one line per disagreement, in case order.
fn compare(r: &Rules, g: &Geom, t: &Tech) -> Vec<String> {
    let results: Vec<(Vec<String>, Vec<String>)> = std::thread::scope(|s| {
        let hs: Vec<_> = CASES.iter().map(|&case| s.spawn(move || one_case(case, r, g, t))).collect();
        hs.into_iter().map(|h| h.join().expect("case thread")).collect()
    });
    let mut bad = Vec::new();
    for (log, b) in results {
        for l in log {
            println!("{l}");
        }
        bad.extend(b);
    }
    bad
}

/// One case: (log lines, disagreements).
fn one_case((path, rows_sites, placed_sites): (&str, i64, i64), r: &Rules, g: &Geom, t: &Tech) -> (Vec<String>, Vec<String>) {
    let mut log = Vec::new();
    let mut bad = Vec::new();
    let ckt = bract_spice::read(&root().join(path), t).unwrap_or_else(|e| panic!("{e}"));
    let nl = Netlist::from_subckt(&ckt).unwrap();
    let lim = fold::FoldLimits { max_w_p: r.w_max[0], max_w_n: r.w_max[1], w_min: r.w_min, grid: r.grid };
    let fingers = fold::fold(&nl, &lim).unwrap();
    let ((cap, sites), pairs) = brute_force(&nl, &fingers, r);
    let af = bract_place::Cost::af;
    let rows_cfg = SolveConfig { routing: false, ..Default::default() };
    let (rows, rs) = match solve_cell(&ckt, r, &rows_cfg) {
        Ok(x) => (x.solution, x.stats),
        Err(e) => {
            bad.push(format!("{}: rows: {e}", nl.cell));
            return (log, bad);
        }
    };
    let c = rows.cost;
    log.push(format!(
        "{:<9} brute force {pairs:>5} orders: output diffusion {} aF, {sites} sites | z3 rows: {} aF, {} sites ({} candidates, {} ms)",
        nl.cell, af(cap), af(c.diff_cap), c.sites, rs.candidates, rs.wall_ms
    ));
    if (c.diff_cap, c.sites) != (cap, sites) {
        bad.push(format!("{}: rows: solver ({} yF, {} sites) vs brute force ({cap} yF, {sites} sites)", nl.cell, c.diff_cap, c.sites));
    }
    if sites != rows_sites {
        bad.push(format!("{}: rows: expected {rows_sites} sites, brute force {sites}", nl.cell));
    }
    let placed = match place_with_rules(&ckt, g, r, &SolveConfig::default()) {
        Ok(p) => p,
        Err(e) => {
            bad.push(format!("{}: place: {e}", nl.cell));
            return (log, bad);
        }
    };
    let p = placed.cost;
    log.push(format!(
        "{:<9} placed and routed: output diffusion {} aF, {} sites, output li1 {} aF ({} ms, {} conflicts, {} decisions, {} of {} candidates posed)",
        nl.cell, af(p.diff_cap), p.sites, af(p.li_cap), placed.stats.wall_ms, placed.stats.conflicts,
        placed.stats.decisions, placed.stats.posed, placed.stats.candidates
    ));
    if (p.diff_cap, p.sites) < (cap, sites) || p.sites < sites {
        bad.push(format!("{}: placed ({} yF, {} sites) below the brute force ({cap} yF, {sites} sites)", nl.cell, p.diff_cap, p.sites));
    }
    if p.sites != placed_sites {
        bad.push(format!("{}: placed in {} sites, expected {placed_sites}", nl.cell, p.sites));
    }
    (log, bad)
}

#[test]
fn solver_matches_brute_force() {
    let t = Tech::load_default().unwrap();
    let g = Geom::new(&t);
    let r = Rules::new(&g, &t);
    let bad = compare(&r, &g, &t);
    for b in &bad {
        println!("MISMATCH {b}");
    }
    assert!(bad.is_empty(), "{} mismatches between solver and brute force", bad.len());
}
