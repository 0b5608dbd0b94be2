"""Hold the bench decks of a run folder to the conditions of spec/lna.yaml.

    python -m zaslimlna.bench_conditions build/lna_fb/bench-short short

bench.py keeps every deck as run beside its figures (<view>/<corner>.smallsig.spice and
<corner>.two_tone.spice). This reads those rendered decks, not the templates, so a template edit,
a rendering slip or a stale deck all show. Per deck: source resistance, supply, load, the band and
point count of .ac and .noise, the two-tone and P1dB tones (near 900 MHz, on FFT bins of the
record), the NF reference temperature and the DUT netlist; per view and bench: the (model section,
temperature) pairs run are exactly the form's (in pre and post, with the skewed sections the form
runs, spec/lna.yaml skewed_corners). Every problem is one sentence naming the deck.
"""
import argparse
import math
import re
import sys
from pathlib import Path

from . import BUILD, rf, spec as speclib
from .bench import VIEWS, extracted_netlist, load_settings
from .errors import FlowError
from .spice_number import spice_number

BENCH_KINDS = ("smallsig", "two_tone")
REL_TOL = 1e-6                # numeric conditions: the deck's number against the spec's
BIN_TOL = 1e-6                # f * record must be this close to an integer (coherent record)
IIP3_NEAR_HZ = 0.9e9          # spec row iip3_dbm: "two tones near 900 MHz"
IIP3_NEAR_REL = 0.10
# The nodes each bench element must join (`0` and `gnd` are the same node to ngspice).
NODES = {"VDD": {"smallsig": ("vdd", "0"), "two_tone": ("vdd", "0")},
         "RS": {"smallsig": ("src", "in"), "two_tone": ("src2", "in")},
         "CL": {"smallsig": ("out", "0"), "two_tone": ("out", "0")}}
DECK_NAME = re.compile(r"^(?P<corner>[^.]+)\.(?P<bench>smallsig|two_tone)\.spice$")


class Unreadable(Exception):
    """A line the check needs is missing or malformed: reported as a problem of the deck."""


# ---- numbers ---------------------------------------------------------------------------------

def _num(text: str, what: str) -> float:
    try:
        return spice_number(text)
    except ValueError:
        raise Unreadable(f"{what} {text!r} is not a number") from None


def _same(a: float, b: float) -> bool:
    return math.isclose(a, b, rel_tol=REL_TOL, abs_tol=0.0)


# ---- the deck --------------------------------------------------------------------------------

class Deck:
    """A rendered ngspice deck: netlist lines (continuations joined) and .control lines."""

    def __init__(self, path: Path, text: str):
        self.path = path
        self.netlist: list[str] = []
        self.control: list[str] = []
        inside = False
        for raw in text.splitlines()[1:]:      # a SPICE deck's first line is its title
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            low = line.lower()
            if low.startswith(".control"):
                inside = True
            elif low.startswith(".endc"):
                inside = False
            elif inside:
                self.control.append(line)      # `$t` is a variable here, not a comment
            elif line.startswith("+") and self.netlist:
                self.netlist[-1] += " " + line[1:].strip()
            else:
                self.netlist.append(re.sub(r"\s[$;].*$", "", line))

    # netlist part
    def dots(self, *names: str) -> list[list[str]]:
        """Token lists of the dot lines named (e.g. '.lib'), in order."""
        return [ln.split() for ln in self.netlist if ln.split()[0].lower() in names]

    def element(self, name: str) -> list[str]:
        found = [ln.split() for ln in self.netlist if ln.split()[0].lower() == name.lower()]
        if not found:
            raise Unreadable(f"no `{name}` element line")
        if len(found) > 1:
            raise Unreadable(f"{len(found)} `{name}` element lines")
        return found[0]

    # .control part
    def commands(self, word: str) -> list[tuple[int, list[str]]]:
        """(index, tokens) of the .control lines whose command is `word`."""
        out = []
        for i, ln in enumerate(self.control):
            tok = ln.split()
            if tok[0].lower() == word:
                out.append((i, tok))
        return out

    def first(self, word: str, what: str) -> tuple[int, list[str]]:
        found = self.commands(word)
        if not found:
            raise Unreadable(f"no `{word}` line ({what})")
        return found[0]

    def let(self, vector: str) -> str:
        for ln in self.control:
            m = re.match(rf"let\s+{re.escape(vector)}\s*=\s*(.*)$", ln, re.I)
            if m:
                return m.group(1).strip()
        raise Unreadable(f"no `let {vector} = ...` line")

    def sin(self, source: str) -> list[float]:
        """The sin(...) arguments of a source element: offset, amplitude, frequency, ..."""
        line = " ".join(self.element(source))
        m = re.search(r"\bsin\s*\(([^)]*)\)", line, re.I)
        if not m:
            raise Unreadable(f"`{source}` has no sin(...) source")
        args = [a for a in re.split(r"[\s,]+", m.group(1).strip()) if a]
        if len(args) < 3:
            raise Unreadable(f"`{source}` sin(...) lacks a frequency")
        return [_num(a, f"{source} sin argument") for a in args]


