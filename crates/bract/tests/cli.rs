//! The CLI's contract: one summary line on success; on any error one line on
//! stderr, a non-zero exit, and nothing in the output folder written or
//! overwritten.

use std::path::{Path, PathBuf};
use std::process::Command;

fn bract() -> Command {
    Command::new(env!("CARGO_BIN_EXE_bract"))
}

fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("bract-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn listing(d: &Path) -> Vec<(String, String)> {
    let mut v: Vec<(String, String)> = std::fs::read_dir(d)
        .unwrap()
        .map(|e| {
            let e = e.unwrap();
            (e.file_name().to_string_lossy().into_owned(), std::fs::read_to_string(e.path()).unwrap_or_default())
        })
        .collect();
    v.sort();
    v
}

fn repo() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

#[test]
fn tap_and_fill_write_their_cells_and_say_one_line() {
    let d = scratch("phys");
    let o = bract().args(["tap", "-o"]).arg(&d).output().unwrap();
    assert!(o.status.success());
    assert_eq!(String::from_utf8_lossy(&o.stdout), "bract: TAP width_um=0.48\n");
    let o = bract().args(["fill", "-o"]).arg(&d).output().unwrap();
    assert!(o.status.success());
    assert_eq!(String::from_utf8_lossy(&o.stdout), "bract: FILL1 width_um=0.48; FILL2 width_um=0.96; FILL4 width_um=1.92\n");
    let names: Vec<String> = listing(&d).into_iter().map(|(n, _)| n).collect();
    assert_eq!(names, ["FILL1.mag", "FILL2.mag", "FILL4.mag", "TAP.mag"]);
    // deterministic: a second run gives the same bytes
    let before = listing(&d);
    assert!(bract().args(["fill", "-o"]).arg(&d).status().unwrap().success());
    assert!(bract().args(["tap", "-o"]).arg(&d).status().unwrap().success());
    assert_eq!(listing(&d), before);
}

#[test]
fn tech_tcl() {
    let o = bract().args(["tech", "--tcl"]).output().unwrap();
    assert!(o.status.success());
    let s = String::from_utf8_lossy(&o.stdout);
    assert!(s.contains("set tech(template.row) 3.33\n"), "{s}");
    assert!(s.contains("set tech(rule.licon.9) 0.11\n"), "{s}");
}

fn fails_cleanly(args: &[&str], d: &Path, want: &str) {
    let before = listing(d);
    let o = bract().args(args).output().unwrap();
    let err = String::from_utf8_lossy(&o.stderr).into_owned();
    println!("bract {args:?} -> exit {:?}, stderr: {err}", o.status.code());
    assert_eq!(o.status.code(), Some(1), "{err}");
    assert!(o.stdout.is_empty());
    assert_eq!(err.trim_end().lines().count(), 1, "one line: {err}");
    assert!(err.contains(want), "stderr {err:?} lacks {want:?}");
    assert_eq!(listing(d), before, "the output folder changed");
}

#[test]
fn errors_are_one_line_and_touch_nothing() {
    let d = scratch("err");
    std::fs::write(d.join("INV_X1.mag"), "old contents\n").unwrap();
    let ds = d.to_str().unwrap();
    fails_cleanly(&["cell", "/nonexistent/X.spice", "-o", ds], &d, "/nonexistent/X.spice");
    let bad = d.join("bad.spice");
    std::fs::write(&bad, "* bad\n.subckt BAD A Y VPWR VGND VPB VNB\nXMP Y A VPWR VPB nosuchmodel w=1 l=0.15\n.ends BAD\n").unwrap();
    fails_cleanly(&["cell", bad.to_str().unwrap(), "-o", ds], &d, "bad.spice:");
    fails_cleanly(&["cell", "-o", ds], &d, "usage");
    fails_cleanly(&["tap"], &d, "-o DIR");
    fails_cleanly(&["frobnicate", "-o", ds], &d, "unknown command");
    fails_cleanly(&["tech"], &d, "usage");
    // A cell that does not route at the widths allowed: one line naming it.
    let inv = repo().join("cells/INV_X1.spice");
    fails_cleanly(&["cell", inv.to_str().unwrap(), "-o", ds, "--sites", "1"], &d, "INV_X1: does not route within 1 sites (--sites 1)");
    fails_cleanly(&["cell", inv.to_str().unwrap(), "-o", ds, "--sites", "0"], &d, "--sites needs a positive whole number");
    fails_cleanly(&["tap", "-o", ds, "--sites", "2"], &d, "takes no --sites");
    // A template that does not load: nothing written either.
    let t = d.join("broken.toml");
    std::fs::write(&t, "not toml [").unwrap();
    let before = listing(&d);
    let o = bract().env("BRACT_TECH", &t).args(["tap", "-o", ds]).output().unwrap();
    assert_eq!(o.status.code(), Some(1));
    assert!(String::from_utf8_lossy(&o.stderr).contains("broken.toml"));
    assert_eq!(listing(&d), before);
}

