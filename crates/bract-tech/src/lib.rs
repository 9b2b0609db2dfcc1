//! The cell template and rule values, read from `tech/sky130_hs.toml`.
//!
//! Every length leaves this crate as integer nanometres, so the generator
//! never compares floats and every coordinate lands on the 5 nm grid.

use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Rule ids that the tool reads; loading fails if one is missing.
pub const REQUIRED_RULES: &[&str] = &[
    "difftap.1", "difftap.3", "difftap.8", "difftap.9", "difftap.10", "difftap.11",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.11", "licon.11a", "licon.14",
    "li.1", "li.3", "li.5", "li.6",
    "mcon.1", "mcon.2", "met1.1", "met1.2", "met1.4", "met1.5", "met1.6",
    "nwell.1", "nwell.2a", "nsd.1", "nsd.2", "nsd.5a", "npc.1", "npc.4",
    // row template (layout helper)
    "licon.4", "licon.9", "psd.5a", "nsd.10b", "lvtn.1a", "lvtn.2", "lvtn.3a", "lvtn.4b",
];

#[derive(Debug, thiserror::Error)]
pub enum TechError {
    #[error("{path}: cannot read: {source}")]
    Io { path: PathBuf, source: std::io::Error },
    #[error("{path}: {source}")]
    Parse { path: PathBuf, source: toml::de::Error },
    #[error("{path}: rule {id} is missing")]
    MissingRule { path: PathBuf, id: String },
    #[error("{path}: {what} = {value} um is not on the {grid} um grid")]
    OffGrid { path: PathBuf, what: String, value: f64, grid: f64 },
    #[error("{path}: gds.{name} = {value:?} is not LAYER/DATATYPE")]
    BadGds { path: PathBuf, name: String, value: String },
    #[error("{path}: device.l_allowed is empty: give at least the minimum gate length")]
    NoGateLength { path: PathBuf },
    #[error("{path}: device.l_allowed must be strictly increasing: {value} um follows {prev} um")]
    GateLengthOrder { path: PathBuf, prev: f64, value: f64 },
    #[error("{path}: device.l_allowed holds {value} um, below the minimum gate length {min} um (poly.1a)")]
    GateLengthShort { path: PathBuf, value: f64, min: f64 },
    #[error("{path}: route.{name} = 0: the search would pose nothing (give at least 1)")]
    RouteZero { path: PathBuf, name: &'static str },
}

#[derive(Debug, Deserialize)]
struct RawTech {
    process: RawProcess,
    device: RawDevice,
    template: BTreeMap<String, toml::Value>,
    rules: BTreeMap<String, f64>,
    caps: Caps,
    gds: BTreeMap<String, String>,
    route: RouteLimits,
}

/// `[route]`: the in-cell router's search limits, every one a count (the
/// search stops by counts, never by time). A cell the search cannot route
/// within them is answered "does not route within" these counts.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RouteLimits {
    /// Widths tried past the least row bound, in sites.
    pub extra_sites: u32,
    /// Distinct orders that must route at one width before the search
    /// stops trying more there.
    pub survivors: u32,
    /// Most placements posed to the solver at one width.
    pub tries: u32,
    /// Most z3 checks spent at one width.
    pub checks: u64,
    /// z3 resource count (`rlimit`) of a placement's first check.
    pub rlimit: u32,
    /// Most improving probes per objective level, and the z3 resource
    /// count of each.
    pub descents: u32,
    pub probe_rlimit: u32,
}

/// Capacitance per unit of the output node's parts, as the placer
/// estimates it (`[caps]`): aF/um^2 for areas, aF/um for perimeters.
#[derive(Debug, Clone, Copy, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Caps {
    pub ndiff_area: f64,
    pub ndiff_perim: f64,
    pub pdiff_area: f64,
    pub pdiff_perim: f64,
    pub li_area: f64,
    pub li_perim: f64,
}

#[derive(Debug, Deserialize)]
struct RawProcess {
    name: String,
    grid: f64,
    magic_units_per_um: i64,
    vdd_nominal: f64,
}

