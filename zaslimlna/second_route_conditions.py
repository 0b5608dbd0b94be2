"""Hold the second routes' decks as run to spec/lna.yaml and benches/second_route.yaml.

    python -m zaslimlna.second_route_conditions build/lna_fb/second-short

second_route.py keeps each view's decks as run (<view>/sparam.spice, noise.spice, tran.spice)
and the parameters they were rendered with (params.json). Per deck: the model section and the
temperature (benches/second_route.yaml, a pair spec/lna.yaml's short form runs), the supply, the
source resistance (the .sp port's z0; the noise deck's resistor noiseless), the load, the band
sweeps, the tones (every band point once, on a bin of the record; the two-tone pair the bench's),
and the DUT (the schematic, or the RC view of the style spec/lna.yaml pairs with the section).
The NF reference temperature and source resistance the analysis used (params.json) are the
spec's. Every problem is one sentence naming the deck.
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

from . import BUILD, spec as speclib
from .bench_conditions import (Deck, Unreadable, _num, _same, _sweep, dut_include, expected_dut,
                               model_section, read_deck, value_after_nodes)
from .errors import FlowError
from .second_route import DECKS, VIEWS, band_tones, emf_amplitude, settings as route_settings

TONE_BIN_TOL = 1e-6
AMP_REL = 1e-5          # the decks print amplitudes to 6 digits


def _temp(deck: Deck) -> float:
    temps = [m.group(1) for ln in deck.control
             for m in [re.fullmatch(r"option\s+temp\s*=\s*(\S+)", ln, re.I)] if m]
    if len(temps) != 1:
        raise Unreadable(f"{len(temps)} `option temp=` lines, expected one")
    return _num(temps[0], "temperature")


def _two_node(deck: Deck, name: str, nodes: tuple, what: str, want: float, unit: str,
              key: str) -> list[str]:
    tok = deck.element(name)
    got_nodes = tuple("0" if n.lower() == "gnd" else n.lower() for n in tok[1:3])
    out = []
    if got_nodes != nodes:
        out.append(f"{what} {name} joins {' '.join(tok[1:3])}, the route needs it between "
                   f"{' and '.join(nodes)}")
    got = value_after_nodes(tok, what)
    if not _same(got, float(want)):
        out.append(f"{what} {name} is {got:g} {unit}, spec/lna.yaml {key} is {float(want):g} {unit}")
    return out


def _param(tok: list[str], key: str, what: str) -> float:
    """`key value` or `key=value` on an element line."""
    for i, t in enumerate(tok):
        low = t.lower()
        if low == key and i + 1 < len(tok):
            return _num(tok[i + 1], what)
        if low.startswith(key + "="):
            return _num(t.split("=", 1)[1], what)
    raise Unreadable(f"`{' '.join(tok)}` has no {key}")


def _common(deck: Deck, view: str, spec: dict, s: dict, cell: str, build: Path) -> list[str]:
    cond = spec["conditions"]
    out = []
    try:
        section = model_section(deck)
        if section != s["corner"]:
            out.append(f"`.lib` loads model section {section}, benches/second_route.yaml runs "
                       f"{s['corner']}")
    except Unreadable as exc:
        out.append(f"cannot read the model section: {exc}")
    try:
        t = _temp(deck)
        if not _same(t, float(s["temp"])):
            out.append(f"the deck runs at {t:g} C, benches/second_route.yaml at {s['temp']} C")
    except Unreadable as exc:
        out.append(f"cannot read the temperature: {exc}")
    try:
        out += _two_node(deck, "VDD", ("vdd", "0"), "supply voltage", cond["supply_v"], "V", "supply_v")
        out += _two_node(deck, "CL", ("out", "0"), "load capacitance", cond["load_f"], "F", "load_f")
    except Unreadable as exc:
        out.append(f"cannot read a bench element: {exc}")
    try:
        inc = dut_include(deck)
        want = expected_dut(view, s["corner"], spec, cell, build)
        if inc.resolve() != want.resolve():
            out.append(f"the {view} deck includes the DUT {inc}, it must be {want}")
        if deck.element("XDUT")[-1] != cell:
            out.append(f"XDUT instantiates `{deck.element('XDUT')[-1]}`, not `{cell}`")
    except Unreadable as exc:
        out.append(f"cannot read the DUT: {exc}")
    return out


def _sparam(deck: Deck, cond: dict, s: dict) -> list[str]:
    out = []
    rs = float(cond["source_ohm"])
    for name, nodes in (("VP1", ("in", "0")), ("VP2", ("term", "0"))):
        tok = deck.element(name)
        if tuple(n.lower() for n in tok[1:3]) != nodes:
            out.append(f"port {name} joins {' '.join(tok[1:3])}, not {' and '.join(nodes)}")
        z0 = _param(tok, "z0", f"{name} z0")
        if not _same(z0, rs):
            out.append(f"port {name} has z0 {z0:g} ohm, spec/lna.yaml source_ohm is {rs:g} ohm")
    out += _two_node(deck, "RTERM", ("term", "0"), "port-2 termination", rs, "ohm", "source_ohm")
    out += _sweep(".sp", deck.first("sp", "the S-parameter sweep")[1], cond, s["npts"], 1)
    return out


def _noise(deck: Deck, cond: dict, s: dict) -> list[str]:
    out = _two_node(deck, "RS", ("src", "in"), "source resistance", cond["source_ohm"], "ohm",
                    "source_ohm")
    tok = deck.element("RS")
    try:
        noisy = _param(tok, "noisy", "RS noisy")
    except Unreadable:
        noisy = 1                      # ngspice's default: a resistor makes noise
    if noisy != 0:
        out.append("the source resistor RS is not noiseless (`noisy=0`): its share would be "
                   "counted twice")
    for kind, word, first in ((".ac", "ac", 1), (".noise", "noise", 3)):
        out += _sweep(kind, deck.first(word, f"the band {kind}")[1], cond, s["npts"], first)
    return out


def _records(deck: Deck) -> list[float]:
    recs = []
    for _, tok in deck.commands("tran"):
        if len(tok) < 4:
            raise Unreadable(f"`{' '.join(tok)}` is not `tran <tstep> <tstop> <tstart> <tmax>`")
        recs.append(_num(tok[2], "tran tstop") - _num(tok[3], "tran tstart"))
    return recs


def _tran(deck: Deck, cond: dict, s: dict) -> list[str]:
    out = _two_node(deck, "RS", ("src", "in"), "source resistance", cond["source_ohm"], "ohm",
                    "source_ohm")
    recs = _records(deck)
    if len(recs) != 1 + len(s["iip3_dbm"]):
        return out + [f"{len(recs)} `tran` lines, the route runs 1 + {len(s['iip3_dbm'])}"]
    want = band_tones(cond, s["npts"])
    got = sorted(deck.sin(f"VB{i}")[2] for i in range(len(want)))
    if not np.allclose(got, want, rtol=1e-9):
        out.append(f"the gain tones are at {[g / 1e9 for g in got]} GHz, the band points of "
                   f"spec/lna.yaml band_hz are {[w / 1e9 for w in want]} GHz")
    amp = emf_amplitude(s["gain_dbm"], float(cond["source_ohm"]))
    for i in range(len(want)):
        a = deck.sin(f"VB{i}")[1]
        if abs(a - amp) > AMP_REL * amp:
            out.append(f"gain tone VB{i} has amplitude {a:g} V, {s['gain_dbm']} dBm available "
                       f"from {cond['source_ohm']:g} ohm is {amp:.6g} V")
    tt = s["two_tone"]
    for name, f in (("VT1", tt["f1"]), ("VT2", tt["f2"])):
        got_f = deck.sin(name)[2]
        if not _same(got_f, float(f)):
            out.append(f"the IIP3 tone {name} is {got_f / 1e6:g} MHz, lna_benches.yaml two_tone "
                       f"says {float(f) / 1e6:g} MHz")
    # the IIP3 powers: the amplitudes each `alter @VT1/VT2[sin]` sets, in the order of the records
    for name in ("VT1", "VT2"):
        amps = [_num(m.group(1), f"{name} amplitude") for ln in deck.control
                for m in [re.fullmatch(rf"alter\s+@{name}\[sin\]\s*=\s*\[\s*\S+\s+(\S+)\s+\S+\s*\]",
                                       ln, re.I)] if m]
        want_a = [emf_amplitude(d, float(cond["source_ohm"])) for d in s["iip3_dbm"]]
        if len(amps) != len(want_a) or any(abs(a - w) > AMP_REL * w for a, w in zip(amps, want_a)):
            out.append(f"the IIP3 tone {name} is set to {amps} V, {s['iip3_dbm']} dBm available "
                       f"from {cond['source_ohm']:g} ohm is {[round(w, 6) for w in want_a]} V")
    for rec, tones in ((recs[0], got), *((r, [tt["f1"], tt["f2"], *got]) for r in recs[1:])):
        for f in tones:
            cyc = float(f) * rec
            if abs(cyc - round(cyc)) > TONE_BIN_TOL:
                out.append(f"the tone {float(f) / 1e6:g} MHz is not on a bin of the {rec:g} s record")
    return out


CHECKS = {"sparam": _sparam, "noise": _noise, "tran": _tran}


def check(route_dir: Path, spec: dict, cell: str, build: Path = BUILD) -> list[str]:
    """Every problem of the decks under route_dir/<view>/; [] = all good."""
    route_dir = Path(route_dir)
    s = route_settings()
    cond = spec["conditions"]
    out = []
    for view in VIEWS:
        vdir = route_dir / view
        if not vdir.is_dir():
            out.append(f"{vdir}: missing (the second routes run the {view} view)")
            continue
        for name in DECKS:
            path = vdir / f"{name}.spice"
            try:
                deck = read_deck(path)
            except (OSError, UnicodeDecodeError) as exc:
                out.append(f"{path}: cannot read the deck: {exc}")
                continue
            problems = []
            for fn in (lambda d: _common(d, view, spec, s, cell, build),
                       lambda d: CHECKS[name](d, cond, s)):
                try:
                    problems += fn(deck)
                except Unreadable as exc:
                    problems.append(f"cannot read it: {exc}")
            out += [f"{path}: {p}" for p in problems]
        pj = vdir / "params.json"
        try:
            p = json.loads(pj.read_text())
        except (OSError, ValueError) as exc:
            out.append(f"{pj}: cannot read the analysis parameters: {exc}")
            continue
        if not isinstance(p, dict):
            out.append(f"{pj}: the analysis parameters are not a JSON mapping")
            continue
        for key, spec_key in (("nf_ref_k", "nf_reference_k"), ("rs", "source_ohm")):
            v = p.get(key)
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                out.append(f"{pj}: the analysis parameter {key} is {v!r}, not a number")
                continue
            if not _same(float(v), float(cond[spec_key])):
                out.append(f"{pj}: the analysis took {key} = {p[key]}, spec/lna.yaml {spec_key} "
                           f"is {cond[spec_key]}")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m zaslimlna.second_route_conditions build/<cell>/second-<form>",
              file=sys.stderr)
        return 2
    route_dir = Path(argv[0])
    try:
        problems = check(route_dir, speclib.load(), route_dir.resolve().parent.name)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for p in problems:
        print(p)
    if problems:
        return 1
    print(f"{route_dir}: the second routes' decks hold to spec/lna.yaml")
    return 0


if __name__ == "__main__":
    sys.exit(main())
