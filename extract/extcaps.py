"""Every capacitance once in Magic's R+C netlist (extresist), for extract/pex.py.

Magic 8.3's extresist counts coupling capacitance twice. Reading the .ext file it
adds every coupling `cap N M c` to the capacitance of both N and M (ResReadCapacitor,
"moving the capacitance to the substrate"), spreads that sum over the net's resistor
nodes by area (the .res.ext `rnode` values) and ignores the net's own capacitance to
the substrate (the .ext `node` value G). ext2spice then writes, for a net whose
original node is kept:
    the coupling lines N-M (as without extresist),
    N-substrate = G + the rnode value of N itself,
    subnode-substrate = its rnode value ($ **FLOATING);
the rnode values add up to the net's coupling sum, so that sum counts twice. For a
net whose original node extresist replaced by subnodes (an internal diffusion node
such as a_116_47#), the coupling lines and G are dropped instead.

rebuild() checks that Magic's capacitors are exactly this model (else the tool has
changed, and it stops), then writes them again: each net's G spread over its nodes
by the rnode weights, and each coupling once, between the kept node of each net (for
a replaced node: its subnode of largest weight). Written as ext2spice writes a
capacitor (fF, 5 decimals; a coupling under 1 aF is printed as 0 there, so it is left
out here; a negative rnode value, which Magic gives a subnode at times, is written by no line
and weighs 0), the R+C netlist then holds the capacitors of the C-only one.
"""
import re
import shlex
from collections import defaultdict

PRINT_MIN_AF = 1.0       # ext2spice prints a capacitor under 1 aF (1e-18 F) as 0, and a negative one
                         # not at all (an rnode of sky130_fd_sc_hs__xnor2_1, VPWR.t1 at -7.1 aF: no line)
LINE_SLACK_AF = 0.011    # ext2spice truncates to 5 decimals of fF (0.01 aF) per line
SUFFIX = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "k": 1e18, "": 1e15}
SUB = re.compile(r"^(.+)\.[tn][0-9]+$")


class CapError(ValueError):
    pass


def value_af(tok):
    """A SPICE capacitance token (0.0912f, 1.2p, 0, 3e-16) in aF."""
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnumk]?)", tok.strip().lower())
    if not m:
        raise CapError(f"capacitance {tok!r} not understood")
    return float(m.group(1)) * SUFFIX[m.group(2)] * 1e3


def fmt_ff(af):
    """aF as ext2spice writes fF: 5 decimals, trailing zeros dropped; '' when 0."""
    s = f"{af / 1e3:.5f}".rstrip("0").rstrip(".")
    return "" if s in ("", "0", "-0") else s + "f"


def read_ext(path):
    """(.ext) -> (G {net: aF to substrate}, substrate name, couplings [(N, M, aF)])."""
    cscale, ground, sub, couple = 1.0, {}, None, []
    for line in path.read_text().splitlines():
        t = shlex.split(line)
        if not t:
            continue
        if t[0] == "scale":
            cscale = float(t[2])
        elif t[0] == "use":
            raise CapError(f"{path.name} has subcells (`use`): flat cells only")
        elif t[0] in ("node", "substrate"):
            ground[t[1]] = float(t[3]) * cscale
            if t[0] == "substrate":
                sub = t[1]
        elif t[0] == "cap":
            couple.append((t[1], t[2], float(t[3]) * cscale))
    if sub is None:
        raise CapError(f"{path.name} names no substrate node")
    return ground, sub, couple


def read_res(path):
    """(.res.ext) -> {rnode name: aF}, values of a repeated name added."""
    cscale, cap = 1.0, defaultdict(float)
    for line in path.read_text().splitlines():
        t = shlex.split(line)
        if t and t[0] == "scale":
            cscale = float(t[2])
        elif t and t[0] == "rnode":
            cap[t[1]] += float(t[3]) * cscale
    return dict(cap)


