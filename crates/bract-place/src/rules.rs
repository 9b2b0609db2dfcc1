//! The distances the placer works with, in nm, all taken from
//! `bract_plan::Geom` (which derives them from `tech/sky130_hs.toml`).
//! Nothing here is a process number: each field says which Geom value or
//! sum of them it is.

use bract_plan::Geom;
use bract_spice::Kind;
use bract_tech::Tech;

/// Row-template distances of the placement model, nm.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Rules {
    pub grid: i64,
    pub site: i64,
    /// Gate length (poly stripe width).
    pub l: i64,
    /// Any two stripes, centre to centre (L + poly.2).
    pub stripe_pitch: i64,
    /// Stripe centre to the cell edge (poly.2/2 + L/2).
    pub stripe_edge: i64,
    /// Gate centre to contact centre, per row (P, N).
    pub gate_contact: [i64; 2],
    /// Contact centre to the diffusion edge past it.
    pub contact_diff_edge: i64,
    /// Diffusion to the cell edge.
    pub diff_edge: i64,
    /// Diffusion to diffusion.
    pub diff_space: i64,
    /// li1 width, spacing, and li1 to the cell edge.
    pub li_w: i64,
    pub li_space: i64,
    pub li_edge: i64,
    /// Half width of a contact column's li1 (the cut, centred).
    pub contact_half: i64,
    /// Poly-contact li1 pad: half extent along x (cut/2 + li.5) and y (cut/2).
    pub li_pad_hx: i64,
    pub li_pad_hy: i64,
    /// Least distance of a poly contact centre from a vertical cell edge.
    pub pc_margin: i64,
    /// Poly-contact poly pad: half extent along x (cut/2 + licon.8) and y
    /// (cut/2 + licon.8a).
    pub poly_pad_hx: i64,
    pub poly_pad_hy: i64,
    pub poly_space: i64,
    pub poly_edge: i64,
    /// y of each channel track.
    pub channel_y: Vec<i64>,
    /// Lowest y a P contact column's li1 reaches in its row, and the highest
    /// an N one does (li1 overhangs the cut by li.5 past licon.5c), for the
    /// widest fingers the template allows.
    pub p_li_edge_y: i64,
    pub n_li_edge_y: i64,
    /// The middle band a gate net's pin column grows over (Geom::middle_y).
    pub middle_y: (i64, i64),
    /// li1 x tracks: offset and pitch.
    pub track_offset: i64,
    pub track_pitch: i64,
    /// Widest finger per row (P, N) and the narrowest device.
    pub w_max: [i64; 2],
    pub w_min: i64,
    /// The objective's capacitances in yF (1e-24 F), from `[caps]`: per
    /// nm^2 of output diffusion and per nm of its perimeter away from the
    /// gate, per row (P, N); per nm of output li1 length (li.1 wide: its
    /// area plus both edges). yF/nm^2 = aF/um^2, so the area values are the
    /// template's rounded to 1 aF/um^2; the others keep 0.001 aF/um.
    pub cap_area: [i64; 2],
    pub cap_perim: [i64; 2],
    pub cap_li: i64,
}

pub fn row_index(k: Kind) -> usize {
    match k { Kind::P => 0, Kind::N => 1 }
}

impl Rules {
    pub fn new(g: &Geom, t: &Tech) -> Rules {
        let c = &t.caps;
        let per_nm = |af_per_um: f64| (af_per_um * 1000.0).round() as i64;
        let li_area = c.li_area.round() as i64;
        Rules {
            grid: t.grid_nm,
            site: g.site,
            l: g.l,
            stripe_pitch: g.gate_gate_bare(),
            stripe_edge: g.poly_edge + g.l / 2,
            gate_contact: [g.gate_contact(Kind::P), g.gate_contact(Kind::N)],
            contact_diff_edge: g.contact_diff_edge(),
            diff_edge: g.diff_edge,
            diff_space: g.diff_space,
            li_w: g.li_w,
            li_space: g.li_space,
            li_edge: g.li_edge,
            contact_half: g.cut / 2,
            li_pad_hx: g.li_pad_half().0,
            li_pad_hy: g.li_pad_half().1,
            pc_margin: g.pc_x_margin(),
            poly_pad_hx: g.poly_pad_half().0,
            poly_pad_hy: g.poly_pad_half().1,
            poly_space: g.poly_space,
            poly_edge: g.poly_edge,
            channel_y: (0..g.channels()).map(|i| g.channel_y(i)).collect(),
            p_li_edge_y: g.contact_li_band().1,
            n_li_edge_y: g.contact_li_band().0,
            middle_y: g.middle_y(),
            track_offset: g.li_x_offset,
            track_pitch: g.li_x_pitch,
            w_max: [g.p_w_max, g.n_w_max],
            w_min: g.w_min,
            cap_area: [c.pdiff_area.round() as i64, c.ndiff_area.round() as i64],
            cap_perim: [per_nm(c.pdiff_perim), per_nm(c.ndiff_perim)],
            cap_li: g.li_w * li_area + 2 * per_nm(c.li_perim),
        }
    }

