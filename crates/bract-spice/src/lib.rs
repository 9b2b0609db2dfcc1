//! Transistor netlists in: a SPICE `.subckt` of the template's two devices.
//!
//! `read(path, &tech)` parses and validates; every error names the file, the
//! line and what is wrong, on one line: `FILE:LINE: what is wrong` (line 0
//! means the file as a whole, e.g. it cannot be read).
//!
//! # What a cell netlist looks like
//!
//! ```text
//! * INV_X1: Y = !A
//! .subckt INV_X1 A Y VPWR VGND VPB VNB
//! XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
//! XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
//! .ends INV_X1
//! ```
//!
//! # Syntax accepted
//!
//! - Comments: a line whose first non-blank character is `*`; the rest of a
//!   line after `;`, or after a `$` that starts a word.
//! - A line whose first non-blank character is `+` continues the statement
//!   before it (comment and blank lines may sit in between). An error in a
//!   continued part names the physical line it is on.
//! - `.subckt`, `.ends`, `.end`, model names and parameter names are
//!   case-insensitive. Cell, device and net names keep their spelling; two
//!   names that differ only in case are an error, because SPICE reads them as
//!   one net while Magic, LEF and Liberty do not.
//! - The file holds one cell: the first `.subckt ... .ends` is read, and
//!   nothing but comments may come before it (a `.end` may follow it; text
//!   after its `.ends` is not read).
//! - Inside it only transistor lines `XMname drain gate source body MODEL
//!   w=.. l=.. [nf=..] [m=..]` (an `X` subckt call, as the sky130 devices
//!   are subckts). `MODEL` is the template's `device.pmos` or `device.nmos`.
//!   `name = value` may carry blanks around `=`.
//! - `w` and `l` are micrometres: `w=1.12`, `w=1.12u` and `w=1.12um` are all
//!   1120 nm, `w=1120n` / `w=1120nm` too. Values are read exactly (no
//!   floating point) and must land on the template's grid (5 nm). `w` is the
//!   total width over `nf` fingers (the BSIM convention the sky130 models
//!   use); each finger `w/nf` must be on the grid and at least
//!   `device.w_min`. `l` must be one of the template's gate lengths
//!   `device.l_allowed` (on either device). `nf` and `m` are whole
//!   numbers >= 1. Other parameters (`ad`, `as`, `mult`, ...) are refused, not
//!   ignored. A value of a millimetre or more is refused with a hint: in the
//!   kit's own netlists `w=650000u` means 0.65 um under `.option scale=1e-6`.
//!
//! # Pin list and connectivity
//!
//! - Ports are the signal pins (at least one) followed by exactly
//!   `VPWR VGND VPB VNB`, in that order and that spelling. Signal pins are
//!   identifiers (`[A-Za-z_][A-Za-z0-9_]*`) because they name LEF, Liberty
//!   and Verilog pins; so is the cell name (it names the .mag file).
//! - pfet bodies are on `VPB`, nfet bodies on `VNB`; `VPB`/`VNB` connect to
//!   nothing but bodies. `0` and `gnd` (SPICE's global ground) are refused.
//! - Every port connects to at least one device.
//! - A net that is not a port must reach at least two device terminals (else
//!   it "connects nowhere"). A non-port net that reaches only gates has no
//!   driver: it is an input missing from the pin list. A non-port net driven
//!   from both the pfet and the nfet side that reaches no gate, nor a gate
//!   or a port through pass devices (neither diffusion on a supply), is an
//!   output missing from the pin list. Internal nets (a series stack node,
//!   an inverter feeding a second stage, a latch's feedback inverter
//!   driving its transmission gate) are fine.
//! - Device names are unique (case-insensitively); a device's drain and
//!   source are different nets.

use bract_tech::Tech;
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

/// Which row a device sits in.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    P,
    N,
}

/// One `XM...` line. Widths are nm; `nf` and `m` are kept as written.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub model: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    /// Total width of the device (all nf fingers, one multiplier), nm.
    pub w_nm: i64,
    pub l_nm: i64,
    pub nf: u32,
    pub m: u32,
    /// 1-based line of the device in the file.
    pub line: usize,
}

/// A validated subckt. `ports` is the port list as written: signal pins,
/// then VPWR, VGND, VPB, VNB.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub path: PathBuf,
}

impl Subckt {
    /// The signal pins: every port but the four supplies.
    pub fn signal_pins(&self) -> &[String] {
        &self.ports[..self.ports.len().saturating_sub(4)]
    }
}

/// Parse or validation fault. Display is the one-line message the CLI prints:
/// `FILE:LINE: what is wrong`.
#[derive(Debug, thiserror::Error)]
#[error("{path}:{line}: {what}", path = path.display())]
pub struct SpiceError {
    pub path: PathBuf,
    pub line: usize,
    pub what: String,
}

/// The supply ports: the met1 rails VPWR and VGND, the bodies VPB (nwell)
/// and VNB (pwell).
pub const VPWR: &str = "VPWR";
pub const VGND: &str = "VGND";
pub const VPB: &str = "VPB";
pub const VNB: &str = "VNB";

/// The four supply ports, in the order they close the pin list.
pub const SUPPLIES: [&str; 4] = [VPWR, VGND, VPB, VNB];

/// Read, parse and validate one netlist against the template.
pub fn read(path: &Path, tech: &Tech) -> Result<Subckt, SpiceError> {
    let bytes = std::fs::read(path).map_err(|e| SpiceError {
        path: path.into(),
        line: 0,
        what: format!("cannot read: {e}"),
    })?;
    let text = String::from_utf8(bytes).map_err(|e| {
        let upto = &e.as_bytes()[..e.utf8_error().valid_up_to()];
        SpiceError {
            path: path.into(),
            line: upto.iter().filter(|&&b| b == b'\n').count() + 1,
            what: "not UTF-8 text".into(),
        }
    })?;
    parse(&text, path, tech)
}