def read_deck(path: Path) -> Deck:
    return Deck(path, Path(path).read_text())


# ---- what a deck says ------------------------------------------------------------------------

def model_section(deck: Deck) -> str:
    libs = deck.dots(".lib")
    if len(libs) != 1:
        raise Unreadable(f"{len(libs)} `.lib` lines, expected one (the model section)")
    if len(libs[0]) != 3:
        raise Unreadable("the `.lib` line is not `.lib <model lib> <section>`")
    return libs[0][2].lower()


def dut_include(deck: Deck) -> Path:
    incs = deck.dots(".include", ".inc", ".incl")
    if len(incs) != 1:
        raise Unreadable(f"{len(incs)} `.include` lines, expected one (the DUT netlist)")
    if len(incs[0]) != 2:
        raise Unreadable("the `.include` line is not `.include <DUT netlist>`")
    return Path(incs[0][1].strip("\"'"))


def temperatures(deck: Deck) -> list[int | float]:
    """The temperatures the deck's `foreach t` loops run (every loop must run the same)."""
    loops = [tok[2:] for _, tok in deck.commands("foreach") if len(tok) >= 2 and tok[1] == "t"]
    if not loops:
        raise Unreadable("no `foreach t` loop (the temperatures)")
    runs = []
    for loop in loops:
        vals = [_num(v, "temperature") for v in loop]
        runs.append([int(v) if v == int(v) else v for v in vals])
    if any(sorted(r) != sorted(runs[0]) for r in runs):
        raise Unreadable(f"its `foreach t` loops run different temperatures: {runs}")
    return runs[0]


def temperature_applied(deck: Deck) -> list[str]:
    """Each `foreach t` loop must set the simulator's temperature, else $t is only a label."""
    loops = sum(1 for _, tok in deck.commands("foreach") if len(tok) >= 2 and tok[1] == "t")
    sets = sum(bool(re.fullmatch(r"option\s+temp\s*=\s*\$t", ln, re.I)) for ln in deck.control)
    if sets < loops:
        return [f"{loops} `foreach t` loop(s) but {sets} `option temp=$t`: a loop's temperature "
                "is not simulated"]
    return []


def value_after_nodes(tokens: list[str], what: str) -> float:
    """The value of a two-node element: `R a b 50`, `V a b dc 1.2 ac 0`, `V a b 1.2`."""
    rest = tokens[3:]
    if rest and rest[0].lower() == "dc":
        rest = rest[1:]
    if not rest:
        raise Unreadable(f"`{' '.join(tokens)}` has no {what} value")
    return _num(rest[0].split("=")[-1], what)


# ---- checks: each returns problem sentences without the path -----------------------------------

def _element_checks(deck: Deck, bench: str, cond: dict) -> list[str]:
    out = []
    want = {"VDD": ("supply voltage", cond["supply_v"], "V", "supply_v"),
            "RS": ("source resistance", cond["source_ohm"], "ohm", "source_ohm"),
            "CL": ("load capacitance", cond["load_f"], "F", "load_f")}
    for name, (what, spec_val, unit, key) in want.items():
        try:
            tok = deck.element(name)
            nodes = tuple("0" if n.lower() == "gnd" else n.lower() for n in tok[1:3])
            if nodes != NODES[name][bench]:
                out.append(f"{what} {name} joins {' '.join(tok[1:3])}, the bench needs it "
                           f"between {' and '.join(NODES[name][bench])}")
            got = value_after_nodes(tok, what)
        except Unreadable as exc:
            out.append(f"cannot read the {what}: {exc}")
            continue
        if not _same(got, float(spec_val)):
            out.append(f"{what} {name} is {got:g} {unit}, spec/lna.yaml {key} is {float(spec_val):g} {unit}")
    return out


