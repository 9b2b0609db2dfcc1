//! A small writer of Magic `.mag` layout files for the sky130A tech.
//!
//! Geometry is painted into a [`Mag`] in Magic internal units (`magscale 1 2`:
//! one unit = 5 nm, so 0.01 um = 2 units). Painting follows Magic's own rule
//! in a simplified form: within one Magic plane the later paint wins, except
//! that a plain layer painted over a contact leaves the contact; a contact
//! type occupies every plane it connects. On output each type's area
//! is cut into non-overlapping maximal horizontal strips, so the file holds
//! exactly the tiles Magic would keep, in a fixed order (determinism: the
//! same cell always gives the same bytes; the timestamp is fixed).

use std::collections::BTreeMap;
use std::fmt::Write as _;

/// A rectangle in Magic internal units, `x0 < x1`, `y0 < y1`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn is_empty(&self) -> bool {
        self.x0 >= self.x1 || self.y0 >= self.y1
    }
    fn contains_cell(&self, x0: i64, y0: i64, x1: i64, y1: i64) -> bool {
        self.x0 <= x0 && self.y0 <= y0 && self.x1 >= x1 && self.y1 >= y1
    }
}

/// Magic planes of the sky130A tech that this writer knows.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Plane {
    Well,
    Active,
    Locali,
    Metal1,
}

/// The sky130A Magic layer types the generator paints, in the order Magic
/// lists them in the tech file (the order of the `<< type >>` sections).
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Nwell,
    Pwell,
    Nmoslvt,
    Scpmos,
    Ndiff,
    Pdiff,
    Ndiffc,
    Pdiffc,
    Psubdiff,
    Nsubdiff,
    Psubdiffcont,
    Nsubdiffcont,
    Poly,
    Polycont,
    Locali,
    Viali,
    Metal1,
}

impl Layer {
    pub const ALL: [Layer; 17] = [
        Layer::Nwell, Layer::Pwell, Layer::Nmoslvt, Layer::Scpmos, Layer::Ndiff, Layer::Pdiff,
        Layer::Ndiffc, Layer::Pdiffc, Layer::Psubdiff, Layer::Nsubdiff, Layer::Psubdiffcont,
        Layer::Nsubdiffcont, Layer::Poly, Layer::Polycont, Layer::Locali, Layer::Viali, Layer::Metal1,
    ];

    /// The type name as the sky130A tech and the `.mag` file spell it.
    pub fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Pwell => "pwell",
            Layer::Nmoslvt => "nmoslvt",
            Layer::Scpmos => "scpmos",
            Layer::Ndiff => "ndiff",
            Layer::Pdiff => "pdiff",
            Layer::Ndiffc => "ndiffc",
            Layer::Pdiffc => "pdiffc",
            Layer::Psubdiff => "psubdiff",
            Layer::Nsubdiff => "nsubdiff",
            Layer::Psubdiffcont => "psubdiffcont",
            Layer::Nsubdiffcont => "nsubdiffcont",
            Layer::Poly => "poly",
            Layer::Polycont => "polycont",
            Layer::Locali => "locali",
            Layer::Viali => "viali",
            Layer::Metal1 => "metal1",
        }
    }

    /// The planes the type occupies (a contact occupies two).
    pub fn planes(self) -> &'static [Plane] {
        use Layer::*;
        match self {
            Nwell | Pwell => &[Plane::Well],
            Nmoslvt | Scpmos | Ndiff | Pdiff | Psubdiff | Nsubdiff | Poly => &[Plane::Active],
            Ndiffc | Pdiffc | Psubdiffcont | Nsubdiffcont | Polycont => &[Plane::Active, Plane::Locali],
            Locali => &[Plane::Locali],
            Viali => &[Plane::Locali, Plane::Metal1],
            Metal1 => &[Plane::Metal1],
        }
    }

    pub fn from_name(s: &str) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.name() == s)
    }
}

/// Port class and use, as Magic writes them after `port N nsew`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortUse {
    Input,
    Output,
    Power,
    Ground,
}

impl PortUse {
    fn text(self) -> &'static str {
        match self {
            PortUse::Input => "signal input",
            PortUse::Output => "signal output",
            PortUse::Power => "power bidirectional",
            PortUse::Ground => "ground bidirectional",
        }
    }
}

/// A port label (`flabel`, with a `port` line).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub rect: Rect,
    pub text: String,
    /// Port number (1-based, the subckt order) and use.
    pub port: u32,
    pub use_: PortUse,
    /// Rail ports get `abutment` so that abutting cells join them.
    pub abutment: bool,
}

