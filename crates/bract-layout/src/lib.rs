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

use bract_mag::{Label, Layer, Mag, MagError, PortUse, Rect};
use bract_plan::{Geom, Kind, Plan, Rail, Role};
use bract_tech::Tech;
use std::collections::BTreeMap;

#[derive(Debug, thiserror::Error)]
pub enum LayoutError {
    #[error(transparent)]
    Plan(#[from] bract_plan::PlanError),
    #[error(transparent)]
    Mag(#[from] MagError),
    #[error("{cell}: layout: {what}")]
    Draw { cell: String, what: String },
}

/// Supply port names of the template and what carries them.
pub const VPWR: &str = "VPWR";
pub const VGND: &str = "VGND";
pub const VPB: &str = "VPB";
pub const VNB: &str = "VNB";

/// nm rectangle, converted to Magic units on paint.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct R {
    x0: i64,
    y0: i64,
    x1: i64,
    y1: i64,
}

fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> R {
    R { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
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

    fn mr(&self, q: R) -> Rect {
        Rect::new(self.t.to_magic(q.x0), self.t.to_magic(q.y0), self.t.to_magic(q.x1), self.t.to_magic(q.y1))
    }

    fn paint(&mut self, l: Layer, q: R) -> Result<(), LayoutError> {
        let m = self.mr(q);
        self.mag.paint(l, m)?;
        Ok(())
    }

    fn hint(&mut self, layer: &str, q: R) -> Result<(), LayoutError> {
        let m = self.mr(q);
        self.mag.mask_hint(layer, m)?;
        Ok(())
    }

    fn label(&mut self, l: Layer, q: R, text: &str, port: u32, use_: PortUse, abutment: bool) {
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

    fn rail_labels(&mut self, vpwr: u32, vgnd: u32) {
        let (w, row) = (self.w, self.g.row);
        let rw = self.t.tmpl("rail_width") / 2;
        self.label(Layer::Metal1, r(0, row - rw, w, row + rw), VPWR, vpwr, PortUse::Power, true);
        self.label(Layer::Metal1, r(0, -rw, w, rw), VGND, vgnd, PortUse::Ground, true);
    }

    fn well_labels(&mut self, vpb: u32, vnb: u32) {
        let (w, row) = (self.w, self.g.row);
        self.label(Layer::Nwell, r(0, self.g.nwell_y, w, row), VPB, vpb, PortUse::Power, false);
        self.label(Layer::Pwell, r(0, 0, w, self.g.nwell_y), VNB, vnb, PortUse::Ground, false);
    }

    fn render(self) -> Result<String, LayoutError> {
        Ok(self.mag.render()?)
    }
}

/// The Magic `.mag` text of a logic cell.
pub fn draw(plan: &Plan, t: &Tech) -> Result<String, LayoutError> {
    let g = Geom::new(t);
    plan.check(&g)?;
    let err = |what: String| LayoutError::Draw { cell: plan.cell.clone(), what };
    let mut c = Canvas::new(t, &plan.cell, plan.width_nm);
    c.frame(true)?;
    c.mag.prop("LEFclass", "CORE");
    let (l2, cut2) = (g.l / 2, g.cut / 2);
    let li2 = g.li_w / 2;

    // Poly contacts of gate nets: (net) -> (x, channel y).
    let mut pcs: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for rt in &plan.routes {
        if let (Some(tr), Some(ch)) = (rt.track, rt.poly_channel) {
            let x = rt.poly_x_nm.unwrap_or_else(|| g.pc_x(tr, plan.width_nm));
            pcs.insert(rt.net.as_str(), (x, g.channel_y(ch)));
        }
    }
    // Poly pad half-height: the cut plus licon.8a along y.
    let pad_y = cut2 + g.pc_enc_long;

    // Gates: poly stripes and device types.
    for gate in &plan.gates {
        let mut ys: Vec<i64> = Vec::new();
        for row in [Kind::N, Kind::P] {
            if let Some(f) = plan.finger(gate, row) {
                let (a, b) = g.finger_y(row, f.w_nm);
                ys.extend([a - g.endcap, b + g.endcap]);
            }
        }
        if let Some(&(_, cy)) = pcs.get(gate.net.as_str()) {
            ys.extend([cy - pad_y, cy + pad_y]);
        } else {
            return Err(err(format!("gate net {} has no poly contact (route.poly_channel)", gate.net)));
        }
        let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        c.paint(Layer::Poly, r(gate.x_nm - l2, y0, gate.x_nm + l2, y1))?;
    }
    // Poly pads and contacts: the pad runs along the channel from the contact
    // to every gate stripe of its net.
    for (net, &(x, cy)) in &pcs {
        let mut xs = vec![x - cut2 - g.pc_enc, x + cut2 + g.pc_enc];
        for gate in plan.gates.iter().filter(|gt| gt.net == *net) {
            xs.extend([gate.x_nm - l2, gate.x_nm + l2]);
        }
        let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        c.paint(Layer::Poly, r(x0, cy - pad_y, x1, cy + pad_y))?;
    }

    // Diffusion regions, then gates over them, then contact columns.
    let mut contact_li: BTreeMap<String, Vec<R>> = BTreeMap::new();
    for row in [Kind::N, Kind::P] {
        let (diff, gate_l, cont) = match row {
            Kind::N => (Layer::Ndiff, Layer::Nmoslvt, Layer::Ndiffc),
            Kind::P => (Layer::Pdiff, Layer::Scpmos, Layer::Pdiffc),
        };
        for (ri, reg) in plan.regions(row).iter().enumerate() {
            let gates = plan.gates_in(row, reg);
            let ws: Vec<i64> = gates.iter().map(|&i| plan.finger(&plan.gates[i], row).unwrap().w_nm).collect();
            let Some(&w) = ws.first() else {
                return Err(err(format!("{row:?} region {ri} holds no gate")));
            };
            if ws.iter().any(|&x| x != w) {
                return Err(err(format!("{row:?} region {ri}: fingers of unequal width in one region are not drawn yet")));
            }
            let (d0, d1) = g.finger_y(row, w);
            c.paint(diff, r(reg.x0_nm, d0, reg.x1_nm, d1))?;
            for &i in &gates {
                let x = plan.gates[i].x_nm;
                c.paint(gate_l, r(x - l2, d0, x + l2, d1))?;
            }
            let (c0, c1) = g.cuts_y(row, w).ok_or_else(|| err(format!("{row:?} region {ri}: no contact fits")))?;
            for (ci, ct) in reg.contacts.iter().enumerate() {
                let tie = plan.ties.iter().find(|t| t.row == row && t.region == ri && t.contact == ci);
                let (mut y0, mut y1) = (c0 - g.li_enc, c1 + g.li_enc);
                if let Some(t) = tie {
                    match t.rail {
                        Rail::Vgnd => y0 = 0,
                        Rail::Vpwr => y1 = g.row,
                    }
                }
                let li = r(ct.x_nm - cut2, y0, ct.x_nm + cut2, y1);
                c.paint(Layer::Locali, li)?;
                if tie.is_none() {
                    contact_li.entry(ct.net.clone()).or_default().push(li);
                }
                c.paint(cont, r(ct.x_nm - cut2, c0, ct.x_nm + cut2, c1))?;
            }
        }
    }

    // Signal nets on li1.
    let (mid0, mid1) = g.middle_y();
    let mut port_no: BTreeMap<&str, u32> = BTreeMap::new();
    for (i, p) in plan.ports.iter().enumerate() {
        port_no.insert(p.name.as_str(), i as u32 + 1);
    }
    // Channel strips of every net first, so pins can avoid the others'.
    let mut chan: Vec<(&str, R)> = Vec::new();
    for rt in &plan.routes {
        if let Some(ch) = rt.channel {
            let cy = g.channel_y(ch);
            let mut xs: Vec<i64> = contact_li.get(&rt.net).map(|v| v.iter().flat_map(|q| [q.x0, q.x1]).collect()).unwrap_or_default();
            if let Some(tr) = rt.track {
                xs.extend([g.track_x(tr) - li2, g.track_x(tr) + li2]);
            }
            if xs.is_empty() {
                return Err(err(format!("net {} has a channel but nothing to join", rt.net)));
            }
            chan.push((rt.net.as_str(), r(*xs.iter().min().unwrap(), cy - li2, *xs.iter().max().unwrap(), cy + li2)));
        }
    }
    for rt in &plan.routes {
        let mut pieces: Vec<R> = contact_li.get(&rt.net).cloned().unwrap_or_default();
        let tx = rt.track.map(|t| g.track_x(t));
        if let Some(&(px, cy)) = pcs.get(rt.net.as_str()) {
            // The contact's li1 pad (li.5 along x), and the pin column on the
            // track, grown over the free middle band but kept li.3 from other
            // nets' channels.
            let pad = g.cut / 2 + g.li_enc;
            c.paint(Layer::Locali, r(px - pad, cy - li2, px + pad, cy + li2))?;
            let x = tx.unwrap_or(px);
            let (mut lo, mut hi) = (mid0, mid1);
            for (net, q) in &chan {
                if *net != rt.net && q.x0 < x + li2 + g.li_space && q.x1 > x - li2 - g.li_space {
                    if q.y0 >= cy { hi = hi.min(q.y0 - g.li_space) } else { lo = lo.max(q.y1 + g.li_space) }
                }
            }
            pieces.push(r(x - li2, lo.min(cy - li2), x + li2, hi.max(cy + li2)));
            c.paint(Layer::Polycont, r(px - cut2, cy - cut2, px + cut2, cy + cut2))?;
        }
        if let Some((_, q)) = chan.iter().find(|(n, _)| *n == rt.net) {
            let q = *q;
            c.paint(Layer::Locali, q)?;
            // Each piece joined to the channel by a vertical li1 strip.
            let mut joins: Vec<R> = pieces.iter().map(|p| r(p.x0, p.y0.min(q.y0), p.x1, p.y1.max(q.y1))).collect();
            if let Some(x) = tx {
                if !pieces.iter().any(|p| p.x0 <= x - li2 && p.x1 >= x + li2) {
                    joins.push(r(x - li2, q.y0, x + li2, q.y1));
                }
            }
            for j in joins {
                c.paint(Layer::Locali, j)?;
            }
        } else if !pieces.is_empty() || tx.is_some() {
            // No channel: one li1 column over every piece and the track.
            let mut xs: Vec<i64> = pieces.iter().flat_map(|p| [p.x0, p.x1]).collect();
            let mut ys: Vec<i64> = pieces.iter().flat_map(|p| [p.y0, p.y1]).collect();
            if let Some(x) = tx {
                xs.extend([x - li2, x + li2]);
                if ys.is_empty() {
                    ys.extend([mid0, mid1]);
                }
            }
            let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
            if x1 - x0 > 2 * g.li_w + g.li_space {
                return Err(err(format!("net {} spans {} nm of li1 without a channel", rt.net, x1 - x0)));
            }
            c.paint(Layer::Locali, r(x0, *ys.iter().min().unwrap(), x1, *ys.iter().max().unwrap()))?;
        }
        // Pin label on the track, in the middle band.
        if let (Some(x), Some(&n)) = (tx, port_no.get(rt.net.as_str())) {
            let role = plan.ports[n as usize - 1].role;
            let use_ = match role {
                Role::Input => PortUse::Input,
                Role::Output => PortUse::Output,
                Role::Supply => return Err(err(format!("supply {} routed as a signal", rt.net))),
            };
            let cy = pcs.get(rt.net.as_str()).map(|p| p.1).or(rt.channel.map(|ch| g.channel_y(ch))).unwrap_or(g.channel_y(0));
            c.label(Layer::Locali, r(x - li2, cy - li2, x + li2, cy + li2), &rt.net, n, use_, false);
        }
    }

    // Supplies.
    for p in &plan.ports {
        if p.role != Role::Supply {
            if plan.route(&p.name).and_then(|rt| rt.track).is_none() {
                return Err(err(format!("pin {} has no li1 track", p.name)));
            }
            continue;
        }
        let n = port_no[p.name.as_str()];
        let (w, row) = (plan.width_nm, g.row);
        let rw = t.tmpl("rail_width") / 2;
        match p.name.as_str() {
            VPWR => c.label(Layer::Metal1, r(0, row - rw, w, row + rw), VPWR, n, PortUse::Power, true),
            VGND => c.label(Layer::Metal1, r(0, -rw, w, rw), VGND, n, PortUse::Ground, true),
            VPB => c.label(Layer::Nwell, r(0, g.nwell_y, w, row), VPB, n, PortUse::Power, false),
            VNB => c.label(Layer::Pwell, r(0, 0, w, g.nwell_y), VNB, n, PortUse::Ground, false),
            other => return Err(err(format!("supply port {other} is not one of VPWR VGND VPB VNB"))),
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
    c.rail_labels(1, 2);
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
    c.rail_labels(1, 2);
    c.well_labels(3, 4);
    c.render()
}

/// The filler sizes the library ships.
pub const FILL_SITES: [i64; 3] = [1, 2, 4];

#[cfg(test)]
mod tests;
