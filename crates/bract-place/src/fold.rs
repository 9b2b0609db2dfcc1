//! Folding: a device whose finger is wider than its row allows is split
//! into equal fingers on the manufacturing grid, none narrower than the
//! template's minimum width. `nf` and `m` of the netlist are kept: each of
//! the m x nf written fingers is folded on its own.

use crate::error::PlaceError;
use crate::netlist::{Finger, Netlist};
use bract_spice::Kind;

/// Widths that bound a finger, nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct FoldLimits {
    /// Widest P finger the row holds.
    pub max_w_p: i64,
    /// Widest N finger the row holds.
    pub max_w_n: i64,
    /// Narrowest transistor (difftap.2 / device.w_min).
    pub w_min: i64,
    /// Manufacturing grid.
    pub grid: i64,
}

impl FoldLimits {
    pub fn max_for(&self, kind: Kind) -> i64 {
        match kind { Kind::P => self.max_w_p, Kind::N => self.max_w_n }
    }
}

/// Split one finger of width `w` into the fewest `k` equal parts with
/// `w / k <= max`, `w / k >= min` and `w / k` on the grid.
/// Returns `(k, w / k)`, or `None` when no such split exists.
pub fn split(w: i64, max: i64, min: i64, grid: i64) -> Option<(u32, i64)> {
    if w < min || max < min || grid <= 0 || w % grid != 0 {
        return None;
    }
    let first = (w + max - 1) / max;
    let mut k = first.max(1);
    while w / k >= min {
        if w % (k * grid) == 0 && w / k <= max {
            return Some((k as u32, w / k));
        }
        k += 1;
    }
    None
}

/// Every finger of every device, in netlist order.
pub fn fold(nl: &Netlist, lim: &FoldLimits) -> Result<Vec<Finger>, PlaceError> {
    let mut out = Vec::new();
    for (di, d) in nl.devices.iter().enumerate() {
        let bad = |what: String| PlaceError::BadDevice { cell: nl.cell.clone(), device: d.name.clone(), what };
        let nf = d.nf as i64;
        if d.w_nm % nf != 0 || (d.w_nm / nf) % lim.grid != 0 {
            return Err(bad(format!("w={} nm over nf={} does not give fingers on the {} nm grid", d.w_nm, d.nf, lim.grid)));
        }
        let wf = d.w_nm / nf;
        if wf < lim.w_min {
            return Err(bad(format!("finger width {wf} nm is below the minimum {} nm", lim.w_min)));
        }
        let max = lim.max_for(d.kind);
        let (k, w) = split(wf, max, lim.w_min, lim.grid).ok_or_else(|| PlaceError::Fold {
            cell: nl.cell.clone(), device: d.name.clone(), w_nm: wf, max_nm: max, min_nm: lim.w_min, grid_nm: lim.grid,
        })?;
        let count = d.m * d.nf * k;
        for index in 0..count {
            out.push(Finger { dev: di, index, kind: d.kind, gate: d.gate, source: d.source, drain: d.drain, w_nm: w, l_nm: d.l_nm });
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn split_at_and_past_the_limit() {
        // Just inside: exactly the maximum stays one finger.
        assert_eq!(split(1120, 1120, 420, 5), Some((1, 1120)));
        // Just past by two grid steps: two fingers of 565 (on the 5 nm grid).
        assert_eq!(split(1130, 1120, 420, 5), Some((2, 565)));
        // Just past by one grid step: 1125 / 2 = 562.5 is off the grid,
        // 1125 / 3 = 375 < 420: no split.
        assert_eq!(split(1125, 1120, 420, 5), None);
        // 1125 with a smaller minimum: three fingers of 375.
        assert_eq!(split(1125, 1120, 350, 5), Some((3, 375)));
        // Below the minimum, or max below min: none.
        assert_eq!(split(415, 1120, 420, 5), None);
        assert_eq!(split(840, 400, 420, 5), None);
        // Two fingers each exactly w_min: allowed; one grid step less: not.
        assert_eq!(split(840, 835, 420, 5), Some((2, 420)));
        assert_eq!(split(830, 825, 420, 5), None);
    }

    #[test]
    fn split_finds_an_equal_split_on_the_grid() {
        // 2.25 um into at most 1.12: 2 fingers would be 1125 > max, 3 of 750.
        assert_eq!(split(2250, 1120, 420, 5), Some((3, 750)));
        // 2.24 um: exactly two fingers at the maximum.
        assert_eq!(split(2240, 1120, 420, 5), Some((2, 1120)));
        // Off-grid input.
        assert_eq!(split(1121, 1120, 420, 5), None);
    }
}

#[cfg(test)]
mod fold_tests {
    use super::*;
    use crate::netlist::testnets::*;
    use crate::netlist::Netlist;

    const LIM: FoldLimits = FoldLimits { max_w_p: 1120, max_w_n: 740, w_min: 420, grid: 5 };

    #[test]
    fn inverter_needs_no_fold_and_x2_folds_in_two() {
        let nl = Netlist::from_subckt(&inv()).unwrap();
        let f = fold(&nl, &LIM).unwrap();
        assert_eq!(f.iter().map(|f| f.w_nm).collect::<Vec<_>>(), vec![1120, 740]);
        let mut c = inv();
        c.devices[0].w_nm = 2240;
        c.devices[1].w_nm = 1480;
        let f = fold(&Netlist::from_subckt(&c).unwrap(), &LIM).unwrap();
        assert_eq!(f.iter().map(|f| (f.kind, f.w_nm, f.index)).collect::<Vec<_>>(),
            vec![(Kind::P, 1120, 0), (Kind::P, 1120, 1), (Kind::N, 740, 0), (Kind::N, 740, 1)]);
    }

    #[test]
    fn nf_and_m_are_kept() {
        let mut c = inv();
        // nf=2 of 560 each, m=2: four P fingers of 560.
        c.devices[0].nf = 2;
        c.devices[0].m = 2;
        let f = fold(&Netlist::from_subckt(&c).unwrap(), &LIM).unwrap();
        assert_eq!(f.iter().filter(|f| f.kind == Kind::P).map(|f| f.w_nm).collect::<Vec<_>>(), vec![560; 4]);
        // nf=3 of 1120 total: 373.33 nm fingers are off the grid.
        c.devices[0].nf = 3;
        let e = fold(&Netlist::from_subckt(&c).unwrap(), &LIM).unwrap_err();
        assert!(e.to_string().contains("nf=3"), "{e}");
    }

    #[test]
    fn unfoldable_and_too_narrow_are_typed_errors() {
        let mut c = inv();
        // N just past the row's limit by one grid step: 745 / 2 is off the
        // grid, 745 / 3 < w_min.
        c.devices[1].w_nm = 745;
        let e = fold(&Netlist::from_subckt(&c).unwrap(), &LIM).unwrap_err();
        assert!(matches!(e, PlaceError::Fold { w_nm: 745, max_nm: 740, .. }), "{e}");
        // Just inside: exactly the limit.
        c.devices[1].w_nm = 740;
        assert!(fold(&Netlist::from_subckt(&c).unwrap(), &LIM).is_ok());
        // Two grid steps past: two fingers of 375 < 420: still an error.
        c.devices[1].w_nm = 750;
        assert!(matches!(fold(&Netlist::from_subckt(&c).unwrap(), &LIM), Err(PlaceError::Fold { .. })));
        // Below w_min.
        c.devices[1].w_nm = 415;
        let e = fold(&Netlist::from_subckt(&c).unwrap(), &LIM).unwrap_err();
        assert!(e.to_string().contains("below the minimum"), "{e}");
    }
}
