//! The typed interface between the placer (`bract-place`) and the drawer
//! (`bract-layout`): one cell's solved placement and in-cell routing.
//!
//! All lengths are integer nanometres. x runs left to right from the cell's
//! left boundary (x = 0); y runs up from the VGND rail centre (y = 0) to the
//! VPWR rail centre (y = `template.row`).
//!
//! The [`Geom`] half of this crate is the spacing arithmetic that both the
//! placer and the drawer need. Every number in it is derived from
//! `tech/sky130_hs.toml` through `bract-tech`; none is typed here.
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
//! [`Plan::check`] refuses plans that break the x arithmetic; li1 conflicts
//! between nets are the placer's to avoid (Magic DRC finds them).

pub use bract_spice::Kind;
use bract_tech::Tech;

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

/// One column of diffusion contacts (licon cuts stacked along y; how many is
/// [`Geom::contacts_in`] of the narrower neighbouring finger).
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

    /// Number of sites.
    pub fn sites(&self, g: &Geom) -> i64 {
        self.width_nm / g.site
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

/// Spacing arithmetic of the row template, in nm, all derived from the
/// loaded [`Tech`]. Fields are the raw template/rule values the formulas use;
/// the methods are the derived distances.
#[derive(Debug, Clone)]
pub struct Geom {
    /// template.site
    pub site: i64,
    /// template.row
    pub row: i64,
    /// device.l (gate length = poly stripe width)
    pub l: i64,
    /// device.w_min
    pub w_min: i64,
    /// template.n_w_max / p_w_max
    pub n_w_max: i64,
    pub p_w_max: i64,
    /// template.li_x_pitch / li_x_offset
    pub li_x_pitch: i64,
    pub li_x_offset: i64,
    /// licon.1 (contact cut size)
    pub cut: i64,
    /// licon.2 (contact cut spacing)
    pub cut_space: i64,
    /// licon.5a (diff enclosure of contact, x)
    pub diff_enc: i64,
    /// licon.5c (diff enclosure of contact, the other direction: y)
    pub diff_enc_y: i64,
    /// licon.11 / licon.11a (contact to N gate / standard-cell P gate)
    pub gate_space_n: i64,
    pub gate_space_p: i64,
    /// poly.7 (diffusion extension past a gate)
    pub diff_ext: i64,
    /// poly.8 (poly endcap past diffusion)
    pub endcap: i64,
    /// difftap.3 (diffusion spacing)
    pub diff_space: i64,
    /// difftap.3 / 2: diffusion to the cell boundary (two abutting cells
    /// together keep difftap.3)
    pub diff_edge: i64,
    /// poly.2 / 2: poly to the cell boundary
    pub poly_edge: i64,
    /// poly.2 (poly spacing)
    pub poly_space: i64,
    /// li.1 (li1 width), li.3 (li1 spacing), li.5 (li1 enclosure of contact,
    /// one direction: y for contact columns)
    pub li_w: i64,
    pub li_space: i64,
    pub li_enc: i64,
    /// li.3 / 2: non-rail li1 to a vertical cell boundary
    pub li_edge: i64,
    /// licon.14 (poly contact to diffusion)
    pub pc_diff: i64,
    /// licon.8 / licon.8a (poly enclosure of a poly contact; 8a along x, the
    /// pad's length direction)
    pub pc_enc: i64,
    pub pc_enc_long: i64,
    /// poly.4 (poly to diffusion spacing)
    pub poly_diff: i64,
    /// licon.9 (poly contact to PSDM), psd.5a (PSDM enclosure of P diff)
    pub pc_psdm: i64,
    pub psd_enc: i64,
    /// npc.4 (NPC enclosure of a poly contact)
    pub npc_enc: i64,
    /// template.nwell_y (nwell, pwell and LVTN edge), template.implant_y
    /// (NSDM below, PSDM above)
    pub nwell_y: i64,
    pub implant_y: i64,
    /// difftap.8 (nwell enclosure of P diff), difftap.10 (of N tap)
    pub nwell_enc_pdiff: i64,
    pub nwell_enc_ntap: i64,
    /// nwell.1 (nwell width)
    pub nwell_w: i64,
}

impl Geom {
    pub fn new(t: &Tech) -> Geom {
        Geom {
            site: t.tmpl("site"),
            row: t.tmpl("row"),
            l: t.l_nm,
            w_min: t.w_min_nm,
            n_w_max: t.tmpl("n_w_max"),
            p_w_max: t.tmpl("p_w_max"),
            li_x_pitch: t.tmpl("li_x_pitch"),
            li_x_offset: t.tmpl("li_x_offset"),
            cut: t.rule("licon.1"),
            cut_space: t.rule("licon.2"),
            diff_enc: t.rule("licon.5a"),
            diff_enc_y: t.rule("licon.5c"),
            gate_space_n: t.rule("licon.11"),
            gate_space_p: t.rule("licon.11a"),
            diff_ext: t.rule("poly.7"),
            endcap: t.rule("poly.8"),
            diff_space: t.rule("difftap.3"),
            diff_edge: t.rule("difftap.3") / 2,
            poly_edge: t.rule("poly.2") / 2,
            poly_space: t.rule("poly.2"),
            li_w: t.rule("li.1"),
            li_space: t.rule("li.3"),
            li_enc: t.rule("li.5"),
            li_edge: t.rule("li.3") / 2,
            pc_diff: t.rule("licon.14"),
            pc_enc: t.rule("licon.8"),
            pc_enc_long: t.rule("licon.8a"),
            poly_diff: t.rule("poly.4"),
            pc_psdm: t.rule("licon.9"),
            psd_enc: t.rule("psd.5a"),
            npc_enc: t.rule("npc.4"),
            nwell_y: t.tmpl("nwell_y"),
            implant_y: t.tmpl("implant_y"),
            nwell_enc_pdiff: t.rule("difftap.8"),
            nwell_enc_ntap: t.rule("difftap.10"),
            nwell_w: t.rule("nwell.1"),
        }
    }

    // ---- x: along a row ----

    /// Min centre distance gate stripe ↔ diffusion contact column in `row`
    /// (L/2 + licon.11 or licon.11a + licon.1/2).
    pub fn gate_contact(&self, row: Kind) -> i64 {
        let s = match row {
            Kind::N => self.gate_space_n,
            Kind::P => self.gate_space_p,
        };
        self.l / 2 + s + self.cut / 2
    }

    /// The gate ↔ contact distance that serves both rows (a stripe usually
    /// crosses both rows and the contact columns line up).
    pub fn gate_contact_both(&self) -> i64 {
        self.gate_contact(Kind::N).max(self.gate_contact(Kind::P))
    }

    /// Min centre distance of two gates with a contact column between them
    /// (contacted poly pitch).
    pub fn gate_gate_contacted(&self) -> i64 {
        2 * self.gate_contact_both()
    }

    /// Min centre distance of two gates with shared, uncontacted diffusion
    /// between them, or any two stripes (L + poly.2).
    pub fn gate_gate_bare(&self) -> i64 {
        self.l + self.poly_space
    }

    /// Contact column centre to the diffusion edge beyond it
    /// (licon.1/2 + licon.5a).
    pub fn contact_diff_edge(&self) -> i64 {
        self.cut / 2 + self.diff_enc
    }

    /// Gate centre to the diffusion end past it, uncontacted (L/2 + poly.7).
    pub fn gate_diff_end(&self) -> i64 {
        self.l / 2 + self.diff_ext
    }

    /// Min x of the first contact column centre (and max distance of the
    /// last one from the right edge): diffusion edge margin + enclosure.
    pub fn contact_edge(&self) -> i64 {
        self.diff_edge + self.contact_diff_edge()
    }

    /// Min distance of a gate centre from the cell edge when a contact
    /// column sits between the gate and that edge.
    pub fn gate_edge_contacted(&self) -> i64 {
        self.contact_edge() + self.gate_contact_both()
    }

    /// Min distance of a gate centre from the cell edge when the diffusion
    /// ends uncontacted between them.
    pub fn gate_edge_bare(&self) -> i64 {
        (self.diff_edge + self.gate_diff_end()).max(self.poly_edge + self.l / 2)
    }

    /// Width of one contacted transistor across (contact, gate, contact),
    /// diffusion edge to diffusion edge.
    pub fn one_transistor_diff(&self) -> i64 {
        2 * self.contact_diff_edge() + self.gate_gate_contacted()
    }

    /// x of li1 vertical track `i`.
    pub fn track_x(&self, i: usize) -> i64 {
        self.li_x_offset + i as i64 * self.li_x_pitch
    }

    /// How far the nwell reaches past the left and right cell edges: enough
    /// that diffusion or a tap at [`Geom::diff_edge`] keeps difftap.8 /
    /// difftap.10 even at the end of a row, and that a one-site cell alone
    /// keeps nwell.1. Abutting cells' nwells overlap.
    pub fn nwell_overhang(&self) -> i64 {
        let enc = self.nwell_enc_pdiff.max(self.nwell_enc_ntap) - self.diff_edge;
        let width = (self.nwell_w - self.site + 1) / 2;
        enc.max(width).max(0)
    }

    /// x of the poly contact of a net pinned on track `i`: the track's x,
    /// moved inward just enough that the contact's li1 pad (li.5 overhang
    /// along x, so the pad is only li.1 tall and fits a channel) keeps li.3/2
    /// from the cell edge. Two poly contacts on adjacent tracks need
    /// different channels (their pads would be closer than li.3).
    pub fn pc_x(&self, i: usize, width: i64) -> i64 {
        let m = self.li_edge + self.cut / 2 + self.li_enc;
        self.track_x(i).clamp(m, width - m)
    }

    /// Number of li1 x tracks in a cell of `width` nm.
    pub fn tracks(&self, width: i64) -> usize {
        ((width - self.li_x_offset) / self.li_x_pitch + 1).max(0) as usize
    }

    /// Smallest multiple of the site holding `w` nm.
    pub fn round_to_site(&self, w: i64) -> i64 {
        (w + self.site - 1) / self.site * self.site
    }

    // ---- y: the row template ----

    /// Widest finger the row template allows in `row`.
    pub fn w_max(&self, row: Kind) -> i64 {
        match row {
            Kind::N => self.n_w_max,
            Kind::P => self.p_w_max,
        }
    }

    /// Distance from a rail centre to the near edge of its row's diffusion:
    /// the poly endcap (poly.8) past it plus poly.2/2 to the boundary, or
    /// difftap.3/2, whichever is larger.
    pub fn diff_from_rail(&self) -> i64 {
        (self.poly_edge + self.endcap).max(self.diff_edge)
    }

    /// Distance from a rail centre to the nearest diffusion contact cut: the
    /// rail's li1 band (li.1/2 wide each side of the rail centre), li.3, and
    /// the contact's li1 overhang li.5.
    pub fn cut_from_rail(&self) -> i64 {
        self.li_w / 2 + self.li_space + self.li_enc
    }

    /// Bottom edge of every N finger.
    pub fn n_diff_bot(&self) -> i64 {
        self.diff_from_rail()
    }

    /// Top edge of every P finger.
    pub fn p_diff_top(&self) -> i64 {
        self.row - self.diff_from_rail()
    }

    /// y extent of a finger of width `w` in `row`.
    pub fn finger_y(&self, row: Kind, w: i64) -> (i64, i64) {
        match row {
            Kind::N => (self.n_diff_bot(), self.n_diff_bot() + w),
            Kind::P => (self.p_diff_top() - w, self.p_diff_top()),
        }
    }

    /// y extent (bottom of the lowest cut, top of the highest) of the contact
    /// column on a finger of width `w` in `row`, centred in the room that
    /// licon.5c and [`Geom::cut_from_rail`] leave; `None` if no cut fits.
    pub fn cuts_y(&self, row: Kind, w: i64) -> Option<(i64, i64)> {
        let (d0, d1) = self.finger_y(row, w);
        let (lo, hi) = match row {
            Kind::N => ((d0 + self.diff_enc_y).max(self.cut_from_rail()), d1 - self.diff_enc_y),
            Kind::P => (d0 + self.diff_enc_y, (d1 - self.diff_enc_y).min(self.row - self.cut_from_rail())),
        };
        let n = self.cuts_in(hi - lo);
        if n == 0 {
            return None;
        }
        let h = n * self.cut + (n - 1) * self.cut_space;
        let y0 = lo + (hi - lo - h) / 2 / 5 * 5;
        Some((y0, y0 + h))
    }

    /// Number of licon cuts (licon.1, licon.2) in `room` nm.
    pub fn cuts_in(&self, room: i64) -> i64 {
        if room < self.cut { 0 } else { (room + self.cut_space) / (self.cut + self.cut_space) }
    }

    /// Highest N diffusion edge / lowest P diffusion edge the template allows.
    pub fn n_diff_top_max(&self) -> i64 {
        self.n_diff_bot() + self.n_w_max
    }
    pub fn p_diff_bot_min(&self) -> i64 {
        self.p_diff_top() - self.p_w_max
    }

    /// Distance from an N diffusion edge to the nearest channel centre: a
    /// channel's li1 keeps li.3 from contact li1 (which overhangs the
    /// diffusion by li.5 - licon.5c); a poly contact on it keeps licon.14
    /// from the diffusion, its pad poly.4.
    pub fn channel_from_ndiff(&self) -> i64 {
        let li = self.li_enc - self.diff_enc_y + self.li_space + self.li_w / 2;
        let pc = self.pc_diff + self.cut / 2;
        let pad = self.poly_diff + self.cut / 2 + self.pc_enc_long;
        li.max(pc).max(pad)
    }

    /// The same toward a P diffusion edge, where a poly contact also keeps
    /// licon.9 from the PSDM that encloses the P diffusion by psd.5a.
    pub fn channel_from_pdiff(&self) -> i64 {
        self.channel_from_ndiff().max(self.pc_psdm + self.psd_enc + self.cut / 2)
    }

    /// Lowest and highest allowed channel centre: clear of the widest
    /// fingers, and a poly contact on the top channel keeps licon.9 below
    /// the PSDM band edge `implant_y`.
    fn channel_range(&self) -> (i64, i64) {
        let lo = self.n_diff_top_max() + self.channel_from_ndiff();
        let hi = (self.p_diff_bot_min() - self.channel_from_pdiff()).min(self.implant_y - self.pc_psdm - self.cut / 2);
        (lo, hi)
    }

    /// Channel pitch (li.1 + li.3).
    pub fn channel_pitch(&self) -> i64 {
        self.li_w + self.li_space
    }

    /// Number of channel tracks between the rows.
    pub fn channels(&self) -> usize {
        let (lo, hi) = self.channel_range();
        if hi < lo { 0 } else { ((hi - lo) / self.channel_pitch() + 1) as usize }
    }

    /// y of channel track `i` (0 = lowest), spread so that the free space is
    /// split evenly above and below, rounded down to the 5 nm grid.
    pub fn channel_y(&self, i: usize) -> i64 {
        let (lo, hi) = self.channel_range();
        let n = self.channels() as i64;
        let slack = hi - lo - (n - 1) * self.channel_pitch();
        let off = slack / 2 / 5 * 5;
        lo + off + i as i64 * self.channel_pitch()
    }

    /// Number of licon cuts in a contact column on a finger of width `w`
    /// in `row`.
    pub fn contacts_in(&self, row: Kind, w: i64) -> i64 {
        self.cuts_y(row, w).map(|(a, b)| (b - a + self.cut_space) / (self.cut + self.cut_space)).unwrap_or(0)
    }

    /// The li1 band free for pins between the rows: above the highest N
    /// contact li1 and below the lowest P contact li1 (li.3 clear).
    pub fn middle_y(&self) -> (i64, i64) {
        let over = self.li_enc - self.diff_enc_y;
        (self.n_diff_top_max() + over + self.li_space, self.p_diff_bot_min() - over - self.li_space)
    }

    /// NPC band: every channel's poly contact enclosed by npc.4.
    pub fn npc_y(&self) -> (i64, i64) {
        let n = self.channels().max(1);
        (self.channel_y(0) - self.cut / 2 - self.npc_enc, self.channel_y(n - 1) + self.cut / 2 + self.npc_enc)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn geom() -> Geom {
        Geom::new(&Tech::load_default().unwrap())
    }

    #[test]
    fn x_arithmetic_matches_the_measured_widths() {
        let g = geom();
        // TOOL-NOTES (measured by drawing): contacted poly pitch 0.43,
        // uncontacted 0.36, one contacted transistor across 0.68.
        assert_eq!(g.gate_gate_contacted(), 430);
        assert_eq!(g.gate_gate_bare(), 360);
        assert_eq!(g.one_transistor_diff(), 680);
        assert_eq!(g.gate_contact(Kind::N), 215);
        assert_eq!(g.gate_contact(Kind::P), 210);
        assert_eq!(g.diff_edge, 135);
        // An inverter: 0.135 + 0.68 + 0.135 = 0.95 fits two sites.
        assert_eq!(g.round_to_site(2 * g.diff_edge + g.one_transistor_diff()), 960);
        assert_eq!(g.track_x(0), 240);
        assert_eq!(g.track_x(1), 720);
        assert_eq!(g.tracks(960), 2);
        assert_eq!(g.nwell_overhang(), 180);
        assert_eq!(g.pc_x(0, 960), 250);
        assert_eq!(g.pc_x(1, 960), 710);
        assert_eq!(g.pc_x(1, 1440), 720);
    }

    #[test]
    fn y_arithmetic() {
        let g = geom();
        assert_eq!(g.diff_from_rail(), 235);
        assert_eq!(g.finger_y(Kind::N, 740), (235, 975));
        assert_eq!(g.finger_y(Kind::P, 1120), (1975, 3095));
        assert_eq!(g.cut_from_rail(), 335);
        assert_eq!(g.cuts_y(Kind::N, 740), Some((370, 880)));
        assert_eq!(g.cuts_y(Kind::P, 1120), Some((2090, 2940)));
        assert_eq!(g.contacts_in(Kind::N, 740), 2);
        assert_eq!(g.contacts_in(Kind::P, 1120), 3);
        assert_eq!(g.contacts_in(Kind::N, g.w_min), 1);
        assert_eq!(g.channel_from_ndiff(), 275);
        assert_eq!(g.channel_from_pdiff(), 320);
        assert_eq!(g.channels(), 2);
        assert_eq!((g.channel_y(0), g.channel_y(1)), (1280, 1620));
        assert_eq!(g.npc_y(), (1095, 1805));
        assert_eq!(g.middle_y(), (1165, 1785));
    }

    /// Every template choice keeps the rules it is bound by.
    #[test]
    fn template_choices_keep_their_rules() {
        let t = Tech::load_default().unwrap();
        let g = Geom::new(&t);
        let (nt, pb) = (g.n_diff_top_max(), g.p_diff_bot_min());
        // nwell edge: N diff outside by difftap.9, P diff inside by difftap.8
        assert!(g.nwell_y - nt >= t.rule("difftap.9"));
        assert!(pb - g.nwell_y >= t.rule("difftap.8"));
        // LVTN band [0, nwell_y]: encloses N gates (lvtn.4b), clear of P gates (lvtn.3a)
        assert!(g.nwell_y - nt >= t.rule("lvtn.4b"));
        assert!(pb - g.nwell_y >= t.rule("lvtn.3a"));
        // implant edge: encloses both rows by nsd.5a / psd.5a
        assert!(g.implant_y - nt >= t.rule("nsd.5a"));
        assert!(pb - g.implant_y >= t.rule("psd.5a"));
        // NPC band clear of diffusion contacts (licon.4)
        let (n0, n1) = g.npc_y();
        assert!(n0 - (nt - g.diff_enc_y) >= t.rule("licon.4"));
        assert!((pb + g.diff_enc_y) - n1 >= t.rule("licon.4"));
        assert!(n1 - n0 >= t.rule("npc.1"));
        // top channel's poly contact clear of PSDM (licon.9), of P diff (licon.14)
        let top = g.channel_y(g.channels() - 1);
        assert!(g.implant_y - (top + g.cut / 2) >= t.rule("licon.9"));
        assert!(pb - (top + g.cut / 2) >= t.rule("licon.14"));
        // poly endcaps of mirrored rows keep poly.2
        assert!(2 * (g.n_diff_bot() - g.endcap) >= t.rule("poly.2"));
        // rows fit their widest fingers with at least one channel
        assert!(g.channels() >= 1);
    }

    pub(crate) fn inv(g: &Geom) -> Plan {
        // Hand-built INV_X1 plan, only for tests of the arithmetic.
        let xg = 480;
        let (xl, xr) = (xg - g.gate_contact_both(), xg + g.gate_contact_both());
        let reg = |net_l: &str, net_r: &str| Region {
            x0_nm: xl - g.contact_diff_edge(),
            x1_nm: xr + g.contact_diff_edge(),
            contacts: vec![
                Contact { x_nm: xl, net: net_l.into() },
                Contact { x_nm: xr, net: net_r.into() },
            ],
        };
        Plan {
            cell: "INV_X1".into(),
            ports: vec![
                Port { name: "A".into(), role: Role::Input },
                Port { name: "Y".into(), role: Role::Output },
                Port { name: "VPWR".into(), role: Role::Supply },
                Port { name: "VGND".into(), role: Role::Supply },
                Port { name: "VPB".into(), role: Role::Supply },
                Port { name: "VNB".into(), role: Role::Supply },
            ],
            width_nm: 960,
            gates: vec![Gate {
                x_nm: xg,
                net: "A".into(),
                p: Some(Finger { device: "XMP".into(), w_nm: 1120 }),
                n: Some(Finger { device: "XMN".into(), w_nm: 740 }),
            }],
            p_regions: vec![reg("VPWR", "Y")],
            n_regions: vec![reg("VGND", "Y")],
            routes: vec![
                NetRoute { net: "A".into(), track: Some(0), channel: None, poly_channel: Some(0), poly_x_nm: None },
                NetRoute { net: "Y".into(), track: Some(1), channel: None, poly_channel: None, poly_x_nm: None },
            ],
            ties: vec![
                RailTie { row: Kind::P, region: 0, contact: 0, rail: Rail::Vpwr },
                RailTie { row: Kind::N, region: 0, contact: 0, rail: Rail::Vgnd },
            ],
        }
    }

    #[test]
    fn check_accepts_a_good_plan_and_names_faults() {
        let g = geom();
        let p = inv(&g);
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
