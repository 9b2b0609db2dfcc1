//! The typed interface between the placer (`bract-place`) and the drawer
//! (`bract-layout`): one cell's solved placement and in-cell routing.
//!
//! All lengths are integer nanometres. x runs left to right from the cell's
//! left boundary (x = 0); y runs up from the VGND rail centre (y = 0) to the
//! VPWR rail centre (y = `template.row`).
//!
//! Besides the plan types: [`Geom`], the spacing arithmetic of the row
//! template, and [`Plan::shapes`], the shapes a plan stands for; the placer
//! and the drawer both use them, so a rule is written once. Every number is
//! derived from `tech/sky130_hs.toml` through `bract-tech`; none is typed
//! here.
//!
//! # Row template in one picture (N row at the bottom, P row at the top)
//!
//! ```text
//!  y = row   ── VPWR met1 rail + li1 band + mcon at every li1 x track ──
//!            P diffusion hangs down from `p_diff_top` (width <= p_w_max)
//!            channel tracks (li1 horizontal + poly contacts), `channel_y(i)`
//!            N diffusion stands up from `n_diff_bot` (width <= n_w_max)
//!  y = 0     ── VGND met1 rail + li1 band + mcon at every li1 x track ──
//! ```
//!
//! # What the drawer (`bract-layout`) makes of a plan
//!
//! - Each gate: a poly stripe `device.l` wide at `x_nm`, from poly.8 below
//!   its lowest finger to poly.8 above its highest, stretched to reach its
//!   net's poly-contact pad; the finger areas become `nmoslvt` / `scpmos`.
//! - Each region: one diffusion rectangle `[x0_nm, x1_nm]` ×
//!   [`Geom::finger_y`] of its gates' common finger width (fingers of unequal
//!   width in one region are refused for now: use separate regions).
//! - Each contact: a column of cuts at `x_nm` over [`Geom::cuts_y`], with
//!   li1 over it (li.5 along y). A [`RailTie`] runs that li1 on to the rail.
//! - A gate net's poly contact sits at ([`Geom::pc_x`] of its track,
//!   [`Geom::channel_y`] of its `poly_channel`); its poly pad runs along the
//!   channel to every stripe of the net (keep other nets' stripes out of that
//!   x span); its li1 pad is li.1 tall, 0.33 long; the pin column on the
//!   track covers the free middle band [`Geom::middle_y`], shortened where
//!   another net's channel crosses it.
//! - A net with a `channel`: a li1 strip along that channel from its leftmost
//!   to its rightmost piece (contact columns, track), each piece joined to it
//!   by a vertical li1 strip. Without a channel, all pieces must lie within
//!   one li1 column at most 2 li.1 + li.3 wide (e.g. an inverter output).
//! - Pins: a label li.1 square on the track at the net's channel.
//!
//! [`Plan::check`] refuses plans that break the x arithmetic;
//! [`Plan::spacing_faults`] lists li1 and poly conflicts between nets (the
//! placer runs it on every plan it returns; Magic DRC checks the drawing).

mod geom;
pub mod samples;
mod shapes;

pub use bract_spice::{Kind, SUPPLIES, VGND, VNB, VPB, VPWR};
pub use geom::Geom;
pub use shapes::{Mat, Rect, Shape, Shapes};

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
}

/// One vertical poly stripe, crossing the P row, the N row, or both.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Gate {
    /// Centre x of the stripe (the stripe is `device.l` wide).
    pub x_nm: i64,
    /// The net that drives this gate (an input pin or an internal node).
    pub net: String,
    /// The P finger under this stripe, if the stripe crosses the P row.
    pub p: Option<Finger>,
    /// The N finger under this stripe, if the stripe crosses the N row.
    pub n: Option<Finger>,
}

/// One column of diffusion contacts (licon cuts stacked along y over
/// [`Geom::cuts_y`] of its region's finger width).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Contact {
    /// Centre x of the contact column.
    pub x_nm: i64,
    /// The net this diffusion node belongs to.
    pub net: String,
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

/// Which rail a diffusion contact is tied to with li1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Rail {
    /// Top rail, y = row.
    Vpwr,
    /// Bottom rail, y = 0.
    Vgnd,
}

/// A contact column that connects to a rail: li1 from the contacts straight
/// to the rail's li1 band (P row to VPWR, N row to VGND).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RailTie {
    pub row: Kind,
    /// Index into `Plan::p_regions` or `Plan::n_regions`.
    pub region: usize,
    /// Index into that region's `contacts`.
    pub contact: usize,
    pub rail: Rail,
}