def rebuild(text, ext, res):
    """The R+C netlist text with its capacitor lines written again (module doc).
    ext, res: the .ext and .res.ext Paths. Raises CapError when Magic's capacitors are
    not the model, or a node cannot be placed on a net. Returns (text, {net: (G, S)})."""
    ground, sub, couple = read_ext(ext)
    rcap = read_res(res) if res.exists() else {}
    net_of = {}
    for n in ground:
        net_of[n] = net_of[n.rstrip("#")] = n
    lines = text.splitlines()
    end = next((i for i, l in enumerate(lines) if l.split()[:1] == [".ends"]), None)
    if end is None:
        raise CapError("no .ends")
    body = [(i, l.split()) for i, l in enumerate(lines[:end]) if l[:1] and l[:1] in "XRC"]
    nodes = set()
    for _, f in body:
        k = f[0][0]
        nodes.update(f[1:5] if k == "X" else f[1:3])
    nodes = {n for n in nodes if "=" not in n and not n.startswith("sky130_")}

    def net(name):
        if name in net_of:
            return net_of[name], True
        m = SUB.match(name)
        if m and m.group(1) in net_of:
            return net_of[m.group(1)], False
        raise CapError(f"node {name} is on no net of {ext.name}")

    members = defaultdict(list)          # net -> its netlist nodes
    kept = {}                            # net -> its original node's netlist name
    for n in sorted(nodes):
        N, main = net(n)
        members[N].append(n)
        if main:
            kept[N] = n
    if sub not in kept:
        raise CapError(f"substrate {sub} is not a node of the netlist")

    # Magic's capacitors must be the model of the module doc, pair by pair.
    want, count = defaultdict(float), defaultdict(int)

    def magic(a, b, af):
        key = tuple(sorted((a, b)))
        # ext2spice writes a capacitor only when its value is positive, and one under 1 aF as
        # 0: a subnode whose rnode value is negative (extresist's spread of a net's coupling
        # sum can give one subnode a negative share: the kit's o21a_1, VPWR.t0 -13.3 aF) has
        # no line.
        want[key] += af if af >= PRINT_MIN_AF else 0.0
        count[key] += 1
    for N, ns in members.items():
        if N == sub:
            continue
        for n in ns:
            c = rcap.get(n, 0.0)
            if n == kept.get(N):
                magic(n, sub, ground[N] + c)
            elif c:
                magic(n, sub, c)
    for a, b, c in couple:
        if a in kept and b in kept:
            magic(kept[a], kept[b], c)
    got = defaultdict(float)
    for _, f in body:
        if f[0][0] == "C":
            got[tuple(sorted(f[1:3]))] += value_af(f[3])
    for key in sorted(set(got) | set(want)):
        g, w = got.get(key, 0.0), want.get(key, 0.0)
        if abs(g - w) > LINE_SLACK_AF * max(count.get(key, 0), 1):
            raise CapError(f"capacitance {key[0]}-{key[1]} is {g:.4f} aF, extresist's double "
                           f"count predicts {w:.4f} aF: Magic's output is not the model")

    # Written again: G over each net's nodes by rnode weight, each coupling once.
    out = []
    weight, anchor, info = {}, {}, {}
    for N, ns in members.items():
        w = {n: max(rcap.get(n, 0.0), 0.0) for n in ns}
        s = sum(w.values())
        info[N] = (ground.get(N, 0.0), sum(rcap.get(n, 0.0) for n in ns))
        if s <= 0:
            first = kept.get(N, ns[0])
            w, s = {n: float(n == first) for n in ns}, 1.0
        weight[N] = {n: v / s for n, v in w.items()}
        anchor[N] = kept.get(N) or min(ns, key=lambda n: (-w[n], n))
    for N in sorted(members):
        if N == sub or not ground.get(N):
            continue
        for n in sorted(members[N]):
            v = fmt_ff(ground[N] * weight[N][n])
            if v:
                out.append((n, sub, v))
    for a, b, c in couple:
        if abs(c) < PRINT_MIN_AF:
            continue
        for x in (a, b):
            if x not in members:
                raise CapError(f"coupling {a}-{b}: net {x} has no node in the netlist")
        out.append((anchor[a], anchor[b], fmt_ff(c)))
    keep = [l for i, l in enumerate(lines[:end]) if l[:1] != "C"]
    new = [f"C{k} {a} {b} {v}" for k, (a, b, v) in enumerate(out)]
    return "\n".join(keep + new + lines[end:]) + "\n", info
