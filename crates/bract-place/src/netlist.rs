//! The netlist as the placer sees it: nets with a role (supply, input,
//! output, internal), devices by net id, and per row the diffusion graph
//! (nets are nodes, transistor fingers are edges labelled by their gate).

use crate::error::PlaceError;
use bract_spice::{Kind, Subckt, VGND, VNB, VPB, VPWR};
use std::collections::BTreeMap;

pub type NetId = usize;

/// What a net is for. Supplies are recognised by name.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Role {
    Vpwr,
    Vgnd,
    Vpb,
    Vnb,
    /// A signal port that touches gates only.
    Input,
    /// A signal port that touches diffusion.
    Output,
    /// Not a port.
    Internal,
}

impl Role {
    pub fn is_supply(self) -> bool {
        matches!(self, Role::Vpwr | Role::Vgnd | Role::Vpb | Role::Vnb)
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Net {
    pub name: String,
    pub role: Role,
}

/// One netlist device (before folding).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Dev {
    pub name: String,
    pub kind: Kind,
    pub gate: NetId,
    pub source: NetId,
    pub drain: NetId,
    /// Total width over the `nf` fingers of one multiplier, nm.
    pub w_nm: i64,
    /// Gate length, nm.
    pub l_nm: i64,
    pub nf: u32,
    pub m: u32,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Netlist {
    pub cell: String,
    pub nets: Vec<Net>,
    pub devices: Vec<Dev>,
}

pub const SUPPLIES: [(&str, Role); 4] =
    [(VPWR, Role::Vpwr), (VGND, Role::Vgnd), (VPB, Role::Vpb), (VNB, Role::Vnb)];

impl Netlist {
    pub fn from_subckt(ckt: &Subckt) -> Result<Netlist, PlaceError> {
        let cell = ckt.name.clone();
        let nerr = |what: String| PlaceError::Netlist { cell: cell.clone(), what };
        for (name, _) in SUPPLIES {
            if !ckt.ports.iter().any(|p| p == name) {
                return Err(PlaceError::MissingSupply { cell: cell.clone(), name });
            }
        }
        if ckt.devices.is_empty() {
            return Err(nerr("no devices".into()));
        }
        let mut ids: BTreeMap<String, NetId> = BTreeMap::new();
        let mut nets: Vec<Net> = Vec::new();
        let mut intern = |name: &str, nets: &mut Vec<Net>| -> NetId {
            if let Some(&i) = ids.get(name) {
                return i;
            }
            let role = SUPPLIES.iter().find(|(s, _)| *s == name).map(|(_, r)| *r)
                .unwrap_or(if ckt.ports.iter().any(|p| p == name) { Role::Input } else { Role::Internal });
            nets.push(Net { name: name.to_string(), role });
            ids.insert(name.to_string(), nets.len() - 1);
            nets.len() - 1
        };
        for p in &ckt.ports {
            intern(p, &mut nets);
        }
        let mut devices = Vec::new();
        for d in &ckt.devices {
            let derr = |what: String| PlaceError::BadDevice { cell: cell.clone(), device: d.name.clone(), what };
            let (body_ok, body_name) = match d.kind { Kind::P => (d.body == "VPB", "VPB"), Kind::N => (d.body == "VNB", "VNB") };
            if !body_ok {
                return Err(derr(format!("body is {}, the template ties it to {body_name}", d.body)));
            }
            if d.nf == 0 || d.m == 0 {
                return Err(derr(format!("nf={} m={} must be at least 1", d.nf, d.m)));
            }
            if d.w_nm <= 0 {
                return Err(derr(format!("w={} nm is not positive", d.w_nm)));
            }
            let gate = intern(&d.gate, &mut nets);
            let source = intern(&d.source, &mut nets);
            let drain = intern(&d.drain, &mut nets);
            if source == drain {
                return Err(derr(format!("source and drain are both {}", d.source)));
            }
            let wrong = match d.kind { Kind::P => Role::Vgnd, Kind::N => Role::Vpwr };
            for t in [source, drain] {
                if nets[t].role == wrong {
                    return Err(derr(format!("{} diffusion on {}: the template ties P only to VPWR and N only to VGND",
                        if d.kind == Kind::P { "P" } else { "N" }, nets[t].name)));
                }
            }
            if nets[gate].role.is_supply() {
                return Err(derr(format!("gate on supply {}: tie cells are not in the template", nets[gate].name)));
            }
            for t in [gate, source, drain] {
                if matches!(nets[t].role, Role::Vpb | Role::Vnb) {
                    return Err(derr(format!("{} is a body supply, not a terminal net", nets[t].name)));
                }
            }
            devices.push(Dev { name: d.name.clone(), kind: d.kind, gate, source, drain, w_nm: d.w_nm, l_nm: d.l_nm, nf: d.nf, m: d.m });
        }
        // Signal ports: output if any diffusion touches them, else input.
        for (i, net) in nets.iter_mut().enumerate() {
            if net.role != Role::Input {
                continue;
            }
            let on_diff = devices.iter().any(|d| d.source == i || d.drain == i);
            let on_gate = devices.iter().any(|d| d.gate == i);
            if on_diff {
                net.role = Role::Output;
            } else if !on_gate {
                return Err(nerr(format!("port {} touches no device", net.name)));
            }
        }
        Ok(Netlist { cell, nets, devices })
    }

    pub fn net(&self, name: &str) -> Option<NetId> {
        self.nets.iter().position(|n| n.name == name)
    }

    pub fn role(&self, n: NetId) -> Role {
        self.nets[n].role
    }

    pub fn outputs(&self) -> Vec<NetId> {
        (0..self.nets.len()).filter(|&i| self.nets[i].role == Role::Output).collect()
    }
}

/// One transistor finger after folding: an edge of its row's diffusion graph.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Finger {
    /// Index into `Netlist::devices`.
    pub dev: usize,
    /// 0-based finger number within the device (over m, nf and folds).
    pub index: u32,
    pub kind: Kind,
    pub gate: NetId,
    pub source: NetId,
    pub drain: NetId,
    pub w_nm: i64,
    pub l_nm: i64,
}

impl Finger {
    /// Fingers that can stand in for each other in any order (same gate,
    /// nets, width and length) share this key.
    pub fn class(&self) -> (NetId, NetId, NetId, i64, i64) {
        let (a, b) = if self.source <= self.drain { (self.source, self.drain) } else { (self.drain, self.source) };
        (self.gate, a, b, self.w_nm, self.l_nm)
    }
}

/// The diffusion graph of one row: nodes are nets, edges are fingers.
#[derive(Debug, Clone)]
pub struct DiffGraph {
    pub kind: Kind,
    /// Indices into the finger list given to [`DiffGraph::new`].
    pub edges: Vec<usize>,
    pub ends: Vec<(NetId, NetId)>,
}

impl DiffGraph {
    pub fn new(kind: Kind, fingers: &[Finger]) -> DiffGraph {
        let edges: Vec<usize> = (0..fingers.len()).filter(|&i| fingers[i].kind == kind).collect();
        let ends = edges.iter().map(|&i| (fingers[i].source, fingers[i].drain)).collect();
        DiffGraph { kind, edges, ends }
    }

