//! The typed interface between the solver (`bract-place` places the rows,
//! `bract-route` routes the cell) and the drawer (`bract-layout`): one
//! cell's placement and in-cell routing, as explicit geometry.
//!
//! All lengths are integer nanometres. x runs left to right from the cell's
//! left boundary (x = 0); y runs up from the VGND rail centre (y = 0) to the
//! VPWR rail centre (y = `template.row`).
//!
//! Besides the plan types: [`Geom`], the spacing arithmetic of the row
//! template, and [`Plan::shapes`], the shapes a plan stands for; the router
//! poses the same rules symbolically, [`Plan::spacing_faults`] checks its
//! answer concretely. Every number is derived from `tech/sky130_hs.toml`
//! through `bract-tech`; none is typed here.
//!
//! # Row template in one picture (N row at the bottom, P row at the top)
//!
//! ```text
//!  y = row   ── VPWR met1 rail + li1 band + mcon at every li1 x track ──
//!            P diffusion hangs down from `p_diff_top`; cut levels
//!            band levels (`channel_y`): poly contacts, li1
//!            N diffusion stands up from `n_diff_bot`; cut levels
//!  y = 0     ── VGND met1 rail + li1 band + mcon at every li1 x track ──
//! ```
//!
//! # What the drawer (`bract-layout`) makes of a plan
//!
//! - Each gate: in each row it crosses, a poly stripe its finger's length
//!   wide from poly.8 below the finger to poly.8 above; between the rows a
//!   stripe of the longer length from endcap to endcap, grown to cover the
//!   poly contacts that reach it; the finger areas become `nmoslvt` /
//!   `scpmos`.
//! - Each region: one diffusion rectangle `[x0_nm, x1_nm]` ×
//!   [`Geom::finger_y`] of its gates' common finger width.
//! - Each contact: a licon cut at `x_nm` on each of its `cuts` levels.
//! - Each poly contact: a cut, a poly pad (licon.8a past the cut along x or
//!   along y) and a poly bar at the pad's height to every gate it reaches.
//! - Every li1 rectangle of `li` as it is (the router writes the pads over
//!   the cuts, the wires, the rail ties); the rails' li1 bands come from the
//!   frame.
//! - Pins: a label on the li.1 square `rect`, centred on a grid point (li1 x
//!   track, met1 y track) inside its net's li1.
//!
//! [`Plan::check`] refuses plans that break the x arithmetic or leave a
//! contact, gate or pin unrouted; [`Plan::spacing_faults`] lists li1 and
//! poly conflicts between nets (the router runs it on every plan it
//! returns; Magic DRC checks the drawing).

mod geom;
pub mod samples;
mod shapes;

pub use bract_spice::{Kind, SUPPLIES, VGND, VNB, VPB, VPWR};
pub use geom::Geom;
pub use shapes::{near, unfilled_gap, Mat, Near, Rect, Shape, Shapes};

/// What a port is for. Ports keep the subckt order: signal pins, then
/// VPWR, VGND, VPB, VNB.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Role {
    Input,
    Output,
    /// VPWR/VGND (met1 rails) and VPB/VNB (nwell/pwell).
    Supply,
}

/// One port of the cell.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub role: Role,
}

/// One transistor finger under a gate column.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Finger {
    /// Device name as in the netlist (e.g. `XMP`). A device folded into
    /// several fingers appears under several gates with the same name; the
    /// finger widths of one device add up to its W.
    pub device: String,
    /// Finger width in nm (the diffusion height under this gate). At most
    /// [`Geom::w_max`] of its row and at least `device.w_min`.
    pub w_nm: i64,
    /// Gate length in nm, the netlist's (one of `device.l_allowed`).
    pub l_nm: i64,
}

