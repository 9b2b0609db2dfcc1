//! The li1 and poly shapes a Plan implies in and around the band between
//! the rows, built the way the drawer builds them, and a spacing check over
//! them. This is independent of the z3 encoding: every solved plan is
//! checked here before `place` returns it, so an encoding mistake shows up
//! as a typed error, not as a short in the layout.
//!
//! Shapes: contact columns (li1 over the cuts; tied ones run to their
//! rail), channel bars and the strips that join pieces to them, a single
//! li1 column for a net without a channel, the poly contact's li1 pad and the
//! pin square on its track, poly stripes (grown to their poly contact) and
//! poly pads.

use bract_plan::{Geom, Kind, Plan};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Layer {
    Li,
    Poly,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub net: String,
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
    /// Reaches a rail (exempt from the cell-edge margin along y).
    pub rail: bool,
}

fn sh(layer: Layer, net: &str, x0: i64, y0: i64, x1: i64, y1: i64) -> Shape {
    Shape { layer, net: net.to_string(), x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1), rail: false }
}

/// Every li1 and poly shape of the plan's devices and routes.
pub fn shapes(plan: &Plan, g: &Geom) -> Result<Vec<Shape>, String> {
    let mut out: Vec<Shape> = Vec::new();
    let (l2, cut2, li2) = (g.l / 2, g.cut / 2, g.li_w / 2);
    let pad_y = cut2 + g.pc_enc_long;
    // Poly contacts.
    let mut pcs: Vec<(String, i64, i64)> = Vec::new();
    for rt in &plan.routes {
        if let (Some(tr), Some(ch)) = (rt.track, rt.poly_channel) {
            pcs.push((rt.net.clone(), rt.poly_x_nm.unwrap_or(g.pc_x(tr, plan.width_nm)), g.channel_y(ch)));
        }
    }
    for gate in &plan.gates {
        let mut ys: Vec<i64> = Vec::new();
        for row in [Kind::N, Kind::P] {
            if let Some(f) = plan.finger(gate, row) {
                let (a, b) = g.finger_y(row, f.w_nm);
                ys.extend([a - g.endcap, b + g.endcap]);
            }
        }
        let Some((_, _, cy)) = pcs.iter().find(|p| p.0 == gate.net) else {
            return Err(format!("gate net {} has no poly contact", gate.net));
        };
        ys.extend([cy - pad_y, cy + pad_y]);
        out.push(sh(Layer::Poly, &gate.net, gate.x_nm - l2, *ys.iter().min().unwrap(), gate.x_nm + l2, *ys.iter().max().unwrap()));
    }
    for (net, x, cy) in &pcs {
        let mut xs = vec![x - cut2 - g.pc_enc, x + cut2 + g.pc_enc];
        for gate in plan.gates.iter().filter(|gt| &gt.net == net) {
            xs.extend([gate.x_nm - l2, gate.x_nm + l2]);
        }
        out.push(sh(Layer::Poly, net, *xs.iter().min().unwrap(), cy - pad_y, *xs.iter().max().unwrap(), cy + pad_y));
    }
    // Contact columns.
    let mut pieces: Vec<(String, Shape)> = Vec::new();
    for row in [Kind::N, Kind::P] {
        for (ri, reg) in plan.regions(row).iter().enumerate() {
            let gates = plan.gates_in(row, reg);
            let Some(&gi) = gates.first() else { return Err(format!("{row:?} region {ri} holds no gate")) };
            let w = plan.finger(&plan.gates[gi], row).unwrap().w_nm;
            let (c0, c1) = g.cuts_y(row, w).ok_or_else(|| format!("{row:?} region {ri}: no contact fits"))?;
            for (ci, ct) in reg.contacts.iter().enumerate() {
                let tie = plan.ties.iter().find(|t| t.row == row && t.region == ri && t.contact == ci);
                let (mut y0, mut y1) = (c0 - g.li_enc, c1 + g.li_enc);
                if let Some(t) = tie {
                    match t.rail {
                        bract_plan::Rail::Vgnd => y0 = 0,
                        bract_plan::Rail::Vpwr => y1 = g.row,
                    }
                }
                let mut s = sh(Layer::Li, &ct.net, ct.x_nm - cut2, y0, ct.x_nm + cut2, y1);
                s.rail = tie.is_some();
                if tie.is_none() {
                    pieces.push((ct.net.clone(), s.clone()));
                }
                out.push(s);
            }
        }
    }
    let (mid0, mid1) = g.middle_y();
    // Channel bars first: pin columns are cut short by other nets' bars.
    let mut bars: Vec<Shape> = Vec::new();
    for rt in &plan.routes {
        if let Some(ch) = rt.channel {
            let cy = g.channel_y(ch);
            let mut xs: Vec<i64> = pieces.iter().filter(|p| p.0 == rt.net).flat_map(|p| [p.1.x0, p.1.x1]).collect();
            if let Some(t) = rt.track {
                xs.extend([g.track_x(t) - li2, g.track_x(t) + li2]);
            }
            if let (Some(a), Some(b)) = (xs.iter().min(), xs.iter().max()) {
                bars.push(sh(Layer::Li, &rt.net, *a, cy - li2, *b, cy + li2));
            }
        }
    }
    for rt in &plan.routes {
        let mut own: Vec<Shape> = pieces.iter().filter(|p| p.0 == rt.net).map(|p| p.1.clone()).collect();
        let tx = rt.track.map(|t| g.track_x(t));
        if let Some((_, px, cy)) = pcs.iter().find(|p| p.0 == rt.net) {
            let pad = cut2 + g.li_enc;
            out.push(sh(Layer::Li, &rt.net, px - pad, cy - li2, px + pad, cy + li2));
            // Pin column on the track over the middle band, cut short li.3
            // before another net's channel bar that crosses it.
            let x = tx.unwrap_or(*px);
            let (mut lo, mut hi) = (mid0, mid1);
            for q in &bars {
                if q.net != rt.net && q.x0 < x + li2 + g.li_space && q.x1 > x - li2 - g.li_space {
                    if q.y0 >= *cy { hi = hi.min(q.y0 - g.li_space) } else { lo = lo.max(q.y1 + g.li_space) }
                }
            }
            let pin = sh(Layer::Li, &rt.net, x - li2, lo.min(cy - li2), x + li2, hi.max(cy + li2));
            out.push(pin.clone());
            own.push(pin);
        }
        if let Some(ch) = rt.channel {
            let cy = g.channel_y(ch);
            let mut xs: Vec<i64> = own.iter().flat_map(|q| [q.x0, q.x1]).collect();
            if let Some(x) = tx {
                xs.extend([x - li2, x + li2]);
            }
            if xs.is_empty() {
                return Err(format!("net {} has a channel but nothing to join", rt.net));
            }
            let q = sh(Layer::Li, &rt.net, *xs.iter().min().unwrap(), cy - li2, *xs.iter().max().unwrap(), cy + li2);
            for p in &own {
                out.push(sh(Layer::Li, &rt.net, p.x0, p.y0.min(q.y0), p.x1, p.y1.max(q.y1)));
            }
            if let Some(x) = tx {
                out.push(sh(Layer::Li, &rt.net, x - li2, q.y0, x + li2, q.y1));
            }
            out.push(q);
        } else if !own.is_empty() || tx.is_some() {
            let mut xs: Vec<i64> = own.iter().flat_map(|p| [p.x0, p.x1]).collect();
            let mut ys: Vec<i64> = own.iter().flat_map(|p| [p.y0, p.y1]).collect();
            if let Some(x) = tx {
                xs.extend([x - li2, x + li2]);
                if ys.is_empty() {
                    ys.extend([mid0, mid1]);
                }
            }
            let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
            if x1 - x0 > 2 * g.li_w + g.li_space {
                return Err(format!("net {} spans {} nm of li1 without a channel", rt.net, x1 - x0));
            }
            out.push(sh(Layer::Li, &rt.net, x0, *ys.iter().min().unwrap(), x1, *ys.iter().max().unwrap()));
        }
    }
    Ok(out)
}

