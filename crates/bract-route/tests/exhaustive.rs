//! Proven width: the search against brute force.
//!
//! The cases are the library's: every logic cell of cells/ with up to
//! four inputs (`exhaustive_max_inputs` of cells/specification.toml, the
//! specification's rule for this proof), read from its own schematic,
//! cells/<NAME>.spice, as the test runs. A schematic is a logic cell when it
//! declares `*@ function OUT = EXPR`; its inputs are its signal ports other
//! than OUT (the declarations as scripts/cells.py reads them). A cell added
//! to cells/ is thus a case without a change here. After them, the proof
//! netlists of tests/cases/ that are not library cells (`EXTRA`).
//! `library_cases_listed` prints the cases taken (`EXHAUSTIVE_CASE` lines):
//! the figures check (extract/figures.py) reads that list for the UNMET.md
//! row of this proof.
//!
//! For every case, every diffusion order is enumerated without the Euler
//! step: all permutations of each row's fingers (fingers of one device up to
//! their order among themselves, below) and both orientations of
//! each finger; neighbours share their diffusion wherever their touching
//! nets (and widths, while the drawer needs one width per region) agree (a
//! break there only adds width). A P order and an N order pair up when
//! their gate sequences agree (one poly stripe per column). Each pair is
//! placed at every width from its rows' bound up to the search's answer,
//! with every spread, and routed by the same router (a width's placements
//! least crowded first, which only speeds finding one that routes); the
//! least width that routes over all pairs must equal the width the staged
//! search returns, and the search's plan must pass its checks. An extra
//! case's width is also held to the width written in `EXTRA`; a library
//! cell's width is held by reports/widths.md (signoff/widths.py, compared
//! in CI).
//!
//! Fingers of one device. A device folded (or written with nf or m) into k
//! fingers gives k fingers alike in all but their number
//! (`Finger::index`): the same device (`Finger::dev`), gate, source, drain,
//! width and length. The brute force lists a row order once per
//! arrangement of each device's fingers: only orders in which the fingers
//! of each device stand left to right in increasing index (each finger's
//! orientation still free). This loses no placement. Swap two fingers of
//! one device in a row order, each keeping its orientation: every slot
//! keeps its gate, its left and right nets and its width (all of
//! `Slot::Fet` but `finger`), so the row's gate sequence (its pairing with
//! the other row) and its diffusion are kept (`euler::shares` and
//! `diffusion::diffusion` read a slot's nets and width). The rows'
//! constraints (`Rows::new`, `Rows::positions`) read a finger's length and
//! width and the plan (`Rows::plan`) its device's name, width and length,
//! all alike for the two fingers; so every placement and plan of the
//! swapped order equals the original's, and the router sees the plan alone
//! (`Grid::new`). Any order reaches its listed one by such swaps (sorting
//! each device's fingers by index, two at a time). So the distinct plans
//! of every width, which the brute force routes once each, are the same
//! with and without the reduction; `reduction_keeps_every_plan` checks that
//! on cells with folded devices, against the full enumeration. (Only fingers
//! of one device are merged: two devices alike are still permuted.)
//!
//! The brute force covers cells whose gates have as many P as N fingers
//! (every column holds both a P and an N finger); a case that breaks this
//! fails loudly instead of being skipped, and so does a schematic of cells/
//! whose declaration the test cannot read.
//!
//! To add a proof netlist that is not a library cell: add one line to
//! `EXTRA`.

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

/// The proof netlists of tests/cases/ that are not library cells: (netlist
/// path from the repo root, least width once routed, in sites).
const EXTRA: &[(&str, i64)] = &[
    ("tests/cases/place/NAND2_UNEQUAL.spice", 4),
    ("tests/cases/route/XOR2.spice", 7),
];

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A schematic of cells/ as the proof reads its declaration.
#[derive(Debug, Clone, PartialEq, Eq)]
enum Declared {
    /// A logic cell and its inputs (signal ports but the output).
    Logic { inputs: Vec<String> },
    /// A physical-only cell (tap, fill): no logic to prove.
    Physical,
    /// A tie cell (`*@ tie OUT = 0|1`): no input, a constant; no logic to prove.
    Tie,
}