def _sweep(kind: str, tok: list[str], cond: dict, npts: int, first: int) -> list[str]:
    """One band sweep `<type> <npts> <f_lo> <f_hi>` starting at tok[first]."""
    if len(tok) < first + 4:
        raise Unreadable(f"`{' '.join(tok)}` is not `... lin <npts> <f_lo> <f_hi>`")
    out = []
    typ, n = tok[first].lower(), _num(tok[first + 1], f"{kind} point count")
    lo, hi = (_num(t, f"{kind} frequency") for t in tok[first + 2:first + 4])
    if typ != "lin":
        out.append(f"the {kind} sweep is `{typ}`, the band sweep is `lin`")
    if n != npts:
        out.append(f"the {kind} sweep has {n:g} points, lna_benches.yaml smallsig.npts is {npts}")
    band = [float(f) for f in cond["band_hz"]]
    if not (_same(lo, band[0]) and _same(hi, band[1])):
        out.append(f"the {kind} sweep runs {lo / 1e9:g}-{hi / 1e9:g} GHz, spec/lna.yaml band_hz is "
                   f"{band[0] / 1e9:g}-{band[1] / 1e9:g} GHz")
    return out


def _smallsig_checks(deck: Deck, cond: dict, settings: dict) -> list[str]:
    out = []
    npts = int(settings["smallsig"]["npts"])
    for kind, word, first in ((".ac", "ac", 1), (".noise", "noise", 3)):
        try:   # the band sweep is the deck's first of its kind (then the wide, PSRR, reverse ones)
            out += _sweep(kind, deck.first(word, f"the band {kind}")[1], cond, npts, first)
        except Unreadable as exc:
            out.append(f"cannot read the band {kind} sweep: {exc}")
    try:
        expr = deck.let("nrs_ref")
        m = re.fullmatch(r"onoise_rs\s*\*\s*sqrt\(\s*(\S+?)\s*/\s*\(\s*\$t\s*\+\s*273\.15\s*\)\s*\)",
                         expr, re.I)
        if not m:
            raise Unreadable(f"`let nrs_ref = {expr}` is not onoise_rs * sqrt(<K> / ($t + 273.15))")
        k = _num(m.group(1), "NF reference temperature")
        if not _same(k, float(cond["nf_reference_k"])):
            out.append(f"the NF reference temperature in `let nrs_ref` is {k:g} K, "
                       f"spec/lna.yaml nf_reference_k is {cond['nf_reference_k']:g} K")
    except Unreadable as exc:
        out.append(f"cannot read the NF reference: {exc}")
    try:   # S11 comes from zin = v(in) / i(RS): the divisor is the source resistance
        m = re.search(r"/\s*([^\s()/]+)\s*\)\s*$", deck.let("zin"))
        if not m:
            raise Unreadable("`let zin` does not end in `/ <source ohm>)`")
        r = _num(m.group(1), "zin source resistance")
        if not _same(r, float(cond["source_ohm"])):
            out.append(f"`let zin` divides by {r:g} ohm, spec/lna.yaml source_ohm is {cond['source_ohm']:g} ohm")
    except Unreadable as exc:
        out.append(f"cannot read the input impedance: {exc}")
    return out


def _solver(deck: Deck, s: dict, p1_at: int) -> list[str]:
    """The two-tone .tran runs under the solver lna_benches.yaml names (reltol, trtol), set
    after the loop's `reset` and before its `tran`."""
    trans = [i for i, _ in deck.commands("tran") if i < p1_at]
    opts = {}
    for i, tok in deck.commands("option"):
        if i < trans[0]:
            for word in tok[1:]:
                if "=" in word:
                    k, v = word.split("=", 1)
                    opts[k.lower()] = (i, v)
    resets = [i for i, _ in deck.commands("reset") if i < trans[0]]
    out = []
    for key in ("reltol", "trtol"):
        if key not in opts or (resets and opts[key][0] < resets[-1]):
            out.append(f"the two-tone .tran runs without `option {key}=` after its reset "
                       f"(lna_benches.yaml two_tone.{key} = {s[key]:g})")
        elif not _same(_num(opts[key][1], f"option {key}"), float(s[key])):
            out.append(f"the two-tone .tran runs at {key} = {opts[key][1]}, lna_benches.yaml "
                       f"two_tone.{key} is {s[key]:g}")
    return out