/// li1 routing of one signal net (pins and internal nodes that need li1).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct NetRoute {
    pub net: String,
    /// li1 vertical track index: x = `li_x_offset + i * li_x_pitch`
    /// ([`Geom::track_x`]). For a pin net the pin label sits on it; the
    /// li1 of the net covers the track's centre line. `None` for an internal
    /// net that only joins contacts.
    pub track: Option<usize>,
    /// Horizontal li1 channel index ([`Geom::channel_y`]) the net runs along
    /// to join its contact columns and its track. `None` when all of them lie
    /// within one li1 column (e.g. an inverter output: both drain contacts
    /// under the Y track).
    pub channel: Option<usize>,
    /// For a gate net: the channel on which its poly contact sits, at the
    /// track's x. The poly contact's poly pad runs along this channel from
    /// the track to the gate stripes of this net. `None` for a net that
    /// drives no gate.
    pub poly_channel: Option<usize>,
    /// Centre x of the poly contact, when the placer sets it; `None` means
    /// [`Geom::pc_x`] of `track` (the track's x, moved in from a cell edge
    /// just enough for the contact's li1 pad). The li1 pad (li.5 along x)
    /// must still cover the track's centre line.
    pub poly_x_nm: Option<i64>,
}

/// One cell's solved placement and in-cell routing.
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
    /// li1 routing of every signal net (inputs, outputs, internal nodes with
    /// more than one contact column).
    pub routes: Vec<NetRoute>,
    /// Contacts tied to a rail.
    pub ties: Vec<RailTie>,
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
            .filter(|(_, g)| self.finger(g, row).is_some() && g.x_nm > region.x0_nm && g.x_nm < region.x1_nm)
            .map(|(i, _)| i)
            .collect()
    }

    pub fn route(&self, net: &str) -> Option<&NetRoute> {
        self.routes.iter().find(|r| r.net == net)
    }

    /// Check the plan against the spacing arithmetic: site multiple, gate
    /// order and pitch, contacts inside their regions and off the gates,
    /// regions inside the cell and apart, finger widths, indices in range.
    /// The first violation is returned as one line.
    pub fn check(&self, g: &Geom) -> Result<(), PlanError> {
        let err = |what: String| Err(PlanError { cell: self.cell.clone(), what });
        if self.width_nm <= 0 || self.width_nm % g.site != 0 {
            return err(format!("width {} nm is not a positive multiple of the site {} nm", self.width_nm, g.site));
        }
        for w in self.gates.windows(2) {
            if w[1].x_nm - w[0].x_nm < g.gate_gate_bare() {
                return err(format!("gates at x={} and x={} closer than {} nm", w[0].x_nm, w[1].x_nm, g.gate_gate_bare()));
            }
        }
        for gate in &self.gates {
            if gate.p.is_none() && gate.n.is_none() {
                return err(format!("gate at x={} has no finger", gate.x_nm));
            }
            if gate.x_nm - g.l / 2 < g.poly_edge || gate.x_nm + g.l / 2 > self.width_nm - g.poly_edge {
                return err(format!("gate at x={} too close to the cell edge", gate.x_nm));
            }
            for row in [Kind::P, Kind::N] {
                if let Some(f) = self.finger(gate, row) {
                    if f.w_nm < g.w_min || f.w_nm > g.w_max(row) {
                        return err(format!("{} finger of {} is {} nm, outside [{}, {}]", row_name(row), f.device, f.w_nm, g.w_min, g.w_max(row)));
                    }
                    if !self.regions(row).iter().any(|r| gate.x_nm > r.x0_nm && gate.x_nm < r.x1_nm) {
                        return err(format!("{} finger of {} at x={} lies in no diffusion region", row_name(row), f.device, gate.x_nm));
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
                for c in &r.contacts {
                    if c.x_nm - g.contact_diff_edge() < r.x0_nm || c.x_nm + g.contact_diff_edge() > r.x1_nm {
                        return err(format!("{} contact at x={} not enclosed by its region", row_name(row), c.x_nm));
                    }
                    for &gi in &gates {
                        if (self.gates[gi].x_nm - c.x_nm).abs() < g.gate_contact(row) {
                            return err(format!("{} contact at x={} closer than {} nm to the gate at x={}", row_name(row), c.x_nm, g.gate_contact(row), self.gates[gi].x_nm));
                        }
                    }
                }
                for &gi in &gates {
                    let x = self.gates[gi].x_nm;
                    if x - r.x0_nm < g.gate_diff_end() || r.x1_nm - x < g.gate_diff_end() {
                        return err(format!("{} diffusion ends less than {} nm past the gate at x={}", row_name(row), g.gate_diff_end(), x));
                    }
                }
            }
        }
        for t in &self.ties {
            let Some(r) = self.regions(t.row).get(t.region) else {
                return err(format!("rail tie names {} region {} that does not exist", row_name(t.row), t.region));
            };
            if r.contacts.get(t.contact).is_none() {
                return err(format!("rail tie names contact {} of {} region {} that does not exist", t.contact, row_name(t.row), t.region));
            }
            let ok = matches!((t.row, t.rail), (Kind::P, Rail::Vpwr) | (Kind::N, Rail::Vgnd));
            if !ok {
                return err(format!("a {} contact cannot be tied to {:?} (the other row's rail)", row_name(t.row), t.rail));
            }
        }
        for rt in &self.routes {
            if let Some(i) = rt.track {
                if g.track_x(i) + g.li_w / 2 > self.width_nm - g.li_edge {
                    return err(format!("net {} track {i} is outside the cell", rt.net));
                }
            }
            for c in [rt.channel, rt.poly_channel].into_iter().flatten() {
                if c >= g.channels() {
                    return err(format!("net {} channel {c} does not exist (the template has {})", rt.net, g.channels()));
                }
            }
            if rt.poly_channel.is_some() && rt.track.is_none() {
                return err(format!("net {} has a poly contact but no track", rt.net));
            }
            if let (Some(x), Some(i)) = (rt.poly_x_nm, rt.track) {
                let pad = g.cut / 2 + g.li_enc;
                if (x - g.track_x(i)).abs() > pad - g.li_w / 2 {
                    return err(format!("net {} poly contact at x={x} does not cover its track at x={}", rt.net, g.track_x(i)));
                }
                if x - pad < g.li_edge || x + pad > self.width_nm - g.li_edge {
                    return err(format!("net {} poly contact li1 pad at x={x} is closer than li.3/2 to the cell edge", rt.net));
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
        p.check(&g).unwrap();
        // contact 5 nm too close to the gate
        let mut q = p.clone();
        q.n_regions[0].contacts[1].x_nm -= 5;
        let e = q.check(&g).unwrap_err().to_string();
        assert!(e.contains("closer than 215 nm to the gate"), "{e}");
        // diffusion 5 nm too close to the cell edge
        let mut q = p.clone();
        q.p_regions[0].x0_nm = g.diff_edge - 5;
        assert!(q.check(&g).unwrap_err().to_string().contains("to the cell edge"));
        // exactly at the margin passes
        let mut q = p.clone();
        q.p_regions[0].x0_nm = g.diff_edge;
        q.check(&g).unwrap();
        // finger wider than the row allows
        let mut q = p.clone();
        q.gates[0].n.as_mut().unwrap().w_nm = g.n_w_max + 5;
        assert!(q.check(&g).unwrap_err().to_string().contains("outside"));
        // width off the site grid
        let mut q = p.clone();
        q.width_nm = 965;
        assert!(q.check(&g).unwrap_err().to_string().contains("multiple of the site"));
        // tie to the wrong rail
        let mut q = p.clone();
        q.ties[0].rail = Rail::Vgnd;
        assert!(q.check(&g).unwrap_err().to_string().contains("other row's rail"));
        // poly contact x: at pc_x passes, 5 nm nearer the edge or off its track fails
        let mut q = p.clone();
        q.routes[0].poly_x_nm = Some(g.pc_x(0, q.width_nm));
        q.check(&g).unwrap();
        q.routes[0].poly_x_nm = Some(g.pc_x(0, q.width_nm) - 5);
        assert!(q.check(&g).unwrap_err().to_string().contains("closer than li.3/2"));
        q.routes[0].poly_x_nm = Some(g.track_x(0) + g.cut / 2 + g.li_enc - g.li_w / 2 + 5);
        assert!(q.check(&g).unwrap_err().to_string().contains("does not cover its track"));
        // channel that does not exist
        let mut q = p;
        q.routes[0].poly_channel = Some(g.channels());
        assert!(q.check(&g).unwrap_err().to_string().contains("does not exist"));
    }
}
