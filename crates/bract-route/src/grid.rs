//! The routing grid of one placed cell and every piece of li1 or poly
//! contact the router may use, with the pairs that may not be used together.
//!
//! - x lines: every gate column, every diffusion contact column and every
//!   li1 pin track ([`Geom::pin_xs`]); y levels: [`Geom::levels`] (the cut
//!   levels of both rows and the band levels between them).
//! - Elements: a node at each (x line, y level); an edge between
//!   neighbouring nodes along x or y; a cut of a diffusion contact on each
//!   cut level its finger holds, with its li1 pad long along x or along y;
//!   a poly contact for a gate at each band level and x line its poly bar
//!   may reach, with either li1 pad; a rail tie from the top (bottom) level
//!   to the VPWR (VGND) li1 band. Each element is drawn as li1 li.1 wide
//!   around its line (pads: li.5 past the cut one way).
//! - Vertices and links: nodes are vertices, and so are the terminals (a
//!   diffusion contact, a gate, a rail); every element but a node is a link
//!   between two vertices. A net is connected when its used links join all
//!   its terminals.
//! - Conflicts ([`bract_plan::near`] on li1, poly and poly cuts, from the
//!   rule values of `tech/`): a pair that may be used by one net only
//!   (overlapping or side by side, filled as one shape), or by no two nets
//!   at all (a corner or sliver closer than the spacing). Elements that
//!   break a rule with the rails' li1 bands, a cell edge or another net's
//!   gate are not made.

use bract_plan::{near, Geom, Kind, Near, Plan, Rect, Role, VGND, VPWR};

/// A vertex of the connection graph.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Vertex {
    Node(usize),
    Term(usize),
}

/// What a terminal is.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TermKind {
    /// A diffusion contact: (row, region, contact) in the plan.
    Contact(Kind, usize, usize),
    /// A gate: its index in `Plan::gates`.
    Gate(usize),
    /// The li1 band of VPWR or VGND.
    Rail,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Term {
    pub net: usize,
    pub kind: TermKind,
}

/// What an element is.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ElemKind {
    Node { x: usize, y: usize },
    /// From (x, y) to (x + 1, y).
    HEdge { x: usize, y: usize },
    /// From (x, y) to (x, y + 1).
    VEdge { x: usize, y: usize },
    /// A diffusion cut at level y of contact terminal `term`.
    Cut { term: usize, y: usize, long_x: bool },
    /// A poly contact at (x, y) for gate terminal `term`; its li1 pad long
    /// along x or y, its poly pad long along x or y.
    Poly { term: usize, x: usize, y: usize, long_x: bool, poly_long_x: bool },
    /// li1 from node (x, y) to a rail band.
    Tie { term: usize, x: usize, y: usize },
}

#[derive(Debug, Clone)]
pub struct Elem {
    pub kind: ElemKind,
    pub li: Rect,
    /// Poly pad and bar of a poly contact.
    pub poly: Option<Rect>,
    /// Poly contact cut.
    pub pcut: Option<Rect>,
    /// Nets that may use it (indices into `Grid::nets`).
    pub nets: Vec<usize>,
    /// The vertices it joins (a node joins only itself).
    pub a: Vertex,
    pub b: Option<Vertex>,
    /// Pin grid points (x, y) whose li.1 square it covers.
    pub pins: Vec<(i64, i64)>,
    /// li1 it adds, nm^2 (its area less the node squares it covers).
    pub cost: i64,
}

/// A routed net.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Net {
    pub name: String,
    /// A signal port: needs a pin.
    pub pin: bool,
    pub output: bool,
}

/// A pair of elements that may not both be used by different nets
/// (`same_net_ok`) or at all.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Conflict {
    pub a: usize,
    pub b: usize,
    pub same_net_ok: bool,
}

#[derive(Debug, Clone)]
pub struct Grid {
    pub xs: Vec<i64>,
    pub ys: Vec<i64>,
    pub nets: Vec<Net>,
    pub terms: Vec<Term>,
    pub elems: Vec<Elem>,
    pub conflicts: Vec<Conflict>,
}

