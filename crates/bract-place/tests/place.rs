//! `place` end to end: INV_X1 from the repo's schematic, the plan's checks,
//! determinism, and typed errors for inputs that cannot be placed.

use bract_place::{place, place_with_rules, place_with_stats, PlaceError, SolveConfig};
use bract_plan::{Geom, Plan};
use bract_tech::Tech;
use std::path::Path;

fn tech() -> Tech {
    Tech::load_default().unwrap()
}

fn read(rel: &str) -> bract_spice::Subckt {
    let t = tech();
    bract_spice::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").join(rel), &t).unwrap()
}

fn inv() -> Plan {
    place(&read("cells/INV_X1.spice"), &tech()).unwrap()
}

#[test]
fn inv_x1_is_two_sites_and_clean() {
    let t = tech();
    let g = Geom::new(&t);
    let placed = place_with_stats(&read("cells/INV_X1.spice"), &t, &SolveConfig::default()).unwrap();
    let p = &placed.plan;
    println!("INV_X1: {:?}; z3 {} ms, {} conflicts, {} decisions", placed.cost, placed.stats.wall_ms, placed.stats.conflicts, placed.stats.decisions);
    assert_eq!(p.width_nm, 2 * g.site);
    assert_eq!(p.gates.len(), 1);
    assert_eq!(p.gates[0].net, "A");
    assert_eq!(p.gates[0].p.as_ref().unwrap().w_nm, 1120);
    assert_eq!(p.gates[0].n.as_ref().unwrap().w_nm, 740);
    assert_eq!((p.p_regions.len(), p.n_regions.len()), (1, 1));
    assert_eq!(p.ties.len(), 2);
    let a = p.route("A").unwrap();
    let y = p.route("Y").unwrap();
    assert!(a.track.is_some() && y.track.is_some() && a.track != y.track);
    assert!(a.poly_channel.is_some() && y.poly_channel.is_none());
    // The output sits on one li1 column: no channel needed.
    assert_eq!(y.channel, None);
    p.check(&g).unwrap();
    assert!(p.spacing_faults(&g).is_empty());
    assert_eq!(p.ports.iter().map(|q| q.name.as_str()).collect::<Vec<_>>(), ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
}

#[test]
fn same_input_same_plan() {
    assert_eq!(inv(), inv());
    let c = read("tests/cases/place/NAND2_X1.spice");
    assert_eq!(place(&c, &tech()).unwrap(), place(&c, &tech()).unwrap());
}

#[test]
fn shape_check_catches_damage() {
    let g = Geom::new(&tech());
    let good = inv();
    // Both pins on one track: a short and a shared track.
    let mut p = good.clone();
    let ta = p.route("A").unwrap().track;
    p.routes.iter_mut().find(|r| r.net == "Y").unwrap().track = ta;
    let bad = p.spacing_faults(&g);
    assert!(bad.iter().any(|b| b.contains("share track")), "{bad:?}");
    // Y's contacts and its track are now too far apart for one column.
    assert!(bad.iter().any(|b| b.contains("without a channel")), "{bad:?}");
    // A's poly contact moved to the middle of the cell: its li1 pad comes
    // within li.3 of Y's column.
    let mut p = good.clone();
    p.routes.iter_mut().find(|r| r.net == "A").unwrap().poly_x_nm = Some(p.width_nm / 2);
    let bad = p.spacing_faults(&g);
    assert!(bad.iter().any(|b| b.starts_with("Li of") && b.contains("closer than 170 nm") && b.contains(" A ") && b.contains(" Y ")), "{bad:?}");
    // A's poly contact 5 nm nearer the edge than pc_x allows.
    let mut p = good.clone();
    let a = p.routes.iter_mut().find(|r| r.net == "A").unwrap();
    let x = g.pc_x(a.track.unwrap(), p.width_nm);
    let toward_edge = if a.track == Some(0) { -5 } else { 5 };
    a.poly_x_nm = Some(x + toward_edge);
    let bad = p.spacing_faults(&g);
    assert!(bad.iter().any(|b| b.contains("to the cell edge")), "{bad:?}");
    // Just inside: at pc_x it is clean.
    a_clean(&good, &g);
}

fn a_clean(p: &Plan, g: &Geom) {
    let bad = p.spacing_faults(g);
    assert!(bad.is_empty(), "{bad:?}");
}

#[test]
fn nand2_poly_pads_are_checked() {
    let t = tech();
    let g = Geom::new(&t);
    let good = place(&read("tests/cases/place/NAND2_X1.spice"), &t).unwrap();
    a_clean(&good, &g);
    // B's poly contact moved onto A's: the pads overlap.
    let mut p = good.clone();
    let (ta, ca) = { let a = p.route("A").unwrap(); (a.track, a.poly_channel) };
    let b = p.routes.iter_mut().find(|r| r.net == "B").unwrap();
    b.track = ta;
    b.poly_channel = ca;
    b.poly_x_nm = None;
    let bad = p.spacing_faults(&g);
    assert!(bad.iter().any(|s| s.starts_with("Poly of") && s.contains("closer than 210 nm")), "{bad:?}");
}

#[test]
fn unequal_fingers_place_cleanly() {
    // P folds in two (2.24 um), N stays one finger: an N-less stripe.
    let t = tech();
    let g = Geom::new(&t);
    let mut c = read("cells/INV_X1.spice");
    c.devices[0].w_nm = 2240;
    let p = place(&c, &t).unwrap();
    assert_eq!(p.gates.len(), 2);
    assert_eq!(p.gates.iter().filter(|gt| gt.n.is_none()).count(), 1);
    p.check(&g).unwrap();
    a_clean(&p, &g);
}

#[test]
fn inputs_that_cannot_be_placed_are_typed_errors() {
    let t = tech();
    let g = Geom::new(&t);
    let r = bract_place::rules::Rules::new(&g, &t);
    // Too narrow a cell.
    let c = read("cells/INV_X1.spice");
    let e = place_with_rules(&c, &g, &r, &SolveConfig { max_sites: Some(1), ..Default::default() }).unwrap_err();
    assert!(matches!(e, PlaceError::Infeasible { .. }), "{e}");
    // A finger wider than the row that cannot be split on the grid.
    let mut c = read("cells/INV_X1.spice");
    c.devices[1].w_nm = g.n_w_max + 5;
    let e = place(&c, &t).unwrap_err();
    assert!(matches!(e, PlaceError::Fold { .. }), "{e}");
    // No P transistor at all.
    let mut c = read("cells/INV_X1.spice");
    c.devices.remove(0);
    let e = place(&c, &t).unwrap_err();
    assert!(matches!(e, PlaceError::NoOrder { .. }), "{e}");
    // Rows only cannot make a plan.
    let c = read("cells/INV_X1.spice");
    assert!(place_with_rules(&c, &g, &r, &SolveConfig { routing: false, ..Default::default() }).is_err());
}
