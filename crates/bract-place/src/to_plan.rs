//! The solved placement as a `bract_plan::Plan`, the drawer's input.

use crate::error::PlaceError;
use crate::netlist::{Finger, Netlist, Role};
use crate::rules::Rules;
use crate::solve::Solution;
use bract_plan::{Contact, Gate, NetRoute, Plan, Port, RailTie, Region};
use bract_spice::Kind;

pub fn to_plan(nl: &Netlist, ports: &[String], fingers: &[Finger], s: &Solution, r: &Rules) -> Result<Plan, PlaceError> {
    let name = |n: usize| nl.nets[n].name.clone();
    let finger = |slot: &crate::euler::Slot| match *slot {
        crate::euler::Slot::Fet { finger, .. } => Some(bract_plan::Finger {
            device: nl.devices[fingers[finger].dev].name.clone(),
            w_nm: fingers[finger].w_nm,
        }),
        crate::euler::Slot::Empty { .. } => None,
    };
    let gates: Vec<Gate> = (0..s.cand.columns()).map(|i| Gate {
        x_nm: s.x[i],
        net: name(s.cand.gate(i)),
        p: finger(&s.cand.p[i]),
        n: finger(&s.cand.n[i]),
    }).collect();
    let mut p_regions = Vec::new();
    let mut n_regions = Vec::new();
    let mut ties = Vec::new();
    for row in [Kind::P, Kind::N] {
        let out = match row { Kind::P => &mut p_regions, Kind::N => &mut n_regions };
        for ch in s.diff.chains(row) {
            let mut contacts = Vec::new();
            for &j in &ch.junctions {
                let jn = &s.diff.junctions[j];
                let Some(x) = s.cx[j] else { continue };
                let role = nl.role(jn.net);
                let rail = match (row, role) {
                    (Kind::P, Role::Vpwr) => Some(bract_plan::Rail::Vpwr),
                    (Kind::N, Role::Vgnd) => Some(bract_plan::Rail::Vgnd),
                    (_, Role::Vpwr | Role::Vgnd) => {
                        return Err(PlaceError::Netlist {
                            cell: nl.cell.clone(),
                            what: format!("{} diffusion on {}: the template ties P only to VPWR and N only to VGND", if row == Kind::P { "P" } else { "N" }, name(jn.net)),
                        });
                    }
                    _ => None,
                };
                if let Some(rail) = rail {
                    ties.push(RailTie { row, region: out.len(), contact: contacts.len(), rail });
                }
                contacts.push(Contact { x_nm: x, net: name(jn.net) });
            }
            let x0 = contacts.first().map(|c| c.x_nm).unwrap() - r.contact_diff_edge;
            let x1 = contacts.last().map(|c| c.x_nm).unwrap() + r.contact_diff_edge;
            out.push(Region { x0_nm: x0, x1_nm: x1, contacts });
        }
    }
    let routes = s.routes.iter().map(|rt| NetRoute {
        net: name(rt.net),
        track: rt.track,
        channel: rt.channel,
        poly_channel: rt.poly_channel,
        poly_x_nm: rt.poly_x,
    }).collect();
    let ports = ports.iter().map(|p| {
        let role = match nl.net(p).map(|n| nl.role(n)) {
            Some(Role::Input) => bract_plan::Role::Input,
            Some(Role::Output) => bract_plan::Role::Output,
            _ => bract_plan::Role::Supply,
        };
        Port { name: p.clone(), role }
    }).collect();
    Ok(Plan {
        cell: nl.cell.clone(),
        ports,
        width_nm: s.sites * r.site,
        gates,
        p_regions,
        n_regions,
        routes,
        ties,
    })
}