/// Parse and validate netlist text; `path` only names the file in errors
/// and in the result.
pub fn parse(text: &str, path: &Path, tech: &Tech) -> Result<Subckt, SpiceError> {
    Parser { path, tech }.run(text)
}

// ---------------------------------------------------------------- lexing

#[derive(Debug, Clone)]
struct Tok {
    s: String,
    line: usize,
}

#[derive(Debug)]
struct Stmt {
    line: usize,
    toks: Vec<Tok>,
}

impl Stmt {
    fn head(&self) -> &str {
        &self.toks[0].s
    }
    fn head_lc(&self) -> String {
        self.toks[0].s.to_ascii_lowercase()
    }
}

/// Whether `net` reaches a gate or a port through the channels of pass
/// devices (a transmission gate's P and N: neither diffusion on a supply),
/// as a latch's feedback inverter reaches the node it holds.
fn passes_on(net: &str, devices: &[Device], ports: &[String]) -> bool {
    let supply = |n: &str| n == VPWR || n == VGND;
    let mut seen = vec![net];
    let mut i = 0;
    while i < seen.len() {
        let n = seen[i];
        i += 1;
        if ports.iter().any(|p| p == n) || devices.iter().any(|d| d.gate == n) {
            return true;
        }
        for d in devices.iter().filter(|d| !supply(&d.drain) && !supply(&d.source)) {
            for (a, b) in [(&d.drain, &d.source), (&d.source, &d.drain)] {
                if a == n && !seen.contains(&b.as_str()) {
                    seen.push(b);
                }
            }
        }
    }
    false
}

/// Cut the comment off one physical line.
fn strip_comment(line: &str) -> &str {
    let t = line.trim_start();
    if t.starts_with('*') {
        return "";
    }
    let mut end = line.len();
    if let Some(i) = line.find(';') {
        end = i;
    }
    let mut prev_blank = true;
    for (i, c) in line[..end].char_indices() {
        if c == '$' && prev_blank {
            end = i;
            break;
        }
        prev_blank = c.is_whitespace();
    }
    &line[..end]
}

/// Split into words; `=` is a word of its own.
fn words(s: &str, line: usize, out: &mut Vec<Tok>) {
    for w in s.split_whitespace() {
        let mut rest = w;
        while let Some(i) = rest.find('=') {
            if i > 0 {
                out.push(Tok { s: rest[..i].into(), line });
            }
            out.push(Tok { s: "=".into(), line });
            rest = &rest[i + 1..];
        }
        if !rest.is_empty() {
            out.push(Tok { s: rest.into(), line });
        }
    }
}

// ---------------------------------------------------------------- numbers

fn um_str(nm: i64) -> String {
    format!("{}", nm as f64 / 1000.0)
}

fn is_ident(s: &str) -> bool {
    let mut c = s.chars();
    matches!(c.next(), Some(ch) if ch.is_ascii_alphabetic() || ch == '_')
        && c.all(|ch| ch.is_ascii_alphanumeric() || ch == '_')
}

struct Parser<'a> {
    path: &'a Path,
    tech: &'a Tech,
}

/// Mapping from a lower-cased name to the first spelling and its line.
type Spellings = BTreeMap<String, (String, usize)>;

impl<'a> Parser<'a> {
    fn err<T>(&self, line: usize, what: impl Into<String>) -> Result<T, SpiceError> {
        Err(SpiceError { path: self.path.into(), line, what: what.into() })
    }

    fn lex(&self, text: &str) -> Result<(Vec<Stmt>, usize), SpiceError> {
        let mut stmts: Vec<Stmt> = Vec::new();
        let mut nlines = 0;
        for (i, raw) in text.lines().enumerate() {
            let line = i + 1;
            nlines = line;
            let body = strip_comment(raw);
            let t = body.trim_start();
            if t.is_empty() {
                continue;
            }
            if let Some(cont) = t.strip_prefix('+') {
                let Some(last) = stmts.last_mut() else {
                    return self.err(line, "`+` continuation line with no statement before it");
                };
                words(cont, line, &mut last.toks);
            } else {
                let mut toks = Vec::new();
                words(t, line, &mut toks);
                stmts.push(Stmt { line, toks });
            }
        }
        Ok((stmts, nlines))
    }

