#!/usr/bin/env python3
"""Extracted INV_X1 next to the kit's sky130_fd_sc_hs__inv_1 on one bench.

    compare.py [--corner tt_025C_1v80] [--ours build/pex/INV_X1.spice]
               [--kit build/pex/kit/sky130_fd_sc_hs__inv_1.spice]
    compare.py --gate-cases tests/cases/bench/compare_settled_cases.txt

One ngspice process per corner (models loaded once) holds both cells, each
with its own supply, the same input ramp and the same load
(extract/compare.toml). Prints, per cell, rise/fall delay, transition and
energy, and `COMPARE <corner> <cell> tpd_s=.. e_s=..`. A guard stops the bench
(`FAIL compare ...: output not settled`) when an output is not within
[settle] rail_frac of VDD of a rail before an edge or at the end (settled_gate();
--gate-cases feeds it synthetic levels).
"""
import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bractkit  # noqa: E402
import gates  # noqa: E402
import spicekit  # noqa: E402

ROOT = bractkit.ROOT
HERE = Path(__file__).resolve().parent
OURS = ("INV_X1", ROOT / "build" / "pex" / "INV_X1.spice")
KIT = ("sky130_fd_sc_hs__inv_1", ROOT / "build" / "pex" / "kit" / "sky130_fd_sc_hs__inv_1.spice")


def conf():
    with open(HERE / "compare.toml", "rb") as f:
        return tomllib.load(f)


def settled_gate(v, vdd, frac):
    """An output level within frac x VDD of the nearer rail (gates.level). Returns (ok,
    why); why starts with the tag in|OUT:side:rail (side of that rail: above, below,
    equal; rail: low or high)."""
    rail, name = (0.0, "low") if abs(v) <= abs(vdd - v) else (vdd, "high")
    return gates.level(v, rail, vdd, frac, name, f"the {name} rail")


def gate_cases(path):
    """Synthetic levels through settled_gate(). Lines: name vdd v expect tag (V). Each
    rail needs a failing and a passing case on each side (gates.run_cases)."""
    frac = conf()["settle"]["rail_frac"]

    def judge(vdd, v):
        ok, why = settled_gate(float(v), float(vdd), frac)
        return ok, why, f": {v} V, VDD {vdd}", None
    return gates.run_cases(path, "COMPARE_GATE_CASES", 2, judge, gates.each_side(("low", "high")))