/// One gate column: a poly stripe crossing the P row, the N row, or both.
/// Its P part may sit `jog_nm` right of its N part, the two joined in the
/// band at its poly contact. A gate with one finger leaves the other row
/// free: the plan accepts another one-finger gate at the same x (P and N
/// driven by different nets, as in a transmission gate).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Gate {
    /// Centre x of the stripe's N part (of the P part when it has no N
    /// finger).
    pub x_nm: i64,
    /// x of the P part less x of the N part (0: a straight stripe).
    pub jog_nm: i64,
    /// The net that drives this gate (an input pin or an internal node).
    pub net: String,
    /// The P finger under this stripe, if the stripe crosses the P row.
    pub p: Option<Finger>,
    /// The N finger under this stripe, if the stripe crosses the N row.
    pub n: Option<Finger>,
}

impl Gate {
    /// The stripe's width between the rows: its longest finger's length.
    pub fn l_max(&self) -> i64 {
        self.p.iter().chain(&self.n).map(|f| f.l_nm).max().unwrap_or(0)
    }

    /// Centre x of the stripe's part in `row`.
    pub fn x_in(&self, row: Kind) -> i64 {
        match row {
            Kind::P if self.n.is_some() => self.x_nm + self.jog_nm,
            _ => self.x_nm,
        }
    }

    /// Both fingers on one straight stripe: its band part is fixed, from
    /// endcap to endcap. Any other gate is joined in the band only at its
    /// poly contact ([`Plan::stripe`]).
    pub fn straight(&self) -> bool {
        self.p.is_some() && self.n.is_some() && self.jog_nm == 0
    }

    /// The distinct x of its parts (N first).
    pub fn xs(&self) -> Vec<i64> {
        let mut xs: Vec<i64> = [Kind::N, Kind::P].into_iter().filter(|&r| self.finger_in(r).is_some()).map(|r| self.x_in(r)).collect();
        xs.dedup();
        xs
    }

    pub fn finger_in(&self, row: Kind) -> Option<&Finger> {
        match row {
            Kind::P => self.p.as_ref(),
            Kind::N => self.n.as_ref(),
        }
    }
}

/// One column of diffusion contacts.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Contact {
    /// Centre x of the contact column.
    pub x_nm: i64,
    /// The net this diffusion node belongs to.
    pub net: String,
    /// y of the centre of each licon cut drawn (levels of
    /// [`Geom::cut_levels`]); empty until the cell is routed.
    pub cuts: Vec<i64>,
}

/// One connected diffusion rectangle of a row (x extent; its y extent follows
/// from the fingers of the gates inside it). Gates whose `x_nm` lies inside
/// `[x0_nm, x1_nm]` and that have a finger in this row are its transistors;
/// adjacent gates inside one region share the diffusion between them.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Region {
    /// Left diffusion edge.
    pub x0_nm: i64,
    /// Right diffusion edge.
    pub x1_nm: i64,
    /// Contact columns in this region, left to right.
    pub contacts: Vec<Contact>,
}

/// A poly contact between the rows and the gates its poly bar reaches.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct PolyContact {
    pub net: String,
    pub x_nm: i64,
    pub y_nm: i64,
    /// Poly pad long along x ([`Geom::poly_pad_xlong`]) or along y
    /// ([`Geom::poly_pad_half`]).
    pub long_x: bool,
    /// Indices into `Plan::gates`, all driven by `net`.
    pub gates: Vec<usize>,
}

/// A rectangle of li1 carrying `net` (a signal net, VPWR or VGND).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Wire {
    pub net: String,
    pub rect: Rect,
}

/// The label of a signal port: an li.1 square centred on a grid point (li1
/// x track, met1 y track) that lies inside its net's li1.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub rect: Rect,
}

/// One cell's placement and in-cell routing. A plan straight from the placer
/// has its rows only (no cuts, poly contacts, li1 or pins); the router fills
/// those in.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Plan {
    /// Subckt name = cell name.
    pub cell: String,
    /// Ports in subckt order.
    pub ports: Vec<Port>,
    /// Cell width, a multiple of `template.site`.
    pub width_nm: i64,
    /// Gate stripes, left to right (strictly increasing `x_nm`).
    pub gates: Vec<Gate>,
    /// Diffusion regions of the P row, left to right.
    pub p_regions: Vec<Region>,
    /// Diffusion regions of the N row, left to right.
    pub n_regions: Vec<Region>,
    pub poly_contacts: Vec<PolyContact>,
    /// Every li1 rectangle of the cell but the rails' bands.
    pub li: Vec<Wire>,
    /// One label per signal port.
    pub pins: Vec<Pin>,
}