/// The declaration of `cells/<name>.spice` (`*@ function OUT = EXPR`,
/// `*@ physical ...` or `*@ tie OUT = 0|1`, exactly one), with its ports from the netlist.
fn declared(path: &Path, t: &Tech) -> Result<Declared, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {e}", path.display()))?;
    let mut function = Vec::new();
    let mut physical = 0;
    let mut tie = 0;
    for line in text.lines() {
        let Some(rest) = line.strip_prefix("*@") else { continue };
        let rest = rest.trim_start();
        let key: String = rest.chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
        let value = rest[key.len()..].trim();
        match key.as_str() {
            "function" => function.push(value.to_string()),
            "physical" => physical += 1,
            "tie" => tie += 1,
            _ => {}
        }
    }
    match (function.as_slice(), physical + tie) {
        ([], 1) if tie == 1 => Ok(Declared::Tie),
        ([], 1) => Ok(Declared::Physical),
        ([f], 0) => {
            let (out, _) = f.split_once('=').ok_or_else(|| format!("{}: `*@ function {f}` has no `=`", path.display()))?;
            let out = out.trim();
            let ckt = bract_spice::read(path, t).map_err(|e| e.to_string())?;
            let signals = ckt.signal_pins();
            if !signals.iter().any(|p| p == out) {
                return Err(format!("{}: `*@ function {f}`: the output {out} is not a signal port of {}", path.display(), ckt.name));
            }
            Ok(Declared::Logic { inputs: signals.iter().filter(|p| *p != out).cloned().collect() })
        }
        _ => Err(format!("{}: declares {} `*@ function`, {physical} `*@ physical` and {tie} `*@ tie` lines, want exactly one of them",
            path.display(), function.len())),
    }
}

/// Every schematic of cells/, by file name: (name, path from the repo root,
/// its declaration). Panics on one the test cannot read: a case is never
/// skipped for a fault of its input.
fn library(t: &Tech) -> Vec<(String, String, Declared)> {
    let dir = root().join("cells");
    let mut files: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "spice"))
        .collect();
    files.sort();
    assert!(!files.is_empty(), "{}: no schematic", dir.display());
    files.iter().map(|p| {
        let name = p.file_stem().unwrap().to_string_lossy().into_owned();
        let d = declared(p, t).unwrap_or_else(|e| panic!("{e}"));
        (name.clone(), format!("cells/{name}.spice"), d)
    }).collect()
}

/// The most inputs of a cell the proof takes: `exhaustive_max_inputs` of
/// cells/specification.toml.
fn max_inputs() -> usize {
    max_inputs_in(&root().join("cells/specification.toml")).unwrap_or_else(|e| panic!("{e}"))
}

fn max_inputs_in(path: &Path) -> Result<usize, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let spec: toml::Table = text.parse().map_err(|e| format!("{}: {e}", path.display()))?;
    match spec.get("exhaustive_max_inputs").and_then(toml::Value::as_integer) {
        Some(n) if n >= 1 => Ok(n as usize),
        _ => Err(format!("{}: no exhaustive_max_inputs of at least 1 (a whole number of inputs)", path.display())),
    }
}

/// Does the proof take this library cell? Logic cells of up to `max`
/// inputs.
fn takes(d: &Declared, max: usize) -> bool {
    matches!(d, Declared::Logic { inputs } if inputs.len() <= max)
}

/// The cell filter: the library's cells the proof takes, (name, path,
/// inputs), and those it leaves out, (name, path, why), by file name.
fn library_cases(t: &Tech) -> (Vec<(String, String, usize)>, Vec<(String, String, String)>) {
    let max = max_inputs();
    let (mut taken, mut left) = (Vec::new(), Vec::new());
    for (name, path, d) in library(t) {
        match &d {
            Declared::Logic { inputs } if takes(&d, max) => taken.push((name, path, inputs.len())),
            Declared::Logic { inputs } => left.push((name, path, format!("logic cell of {} inputs (more than {max})", inputs.len()))),
            Declared::Physical => left.push((name, path, "physical-only cell".to_string())),
            Declared::Tie => left.push((name, path, "tie cell".to_string())),
        }
    }
    (taken, left)
}