    pub fn degree(&self, n: NetId) -> usize {
        self.ends.iter().map(|&(a, b)| (a == n) as usize + (b == n) as usize).sum()
    }

    fn nodes(&self) -> Vec<NetId> {
        let mut v: Vec<NetId> = self.ends.iter().flat_map(|&(a, b)| [a, b]).collect();
        v.sort();
        v.dedup();
        v
    }

    /// Connected components, each a list of edge positions (into `edges`).
    pub fn components(&self) -> Vec<Vec<usize>> {
        let nodes = self.nodes();
        let mut parent: BTreeMap<NetId, NetId> = nodes.iter().map(|&n| (n, n)).collect();
        fn find(p: &mut BTreeMap<NetId, NetId>, x: NetId) -> NetId {
            let mut r = x;
            while p[&r] != r {
                r = p[&r];
            }
            p.insert(x, r);
            r
        }
        for &(a, b) in &self.ends {
            let (ra, rb) = (find(&mut parent, a), find(&mut parent, b));
            if ra != rb {
                parent.insert(ra, rb);
            }
        }
        let mut comps: BTreeMap<NetId, Vec<usize>> = BTreeMap::new();
        for (e, &(a, _)) in self.ends.iter().enumerate() {
            let r = find(&mut parent, a);
            comps.entry(r).or_default().push(e);
        }
        comps.into_values().collect()
    }

    /// The fewest trails that cover every edge once: per component
    /// max(1, odd-degree nodes / 2).
    pub fn min_trails(&self) -> usize {
        self.components().iter().map(|c| {
            let mut deg: BTreeMap<NetId, usize> = BTreeMap::new();
            for &e in c {
                let (a, b) = self.ends[e];
                *deg.entry(a).or_default() += 1;
                *deg.entry(b).or_default() += 1;
            }
            let odd = deg.values().filter(|&&d| d % 2 == 1).count();
            (odd / 2).max(1)
        }).sum()
    }
}

/// Hand-built netlists for the unit tests of every module.
#[cfg(test)]
pub(crate) mod testnets {
    use bract_spice::{Device, Kind, Subckt};

    /// (name, kind, drain, gate, source, w nm)
    pub type D<'a> = (&'a str, Kind, &'a str, &'a str, &'a str, i64);

    pub fn ckt(name: &str, ports: &[&str], devs: &[D]) -> Subckt {
        Subckt {
            name: name.into(),
            ports: ports.iter().map(|s| s.to_string()).collect(),
            devices: devs.iter().enumerate().map(|(i, &(n, kind, d, g, s, w))| Device {
                name: n.into(),
                kind,
                model: if kind == Kind::P { "sky130_fd_pr__pfet_01v8".into() } else { "sky130_fd_pr__nfet_01v8_lvt".into() },
                drain: d.into(),
                gate: g.into(),
                source: s.into(),
                body: if kind == Kind::P { "VPB".into() } else { "VNB".into() },
                w_nm: w,
                l_nm: 150,
                nf: 1,
                m: 1,
                line: i + 2,
            }).collect(),
            path: format!("{name}.spice").into(),
        }
    }