impl Plan {
    pub fn regions(&self, row: Kind) -> &[Region] {
        match row {
            Kind::P => &self.p_regions,
            Kind::N => &self.n_regions,
        }
    }

    pub fn finger<'a>(&self, gate: &'a Gate, row: Kind) -> Option<&'a Finger> {
        match row {
            Kind::P => gate.p.as_ref(),
            Kind::N => gate.n.as_ref(),
        }
    }

    /// Gates (indices) that have a finger in `row` and sit inside `region`.
    pub fn gates_in(&self, row: Kind, region: &Region) -> Vec<usize> {
        self.gates
            .iter()
            .enumerate()
            .filter(|(_, g)| self.finger(g, row).is_some() && g.x_in(row) > region.x0_nm && g.x_in(row) < region.x1_nm)
            .map(|(i, _)| i)
            .collect()
    }

    /// The common finger width of a region's gates (the drawer draws one).
    pub fn region_w(&self, row: Kind, region: &Region) -> Option<i64> {
        let ws: Vec<i64> = self.gates_in(row, region).iter().map(|&i| self.finger(&self.gates[i], row).unwrap().w_nm).collect();
        let &w = ws.first()?;
        ws.iter().all(|&x| x == w).then_some(w)
    }

    pub fn signal_ports(&self) -> impl Iterator<Item = &Port> {
        self.ports.iter().filter(|p| p.role != Role::Supply)
    }

    /// Check the plan against the spacing arithmetic of the rows (site
    /// multiple, gate pitch, contacts inside their regions and off the
    /// gates, regions inside the cell and apart, finger widths) and, when
    /// `routed`, that every contact has a cut inside its diffusion, every
    /// gate a poly contact, every signal port one pin on the grid. The first
    /// violation is returned as one line.
    pub fn check(&self, g: &Geom, routed: bool) -> Result<(), PlanError> {
        let err = |what: String| Err(PlanError { cell: self.cell.clone(), what });
        if self.width_nm <= 0 || self.width_nm % g.site != 0 {
            return err(format!("width {} nm is not a positive multiple of the site {} nm", self.width_nm, g.site));
        }
        // Per row, the parts of neighbouring gates at least poly.2 apart
        // (the band part of two straight neighbours is as wide as their
        // longest finger).
        for row in [Kind::P, Kind::N] {
            let parts: Vec<&Gate> = self.gates.iter().filter(|gt| self.finger(gt, row).is_some()).collect();
            for w in parts.windows(2) {
                let l = |gt: &Gate| if w[0].straight() && w[1].straight() { gt.l_max() } else { self.finger(gt, row).unwrap().l_nm };
                let need = (l(w[0]) + l(w[1])) / 2 + g.poly_space;
                if w[1].x_in(row) - w[0].x_in(row) < need {
                    return err(format!("{} parts of the gates at x={} and x={} closer than {need} nm", row_name(row), w[0].x_in(row), w[1].x_in(row)));
                }
            }
        }
        for gate in &self.gates {
            if gate.p.is_none() && gate.n.is_none() {
                return err(format!("gate at x={} has no finger", gate.x_nm));
            }
            let l2 = gate.l_max() / 2;
            if gate.xs().iter().any(|&x| x - l2 < g.poly_edge || x + l2 > self.width_nm - g.poly_edge) {
                return err(format!("gate at x={} too close to the cell edge", gate.x_nm));
            }
            for row in [Kind::P, Kind::N] {
                if let Some(f) = self.finger(gate, row) {
                    if f.w_nm < g.w_min || f.w_nm > g.w_max(row) {
                        return err(format!("{} finger of {} is {} nm, outside [{}, {}]", row_name(row), f.device, f.w_nm, g.w_min, g.w_max(row)));
                    }
                    if f.l_nm < g.poly_w {
                        return err(format!("{} finger of {} has L {} nm, under poly.1a", row_name(row), f.device, f.l_nm));
                    }
                    let x = gate.x_in(row);
                    if !self.regions(row).iter().any(|r| x > r.x0_nm && x < r.x1_nm) {
                        return err(format!("{} finger of {} at x={x} lies in no diffusion region", row_name(row), f.device));
                    }
                }
            }
        }
        for row in [Kind::P, Kind::N] {
            let regs = self.regions(row);
            for (i, r) in regs.iter().enumerate() {
                if r.x0_nm < g.diff_edge || r.x1_nm > self.width_nm - g.diff_edge {
                    return err(format!("{} region {i} [{}, {}] closer than {} nm to the cell edge", row_name(row), r.x0_nm, r.x1_nm, g.diff_edge));
                }
                if i > 0 && r.x0_nm - regs[i - 1].x1_nm < g.diff_space {
                    return err(format!("{} regions {} and {i} closer than {} nm", row_name(row), i - 1, g.diff_space));
                }
                let gates = self.gates_in(row, r);
                let Some(w) = self.region_w(row, r) else {
                    return err(format!("{} region {i} holds no gate or fingers of unequal width", row_name(row)));
                };
                let levels = g.cut_levels(row, w);
                for c in &r.contacts {
                    if c.x_nm - g.contact_diff_edge() < r.x0_nm || c.x_nm + g.contact_diff_edge() > r.x1_nm {
                        return err(format!("{} contact at x={} not enclosed by its region", row_name(row), c.x_nm));
                    }
                    for &gi in &gates {
                        let f = self.finger(&self.gates[gi], row).unwrap();
                        let d = g.gate_contact_l(row, f.l_nm);
                        if (self.gates[gi].x_in(row) - c.x_nm).abs() < d {
                            return err(format!("{} contact at x={} closer than {d} nm to the gate at x={}", row_name(row), c.x_nm, self.gates[gi].x_in(row)));
                        }
                    }
                    if routed && c.cuts.is_empty() {
                        return err(format!("{} contact of {} at x={} has no cut", row_name(row), c.net, c.x_nm));
                    }
                    if let Some(y) = c.cuts.iter().find(|y| !levels.contains(y)) {
                        return err(format!("{} contact of {} at x={} has a cut at y={y} off its finger's cut levels", row_name(row), c.net, c.x_nm));
                    }
                }
                for &gi in &gates {
                    let f = self.finger(&self.gates[gi], row).unwrap();
                    let (x, end) = (self.gates[gi].x_in(row), f.l_nm / 2 + g.diff_ext);
                    if x - r.x0_nm < end || r.x1_nm - x < end {
                        return err(format!("{} diffusion ends less than {end} nm past the gate at x={x}", row_name(row)));
                    }
                }
            }
        }
        for pc in &self.poly_contacts {
            for &gi in &pc.gates {
                match self.gates.get(gi) {
                    None => return err(format!("poly contact of {} names gate {gi} that does not exist", pc.net)),
                    Some(gt) if gt.net != pc.net => return err(format!("poly contact of {} reaches the gate of {} at x={}", pc.net, gt.net, gt.x_nm)),
                    _ => {}
                }
            }
        }
        if routed {
            for (i, gt) in self.gates.iter().enumerate() {
                if !self.poly_contacts.iter().any(|pc| pc.gates.contains(&i)) {
                    return err(format!("gate of {} at x={} has no poly contact", gt.net, gt.x_nm));
                }
            }
            let (xs, ys) = (g.pin_xs(self.width_nm), g.pin_ys());
            for p in self.signal_ports() {
                let pins: Vec<&Pin> = self.pins.iter().filter(|q| q.net == p.name).collect();
                let [pin] = pins[..] else {
                    return err(format!("signal port {} has {} pin labels, not one", p.name, pins.len()));
                };
                let (cx, cy) = ((pin.rect.x0 + pin.rect.x1) / 2, (pin.rect.y0 + pin.rect.y1) / 2);
                if !xs.contains(&cx) || !ys.contains(&cy) || pin.rect.x1 - pin.rect.x0 != g.li_w || pin.rect.y1 - pin.rect.y0 != g.li_w {
                    return err(format!("pin {} at ({cx}, {cy}) is not an li.1 square on a grid point", p.name));
                }
                if !self.li.iter().any(|w| w.net == p.name && w.rect.contains(&pin.rect)) {
                    return err(format!("pin {} at ({cx}, {cy}) does not lie inside one li1 rectangle of its net", p.name));
                }
            }
        }
        Ok(())
    }
}

