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

use bract_plan::{near, unfilled_gap, Geom, Kind, Near, Plan, Rect, Role, VGND, VPWR};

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
    /// Poly of a poly contact: its pad and bars and, for a gate that is not
    /// straight, the risers from its fingers ([`Plan::risers`]).
    pub poly: Vec<Rect>,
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
    /// Per element, every element it conflicts with and whether one net
    /// may use both (none dropped as implied): whether an unused element
    /// could still be drawn beside a routing ([`Grid::fits`]).
    pub near: Vec<Vec<(usize, bool)>>,
}

impl Grid {
    /// Element (and vertex) index of the node at line x, level y.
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

    /// The grid of a placed plan (rows only): nets, terminals, lines (with
    /// `midlines`, see [`lines`]), every element, then the rules with the
    /// fixed shapes, costs and conflicts.
    pub fn new(plan: &Plan, g: &Geom, reach: i64, midlines: bool) -> Grid {
        let nets = nets_of(plan);
        let terms = terms_of(plan, &nets);
        let xs = lines(plan, g, midlines);
        let ys = g.levels();
        let mut grid = Grid { xs, ys, nets, terms, elems: Vec::new(), conflicts: Vec::new(), near: Vec::new() };
        grid.nodes_and_edges(g);
        let stripes: Vec<Vec<Rect>> = (0..plan.gates.len()).map(|k| plan.stripe(g, k)).collect();
        for t in 0..grid.terms.len() {
            grid.terminal_links(plan, g, &stripes, t, reach);
        }
        grid.keep_rules(plan, g);
        grid.set_costs(g);
        let all = conflicts(&grid.elems, g);
        grid.near = vec![Vec::new(); grid.elems.len()];
        for c in &all {
            grid.near[c.a].push((c.b, c.same_net_ok));
            grid.near[c.b].push((c.a, c.same_net_ok));
        }
        grid.conflicts = drop_implied(all, &grid.elems);
        grid
    }

    /// Whether element `e` can be drawn for net `n` beside routing `net`:
    /// its nodes free or on n, and every element it conflicts with unused,
    /// or on n where one net may use both.
    pub fn fits(&self, net: &[Option<usize>], e: usize, n: usize) -> bool {
        let el = &self.elems[e];
        [Some(el.a), el.b].into_iter().flatten().all(|v| match v {
            Vertex::Node(k) => net[k].is_none_or(|m| m == n),
            Vertex::Term(_) => true,
        }) && self.near[e].iter().all(|&(f, same)| net[f].is_none_or(|m| same && m == n))
    }

    /// Whether the pad of cut element `e` fits its contact's net: what the
    /// cleaner draws, and what the objective counts as a whole contact.
    pub fn pad_fits(&self, net: &[Option<usize>], e: usize) -> bool {
        match self.elems[e].kind {
            ElemKind::Cut { term, .. } => self.fits(net, e, self.terms[term].net),
            _ => false,
        }
    }

    fn node_v(&self, x: usize, y: usize) -> Vertex {
        Vertex::Node(self.node(x, y))
    }

    fn link(kind: ElemKind, li: Rect, nets: Vec<usize>, a: Vertex, b: Vertex) -> Elem {
        Elem { kind, li, poly: Vec::new(), pcut: None, nets, a, b: Some(b), pins: Vec::new(), cost: 0 }
    }

    /// Nodes first, so that element i < nx * ny is node i; then the edges
    /// between neighbouring nodes of a line or a level. Every routed net may
    /// use them.
    fn nodes_and_edges(&mut self, g: &Geom) {
        let h = g.li_w / 2;
        let (nx, ny) = (self.xs.len(), self.ys.len());
        let all: Vec<usize> = (0..self.nets.len()).collect();
        for x in 0..nx {
            for y in 0..ny {
                let (a, li) = (self.node_v(x, y), Rect::around(self.xs[x], self.ys[y], h, h));
                self.elems.push(Elem { kind: ElemKind::Node { x, y }, li, poly: Vec::new(), pcut: None, nets: all.clone(), a, b: None, pins: Vec::new(), cost: 0 });
            }
        }
        for y in 0..ny {
            for x in 0..nx.saturating_sub(1) {
                let x2 = x + 1;
                let li = Rect::new(self.xs[x] - h, self.ys[y] - h, self.xs[x2] + h, self.ys[y] + h);
                let e = Grid::link(ElemKind::HEdge { x, y }, li, all.clone(), self.node_v(x, y), self.node_v(x2, y));
                self.elems.push(e);
            }
        }
        for x in 0..nx {
            for y in 0..ny.saturating_sub(1) {
                let y2 = y + 1;
                let li = Rect::new(self.xs[x] - h, self.ys[y] - h, self.xs[x] + h, self.ys[y2] + h);
                let e = Grid::link(ElemKind::VEdge { x, y }, li, all.clone(), self.node_v(x, y), self.node_v(x, y2));
                self.elems.push(e);
            }
        }
    }

