use super::*;
use bract_plan::{Contact, Finger, Gate, NetRoute, Port, RailTie, Region};

fn tech() -> Tech {
    Tech::load_default().unwrap()
}

/// A hand-built INV_X1 plan (tests only; the CLI takes plans from the placer).
pub(crate) fn inv(g: &Geom) -> Plan {
    let xg = g.site; // centre of a two-site cell
    let (xl, xr) = (xg - g.gate_contact_both(), xg + g.gate_contact_both());
    let reg = |net_l: &str, net_r: &str| Region {
        x0_nm: xl - g.contact_diff_edge(),
        x1_nm: xr + g.contact_diff_edge(),
        contacts: vec![Contact { x_nm: xl, net: net_l.into() }, Contact { x_nm: xr, net: net_r.into() }],
    };
    let port = |n: &str, role| Port { name: n.into(), role };
    Plan {
        cell: "INV_X1".into(),
        ports: vec![
            port("A", Role::Input),
            port("Y", Role::Output),
            port("VPWR", Role::Supply),
            port("VGND", Role::Supply),
            port("VPB", Role::Supply),
            port("VNB", Role::Supply),
        ],
        width_nm: 2 * g.site,
        gates: vec![Gate {
            x_nm: xg,
            net: "A".into(),
            p: Some(Finger { device: "XMP".into(), w_nm: 1120 }),
            n: Some(Finger { device: "XMN".into(), w_nm: 740 }),
        }],
        p_regions: vec![reg("VPWR", "Y")],
        n_regions: vec![reg("VGND", "Y")],
        routes: vec![
            NetRoute { net: "A".into(), track: Some(0), channel: None, poly_channel: Some(0), poly_x_nm: None },
            NetRoute { net: "Y".into(), track: Some(1), channel: None, poly_channel: None, poly_x_nm: None },
        ],
        ties: vec![
            RailTie { row: Kind::P, region: 0, contact: 0, rail: Rail::Vpwr },
            RailTie { row: Kind::N, region: 0, contact: 0, rail: Rail::Vgnd },
        ],
    }
}

/// A hand-built NAND2 (3 sites): parallel P, series N; the output joins a P
/// and an N contact at different x through channel 0, input A's poly contact
/// sits on channel 1 above it. Exercises channels and pin shortening.
pub(crate) fn nand2(g: &Geom) -> Plan {
    let c = g.gate_contact_both();
    let x0 = g.contact_edge();
    let (xa, xm, xb, xr) = (x0 + c, x0 + 2 * c, x0 + 3 * c, x0 + 4 * c);
    let e = g.contact_diff_edge();
    let ct = |x: i64, n: &str| Contact { x_nm: x, net: n.into() };
    let port = |n: &str, role| Port { name: n.into(), role };
    let f = |d: &str, w| Some(Finger { device: d.into(), w_nm: w });
    Plan {
        cell: "NAND2_X1".into(),
        ports: vec![
            port("A", Role::Input),
            port("B", Role::Input),
            port("Y", Role::Output),
            port("VPWR", Role::Supply),
            port("VGND", Role::Supply),
            port("VPB", Role::Supply),
            port("VNB", Role::Supply),
        ],
        width_nm: 3 * g.site,
        gates: vec![
            Gate { x_nm: xa, net: "A".into(), p: f("XPA", 1120), n: f("XNA", 740) },
            Gate { x_nm: xb, net: "B".into(), p: f("XPB", 1120), n: f("XNB", 740) },
        ],
        p_regions: vec![Region { x0_nm: x0 - e, x1_nm: xr + e, contacts: vec![ct(x0, "VPWR"), ct(xm, "Y"), ct(xr, "VPWR")] }],
        n_regions: vec![Region { x0_nm: x0 - e, x1_nm: xr + e, contacts: vec![ct(x0, "Y"), ct(xr, "VGND")] }],
        routes: vec![
            NetRoute { net: "A".into(), track: Some(0), channel: None, poly_channel: Some(1), poly_x_nm: None },
            NetRoute { net: "B".into(), track: Some(2), channel: None, poly_channel: Some(0), poly_x_nm: None },
            NetRoute { net: "Y".into(), track: Some(1), channel: Some(0), poly_channel: None, poly_x_nm: None },
        ],
        ties: vec![
            RailTie { row: Kind::P, region: 0, contact: 0, rail: Rail::Vpwr },
            RailTie { row: Kind::P, region: 0, contact: 2, rail: Rail::Vpwr },
            RailTie { row: Kind::N, region: 0, contact: 1, rail: Rail::Vgnd },
        ],
    }
}

fn golden(name: &str, got: &str) {
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/golden").join(name);
    if std::env::var("BRACT_BLESS").is_ok() {
        std::fs::write(&path, got).unwrap();
    }
    let want = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert_eq!(got, want, "{name} differs from the golden file; BRACT_BLESS=1 rewrites it");
}

fn rects<'a>(mag: &'a str, layer: &str) -> Vec<[i64; 4]> {
    let mut out = Vec::new();
    let mut on = false;
    for l in mag.lines() {
        if let Some(rest) = l.strip_prefix("<< ") {
            on = rest.trim_end_matches(" >>") == layer;
            continue;
        }
        if on {
            if let Some(v) = l.strip_prefix("rect ") {
                let n: Vec<i64> = v.split_whitespace().map(|x| x.parse().unwrap()).collect();
                out.push([n[0], n[1], n[2], n[3]]);
            }
        }
    }
    out
}