    /// A length value: plain numbers and `u`/`um` are micrometres, `n`/`nm`
    /// nanometres. Exact, on the grid, positive.
    fn length(&self, dev: &str, key: &str, tok: &Tok) -> Result<i64, SpiceError> {
        let v = tok.s.to_ascii_lowercase();
        let line = tok.line;
        let shown = format!("{key}={}", tok.s);
        let bad = || self.err(line, format!("{dev}: {shown} is not a number"));
        let b = v.as_bytes();
        let mut i = 0;
        let neg = match b.first() {
            Some(b'-') => { i += 1; true }
            Some(b'+') => { i += 1; false }
            _ => false,
        };
        let mut mant: u128 = 0;
        let mut ndig = 0usize;
        let mut frac = 0i64;
        let mut seen_dot = false;
        while i < b.len() {
            let c = b[i];
            if c.is_ascii_digit() {
                if ndig >= 30 {
                    return bad();
                }
                if mant != 0 || c != b'0' {
                    ndig += 1;
                }
                mant = mant * 10 + (c - b'0') as u128;
                if seen_dot {
                    frac += 1;
                }
            } else if c == b'.' && !seen_dot {
                seen_dot = true;
            } else {
                break;
            }
            i += 1;
        }
        let digits_end = i;
        if !b[..digits_end].iter().any(u8::is_ascii_digit) {
            return bad();
        }
        let mut exp: i64 = 0;
        if i < b.len() && b[i] == b'e' {
            // `e` followed by a signed integer is an exponent.
            let mut j = i + 1;
            let eneg = match b.get(j) {
                Some(b'-') => { j += 1; true }
                Some(b'+') => { j += 1; false }
                _ => false,
            };
            let start = j;
            while j < b.len() && b[j].is_ascii_digit() {
                if j - start >= 3 {
                    return bad();
                }
                exp = exp * 10 + (b[j] - b'0') as i64;
                j += 1;
            }
            if j == start {
                return bad();
            }
            if eneg {
                exp = -exp;
            }
            i = j;
        }
        let suffix = &v[i..];
        let unit_exp = match suffix {
            "" | "u" | "um" => 3,
            "n" | "nm" => 0,
            s if !s.chars().all(|c| c.is_ascii_alphabetic()) => return bad(),
            "m" => {
                return self.err(line, format!(
                    "{dev}: {shown}: SPICE reads `m` as milli; w and l are in um (write {key}={})",
                    &tok.s[..i]
                ))
            }
            s => {
                return self.err(line, format!(
                    "{dev}: {shown}: unit `{s}` is not taken; w and l are in um (write {key}={} or {key}={}u)",
                    &tok.s[..i], &tok.s[..i]
                ))
            }
        };
        if mant == 0 || neg {
            return self.err(line, format!("{dev}: {shown} must be positive"));
        }
        let e10 = exp - frac + unit_exp;
        // value = mant * 10^e10 nm
        let nm: Option<u128> = if e10 >= 0 {
            if e10 > 30 { None } else { mant.checked_mul(10u128.pow(e10 as u32)) }
        } else if -e10 > 38 {
            // mant has at most 30 digits: below 1 nm
            Some(0)
        } else {
            let d = 10u128.pow((-e10) as u32);
            if mant < d {
                Some(0)
            } else if mant % d != 0 {
                return self.err(line, format!(
                    "{dev}: {shown} is not on the {} nm grid", self.tech.grid_nm
                ));
            } else {
                Some(mant / d)
            }
        };
        let limit: u128 = 1_000_000; // 1 mm: no transistor dimension
        match nm {
            Some(0) => self.err(line, format!(
                "{dev}: {shown} is less than 1 nm: w and l are in um (e.g. {key}=1.12)"
            )),
            Some(n) if n < limit => {
                let n = n as i64;
                if n % self.tech.grid_nm != 0 {
                    return self.err(line, format!(
                        "{dev}: {shown} ({n} nm) is not on the {} nm grid", self.tech.grid_nm
                    ));
                }
                Ok(n)
            }
            _ if suffix.starts_with('u') => self.err(line, format!(
                "{dev}: {shown} is a millimetre or more: w and l are in um; in the kit's netlists \
                 `u` is SI micro under `.option scale=1e-6` (650000u = 0.65 um)"
            )),
            _ => self.err(line, format!(
                "{dev}: {shown} is a millimetre or more: w and l are in um"
            )),
        }
    }

    fn count(&self, dev: &str, key: &str, tok: &Tok) -> Result<u32, SpiceError> {
        match tok.s.parse::<u32>() {
            Ok(n) if (1..=1000).contains(&n) && tok.s.bytes().all(|c| c.is_ascii_digit()) => Ok(n),
            _ => self.err(tok.line, format!(
                "{dev}: {key}={} is not a whole number from 1 to 1000", tok.s
            )),
        }
    }