    pub fn inv() -> Subckt {
        ckt("INV_X1", &["A", "Y", "VPWR", "VGND", "VPB", "VNB"], &[
            ("XMP", Kind::P, "Y", "A", "VPWR", 1120),
            ("XMN", Kind::N, "Y", "A", "VGND", 740),
        ])
    }

    pub fn nand2() -> Subckt {
        ckt("NAND2_X1", &["A", "B", "Y", "VPWR", "VGND", "VPB", "VNB"], &[
            ("XMP0", Kind::P, "Y", "A", "VPWR", 1120),
            ("XMP1", Kind::P, "Y", "B", "VPWR", 1120),
            ("XMN0", Kind::N, "Y", "A", "n1", 740),
            ("XMN1", Kind::N, "n1", "B", "VGND", 740),
        ])
    }

    pub fn aoi21() -> Subckt {
        ckt("AOI21_X1", &["A1", "A2", "B1", "Y", "VPWR", "VGND", "VPB", "VNB"], &[
            ("XMP0", Kind::P, "n1", "A1", "VPWR", 1120),
            ("XMP1", Kind::P, "n1", "A2", "VPWR", 1120),
            ("XMP2", Kind::P, "Y", "B1", "n1", 1120),
            ("XMN0", Kind::N, "Y", "A1", "n2", 740),
            ("XMN1", Kind::N, "n2", "A2", "VGND", 740),
            ("XMN2", Kind::N, "Y", "B1", "VGND", 740),
        ])
    }
}

#[cfg(test)]
mod tests {
    use super::testnets::*;
    use super::*;

    #[test]
    fn roles_of_an_inverter() {
        let nl = Netlist::from_subckt(&inv()).unwrap();
        let role = |s: &str| nl.role(nl.net(s).unwrap());
        assert_eq!(role("A"), Role::Input);
        assert_eq!(role("Y"), Role::Output);
        assert_eq!(role("VPWR"), Role::Vpwr);
        assert_eq!(role("VGND"), Role::Vgnd);
        assert_eq!(role("VPB"), Role::Vpb);
        assert_eq!(role("VNB"), Role::Vnb);
        assert_eq!(nl.outputs(), vec![nl.net("Y").unwrap()]);
        let n1 = Netlist::from_subckt(&nand2()).unwrap();
        assert_eq!(n1.role(n1.net("n1").unwrap()), Role::Internal);
    }

    #[test]
    fn diffusion_graphs_of_nand2() {
        let nl = Netlist::from_subckt(&nand2()).unwrap();
        let f = crate::fold::fold(&nl, &crate::fold::FoldLimits { max_w_p: 1120, max_w_n: 740, w_min: 420, grid: 5 }).unwrap();
        let p = DiffGraph::new(Kind::P, &f);
        let n = DiffGraph::new(Kind::N, &f);
        assert_eq!((p.edges.len(), n.edges.len()), (2, 2));
        // P: two parallel edges VPWR-Y (all degrees even); N: a path.
        assert_eq!(p.degree(nl.net("Y").unwrap()), 2);
        assert_eq!(n.degree(nl.net("n1").unwrap()), 2);
        assert_eq!(n.degree(nl.net("Y").unwrap()), 1);
        assert_eq!((p.min_trails(), n.min_trails()), (1, 1));
        assert_eq!(p.components().len(), 1);
    }

    #[test]
    fn faults_are_typed_errors() {
        let mut c = inv();
        c.ports.retain(|p| p != "VNB");
        assert!(matches!(Netlist::from_subckt(&c), Err(PlaceError::MissingSupply { name: "VNB", .. })));
        let mut c = inv();
        c.devices[0].body = "VNB".into();
        let e = Netlist::from_subckt(&c).unwrap_err();
        assert!(matches!(&e, PlaceError::BadDevice { device, .. } if device == "XMP"), "{e}");
        assert!(e.to_string().contains("body is VNB"), "{e}");
        let mut c = inv();
        c.devices[0].source = "VGND".into();
        let e = Netlist::from_subckt(&c).unwrap_err();
        assert!(e.to_string().contains("P diffusion on VGND"), "{e}");
        let mut c = inv();
        c.devices[1].gate = "VPWR".into();
        assert!(Netlist::from_subckt(&c).unwrap_err().to_string().contains("gate on supply"));
        let mut c = inv();
        c.ports.insert(1, "EN".into());
        let e = Netlist::from_subckt(&c).unwrap_err();
        assert!(matches!(&e, PlaceError::Netlist { what, .. } if what.contains("port EN touches no device")), "{e}");
        let mut c = inv();
        c.devices[1].drain = "VGND".into();
        assert!(Netlist::from_subckt(&c).unwrap_err().to_string().contains("source and drain are both"));
        let mut c = inv();
        c.devices.clear();
        assert!(matches!(Netlist::from_subckt(&c), Err(PlaceError::Netlist { .. })));
    }
}