/// `[device]`. Unknown keys are refused: a leftover `l = ...` beside
/// `l_allowed` would otherwise be read by nobody.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RawDevice {
    pmos: String,
    nmos: String,
    l_allowed: Vec<f64>,
    w_min: f64,
}

/// The loaded template. Lengths are nanometres.
#[derive(Debug, Clone)]
pub struct Tech {
    pub path: PathBuf,
    pub process: String,
    pub grid_nm: i64,
    pub magic_units_per_um: i64,
    pub vdd_nominal: f64,
    pub pmos: String,
    pub nmos: String,
    /// The minimum allowed gate length (`device.l_allowed[0]`): the default
    /// length of a drawn gate.
    pub l_nm: i64,
    /// Every gate length a netlist may give a device (`device.l_allowed`),
    /// strictly increasing, on the grid, each at least poly.1a; the first
    /// is `l_nm`.
    pub l_allowed_nm: Vec<i64>,
    pub w_min_nm: i64,
    /// `[template]` lengths in nm, strings kept apart.
    template_nm: BTreeMap<String, i64>,
    template_str: BTreeMap<String, String>,
    /// `[rules]` in nm (lengths) or nm^2 (areas, ids ending in .6).
    rules_nm: BTreeMap<String, i64>,
    pub caps: Caps,
    /// `[gds]`: GDS layer and datatype of each named layer.
    gds: BTreeMap<String, (u16, u16)>,
    /// `[route]`: the router's search limits (counts).
    pub route: RouteLimits,
}

/// Path of the template inside the workspace, or `$BRACT_TECH`.
pub fn default_path() -> PathBuf {
    if let Ok(p) = std::env::var("BRACT_TECH") {
        return PathBuf::from(p);
    }
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sky130_hs.toml")
}

fn is_area(id: &str) -> bool {
    matches!(id, "li.6" | "met1.6" | "nsd.10b")
}

impl Tech {
    pub fn load_default() -> Result<Tech, TechError> {
        Tech::load(&default_path())
    }