    fn run(&self, text: &str) -> Result<Subckt, SpiceError> {
        let (stmts, nlines) = self.lex(text)?;

        // ---- structure: the first .subckt ... .ends
        let Some(start) = stmts.iter().position(|s| s.head_lc() == ".subckt") else {
            return match stmts.first() {
                Some(s) => self.err(s.line, format!(
                    "no .subckt in the file (first statement: `{}`); a cell netlist is \
                     `.subckt NAME PINS... VPWR VGND VPB VNB` ... `.ends`", s.head()
                )),
                None => self.err(nlines.max(1), "no .subckt in the file (nothing but comments)"),
            };
        };
        if let Some(s) = stmts[..start].first() {
            return self.err(s.line, format!(
                "`{}` before the .subckt: only comments may come before it", s.head()
            ));
        }
        let sub = &stmts[start];
        let mut end = None;
        for (k, s) in stmts.iter().enumerate().skip(start + 1) {
            match s.head_lc().as_str() {
                ".ends" => { end = Some(k); break; }
                ".subckt" => return self.err(s.line, format!(
                    "nested .subckt inside `.subckt {}` (line {}): close it with .ends first",
                    sub.toks.get(1).map_or("", |t| t.s.as_str()), sub.line
                )),
                ".end" => return self.err(s.line, format!(
                    "`.end` inside `.subckt {}` (line {}): close it with .ends first",
                    sub.toks.get(1).map_or("", |t| t.s.as_str()), sub.line
                )),
                _ => {}
            }
        }
        let Some(end) = end else {
            return self.err(sub.line, format!(
                "`.subckt {}` has no .ends (file ends at line {nlines})",
                sub.toks.get(1).map_or("", |t| t.s.as_str())
            ));
        };

        // ---- header
        let Some(name_tok) = sub.toks.get(1) else {
            return self.err(sub.line, "`.subckt` without a cell name");
        };
        if let Some(t) = sub.toks.iter().find(|t| t.s == "=") {
            return self.err(t.line, "subckt parameters (`name=value`) are not supported");
        }
        let name = name_tok.s.clone();
        if !is_ident(&name) {
            return self.err(name_tok.line, format!(
                "cell name `{name}`: use letters, digits and _ (it names the .mag, LEF and Liberty cell)"
            ));
        }
        let ends = &stmts[end];
        if let Some(t) = ends.toks.get(1) {
            if t.s != name {
                return self.err(t.line, format!("`.ends {}` closes `.subckt {name}`", t.s));
            }
        }
        if let Some(t) = ends.toks.get(2) {
            return self.err(t.line, format!("`{}` after `.ends {name}`", t.s));
        }
        let port_toks: &[Tok] = &sub.toks[2..];
        let ports: Vec<String> = port_toks.iter().map(|t| t.s.clone()).collect();
        if ports.is_empty() {
            return self.err(sub.line, format!(
                "`.subckt {name}` has an empty pin list: write the signal pins, then VPWR VGND VPB VNB"
            ));
        }
        {
            let mut seen: HashMap<String, &Tok> = HashMap::new();
            for t in port_toks {
                if let Some(first) = seen.insert(t.s.to_ascii_lowercase(), t) {
                    return self.err(t.line, if first.s == t.s {
                        format!("port `{}` is listed twice", t.s)
                    } else {
                        format!("ports `{}` and `{}` differ only in case: SPICE reads them as one", first.s, t.s)
                    });
                }
            }
        }
        for s in SUPPLIES {
            if !ports.iter().any(|p| p == s) {
                if let Some(t) = port_toks.iter().find(|t| t.s.eq_ignore_ascii_case(s)) {
                    return self.err(t.line, format!("supply port `{}` must be written {s}", t.s));
                }
                return self.err(sub.line, format!(
                    "supply port {s} is missing: the pin list is the signal pins, then VPWR VGND VPB VNB"
                ));
            }
        }
        let n = ports.len();
        if n < 4 || ports[n - 4..] != SUPPLIES {
            return self.err(sub.line, format!(
                "the pin list must end with VPWR VGND VPB VNB in that order, found `{}`",
                ports.join(" ")
            ));
        }
        if n == 4 {
            return self.err(sub.line, format!(
                "`.subckt {name}` has no signal pins: list its inputs and outputs before VPWR VGND VPB VNB"
            ));
        }
        for t in &port_toks[..n - 4] {
            if !is_ident(&t.s) {
                return self.err(t.line, format!(
                    "pin `{}`: use letters, digits and _ (it names a LEF, Liberty and Verilog pin)", t.s
                ));
            }
        }

        // ---- devices
        let body = &stmts[start + 1..end];
        if body.is_empty() {
            return self.err(sub.line, format!("`.subckt {name}` holds no transistors"));
        }
        let mut devices = Vec::new();
        let mut dev_toks: Vec<[Tok; 4]> = Vec::new();
        for s in body {
            let (d, nets) = self.device(s)?;
            devices.push(d);
            dev_toks.push(nets);
        }

        // ---- across devices
        {
            let mut seen: HashMap<String, &Device> = HashMap::new();
            for d in &devices {
                if let Some(first) = seen.insert(d.name.to_ascii_lowercase(), d) {
                    return self.err(d.line, format!(
                        "duplicate device name `{}` (first at line {})", d.name, first.line
                    ));
                }
            }
        }
        for (d, nets) in devices.iter().zip(&dev_toks) {
            let (want, well, kind) = match d.kind {
                Kind::P => ("VPB", "the n-well", "pfet"),
                Kind::N => ("VNB", "the p-well", "nfet"),
            };
            if d.body != want {
                return self.err(nets[3].line, format!(
                    "{}: {kind} body on `{}`, must be {want} ({well})", d.name, d.body
                ));
            }
            for (t, term) in nets[..3].iter().zip(["drain", "gate", "source"]) {
                if t.s == "VPB" || t.s == "VNB" {
                    return self.err(t.line, format!(
                        "{}: {term} on {}: VPB and VNB are the well nets, only bodies connect to them",
                        d.name, t.s
                    ));
                }
            }
        }
        // Spelling: one net, one spelling.
        let mut spell: Spellings = BTreeMap::new();
        for t in port_toks {
            spell.insert(t.s.to_ascii_lowercase(), (t.s.clone(), t.line));
        }
        for nets in &dev_toks {
            for t in nets.iter() {
                let e = spell.entry(t.s.to_ascii_lowercase()).or_insert((t.s.clone(), t.line));
                if e.0 != t.s {
                    return self.err(t.line, format!(
                        "nets `{}` and `{}` (line {}) differ only in case: SPICE reads them as one net; write one spelling",
                        t.s, e.0, e.1
                    ));
                }
            }
        }
        // Connectivity.
        #[derive(Default)]
        struct Use {
            first_line: usize,
            gates: Vec<String>,
            p_diff: Vec<String>,
            n_diff: Vec<String>,
            terms: usize,
        }
        let mut uses: BTreeMap<&str, Use> = BTreeMap::new();
        for (d, nets) in devices.iter().zip(&dev_toks) {
            for (i, t) in nets.iter().enumerate() {
                let u = uses.entry(t.s.as_str()).or_insert_with(|| Use { first_line: t.line, ..Use::default() });
                u.terms += 1;
                match (i, d.kind) {
                    (1, _) => u.gates.push(d.name.clone()),
                    (0 | 2, Kind::P) => u.p_diff.push(d.name.clone()),
                    (0 | 2, Kind::N) => u.n_diff.push(d.name.clone()),
                    _ => {}
                }
            }
        }
        for t in port_toks {
            if !uses.contains_key(t.s.as_str()) {
                return self.err(t.line, format!("port `{}` connects to no device", t.s));
            }
        }
        // Report in file order.
        let mut loose: Vec<(&str, &Use)> = uses
            .iter()
            .filter(|(net, _)| !ports.iter().any(|p| p == *net))
            .map(|(k, v)| (*k, v))
            .collect();
        loose.sort_by_key(|(_, u)| u.first_line);
        for (net, u) in loose {
            if u.terms == 1 {
                let (dev, term) = if let Some(g) = u.gates.first() {
                    (g, "gate")
                } else {
                    (u.p_diff.first().or(u.n_diff.first()).expect("a diffusion use"), "diffusion")
                };
                return self.err(u.first_line, format!(
                    "{dev}: {term} net `{net}` connects nowhere: no other terminal is on it and it is not a port"
                ));
            }
            if u.p_diff.is_empty() && u.n_diff.is_empty() {
                return self.err(u.first_line, format!(
                    "net `{net}` reaches only gates ({}) and nothing drives it: an input missing from the pin list",
                    u.gates.join(", ")
                ));
            }
            if u.gates.is_empty() && !u.p_diff.is_empty() && !u.n_diff.is_empty() && !passes_on(net, &devices, &ports) {
                let mut by = u.p_diff.clone();
                by.extend(u.n_diff.iter().cloned());
                return self.err(u.first_line, format!(
                    "net `{net}` is driven ({}) but reaches no gate and is not a port: an output missing from the pin list",
                    by.join(", ")
                ));
            }
        }
        Ok(Subckt { name, ports, devices, path: self.path.into() })
    }

