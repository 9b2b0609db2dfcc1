//! Draw a [`Plan`] into a Magic cell, and the physical-only cells TAP and
//! FILL1/2/4, all from the one row template in `tech/sky130_hs.toml`.
//!
//! Coordinates are nm here (x from the left boundary, y from the VGND rail
//! centre) and become Magic units only when painted. Every cell shares the
//! same frame, so any two cells abut cleanly, also with a row mirrored about
//! the shared rail:
//!
//! - met1 rails, `template.rail_width` wide, centred on y = 0 and y = row;
//! - a full-width li1 band (li.1 wide) under each rail, with an mcon on every
//!   li1 x track (x = li_x_offset + k * li_x_pitch): the same global x grid
//!   in every cell and every orientation, so mcons of abutting rows coincide;
//! - nwell from `nwell_y` to the row top, reaching `nwell_overhang` past
//!   the left and right edges; pwell below it (VNB label);
//! - full-width implant bands as MASKHINTS: NSDM [0, implant_y], PSDM
//!   [implant_y, row], LVTN [0, nwell_y]; logic cells add the NPC band that
//!   covers every channel's poly contacts;
//! - FIXED_BBOX = (0, 0, width, row): Magic writes it as the boundary
//!   (prBoundary) and, in cells with `scpmos`, as areaid.sc.

use bract_mag::{Label, Layer, Mag, MagError, PortUse};
use bract_plan::{Geom, Kind, Mat, Plan, Rect, Role, VGND, VNB, VPB, VPWR};
use bract_tech::Tech;

#[derive(Debug, thiserror::Error)]
pub enum LayoutError {
    #[error(transparent)]
    Plan(#[from] bract_plan::PlanError),
    #[error(transparent)]
    Mag(#[from] MagError),
    #[error("{cell}: layout: {what}")]
    Draw { cell: String, what: String },
}

/// An nm rectangle (converted to Magic units on paint).
fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(x0, y0, x1, y1)
}

/// A cell under construction: the Magic cell plus the template numbers.
struct Canvas<'a> {
    t: &'a Tech,
    g: Geom,
    w: i64,
    mag: Mag,
}