    pub fn load(path: &Path) -> Result<Tech, TechError> {
        let text = std::fs::read_to_string(path)
            .map_err(|source| TechError::Io { path: path.into(), source })?;
        let raw: RawTech = toml::from_str(&text)
            .map_err(|source| TechError::Parse { path: path.into(), source })?;
        let grid = raw.process.grid;
        let to_nm = |what: &str, v: f64| -> Result<i64, TechError> {
            let nm = (v * 1000.0).round() as i64;
            let grid_nm = (grid * 1000.0).round() as i64;
            if ((v * 1000.0) - nm as f64).abs() > 1e-6 || nm % grid_nm != 0 {
                return Err(TechError::OffGrid { path: path.into(), what: what.into(), value: v, grid });
            }
            Ok(nm)
        };
        let mut template_nm = BTreeMap::new();
        let mut template_str = BTreeMap::new();
        for (k, v) in &raw.template {
            match v {
                toml::Value::Float(f) => { template_nm.insert(k.clone(), to_nm(k, *f)?); }
                toml::Value::Integer(i) => { template_nm.insert(k.clone(), to_nm(k, *i as f64)?); }
                toml::Value::String(s) => { template_str.insert(k.clone(), s.clone()); }
                _ => {}
            }
        }
        let mut rules_nm = BTreeMap::new();
        for (k, v) in &raw.rules {
            // Areas (um^2) are kept in nm^2; they are not grid values.
            let nm = if is_area(k) { (v * 1e6).round() as i64 } else { to_nm(k, *v)? };
            rules_nm.insert(k.clone(), nm);
        }
        let mut gds = BTreeMap::new();
        for (name, value) in &raw.gds {
            let bad = || TechError::BadGds { path: path.into(), name: name.clone(), value: value.clone() };
            let (l, d) = value.split_once('/').ok_or_else(bad)?;
            gds.insert(name.clone(), (l.trim().parse().map_err(|_| bad())?, d.trim().parse().map_err(|_| bad())?));
        }
        for id in REQUIRED_RULES {
            if !rules_nm.contains_key(*id) {
                return Err(TechError::MissingRule { path: path.into(), id: (*id).into() });
            }
        }
        let mut l_allowed_nm = Vec::with_capacity(raw.device.l_allowed.len());
        for (i, &l) in raw.device.l_allowed.iter().enumerate() {
            let nm = to_nm(&format!("device.l_allowed[{i}]"), l)?;
            if let Some(&prev) = l_allowed_nm.last() {
                if nm <= prev {
                    return Err(TechError::GateLengthOrder {
                        path: path.into(), prev: prev as f64 / 1000.0, value: l,
                    });
                }
            }
            let min = rules_nm["poly.1a"];
            if nm < min {
                return Err(TechError::GateLengthShort { path: path.into(), value: l, min: min as f64 / 1000.0 });
            }
            l_allowed_nm.push(nm);
        }
        let Some(&l_nm) = l_allowed_nm.first() else {
            return Err(TechError::NoGateLength { path: path.into() });
        };
        // extra_sites 0 (the row bound only) and descents 0 (no improving
        // probe) are searches; a zero count of the others poses nothing.
        let rt = raw.route;
        for (name, v) in [("survivors", rt.survivors as u64), ("tries", rt.tries as u64), ("checks", rt.checks),
                          ("rlimit", rt.rlimit as u64), ("probe_rlimit", rt.probe_rlimit as u64)] {
            if v == 0 {
                return Err(TechError::RouteZero { path: path.into(), name });
            }
        }
        Ok(Tech {
            path: path.into(),
            process: raw.process.name,
            grid_nm: to_nm("grid", grid)?,
            magic_units_per_um: raw.process.magic_units_per_um,
            vdd_nominal: raw.process.vdd_nominal,
            pmos: raw.device.pmos,
            nmos: raw.device.nmos,
            l_nm,
            l_allowed_nm,
            w_min_nm: to_nm("device.w_min", raw.device.w_min)?,
            template_nm,
            template_str,
            rules_nm,
            caps: raw.caps,
            gds,
            route: rt,
        })
    }

    /// A rule value in nm (nm^2 for areas). Ids are checked at load time
    /// against [`REQUIRED_RULES`]; asking for another id is a programming error.
    pub fn rule(&self, id: &str) -> i64 {
        *self.rules_nm.get(id).unwrap_or_else(|| panic!("rule {id} not in {}", self.path.display()))
    }

    /// A `[template]` length in nm.
    pub fn tmpl(&self, key: &str) -> i64 {
        *self.template_nm.get(key).unwrap_or_else(|| panic!("template.{key} not in {}", self.path.display()))
    }

    /// A `[template]` string.
    pub fn tmpl_str(&self, key: &str) -> &str {
        self.template_str.get(key).map(String::as_str)
            .unwrap_or_else(|| panic!("template.{key} not in {}", self.path.display()))
    }

    /// A `[gds]` layer as (layer, datatype).
    pub fn gds(&self, name: &str) -> (u16, u16) {
        *self.gds.get(name).unwrap_or_else(|| panic!("gds.{name} not in {}", self.path.display()))
    }

    /// Whether `l_nm` is one of the allowed gate lengths.
    pub fn l_allowed(&self, l_nm: i64) -> bool {
        self.l_allowed_nm.binary_search(&l_nm).is_ok()
    }

    /// The allowed gate lengths in um, as written: `0.15, 0.16, 0.25, 0.35`.
    pub fn l_allowed_um(&self) -> String {
        let ls: Vec<String> = self.l_allowed_nm.iter().map(|&l| format!("{}", l as f64 / 1000.0)).collect();
        ls.join(", ")
    }

    /// nm to Magic internal units (`magscale 1 2`: 5 nm).
    pub fn to_magic(&self, nm: i64) -> i64 {
        let per = 1000 / self.magic_units_per_um;
        debug_assert_eq!(nm % per, 0, "{nm} nm is off the Magic grid");
        nm / per
    }

