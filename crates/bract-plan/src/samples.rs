//! A hand-built plan, for the tests of this crate and of the drawer (the
//! CLI takes its plans from the router). The drawer's golden file holds its
//! drawing.

use crate::{Contact, Finger, Gate, Geom, Kind, Pin, Plan, PolyContact, Port, Rect, Region, Role, Wire};

/// The signal ports, then the four supplies in template order.
fn ports(signals: &[(&str, Role)]) -> Vec<Port> {
    let supplies = crate::SUPPLIES.map(|n| (n, Role::Supply));
    signals.iter().chain(&supplies).map(|&(name, role)| Port { name: name.into(), role }).collect()
}

/// INV_X1 in two sites: one gate in the middle, VPWR/VGND contacts on the
/// left tied to their rails, the output's contacts joined by one li1
/// column that carries its pin on track 1, A's poly contact at the left
/// with a pin column on track 0.
pub fn inv(g: &Geom) -> Plan {
    let xg = g.site;
    let (xl, xr) = (xg - g.gate_contact_both(), xg + g.gate_contact_both());
    let (c2, h, enc) = (g.cut / 2, g.li_w / 2, g.li_enc);
    let (nl, pl) = (g.cut_levels(Kind::N, 740), g.cut_levels(Kind::P, 1120));
    let reg = |net_l: &str, net_r: &str, cuts: &[i64]| Region {
        x0_nm: xl - g.contact_diff_edge(),
        x1_nm: xr + g.contact_diff_edge(),
        contacts: vec![
            Contact { x_nm: xl, net: net_l.into(), cuts: cuts.to_vec() },
            Contact { x_nm: xr, net: net_r.into(), cuts: cuts.to_vec() },
        ],
    };
    let (ax, ay) = (g.track_x(0), g.channel_y(0));
    let pcx = g.poly_edge + g.poly_pad_xlong().0;
    let (yx, ypin) = (g.track_x(1), g.pin_ys()[2]);
    let wire = |net: &str, rect: Rect| Wire { net: net.into(), rect };
    Plan {
        cell: "INV_X1".into(),
        ports: ports(&[("A", Role::Input), ("Y", Role::Output)]),
        width_nm: 2 * g.site,
        gates: vec![Gate {
            x_nm: xg,
            jog_nm: 0,
            net: "A".into(),
            p: Some(Finger { device: "XMP".into(), w_nm: 1120, l_nm: g.l }),
            n: Some(Finger { device: "XMN".into(), w_nm: 740, l_nm: g.l }),
        }],
        p_regions: vec![reg("VPWR", "Y", &pl)],
        n_regions: vec![reg("VGND", "Y", &nl)],
        poly_contacts: vec![PolyContact { net: "A".into(), x_nm: pcx, y_nm: ay, long_x: true, gates: vec![0] }],
        li: vec![
            wire("VGND", Rect::new(xl - c2, 0, xl + c2, nl[nl.len() - 1] + c2 + enc)),
            wire("VPWR", Rect::new(xl - c2, pl[0] - c2 - enc, xl + c2, g.row)),
            wire("Y", Rect::new(xr - c2, nl[0] - c2 - enc, yx + h, pl[pl.len() - 1] + c2 + enc)),
            wire("A", Rect::new(pcx - c2, ay - c2 - enc, pcx + c2, ay + c2 + enc)),
            wire("A", Rect::new(ax - h, ay - h, ax + h, g.channel_y(1) + h)),
        ],
        pins: vec![
            Pin { net: "A".into(), rect: Rect::around(ax, ypin, h, h) },
            Pin { net: "Y".into(), rect: Rect::around(yx, ypin, h, h) },
        ],
    }
}