    /// Capacitance (yF) of one output diffusion node in `row`: `ext` nm
    /// along x by `h` nm, with `sides` nm of perimeter across x (the ends
    /// of a node between fingers of unequal width, or a chain end's edge).
    pub fn diff_cap(&self, row: Kind, ext: i64, h: i64, sides: i64) -> i64 {
        let i = row_index(row);
        self.cap_area[i] * ext * h + self.cap_perim[i] * (2 * ext + sides)
    }

    pub fn gc(&self, k: Kind) -> i64 {
        self.gate_contact[row_index(k)]
    }

    /// Smallest gate-to-gate distance in one row for a junction of each kind.
    pub fn pitch_contacted(&self, k: Kind) -> i64 {
        (2 * self.gc(k)).max(self.stripe_pitch)
    }
    pub fn pitch_bare(&self) -> i64 {
        self.stripe_pitch
    }
    pub fn pitch_broken(&self, k: Kind) -> i64 {
        2 * (self.gc(k) + self.contact_diff_edge) + self.diff_space
    }
    /// Smallest distance of a gate from the cell edge with its row's chain
    /// ending (contacted) between them.
    pub fn edge_fet(&self, k: Kind) -> i64 {
        self.diff_edge + self.contact_diff_edge + self.gc(k)
    }
    /// Smallest diffusion extent of a contacted chain end past the gate edge.
    pub fn end_extent(&self, k: Kind) -> i64 {
        self.gc(k) - self.l / 2 + self.contact_diff_edge
    }

    /// Every value that must sit on the grid for the solver's grid units.
    pub fn grid_values(&self) -> Vec<(&'static str, i64)> {
        let mut v = vec![
            ("site", self.site), ("l/2", self.l / 2), ("stripe_pitch", self.stripe_pitch), ("stripe_edge", self.stripe_edge),
            ("gate_contact P", self.gate_contact[0]), ("gate_contact N", self.gate_contact[1]),
            ("contact_diff_edge", self.contact_diff_edge), ("diff_edge", self.diff_edge), ("diff_space", self.diff_space),
            ("li_w/2", self.li_w / 2), ("li_space", self.li_space), ("li_edge", self.li_edge), ("contact_half", self.contact_half),
            ("li_pad_hx", self.li_pad_hx), ("li_pad_hy", self.li_pad_hy), ("pc_margin", self.pc_margin), ("poly_pad_hx", self.poly_pad_hx),
            ("poly_pad_hy", self.poly_pad_hy), ("poly_space", self.poly_space), ("poly_edge", self.poly_edge),
            ("p_li_edge_y", self.p_li_edge_y), ("n_li_edge_y", self.n_li_edge_y),
            ("middle_y.0", self.middle_y.0), ("middle_y.1", self.middle_y.1),
            ("track_offset", self.track_offset), ("track_pitch", self.track_pitch),
        ];
        for &y in &self.channel_y {
            v.push(("channel_y", y));
        }
        v
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use bract_tech::Tech;

    #[test]
    fn rules_from_the_template() {
        let t = Tech::load_default().unwrap();
        let r = Rules::new(&Geom::new(&t), &t);
        // The measured numbers of TOOL-NOTES: contacted pitch 0.43 (N),
        // uncontacted 0.36; an inverter's gate sits 0.475 from the edge.
        assert_eq!(r.pitch_contacted(Kind::N), 430);
        assert_eq!(r.pitch_bare(), 360);
        assert_eq!(r.edge_fet(Kind::N), 475);
        assert_eq!(r.pitch_broken(Kind::N), 950);
        assert!(r.grid_values().iter().all(|(_, v)| v % t.grid_nm == 0));
        assert!(r.channel_y.len() >= 2);
        // 1209.48 aF/um^2 and 32.3 aF/um for N diffusion; li1 87.7 aF/um.
        assert_eq!((r.cap_area[1], r.cap_perim[1], r.cap_li), (1209, 32300, 87690));
        assert_eq!(r.diff_cap(Kind::N, 1000, 1000, 0), 1209 * 1_000_000 + 32300 * 2000);
    }
}
