//! `bract`: transistor netlist in, Magic layout out.
//!
//! ```text
//! bract cell NETLIST.spice -o DIR [--sites N]
//!                                   DIR/<SUBCKT>.mag (parse, place, route,
//!                                   draw); --sites: exactly N sites wide
//! bract tap -o DIR                  DIR/TAP.mag
//! bract fill -o DIR                 DIR/FILL1.mag DIR/FILL2.mag DIR/FILL4.mag
//! bract tech --tcl                  the template as Tcl `set tech(...)` lines
//! ```
//!
//! On success one summary line goes to stdout. On any error one line goes to
//! stderr (`FILE:LINE: what` for netlist faults), the exit status is 1, and
//! nothing in DIR is written or overwritten: every file is rendered in
//! memory, written to a temporary name in DIR, and renamed at the end.

use bract_tech::Tech;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: bract cell NETLIST.spice -o DIR [--sites N] | bract tap -o DIR | bract fill -o DIR | bract tech --tcl";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(summary) => {
            if !summary.is_empty() {
                println!("{summary}");
            }
            ExitCode::SUCCESS
        }
        Err(msg) => {
            // One line, whatever the error carried.
            eprintln!("{}", msg.lines().collect::<Vec<_>>().join(" "));
            ExitCode::from(1)
        }
    }
}

/// Split `args` into positional arguments, the `-o DIR` value and the
/// `--sites N` value.
fn parse_out(args: &[String]) -> Result<(Vec<&str>, Option<PathBuf>, Option<i64>), String> {
    let mut pos = Vec::new();
    let mut out = None;
    let mut sites = None;
    let mut it = args.iter();
    while let Some(a) = it.next() {
        if a == "-o" {
            let d = it.next().ok_or_else(|| format!("bract: -o needs a folder; {USAGE}"))?;
            out = Some(PathBuf::from(d));
        } else if a == "--sites" {
            let n = it.next().and_then(|v| v.parse::<i64>().ok()).filter(|&n| n > 0);
            sites = Some(n.ok_or_else(|| format!("bract: --sites needs a positive whole number; {USAGE}"))?);
        } else if a.starts_with('-') {
            return Err(format!("bract: unknown option {a}; {USAGE}"));
        } else {
            pos.push(a.as_str());
        }
    }
    Ok((pos, out, sites))
}

fn tech() -> Result<Tech, String> {
    Tech::load_default().map_err(|e| e.to_string())
}

fn um(nm: i64) -> String {
    format!("{}", nm as f64 / 1000.0)
}

fn run(args: &[String]) -> Result<String, String> {
    let Some((cmd, rest)) = args.split_first() else { return Err(format!("bract: {USAGE}")) };
    match cmd.as_str() {
        "tech" => {
            if rest != ["--tcl"] {
                return Err(format!("bract: {USAGE}"));
            }
            print!("{}", tech()?.to_tcl());
            Ok(String::new())
        }
        "tap" | "fill" => {
            let (pos, out, sites) = parse_out(rest)?;
            let out = out.ok_or_else(|| format!("bract: {cmd} needs -o DIR"))?;
            if sites.is_some() {
                return Err(format!("bract: {cmd} takes no --sites; {USAGE}"));
            }
            if !pos.is_empty() {
                return Err(format!("bract: {cmd} takes no file; {USAGE}"));
            }
            let t = tech()?;
            let g = bract_plan::Geom::new(&t);
            let mut files = Vec::new();
            if cmd == "tap" {
                files.push(("TAP".to_string(), g.site, bract_layout::tap(&t).map_err(|e| e.to_string())?));
            } else {
                for n in bract_layout::FILL_SITES {
                    files.push((format!("FILL{n}"), n * g.site, bract_layout::fill(&t, n).map_err(|e| e.to_string())?));
                }
            }
            let named: Vec<(String, String)> = files.iter().map(|(n, _, m)| (format!("{n}.mag"), m.clone())).collect();
            write_all(&out, &named)?;
            let parts: Vec<String> = files.iter().map(|(n, w, _)| format!("{n} width_um={}", um(*w))).collect();
            Ok(format!("bract: {}", parts.join("; ")))
        }
        "cell" => {
            let (pos, out, sites) = parse_out(rest)?;
            let out = out.ok_or_else(|| "bract: cell needs -o DIR".to_string())?;
            let [netlist] = pos[..] else { return Err(format!("bract: cell takes one netlist; {USAGE}")) };
            let t = tech()?;
            let ckt = bract_spice::read(Path::new(netlist), &t).map_err(|e| e.to_string())?;
            // The search's counts are the template's `[route]`.
            let cfg = bract_route::SearchConfig { sites, ..bract_route::SearchConfig::new(&t) };
            let routed = bract_route::search(&ckt, &t, &cfg).map_err(|e| format!("{}: {e}", ckt.path.display()))?;
            let (plan, stats) = (&routed.plan, &routed.stats);
            let mag = bract_layout::draw(plan, &t).map_err(|e| e.to_string())?;
            write_all(&out, &[(format!("{}.mag", plan.cell), mag)])?;
            let site = bract_plan::Geom::new(&t).site;
            Ok(format!(
                "bract: {} width_um={} sites={} solver_ms={} conflicts={} checks={} candidates={} routed={} row_bound_um={} out_af={:.1}",
                plan.cell,
                um(plan.width_nm),
                routed.cost.sites,
                stats.wall_ms,
                stats.model.conflicts,
                stats.model.checks,
                stats.candidates,
                stats.routed,
                um(stats.row_bound * site),
                routed.cost.out_af
            ))
        }
        _ => Err(format!("bract: unknown command {cmd}; {USAGE}")),
    }
}

/// Write every file to a temporary name in `dir`, then rename them all into
/// place. On a failure the temporaries are removed and no target is touched.
fn write_all(dir: &Path, files: &[(String, String)]) -> Result<(), String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("{}: cannot create folder: {e}", dir.display()))?;
    let pid = std::process::id();
    let mut temps: Vec<(PathBuf, PathBuf)> = Vec::new();
    let cleanup = |temps: &[(PathBuf, PathBuf)]| {
        for (t, _) in temps {
            let _ = std::fs::remove_file(t);
        }
    };
    for (name, text) in files {
        let tmp = dir.join(format!(".{name}.{pid}.tmp"));
        if let Err(e) = std::fs::write(&tmp, text) {
            let _ = std::fs::remove_file(&tmp);
            cleanup(&temps);
            return Err(format!("{}: cannot write: {e}", tmp.display()));
        }
        temps.push((tmp, dir.join(name)));
    }
    for (i, (tmp, dst)) in temps.iter().enumerate() {
        if let Err(e) = std::fs::rename(tmp, dst) {
            cleanup(&temps[i..]);
            return Err(format!("{}: cannot write: {e}", dst.display()));
        }
    }
    Ok(())
}
