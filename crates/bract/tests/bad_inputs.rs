//! The real `bract` binary on every netlist of tests/cases/bad/: each must be
//! refused with one stderr line `FILE:LINE: what` (the text after
//! `* expect: ` on the case's first line), a non-zero exit, and nothing
//! written or overwritten in the output folder. A good netlist run the same
//! way does write the cell, so the "nothing written" check can fail.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..").canonicalize().unwrap()
}

fn bract_cell(netlist: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bract"))
        .arg("cell")
        .arg(netlist)
        .arg("-o")
        .arg(out)
        .output()
        .expect("run bract")
}

/// A fresh scratch folder for one test.
fn scratch(test: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("bract-{test}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Every file under `dir`, relative, with its bytes.
fn snapshot(dir: &Path) -> BTreeMap<PathBuf, Vec<u8>> {
    let mut out = BTreeMap::new();
    let mut todo = vec![dir.to_path_buf()];
    while let Some(d) = todo.pop() {
        for e in std::fs::read_dir(&d).unwrap() {
            let p = e.unwrap().path();
            if p.is_dir() {
                out.insert(p.strip_prefix(dir).unwrap().to_path_buf(), b"<dir>".to_vec());
                todo.push(p);
            } else {
                out.insert(p.strip_prefix(dir).unwrap().to_path_buf(), std::fs::read(&p).unwrap());
            }
        }
    }
    out
}

fn expected(path: &Path) -> String {
    let text = std::fs::read_to_string(path).unwrap();
    text.lines()
        .next()
        .and_then(|l| l.strip_prefix("* expect: "))
        .unwrap_or_else(|| panic!("{}: first line must be `* expect: LINE: message`", path.display()))
        .to_string()
}

#[test]
fn bad_netlists_are_refused_in_one_line_and_write_nothing() {
    let dir = root().join("tests/cases/bad");
    let mut cases: Vec<PathBuf> = std::fs::read_dir(&dir)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "spice"))
        .collect();
    cases.sort();
    // Each fault the netlist reader refuses (bract-spice) keeps its case here.
    for must in ["model_unknown", "subckt_missing", "w_below_min", "l_long", "l_short",
                 "l_between", "l_long_max",
                 "gate_nowhere", "diff_nowhere", "device_duplicate", "supply_missing",
                 "output_unlisted", "input_unlisted", "body_pfet_vpwr", "body_pfet_vnb",
                 "body_nfet_vgnd", "number_malformed", "subckt_unterminated", "pins_empty"] {
        assert!(dir.join(format!("{must}.spice")).is_file(), "case {must}.spice is missing");
    }
    let base = scratch("bad-inputs");
    let mut faults = Vec::new();
    for case in &cases {
        let stem = case.file_stem().unwrap().to_string_lossy().to_string();
        // base/<case>/out holds a sentinel where the cell would go; the
        // parent is watched too (a cell name like ../INV_X1 escapes `out`).
        let top = base.join(&stem);
        let out = top.join("out");
        std::fs::create_dir_all(&out).unwrap();
        std::fs::write(out.join("INV_X1.mag"), format!("sentinel for {stem}\n")).unwrap();
        let before = snapshot(&top);
        let r = bract_cell(case, &out);
        let stderr = String::from_utf8_lossy(&r.stderr).to_string();
        let want = format!("{}:{}", case.display(), expected(case));
        let mut why = Vec::new();
        if r.status.success() {
            why.push("exit 0".to_string());
        }
        let lines: Vec<&str> = stderr.lines().collect();
        if lines.len() != 1 {
            why.push(format!("stderr has {} lines, not 1", lines.len()));
        }
        if !stderr.contains(&want) {
            why.push(format!("stderr lacks `{want}`"));
        }
        if snapshot(&top) != before {
            why.push("the output folder changed".to_string());
        }
        println!("{stem}: {}", stderr.trim_end());
        if !why.is_empty() {
            faults.push(format!("{stem}: {} (stderr: {:?})", why.join("; "), stderr));
        }
    }
    assert!(faults.is_empty(), "{} of {} cases:\n{}", faults.len(), cases.len(), faults.join("\n"));
    println!("{} bad netlists refused", cases.len());
    std::fs::remove_dir_all(&base).unwrap();
}

/// The same run on good netlists writes the cell over the sentinel: the
/// "nothing written" check above watches the right place. Includes the
/// just-inside numeric cases (W = device.w_min, L = the minimum of
/// device.l_allowed; every allowed L passes the netlist reader in
/// bract-spice's unit tests).
#[test]
fn good_netlists_overwrite_the_sentinel() {
    let t = bract_tech::Tech::load_default().unwrap();
    let um = |nm: i64| format!("{}", nm as f64 / 1000.0);
    let (pmos, nmos, l, wmin) = (t.pmos.clone(), t.nmos.clone(), um(t.l_nm), um(t.w_min_nm));
    let base = scratch("good-inputs");
    let edge = base.join("INV_X1_edge.spice");
    std::fs::write(&edge, format!(
        ".subckt INV_X1 A Y VPWR VGND VPB VNB\n\
         XMP Y A VPWR VPB {pmos} w={wmin} l={l}\n\
         XMN Y A VGND VNB {nmos} w={wmin} l={l}\n\
         .ends INV_X1\n")).unwrap();
    for netlist in [root().join("cells/INV_X1.spice"), edge] {
        let out = base.join("out");
        let _ = std::fs::remove_dir_all(&out);
        std::fs::create_dir_all(&out).unwrap();
        std::fs::write(out.join("INV_X1.mag"), "sentinel\n").unwrap();
        let r = bract_cell(&netlist, &out);
        assert!(r.status.success(), "{}: {}", netlist.display(), String::from_utf8_lossy(&r.stderr));
        let mag = std::fs::read_to_string(out.join("INV_X1.mag")).unwrap();
        assert!(mag.starts_with("magic"), "{}: INV_X1.mag was not written", netlist.display());
    }
    std::fs::remove_dir_all(&base).unwrap();
}