#[test]
fn cell_summary_and_determinism() {
    let d1 = scratch("cell1");
    let d2 = scratch("cell2");
    let inv = repo().join("cells/INV_X1.spice");
    let mut mags = Vec::new();
    for d in [&d1, &d2] {
        let o = bract().arg("cell").arg(&inv).arg("-o").arg(d).output().unwrap();
        let out = String::from_utf8_lossy(&o.stdout).into_owned();
        assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
        assert_eq!(out.lines().count(), 1, "{out}");
        assert!(out.starts_with("bract: INV_X1 width_um=0.96 sites=2 solver_ms="), "{out}");
        assert!(out.contains(" conflicts="), "{out}");
        let names: Vec<String> = listing(d).into_iter().map(|(n, _)| n).collect();
        assert_eq!(names, ["INV_X1.mag"], "only the cell, no temporaries left");
        mags.push(std::fs::read_to_string(d.join("INV_X1.mag")).unwrap());
    }
    assert_eq!(mags[0], mags[1], "two runs gave different layouts");
    assert!(mags[0].contains("string FIXED_BBOX 0 0 192 666"));
    // --sites widens the cell to exactly that many sites.
    let d3 = scratch("cell3");
    let o = bract().arg("cell").arg(&inv).arg("-o").arg(&d3).args(["--sites", "3"]).output().unwrap();
    assert!(String::from_utf8_lossy(&o.stdout).starts_with("bract: INV_X1 width_um=1.44 sites=3 "), "{o:?}");
}

/// `bract cell` searches within the counts of the template it reads
/// (`$BRACT_TECH`, `[route]`): a copy with route.tries = 1 and no width past
/// the row bound answers for NAND3_X1 "does not route within" those counts, in
/// one line, writing nothing; the same copy with route.tries = 7 routes it.
/// A copy without `[route]`, or with a count of 0, is refused.
#[test]
fn search_counts_are_read_from_the_template() {
    let d = scratch("counts");
    let ds = d.to_str().unwrap();
    let text = std::fs::read_to_string(repo().join("tech/sky130_hs.toml")).unwrap();
    let with = |name: &str, edits: &[(&str, &str)]| {
        let mut s = text.clone();
        for (old, new) in edits {
            let n = s.lines().filter(|l| l.starts_with(old)).count();
            assert_eq!(n, 1, "the template has one line starting {old:?}");
            s = s.lines().map(|l| if l.starts_with(old) { new.to_string() } else { l.to_string() }).collect::<Vec<_>>().join("\n");
        }
        let p = d.join(format!("{name}.toml"));
        std::fs::write(&p, s).unwrap();
        p
    };
    let nand3 = repo().join("cells/NAND3_X1.spice");
    let run = |tech: &Path| bract().env("BRACT_TECH", tech).arg("cell").arg(&nand3).arg("-o").arg(d.join("out")).output().unwrap();
    let tiny = with("tiny", &[("extra_sites = ", "extra_sites = 0"), ("tries = ", "tries = 1")]);
    let o = run(&tiny);
    let err = String::from_utf8_lossy(&o.stderr).into_owned();
    println!("tiny: {err}");
    assert_eq!(o.status.code(), Some(1), "{err}");
    assert_eq!(err.trim_end().lines().count(), 1, "{err}");
    assert!(err.contains("NAND3_X1: does not route within 4 sites (row bound 4 + route.extra_sites 0), per width route.tries = 1 (placements)"), "{err}");
    assert!(err.contains("(tiny.toml [route]): 4 sites: route.tries used up (1 of "), "{err}");
    assert!(!d.join("out").exists(), "nothing written");
    let seven = with("seven", &[("extra_sites = ", "extra_sites = 0"), ("tries = ", "tries = 7")]);
    let o = run(&seven);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    assert!(String::from_utf8_lossy(&o.stdout).starts_with("bract: NAND3_X1 width_um=1.92 sites=4 "));
    // Refused templates: no [route], an unknown key in it, a zero count.
    let cut = text.find("\n[route]").expect("the template has a [route] section");
    let none = d.join("none.toml");
    std::fs::write(&none, &text[..cut]).unwrap();
    for (p, want) in [
        (none, "missing field `route`".to_string()),
        (with("unknown", &[("tries = ", "tries = 32\nwall_s = 10")]), "unknown field `wall_s`".to_string()),
        (with("zero", &[("tries = ", "tries = 0")]), "route.tries = 0".to_string()),
    ] {
        let o = run(&p);
        let err = String::from_utf8_lossy(&o.stderr).into_owned();
        println!("{}: {err}", p.display());
        assert_eq!(o.status.code(), Some(1), "{err}");
        assert!(err.contains(&want), "stderr {err:?} lacks {want:?}");
    }
    std::fs::remove_dir_all(&d).unwrap();
}