impl<'a> Canvas<'a> {
    fn new(t: &'a Tech, cell: &str, w: i64) -> Canvas<'a> {
        Canvas { t, g: Geom::new(t), w, mag: Mag::new(cell) }
    }

    fn mr(&self, q: Rect) -> bract_mag::Rect {
        bract_mag::Rect::new(self.t.to_magic(q.x0), self.t.to_magic(q.y0), self.t.to_magic(q.x1), self.t.to_magic(q.y1))
    }

    fn paint(&mut self, l: Layer, q: Rect) -> Result<(), LayoutError> {
        let m = self.mr(q);
        self.mag.paint(l, m)?;
        Ok(())
    }

    fn hint(&mut self, layer: &str, q: Rect) -> Result<(), LayoutError> {
        let m = self.mr(q);
        self.mag.mask_hint(layer, m)?;
        Ok(())
    }

    fn label(&mut self, l: Layer, q: Rect, text: &str, port: u32, use_: PortUse, abutment: bool) {
        let rect = self.mr(q);
        self.mag.label(Label { layer: l, rect, text: text.into(), port, use_, abutment });
    }

    /// Rails, li1 bands, rail mcons, wells, boundary; implant bands unless
    /// the cell draws its own.
    fn frame(&mut self, implants: bool) -> Result<(), LayoutError> {
        let (w, row) = (self.w, self.g.row);
        let rw = self.t.tmpl("rail_width") / 2;
        let lw = self.g.li_w / 2;
        let mc = self.t.rule("mcon.1") / 2;
        for y in [0, row] {
            self.paint(Layer::Metal1, r(0, y - rw, w, y + rw))?;
            self.paint(Layer::Locali, r(0, y - lw, w, y + lw))?;
        }
        for k in 0..self.g.tracks(w) {
            let x = self.g.track_x(k);
            for y in [0, row] {
                self.paint(Layer::Viali, r(x - mc, y - mc, x + mc, y + mc))?;
            }
        }
        let ov = self.g.nwell_overhang();
        self.paint(Layer::Nwell, r(-ov, self.g.nwell_y, w + ov, row))?;
        self.paint(Layer::Pwell, r(0, 0, w, self.g.nwell_y))?;
        if implants {
            self.hint("NSDM", r(0, 0, w, self.g.implant_y))?;
            self.hint("PSDM", r(0, self.g.implant_y, w, row))?;
        }
        self.hint("LVTN", r(0, 0, w, self.g.nwell_y))?;
        let bb = self.mr(r(0, 0, w, row));
        self.mag.prop("FIXED_BBOX", &format!("{} {} {} {}", bb.x0, bb.y0, bb.x1, bb.y1));
        self.mag.prop("LEFsite", self.t.tmpl_str("site_name"));
        self.mag.prop("LEFsymmetry", "X Y");
        Ok(())
    }

    /// The label of supply port `name` (number `port`) on what carries it:
    /// VPWR/VGND on the met1 rails (abutment ports), VPB on the nwell, VNB
    /// on the pwell. False for any other name.
    fn supply_label(&mut self, name: &str, port: u32) -> bool {
        let (w, row, ny) = (self.w, self.g.row, self.g.nwell_y);
        let rw = self.t.tmpl("rail_width") / 2;
        let (layer, q, use_, abutment) = match name {
            VPWR => (Layer::Metal1, r(0, row - rw, w, row + rw), PortUse::Power, true),
            VGND => (Layer::Metal1, r(0, -rw, w, rw), PortUse::Ground, true),
            VPB => (Layer::Nwell, r(0, ny, w, row), PortUse::Power, false),
            VNB => (Layer::Pwell, r(0, 0, w, ny), PortUse::Ground, false),
            _ => return false,
        };
        self.label(layer, q, name, port, use_, abutment);
        true
    }

    fn render(self) -> Result<String, LayoutError> {
        Ok(self.mag.render()?)
    }
}

/// The Magic `.mag` text of a logic cell: the frame, then the plan's
/// shapes ([`Plan::shapes`]) as Magic types, its pin labels and the NPC band.
pub fn draw(plan: &Plan, t: &Tech) -> Result<String, LayoutError> {
    let g = Geom::new(t);
    plan.check(&g, true)?;
    let drawn = plan.shapes(&g)?;
    let err = |what: String| LayoutError::Draw { cell: plan.cell.clone(), what };
    let mut c = Canvas::new(t, &plan.cell, plan.width_nm);
    c.frame(true)?;
    c.mag.prop("LEFclass", "CORE");
    for s in &drawn.shapes {
        let layer = match s.mat {
            Mat::Poly => Layer::Poly,
            Mat::PolyCut => Layer::Polycont,
            Mat::Li => Layer::Locali,
            Mat::Diff(Kind::N) => Layer::Ndiff,
            Mat::Diff(Kind::P) => Layer::Pdiff,
            Mat::Fet(Kind::N) => Layer::Nmoslvt,
            Mat::Fet(Kind::P) => Layer::Scpmos,
            Mat::DiffCut(Kind::N) => Layer::Ndiffc,
            Mat::DiffCut(Kind::P) => Layer::Pdiffc,
        };
        c.paint(layer, s.rect)?;
    }
    // Ports are numbered in subckt order.
    let port_no = |name: &str| plan.ports.iter().position(|p| p.name == name).map(|i| i as u32 + 1);
    for &(net, q) in &drawn.pins {
        let n = port_no(net).expect("pins are ports");
        let use_ = match plan.ports[n as usize - 1].role {
            Role::Input => PortUse::Input,
            Role::Output => PortUse::Output,
            Role::Supply => return Err(err(format!("supply {net} routed as a signal"))),
        };
        c.label(Layer::Locali, q, net, n, use_, false);
    }
    for p in &plan.ports {
        if p.role != Role::Supply {
            continue;
        }
        if !c.supply_label(&p.name, port_no(&p.name).unwrap()) {
            return Err(err(format!("supply port {} is not one of VPWR VGND VPB VNB", p.name)));
        }
    }
    let (n0, n1) = g.npc_y();
    c.hint("NPC", r(0, n0, plan.width_nm, n1))?;
    c.render()
}

/// TAP: one site holding a P tap (substrate tie, to VGND) and an N tap
/// (well tie, to VPWR), each one contact, li1 to its rail. Ports VPWR VGND.
///
/// Its implants keep the logic cells' bands at the row edges so that any
/// abutment, also across a mirrored row, merges: NSDM [0, nsd.1] at the
/// bottom, PSDM around the P tap above it, then (in the nwell) NSDM around
/// the N tap starting nsd.2 above `implant_y`, and PSDM to the row top.
pub fn tap(t: &Tech) -> Result<String, LayoutError> {
    let g = Geom::new(t);
    let w = g.site;
    let mut c = Canvas::new(t, "TAP", w);
    c.frame(false)?;
    c.mag.prop("LEFclass", "CORE WELLTAP");
    let (enc, cut2) = (t.rule("licon.7"), g.cut / 2);
    let (nsd1, nsd2, nenc, penc) = (t.rule("nsd.1"), t.rule("nsd.2"), t.rule("nsd.5a"), t.rule("psd.5a"));
    let tap_h = g.cut + 2 * enc;
    let (x0, x1) = (g.diff_edge, w - g.diff_edge);
    let xc = w / 2;
    // P tap
    let a = nsd1;
    let (p0, p1) = (a + penc, a + penc + tap_h);
    let b = p1 + penc;
    // N tap
    let cc = g.implant_y + nsd2;
    let (n0, n1) = (cc + nenc, cc + nenc + tap_h);
    let d = n1 + nenc;
    let err = |what: String| LayoutError::Draw { cell: "TAP".into(), what };
    if b > g.implant_y - nsd2 {
        return Err(err(format!("P tap PSDM top {b} nm is closer than nsd.2 to the logic PSDM at {}", g.implant_y)));
    }
    if g.row - d < nsd1 {
        return Err(err(format!("top PSDM strip [{d}, {}] narrower than nsd.1", g.row)));
    }
    if g.nwell_y - p1 < t.rule("difftap.11") || n0 - g.nwell_y < t.rule("difftap.10") {
        return Err(err("taps too close to the nwell edge".into()));
    }
    c.paint(Layer::Psubdiff, r(x0, p0, x1, p1))?;
    c.paint(Layer::Nsubdiff, r(x0, n0, x1, n1))?;
    // li1 from each cut to its rail band
    c.paint(Layer::Locali, r(xc - cut2, 0, xc + cut2, p0 + enc + g.cut + g.li_enc))?;
    c.paint(Layer::Locali, r(xc - cut2, n0 + enc - g.li_enc, xc + cut2, g.row))?;
    c.paint(Layer::Psubdiffcont, r(xc - cut2, p0 + enc, xc + cut2, p0 + enc + g.cut))?;
    c.paint(Layer::Nsubdiffcont, r(xc - cut2, n0 + enc, xc + cut2, n0 + enc + g.cut))?;
    c.hint("NSDM", r(0, 0, w, a))?;
    c.hint("PSDM", r(0, a, w, b))?;
    c.hint("NSDM", r(0, cc, w, d))?;
    c.hint("PSDM", r(0, d, w, g.row))?;
    c.supply_label(VPWR, 1);
    c.supply_label(VGND, 2);
    c.render()
}

/// FILLn: `sites` sites of frame only (rails, li1 bands, wells, implant
/// bands). Ports VPWR VGND VPB VNB.
pub fn fill(t: &Tech, sites: i64) -> Result<String, LayoutError> {
    let g = Geom::new(t);
    let name = format!("FILL{sites}");
    let mut c = Canvas::new(t, &name, sites * g.site);
    c.frame(true)?;
    c.mag.prop("LEFclass", "CORE SPACER");
    for (i, name) in bract_plan::SUPPLIES.into_iter().enumerate() {
        c.supply_label(name, i as u32 + 1);
    }
    c.render()
}

/// The filler sizes the library ships.
pub const FILL_SITES: [i64; 3] = [1, 2, 4];

#[cfg(test)]
mod tests;