    /// One device statement.
    fn device(&self, s: &Stmt) -> Result<(Device, [Tok; 4]), SpiceError> {
        let tech = self.tech;
        let head = s.head();
        let first = head.chars().next().unwrap_or(' ').to_ascii_lowercase();
        if first == '.' {
            return self.err(s.line, format!(
                "`{head}` is not supported: a cell netlist holds only transistor lines between .subckt and .ends"
            ));
        }
        if first == 'm' {
            return self.err(s.line, format!(
                "`{head}`: write transistors as subckt calls `X{head} d g s b MODEL w=.. l=..` (the sky130 devices are subckts)"
            ));
        }
        if first != 'x' {
            return self.err(s.line, format!(
                "element `{head}` is not supported: a cell netlist holds only transistor lines `XM.. d g s b MODEL w=.. l=..`"
            ));
        }
        let name = head.to_string();
        // Positional words, then name=value pairs.
        let mut pos: Vec<&Tok> = Vec::new();
        let mut params: Vec<(&Tok, &Tok)> = Vec::new();
        let t = &s.toks;
        let mut i = 1;
        while i < t.len() {
            if t[i].s == "=" {
                return self.err(t[i].line, format!("{name}: `=` without a parameter name"));
            }
            if t.get(i + 1).is_some_and(|x| x.s == "=") {
                match t.get(i + 2) {
                    Some(v) if v.s != "=" => params.push((&t[i], v)),
                    _ => return self.err(t[i].line, format!("{name}: `{}=` without a value", t[i].s)),
                }
                i += 3;
                continue;
            }
            if let Some((k, _)) = params.first() {
                return self.err(t[i].line, format!(
                    "{name}: `{}` after the parameters (from `{}=` on)", t[i].s, k.s
                ));
            }
            pos.push(&t[i]);
            i += 1;
        }
        let Some(model_tok) = pos.pop() else {
            return self.err(s.line, format!("{name}: no terminals and no model"));
        };
        let (kind, model) = if model_tok.s.eq_ignore_ascii_case(&tech.pmos) {
            (Kind::P, tech.pmos.clone())
        } else if model_tok.s.eq_ignore_ascii_case(&tech.nmos) {
            (Kind::N, tech.nmos.clone())
        } else {
            return self.err(model_tok.line, format!(
                "{name}: unknown device model `{}`: the template takes {} and {}",
                model_tok.s, tech.pmos, tech.nmos
            ));
        };
        if pos.len() != 4 {
            return self.err(s.line, format!(
                "{name}: {model} has 4 terminals (drain gate source body), found {}", pos.len()
            ));
        }
        for t in &pos {
            if t.s == "0" || t.s.eq_ignore_ascii_case("gnd") {
                return self.err(t.line, format!(
                    "{name}: net `{}` is SPICE's global ground, not a cell net: connect to VGND", t.s
                ));
            }
        }
        let mut w = None;
        let mut l = None;
        let mut nf = None;
        let mut m = None;
        for (k, v) in &params {
            let key = k.s.to_ascii_lowercase();
            let slot_taken = match key.as_str() {
                "w" => w.replace(self.length(&name, &k.s, v)?).is_some(),
                "l" => l.replace(self.length(&name, &k.s, v)?).is_some(),
                "nf" => nf.replace(self.count(&name, &k.s, v)?).is_some(),
                "m" => m.replace(self.count(&name, &k.s, v)?).is_some(),
                _ => return self.err(k.line, format!(
                    "{name}: parameter `{}` is not supported: a device takes w, l, nf and m", k.s
                )),
            };
            if slot_taken {
                return self.err(k.line, format!("{name}: `{}` is given twice", k.s));
            }
        }
        let Some(w_nm) = w else {
            return self.err(s.line, format!("{name}: w= is missing"));
        };
        let Some(l_nm) = l else {
            return self.err(s.line, format!("{name}: l= is missing"));
        };
        let nf = nf.unwrap_or(1);
        let m = m.unwrap_or(1);
        let wtok = params.iter().find(|(k, _)| k.s.eq_ignore_ascii_case("w")).unwrap();
        let ltok = params.iter().find(|(k, _)| k.s.eq_ignore_ascii_case("l")).unwrap();
        let wshow = format!("{}={}", wtok.0.s, wtok.1.s);
        if w_nm % (nf as i64 * tech.grid_nm) != 0 {
            return self.err(wtok.1.line, format!(
                "{name}: {wshow} does not split into nf={nf} fingers on the {} nm grid", tech.grid_nm
            ));
        }
        let finger = w_nm / nf as i64;
        if finger < tech.w_min_nm {
            return self.err(wtok.1.line, if nf == 1 {
                format!("{name}: {wshow} is below the minimum width {} (device.w_min)", um_str(tech.w_min_nm))
            } else {
                format!(
                    "{name}: {wshow} with nf={nf} gives {} um fingers, below the minimum width {} (device.w_min)",
                    um_str(finger), um_str(tech.w_min_nm)
                )
            });
        }
        if !tech.l_allowed(l_nm) {
            return self.err(ltok.1.line, format!(
                "{name}: {}={} is not one of the template's gate lengths {} (device.l_allowed)",
                ltok.0.s, ltok.1.s, tech.l_allowed_um()
            ));
        }
        let nets = [pos[0].clone(), pos[1].clone(), pos[2].clone(), pos[3].clone()];
        if nets[0].s == nets[2].s {
            return self.err(s.line, format!(
                "{name}: drain and source are both on `{}`: the device does nothing", nets[0].s
            ));
        }
        let dev = Device {
            name,
            kind,
            model,
            drain: nets[0].s.clone(),
            gate: nets[1].s.clone(),
            source: nets[2].s.clone(),
            body: nets[3].s.clone(),
            w_nm,
            l_nm,
            nf,
            m,
            line: s.line,
        };
        Ok((dev, nets))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load_default().unwrap()
    }