/// Gap between two rectangles along x and along y (negative: overlap).
fn gaps(a: &Shape, b: &Shape) -> (i64, i64) {
    ((a.x0 - b.x1).max(b.x0 - a.x1), (a.y0 - b.y1).max(b.y0 - a.y1))
}

/// Spacing of the plan's li1 and poly shapes: different nets keep li.3 /
/// poly.2 (apart along x or along y), shapes keep half the spacing from the
/// vertical cell edges, pins sit on distinct li1 tracks inside the cell.
/// Returns every violation, one line each.
pub fn check(plan: &Plan, g: &Geom) -> Vec<String> {
    let mut bad = Vec::new();
    let shapes = match shapes(plan, g) {
        Ok(s) => s,
        Err(e) => {
            bad.push(e);
            Vec::new()
        }
    };
    for (i, a) in shapes.iter().enumerate() {
        let (sp, edge) = match a.layer { Layer::Li => (g.li_space, g.li_edge), Layer::Poly => (g.poly_space, g.poly_edge) };
        if a.x0 < edge || a.x1 > plan.width_nm - edge {
            bad.push(format!("{:?} of {} [{}, {}] closer than {edge} nm to the cell edge", a.layer, a.net, a.x0, a.x1));
        }
        for b in &shapes[i + 1..] {
            if b.layer != a.layer || b.net == a.net {
                continue;
            }
            let (dx, dy) = gaps(a, b);
            if dx < sp && dy < sp {
                bad.push(format!(
                    "{:?} of {} [{},{}]-[{},{}] and of {} [{},{}]-[{},{}] closer than {sp} nm",
                    a.layer, a.net, a.x0, a.y0, a.x1, a.y1, b.net, b.x0, b.y0, b.x1, b.y1
                ));
            }
        }
    }
    let mut tracks: Vec<(usize, &str)> = Vec::new();
    for p in &plan.ports {
        if p.role == bract_plan::Role::Supply {
            continue;
        }
        match plan.route(&p.name).and_then(|r| r.track) {
            None => bad.push(format!("pin {} has no track", p.name)),
            Some(t) => {
                if let Some((_, other)) = tracks.iter().find(|(u, _)| *u == t) {
                    bad.push(format!("pins {} and {} share track {t}", other, p.name));
                }
                tracks.push((t, &p.name));
            }
        }
    }
    bad
}