def _tran_records(deck: Deck, start: int, stop: int) -> list[float]:
    recs = []
    for i, tok in deck.commands("tran"):
        if start <= i < stop:
            if len(tok) < 3:
                raise Unreadable(f"`{' '.join(tok)}` is not `tran <tstep> <tstop> <tstart> <tmax>`")
            tstop = _num(tok[2], "tran tstop")
            tstart = _num(tok[3], "tran tstart") if len(tok) > 3 else 0.0
            recs.append(tstop - tstart)
    return recs


def _records(recs: list[float], fbase: float, what: str, key: str = "fbase") -> list[str]:
    """The record bench.py's FFT takes is 1/fbase (rf.tone_amplitudes over that many samples)."""
    return [f"the {what} record (tstop - tstart) is {rec:g} s, lna_benches.yaml two_tone.{key} "
            f"makes it 1/fbase = {1.0 / fbase:g} s" for rec in recs if not _same(rec, 1.0 / fbase)]


def _on_bins(what: str, f: float, recs: list[float]) -> list[str]:
    out = []
    for rec in recs:
        cycles = f * rec
        if rec <= 0 or round(cycles) < 1 or abs(cycles - round(cycles)) > BIN_TOL:
            out.append(f"the {what} {f / 1e6:g} MHz is not on an FFT bin of the {rec:g} s record "
                       f"({cycles:.9g} periods, not an integer)")
    return out


def _two_tone_checks(deck: Deck, cond: dict, settings: dict) -> list[str]:
    s = settings["two_tone"]
    out = []
    alters = {}
    for i, tok in deck.commands("alter"):
        m = re.fullmatch(r"alter\s+@(\w+)\[sin\]\s*=\s*\[([^\]]*)\]", " ".join(tok), re.I)
        if m:
            alters.setdefault(m.group(1).lower(), (i, m.group(2).split()))
    try:
        if "vsrc" not in alters:
            raise Unreadable("no `alter @VSRC[sin] = [...]` line (the P1dB sweep)")
        p1_at = alters["vsrc"][0]
        tones = {"two-tone tone f1": (deck.sin("VSRC"), s["f1"]),
                 "two-tone tone f2": (deck.sin("VSRC2"), s["f2"])}
        two_recs = _tran_records(deck, 0, p1_at)
        p1_recs = _tran_records(deck, p1_at, len(deck.control))
        if not two_recs or not p1_recs:
            raise Unreadable("no `tran` line before and after `alter @VSRC[sin]` (two-tone, P1dB)")
        out += _records(two_recs, float(s["fbase"]), "two-tone")
        out += _records(p1_recs, float(s["p1_fbase"]), "P1dB", "p1_fbase")
        out += _solver(deck, s, p1_at)
        amp = rf.available_dbm_to_emf(s["pin_dbm"], float(cond["source_ohm"]))
        for what, (args, want_f) in tones.items():
            f = args[2]
            if abs(f - IIP3_NEAR_HZ) > IIP3_NEAR_REL * IIP3_NEAR_HZ:
                out.append(f"the {what} {f / 1e6:g} MHz is not within 10% of 900 MHz")
            if not _same(f, float(want_f)):
                out.append(f"the {what} is {f / 1e6:g} MHz, lna_benches.yaml says "
                           f"{float(want_f) / 1e6:g} MHz (the FFT reads that bin)")
            if not _same(args[1], amp):
                out.append(f"the {what} amplitude is {args[1]:g} V, {s['pin_dbm']} dBm available "
                           f"from {cond['source_ohm']:g} ohm is {amp:.6g} V")
            out += _on_bins(what, f, two_recs)
        if tones["two-tone tone f1"][0][2] == tones["two-tone tone f2"][0][2]:
            out.append("the two tones are at the same frequency")
        p1 = alters["vsrc"][1]
        if len(p1) < 3:
            raise Unreadable("`alter @VSRC[sin]` lacks a frequency")
        f_p1 = _num(p1[2], "P1dB tone")
        band = [float(f) for f in cond["band_hz"]]
        if not band[0] <= f_p1 <= band[1]:
            out.append(f"the P1dB tone {f_p1 / 1e6:g} MHz is outside the band")
        if not _same(f_p1, float(s["f_p1"])):
            out.append(f"the P1dB tone is {f_p1 / 1e6:g} MHz, lna_benches.yaml f_p1 is "
                       f"{float(s['f_p1']) / 1e6:g} MHz (the FFT reads that bin)")
        out += _on_bins("P1dB tone", f_p1, p1_recs)
        off = alters.get("vsrc2")
        if off is None or len(off[1]) < 2 or _num(off[1][1], "VSRC2 amplitude") != 0:
            out.append("the P1dB sweep does not switch the second tone off (`alter @VSRC2[sin]` "
                       "with amplitude 0)")
    except Unreadable as exc:
        out.append(f"cannot read the tones: {exc}")
    return out