    fn root() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
    }

    fn p(text: &str) -> Result<Subckt, SpiceError> {
        parse(text, Path::new("t.spice"), &tech())
    }

    /// An inverter with the given nfet parameters, from the template's models.
    fn inv(nparams: &str) -> String {
        let t = tech();
        format!(
            ".subckt INV_X1 A Y VPWR VGND VPB VNB\n\
             XMP Y A VPWR VPB {} w=1.12 l={}\n\
             XMN Y A VGND VNB {} {nparams}\n\
             .ends\n",
            t.pmos, um_str(t.l_nm), t.nmos
        )
    }

    fn msg(r: Result<Subckt, SpiceError>) -> String {
        r.expect_err("must fail").to_string()
    }

    #[test]
    fn reads_the_inverter() {
        let t = tech();
        let s = read(&root().join("cells/INV_X1.spice"), &t).unwrap();
        assert_eq!(s.name, "INV_X1");
        assert_eq!(s.ports, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
        assert_eq!(s.signal_pins(), ["A", "Y"]);
        assert_eq!(s.devices.len(), 2);
        let (mp, mn) = (&s.devices[0], &s.devices[1]);
        assert_eq!((mp.name.as_str(), mp.kind, mp.model.as_str()), ("XMP", Kind::P, t.pmos.as_str()));
        assert_eq!((mn.name.as_str(), mn.kind, mn.model.as_str()), ("XMN", Kind::N, t.nmos.as_str()));
        assert_eq!([&mp.drain, &mp.gate, &mp.source, &mp.body], ["Y", "A", "VPWR", "VPB"]);
        assert_eq!([&mn.drain, &mn.gate, &mn.source, &mn.body], ["Y", "A", "VGND", "VNB"]);
        // the line each device stands on in the file (its header may grow)
        let text = std::fs::read_to_string(root().join("cells/INV_X1.spice")).unwrap();
        let line_of = |dev: &str| text.lines().position(|l| l.starts_with(dev)).unwrap() + 1;
        assert_eq!((mp.w_nm, mp.l_nm, mp.nf, mp.m, mp.line), (1120, t.l_nm, 1, 1, line_of("XMP ")));
        assert_eq!((mn.w_nm, mn.l_nm, mn.nf, mn.m, mn.line), (740, t.l_nm, 1, 1, line_of("XMN ")));
    }

    /// A latch's feedback inverter drives only its transmission gate: its
    /// output reaches the held node's gates through the pass devices.
    #[test]
    fn a_net_that_reaches_gates_through_pass_devices_is_internal() {
        let t = tech();
        let dev = |name: &str, d: &str, g: &str, s: &str, p: bool| {
            let (model, body) = if p { (&t.pmos, "VPB") } else { (&t.nmos, "VNB") };
            format!("{name} {d} {g} {s} {body} {model} w=0.42 l=0.15\n")
        };
        let mut text = String::from(".subckt DLAT D CK Q VPWR VGND VPB VNB\n");
        for (name, d, g, s, p) in [
            ("XP0", "ckb", "CK", "VPWR", true), ("XN0", "ckb", "CK", "VGND", false),
            ("XP1", "D", "ckb", "n1", true), ("XN1", "D", "CK", "n1", false),
            ("XP2", "Q", "n1", "VPWR", true), ("XN2", "Q", "n1", "VGND", false),
            ("XP3", "fb", "Q", "VPWR", true), ("XN3", "fb", "Q", "VGND", false),
            ("XP4", "fb", "CK", "n1", true), ("XN4", "fb", "ckb", "n1", false),
        ] {
            text += &dev(name, d, g, s, p);
        }
        text += ".ends\n";
        assert_eq!(p(&text).unwrap().devices.len(), 10);
        // The feedback gate led to a node of its own: fb reaches only x,
        // which reaches no gate or port.
        let cut = text.replace("fb CK n1", "fb CK x").replace("fb ckb n1", "fb ckb x");
        assert_eq!(msg(p(&cut)), "t.spice:8: net `fb` is driven (XP3, XP4, XN3, XN4) but reaches no gate and is not a port: an output missing from the pin list");
    }

    #[test]
    fn syntax_comments_continuations_case_units() {
        let t = tech();
        let text = format!(
            "* title comment\n\
             \n\
             .SUBCKT INV_X1 A Y ; trailing comment\n\
             + VPWR VGND $ a dollar comment\n\
             * a comment between continuations\n\
             + VPB VNB\n\
             XMP Y A VPWR VPB {} W = 1.12U\n\
             +   L=150n NF=2 M=3\n\
             xmn Y A VGND VNB {} w=740nm l=0.15um\n\
             .Ends INV_X1\n\
             .END\n\
             this text after .ends is not read\n",
            t.pmos.to_uppercase(), t.nmos
        );
        let s = p(&text).unwrap();
        assert_eq!(s.ports, ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]);
        let (mp, mn) = (&s.devices[0], &s.devices[1]);
        assert_eq!(mp.model, t.pmos, "model spelling is the template's");
        assert_eq!((mp.w_nm, mp.l_nm, mp.nf, mp.m, mp.line), (1120, 150, 2, 3, 7));
        assert_eq!((mn.name.as_str(), mn.w_nm, mn.l_nm, mn.line), ("xmn", 740, 150, 9));
    }

    #[test]
    fn number_forms() {
        let t = tech();
        for v in ["1.12", "1.12u", "1.12um", "1.12U", "1120n", "1120nm", "1.12e0", "112e-2",
                  "+1.12", "0.112e1", "1.120000", "001.12"] {
            let s = p(&inv(&format!("w={v} l=0.15"))).unwrap_or_else(|e| panic!("w={v}: {e}"));
            assert_eq!(s.devices[1].w_nm, 1120, "w={v}");
        }
        let bad = [
            ("1.1.2", "is not a number"), ("abc", "is not a number"), ("1e", "is not a number"),
            ("1.12x7", "is not a number"), ("{wn}", "is not a number"), ("'1.12'", "is not a number"),
            ("1.12m", "SPICE reads `m` as milli"), ("1.12meg", "unit `meg` is not taken"),
            ("1.12p", "unit `p` is not taken"), ("-1.12", "must be positive"), ("0", "must be positive"),
            ("1.12e-6", "less than 1 nm"), ("650000u", "a millimetre or more"),
            ("1e+06u", "a millimetre or more"), ("2000", "a millimetre or more"),
            ("1.123", "(1123 nm) is not on the 5 nm grid"), ("1.1205", "is not on the 5 nm grid"),
        ];
        for (v, want) in bad {
            let m = msg(p(&inv(&format!("w={v} l=0.15"))));
            assert!(m.starts_with("t.spice:3: XMN: "), "w={v}: {m}");
            assert!(m.contains(want), "w={v}: `{m}` lacks `{want}`");
        }
        assert_eq!(t.grid_nm, 5, "the messages above name the 5 nm grid");
    }

    /// Each numeric gate: just inside passes, just past fails, on each side.
    #[test]
    fn numeric_edges() {
        let t = tech();
        let (wmin, l, g) = (t.w_min_nm, t.l_nm, t.grid_nm);
        let ok = |w: i64, l: i64, nf: u32| p(&inv(&format!("w={} l={} nf={nf}", um_str(w), um_str(l))));
        // W exactly w_min passes, w_min - grid fails.
        assert_eq!(ok(wmin, l, 1).unwrap().devices[1].w_nm, wmin);
        let m = msg(ok(wmin - g, l, 1));
        assert!(m.contains(&format!("is below the minimum width {} (device.w_min)", um_str(wmin))), "{m}");
        // Per finger: 2 x w_min on nf=2 passes, 2 x (w_min - grid) fails.
        assert_eq!(ok(2 * wmin, l, 2).unwrap().devices[1].nf, 2);
        let m = msg(ok(2 * (wmin - g), l, 2));
        assert!(m.contains(&format!("gives {} um fingers", um_str(wmin - g))), "{m}");
        // A total that splits off the grid.
        let m = msg(ok(2 * wmin + g, l, 2));
        assert!(m.contains("does not split into nf=2 fingers on the 5 nm grid"), "{m}");
        // L: the minimum is the first allowed length.
        assert_eq!(t.l_allowed_nm.first(), Some(&l));
        // nf and m: 1 passes, 0 fails.
        let m = msg(p(&inv("w=0.74 l=0.15 m=0")));
        assert!(m.contains("XMN: m=0 is not a whole number from 1 to 1000"), "{m}");
    }

    /// Each allowed gate length passes on both devices, and is kept as
    /// written; one grid step either side of each fails (unless that step is
    /// itself allowed), with the one-line message naming the allowed set.
    #[test]
    fn gate_lengths() {
        let t = tech();
        let g = t.grid_nm;
        assert!(t.l_allowed_nm.len() >= 2, "the test wants more than one length");
        let set = t.l_allowed_um();
        let cell = |lp: i64, ln: i64| format!(
            ".subckt INV_X1 A Y VPWR VGND VPB VNB\n\
             XMP Y A VPWR VPB {} w=1.12 l={}\n\
             XMN Y A VGND VNB {} w=0.74 l={}\n\
             .ends\n",
            t.pmos, um_str(lp), t.nmos, um_str(ln));
        for &l in &t.l_allowed_nm {
            for (lp, ln) in [(l, t.l_nm), (t.l_nm, l), (l, l)] {
                let s = p(&cell(lp, ln)).unwrap_or_else(|e| panic!("l={}: {e}", um_str(l)));
                assert_eq!((s.devices[0].l_nm, s.devices[1].l_nm), (lp, ln));
            }
            for bad in [l - g, l + g] {
                if t.l_allowed(bad) {
                    continue;
                }
                let m = msg(p(&cell(bad, t.l_nm)));
                assert_eq!(m, format!(
                    "t.spice:2: XMP: l={} is not one of the template's gate lengths {set} (device.l_allowed)",
                    um_str(bad)));
                let m = msg(p(&cell(t.l_nm, bad)));
                assert_eq!(m, format!(
                    "t.spice:3: XMN: l={} is not one of the template's gate lengths {set} (device.l_allowed)",
                    um_str(bad)));
            }
        }
        // Between two allowed lengths, and the forms a length may take.
        assert_eq!(set, "0.15, 0.16, 0.25, 0.35", "the cases below name the workspace's set");
        for (v, nm) in [("0.25", 250), ("0.25u", 250), ("250n", 250), ("0.35um", 350), ("160nm", 160)] {
            let s = p(&inv(&format!("w=0.74 l={v}"))).unwrap_or_else(|e| panic!("l={v}: {e}"));
            assert_eq!(s.devices[1].l_nm, nm, "l={v}");
        }
        for v in ["0.2", "0.3", "0.5", "0.18", "0.1"] {
            let m = msg(p(&inv(&format!("w=0.74 l={v}"))));
            assert!(m.ends_with(&format!("XMN: l={v} is not one of the template's gate lengths {set} (device.l_allowed)")), "{m}");
        }
    }

    /// The connectivity rules let real multi-device cells through.
    #[test]
    fn internal_nets_are_fine() {
        let t = tech();
        let (pm, nm) = (&t.pmos, &t.nmos);
        // NAND2: series stack node n1 touches only nfet diffusion.
        let nand = format!(
            ".subckt NAND2_X1 A B Y VPWR VGND VPB VNB\n\
             XMPA Y A VPWR VPB {pm} w=1.12 l=0.15\n\
             XMPB Y B VPWR VPB {pm} w=1.12 l=0.15\n\
             XMNA Y A n1 VNB {nm} w=0.74 l=0.15\n\
             XMNB n1 B VGND VNB {nm} w=0.74 l=0.15\n\
             .ends\n");
        assert_eq!(p(&nand).unwrap().devices.len(), 4);
        // BUF: the first stage's output is internal and drives the second stage.
        let buf = format!(
            ".subckt BUF_X1 A X VPWR VGND VPB VNB\n\
             XMP1 an A VPWR VPB {pm} w=1.12 l=0.15\n\
             XMN1 an A VGND VNB {nm} w=0.74 l=0.15\n\
             XMP2 X an VPWR VPB {pm} w=1.12 l=0.15\n\
             XMN2 X an VGND VNB {nm} w=0.74 l=0.15\n\
             .ends BUF_X1\n");
        assert_eq!(p(&buf).unwrap().signal_pins(), ["A", "X"]);
    }

    #[test]
    fn file_faults() {
        let t = tech();
        let dir = std::env::temp_dir().join(format!("bract-spice-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let missing = dir.join("nope.spice");
        let m = read(&missing, &t).unwrap_err().to_string();
        assert!(m.starts_with(&format!("{}:0: cannot read: ", missing.display())), "{m}");
        let bin = dir.join("bin.spice");
        std::fs::write(&bin, b"* ok\n* ok\n.subckt \xff\n").unwrap();
        assert_eq!(read(&bin, &t).unwrap_err().to_string(), format!("{}:3: not UTF-8 text", bin.display()));
        let empty = dir.join("empty.spice");
        std::fs::write(&empty, "* only\n* comments\n").unwrap();
        assert_eq!(read(&empty, &t).unwrap_err().to_string(),
                   format!("{}:2: no .subckt in the file (nothing but comments)", empty.display()));
        std::fs::remove_dir_all(&dir).unwrap();
    }

    // ------------------------------------------------ tests/cases/bad

    fn bad_dir() -> PathBuf {
        root().join("tests/cases/bad")
    }

    /// `* expect: LINE: what` on the first line of a case file.
    fn expected(path: &Path) -> String {
        let text = std::fs::read_to_string(path).unwrap();
        let first = text.lines().next().unwrap_or("");
        first.strip_prefix("* expect: ")
            .unwrap_or_else(|| panic!("{}: first line must be `* expect: LINE: message`", path.display()))
            .to_string()
    }

    fn case(name: &str) {
        let path = bad_dir().join(format!("{name}.spice"));
        let want = format!("{}:{}", path.display(), expected(&path));
        let got = read(&path, &tech()).expect_err("a bad case must fail").to_string();
        assert_eq!(got, want);
        assert!(!got.contains('\n'), "one line");
    }

    macro_rules! cases {
        ($($name:ident),* $(,)?) => {
            const CASES: &[&str] = &[$(stringify!($name)),*];
            mod case {
                $( #[test] fn $name() { super::case(stringify!($name)) } )*
            }
        };
    }

    cases!(
        before_subckt, body_nfet_vgnd, body_pfet_vnb, body_pfet_vpwr, cell_name,
        continuation_orphan, device_duplicate, device_duplicate_case, diff_nowhere, dot_command,
        drain_is_source, element_mos, element_other, ends_mismatch, gate_nowhere, input_unlisted,
        l_between, l_long, l_long_max, l_short, model_unknown, net_case, net_global_ground, nf_malformed,
        number_kit_scale, number_malformed, number_meters, number_milli, output_unlisted,
        output_unlisted_through_tg,
        param_twice, param_unknown, pins_empty, pins_no_signal, port_twice, port_unused,
        subckt_empty, subckt_end_before_ends, subckt_missing, subckt_nested, subckt_unterminated,
        supply_case, supply_missing, supply_order, terminals_count, w_below_min,
        w_below_min_finger, w_missing, w_off_grid, w_sub_nm, well_on_source,
    );

    /// Every case file has its test above, and every test its file.
    #[test]
    fn every_case_file_is_tested() {
        let mut files: Vec<String> = std::fs::read_dir(bad_dir()).unwrap()
            .map(|e| e.unwrap().file_name().into_string().unwrap())
            .filter_map(|f| f.strip_suffix(".spice").map(String::from))
            .collect();
        files.sort();
        let mut listed: Vec<String> = CASES.iter().map(|s| s.to_string()).collect();
        listed.sort();
        assert_eq!(files, listed);
    }
}