#[derive(Debug, thiserror::Error, PartialEq, Eq)]
pub enum MagError {
    #[error("{cell}: empty rectangle {rect:?} on {layer}")]
    EmptyRect { cell: String, layer: &'static str, rect: Rect },
    #[error("{cell}: label {text} on {layer} covers no {layer} paint")]
    LabelOffLayer { cell: String, text: String, layer: &'static str },
    #[error("{cell}: port {port} is used twice ({a} and {b})")]
    PortTwice { cell: String, port: u32, a: String, b: String },
    #[error("{cell}: property {key}: {what}")]
    BadProperty { cell: String, key: String, what: String },
}

/// One cell being built.
#[derive(Debug, Clone)]
pub struct Mag {
    pub cell: String,
    /// Paint in order: (layer, rect). Later paint wins within a plane.
    paint: Vec<(Layer, Rect)>,
    labels: Vec<Label>,
    /// Properties, written sorted by key.
    props: BTreeMap<String, String>,
}

/// The fixed timestamp written into every file (determinism; Magic only
/// compares it with the one a parent cell recorded).
pub const TIMESTAMP: i64 = 1_700_000_000;

impl Mag {
    pub fn new(cell: &str) -> Mag {
        Mag { cell: cell.into(), paint: Vec::new(), labels: Vec::new(), props: BTreeMap::new() }
    }

    /// Paint `layer` over `r`.
    pub fn paint(&mut self, layer: Layer, r: Rect) -> Result<(), MagError> {
        if r.is_empty() {
            return Err(MagError::EmptyRect { cell: self.cell.clone(), layer: layer.name(), rect: r });
        }
        self.paint.push((layer, r));
        Ok(())
    }

    /// Add a port label; checked on [`Mag::render`].
    pub fn label(&mut self, l: Label) {
        self.labels.push(l);
    }

    /// Set a string property (`FIXED_BBOX`, `LEFclass`, ...).
    pub fn prop(&mut self, key: &str, value: &str) {
        self.props.insert(key.into(), value.into());
    }

    /// Add one rectangle to a `MASKHINTS_<layer>` property (values are
    /// written as separate numbers, four per rectangle).
    pub fn mask_hint(&mut self, layer: &str, r: Rect) -> Result<(), MagError> {
        if r.is_empty() {
            return Err(MagError::BadProperty { cell: self.cell.clone(), key: format!("MASKHINTS_{layer}"), what: format!("empty rectangle {r:?}") });
        }
        let key = format!("MASKHINTS_{layer}");
        let v = self.props.entry(key).or_default();
        if !v.is_empty() {
            v.push(' ');
        }
        let _ = write!(v, "{} {} {} {}", r.x0, r.y0, r.x1, r.y1);
        Ok(())
    }

    /// The resolved, non-overlapping tiles of each type.
    pub fn tiles(&self) -> BTreeMap<Layer, Vec<Rect>> {
        let mut out: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for plane in [Plane::Well, Plane::Active, Plane::Locali, Plane::Metal1] {
            let items: Vec<(Layer, Rect)> =
                self.paint.iter().filter(|(l, _)| l.planes().contains(&plane)).cloned().collect();
            if items.is_empty() {
                continue;
            }
            for (layer, rects) in resolve(&items) {
                // A contact is written once, from its lowest plane.
                if layer.planes()[0] == plane {
                    out.entry(layer).or_default().extend(rects);
                }
            }
        }
        for v in out.values_mut() {
            v.sort_by_key(|r| (r.y0, r.x0, r.y1, r.x1));
        }
        out
    }

    /// The `.mag` text.
    pub fn render(&self) -> Result<String, MagError> {
        let tiles = self.tiles();
        // Each label must sit on paint of its own layer (Magic would attach
        // it to whatever lies under it otherwise).
        for l in &self.labels {
            // Paint that connects on the label's plane: the layer itself and
            // the contacts that occupy that plane.
            let plane = l.layer.planes()[0];
            let under: Vec<Rect> = tiles
                .iter()
                .filter(|(t, _)| **t == l.layer || (t.planes().len() > 1 && t.planes().contains(&plane)))
                .flat_map(|(_, rs)| rs.iter().copied())
                .collect();
            let on = covered(&under, l.rect);
            if !on {
                return Err(MagError::LabelOffLayer { cell: self.cell.clone(), text: l.text.clone(), layer: l.layer.name() });
            }
        }
        let mut seen: BTreeMap<u32, &str> = BTreeMap::new();
        for l in &self.labels {
            if let Some(a) = seen.get(&l.port) {
                if *a != l.text {
                    return Err(MagError::PortTwice { cell: self.cell.clone(), port: l.port, a: a.to_string(), b: l.text.clone() });
                }
            }
            seen.insert(l.port, &l.text);
        }
        let mut s = String::new();
        let _ = writeln!(s, "magic\ntech sky130A\nmagscale 1 2\ntimestamp {TIMESTAMP}");
        for layer in Layer::ALL {
            if let Some(rs) = tiles.get(&layer) {
                let _ = writeln!(s, "<< {} >>", layer.name());
                for r in rs {
                    let _ = writeln!(s, "rect {} {} {} {}", r.x0, r.y0, r.x1, r.y1);
                }
            }
        }
        if !self.labels.is_empty() {
            s.push_str("<< labels >>\n");
            let mut ls: Vec<&Label> = self.labels.iter().collect();
            ls.sort_by_key(|l| (l.port, l.rect));
            for l in ls {
                let r = l.rect;
                let _ = writeln!(s, "flabel {} s {} {} {} {} 0 FreeSans 200 0 0 0 {}", l.layer.name(), r.x0, r.y0, r.x1, r.y1, l.text);
                let _ = writeln!(s, "port {} nsew {}{}", l.port, l.use_.text(), if l.abutment { " abutment" } else { "" });
            }
        }
        if !self.props.is_empty() {
            s.push_str("<< properties >>\n");
            for (k, v) in &self.props {
                let _ = writeln!(s, "string {k} {v}");
            }
        }
        s.push_str("<< end >>\n");
        Ok(s)
    }
}

/// Is `r` covered by the union of `rs`?
fn covered(rs: &[Rect], r: Rect) -> bool {
    let mut xs: Vec<i64> = vec![r.x0, r.x1];
    let mut ys: Vec<i64> = vec![r.y0, r.y1];
    for q in rs {
        for x in [q.x0, q.x1] {
            if x > r.x0 && x < r.x1 { xs.push(x); }
        }
        for y in [q.y0, q.y1] {
            if y > r.y0 && y < r.y1 { ys.push(y); }
        }
    }
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    for wx in xs.windows(2) {
        for wy in ys.windows(2) {
            if !rs.iter().any(|q| q.contains_cell(wx[0], wy[0], wx[1], wy[1])) {
                return false;
            }
        }
    }
    true
}

/// Resolve painted rectangles of one plane (later wins, except that a plain
/// layer never replaces a contact) into non-overlapping
/// maximal horizontal strips per layer.
fn resolve(items: &[(Layer, Rect)]) -> BTreeMap<Layer, Vec<Rect>> {
    let mut xs: Vec<i64> = items.iter().flat_map(|(_, r)| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = items.iter().flat_map(|(_, r)| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let mut grid: Vec<Option<Layer>> = vec![None; nx * ny];
    for (layer, r) in items {
        let i0 = xs.binary_search(&r.x0).unwrap();
        let i1 = xs.binary_search(&r.x1).unwrap();
        let j0 = ys.binary_search(&r.y0).unwrap();
        let j1 = ys.binary_search(&r.y1).unwrap();
        let contact = layer.planes().len() > 1;
        for j in j0..j1 {
            for i in i0..i1 {
                let cell = &mut grid[j * nx + i];
                // As in Magic, painting a contact's own layers over it
                // leaves the contact in place.
                if contact || !matches!(cell, Some(l) if l.planes().len() > 1) {
                    *cell = Some(*layer);
                }
            }
        }
    }
    // Horizontal runs per band, then merge runs of equal x extent upward.
    let mut open: BTreeMap<(Layer, i64, i64), Rect> = BTreeMap::new();
    let mut out: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for j in 0..ny {
        let mut runs: Vec<(Layer, i64, i64)> = Vec::new();
        let mut i = 0;
        while i < nx {
            if let Some(l) = grid[j * nx + i] {
                let mut k = i;
                while k + 1 < nx && grid[j * nx + k + 1] == Some(l) {
                    k += 1;
                }
                runs.push((l, xs[i], xs[k + 1]));
                i = k + 1;
            } else {
                i += 1;
            }
        }
        let mut next: BTreeMap<(Layer, i64, i64), Rect> = BTreeMap::new();
        for key in runs {
            let r = match open.remove(&key) {
                Some(mut r) if r.y1 == ys[j] => {
                    r.y1 = ys[j + 1];
                    r
                }
                Some(r) => {
                    out.entry(key.0).or_default().push(r);
                    Rect::new(key.1, ys[j], key.2, ys[j + 1])
                }
                None => Rect::new(key.1, ys[j], key.2, ys[j + 1]),
            };
            next.insert(key, r);
        }
        for (key, r) in std::mem::take(&mut open) {
            out.entry(key.0).or_default().push(r);
        }
        open = next;
    }
    for (key, r) in open {
        out.entry(key.0).or_default().push(r);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Mag {
        let mut m = Mag::new("T");
        m.paint(Layer::Ndiff, Rect::new(0, 0, 100, 40)).unwrap();
        m.paint(Layer::Poly, Rect::new(40, -20, 60, 60)).unwrap();
        m.paint(Layer::Nmoslvt, Rect::new(40, 0, 60, 40)).unwrap();
        m.paint(Layer::Locali, Rect::new(0, 0, 20, 80)).unwrap();
        m.paint(Layer::Ndiffc, Rect::new(2, 4, 18, 36)).unwrap();
        m.paint(Layer::Metal1, Rect::new(0, 70, 100, 90)).unwrap();
        m.paint(Layer::Viali, Rect::new(2, 72, 18, 88)).unwrap();
        m.label(Label { layer: Layer::Locali, rect: Rect::new(0, 40, 20, 60), text: "A".into(), port: 1, use_: PortUse::Input, abutment: false });
        m.label(Label { layer: Layer::Metal1, rect: Rect::new(0, 70, 100, 90), text: "VPWR".into(), port: 2, use_: PortUse::Power, abutment: true });
        m.prop("FIXED_BBOX", "0 0 100 80");
        m.mask_hint("NSDM", Rect::new(0, 0, 100, 40)).unwrap();
        m.mask_hint("NSDM", Rect::new(0, 60, 100, 80)).unwrap();
        m
    }

    #[test]
    fn golden_file() {
        let got = sample().render().unwrap();
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/golden/sample.mag");
        if std::env::var("BRACT_BLESS").is_ok() {
            std::fs::write(&path, &got).unwrap();
        }
        let want = std::fs::read_to_string(&path).unwrap();
        assert_eq!(got, want, "golden file differs; BRACT_BLESS=1 rewrites it");
    }

    #[test]
    fn later_paint_wins_and_tiles_do_not_overlap() {
        let t = sample().tiles();
        // poly over ndiff was replaced by the gate; contact replaced diff and li.
        assert_eq!(t[&Layer::Nmoslvt], vec![Rect::new(40, 0, 60, 40)]);
        assert_eq!(t[&Layer::Poly], vec![Rect::new(40, -20, 60, 0), Rect::new(40, 40, 60, 60)]);
        let area = |rs: &Vec<Rect>| rs.iter().map(|r| (r.x1 - r.x0) * (r.y1 - r.y0)).sum::<i64>();
        // ndiff 100x40 minus gate 20x40 minus contact 16x32
        assert_eq!(area(&t[&Layer::Ndiff]), 4000 - 800 - 512);
        // locali 20x80 minus contact minus viali
        assert_eq!(area(&t[&Layer::Locali]), 1600 - 512 - 16 * 8);
        assert_eq!(area(&t[&Layer::Metal1]), 2000 - 256);
        // contacts written once
        assert_eq!(t[&Layer::Ndiffc].len(), 1);
        assert_eq!(t[&Layer::Viali].len(), 1);
        // li1 painted over a contact keeps the contact (as Magic does)
        let mut m = sample();
        m.paint(Layer::Locali, Rect::new(0, 0, 20, 90)).unwrap();
        let t2 = m.tiles();
        assert_eq!(t2[&Layer::Viali], t[&Layer::Viali]);
        assert_eq!(t2[&Layer::Ndiffc], t[&Layer::Ndiffc]);
        for (l, rs) in &t {
            for (i, a) in rs.iter().enumerate() {
                for b in &rs[i + 1..] {
                    let ov = a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
                    assert!(!ov, "{l:?} tiles overlap: {a:?} {b:?}");
                }
            }
        }
    }

    #[test]
    fn errors() {
        let mut m = Mag::new("T");
        assert!(matches!(m.paint(Layer::Poly, Rect::new(0, 0, 0, 10)), Err(MagError::EmptyRect { .. })));
        m.paint(Layer::Locali, Rect::new(0, 0, 10, 10)).unwrap();
        m.label(Label { layer: Layer::Metal1, rect: Rect::new(0, 0, 10, 10), text: "X".into(), port: 1, use_: PortUse::Input, abutment: false });
        assert!(matches!(m.render(), Err(MagError::LabelOffLayer { .. })));
        let mut m = Mag::new("T");
        m.paint(Layer::Locali, Rect::new(0, 0, 10, 10)).unwrap();
        for t in ["X", "Z"] {
            m.label(Label { layer: Layer::Locali, rect: Rect::new(0, 0, 10, 10), text: t.into(), port: 1, use_: PortUse::Input, abutment: false });
        }
        assert!(matches!(m.render(), Err(MagError::PortTwice { .. })));
    }

    #[test]
    fn deterministic() {
        assert_eq!(sample().render().unwrap(), sample().render().unwrap());
    }
}