def expected_dut(view: str, section: str, spec: dict, cell: str, build: Path) -> Path:
    """The netlist a view of a model section must simulate (bench.py check_dut, by path)."""
    if view == "pre":
        return build / cell / f"{cell}.spice"
    return build / cell / "ext" / extracted_netlist(cell, view, section, spec)


def _dut_checks(deck: Deck, view: str, section: str | None, spec: dict, cell: str,
                build: Path) -> list[str]:
    out = []
    try:
        inc = dut_include(deck)
        xdut = deck.element("XDUT")
        if xdut[-1] != cell:
            out.append(f"XDUT instantiates `{xdut[-1]}`, not the cell `{cell}`")
    except Unreadable as exc:
        return [f"cannot read the DUT: {exc}"]
    if not inc.is_absolute():
        return [f"the DUT `.include {inc}` is not an absolute path (it would depend on where ngspice runs)"]
    if section is None:
        return out           # no model section: reported by the .lib check
    want = expected_dut(view, section, spec, cell, build)
    if inc.resolve() != want.resolve():
        why = {"pre": "the schematic netlist",
               "post": f"the RC view of the {speclib.rc_style(spec, section)} extraction that "
                       f"spec/lna.yaml rc_corners pairs with {section}",
               "post_c": f"the C-only view of the {speclib.rc_style(spec, section)} extraction "
                         f"that rc_corners pairs with {section}"}[view]
        out.append(f"the {view} deck of model section {section} includes the DUT {inc}, "
                   f"it must be {want} ({why})")
    elif not want.is_file():
        out.append(f"the DUT netlist {inc} is missing")
    return out


def view_pairs(spec: dict, form: str, bench: str, view: str) -> list[tuple[str, int]]:
    """The (model section, temperature) pairs a view's decks of `bench` must run in `form`: the
    binding ones, and in pre and post the form's skewed ones (the C-only view runs none)."""
    skew = speclib.skewed_pairs(spec, form) if view in ("pre", "post") else []
    return speclib.corner_list(spec, form, bench) + skew


def check_deck(path: Path, view: str, bench: str, spec: dict, settings: dict, cell: str,
               build: Path, sections: list[str] | None = None) -> tuple[list[str], str | None, list]:
    """Problems of one deck, its model section (None if unreadable) and its temperatures.
    sections: the model sections a deck of this view may load (default: the binding corners)."""
    cond = spec["conditions"]
    sections = list(cond["corners"]) if sections is None else sections
    try:
        deck = read_deck(path)
    except (OSError, UnicodeDecodeError) as exc:
        return [f"{path}: cannot read the deck: {exc}"], None, []
    out, section, temps = [], None, []
    try:
        section = model_section(deck)
        if section not in sections:
            out.append(f"`.lib` loads model section {section}, not one of the sections this view "
                       f"runs in the form ({', '.join(sections)}; spec/lna.yaml corners, "
                       "skewed_corners)")
            section = None
    except Unreadable as exc:
        out.append(f"cannot read the model section: {exc}")
    corner_in_name = DECK_NAME.match(path.name).group("corner")
    if section is not None and section != corner_in_name:
        out.append(f"the file is named for {corner_in_name} but `.lib` loads model section {section}")
    try:
        temps = temperatures(deck)
    except Unreadable as exc:
        out.append(f"cannot read the temperatures: {exc}")
    out += temperature_applied(deck)
    out += _element_checks(deck, bench, cond)
    out += (_smallsig_checks if bench == "smallsig" else _two_tone_checks)(deck, cond, settings)
    out += _dut_checks(deck, view, section, spec, cell, build)
    return [f"{path}: {p}" for p in out], section, temps