impl Grid {
    pub fn node(&self, x: usize, y: usize) -> usize {
        x * self.ys.len() + y
    }
    pub fn net(&self, name: &str) -> Option<usize> {
        self.nets.iter().position(|n| n.name == name)
    }
    /// Terminals of net `n`.
    pub fn terms_of(&self, n: usize) -> impl Iterator<Item = usize> + '_ {
        (0..self.terms.len()).filter(move |&t| self.terms[t].net == n)
    }

    /// The grid of a placed plan (rows only).
    pub fn new(plan: &Plan, g: &Geom, reach: i64) -> Grid {
        let w = plan.width_nm;
        let h = g.li_w / 2;
        let c2 = g.cut / 2;
        let (pl, ps) = (g.li_pad_long().0, g.li_pad_long().1);
        // Nets: signal ports first (their order), then the other nets in
        // the order the plan names them, VPWR and VGND last.
        let mut nets: Vec<Net> = Vec::new();
        let add = |name: &str, nets: &mut Vec<Net>| {
            if !nets.iter().any(|n| n.name == name) {
                let role = plan.ports.iter().find(|p| p.name == name).map(|p| p.role);
                nets.push(Net { name: name.into(), pin: matches!(role, Some(Role::Input | Role::Output)), output: role == Some(Role::Output) });
            }
        };
        for p in plan.signal_ports() {
            add(&p.name, &mut nets);
        }
        for gt in &plan.gates {
            add(&gt.net, &mut nets);
        }
        for row in [Kind::P, Kind::N] {
            for r in plan.regions(row) {
                for c in &r.contacts {
                    if c.net != VPWR && c.net != VGND {
                        add(&c.net, &mut nets);
                    }
                }
            }
        }
        add(VPWR, &mut nets);
        add(VGND, &mut nets);
        let nid = |name: &str| nets.iter().position(|n| n.name == name).unwrap();

        // Terminals.
        let mut terms: Vec<Term> = Vec::new();
        for row in [Kind::P, Kind::N] {
            for (ri, r) in plan.regions(row).iter().enumerate() {
                for (ci, c) in r.contacts.iter().enumerate() {
                    terms.push(Term { net: nid(&c.net), kind: TermKind::Contact(row, ri, ci) });
                }
            }
        }
        for (i, gt) in plan.gates.iter().enumerate() {
            terms.push(Term { net: nid(&gt.net), kind: TermKind::Gate(i) });
        }
        let rail_term = |terms: &mut Vec<Term>, net: usize| {
            terms.push(Term { net, kind: TermKind::Rail });
            terms.len() - 1
        };
        let vpwr_t = rail_term(&mut terms, nid(VPWR));
        let vgnd_t = rail_term(&mut terms, nid(VGND));

        // Lines and levels.
        let mut xs: Vec<i64> = plan.gates.iter().map(|gt| gt.x_nm).collect();
        for row in [Kind::P, Kind::N] {
            xs.extend(plan.regions(row).iter().flat_map(|r| r.contacts.iter().map(|c| c.x_nm)));
        }
        xs.extend(g.pin_xs(w));
        xs.retain(|&x| x - h >= g.li_edge && x + h <= w - g.li_edge);
        xs.sort();
        xs.dedup();
        let ys = g.levels();
        let (nx, ny) = (xs.len(), ys.len());
        let pin_pts: Vec<(i64, i64)> = g.pin_xs(w).into_iter().flat_map(|x| g.pin_ys().into_iter().map(move |y| (x, y))).collect();
        let signal_and_rails: Vec<usize> = (0..nets.len()).collect();
        let rails = plan.rail_bands(g).map(|(n, r)| (nid(n), r));

        let mut elems: Vec<Elem> = Vec::new();
        let node_v = |x: usize, y: usize| Vertex::Node(x * ny + y);
        // Nodes first, so that element i < nx*ny is node i.
        for x in 0..nx {
            for y in 0..ny {
                elems.push(Elem {
                    kind: ElemKind::Node { x, y },
                    li: Rect::around(xs[x], ys[y], h, h),
                    poly: None,
                    pcut: None,
                    nets: signal_and_rails.clone(),
                    a: node_v(x, y),
                    b: None,
                    pins: Vec::new(),
                    cost: 0,
                });
            }
        }
        let link = |kind: ElemKind, li: Rect, nets: Vec<usize>, a: Vertex, b: Vertex| Elem { kind, li, poly: None, pcut: None, nets, a, b: Some(b), pins: Vec::new(), cost: 0 };
        for y in 0..ny {
            for x in 0..nx {
                if x + 1 < nx {
                    let li = Rect::new(xs[x] - h, ys[y] - h, xs[x + 1] + h, ys[y] + h);
                    elems.push(link(ElemKind::HEdge { x, y }, li, signal_and_rails.clone(), node_v(x, y), node_v(x + 1, y)));
                }
                if y + 1 < ny {
                    let li = Rect::new(xs[x] - h, ys[y] - h, xs[x] + h, ys[y + 1] + h);
                    elems.push(link(ElemKind::VEdge { x, y }, li, signal_and_rails.clone(), node_v(x, y), node_v(x, y + 1)));
                }
            }
        }
        let xi = |x: i64| xs.binary_search(&x).ok();
        let yi = |y: i64| ys.binary_search(&y).ok();
        for (t, term) in terms.iter().enumerate() {
            match term.kind {
                TermKind::Contact(row, ri, ci) => {
                    let r = &plan.regions(row)[ri];
                    let Some(fw) = plan.region_w(row, r) else { continue };
                    let Some(x) = xi(r.contacts[ci].x_nm) else { continue };
                    for ly in g.cut_levels(row, fw) {
                        let Some(y) = yi(ly) else { continue };
                        for long_x in [true, false] {
                            let li = if long_x { Rect::around(xs[x], ys[y], pl, ps) } else { Rect::around(xs[x], ys[y], ps, pl) };
                            elems.push(link(ElemKind::Cut { term: t, y, long_x }, li, vec![term.net], node_v(x, y), Vertex::Term(t)));
                        }
                    }
                }
                TermKind::Gate(gi) => {
                    let gt = &plan.gates[gi];
                    let l2 = gt.l_max() / 2;
                    for ci in 0..g.channels() {
                        let Some(y) = yi(g.channel_y(ci)) else { continue };
                        for (x, poly_long_x) in (0..nx).flat_map(|x| [(x, true), (x, false)]) {
                            if (xs[x] - gt.x_nm).abs() > reach {
                                continue;
                            }
                            let (phx, phy) = if poly_long_x { g.poly_pad_xlong() } else { g.poly_pad_half() };
                            let pad = Rect::around(xs[x], ys[y], phx, phy);
                            let poly = pad.hull(&Rect::around(gt.x_nm, ys[y], l2, phy));
                            if poly.x0 < g.poly_edge || poly.x1 > w - g.poly_edge {
                                continue;
                            }
                            // Clear of every other gate's stripe (poly.2), and
                            // of this net's other stripes unless joined.
                            let blocked = plan.gates.iter().enumerate().any(|(k, o)| {
                                k != gi && plan.stripe(g, k).iter().any(|s| match near(&poly, s, g.poly_space, g.poly_w) {
                                    Near::Apart => false,
                                    Near::Join => o.net != gt.net,
                                    Near::Clash => true,
                                })
                            });
                            if blocked {
                                continue;
                            }
                            for long_x in [true, false] {
                                let li = if long_x { Rect::around(xs[x], ys[y], pl, ps) } else { Rect::around(xs[x], ys[y], ps, pl) };
                                let mut e = link(ElemKind::Poly { term: t, x, y, long_x, poly_long_x }, li, vec![term.net], node_v(x, y), Vertex::Term(t));
                                e.poly = Some(poly);
                                e.pcut = Some(Rect::around(xs[x], ys[y], c2, c2));
                                elems.push(e);
                            }
                        }
                    }
                }
                TermKind::Rail => {
                    let top = t == vpwr_t;
                    let y = if top { ny - 1 } else { 0 };
                    for x in 0..nx {
                        let li = if top { Rect::new(xs[x] - h, ys[y] - h, xs[x] + h, g.row) } else { Rect::new(xs[x] - h, 0, xs[x] + h, ys[y] + h) };
                        elems.push(link(ElemKind::Tie { term: t, x, y }, li, vec![term.net], node_v(x, y), Vertex::Term(t)));
                    }
                }
            }
        }
        let _ = vgnd_t;

        // Keep the rules with the fixed shapes: cell edges, rail bands.
        let mut keep = vec![true; elems.len()];
        for (i, e) in elems.iter_mut().enumerate() {
            if e.li.x0 < g.li_edge || e.li.x1 > w - g.li_edge {
                keep[i] = false;
            }
            for &(rn, band) in &rails {
                match near(&e.li, &band, g.li_space, g.li_w) {
                    Near::Apart => {}
                    Near::Join => e.nets.retain(|&n| n == rn),
                    Near::Clash => keep[i] = false,
                }
            }
            if e.nets.is_empty() {
                keep[i] = false;
            }
            e.pins = pin_pts.iter().copied().filter(|&(px, py)| e.li.contains(&Rect::around(px, py, h, h))).collect();
        }
        // Nodes stay (element i = node i) but may carry no net; links whose
        // node is unusable go.
        let node_ok: Vec<bool> = (0..nx * ny).map(|i| keep[i]).collect();
        for (i, e) in elems.iter().enumerate().skip(nx * ny) {
            let on = |v: Vertex| match v {
                Vertex::Node(k) => node_ok[k],
                Vertex::Term(_) => true,
            };
            if !on(e.a) || !e.b.is_some_and(on) {
                keep[i] = false;
            }
        }
        let mut out = Vec::with_capacity(elems.len());
        for (i, mut e) in elems.into_iter().enumerate() {
            if i < nx * ny {
                if !keep[i] {
                    e.nets.clear();
                }
                out.push(e);
            } else if keep[i] {
                out.push(e);
            }
        }
        let mut elems = out;
        // Cost: li1 added beyond the node squares it covers.
        let sq = g.li_w * g.li_w;
        for e in elems.iter_mut() {
            let nodes = match e.kind {
                ElemKind::Node { .. } => 0,
                ElemKind::HEdge { .. } | ElemKind::VEdge { .. } => 2,
                _ => 1,
            };
            e.cost = (e.li.area() - nodes * sq).max(0);
        }

        // Conflicts between pairs, by li1, poly and poly cuts.
        let mut conflicts = Vec::new();
        let mut order: Vec<usize> = (0..elems.len()).filter(|&i| !elems[i].nets.is_empty()).collect();
        let bbox = |e: &Elem| e.poly.map_or(e.li, |p| p.hull(&e.li));
        order.sort_by_key(|&i| bbox(&elems[i]).x0);
        let reach_x = g.li_space.max(g.poly_space).max(g.cut_space);
        for (k, &i) in order.iter().enumerate() {
            let bi = bbox(&elems[i]);
            for &j in &order[k + 1..] {
                let bj = bbox(&elems[j]);
                if bj.x0 >= bi.x1 + reach_x {
                    break;
                }
                if let Some(same_net_ok) = relation(&elems[i], &elems[j], g) {
                    let (a, b) = (i.min(j), i.max(j));
                    conflicts.push(Conflict { a, b, same_net_ok });
                }
            }
        }
        conflicts.sort_by_key(|c| (c.a, c.b));
        elems.shrink_to_fit();
        Grid { xs, ys, nets, terms, elems, conflicts }
    }
}

/// How two elements may be used together: `None` any nets, `Some(true)`
/// one net only, `Some(false)` never both.
fn relation(a: &Elem, b: &Elem, g: &Geom) -> Option<bool> {
    let mut rel = near(&a.li, &b.li, g.li_space, g.li_w);
    if let (Some(p), Some(q)) = (a.poly, b.poly) {
        rel = worse(rel, near(&p, &q, g.poly_space, g.poly_w));
    }
    if let (Some(p), Some(q)) = (a.pcut, b.pcut) {
        let (ox, oy) = p.overlaps(&q);
        if p != q && ox > -g.cut_space && oy > -g.cut_space {
            rel = Near::Clash;
        }
    }
    match rel {
        Near::Apart => None,
        Near::Join => Some(true),
        Near::Clash => Some(false),
    }
}

fn worse(a: Near, b: Near) -> Near {
    match (a, b) {
        (Near::Clash, _) | (_, Near::Clash) => Near::Clash,
        (Near::Join, _) | (_, Near::Join) => Near::Join,
        _ => Near::Apart,
    }
}
