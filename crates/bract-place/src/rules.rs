//! The placer's numbers that are not row geometry (that is
//! `bract_plan::Geom`): the fold limits and the objective's diffusion
//! capacitances, all from `tech/sky130_hs.toml`. Nothing here is a process
//! number written twice.

use bract_plan::Geom;
use bract_spice::Kind;
use bract_tech::Tech;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Rules {
    pub grid: i64,
    pub site: i64,
    /// Contact centre to the diffusion edge past it.
    pub contact_diff_edge: i64,
    /// Widest finger per row (P, N) and the narrowest device.
    pub w_max: [i64; 2],
    pub w_min: i64,
    /// The objective's capacitances in yF (1e-24 F), from `[caps]`: per
    /// nm^2 of output diffusion and per nm of its perimeter away from the
    /// gate, per row (P, N). yF/nm^2 = aF/um^2, so the area values are the
    /// template's rounded to 1 aF/um^2; the perimeters keep 0.001 aF/um.
    pub cap_area: [i64; 2],
    pub cap_perim: [i64; 2],
}

pub fn row_index(k: Kind) -> usize {
    match k { Kind::P => 0, Kind::N => 1 }
}

impl Rules {
    pub fn new(g: &Geom, t: &Tech) -> Rules {
        let c = &t.caps;
        let per_nm = |af_per_um: f64| (af_per_um * 1000.0).round() as i64;
        Rules {
            grid: t.grid_nm,
            site: g.site,
            contact_diff_edge: g.contact_diff_edge(),
            w_max: [g.p_w_max, g.n_w_max],
            w_min: g.w_min,
            cap_area: [c.pdiff_area.round() as i64, c.ndiff_area.round() as i64],
            cap_perim: [per_nm(c.pdiff_perim), per_nm(c.ndiff_perim)],
        }
    }

    /// Capacitance (yF) of one output diffusion node in `row`: `ext` nm
    /// along x by `h` nm, with `sides` nm of perimeter across x (the ends
    /// of a node between fingers of unequal width, or a chain end's edge).
    pub fn diff_cap(&self, row: Kind, ext: i64, h: i64, sides: i64) -> i64 {
        let i = row_index(row);
        self.cap_area[i] * ext * h + self.cap_perim[i] * (2 * ext + sides)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rules_from_the_template() {
        let t = Tech::load_default().unwrap();
        let r = Rules::new(&Geom::new(&t), &t);
        // 1209.48 aF/um^2 and 32.3 aF/um for N diffusion.
        assert_eq!((r.cap_area[1], r.cap_perim[1]), (1209, 32300));
        assert_eq!(r.diff_cap(Kind::N, 1000, 1000, 0), 1209 * 1_000_000 + 32300 * 2000);
        assert_eq!((r.w_max, r.w_min, r.contact_diff_edge), ([1120, 740], 420, 125));
    }
}
