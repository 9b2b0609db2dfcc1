//! The shapes a plan stands for, built once for both users: the drawer
//! (`bract-layout`) paints them, the router (`bract-route`) checks their
//! spacing before it returns a plan ([`Plan::spacing_faults`]). The z3
//! model poses the same rules symbolically; this is the independent,
//! concrete version that catches a mistake in that encoding.

use crate::{Geom, Kind, Plan, PlanError, VGND, VPWR};

/// A rectangle in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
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

    /// The rectangle of half extents (hx, hy) around (x, y).
    pub fn around(x: i64, y: i64, hx: i64, hy: i64) -> Rect {
        Rect::new(x - hx, y - hy, x + hx, y + hy)
    }

    /// Overlap with `o` along x and along y (negative: the gap that way).
    pub fn overlaps(&self, o: &Rect) -> (i64, i64) {
        (self.x1.min(o.x1) - self.x0.max(o.x0), self.y1.min(o.y1) - self.y0.max(o.y0))
    }

    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }

    pub fn hull(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }

    pub fn area(&self) -> i64 {
        (self.x1 - self.x0) * (self.y1 - self.y0)
    }
}

/// How two rectangles of one layer (spacing `space`, width `width`) may sit
/// together.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Near {
    /// At least `space` apart along x or y: any nets.
    Apart,
    /// Overlapping, abutting or closer than `space` side by side with a
    /// common side at least `width` long: one net only (the gap, if any, is
    /// filled as one shape).
    Join,
    /// Closer than `space` without such a side (a corner, a sliver): never
    /// both, whatever their nets.
    Clash,
}

/// [`Near`] of rectangles `a` and `b`.
pub fn near(a: &Rect, b: &Rect, space: i64, width: i64) -> Near {
    let (ox, oy) = a.overlaps(b);
    if ox <= -space || oy <= -space {
        return Near::Apart;
    }
    let joined = ox >= width || oy >= width;
    if joined { Near::Join } else { Near::Clash }
}

/// Whether `a` and `b` face each other across a gap narrower than `space`
/// that no rects of `cover` fill: a notch of one net is a spacing error
/// too (the DRC does not look at nets), and only li1 gaps are filled. Two
/// rects offset at a corner face nothing: of one polygon they make a bend.
pub fn unfilled_gap(a: &Rect, b: &Rect, space: i64, cover: &[Rect]) -> bool {
    let (ox, oy) = a.overlaps(b);
    let facing = (ox < 0 && ox > -space && oy > 0) || (oy < 0 && oy > -space && ox > 0);
    if !facing {
        return false;
    }
    let span = |a0: i64, a1: i64, b0: i64, b1: i64, o: i64| if o < 0 { (a1.min(b1), a0.max(b0)) } else { (a0.max(b0), a1.min(b1)) };
    let (x0, x1) = span(a.x0, a.x1, b.x0, b.x1, ox);
    let (y0, y1) = span(a.y0, a.y1, b.y0, b.y1, oy);
    // Filled when the union of `cover` holds every 5 nm cell of the gap
    // (every shape sits on the 5 nm grid).
    let cell = |x: i64, y: i64| Rect { x0: x, y0: y, x1: x + 5, y1: y + 5 };
    !(x0..x1).step_by(5).all(|x| (y0..y1).step_by(5).all(|y| cover.iter().any(|c| c.contains(&cell(x, y)))))
}

/// What a shape is made of. The drawer maps each to a Magic type.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mat {
    /// A gate stripe or a poly contact's pad and bar.
    Poly,
    /// A poly contact cut.
    PolyCut,
    /// The diffusion of a region.
    Diff(Kind),
    /// A transistor: where a stripe crosses its finger.
    Fet(Kind),
    /// A diffusion contact cut.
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
    /// Pin label squares of the signal ports.
    pub pins: Vec<(&'a str, Rect)>,
}

impl crate::PolyContact {
    /// Half extents of its poly pad.
    pub fn pad_half(&self, g: &Geom) -> (i64, i64) {
        if self.long_x { g.poly_pad_xlong() } else { g.poly_pad_half() }
    }
}

