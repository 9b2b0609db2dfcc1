//! The shapes a plan stands for, built once for both users: the drawer
//! (`bract-layout`) paints them, the placer (`bract-place`) checks their
//! spacing before it returns a plan ([`Plan::spacing_faults`]). The z3
//! model in `bract-place` poses the same shapes symbolically; this is the
//! independent, concrete version that catches a mistake in that encoding.

use crate::{Geom, Kind, Plan, PlanError, Rail, Role};

/// A rectangle in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// The rectangle between two corners, in either order.
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// Gap to `o` along x and along y (negative: they overlap that way).
    pub fn gaps(&self, o: &Rect) -> (i64, i64) {
        ((self.x0 - o.x1).max(o.x0 - self.x1), (self.y0 - o.y1).max(o.y0 - self.y1))
    }

    /// Does it cover the vertical strip [x0, x1] at some height?
    fn spans_x(&self, x0: i64, x1: i64) -> bool {
        self.x0 <= x0 && self.x1 >= x1
    }
}

/// Bounding box of `rs`; `None` when empty.
fn hull(rs: impl IntoIterator<Item = Rect>) -> Option<Rect> {
    rs.into_iter().reduce(|a, b| Rect { x0: a.x0.min(b.x0), y0: a.y0.min(b.y0), x1: a.x1.max(b.x1), y1: a.y1.max(b.y1) })
}

/// What a shape is made of. The drawer maps each to a Magic type.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mat {
    /// A gate stripe (grown to its net's poly contact) or a poly contact's pad.
    Poly,
    /// A poly contact cut.
    PolyCut,
    /// The diffusion of a region.
    Diff(Kind),
    /// A transistor: where a stripe crosses its finger.
    Fet(Kind),
    /// The cuts of a diffusion contact column.
    DiffCut(Kind),
    Li,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape<'a> {
    pub mat: Mat,
    /// The net it carries; `None` for a diffusion region (it joins several).
    pub net: Option<&'a str>,
    pub rect: Rect,
}

/// Everything a plan draws on the active and li1 planes.
#[derive(Debug, Clone)]
pub struct Shapes<'a> {
    /// In paint order, which matters where Magic lets later paint win
    /// within one plane: poly first, then diffusion over the stripes, then
    /// the transistors over both.
    pub shapes: Vec<Shape<'a>>,
    /// Pin label squares of the signal ports: li.1 wide on the track, at
    /// the poly contact's channel (a gate net) or the net's channel.
    pub pins: Vec<(&'a str, Rect)>,
}