fn prop<'a>(mag: &'a str, key: &str) -> &'a str {
    mag.lines().find_map(|l| l.strip_prefix(&format!("string {key} "))).unwrap_or_else(|| panic!("no {key}"))
}

#[test]
fn inv_golden() {
    let t = tech();
    let g = Geom::new(&t);
    golden("INV_X1.mag", &draw(&inv(&g), &t).unwrap());
}

#[test]
fn nand2_golden() {
    let t = tech();
    let g = Geom::new(&t);
    golden("NAND2_X1.mag", &draw(&nand2(&g), &t).unwrap());
}

#[test]
fn inv_geometry_numbers() {
    let t = tech();
    let g = Geom::new(&t);
    let m = draw(&inv(&g), &t).unwrap();
    assert_eq!(prop(&m, "FIXED_BBOX"), "0 0 192 666");
    assert_eq!(prop(&m, "LEFclass"), "CORE");
    // one N and one P gate, 0.15 x 0.74 and 0.15 x 1.12 (Magic units of 5 nm)
    assert_eq!(rects(&m, "nmoslvt"), vec![[81, 47, 111, 195]]);
    assert_eq!(rects(&m, "scpmos"), vec![[81, 395, 111, 619]]);
    // two mcons on each rail, on the li1 tracks 0.24 and 0.72
    let v = rects(&m, "viali");
    assert_eq!(v.len(), 4);
    assert!(v.iter().all(|r| [48 - 17, 144 - 17].contains(&r[0])));
    // ports in subckt order
    let ports: Vec<&str> = m.lines().filter(|l| l.starts_with("flabel")).map(|l| l.rsplit(' ').next().unwrap()).collect();
    assert_eq!(ports, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
}

#[test]
fn bad_plans_are_refused_with_a_reason() {
    let t = tech();
    let g = Geom::new(&t);
    let mut p = inv(&g);
    p.routes[0].poly_channel = None;
    let e = draw(&p, &t).unwrap_err().to_string();
    assert!(e.contains("no poly contact"), "{e}");
    let mut p = inv(&g);
    p.ports[2].name = "VDD".into();
    let e = draw(&p, &t).unwrap_err().to_string();
    assert!(e.contains("not one of VPWR"), "{e}");
    let mut p = inv(&g);
    p.gates[0].x_nm += 5; // contact now 5 nm inside licon.11
    let e = draw(&p, &t).unwrap_err().to_string();
    assert!(e.contains("closer than"), "{e}");
}

#[test]
fn tap_and_fill_sit_on_the_site_grid() {
    let t = tech();
    let g = Geom::new(&t);
    let site = t.to_magic(g.site);
    let row = t.to_magic(g.row);
    let m = tap(&t).unwrap();
    golden("TAP.mag", &m);
    assert_eq!(prop(&m, "FIXED_BBOX"), format!("0 0 {site} {row}"));
    assert_eq!(prop(&m, "LEFclass"), "CORE WELLTAP");
    assert_eq!(rects(&m, "psubdiffcont").len(), 1);
    assert_eq!(rects(&m, "nsubdiffcont").len(), 1);
    // tap area >= nsd.10b (nm^2 -> Magic units^2: 25 nm^2 each)
    for l in ["psubdiff", "nsubdiff"] {
        let a: i64 = rects(&m, l).iter().map(|r| (r[2] - r[0]) * (r[3] - r[1])).sum::<i64>()
            + rects(&m, &format!("{l}cont")).iter().map(|r| (r[2] - r[0]) * (r[3] - r[1])).sum::<i64>();
        assert!(a * 25 >= t.rule("nsd.10b"), "{l} area {a}");
    }
    for n in FILL_SITES {
        let m = fill(&t, n).unwrap();
        assert_eq!(prop(&m, "FIXED_BBOX"), format!("0 0 {} {row}", n * site));
        assert_eq!(prop(&m, "LEFclass"), "CORE SPACER");
        assert_eq!(rects(&m, "viali").len() as i64, 2 * n, "one mcon per track per rail");
        assert!(rects(&m, "poly").is_empty() && rects(&m, "ndiff").is_empty());
    }
}

/// With BRACT_DUMP=DIR, write the hand-built INV_X1 and the physical cells
/// there (a development aid for running Magic before the placer exists).
#[test]
fn dump_when_asked() {
    let Ok(dir) = std::env::var("BRACT_DUMP") else { return };
    let t = tech();
    let g = Geom::new(&t);
    std::fs::create_dir_all(&dir).unwrap();
    let p = std::path::Path::new(&dir);
    let mut plan = inv(&g);
    if let Ok(w) = std::env::var("BRACT_DUMP_W") {
        // e.g. "420,420": P and N finger widths, to draw the edge cases
        let v: Vec<i64> = w.split(',').map(|x| x.parse().unwrap()).collect();
        plan.gates[0].p.as_mut().unwrap().w_nm = v[0];
        plan.gates[0].n.as_mut().unwrap().w_nm = v[1];
    }
    std::fs::write(p.join("INV_X1.mag"), draw(&plan, &t).unwrap()).unwrap();
    std::fs::write(p.join("TAP.mag"), tap(&t).unwrap()).unwrap();
    std::fs::write(p.join("NAND2_X1.mag"), draw(&nand2(&g), &t).unwrap()).unwrap();
    for n in FILL_SITES {
        std::fs::write(p.join(format!("FILL{n}.mag")), fill(&t, n).unwrap()).unwrap();
    }
}