    /// The links of terminal `t`: the cuts of a contact, the poly contacts
    /// of a gate, the ties of a rail.
    fn terminal_links(&mut self, plan: &Plan, g: &Geom, stripes: &[Vec<Rect>], t: usize, reach: i64) {
        let term = self.terms[t];
        let (pl, ps) = g.li_pad_long();
        let pad = |x: i64, y: i64, long_x: bool| if long_x { Rect::around(x, y, pl, ps) } else { Rect::around(x, y, ps, pl) };
        let xi = |x: i64| self.xs.binary_search(&x).ok();
        let yi = |y: i64| self.ys.binary_search(&y).ok();
        let mut out = Vec::new();
        match term.kind {
            TermKind::Contact(row, ri, ci) => {
                let r = &plan.regions(row)[ri];
                let (Some(fw), Some(x)) = (plan.region_w(row, r), xi(r.contacts[ci].x_nm)) else { return };
                for y in g.cut_levels(row, fw).into_iter().filter_map(yi) {
                    for long_x in [true, false] {
                        let li = pad(self.xs[x], self.ys[y], long_x);
                        out.push(Grid::link(ElemKind::Cut { term: t, y, long_x }, li, vec![term.net], self.node_v(x, y), Vertex::Term(t)));
                    }
                }
            }
            TermKind::Gate(gi) => {
                let gt = &plan.gates[gi];
                let c2 = g.cut / 2;
                for y in (0..g.channels()).filter_map(|ci| yi(g.channel_y(ci))) {
                    for x in (0..self.xs.len()).filter(|&x| gt.xs().iter().any(|&gx| (self.xs[x] - gx).abs() <= reach)) {
                        for poly_long_x in [true, false] {
                            let Some(poly) = poly_contact_poly(plan, g, stripes, gi, self.xs[x], self.ys[y], poly_long_x) else { continue };
                            for long_x in [true, false] {
                                let li = pad(self.xs[x], self.ys[y], long_x);
                                let mut e = Grid::link(ElemKind::Poly { term: t, x, y, long_x, poly_long_x }, li, vec![term.net], self.node_v(x, y), Vertex::Term(t));
                                e.poly = poly.clone();
                                e.pcut = Some(Rect::around(self.xs[x], self.ys[y], c2, c2));
                                out.push(e);
                            }
                        }
                    }
                }
            }
            TermKind::Rail => {
                let h = g.li_w / 2;
                let top = self.nets[term.net].name == VPWR;
                let y = if top { self.ys.len() - 1 } else { 0 };
                for x in 0..self.xs.len() {
                    let (cx, cy) = (self.xs[x], self.ys[y]);
                    let li = if top { Rect::new(cx - h, cy - h, cx + h, g.row) } else { Rect::new(cx - h, 0, cx + h, cy + h) };
                    out.push(Grid::link(ElemKind::Tie { term: t, x, y }, li, vec![term.net], self.node_v(x, y), Vertex::Term(t)));
                }
            }
        }
        self.elems.extend(out);
    }

    /// Keep the rules with the fixed shapes (cell edges, rail bands), note
    /// the pin points each element covers. Nodes stay (element i = node i)
    /// but may carry no net; other elements that break a rule, or whose node
    /// carries none, go.
    fn keep_rules(&mut self, plan: &Plan, g: &Geom) {
        let (w, h) = (plan.width_nm, g.li_w / 2);
        let rails = plan.rail_bands(g).map(|(n, r)| (self.net(n).unwrap(), r));
        let pin_pts: Vec<(i64, i64)> = g.pin_xs(w).into_iter().flat_map(|x| g.pin_ys().into_iter().map(move |y| (x, y))).collect();
        for e in self.elems.iter_mut() {
            if e.li.x0 < g.li_edge || e.li.x1 > w - g.li_edge {
                e.nets.clear();
            }
            for &(rn, band) in &rails {
                match near(&e.li, &band, g.li_space, g.li_w) {
                    Near::Apart => {}
                    Near::Join => e.nets.retain(|&n| n == rn),
                    Near::Clash => e.nets.clear(),
                }
            }
            e.pins = pin_pts.iter().copied().filter(|&(px, py)| e.li.contains(&Rect::around(px, py, h, h))).collect();
        }
        let nn = self.xs.len() * self.ys.len();
        let node_ok: Vec<bool> = (0..nn).map(|k| !self.elems[k].nets.is_empty()).collect();
        let on = |v: Vertex| match v {
            Vertex::Node(k) => node_ok[k],
            Vertex::Term(_) => true,
        };
        let mut k = 0;
        self.elems.retain(|e| {
            k += 1;
            k <= nn || (!e.nets.is_empty() && on(e.a) && e.b.is_some_and(on))
        });
    }