impl Plan {
    /// The poly of gate `i`: per row its finger's stripe (poly.8 past the
    /// diffusion) and, between the rows, a straight gate's longest length
    /// from endcap to endcap, grown over the poly contacts that reach it;
    /// any other gate rises from each finger's endcap to its poly contact
    /// ([`Plan::risers`]), where the contact's bar joins the parts.
    pub fn stripe(&self, g: &Geom, i: usize) -> Vec<Rect> {
        let gt = &self.gates[i];
        let mut out = Vec::new();
        let mut ends: Vec<i64> = Vec::new();
        for row in [Kind::N, Kind::P] {
            if let Some(f) = self.finger(gt, row) {
                let (a, b) = g.finger_y(row, f.w_nm);
                out.push(Rect::around(gt.x_in(row), (a + b) / 2, f.l_nm / 2, (b - a) / 2 + g.endcap));
                ends.push(if row == Kind::N { b + g.endcap } else { a - g.endcap });
            }
        }
        let pcs = self.poly_contacts.iter().filter(|pc| pc.gates.contains(&i));
        if !gt.straight() {
            for pc in pcs.take(1) {
                out.extend(Plan::risers(g, gt, pc.y_nm));
            }
            return out;
        }
        let mut ys = ends;
        for pc in pcs {
            let hy = pc.pad_half(g).1;
            ys.extend([pc.y_nm - hy, pc.y_nm + hy]);
        }
        let (lo, hi) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        let l2 = gt.l_max() / 2;
        out.push(Rect::new(gt.x_nm - l2, lo, gt.x_nm + l2, hi));
        out
    }

    /// The band poly of a gate that is not straight, for a poly contact at
    /// height `y`: from each finger's endcap to `y`, its finger's length
    /// wide (the contact's bar joins them there).
    pub fn risers(g: &Geom, gt: &crate::Gate, y: i64) -> Vec<Rect> {
        let mut out = Vec::new();
        for row in [Kind::N, Kind::P] {
            if let Some(f) = gt.finger_in(row) {
                let (a, b) = g.finger_y(row, f.w_nm);
                let (x, l2) = (gt.x_in(row), f.l_nm / 2);
                out.push(if row == Kind::N { Rect::new(x - l2, b + g.endcap, x + l2, y.max(b + g.endcap)) } else { Rect::new(x - l2, y.min(a - g.endcap), x + l2, a - g.endcap) });
            }
        }
        out
    }

    /// The pad and bars of a poly contact: the pad, grown to every part of
    /// each gate it reaches.
    pub fn poly_contact_poly(&self, g: &Geom, k: usize) -> Vec<Rect> {
        let pc = &self.poly_contacts[k];
        let (hx, hy) = pc.pad_half(g);
        let pad = Rect::around(pc.x_nm, pc.y_nm, hx, hy);
        let mut out = vec![pad];
        for &gi in &pc.gates {
            let gt = &self.gates[gi];
            for x in gt.xs() {
                out.push(pad.hull(&Rect::around(x, pc.y_nm, gt.l_max() / 2, hy)));
            }
        }
        out
    }

