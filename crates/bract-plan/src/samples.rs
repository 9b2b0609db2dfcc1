//! Hand-built plans, for the tests of this crate and of the drawer (the
//! CLI takes its plans from the placer). The drawer's golden files hold
//! their drawings.

use crate::{Contact, Finger, Gate, Geom, Kind, NetRoute, Plan, Port, Rail, RailTie, Region, Role};

/// The signal ports, then the four supplies in template order.
fn ports(signals: &[(&str, Role)]) -> Vec<Port> {
    let supplies = crate::SUPPLIES.map(|n| (n, Role::Supply));
    signals.iter().chain(&supplies).map(|&(name, role)| Port { name: name.into(), role }).collect()
}

fn finger(device: &str, w_nm: i64) -> Option<Finger> {
    Some(Finger { device: device.into(), w_nm })
}

fn route(net: &str, track: usize, channel: Option<usize>, poly_channel: Option<usize>) -> NetRoute {
    NetRoute { net: net.into(), track: Some(track), channel, poly_channel, poly_x_nm: None }
}

/// INV_X1 in two sites: one gate in the middle, VPWR/VGND contacts tied on
/// the left, the output's two contacts under its track on the right.
pub fn inv(g: &Geom) -> Plan {
    let xg = g.site;
    let (xl, xr) = (xg - g.gate_contact_both(), xg + g.gate_contact_both());
    let reg = |net_l: &str, net_r: &str| Region {
        x0_nm: xl - g.contact_diff_edge(),
        x1_nm: xr + g.contact_diff_edge(),
        contacts: vec![Contact { x_nm: xl, net: net_l.into() }, Contact { x_nm: xr, net: net_r.into() }],
    };
    Plan {
        cell: "INV_X1".into(),
        ports: ports(&[("A", Role::Input), ("Y", Role::Output)]),
        width_nm: 2 * g.site,
        gates: vec![Gate { x_nm: xg, net: "A".into(), p: finger("XMP", 1120), n: finger("XMN", 740) }],
        p_regions: vec![reg("VPWR", "Y")],
        n_regions: vec![reg("VGND", "Y")],
        routes: vec![route("A", 0, None, Some(0)), route("Y", 1, None, None)],
        ties: vec![
            RailTie { row: Kind::P, region: 0, contact: 0, rail: Rail::Vpwr },
            RailTie { row: Kind::N, region: 0, contact: 0, rail: Rail::Vgnd },
        ],
    }
}

/// NAND2 in three sites: parallel P, series N; the output joins a P and an
/// N contact at different x through channel 0, input A's poly contact sits
/// on channel 1 above it. Exercises channels and pin shortening.
pub fn nand2(g: &Geom) -> Plan {
    let c = g.gate_contact_both();
    let x0 = g.contact_edge();
    let (xa, xm, xb, xr) = (x0 + c, x0 + 2 * c, x0 + 3 * c, x0 + 4 * c);
    let e = g.contact_diff_edge();
    let ct = |x: i64, n: &str| Contact { x_nm: x, net: n.into() };
    Plan {
        cell: "NAND2_X1".into(),
        ports: ports(&[("A", Role::Input), ("B", Role::Input), ("Y", Role::Output)]),
        width_nm: 3 * g.site,
        gates: vec![
            Gate { x_nm: xa, net: "A".into(), p: finger("XPA", 1120), n: finger("XNA", 740) },
            Gate { x_nm: xb, net: "B".into(), p: finger("XPB", 1120), n: finger("XNB", 740) },
        ],
        p_regions: vec![Region { x0_nm: x0 - e, x1_nm: xr + e, contacts: vec![ct(x0, "VPWR"), ct(xm, "Y"), ct(xr, "VPWR")] }],
        n_regions: vec![Region { x0_nm: x0 - e, x1_nm: xr + e, contacts: vec![ct(x0, "Y"), ct(xr, "VGND")] }],
        routes: vec![route("A", 0, None, Some(1)), route("B", 2, None, Some(0)), route("Y", 1, Some(0), None)],
        ties: vec![
            RailTie { row: Kind::P, region: 0, contact: 0, rail: Rail::Vpwr },
            RailTie { row: Kind::P, region: 0, contact: 2, rail: Rail::Vpwr },
            RailTie { row: Kind::N, region: 0, contact: 1, rail: Rail::Vgnd },
        ],
    }
}