    /// Cost: the li1 each element adds beyond the node squares it covers.
    fn set_costs(&mut self, g: &Geom) {
        let sq = g.li_w * g.li_w;
        for e in self.elems.iter_mut() {
            let nodes = match e.kind {
                ElemKind::Node { .. } => 0,
                ElemKind::HEdge { .. } | ElemKind::VEdge { .. } => 2,
                _ => 1,
            };
            e.cost = (e.li.area() - nodes * sq).max(0);
        }
    }
}

/// Nets: signal ports first (their order), then the other nets in the
/// order the plan names them, VPWR and VGND last.
fn nets_of(plan: &Plan) -> Vec<Net> {
    let mut names: Vec<&str> = plan.signal_ports().map(|p| p.name.as_str()).collect();
    names.extend(plan.gates.iter().map(|gt| gt.net.as_str()));
    for row in [Kind::P, Kind::N] {
        names.extend(plan.regions(row).iter().flat_map(|r| r.contacts.iter().map(|c| c.net.as_str())).filter(|n| *n != VPWR && *n != VGND));
    }
    names.extend([VPWR, VGND]);
    let mut nets: Vec<Net> = Vec::new();
    for name in names {
        if !nets.iter().any(|n| n.name == name) {
            let role = plan.ports.iter().find(|p| p.name == name).map(|p| p.role);
            nets.push(Net { name: name.into(), pin: matches!(role, Some(Role::Input | Role::Output)), output: role == Some(Role::Output) });
        }
    }
    nets
}

/// Terminals: every diffusion contact, every gate, the two rails.
fn terms_of(plan: &Plan, nets: &[Net]) -> Vec<Term> {
    let nid = |name: &str| nets.iter().position(|n| n.name == name).unwrap();
    let mut terms = Vec::new();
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
    terms.push(Term { net: nid(VPWR), kind: TermKind::Rail });
    terms.push(Term { net: nid(VGND), kind: TermKind::Rail });
    terms
}

/// The x lines: gate columns, contact columns and pin tracks whose li1
/// keeps li.3/2 from the side edges, and with `midlines` a line midway in
/// every gap between those wider than li.1 + li.3/5.
fn lines(plan: &Plan, g: &Geom, midlines: bool) -> Vec<i64> {
    let (w, h) = (plan.width_nm, g.li_w / 2);
    let mut xs: Vec<i64> = plan.gates.iter().flat_map(|gt| gt.xs()).collect();
    for row in [Kind::P, Kind::N] {
        xs.extend(plan.regions(row).iter().flat_map(|r| r.contacts.iter().map(|c| c.x_nm)));
    }
    xs.extend(g.pin_xs(w));
    xs.retain(|&x| x - h >= g.li_edge && x + h <= w - g.li_edge);
    xs.sort();
    xs.dedup();
    if !midlines {
        return xs;
    }
    // A line midway in every gap wider than li.1 + li.3/5 (0.204 um):
    // li1 there can pass between two poly contacts, or leave a contact
    // column sideways, where the columns and tracks alone leave no room.
    // Snapped toward the cell's centre, so that the lines of a mirrored
    // placement are the mirror of its lines.
    let gap = g.li_w + g.li_space / 5;
    let snap = |m2: i64| if m2 <= w { (m2 / 2).div_euclid(g.grid) * g.grid } else { w - ((2 * w - m2) / 2).div_euclid(g.grid) * g.grid };
    let mids: Vec<i64> = xs.windows(2).filter(|p| p[1] - p[0] >= gap).map(|p| snap(p[0] + p[1])).collect();
    xs.extend(mids);
    xs.sort();
    xs.dedup();
    xs
}