def bench(cname, cells, work):
    full_conf = conf()
    cc = full_conf["corner"][cname]
    frac = full_conf["settle"]["rail_frac"]
    process, temp, vdd = spicekit.corner(cname)
    slew, load = cc["slew_s"], cc["load_f"]
    full = slew / 0.6                      # 0-100 % of a linear ramp with 20-80 % = slew
    # time frame from a first-order estimate: 40 ramps, at least
    w = 40 * full
    e0, e1 = w / 4, w / 4 + w
    tstop = e1 + w
    lines = [spicekit.header(f"compare {cname}", process, temp).rstrip()]
    lines.append(f"VIN a 0 PWL(0 0 {e0:.6g} 0 {e0 + full:.6g} {vdd:g} "
                 f"{e1:.6g} {vdd:g} {e1 + full:.6g} 0)")
    want = []
    for i, (cell, net) in enumerate(cells):
        pins = spicekit.subckt_ports(net, cell)
        node = {"A": "a", "Y": f"y{i}", "VPWR": f"vd{i}", "VPB": f"vd{i}",
                "VGND": "0", "VNB": "0"}
        lines += [f".include {Path(net).resolve()}", f"VDD{i} vd{i} 0 {vdd:g}",
                  f"X{i} {' '.join(node[p] for p in pins)} {cell}", f"CL{i} y{i} 0 {load:g}"]
    lines += [".control", "set num_threads=1",
              f"tran {full / 50:.6g} {tstop:.6g} 0 {full / 50:.6g}"]
    for i in range(len(cells)):
        m = []
        m.append(f"meas tran tf{i} TRIG v(a) VAL={vdd / 2:g} RISE=1 TARG v(y{i}) VAL={vdd / 2:g} FALL=1")
        m.append(f"meas tran tr{i} TRIG v(a) VAL={vdd / 2:g} FALL=1 TARG v(y{i}) VAL={vdd / 2:g} RISE=1")
        m.append(f"meas tran sf{i} TRIG v(y{i}) VAL={0.8 * vdd:g} FALL=1 TARG v(y{i}) VAL={0.2 * vdd:g} FALL=1")
        m.append(f"meas tran sr{i} TRIG v(y{i}) VAL={0.2 * vdd:g} RISE=1 TARG v(y{i}) VAL={0.8 * vdd:g} RISE=1")
        for k, t in enumerate((e0, e1)):
            m.append(f"meas tran q{k}_{i} INTEG i(vdd{i}) FROM={t:.6g} TO={t + 0.97 * w:.6g}")
        for k, t in enumerate((e0, e1, tstop)):
            m.append(f"meas tran i{k}_{i} FIND i(vdd{i}) AT={t - w / 100:.6g}")
            m.append(f"meas tran v{k}_{i} FIND v(y{i}) AT={t - w / 100:.6g}")
        lines += m
        want += [x.split()[2] for x in m]
    lines += [f"echo {spicekit.END}", ".endc", ".end"]
    vals = spicekit.run("\n".join(lines) + "\n", work, f"compare_{cname}", want)
    out = {}
    for i, (cell, net) in enumerate(cells):
        g = {k[:-len(f"{i}")].rstrip("_"): v for k, v in vals.items() if k.endswith(f"{i}")}
        for k in range(3):
            ok, why = settled_gate(g[f"v{k}"], vdd, frac)
            where = f"before edge {k}" if k < 2 else "at the end"
            print(f"compare {cname} {cell}: output {where}: {why}")
            if not ok:
                sys.exit(f"FAIL compare {cname} {cell}: output not settled {where} "
                         f"({g[f'v{k}']:.4g} V): {why}")
        t50 = {0: e0 + full / 2 + g["tf"], 1: e1 + full / 2 + g["tr"]}
        e = []
        for k, t in enumerate((e0, e1)):
            leak = g[f"i{k}"] * (t50[k] - t) + g[f"i{k + 1}"] * (t + 0.97 * w - t50[k])
            e.append(-vdd * (g[f"q{k}"] - leak))
        out[cell] = dict(tf=g["tf"], tr=g["tr"], sf=g["sf"], sr=g["sr"],
                         tpd=(g["tf"] + g["tr"]) / 2, e_fall=e[0], e_rise=e[1],
                         e=(e[0] + e[1]) / 2, vdd=vdd, slew=slew, load=load, temp=temp,
                         process=process)
    return out


def measure(cname, ours=OURS, kit=KIT, work=ROOT / "build" / "compare"):
    bractkit.require_kit()
    for cell, net in (ours, kit):
        if not Path(net).exists():
            sys.exit(f"FAIL compare: {net} does not exist (make pex)")
    return bench(cname, [ours, kit], Path(work).resolve())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--ours", default=str(OURS[1]))
    ap.add_argument("--kit", default=str(KIT[1]))
    ap.add_argument("--gate-cases", help="synthetic cases of the settled guard (no simulation)")
    a = ap.parse_args()
    if a.gate_cases:
        return gate_cases(a.gate_cases)
    res = measure(a.corner, (OURS[0], a.ours), (KIT[0], a.kit))
    for cell, r in res.items():
        print(f"COMPARE {a.corner} {cell} tpd_s={r['tpd']:.5g} tf_s={r['tf']:.5g} "
              f"tr_s={r['tr']:.5g} e_j={r['e']:.5g} e_rise_j={r['e_rise']:.5g} "
              f"e_fall_j={r['e_fall']:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
