//! [`Geom`]: the spacing arithmetic of the row template that the placer and
//! the drawer share. Every number is derived from `tech/sky130_hs.toml`
//! through `bract-tech`; none is typed here.

use bract_spice::Kind;
use bract_tech::Tech;

/// Spacing arithmetic of the row template, in nm, all derived from the
/// loaded [`Tech`]. Fields are the raw template/rule values the formulas use;
/// the methods are the derived distances.
#[derive(Debug, Clone)]
pub struct Geom {
    /// process.grid (manufacturing grid)
    pub grid: i64,
    /// template.site
    pub site: i64,
    /// template.jog_max: farthest a gate's P part sits from its N part
    pub jog_max: i64,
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
    /// template.m1_pitch / m1_offset: the met1 y tracks (pin access points)
    pub m1_pitch: i64,
    pub m1_offset: i64,
    /// template.rail_width; mcon.1 (via size), met1.4 (its met1 enclosure),
    /// met1.2 (met1 spacing): a via at a pin point keeps its met1 off the rails
    pub rail_width: i64,
    pub mcon: i64,
    pub met1_enc: i64,
    pub met1_space: i64,
    /// poly.1a (poly width)
    pub poly_w: i64,
}

impl Geom {
    pub fn new(t: &Tech) -> Geom {
        Geom {
            grid: t.grid_nm,
            site: t.tmpl("site"),
            row: t.tmpl("row"),
            l: t.l_nm,
            w_min: t.w_min_nm,
            n_w_max: t.tmpl("n_w_max"),
            p_w_max: t.tmpl("p_w_max"),
            jog_max: t.tmpl("jog_max"),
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
            m1_pitch: t.tmpl("m1_pitch"),
            m1_offset: t.tmpl("m1_offset"),
            rail_width: t.tmpl("rail_width"),
            mcon: t.rule("mcon.1"),
            met1_enc: t.rule("met1.4"),
            met1_space: t.rule("met1.2"),
            poly_w: t.rule("poly.1a"),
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


    /// [`Geom::gate_contact`] for a gate of length `l` (the netlist's, one of
    /// `device.l_allowed`).
    pub fn gate_contact_l(&self, row: Kind, l: i64) -> i64 {
        self.gate_contact(row) - self.l / 2 + l / 2
    }

    /// The gate ↔ contact distance that serves both rows (a stripe usually
    /// crosses both rows and the contact columns line up).
    pub fn gate_contact_both(&self) -> i64 {
        self.gate_contact(Kind::N).max(self.gate_contact(Kind::P))
    }



    /// Contact column centre to the diffusion edge beyond it
    /// (licon.1/2 + licon.5a).
    pub fn contact_diff_edge(&self) -> i64 {
        self.cut / 2 + self.diff_enc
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




    /// Half extents (x, y) of a poly contact's poly pad: licon.8 along x,
    /// licon.8a along y.
    pub fn poly_pad_half(&self) -> (i64, i64) {
        (self.cut / 2 + self.pc_enc, self.cut / 2 + self.pc_enc_long)
    }

    /// Half extents (x, y) of a poly contact's poly pad long along x
    /// (licon.8a along x, licon.8 along y): the pad lies in the band between
    /// the rows, where its bar runs along x to the stripes it reaches, and
    /// is as low as the rules allow so that two band levels can hold pads.
    pub fn poly_pad_xlong(&self) -> (i64, i64) {
        (self.cut / 2 + self.pc_enc_long, self.cut / 2 + self.pc_enc)
    }

    /// Number of li1 x tracks in a cell of `width` nm.
    pub fn tracks(&self, width: i64) -> usize {
        ((width - self.li_x_offset) / self.li_x_pitch + 1).max(0) as usize
    }


    // ---- the routing grid's y levels ----

    /// Pitch of the diffusion contact lattice: licon.1 + licon.2 (= li.1 +
    /// li.3 here, so li1 runs on every cut level).
    pub fn cut_pitch(&self) -> i64 {
        self.cut + self.cut_space
    }

    /// Cut-centre levels of `row`, from its rail inward: the first as near
    /// the rail as [`Geom::cut_from_rail`] and licon.5c allow, then one every
    /// [`Geom::cut_pitch`] while the cut still fits the widest finger.
    pub fn row_levels(&self, row: Kind) -> Vec<i64> {
        let (c2, p) = (self.cut / 2, self.cut_pitch());
        let mut out = Vec::new();
        match row {
            Kind::N => {
                let mut y = (self.n_diff_bot() + self.diff_enc_y).max(self.cut_from_rail()) + c2;
                while y + c2 <= self.n_diff_top_max() - self.diff_enc_y {
                    out.push(y);
                    y += p;
                }
            }
            Kind::P => {
                let mut y = (self.p_diff_top() - self.diff_enc_y).min(self.row - self.cut_from_rail()) - c2;
                while y - c2 >= self.p_diff_bot_min() + self.diff_enc_y {
                    out.push(y);
                    y -= p;
                }
                out.reverse();
            }
        }
        out
    }

    /// Every y level of the in-cell routing grid, bottom to top: the N cut
    /// levels, the band levels between the rows (where poly contacts sit:
    /// [`Geom::channel_y`]), the P cut levels.
    pub fn levels(&self) -> Vec<i64> {
        let mut v = self.row_levels(Kind::N);
        v.extend((0..self.channels()).map(|i| self.channel_y(i)));
        v.extend(self.row_levels(Kind::P));
        v
    }

    /// The cut levels of `row` that fit a finger of width `w` (licon.5c).
    pub fn cut_levels(&self, row: Kind, w: i64) -> Vec<i64> {
        let (d0, d1) = self.finger_y(row, w);
        let c2 = self.cut / 2;
        self.row_levels(row).into_iter().filter(|&y| y - c2 >= d0 + self.diff_enc_y && y + c2 <= d1 - self.diff_enc_y).collect()
    }

    /// Half extents of an li1 pad over a cut: li.5 past the cut along the
    /// pad's long direction, flush across it.
    pub fn li_pad_long(&self) -> (i64, i64) {
        (self.cut / 2 + self.li_enc, self.cut / 2)
    }


    /// The y of the met1 tracks a pin may be reached on: a via (mcon with
    /// met1.4 around it) there keeps met1.2 from both rails.
    pub fn pin_ys(&self) -> Vec<i64> {
        let half = self.mcon / 2 + self.met1_enc;
        let (lo, hi) = (self.rail_width / 2 + self.met1_space + half, self.row - self.rail_width / 2 - self.met1_space - half);
        (0..).map(|k| self.m1_offset + k * self.m1_pitch).take_while(|&y| y <= hi).filter(|&y| y >= lo).collect()
    }

    /// The li1 x tracks of a cell `width` wide whose li.1 square keeps li.3/2
    /// from the side edges.
    pub fn pin_xs(&self, width: i64) -> Vec<i64> {
        (0..self.tracks(width)).map(|i| self.track_x(i)).filter(|&x| x - self.li_w / 2 >= self.li_edge && x + self.li_w / 2 <= width - self.li_edge).collect()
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
    fn cuts_in(&self, room: i64) -> i64 {
        if room < self.cut { 0 } else { (room + self.cut_space) / (self.cut + self.cut_space) }
    }

    /// Highest N diffusion edge / lowest P diffusion edge the template allows.
    pub fn n_diff_top_max(&self) -> i64 {
        self.n_diff_bot() + self.n_w_max
    }
    pub fn p_diff_bot_min(&self) -> i64 {
        self.p_diff_top() - self.p_w_max
    }

    /// How far a contact column's li1 reaches past its diffusion edge
    /// toward the band: li.5 past the cut, which sits licon.5c inside.
    pub fn contact_li_overhang(&self) -> i64 {
        self.li_enc - self.diff_enc_y
    }


    /// Distance from an N diffusion edge to the nearest channel centre: a
    /// channel's li1 keeps li.3 from contact li1 (which overhangs the
    /// diffusion by li.5 - licon.5c); a poly contact on it keeps licon.14
    /// from the diffusion, its pad poly.4.
    pub fn channel_from_ndiff(&self) -> i64 {
        let li = self.contact_li_overhang() + self.li_space + self.li_w / 2;
        let pc = self.pc_diff + self.cut / 2;
        let pad = self.poly_diff + self.poly_pad_half().1;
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
        assert_eq!(2 * g.gate_contact_both(), 430);
        assert_eq!(g.l + g.poly_space, 360);
        // One contacted transistor across, diffusion edge to edge.
        assert_eq!(2 * g.contact_diff_edge() + 2 * g.gate_contact_both(), 680);
        assert_eq!(g.gate_contact(Kind::N), 215);
        assert_eq!(g.gate_contact(Kind::P), 210);
        assert_eq!(g.diff_edge, 135);
        // An inverter: 0.135 + 0.68 + 0.135 = 0.95 fits two sites.
        assert!(2 * g.diff_edge + 680 <= 2 * g.site);
        assert_eq!(g.track_x(0), 240);
        assert_eq!(g.track_x(1), 720);
        assert_eq!(g.tracks(960), 2);
        assert_eq!(g.nwell_overhang(), 180);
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
        let cuts = |row, w| g.cuts_y(row, w).map_or(0, |(a, b)| (b - a + g.cut_space) / (g.cut + g.cut_space));
        assert_eq!((cuts(Kind::N, 740), cuts(Kind::P, 1120), cuts(Kind::N, g.w_min)), (2, 3, 1));
        assert_eq!(g.channel_from_ndiff(), 275);
        assert_eq!(g.channel_from_pdiff(), 320);
        assert_eq!(g.channels(), 2);
        assert_eq!((g.channel_y(0), g.channel_y(1)), (1280, 1620));
        assert_eq!(g.npc_y(), (1095, 1805));
        assert_eq!(g.levels(), vec![420, 760, 1280, 1620, 2230, 2570, 2910]);
        assert_eq!(g.cut_levels(Kind::N, g.w_min), vec![420]);
        assert_eq!(g.cut_levels(Kind::P, 1120), vec![2230, 2570, 2910]);
        assert_eq!(g.pin_ys(), vec![555, 925, 1295, 1665, 2035, 2405, 2775]);
        assert_eq!(g.pin_xs(960), vec![240, 720]);
        assert_eq!(g.gate_contact_l(Kind::N, 250), 265);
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
}
