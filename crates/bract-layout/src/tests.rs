use super::*;
use bract_plan::samples::inv;

fn tech() -> Tech {
    Tech::load_default().unwrap()
}

fn golden(name: &str, got: &str) {
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/golden").join(name);
    if std::env::var("BRACT_BLESS").is_ok() {
        std::fs::write(&path, got).unwrap();
    }
    let want = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert_eq!(got, want, "{name} differs from the golden file; BRACT_BLESS=1 rewrites it");
}

fn rects(mag: &str, layer: &str) -> Vec<[i64; 4]> {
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
    p.poly_contacts.clear();
    let e = draw(&p, &t).unwrap_err().to_string();
    assert!(e.contains("has no poly contact"), "{e}");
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