impl Plan {
    /// The shapes of this plan (see the crate notes, "What the drawer makes
    /// of a plan"), for a plan that passes [`Plan::check`]. Fails on a plan
    /// that cannot be drawn: a gate net without a poly contact, a region
    /// without a gate or with fingers of unequal width, a net spread over
    /// more li1 than one column without a channel.
    pub fn shapes<'a>(&'a self, g: &Geom) -> Result<Shapes<'a>, PlanError> {
        let err = |what: String| PlanError { cell: self.cell.clone(), what };
        let mut out: Vec<Shape<'a>> = Vec::new();
        let mut put = |mat: Mat, net: Option<&'a str>, rect: Rect| out.push(Shape { mat, net, rect });
        let (l2, cut2, li2) = (g.l / 2, g.cut / 2, g.li_w / 2);
        let (poly_hx, poly_hy) = g.poly_pad_half();
        let (li_hx, li_hy) = g.li_pad_half();

        // Poly contacts of the gate nets: (net, x, channel y).
        let pcs: Vec<(&'a str, i64, i64)> = self
            .routes
            .iter()
            .filter_map(|rt| {
                let (tr, ch) = (rt.track?, rt.poly_channel?);
                Some((rt.net.as_str(), rt.poly_x_nm.unwrap_or_else(|| g.pc_x(tr, self.width_nm)), g.channel_y(ch)))
            })
            .collect();
        let pc_of = |net: &str| pcs.iter().find(|p| p.0 == net).map(|&(_, x, y)| (x, y));

        // Gate stripes: poly.8 past the fingers, and on to the net's poly pad.
        for gate in &self.gates {
            let Some((_, cy)) = pc_of(&gate.net) else {
                return Err(err(format!("gate net {} has no poly contact (route.poly_channel)", gate.net)));
            };
            let mut ys = vec![cy - poly_hy, cy + poly_hy];
            for row in [Kind::N, Kind::P] {
                if let Some(f) = self.finger(gate, row) {
                    let (a, b) = g.finger_y(row, f.w_nm);
                    ys.extend([a - g.endcap, b + g.endcap]);
                }
            }
            let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
            put(Mat::Poly, Some(&gate.net), Rect::new(gate.x_nm - l2, y0, gate.x_nm + l2, y1));
        }
        // Poly pads: along the channel from the contact to every stripe of its net.
        for &(net, x, cy) in &pcs {
            let pad = Rect::new(x - poly_hx, cy - poly_hy, x + poly_hx, cy + poly_hy);
            let stripes = self.gates.iter().filter(|gt| gt.net == net).map(|gt| Rect::new(gt.x_nm - l2, cy, gt.x_nm + l2, cy));
            let h = hull(std::iter::once(pad).chain(stripes)).unwrap();
            put(Mat::Poly, Some(net), Rect::new(h.x0, pad.y0, h.x1, pad.y1));
        }

        // Diffusion, transistors, contact columns (li1 over the cuts, li.5
        // along y; a tied one runs on to its rail).
        let mut contact_li: Vec<(&'a str, Rect)> = Vec::new();
        for row in [Kind::N, Kind::P] {
            for (ri, reg) in self.regions(row).iter().enumerate() {
                let gates = self.gates_in(row, reg);
                let ws: Vec<i64> = gates.iter().map(|&i| self.finger(&self.gates[i], row).unwrap().w_nm).collect();
                let Some(&w) = ws.first() else {
                    return Err(err(format!("{row:?} region {ri} holds no gate")));
                };
                if ws.iter().any(|&x| x != w) {
                    return Err(err(format!("{row:?} region {ri}: fingers of unequal width in one region are not drawn yet")));
                }
                let (d0, d1) = g.finger_y(row, w);
                put(Mat::Diff(row), None, Rect::new(reg.x0_nm, d0, reg.x1_nm, d1));
                for &i in &gates {
                    let gt = &self.gates[i];
                    put(Mat::Fet(row), Some(&gt.net), Rect::new(gt.x_nm - l2, d0, gt.x_nm + l2, d1));
                }
                let (c0, c1) = g.cuts_y(row, w).ok_or_else(|| err(format!("{row:?} region {ri}: no contact fits")))?;
                for (ci, ct) in reg.contacts.iter().enumerate() {
                    let tie = self.ties.iter().find(|t| t.row == row && t.region == ri && t.contact == ci);
                    let (mut y0, mut y1) = (c0 - g.li_enc, c1 + g.li_enc);
                    match tie.map(|t| t.rail) {
                        Some(Rail::Vgnd) => y0 = 0,
                        Some(Rail::Vpwr) => y1 = g.row,
                        None => {}
                    }
                    let li = Rect::new(ct.x_nm - cut2, y0, ct.x_nm + cut2, y1);
                    put(Mat::Li, Some(&ct.net), li);
                    if tie.is_none() {
                        contact_li.push((&ct.net, li));
                    }
                    put(Mat::DiffCut(row), Some(&ct.net), Rect::new(ct.x_nm - cut2, c0, ct.x_nm + cut2, c1));
                }
            }
        }

        // Channel bars of every net first: a pin column stops short of
        // another net's bar.
        let mut bars: Vec<(&'a str, Rect)> = Vec::new();
        for rt in &self.routes {
            let Some(ch) = rt.channel else { continue };
            let cy = g.channel_y(ch);
            let track = rt.track.map(|t| Rect::new(g.track_x(t) - li2, cy, g.track_x(t) + li2, cy));
            let pieces = contact_li.iter().filter(|p| p.0 == rt.net).map(|p| p.1).chain(track);
            let Some(h) = hull(pieces) else {
                return Err(err(format!("net {} has a channel but nothing to join", rt.net)));
            };
            bars.push((&rt.net, Rect::new(h.x0, cy - li2, h.x1, cy + li2)));
        }
        let mut pins = Vec::new();
        for rt in &self.routes {
            let net = rt.net.as_str();
            let mut pieces: Vec<Rect> = contact_li.iter().filter(|p| p.0 == net).map(|p| p.1).collect();
            let tx = rt.track.map(|t| g.track_x(t));
            let pc = pc_of(net);
            if let Some((px, cy)) = pc {
                put(Mat::Li, Some(net), Rect::new(px - li_hx, cy - li_hy, px + li_hx, cy + li_hy));
                pieces.push(pin_column(g, tx.unwrap_or(px), cy, net, &bars));
                put(Mat::PolyCut, Some(net), Rect::new(px - cut2, cy - cut2, px + cut2, cy + cut2));
            }
            if let Some(&(_, q)) = bars.iter().find(|b| b.0 == net) {
                // Each piece joined to the bar by a vertical strip, and the
                // track where no piece covers it.
                put(Mat::Li, Some(net), q);
                for p in &pieces {
                    put(Mat::Li, Some(net), Rect::new(p.x0, p.y0.min(q.y0), p.x1, p.y1.max(q.y1)));
                }
                if let Some(x) = tx {
                    if !pieces.iter().any(|p| p.spans_x(x - li2, x + li2)) {
                        put(Mat::Li, Some(net), Rect::new(x - li2, q.y0, x + li2, q.y1));
                    }
                }
            } else if !pieces.is_empty() || tx.is_some() {
                // No channel: one li1 column over every piece and the track
                // (the middle band when the track joins nothing else).
                let (y0, y1) = hull(pieces.iter().copied()).map_or(g.middle_y(), |h| (h.y0, h.y1));
                let track = tx.map(|x| Rect::new(x - li2, y0, x + li2, y1));
                let h = hull(pieces.iter().copied().chain(track)).unwrap();
                if h.x1 - h.x0 > 2 * g.li_w + g.li_space {
                    return Err(err(format!("net {} spans {} nm of li1 without a channel", net, h.x1 - h.x0)));
                }
                put(Mat::Li, Some(net), h);
            }
            if let Some(x) = tx {
                if self.ports.iter().any(|p| p.name == net) {
                    let cy = pc.map(|p| p.1).or(rt.channel.map(|ch| g.channel_y(ch))).unwrap_or(g.channel_y(0));
                    pins.push((net, Rect::new(x - li2, cy - li2, x + li2, cy + li2)));
                }
            }
        }
        Ok(Shapes { shapes: out, pins })
    }

    /// Spacing of the plan's li1 and poly: shapes of different nets keep
    /// li.3 / poly.2 (apart along x or along y), every shape keeps half that
    /// from the vertical cell edges, signal pins sit on distinct tracks.
    /// Every violation, one line each; a plan that cannot be drawn at all
    /// gives that one reason.
    pub fn spacing_faults(&self, g: &Geom) -> Vec<String> {
        let mut bad = Vec::new();
        let shapes = match self.shapes(g) {
            Ok(s) => s.shapes,
            Err(e) => {
                bad.push(e.to_string());
                Vec::new()
            }
        };
        let wires: Vec<&Shape> = shapes.iter().filter(|s| matches!(s.mat, Mat::Li | Mat::Poly)).collect();
        for (i, a) in wires.iter().enumerate() {
            let (sp, edge) = if a.mat == Mat::Li { (g.li_space, g.li_edge) } else { (g.poly_space, g.poly_edge) };
            let (net, q) = (a.net.unwrap_or("-"), a.rect);
            if q.x0 < edge || q.x1 > self.width_nm - edge {
                bad.push(format!("{:?} of {net} [{}, {}] closer than {edge} nm to the cell edge", a.mat, q.x0, q.x1));
            }
            for b in &wires[i + 1..] {
                if b.mat != a.mat || b.net == a.net {
                    continue;
                }
                let (dx, dy) = q.gaps(&b.rect);
                if dx < sp && dy < sp {
                    let o = b.rect;
                    bad.push(format!(
                        "{:?} of {net} [{},{}]-[{},{}] and of {} [{},{}]-[{},{}] closer than {sp} nm",
                        a.mat, q.x0, q.y0, q.x1, q.y1, b.net.unwrap_or("-"), o.x0, o.y0, o.x1, o.y1
                    ));
                }
            }
        }
        let mut tracks: Vec<(usize, &str)> = Vec::new();
        for p in self.ports.iter().filter(|p| p.role != Role::Supply) {
            match self.route(&p.name).and_then(|r| r.track) {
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
}

/// The pin column of a gate net on its track at `x`: li1 over the free
/// middle band, stopped li.3 short of any other net's channel bar that
/// crosses the track, and always covering the poly contact's pad at `cy`.
fn pin_column(g: &Geom, x: i64, cy: i64, net: &str, bars: &[(&str, Rect)]) -> Rect {
    let li2 = g.li_w / 2;
    let (mut lo, mut hi) = g.middle_y();
    for (other, q) in bars {
        if *other != net && q.x0 < x + li2 + g.li_space && q.x1 > x - li2 - g.li_space {
            if q.y0 >= cy {
                hi = hi.min(q.y0 - g.li_space)
            } else {
                lo = lo.max(q.y1 + g.li_space)
            }
        }
    }
    Rect::new(x - li2, lo.min(cy - li2), x + li2, hi.max(cy + li2))
}

#[cfg(test)]
mod tests {
    use crate::samples::{inv, nand2};
    use crate::{Geom, Mat};
    use bract_tech::Tech;

    fn geom() -> Geom {
        Geom::new(&Tech::load_default().unwrap())
    }

    #[test]
    fn samples_are_clean_and_drawn_whole() {
        let g = geom();
        for p in [inv(&g), nand2(&g)] {
            assert_eq!(p.spacing_faults(&g), Vec::<String>::new(), "{}", p.cell);
            let s = p.shapes(&g).unwrap();
            let count = |m: Mat| s.shapes.iter().filter(|x| x.mat == m).count();
            let contacts: usize = p.p_regions.iter().chain(&p.n_regions).map(|r| r.contacts.len()).sum();
            let gates = p.gates.len();
            assert_eq!(count(Mat::Fet(crate::Kind::N)) + count(Mat::Fet(crate::Kind::P)), 2 * gates);
            assert_eq!(count(Mat::DiffCut(crate::Kind::N)) + count(Mat::DiffCut(crate::Kind::P)), contacts);
            assert_eq!(s.pins.len(), p.ports.len() - 4, "one label per signal port");
        }
    }

    #[test]
    fn pin_column_stops_li3_short_of_another_nets_bar() {
        // NAND2: A's poly contact sits on channel 1 above Y's bar on channel
        // 0 that crosses A's track; A's pin column ends li.3 above that bar.
        let g = geom();
        let p = nand2(&g);
        let s = p.shapes(&g).unwrap();
        let x = g.track_x(0);
        let col = s.shapes.iter().find(|q| q.net == Some("A") && q.mat == Mat::Li && q.rect.x0 == x - g.li_w / 2).unwrap();
        assert_eq!(col.rect.y0, g.channel_y(0) + g.li_w / 2 + g.li_space);
        // A's poly contact moved down onto Y's channel: its pad meets the bar.
        let mut q = p.clone();
        q.routes.iter_mut().find(|r| r.net == "A").unwrap().poly_channel = Some(0);
        q.routes.iter_mut().find(|r| r.net == "B").unwrap().poly_channel = Some(1);
        let bad = q.spacing_faults(&g);
        assert!(bad.iter().any(|b| b.starts_with("Li of") && b.contains("closer than 170 nm")), "{bad:?}");
    }
}