def _pair(corner: str, temp) -> str:
    return f"{corner} {temp:+g} C"


def check_view(vdir: Path, view: str, spec: dict, form: str, settings: dict, cell: str,
               build: Path) -> list[str]:
    out = []
    decks = {}
    for p in sorted(vdir.iterdir()):
        if p.suffix == ".spice":
            m = DECK_NAME.match(p.name)
            if not m:
                out.append(f"{p}: not a bench deck name (<corner>.smallsig.spice, <corner>.two_tone.spice)")
            else:
                decks[(m.group("corner"), m.group("bench"))] = p
    stems = {c for c, _ in decks} | {p.stem for p in vdir.glob("*.json")}
    for stem in sorted(stems):
        for bench in BENCH_KINDS:
            if (stem, bench) not in decks:
                out.append(f"{vdir / f'{stem}.{bench}.spice'}: missing (the {view} view of {stem} "
                           f"has no {bench} deck)")
    for bench in BENCH_KINDS:
        ran: dict[tuple, list[Path]] = {}
        by_section: dict[str, Path] = {}
        claimed = view_pairs(spec, form, bench, view)
        sections = list(dict.fromkeys([*spec["conditions"]["corners"], *(k for k, _ in claimed)]))
        for (stem, b), path in sorted(decks.items()):
            if b != bench:
                continue
            problems, section, temps = check_deck(path, view, bench, spec, settings, cell, build,
                                                  sections)
            out += problems
            if section is None:
                continue
            by_section.setdefault(section, path)
            for t in temps:
                ran.setdefault((section, t), []).append(path)
        for (section, t), paths in ran.items():
            if len(paths) > 1:
                out.append(f"{paths[1]}: runs {bench} at {_pair(section, t)} again "
                           f"(also {paths[0].name})")
            if (section, t) not in claimed:
                want = ", ".join(f"{w:+d}" for k, w in claimed if k == section)
                out.append(f"{paths[0]}: runs {bench} at {_pair(section, t)}, which the {form} form "
                           f"does not claim (it claims {section} at {want or 'no temperature'} C)")
        for section, t in claimed:
            if (section, t) not in ran:
                where = by_section.get(section, vdir)
                out.append(f"{where}: the {form} form claims {bench} at {_pair(section, t)}, "
                           f"no {view} deck runs it")
    return out


def check(bench_dir: Path, spec: dict, form: str, cell: str, build: Path = BUILD) -> list[str]:
    """Every problem of the decks under bench_dir (<view>/<corner>.<bench>.spice); [] = all good."""
    bench_dir = Path(bench_dir)
    settings = load_settings()
    if not bench_dir.is_dir():
        return [f"{bench_dir}: no such run folder"]
    out = []
    # pre and post are the views check.py holds; post_c runs in the full form only
    need = ["pre", "post"] + (["post_c"] if form == "full" else [])
    for view in need:
        if not (bench_dir / view).is_dir():
            out.append(f"{bench_dir / view}: missing (the {form} form runs the {view} view)")
    for vdir in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
        if vdir.name not in VIEWS:
            out.append(f"{vdir}: not a view of bench.py {VIEWS}")
            continue
        out += check_view(vdir, vdir.name, spec, form, settings, cell, build)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench_dir", type=Path, help="e.g. build/lna_fb/bench-short")
    ap.add_argument("form", choices=list(speclib.FORMS))
    ap.add_argument("--cell", help="default: the folder above bench_dir (build/<cell>/bench-<form>)")
    ap.add_argument("--build", type=Path, default=BUILD)
    a = ap.parse_args(argv)
    cell = a.cell or a.bench_dir.resolve().parent.name
    try:
        problems = check(a.bench_dir, speclib.load(), a.form, cell, a.build)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for p in problems:
        print(p)
    decks = sorted(a.bench_dir.glob("*/*.spice"))
    if problems:
        print(f"{len(problems)} problem(s) in the decks of {a.bench_dir}", file=sys.stderr)
        return 1
    views = sorted({d.parent.name for d in decks})
    print(f"{a.bench_dir}: {len(decks)} decks ({', '.join(views)}) hold to spec/lna.yaml, {a.form} form")
    return 0


if __name__ == "__main__":
    sys.exit(main())
