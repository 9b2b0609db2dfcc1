//! The router on real netlists: the result, its determinism, its checks and
//! its typed refusals.

use bract_plan::{Geom, Rect, Wire};
use bract_route::{search, RouteError, SearchConfig};
use bract_tech::Tech;
use std::path::Path;

fn tech() -> Tech {
    Tech::load_default().unwrap()
}

fn read(rel: &str) -> bract_spice::Subckt {
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(rel);
    bract_spice::read(&p, &tech()).unwrap()
}

/// The template's geometry and the placer's rules.
fn geom_rules() -> (Geom, bract_place::rules::Rules) {
    let t = tech();
    let g = Geom::new(&t);
    let r = bract_place::rules::Rules::new(&g, &t);
    (g, r)
}

/// A netlist of the repository and its placer input (folds, candidates).
fn prepared(rel: &str, r: &bract_place::rules::Rules) -> (bract_spice::Subckt, bract_place::Prepared) {
    let ckt = read(rel);
    let prep = bract_place::prepare(&ckt, r).unwrap();
    (ckt, prep)
}

#[test]
fn inv_x1_is_two_sites_clean_and_deterministic() {
    let t = tech();
    let g = Geom::new(&t);
    let a = search(&read("cells/INV_X1.spice"), &t, &SearchConfig::new(&t)).unwrap();
    let p = &a.plan;
    assert_eq!(p.width_nm, 2 * g.site);
    assert_eq!((a.cost.sites, a.stats.row_bound), (2, 2));
    assert_eq!(p.gates.len(), 1);
    assert_eq!(p.ports.iter().map(|q| q.name.as_str()).collect::<Vec<_>>(), ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
    p.check(&g, true).unwrap();
    assert!(p.spacing_faults(&g).is_empty());
    assert_eq!(p.pins.len(), 2);
    // every contact has every cut its finger holds (P 3, N 2), every gate a
    // poly contact
    assert_eq!(bract_route::search::missing_cuts(p, &g), 0);
    assert_eq!(a.cost.missing_cuts, 0);
    let cuts: Vec<usize> = p.p_regions.iter().chain(&p.n_regions).flat_map(|r| &r.contacts).map(|c| c.cuts.len()).collect();
    assert_eq!(cuts, [3, 3, 2, 2]);
    assert_eq!(p.poly_contacts.len(), 1);
    assert_eq!(p.poly_contacts[0].gates, [0]);
    // and every cut reaches its net's li1 in li1: the column between two
    // cuts of a contact is covered (a pad alone feeds its cut only through
    // the diffusion; on INV_X1 that made VGND 300 ohm against 167)
    for c in p.p_regions.iter().chain(&p.n_regions).flat_map(|r| &r.contacts) {
        for w in c.cuts.windows(2) {
            for y in (w[0]..=w[1]).step_by(5) {
                let on = p.li.iter().any(|l| l.net == c.net && l.rect.x0 <= c.x_nm && c.x_nm <= l.rect.x1 && l.rect.y0 <= y && y <= l.rect.y1);
                assert!(on, "{} contact at x {}: no li1 at y {y} between its cuts {w:?}", c.net, c.x_nm);
            }
        }
    }
    let b = search(&read("cells/INV_X1.spice"), &t, &SearchConfig::new(&t)).unwrap();
    assert_eq!(a.plan, b.plan, "same input, same plan");
    assert_eq!(a.stats.model.conflicts, b.stats.model.conflicts, "same solver work");
}

#[test]
fn the_independent_check_catches_damage() {
    let t = tech();
    let g = Geom::new(&t);
    let p = search(&read("cells/NAND2_X1.spice"), &t, &SearchConfig::new(&t)).unwrap().plan;
    // An li1 square of Y put 5 nm inside li.3 of one of A's shapes: caught;
    // at li.3 exactly: clean.
    let a = p.li.iter().find(|w| w.net == "A").unwrap().rect;
    for (gap, caught) in [(g.li_space - 5, true), (g.li_space, false)] {
        let mut q = p.clone();
        let x0 = a.x1 + gap;
        q.li.push(Wire { net: "Y".into(), rect: Rect::new(x0, a.y0, x0 + g.li_w, a.y0 + g.li_w) });
        let bad = q.spacing_faults(&g);
        let hit = bad.iter().any(|b| b.starts_with("Li of") && b.contains("closer than 170 nm") && b.contains(" A ") && b.contains(" Y "));
        assert_eq!(hit, caught, "gap {gap}: {bad:?}");
    }
    // A second pad of a poly contact's net beside its pad, poly.2 less 5 nm
    // away: a notch of one net, caught; poly.2 away: clean of notches.
    let pc = p.poly_contacts[0].clone();
    let (hx, _) = if pc.long_x { g.poly_pad_xlong() } else { g.poly_pad_half() };
    for (gap, caught) in [(g.poly_space - 5, true), (g.poly_space, false)] {
        let mut q = p.clone();
        q.poly_contacts.push(bract_plan::PolyContact { x_nm: pc.x_nm - 2 * hx - gap, gates: vec![], ..pc.clone() });
        let bad = q.spacing_faults(&g);
        let hit = bad.iter().any(|b| b.starts_with(&format!("Poly of {}", pc.net)) && b.contains("a gap closer than 210 nm"));
        assert_eq!(hit, caught, "gap {gap}: {bad:?}");
    }
    // A poly contact moved onto the other gate's stripe.
    let mut q = p.clone();
    let other = q.gates.iter().find(|gt| gt.net != q.poly_contacts[0].net).unwrap().x_nm;
    q.poly_contacts[0].x_nm = other;
    assert!(q.spacing_faults(&g).iter().any(|b| b.starts_with("Poly of")), "{:?}", q.spacing_faults(&g));
}

#[test]
fn refusals_are_typed_and_name_the_cell() {
    let t = tech();
    // Too narrow: one site is below INV_X1's rows.
    let e = search(&read("cells/INV_X1.spice"), &t, &SearchConfig { sites: Some(1), ..SearchConfig::new(&t) }).unwrap_err();
    assert!(matches!(e, RouteError::NoRoute { undecided: 0, .. }), "{e}");
    let head = format!("INV_X1: does not route within 1 sites (--sites 1), per width route.tries = {}", t.route.tries);
    assert!(e.to_string().starts_with(&head), "{e}");
    assert!(e.to_string().ends_with(": 1 sites: no placement fits"), "{e}");
    // Just inside: two sites route.
    assert!(search(&read("cells/INV_X1.spice"), &t, &SearchConfig { sites: Some(2), ..SearchConfig::new(&t) }).is_ok());
    // A z3 resource count of 1 leaves every placement undecided: the
    // answer counts them and names route.rlimit.
    let mut cfg = SearchConfig::new(&t);
    cfg.model.rlimit = 1;
    let e = search(&read("cells/INV_X1.spice"), &t, &cfg).unwrap_err();
    assert!(matches!(e, RouteError::NoRoute { undecided, .. } if undecided > 0), "{e}");
    assert!(e.to_string().contains("route.rlimit = 1 (z3 resources per check)"), "{e}");
    assert!(e.to_string().contains("undecided within route.rlimit"), "{e}");
}

/// The search's counts are the template's `[route]`, each value as written.
#[test]
fn search_counts_come_from_the_template() {
    let t = tech();
    let c = SearchConfig::new(&t);
    let r = &t.route;
    assert_eq!((c.extra_sites, c.survivors, c.tries, c.checks), (r.extra_sites as i64, r.survivors as usize, r.tries as usize, r.checks));
    assert_eq!((c.model.rlimit, c.model.descents, c.model.probe_rlimit), (r.rlimit, r.descents as usize, r.probe_rlimit));
    assert_eq!(c.sites, None);
}

/// Each count of `[route]` at its edge: one less than the least that
/// routes is the answer "does not route within" naming that count, the
/// least routes. NAND3_X1 at 4 sites (its first placements do not route) for
/// route.tries and route.checks; OAI21_X1 (row bound 4, routes at 5) for
/// route.extra_sites.
#[test]
fn each_count_at_its_edge() {
    let t = tech();
    let nand3 = read("cells/NAND3_X1.spice");
    let at4 = SearchConfig { sites: Some(4), ..SearchConfig::new(&t) };
    // The least count that routes, found upward from 1; the one below it
    // must be refused for that count.
    let edge = |name: &str, set: &dyn Fn(&mut SearchConfig, u64)| {
        let mut k = 1u64;
        let e = loop {
            let mut cfg = at4;
            set(&mut cfg, k);
            match search(&nand3, &t, &cfg) {
                Ok(r) => {
                    assert_eq!(r.cost.sites, 4);
                    break k;
                }
                Err(e) => {
                    let s = e.to_string();
                    assert!(matches!(e, RouteError::NoRoute { undecided: 0, .. }), "{s}");
                    assert!(s.contains(&format!("route.{name} = {k} ")), "{s}");
                    assert!(s.contains(&format!("4 sites: route.{name} used up (")), "{name} = {k}: {s}");
                }
            }
            k += 1;
            assert!(k <= 64, "NAND3_X1 does not route at 4 sites with route.{name} up to 64");
        };
        assert!(e >= 2, "NAND3_X1's first placement at 4 sites routes: route.{name} has no edge to show here");
        println!("NAND3_X1 at 4 sites: route.{name} = {} refused, {e} routes", e - 1);
    };
    edge("tries", &|c, k| c.tries = k as usize);
    edge("checks", &|c, k| c.checks = k);
    // route.extra_sites: OAI21_X1 routes one site past its row bound.
    let oai = read("cells/OAI21_X1.spice");
    let mut cfg = SearchConfig::new(&t);
    cfg.extra_sites = 0;
    let e = search(&oai, &t, &cfg).unwrap_err();
    assert!(e.to_string().contains("does not route within 4 sites (row bound 4 + route.extra_sites 0)"), "{e}");
    assert!(e.to_string().contains(": 4 sites: every placement that fits refused ("), "{e}");
    cfg.extra_sites = 1;
    assert_eq!(search(&oai, &t, &cfg).unwrap().cost.sites, 5);
}

#[test]
fn unequal_fingers_and_longer_gates_route_cleanly() {
    let t = tech();
    let g = Geom::new(&t);
    let p = search(&read("tests/cases/place/NAND2_UNEQUAL.spice"), &t, &SearchConfig::new(&t)).unwrap().plan;
    p.check(&g, true).unwrap();
    assert!(p.spacing_faults(&g).is_empty());
    let mut c = read("cells/INV_X1.spice");
    c.devices.iter_mut().find(|d| d.kind == bract_spice::Kind::N).unwrap().l_nm = 250;
    let p = search(&c, &t, &SearchConfig::new(&t)).unwrap().plan;
    p.check(&g, true).unwrap();
    assert_eq!(p.gates[0].n.as_ref().unwrap().l_nm, 250);
    assert!(p.spacing_faults(&g).is_empty());
}

/// A plan mirrored about the cell's centre line (x -> width - x).
fn mirrored(p: &bract_plan::Plan) -> bract_plan::Plan {
    let w = p.width_nm;
    let mut q = p.clone();
    q.gates.reverse();
    for gt in q.gates.iter_mut() {
        gt.x_nm = w - gt.x_nm;
    }
    for gt in q.gates.iter_mut() {
        // The N part stays the reference: mirrored, the P part is on the
        // other side of it.
        gt.jog_nm = -gt.jog_nm;
    }
    for regs in [&mut q.p_regions, &mut q.n_regions] {
        regs.reverse();
        for r in regs.iter_mut() {
            (r.x0_nm, r.x1_nm) = (w - r.x1_nm, w - r.x0_nm);
            r.contacts.reverse();
            for c in r.contacts.iter_mut() {
                c.x_nm = w - c.x_nm;
            }
        }
    }
    q
}

#[test]
fn a_placement_and_its_mirror_image_route_alike() {
    // The search routes one order of each mirror pair; that holds only
    // while the grid of a mirrored placement is the mirror of its grid.
    // At 4 sites AOI21_X1 routes, OAI21_X1 does not.
    use bract_place::place::{Rows, Spread};
    use bract_route::grid::Grid;
    use bract_route::model::{self, ModelStats};
    let (g, r) = geom_rules();
    let cfg = SearchConfig::new(&tech());
    let mut seen = Vec::new();
    for cell in ["cells/AOI21_X1.spice", "cells/OAI21_X1.spice"] {
        let (ckt, prep) = prepared(cell, &r);
        let w = 4 * g.site;
        let fit = prep.candidates.iter().map(|c| Rows::new(c, &prep.netlist, &prep.fingers, &g)).filter(|rw| rw.sites(&g) <= 4);
        for rows in fit.take(2) {
            let pl = rows.positions(w, Spread::Even, &g, &prep.fingers, r.grid).unwrap();
            let plan = rows.plan(&prep.netlist, &ckt.ports, &prep.fingers, w, &pl, g.contact_diff_edge());
            let (a, b) = (Grid::new(&plan, &g, cfg.reach_nm, true), Grid::new(&mirrored(&plan), &g, cfg.reach_nm, true));
            let back: Vec<i64> = a.xs.iter().rev().map(|x| w - x).collect();
            assert_eq!(b.xs, back, "{cell}: x lines of the mirror image");
            assert_eq!((a.elems.len(), a.conflicts.len()), (b.elems.len(), b.conflicts.len()), "{cell}");
            let (mut sa, mut sb) = (ModelStats::default(), ModelStats::default());
            let ra = model::route(&a, &ckt.name, false, &cfg.model, &mut sa).unwrap().is_some();
            let rb = model::route(&b, &ckt.name, false, &cfg.model, &mut sb).unwrap().is_some();
            assert_eq!(ra, rb, "{cell}: one routes, its mirror image does not");
            seen.push(ra);
        }
    }
    assert_eq!(seen, [true, true, false, false], "both outcomes covered");
}

/// Whether `rects` form one connected piece (touching or overlapping).
fn one_piece(rects: &[Rect]) -> bool {
    let mut reached = vec![false; rects.len()];
    let mut todo = vec![0];
    reached[0] = true;
    while let Some(i) = todo.pop() {
        for j in 0..rects.len() {
            let (ox, oy) = rects[i].overlaps(&rects[j]);
            if !reached[j] && ox >= 0 && oy >= 0 && (ox > 0 || oy > 0) {
                reached[j] = true;
                todo.push(j);
            }
        }
    }
    reached.iter().all(|&r| r)
}

#[test]
fn jogged_stripes_route_into_a_clean_plan() {
    // A shear places each row on its own: NAND2_X1's P part of every gate
    // sits right (left) of its N part; routed and finished, the plan keeps
    // every rule its checks know, and each jogged gate's poly (fingers,
    // risers, the contact's bars) is one piece.
    use bract_place::place::{Rows, Spread};
    use bract_route::grid::Grid;
    use bract_route::model::{self, ModelStats};
    let (g, r) = geom_rules();
    let cfg = SearchConfig::new(&tech());
    let (ckt, prep) = prepared("cells/NAND2_X1.spice", &r);
    let rows = Rows::new(&prep.candidates[0], &prep.netlist, &prep.fingers, &g);
    let w = 4 * g.site;
    let mut jogged = 0;
    for spread in [Spread::ShearRight, Spread::ShearLeft] {
        let pl = rows.positions(w, spread, &g, &prep.fingers, r.grid).unwrap();
        assert!(pl.jog.iter().all(|&j| j != 0 && j.abs() <= g.jog_max), "{spread:?}: {:?}", pl.jog);
        let plan = rows.plan(&prep.netlist, &ckt.ports, &prep.fingers, w, &pl, g.contact_diff_edge());
        let grid = Grid::new(&plan, &g, cfg.reach_nm, false);
        let rt = model::route(&grid, &ckt.name, true, &cfg.model, &mut ModelStats::default()).unwrap().expect("a shear of NAND2_X1 routes at 4 sites");
        let done = bract_route::clean::finish(&plan, &grid, &rt, &g);
        done.check(&g, true).unwrap();
        assert_eq!(done.spacing_faults(&g), Vec::<String>::new(), "{spread:?}");
        for (i, gt) in done.gates.iter().enumerate() {
            assert_ne!(gt.jog_nm, 0);
            let mut poly = done.stripe(&g, i);
            for (k, pc) in done.poly_contacts.iter().enumerate() {
                if pc.gates.contains(&i) {
                    poly.extend(done.poly_contact_poly(&g, k));
                }
            }
            assert!(one_piece(&poly), "{spread:?}: gate {i} poly in pieces: {poly:?}");
            jogged += 1;
        }
    }
    assert_eq!(jogged, 4);
    // Cut off from its contact (the risers gone), a jogged gate's poly is
    // in pieces: the test above can fail.
    let mut p = bract_plan::Plan { poly_contacts: Vec::new(), ..rows.plan(&prep.netlist, &ckt.ports, &prep.fingers, w, &rows.positions(w, Spread::ShearRight, &g, &prep.fingers, r.grid).unwrap(), g.contact_diff_edge()) };
    p.gates.truncate(1);
    assert!(!one_piece(&p.stripe(&g, 0)));
}

#[test]
fn twenty_devices_place_by_groups_and_route_cleanly() {
    // Ten inverters in a chain: past the whole-cell enumeration, placed
    // group by group (bract_place::group), routed and checked. Neighbours
    // share their supply diffusion, so the cell is narrower than ten
    // two-site inverters side by side.
    let t = tech();
    let g = Geom::new(&t);
    let ckt = read("tests/cases/route/DLY10.spice");
    assert_eq!(ckt.devices.len(), 20);
    let a = search(&ckt, &t, &SearchConfig::new(&t)).unwrap();
    let p = &a.plan;
    assert!(a.stats.candidates <= bract_place::group::GROUP_ORDERS * bract_place::group::BEAM, "{} candidates", a.stats.candidates);
    assert_eq!(p.gates.len(), 10);
    assert!(a.cost.sites < 20, "{} sites", a.cost.sites);
    p.check(&g, true).unwrap();
    assert!(p.spacing_faults(&g).is_empty());
    assert_eq!(p.pins.len(), 2);
}

#[test]
fn crowding_counts_the_signal_spans_over_one_x() {
    let g = Geom::new(&tech());
    let mut p = bract_plan::samples::inv(&g);
    // A at its gate, Y at its contacts right of it: no x has both; the
    // supplies on the left do not count.
    assert_eq!(bract_route::search::crowding(&p), 1);
    // Y on both sides of the gate spans A's x: two nets there.
    p.p_regions[0].contacts[0].net = "Y".into();
    assert_eq!(bract_route::search::crowding(&p), 2);
}

#[test]
fn the_model_without_paths_refuses_only_what_the_whole_model_refuses() {
    // OAI21_X1's placements at 4 sites (none routes) and 5 (some do),
    // decided with and without first asking the model without its paths:
    // the same answer each time. Some are refused there, some pass it and
    // are refused by the whole model, some route: the pre-check is exact
    // on each kind. The test stops once it has shown all three.
    use bract_place::place::{Rows, SPREADS};
    use bract_route::grid::Grid;
    use bract_route::model::{self, ModelStats};
    let (g, r) = geom_rules();
    let cfg = SearchConfig::new(&tech());
    let (ckt, prep) = prepared("cells/OAI21_X1.spice", &r);
    let whole = model::ModelConfig { unplaced_first: false, ..cfg.model };
    let (mut refused, mut unsat, mut routes) = (0, 0, 0);
    for sites in [4, 5] {
        let w = sites * g.site;
        for c in &prep.candidates {
            if refused > 0 && unsat > 0 && routes > 0 {
                break;
            }
            let rows = Rows::new(c, &prep.netlist, &prep.fingers, &g);
            for s in SPREADS {
                let Some(pl) = rows.positions(w, s, &g, &prep.fingers, r.grid) else { continue };
                let plan = rows.plan(&prep.netlist, &ckt.ports, &prep.fingers, w, &pl, g.contact_diff_edge());
                let grid = Grid::new(&plan, &g, cfg.reach_nm, sites == 4);
                let (mut a, mut b) = (ModelStats::default(), ModelStats::default());
                let first = model::route(&grid, &ckt.name, false, &cfg.model, &mut a).map(|x| x.is_some()).map_err(|e| e.to_string());
                let plain = model::route(&grid, &ckt.name, false, &whole, &mut b).map(|x| x.is_some()).map_err(|e| e.to_string());
                assert_eq!(first, plain, "{sites} sites, {s:?}, {c:?}");
                assert_eq!(b.unplaced, 0);
                match (first, a.unplaced) {
                    (Ok(false), 1) => refused += 1,
                    (Ok(false), 0) => unsat += 1,
                    (Ok(true), 0) => routes += 1,
                    _ => {}
                }
            }
        }
    }
    assert!(refused > 0 && unsat > 0 && routes > 0, "refused {refused}, unsat {unsat}, routes {routes}");
}