/// Every case: the library's cells the proof takes (no width written: the
/// proof is that brute force and search agree), then `EXTRA`.
fn cases(t: &Tech) -> Vec<(String, Option<i64>)> {
    let lib = library_cases(t).0.into_iter().map(|(_, path, _)| (path, None));
    lib.chain(EXTRA.iter().map(|&(p, w)| (p.to_string(), Some(w)))).collect()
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

/// Does this arrangement of `idx` keep each device's fingers in
/// increasing index, left to right (the one listed of its arrangements)?
fn devices_in_order(fingers: &[Finger], idx: &[usize], perm: &[usize]) -> bool {
    perm.iter().enumerate().all(|(k, &a)| perm[k + 1..].iter().all(|&b| {
        let (fa, fb) = (&fingers[idx[a]], &fingers[idx[b]]);
        fa.dev != fb.dev || fa.index < fb.index
    }))
}

/// Every order of one row: permutations x orientations; with `one_per_device`,
/// one arrangement of each device's fingers (the module notes).
fn row_orders(fingers: &[Finger], idx: &[usize], one_per_device: bool) -> Vec<RowOrder> {
    let mut out = Vec::new();
    let n = idx.len();
    for perm in permutations(n) {
        if one_per_device && !devices_in_order(fingers, idx, &perm) {
            continue;
        }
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
fn brute_candidates(nl: &Netlist, fingers: &[Finger], one_per_device: bool) -> Vec<Candidate> {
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
    for o in row_orders(fingers, &ni, one_per_device) {
        by_gates.entry(o.fets.iter().map(|f| fingers[f.0].gate).collect()).or_default().push(o);
    }
    let mut out = Vec::new();
    for p in row_orders(fingers, &pi, one_per_device) {
        let key: Vec<NetId> = p.fets.iter().map(|f| fingers[f.0].gate).collect();
        for n in by_gates.get(&key).map(Vec::as_slice).unwrap_or(&[]) {
            out.push(Candidate { p: slots(fingers, &p), n: slots(fingers, n) });
        }
    }
    out
}

/// The distinct plans of `cands` at `sites`, every spread, each with the
/// candidate and spread that first gave it, least crowded first: the
/// placements the brute force routes at one width.
fn plans_at(ckt: &bract_spice::Subckt, nl: &Netlist, fingers: &[Finger], g: &Geom, cands: &[Candidate], bound: &[i64], sites: i64, seen: &mut BTreeSet<String>) -> Vec<(usize, usize, Spread)> {
    let w = sites * g.site;
    let mut order: Vec<(usize, usize, Spread)> = Vec::new();
    for k in (0..cands.len()).filter(|&k| bound[k] <= sites) {
        let rw = Rows::new(&cands[k], nl, fingers, g);
        for s in SPREADS {
            let Some(pl) = rw.positions(w, s, g, fingers, 5) else { continue };
            let plan = rw.plan(nl, &ckt.ports, fingers, w, &pl, g.contact_diff_edge());
            if seen.insert(format!("{plan:?}")) {
                order.push((crowding(&plan), k, s));
            }
        }
    }
    order.sort();
    order
}

/// Least width (sites) at which any brute-force order routes, trying up to
/// `limit`; with the number of distinct placements routed and of candidates.
fn brute_force(ckt: &bract_spice::Subckt, nl: &Netlist, fingers: &[Finger], g: &Geom, t: &Tech, limit: i64) -> (Option<i64>, usize, usize) {
    let cfg = SearchConfig::new(t);
    let mut seen = BTreeSet::new();
    let mut routed = 0;
    // The rows of each candidate are made again where needed: XOR2 has
    // about half a million candidates, too many to keep their rows.
    let cands = brute_candidates(nl, fingers, true);
    let bound: Vec<i64> = cands.iter().map(|c| Rows::new(c, nl, fingers, g).sites(g)).collect();
    let low = *bound.iter().min().unwrap();
    for sites in low..=limit {
        let w = sites * g.site;
        // Each distinct plan once, least crowded first: the order only
        // changes how soon one that routes is met, not whether one is
        // (every plan of a width is routed before the next width).
        for (_, k, s) in plans_at(ckt, nl, fingers, g, &cands, &bound, sites, &mut seen) {
            routed += 1;
            let rw = Rows::new(&cands[k], nl, fingers, g);
            let pl = rw.positions(w, s, g, fingers, 5).unwrap();
            let plan = rw.plan(nl, &ckt.ports, fingers, w, &pl, g.contact_diff_edge());
            let grid = Grid::new(&plan, g, cfg.reach_nm, sites == low);
            let mut st = ModelStats::default();
            if let Ok(Some(_)) = model::route(&grid, &nl.cell, false, &cfg.model, &mut st) {
                return (Some(sites), routed, cands.len());
            }
        }
    }
    (None, routed, cands.len())
}

/// CPU time of the calling thread, s (the first field of
/// /proc/thread-self/schedstat, ns); None where the kernel does not give it.
fn thread_cpu_s() -> Option<f64> {
    let s = std::fs::read_to_string("/proc/thread-self/schedstat").ok()?;
    Some(s.split_whitespace().next()?.parse::<f64>().ok()? / 1e9)
}

fn folded(nl: &Netlist, g: &Geom, t: &Tech) -> Vec<Finger> {
    let r = Rules::new(g, t);
    let lim = fold::FoldLimits { max_w_p: r.w_max[0], max_w_n: r.w_max[1], w_min: r.w_min, grid: r.grid };
    fold::fold(nl, &lim).unwrap()
}

/// One case: (log line, disagreements).
fn one_case(path: &str, want: Option<i64>, g: &Geom, t: &Tech) -> (String, Vec<String>) {
    let (wall, cpu) = (std::time::Instant::now(), thread_cpu_s());
    let mut bad = Vec::new();
    let ckt = bract_spice::read(&root().join(path), t).unwrap_or_else(|e| panic!("{e}"));
    let nl = Netlist::from_subckt(&ckt).unwrap();
    let fingers = folded(&nl, g, t);
    let found = match bract_route::search(&ckt, t, &SearchConfig::new(t)) {
        Ok(x) => x,
        Err(e) => return (format!("{path}: {e}"), vec![format!("{}: search: {e}", nl.cell)]),
    };
    let (brute, routed, ncand) = brute_force(&ckt, &nl, &fingers, g, t, found.cost.sites);
    let cpu = match (cpu, thread_cpu_s()) { (Some(a), Some(b)) => format!("{:.1} s", b - a), _ => "?".into() };
    let line = format!(
        "{:<14} {:<38} brute force: least routed width {:?} sites ({ncand} candidates, {routed} placements routed) | search: {} sites ({} candidates, {} routed, {} ms) | case {:.1} s wall, {cpu} CPU",
        nl.cell, path, brute, found.cost.sites, found.stats.candidates, found.stats.routed, found.stats.wall_ms, wall.elapsed().as_secs_f64()
    );
    if brute != Some(found.cost.sites) {
        bad.push(format!("{}: search {} sites, brute force {brute:?}", nl.cell, found.cost.sites));
    }
    if let Some(want) = want {
        if found.cost.sites != want {
            bad.push(format!("{}: routed in {} sites, expected {want}", nl.cell, found.cost.sites));
        }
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
    let all = cases(&t);
    let results: Vec<(String, Vec<String>)> = std::thread::scope(|s| {
        let hs: Vec<_> = all.iter().map(|(path, want)| {
            let (g, t) = (&g, &t);
            s.spawn(move || one_case(path, *want, g, t))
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

/// The cases the proof takes, one line each, for the figures check
/// (extract/figures.py): `EXHAUSTIVE_CASE <NAME> cells/<NAME>.spice inputs <n>`
/// per library cell taken, `EXHAUSTIVE_NOT_TAKEN <NAME> <path> <why>` per
/// schematic of cells/ left out, `EXHAUSTIVE_EXTRA <path>` per extra case,
/// then `EXHAUSTIVE_CASES <library> <extra>`.
#[test]
fn library_cases_listed() {
    let t = Tech::load_default().unwrap();
    let (taken, left) = library_cases(&t);
    // libtest writes "test library_cases_listed ... " before this output:
    // the listing starts on a line of its own.
    println!();
    for (name, path, inputs) in &taken {
        println!("EXHAUSTIVE_CASE {name} {path} inputs {inputs}");
    }
    for (name, path, why) in &left {
        println!("EXHAUSTIVE_NOT_TAKEN {name} {path} {why}");
    }
    for (p, _) in EXTRA {
        println!("EXHAUSTIVE_EXTRA {p}");
    }
    println!("EXHAUSTIVE_CASES {} {}", taken.len(), EXTRA.len());
    // The proof runs what is listed: the library's cases, then the extras.
    let run: Vec<String> = cases(&t).into_iter().map(|(p, _)| p).collect();
    let listed: Vec<String> = taken.iter().map(|(_, p, _)| p.clone()).chain(EXTRA.iter().map(|(p, _)| p.to_string())).collect();
    assert_eq!(run, listed, "the proof's cases and the listing disagree");
    assert!(!taken.is_empty(), "cells/ holds no logic cell of up to {} inputs", max_inputs());
    assert_eq!(taken.len() + left.len(), library(&t).len(), "every schematic of cells/ is taken or left out with its reason");
    let names: Vec<&String> = taken.iter().map(|c| &c.0).chain(left.iter().map(|c| &c.0)).collect();
    for (p, _) in EXTRA {
        let stem = Path::new(p).file_stem().unwrap().to_string_lossy().into_owned();
        assert!(!names.contains(&&stem), "{p}: an extra case named as the library cell cells/{stem}.spice: prove the library's own schematic");
    }
}

/// The declaration reader on every form it refuses or accepts.
#[test]
fn declarations_are_read_or_refused() {
    let t = Tech::load_default().unwrap();
    let dir = std::env::temp_dir().join(format!("bract-exhaustive-decl-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let nand2 = std::fs::read_to_string(root().join("cells/NAND2_X1.spice")).unwrap();
    let body: String = nand2.lines().filter(|l| !l.starts_with("*@")).map(|l| format!("{l}\n")).collect();
    let write = |name: &str, head: &str| {
        let p = dir.join(format!("{name}.spice"));
        std::fs::write(&p, format!("{head}{body}")).unwrap();
        p
    };
    let ok = write("NAND2_X1", "*@ function Y = !(A & B)\n");
    assert_eq!(declared(&ok, &t).unwrap(), Declared::Logic { inputs: vec!["A".into(), "B".into()] });
    let spaced = write("NAND2_X1", "*@function   Y=!(A & B)\n");
    assert_eq!(declared(&spaced, &t).unwrap(), Declared::Logic { inputs: vec!["A".into(), "B".into()] });
    for (head, why) in [
        ("", "declares 0 `*@ function`, 0 `*@ physical` and 0 `*@ tie`"),
        ("*@ function Y = !(A & B)\n*@ function Y = !A\n", "declares 2 `*@ function`"),
        ("*@ function Y = !(A & B)\n*@ physical tap\n", "declares 1 `*@ function`, 1 `*@ physical`"),
        ("*@ physical tap\n*@ tie Y = 1\n", "declares 0 `*@ function`, 1 `*@ physical` and 1 `*@ tie`"),
        ("*@ function Y !(A & B)\n", "has no `=`"),
        ("*@ function Z = !(A & B)\n", "the output Z is not a signal port"),
        ("*@ function VPWR = !(A & B)\n", "the output VPWR is not a signal port"),
    ] {
        let p = write("NAND2_X1", head);
        let e = declared(&p, &t).unwrap_err();
        assert!(e.contains(why), "{head:?}: {e}");
    }
    let tap = root().join("cells/TAP.spice");
    assert_eq!(declared(&tap, &t).unwrap(), Declared::Physical);
    assert_eq!(declared(&root().join("cells/TIEHI_X1.spice"), &t).unwrap(), Declared::Tie);
    // The rule's reader: a whole number of at least 1, else a refusal.
    let spec = dir.join("specification.toml");
    for (text, want) in [("exhaustive_max_inputs = 3\n", Some(3)), ("exhaustive_max_inputs = 1\n", Some(1)),
        ("exhaustive_max_inputs = 0\n", None), ("exhaustive_max_inputs = \"four\"\n", None), ("[[cell]]\nname = \"INV_X1\"\n", None)] {
        std::fs::write(&spec, text).unwrap();
        let got = max_inputs_in(&spec);
        assert_eq!(got.as_ref().ok().copied(), want, "{text:?}: {got:?}");
        if want.is_none() {
            assert!(got.unwrap_err().contains("no exhaustive_max_inputs of at least 1"), "{text:?}");
        }
    }
    assert!(max_inputs_in(&dir.join("nothere.toml")).is_err());
    // A logic cell of as many inputs as the rule allows is taken, one more
    // is not; a physical cell is not.
    let logic = |n: usize| Declared::Logic { inputs: (0..n).map(|i| format!("I{i}")).collect() };
    assert!(takes(&logic(1), 4) && takes(&logic(4), 4));
    assert!(!takes(&logic(5), 4) && !takes(&Declared::Physical, 4));
    std::fs::remove_dir_all(&dir).unwrap();
}

/// The distinct plans of every width and spread, with one arrangement of
/// each device's fingers and with every arrangement (the module notes): the
/// reduction drops no placement. On INV_X2 (each device folded in two),
/// INV_X4 (in four) and NAND2_X1 at twice its widths (two devices folded in
/// two in each row), at the least row bound and one site past it.
#[test]
fn reduction_keeps_every_plan() {
    let t = Tech::load_default().unwrap();
    let g = Geom::new(&t);
    let mut nand2x2 = bract_spice::read(&root().join("cells/NAND2_X1.spice"), &t).unwrap();
    for d in &mut nand2x2.devices {
        d.w_nm *= 2;
    }
    let ckts = [
        bract_spice::read(&root().join("cells/INV_X2.spice"), &t).unwrap(),
        bract_spice::read(&root().join("cells/INV_X4.spice"), &t).unwrap(),
        nand2x2,
    ];
    for ckt in &ckts {
        let nl = Netlist::from_subckt(ckt).unwrap();
        let fingers = folded(&nl, &g, &t);
        let devs: BTreeSet<usize> = fingers.iter().map(|f| f.dev).collect();
        assert!(devs.len() < fingers.len(), "{}: no device folded, nothing to reduce", nl.cell);
        let full = brute_candidates(&nl, &fingers, false);
        let one = brute_candidates(&nl, &fingers, true);
        assert!(one.len() < full.len(), "{}: {} candidates reduced to {}", nl.cell, full.len(), one.len());
        let (bf, bo): (Vec<i64>, Vec<i64>) = (
            full.iter().map(|c| Rows::new(c, &nl, &fingers, &g).sites(&g)).collect(),
            one.iter().map(|c| Rows::new(c, &nl, &fingers, &g).sites(&g)).collect(),
        );
        let low = *bf.iter().min().unwrap();
        assert_eq!(low, *bo.iter().min().unwrap(), "{}: least row bound", nl.cell);
        for sites in low..=low + 1 {
            let (mut sf, mut so) = (BTreeSet::new(), BTreeSet::new());
            let nf = plans_at(ckt, &nl, &fingers, &g, &full, &bf, sites, &mut sf).len();
            let no = plans_at(ckt, &nl, &fingers, &g, &one, &bo, sites, &mut so).len();
            assert!(nf > 0, "{}: no plan at {sites} sites", nl.cell);
            assert_eq!(sf, so, "{}: distinct plans at {sites} sites, every arrangement against one per device", nl.cell);
            println!("{:<10} {sites} sites: {nf} distinct plans from {} candidates, the same {no} from {}", nl.cell, full.len(), one.len());
        }
    }
}