    /// Every template length and rule as Tcl `set` lines (um), for the
    /// Magic and OpenROAD scripts.
    pub fn to_tcl(&self) -> String {
        let um = |nm: i64| format!("{}", nm as f64 / 1000.0);
        let mut s = String::from("# generated by `bract tech --tcl` from tech/sky130_hs.toml\n");
        for (k, v) in &self.template_nm { s += &format!("set tech(template.{k}) {}\n", um(*v)); }
        for (k, v) in &self.template_str { s += &format!("set tech(template.{k}) {{{v}}}\n"); }
        for (k, v) in &self.rules_nm {
            let val = if is_area(k) { format!("{}", *v as f64 / 1e6) } else { um(*v) };
            s += &format!("set tech(rule.{k}) {val}\n");
        }
        // device.l stays the minimum (the default length) for existing users.
        s += &format!("set tech(device.l) {}\nset tech(device.w_min) {}\n", um(self.l_nm), um(self.w_min_nm));
        let ls: Vec<String> = self.l_allowed_nm.iter().map(|&l| um(l)).collect();
        s += &format!("set tech(device.l_allowed) {{{}}}\n", ls.join(" "));
        s += &format!("set tech(device.pmos) {}\nset tech(device.nmos) {}\n", self.pmos, self.nmos);
        for (k, (l, d)) in &self.gds { s += &format!("set tech(gds.{k}) {{{l} {d}}}\n"); }
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn loads_the_workspace_template() {
        let t = Tech::load_default().unwrap();
        assert_eq!(t.tmpl("row"), 3330);
        assert_eq!(t.tmpl("site"), 480);
        assert_eq!(t.rule("licon.1"), 170);
        assert_eq!(t.rule("li.6"), 56100);
        assert_eq!(t.to_magic(t.tmpl("row")), 666);
        assert_eq!(t.gds("li1"), (67, 20));
        assert!(t.to_tcl().contains("set tech(gds.li1) {67 20}\n"));
        assert_eq!(t.l_allowed_nm, [150, 160, 250, 350]);
        assert_eq!(t.l_nm, 150, "l_nm is the minimum allowed length");
        assert!(t.l_allowed(250) && !t.l_allowed(245) && !t.l_allowed(155));
        assert_eq!(t.l_allowed_um(), "0.15, 0.16, 0.25, 0.35");
        let tcl = t.to_tcl();
        assert!(tcl.contains("set tech(device.l) 0.15\n"), "{tcl}");
        assert!(tcl.contains("set tech(device.l_allowed) {0.15 0.16 0.25 0.35}\n"), "{tcl}");
    }

    /// Each gate-length fault of `device.l_allowed`, next to a list just
    /// inside it that loads.
    #[test]
    fn gate_length_list() {
        let dir = std::env::temp_dir().join(format!("bract-tech-l-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let text = std::fs::read_to_string(default_path()).unwrap();
        let line = "l_allowed = [0.15, 0.16, 0.25, 0.35]";
        assert!(text.contains(line), "the workspace template spells its list as {line}");
        let with = |name: &str, new: &str| {
            let p = dir.join(format!("{name}.toml"));
            std::fs::write(&p, text.replace(line, new)).unwrap();
            Tech::load(&p)
        };
        // Just inside: one length, exactly poly.1a.
        let t = with("one", "l_allowed = [0.15]").unwrap();
        assert_eq!((t.l_nm, t.l_allowed_nm.clone()), (150, vec![150]));
        // The minimum is the first, not a constant.
        let t = with("longer", "l_allowed = [0.18, 0.5]").unwrap();
        assert_eq!((t.l_nm, t.l_allowed_nm.clone()), (180, vec![180, 500]));
        // Just past: below poly.1a by one grid step.
        let e = with("short", "l_allowed = [0.145, 0.15]").unwrap_err();
        assert!(matches!(e, TechError::GateLengthShort { value, min, .. } if value == 0.145 && min == 0.15), "{e}");
        assert!(e.to_string().ends_with("device.l_allowed holds 0.145 um, below the minimum gate length 0.15 um (poly.1a)"), "{e}");
        // Off the grid.
        let e = with("offgrid", "l_allowed = [0.15, 0.252]").unwrap_err();
        assert!(matches!(&e, TechError::OffGrid { what, .. } if what == "device.l_allowed[1]"), "{e}");
        // Not sorted, duplicated, empty.
        let e = with("unsorted", "l_allowed = [0.15, 0.25, 0.16]").unwrap_err();
        assert!(matches!(e, TechError::GateLengthOrder { prev, value, .. } if prev == 0.25 && value == 0.16), "{e}");
        let e = with("twice", "l_allowed = [0.15, 0.15]").unwrap_err();
        assert!(matches!(e, TechError::GateLengthOrder { .. }), "{e}");
        let e = with("empty", "l_allowed = []").unwrap_err();
        assert!(matches!(e, TechError::NoGateLength { .. }), "{e}");
        // The old single length is refused, not silently ignored.
        let e = with("old", "l = 0.15").unwrap_err();
        assert!(matches!(e, TechError::Parse { .. }), "{e}");
        let e = with("both", &format!("{line}\nl = 0.18")).unwrap_err();
        assert!(matches!(e, TechError::Parse { .. }), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    /// `[route]`: read as written; a count of 0 that would pose nothing is
    /// refused, each by name; 0 extra sites or descents still searches.
    #[test]
    fn route_counts() {
        let t = Tech::load_default().unwrap();
        assert!(t.route.tries > 0 && t.route.checks > 0 && t.route.rlimit > 0);
        let dir = std::env::temp_dir().join(format!("bract-tech-route-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let text = std::fs::read_to_string(default_path()).unwrap();
        let set = |key: &str, v: &str| {
            let lines: Vec<String> = text.lines().map(|l| {
                if l.starts_with(&format!("{key} = ")) { format!("{key} = {v}") } else { l.to_string() }
            }).collect();
            assert_ne!(lines.join("\n"), text.trim_end(), "the template has a line `{key} = ..`");
            let p = dir.join(format!("{key}-{v}.toml"));
            std::fs::write(&p, lines.join("\n")).unwrap();
            Tech::load(&p)
        };
        for key in ["survivors", "tries", "checks", "rlimit", "probe_rlimit"] {
            let e = set(key, "0").unwrap_err();
            assert!(matches!(e, TechError::RouteZero { name, .. } if name == key), "{key}: {e}");
            assert_eq!(set(key, "1").unwrap().route.tries, if key == "tries" { 1 } else { t.route.tries });
        }
        let z = set("extra_sites", "0").unwrap();
        assert_eq!(z.route, RouteLimits { extra_sites: 0, ..t.route });
        assert_eq!(set("descents", "0").unwrap().route.descents, 0);
        assert!(matches!(set("tries", "-1"), Err(TechError::Parse { .. })));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn rejects_missing_rule_and_off_grid() {
        let dir = std::env::temp_dir().join(format!("bract-tech-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let text = std::fs::read_to_string(default_path()).unwrap();
        let p = dir.join("missing.toml");
        std::fs::write(&p, text.replace("\"li.3\" = 0.17", "")).unwrap();
        assert!(matches!(Tech::load(&p), Err(TechError::MissingRule { id, .. }) if id == "li.3"));
        let p = dir.join("offgrid.toml");
        std::fs::write(&p, text.replace("\"li.3\" = 0.17", "\"li.3\" = 0.172")).unwrap();
        assert!(matches!(Tech::load(&p), Err(TechError::OffGrid { .. })));
        let p = dir.join("badgds.toml");
        std::fs::write(&p, text.replace("li1 = \"67/20\"", "li1 = \"67.20\"")).unwrap();
        assert!(matches!(Tech::load(&p), Err(TechError::BadGds { name, .. }) if name == "li1"));
    }
}
