"""The two-tone bench's convergence: its .tran record run alone under other solver settings.

    python -m zaslimlna.two_tone_study OUT.md       (`make two_tone_study`; several minutes a variant)
    python -m zaslimlna.two_tone_study --tight CELL NETLIST OUT.json
                    (the bench tightened `convergence.tighten` times in reltol at the pair
                     lna_benches.yaml two_tone.convergence names; `make test` runs it)

Each variant of benches/two_tone_study.yaml replaces some of the bench's settings (lna_benches.yaml
two_tone: reltol, trtol, settle, tstep) and runs the bench's own deck, cut before its P1dB sweep,
on the cell's view at one pair; the report gives both IM3 products, their split and IIP3 from
the worse side and from their mean. `run_variant` is also what tests/test_two_tone_convergence.py
tightens the bench with.
"""
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import BUILD, ROOT, RUNS, bench, ngspice, rf, spec as speclib, yamlio
from .errors import FlowError
from .netlist import render_template

STUDY = ROOT / "benches" / "two_tone_study.yaml"
KNOBS = ("reltol", "trtol", "settle", "tstep")
# the bench's deck from this comment on is the P1dB sweep: the study runs the record alone
P1_MARK = "* single-tone compression sweep"


def split_db(lo: float, hi: float) -> float:
    """How far apart the two IM3 products are, dB (0 when equal, either order)."""
    if not (lo > 0 and hi > 0):
        raise FlowError(f"IM3 products {lo!r}, {hi!r}: not both positive")
    return abs(20 * math.log10(hi / lo))


def run_variant(cell: str, netlist: Path, corner: str, temp: int, changes: dict,
                rundir: Path, view: str = "post") -> dict:
    """The two-tone record of the bench with `changes` applied to its settings."""
    bad = sorted(set(changes) - set(KNOBS))
    if bad:
        raise FlowError(f"two-tone variant: unknown setting(s) {bad} (known: {KNOBS})")
    spec = speclib.load()
    s = {**bench.load_settings()["two_tone"], **changes}
    dut = bench.check_dut(netlist, cell, view, corner, spec)
    p = {**bench.common_params(cell, view, corner, dut, spec["conditions"]), "temps": [temp]}
    rec = 1.0 / s["fbase"]
    text = render_template(bench.BENCHES / s["template"], bench.two_tone_params(p, s, []))
    if P1_MARK not in text:
        raise FlowError(f"{s['template']}: no `{P1_MARK}` line to cut the P1dB sweep at")
    rundir.mkdir(parents=True, exist_ok=True)
    deck = rundir / "two_tone.spice"
    deck.write_text(text.split(P1_MARK)[0] + "quit\n.endc\n.end\n")
    t0 = time.monotonic()
    ngspice.run(deck, rundir)
    n = int(round(rec / s["tstep"]))
    vo = ngspice.read_table(rundir / f"tran_{temp}.txt")["vo"][:n]
    if len(vo) != n:
        raise FlowError(f"{rundir}/tran_{temp}.txt: {len(vo)} samples, expected {n}")
    a_f, lo, hi = bench.im3_sides(vo, s)
    return {"changes": changes, "a_fund_v": a_f, "a_im3_lo_v": lo, "a_im3_hi_v": hi,
            "split_db": split_db(lo, hi),
            "iip3_worse_dbm": float(rf.iip3_dbm(s["pin_dbm"], a_f, max(lo, hi))),
            "iip3_mean_dbm": float(rf.iip3_dbm(s["pin_dbm"], a_f, (lo + hi) / 2)),
            "seconds": round(time.monotonic() - t0, 1)}


def _one(args):
    study, k, v = args
    net = BUILD / study["cell"] / "ext" / speclib.rc_style(speclib.load(), study["corner"]) \
        / f"{study['cell']}.rcx.spice"
    changes = {key: v[key] for key in KNOBS if key in v}
    return run_variant(study["cell"], net, study["corner"], int(study["temp"]), changes,
                       RUNS / "two_tone_study" / f"v{k}", study["view"])


def tight(cell: str, netlist: Path, out: Path) -> dict:
    """The bench's record at the convergence pair with reltol tightened `tighten` times."""
    s = bench.load_settings()["two_tone"]
    c = s["convergence"]
    res = run_variant(cell, netlist, c["corner"], int(c["temp"]),
                      {"reltol": s["reltol"] / c["tighten"]}, RUNS / f"{cell}-two-tone-tight", c["view"])
    res.update({"cell": cell, "corner": c["corner"], "temp": int(c["temp"]), "view": c["view"],
                "netlist": str(Path(netlist).resolve())})
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    return res


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 4 and argv[0] == "--tight":
        try:
            r = tight(argv[1], Path(argv[2]), Path(argv[3]))
        except FlowError as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 1
        print(f"two-tone tightened: split {r['split_db']:.2f} dB, IIP3 {r['iip3_worse_dbm']:.3f} dBm "
              f"({r['seconds']:.0f} s)")
        return 0
    if len(argv) != 1:
        print("usage: python -m zaslimlna.two_tone_study OUT.md", file=sys.stderr)
        return 2
    try:
        study = yamlio.load_file(STUDY, "two-tone study")
        variants = study["variants"]
        with ProcessPoolExecutor(max_workers=2) as pool:
            res = list(pool.map(_one, [(study, k, v) for k, v in enumerate(variants)]))
    except (FlowError, KeyError) as exc:
        print(f"error: {STUDY}: {exc}", file=sys.stderr)
        return 1
    out = [f"# {study['cell']}: two-tone bench convergence", "",
           f"Made by `make two_tone_study` (`python -m zaslimlna.two_tone_study`, variants in "
           f"benches/two_tone_study.yaml) on the {study['view']} view at {study['corner'].upper()} "
           f"{study['temp']} C: the bench's two-tone record alone, each variant changing the "
           "settings it names (lna_benches.yaml two_tone otherwise).", "",
           "| variant | IM3 lower (uV) | IM3 upper (uV) | split (dB) | IIP3 worse side (dBm) | "
           "IIP3 mean of sides (dBm) | run (s) |", "|---|---|---|---|---|---|---|"]
    for v, r in zip(variants, res):
        out.append(f"| {v['name']} | {r['a_im3_lo_v'] * 1e6:.2f} | {r['a_im3_hi_v'] * 1e6:.2f} | "
                   f"{r['split_db']:.2f} | {r['iip3_worse_dbm']:.3f} | {r['iip3_mean_dbm']:.3f} | "
                   f"{r['seconds']:.0f} |")
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[0]).write_text("\n".join(out) + "\n")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
