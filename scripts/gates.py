"""Numeric pass/fail gates and the runner of their edge cases: the one place of the
arithmetic, the tag and the case-file format that the checks of extract/, char/ and flow/
share. The limits themselves stay where they are written (each caller's TOML or constant).

Gates. Each answers (ok, why); why starts with a tag (grammar below), then the numbers.
  tolerance(got, want, rel, floor)   |got - want| <= max(rel x ref, floor), ref = |want|
                                     unless the caller gives it (e.g. max(|got|, |want|))
  level(v, at, vdd, frac, term)      |v - at| <= frac x VDD: an output level against the
                                     level it must hold
  band(got, want, limit)             |got - want| <= limit, the core of both; returns
                                     (ok, tag, got - want) for a caller that words its own
                                     reason
  bound(x, limit, at_least, term)    one-sided: x >= limit (at_least) or x <= limit
A comparison is `<=` (`>=`): a reading exactly on the limit passes.

The tag: one word  verdict:side[:term]
  verdict  `in` (within the limit: passes) or `OUT` (past it: fails);
  side     where the reading lies: `above`, `below` or `equal` to the value it is compared
           with (the reference for tolerance, level and band; the limit for bound);
  term     tolerance: `rel` when the relative term rel x ref rules (rel x ref >= floor),
           `abs` when the floor does; level and bound: the caller's name of the level or
           bound (`low`, `high`, `dc`, `voh`, `vol`); band: the caller's term or none
           (`in:above`) where the limit has only one.
  A gate that judges several numbers at once joins their answers with "; " (joined()),
  each part with its own tag.

Case files (cases(), judge_cases(), run_cases()): one case a line, `#` starts a comment,
      name  field ...  expect  tag
  expect is `pass` or `fail`; tag is the tag the answer must carry (for a joined answer:
  one of its parts' tags). A case is right when the verdict is the expected one AND the
  tag is; a wrong verdict for the right reason, or the right verdict for another reason,
  is BAD. Every case prints one line `ok |BAD name ... -> pass|fail (expected E T): why`.

Coverage: a case file proves where a gate cuts only when it holds, per group (the kind
  of number, the edge, the gate a line names) and per term, a right case a hair past the
  limit on each side and a hair inside on each side: OUT:above, OUT:below, in:above,
  in:below (each_side()); a one-sided bound can only fail on one side and pass on the
  other, so its caller lists its own (group, tag) pairs. A pair with no right case is a
  BAD line `BAD group: no right case TAG in FILE`.

Tally: the count of an edge-case run (synthetic or end to end): one line per case, the
  missing coverage, then `MARKER n BAD b`; exit status 1 when b > 0 or n == 0.

Callers: tolerance: flow/check_spec.py gate(), char/sta_check.py gate(); level:
  extract/compare.py settled_gate(), char/characterize.py dc_function_gate(), start_gate();
  band: char/check_verilog.py sim_gate(), extract/funcsim.py settle_gate(); bound:
  extract/funcsim.py swing_gate(). run_cases: the --gate-cases of check_spec.py,
  sta_check.py, compare.py, characterize.py, funcsim.py (and --settle-cases);
  judge_cases and Tally: char/verilog_edges.py; Tally: char/sta_edges.py,
  char/stop_edges.py.

Not used by bench/ind/: the independent bench may share no code with the characterizer
(char/ uses this module), so it keeps its own gates (bench/ind/indep.py judge(), gate_*)
and its own edge-case runners (indep.py --gate-cases, bench/ind/corner_edges.py).
"""
from pathlib import Path

SIDES = ("above", "below")


def side(d):
    """The side of a difference got - want: above, below or equal."""
    return "above" if d > 0 else "below" if d < 0 else "equal"


def tag(ok, d, term=""):
    """The tag verdict:side[:term] of an answer."""
    return f"{'in' if ok else 'OUT'}:{side(d)}" + (f":{term}" if term else "")


def band(got, want, limit, term="", slack=0.0):
    """|got - want| <= limit. slack widens the comparison only by the resolution of a
    printed reading (not a limit: the reason states the limit). Returns (ok, tag, got - want)."""
    d = got - want
    ok = abs(d) <= limit + slack
    return ok, tag(ok, d, term), d


def tolerance(got, want, rel, floor, ref=None, unit=""):
    """|got - want| <= max(rel x ref, floor), ref = |want| unless given. The term is rel
    when rel x ref >= floor, else abs. Returns (ok, why); why: `TAG |diff| D <=|> limit L
    [unit] = max(rel x ref, floor F)`."""
    got, want = float(got), float(want)
    ref = abs(want) if ref is None else ref
    r = rel * ref
    lim = max(r, floor)
    ok, t, d = band(got, want, lim, "rel" if r >= floor else "abs")
    return ok, (f"{t} |diff| {abs(d):.6g} {'<=' if ok else '>'} limit {lim:.6g}"
                f"{' ' + unit if unit else ''} = max({rel:g} x {ref:.9g}, floor {floor:g})")