    /// The shapes of this plan (see the crate notes, "What the drawer makes
    /// of a plan"), for a plan that passes [`Plan::check`].
    pub fn shapes<'a>(&'a self, g: &Geom) -> Result<Shapes<'a>, PlanError> {
        let err = |what: String| PlanError { cell: self.cell.clone(), what };
        let mut out: Vec<Shape<'a>> = Vec::new();
        let c2 = g.cut / 2;
        for i in 0..self.gates.len() {
            for q in self.stripe(g, i) {
                out.push(Shape { mat: Mat::Poly, net: Some(&self.gates[i].net), rect: q });
            }
        }
        for (k, pc) in self.poly_contacts.iter().enumerate() {
            for q in self.poly_contact_poly(g, k) {
                out.push(Shape { mat: Mat::Poly, net: Some(&pc.net), rect: q });
            }
        }
        for row in [Kind::N, Kind::P] {
            for (ri, reg) in self.regions(row).iter().enumerate() {
                let w = self.region_w(row, reg).ok_or_else(|| err(format!("{row:?} region {ri} holds no gate or fingers of unequal width")))?;
                let (d0, d1) = g.finger_y(row, w);
                out.push(Shape { mat: Mat::Diff(row), net: None, rect: Rect::new(reg.x0_nm, d0, reg.x1_nm, d1) });
                for i in self.gates_in(row, reg) {
                    let gt = &self.gates[i];
                    let l2 = self.finger(gt, row).unwrap().l_nm / 2;
                    let x = gt.x_in(row);
                    out.push(Shape { mat: Mat::Fet(row), net: Some(&gt.net), rect: Rect::new(x - l2, d0, x + l2, d1) });
                }
                for ct in &reg.contacts {
                    for &y in &ct.cuts {
                        out.push(Shape { mat: Mat::DiffCut(row), net: Some(&ct.net), rect: Rect::around(ct.x_nm, y, c2, c2) });
                    }
                }
            }
        }
        for pc in &self.poly_contacts {
            out.push(Shape { mat: Mat::PolyCut, net: Some(&pc.net), rect: Rect::around(pc.x_nm, pc.y_nm, c2, c2) });
        }
        for w in &self.li {
            out.push(Shape { mat: Mat::Li, net: Some(&w.net), rect: w.rect });
        }
        let pins = self.pins.iter().map(|p| (p.net.as_str(), p.rect)).collect();
        Ok(Shapes { shapes: out, pins })
    }

    /// The rails' li1 bands (VGND at y = 0, VPWR at y = row), full width.
    pub fn rail_bands(&self, g: &Geom) -> [(&'static str, Rect); 2] {
        let h = g.li_w / 2;
        [(VGND, Rect::new(0, -h, self.width_nm, h)), (VPWR, Rect::new(0, g.row - h, self.width_nm, g.row + h))]
    }

    /// Spacing of the plan's li1 and poly: shapes of different nets keep
    /// li.3 / poly.2 (apart along x or along y; the rails' li1 bands count
    /// as VPWR and VGND), every shape keeps half that from the vertical cell
    /// edges, every cut lies under li1 of its net. Every violation, one line
    /// each; a plan that cannot be drawn at all gives that one reason.
    pub fn spacing_faults(&self, g: &Geom) -> Vec<String> {
        let mut bad = Vec::new();
        let mut shapes = match self.shapes(g) {
            Ok(s) => s.shapes,
            Err(e) => return vec![e.to_string()],
        };
        for (net, rect) in self.rail_bands(g) {
            shapes.push(Shape { mat: Mat::Li, net: Some(net), rect });
        }
        let wires: Vec<&Shape> = shapes.iter().filter(|s| matches!(s.mat, Mat::Li | Mat::Poly)).collect();
        let poly_of = |net: Option<&str>| -> Vec<Rect> { wires.iter().filter(|c| c.mat == Mat::Poly && c.net == net).map(|c| c.rect).collect() };
        for (i, a) in wires.iter().enumerate() {
            let (sp, edge) = if a.mat == Mat::Li { (g.li_space, g.li_edge) } else { (g.poly_space, g.poly_edge) };
            let (net, q) = (a.net.unwrap_or("-"), a.rect);
            let rail = a.mat == Mat::Li && (q.x1 - q.x0 == self.width_nm) && (net == VPWR || net == VGND);
            if !rail && (q.x0 < edge || q.x1 > self.width_nm - edge) {
                bad.push(format!("{:?} of {net} [{}, {}] closer than {edge} nm to the cell edge", a.mat, q.x0, q.x1));
            }
            for b in &wires[i + 1..] {
                if b.mat != a.mat {
                    continue;
                }
                if b.net == a.net {
                    // Poly of one net: no gap closer than poly.2 (li1 gaps are filled);
                    // the net's poly gathered only for a pair that faces across one.
                    if a.mat == Mat::Poly && unfilled_gap(&q, &b.rect, sp, &[]) && unfilled_gap(&q, &b.rect, sp, &poly_of(a.net)) {
                        let o = b.rect;
                        bad.push(format!("Poly of {net} [{},{}]-[{},{}] and [{},{}]-[{},{}]: a gap closer than {sp} nm", q.x0, q.y0, q.x1, q.y1, o.x0, o.y0, o.x1, o.y1));
                    }
                    continue;
                }
                let (ox, oy) = q.overlaps(&b.rect);
                if ox > -sp && oy > -sp {
                    let o = b.rect;
                    bad.push(format!(
                        "{:?} of {net} [{},{}]-[{},{}] and of {} [{},{}]-[{},{}] closer than {sp} nm",
                        a.mat, q.x0, q.y0, q.x1, q.y1, b.net.unwrap_or("-"), o.x0, o.y0, o.x1, o.y1
                    ));
                }
            }
        }
        for s in shapes.iter().filter(|s| matches!(s.mat, Mat::DiffCut(_) | Mat::PolyCut)) {
            if !self.li.iter().any(|w| Some(w.net.as_str()) == s.net && w.rect.contains(&s.rect)) {
                bad.push(format!("{:?} of {} at ({}, {}) has no li1 of its net over it", s.mat, s.net.unwrap_or("-"), s.rect.x0, s.rect.y0));
            }
        }
        bad
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::samples::inv;
    use bract_tech::Tech;

    fn geom() -> Geom {
        Geom::new(&Tech::load_default().unwrap())
    }

    #[test]
    fn unfilled_gap_at_the_limits() {
        let (s, a) = (210, Rect::new(0, 0, 100, 100));
        // side by side: 205 apart is a gap, 210 is apart; touching or overlapping is none
        assert!(unfilled_gap(&a, &Rect::new(305, 0, 405, 100), s, &[]));
        assert!(!unfilled_gap(&a, &Rect::new(310, 0, 410, 100), s, &[]));
        assert!(!unfilled_gap(&a, &Rect::new(100, 0, 200, 100), s, &[]));
        assert!(!unfilled_gap(&a, &Rect::new(50, 50, 150, 150), s, &[]));
        // offset at a corner: no facing edges (a bend of one polygon)
        assert!(!unfilled_gap(&a, &Rect::new(150, 150, 250, 250), s, &[]));
        // a gap filled by a bar over it or by two that meet over it (not by
        // one 5 nm short of it)
        let b = Rect::new(150, 50, 250, 150);
        assert!(unfilled_gap(&a, &b, s, &[]));
        assert!(!unfilled_gap(&a, &b, s, &[Rect::new(0, 0, 250, 150)]));
        assert!(!unfilled_gap(&a, &b, s, &[Rect::new(0, 0, 125, 150), Rect::new(125, 0, 250, 150)]));
        assert!(unfilled_gap(&a, &b, s, &[Rect::new(0, 0, 145, 150)]));
    }

    #[test]
    fn near_classifies_at_the_limits() {
        let (s, w) = (170, 170);
        let a = Rect::new(0, 0, 170, 170);
        // side by side: 170 apart is apart, 165 joins (a common side of 170)
        assert_eq!(near(&a, &Rect::new(340, 0, 510, 170), s, w), Near::Apart);
        assert_eq!(near(&a, &Rect::new(335, 0, 505, 170), s, w), Near::Join);
        // the common side 5 nm short of li.1: a sliver, clash
        assert_eq!(near(&a, &Rect::new(335, 5, 505, 175), s, w), Near::Clash);
        // diagonal, closer than 170 both ways: clash; 170 one way: apart
        assert_eq!(near(&a, &Rect::new(200, 200, 370, 370), s, w), Near::Clash);
        assert_eq!(near(&a, &Rect::new(200, 340, 370, 510), s, w), Near::Apart);
        // overlapping a corner by less than li.1 both ways: clash; crossing: join
        assert_eq!(near(&a, &Rect::new(100, 100, 270, 270), s, w), Near::Clash);
        assert_eq!(near(&a, &Rect::new(50, -100, 120, 400), s, 70), Near::Join);
    }

    #[test]
    fn sample_is_clean_and_drawn_whole() {
        let g = geom();
        let p = inv(&g);
        assert_eq!(p.spacing_faults(&g), Vec::<String>::new());
        let s = p.shapes(&g).unwrap();
        let count = |m: Mat| s.shapes.iter().filter(|x| x.mat == m).count();
        let cuts: usize = p.p_regions.iter().chain(&p.n_regions).flat_map(|r| &r.contacts).map(|c| c.cuts.len()).sum();
        assert_eq!(count(Mat::Fet(Kind::N)) + count(Mat::Fet(Kind::P)), 2);
        assert_eq!(count(Mat::DiffCut(Kind::N)) + count(Mat::DiffCut(Kind::P)), cuts);
        assert_eq!(s.pins.len(), 2, "one label per signal port");
    }

    #[test]
    fn faults_are_named() {
        let g = geom();
        let p = inv(&g);
        // Y's li1 moved onto A's pad
        let mut q = p.clone();
        let a = q.li.iter().find(|w| w.net == "A").unwrap().rect;
        q.li.push(crate::Wire { net: "Y".into(), rect: Rect::new(a.x1 + g.li_space - 5, a.y0, a.x1 + g.li_space - 5 + g.li_w, a.y1) });
        let bad = q.spacing_faults(&g);
        assert!(bad.iter().any(|b| b.starts_with("Li of") && b.contains("closer than 170 nm")), "{bad:?}");
        // ... 170 nm away is clean
        let mut q = p.clone();
        q.li.push(crate::Wire { net: "Y".into(), rect: Rect::new(a.x1 + g.li_space, a.y0, a.x1 + g.li_space + g.li_w, a.y1) });
        assert!(q.spacing_faults(&g).iter().all(|b| !b.contains("closer than 170")), "{:?}", q.spacing_faults(&g));
        // a cut whose li1 is gone
        let mut q = p;
        q.li.retain(|w| w.net != "VGND");
        assert!(q.spacing_faults(&g).iter().any(|b| b.contains("has no li1 of its net over it")));
    }
}