/// The poly of a poly contact at (x, y) for gate `gi` (pad, bars to each
/// part of the gate, risers of a gate that is not straight), when it keeps
/// poly.2 from every other gate's stripe (`stripes`, per gate; joined to,
/// or clear of, this net's other stripes) and from the cell edges.
fn poly_contact_poly(plan: &Plan, g: &Geom, stripes: &[Vec<Rect>], gi: usize, x: i64, y: i64, long_x: bool) -> Option<Vec<Rect>> {
    let gt = &plan.gates[gi];
    let (phx, phy) = if long_x { g.poly_pad_xlong() } else { g.poly_pad_half() };
    let pad = Rect::around(x, y, phx, phy);
    let mut poly: Vec<Rect> = gt.xs().into_iter().map(|gx| pad.hull(&Rect::around(gx, y, gt.l_max() / 2, phy))).collect();
    if !gt.straight() {
        poly.extend(Plan::risers(g, gt, y));
    }
    if poly.iter().any(|p| p.x0 < g.poly_edge || p.x1 > plan.width_nm - g.poly_edge) {
        return None;
    }
    let blocked = plan.gates.iter().enumerate().any(|(k, o)| {
        k != gi && stripes[k].iter().any(|s| poly.iter().any(|p| match near(p, s, g.poly_space, g.poly_w) {
            Near::Apart => false,
            Near::Join => o.net != gt.net || unfilled_gap(p, s, g.poly_space, &[poly.as_slice(), stripes[k].as_slice()].concat()),
            Near::Clash => true,
        }))
    });
    (!blocked).then_some(poly)
}

/// Conflicts between pairs of usable elements, by li1, poly and poly cuts.
fn conflicts(elems: &[Elem], g: &Geom) -> Vec<Conflict> {
    let mut out = Vec::new();
    let mut order: Vec<usize> = (0..elems.len()).filter(|&i| !elems[i].nets.is_empty()).collect();
    let bbox = |e: &Elem| e.poly.iter().fold(e.li, |b, p| b.hull(p));
    order.sort_by_key(|&i| bbox(&elems[i]).x0);
    let reach_x = g.li_space.max(g.poly_space).max(g.cut_space);
    for (k, &i) in order.iter().enumerate() {
        let bi = bbox(&elems[i]);
        for &j in &order[k + 1..] {
            if bbox(&elems[j]).x0 >= bi.x1 + reach_x {
                break;
            }
            match relation(&elems[i], &elems[j], g) {
                // One net only, where the model holds it already: both on
                // one node (links carry their nodes' net), or both for the
                // same single net.
                Some(true) if shares_node(&elems[i], &elems[j]) || (elems[i].nets.len() == 1 && elems[i].nets == elems[j].nets) => {}
                Some(same_net_ok) => out.push(Conflict { a: i.min(j), b: i.max(j), same_net_ok }),
                None => {}
            }
        }
    }
    out.sort_by_key(|c| (c.a, c.b));
    out
}

/// The conflicts less those another one implies: a link carries only its
/// nodes' net and is used only with them, so a pair is implied by a pair
/// of the same kind or a never-both pair between the two elements or
/// their nodes (a node carries at most one net). Each step toward the
/// nodes is strict, so every dropped pair rests on one kept.
fn drop_implied(all: Vec<Conflict>, elems: &[Elem]) -> Vec<Conflict> {
    let kind: std::collections::HashMap<(usize, usize), bool> = all.iter().map(|c| ((c.a, c.b), c.same_net_ok)).collect();
    let ends = |e: usize| -> Vec<usize> {
        let mut v = vec![e];
        v.extend([Some(elems[e].a), elems[e].b].into_iter().flatten().filter_map(|x| match x {
            Vertex::Node(k) if k != e => Some(k),
            _ => None,
        }));
        v
    };
    all.iter()
        .filter(|c| {
            let (ea, eb) = (ends(c.a), ends(c.b));
            !ea.iter().any(|&x| eb.iter().any(|&y| {
                (x, y) != (c.a, c.b) && x != y && kind.get(&(x.min(y), x.max(y))).is_some_and(|&same| !same || c.same_net_ok)
            }))
        })
        .copied()
        .collect()
}

/// Whether two elements sit on one node (a node is its own vertex).
fn shares_node(a: &Elem, b: &Elem) -> bool {
    let nodes = |e: &Elem| [Some(e.a), e.b].into_iter().flatten().filter(|v| matches!(v, Vertex::Node(_))).collect::<Vec<_>>();
    let nb = nodes(b);
    nodes(a).iter().any(|v| nb.contains(v))
}

/// How two elements may be used together: `None` any nets, `Some(true)`
/// one net only, `Some(false)` never both.
fn relation(a: &Elem, b: &Elem, g: &Geom) -> Option<bool> {
    let mut rel = near(&a.li, &b.li, g.li_space, g.li_w);
    let cover: Vec<Rect> = if a.poly.is_empty() || b.poly.is_empty() { Vec::new() } else { a.poly.iter().chain(&b.poly).copied().collect() };
    for p in &a.poly {
        for q in &b.poly {
            // Poly gaps are not filled: one closer than poly.2 rules out both.
            let n = if unfilled_gap(p, q, g.poly_space, &cover) { Near::Clash } else { near(p, q, g.poly_space, g.poly_w) };
            rel = worse(rel, n);
        }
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
