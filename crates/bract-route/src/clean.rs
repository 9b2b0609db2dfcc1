//! From a routing to the finished plan (the cleaner): every used element
//! becomes li1, cuts and poly contacts; then
//! - more cuts: every contact takes each further cut level whose pad keeps
//!   clear of the other nets (lower contact resistance), and li1 between
//!   the pads of neighbouring levels where it fits, so that each cut
//!   reaches the net's li1;
//! - fills: two li1 shapes of one net closer than li.3 side by side are
//!   joined by the gap between them (a notch is a spacing fault too);
//! - pins: each signal port's label on its first grid point, in the order
//!   of the elements.

use crate::grid::{ElemKind, Grid, TermKind};
use crate::model::Routing;
use bract_plan::{Geom, Pin, Plan, PolyContact, Rect, Wire};

pub fn finish(plan: &Plan, grid: &Grid, routing: &Routing, g: &Geom) -> Plan {
    let mut net = routing.net.clone();
    // More cuts, in element order (deterministic).
    for e in 0..grid.elems.len() {
        let el = &grid.elems[e];
        let ElemKind::Cut { term, y, .. } = el.kind else { continue };
        if net[e].is_some() {
            continue;
        }
        let n = grid.terms[term].net;
        let taken = (0..grid.elems.len()).any(|f| {
            net[f] == Some(n) && matches!(grid.elems[f].kind, ElemKind::Cut { term: t2, y: y2, .. } if t2 == term && y2 == y)
        });
        if taken || grid.elems[e].nets != [n] || !grid.pad_fits(&net, e) {
            continue;
        }
        net[e] = Some(n);
        if let crate::grid::Vertex::Node(k) = el.a {
            net[k] = Some(n);
        }
    }
    // Joins: li1 between the pads of neighbouring cut levels of one
    // contact wherever it fits, so that every cut reaches the net's li1
    // (a pad alone feeds its cut only through the diffusion).
    // The contact of the used pad on each node, if any (pads are added no more).
    let mut pad_on: Vec<Option<usize>> = vec![None; grid.xs.len() * grid.ys.len()];
    for (f, el) in grid.elems.iter().enumerate() {
        if let (ElemKind::Cut { term, .. }, crate::grid::Vertex::Node(k), Some(_)) = (el.kind, el.a, net[f]) {
            pad_on[k] = Some(term);
        }
    }
    for e in 0..grid.elems.len() {
        let ElemKind::VEdge { x, y } = grid.elems[e].kind else { continue };
        if let (None, Some(t0), Some(t1)) = (net[e], pad_on[grid.node(x, y)], pad_on[grid.node(x, y + 1)]) {
            let n = grid.terms[t0].net;
            if t0 == t1 && grid.elems[e].nets.contains(&n) && grid.fits(&net, e, n) {
                net[e] = Some(n);
            }
        }
    }

    let mut out = plan.clone();
    let name = |n: usize| grid.nets[n].name.clone();
    let mut li: Vec<Wire> = Vec::new();
    let mut pcs: Vec<PolyContact> = Vec::new();
    for (e, el) in grid.elems.iter().enumerate() {
        let Some(n) = net[e] else { continue };
        li.push(Wire { net: name(n), rect: el.li });
        match el.kind {
            ElemKind::Cut { term, y, .. } => {
                if let TermKind::Contact(row, ri, ci) = grid.terms[term].kind {
                    let regs = match row {
                        bract_plan::Kind::P => &mut out.p_regions,
                        bract_plan::Kind::N => &mut out.n_regions,
                    };
                    let cuts = &mut regs[ri].contacts[ci].cuts;
                    if !cuts.contains(&grid.ys[y]) {
                        cuts.push(grid.ys[y]);
                        cuts.sort();
                    }
                }
            }
            ElemKind::Poly { term, x, y, poly_long_x, .. } => {
                if let TermKind::Gate(gi) = grid.terms[term].kind {
                    let (px, py) = (grid.xs[x], grid.ys[y]);
                    match pcs.iter_mut().find(|p| p.x_nm == px && p.y_nm == py && p.long_x == poly_long_x) {
                        Some(p) => p.gates.push(gi),
                        None => pcs.push(PolyContact { net: name(n), x_nm: px, y_nm: py, long_x: poly_long_x, gates: vec![gi] }),
                    }
                }
            }
            _ => {}
        }
    }
    // Fills: the gap of every same-net pair side by side closer than li.3.
    let mut fills = Vec::new();
    for (i, a) in li.iter().enumerate() {
        for b in &li[i + 1..] {
            if a.net != b.net {
                continue;
            }
            let (ox, oy) = a.rect.overlaps(&b.rect);
            if ox < 0 && ox > -g.li_space && oy >= g.li_w {
                let (x0, x1) = if a.rect.x1 < b.rect.x0 { (a.rect.x1, b.rect.x0) } else { (b.rect.x1, a.rect.x0) };
                fills.push(Wire { net: a.net.clone(), rect: Rect::new(x0, a.rect.y0.max(b.rect.y0), x1, a.rect.y1.min(b.rect.y1)) });
            } else if oy < 0 && oy > -g.li_space && ox >= g.li_w {
                let (y0, y1) = if a.rect.y1 < b.rect.y0 { (a.rect.y1, b.rect.y0) } else { (b.rect.y1, a.rect.y0) };
                fills.push(Wire { net: a.net.clone(), rect: Rect::new(a.rect.x0.max(b.rect.x0), y0, a.rect.x1.min(b.rect.x1), y1) });
            }
        }
    }
    // A net's li1 within li.3 of its own rail band joins it the same way.
    for (rail, band) in plan.rail_bands(g) {
        for w in li.iter().filter(|w| w.net == rail) {
            let (ox, oy) = w.rect.overlaps(&band);
            if oy < 0 && oy > -g.li_space && ox >= g.li_w {
                let (y0, y1) = if w.rect.y1 < band.y0 { (w.rect.y1, band.y0) } else { (band.y1, w.rect.y0) };
                fills.push(Wire { net: rail.into(), rect: Rect::new(w.rect.x0, y0, w.rect.x1, y1) });
            }
        }
    }
    li.extend(fills);
    li.sort_by(|a, b| (&a.net, a.rect).cmp(&(&b.net, b.rect)));
    li.dedup();
    // Pins: the first grid point of the first used element that covers one.
    let h = g.li_w / 2;
    let mut pins = Vec::new();
    for p in plan.signal_ports() {
        let Some(n) = grid.net(&p.name) else { continue };
        if let Some(&(x, y)) = (0..grid.elems.len()).filter(|&e| net[e] == Some(n)).flat_map(|e| grid.elems[e].pins.iter()).next() {
            pins.push(Pin { net: p.name.clone(), rect: Rect::around(x, y, h, h) });
        }
    }
    pcs.sort_by_key(|p| (p.x_nm, p.y_nm));
    out.poly_contacts = pcs;
    out.li = li;
    out.pins = pins;
    out
}