fn row_name(k: Kind) -> &'static str {
    match k {
        Kind::P => "P",
        Kind::N => "N",
    }
}

/// A plan that breaks the template's spacing arithmetic.
#[derive(Debug, Clone, thiserror::Error)]
#[error("{cell}: plan: {what}")]
pub struct PlanError {
    pub cell: String,
    pub what: String,
}

#[cfg(test)]
mod tests {
    use super::*;
    use bract_tech::Tech;

    fn geom() -> Geom {
        Geom::new(&Tech::load_default().unwrap())
    }

    #[test]
    fn check_accepts_a_good_plan_and_names_faults() {
        let g = geom();
        let p = samples::inv(&g);
        p.check(&g, true).unwrap();
        // contact 5 nm too close to the gate
        let mut q = p.clone();
        q.n_regions[0].contacts[1].x_nm -= 5;
        let e = q.check(&g, true).unwrap_err().to_string();
        assert!(e.contains("closer than 215 nm to the gate"), "{e}");
        // a longer gate needs the contact farther: L 0.25 at the same x fails
        let mut q = p.clone();
        q.gates[0].n.as_mut().unwrap().l_nm = 250;
        assert!(q.check(&g, true).unwrap_err().to_string().contains("closer than 265 nm to the gate"));
        // diffusion 5 nm too close to the cell edge
        let mut q = p.clone();
        q.p_regions[0].x0_nm = g.diff_edge - 5;
        assert!(q.check(&g, true).unwrap_err().to_string().contains("to the cell edge"));
        // exactly at the margin passes
        let mut q = p.clone();
        q.p_regions[0].x0_nm = g.diff_edge;
        q.check(&g, true).unwrap();
        // finger wider than the row allows
        let mut q = p.clone();
        q.gates[0].n.as_mut().unwrap().w_nm = g.n_w_max + 5;
        assert!(q.check(&g, true).unwrap_err().to_string().contains("outside"));
        // width off the site grid
        let mut q = p.clone();
        q.width_nm = 965;
        assert!(q.check(&g, true).unwrap_err().to_string().contains("multiple of the site"));
        // a cut off the lattice, a contact without cuts, a gate without a poly contact
        let mut q = p.clone();
        q.n_regions[0].contacts[0].cuts[0] += 5;
        assert!(q.check(&g, true).unwrap_err().to_string().contains("off its finger's cut levels"));
        let mut q = p.clone();
        q.n_regions[0].contacts[0].cuts.clear();
        assert!(q.check(&g, true).unwrap_err().to_string().contains("has no cut"));
        q.check(&g, false).unwrap();
        let mut q = p.clone();
        q.poly_contacts.clear();
        assert!(q.check(&g, true).unwrap_err().to_string().contains("has no poly contact"));
        // a pin 5 nm off its grid point, a pin outside its net's li1
        let mut q = p.clone();
        q.pins[0].rect.x0 += 5;
        q.pins[0].rect.x1 += 5;
        assert!(q.check(&g, true).unwrap_err().to_string().contains("not an li.1 square on a grid point"));
        let mut q = p;
        q.li.retain(|w| w.net != "A");
        assert!(q.check(&g, true).unwrap_err().to_string().contains("inside one li1 rectangle"));
    }
}