def level(v, at, vdd, frac, term, what=None):
    """An output level v (V) within frac x VDD of the level at (V) it must hold; term
    names that level in the tag, what in the reason (default: its value). Returns (ok, why)."""
    ok, t, d = band(v, at, frac * vdd, term)
    return ok, (f"{t} {v:.6g} V is {abs(d) * 1e3:.6g} mV from {what or f'{at:.6g} V'}, limit "
                f"{frac * 100:g} % of {vdd:g} V = {frac * vdd * 1e3:.6g} mV")


def bound(x, limit, at_least, term):
    """One-sided: x >= limit (at_least) or x <= limit; the side is that of the limit.
    Returns (ok, tag)."""
    d = x - limit
    ok = d >= 0 if at_least else d <= 0
    return ok, tag(ok, d, term)


def joined(answers):
    """Several (ok, why) answers as one: ok when all are, the whys joined by "; "."""
    answers = list(answers)
    return all(ok for ok, _ in answers), "; ".join(why for _, why in answers)


def tags(why):
    """The tags of an answer: the first word of each "; " part."""
    return [p.split()[0] for p in why.split("; ") if p.split()]


def each_side(terms, groups=(None,)):
    """The coverage a two-sided gate needs: (group, tag) for every group and term, a
    failing and a passing case on each side. A term "" stands for a tag without one."""
    return [(g, f"{v}:{s}" + (f":{t}" if t else ""))
            for g in groups for t in terms for v in ("OUT", "in") for s in SIDES]


def cases(path):
    """The case lines of a file: the fields of each line, comments and blank lines dropped."""
    out = []
    for line in Path(path).read_text().splitlines():
        f = line.split("#")[0].split()
        if f:
            out.append(f)
    return out


class Tally:
    """The count of an edge-case run: add() prints a case's line, need() the coverage it
    misses, end() the marker line `MARKER n BAD b` and the exit status."""

    def __init__(self, marker):
        self.marker = marker
        self.n = self.bad = 0
        self.seen = set()

    def add(self, right, text, key=None):
        """One case: right or not, its line (printed after `ok ` / `BAD`), and the
        coverage key (group, tag) it proves when right."""
        self.n += 1
        self.bad += not right
        if right and key is not None:
            self.seen.add(key)
        print(f"{'ok ' if right else 'BAD'} {text}", flush=True)
        return right

    def need(self, keys, where):
        """A BAD line for every (group, tag) of keys that no right case proved."""
        for g, t in keys:
            if (g, t) not in self.seen:
                self.add(False, f"{g + ': ' if g else ''}no right case {t} in {where}")

    def end(self):
        print(f"{self.marker} {self.n} BAD {self.bad}")
        return 1 if self.bad or not self.n else 0


def rows(t, path, nfields, want):
    """The case lines of path with nfields fields each (the name among them); a line with
    another count is a BAD case of the Tally t, its fields named by want."""
    for f in cases(path):
        if len(f) != nfields:
            t.add(False, f"{f[0]}: {len(f)} fields, want {want}: {' '.join(f)}")
            continue
        yield f


class Unknown(ValueError):
    """A case line the judge cannot read (an unknown kind, gate ...): a BAD case."""


def judge_cases(t, path, nfields, judge):
    """Synthetic cases of a gate into the Tally t: every line `name f1 .. fN expect tag`
    (N = nfields), judge(f1, .., fN) -> (ok, why, say, group): the gate's answer, the words
    printed after the name, the coverage group (None when the file has one); raises
    Unknown for a line it cannot read."""
    for f in rows(t, path, nfields + 3, f"name + {nfields} + expect tag"):
        name = f[0]
        *args, expect, want = f[1:]
        try:
            ok, why, say, group = judge(*args)
        except Unknown as e:
            t.add(False, f"{name}: {e}")
            continue
        got = "pass" if ok else "fail"
        right = got == expect and want in tags(why)
        t.add(right, f"{name}{say} -> {got} (expected {expect} {want}): {why}", (group, want))


def run_cases(path, marker, nfields, judge, need):
    """judge_cases() on its own: the cases, then a BAD line for each (group, tag) of need
    (each_side()) without a right case, then `MARKER n BAD b`; returns the exit status."""
    t = Tally(marker)
    judge_cases(t, path, nfields, judge)
    t.need(need, path)
    return t.end()
