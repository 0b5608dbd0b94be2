"""The two-tone bench's convergence: its .tran record run alone under other solver settings.

    python -m zaslimlna.two_tone_study run OUT.json      (`make two_tone_study`; minutes a variant)
    python -m zaslimlna.two_tone_study report IN.json OUT.md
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
from .report_data import made_at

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


def run_study(out: Path) -> dict:
    """Every variant of benches/two_tone_study.yaml, two at a time; the results beside the study."""
    study = yamlio.load_file(STUDY, "two-tone study")
    try:
        variants = study["variants"]
    except KeyError as exc:
        raise FlowError(f"{STUDY}: no `variants`") from exc
    with ProcessPoolExecutor(max_workers=2) as pool:
        res = list(pool.map(_one, [(study, k, v) for k, v in enumerate(variants)]))
    data = {"study": study, "results": res}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1))
    return data


def render(path: Path) -> list[str]:
    """The report of a study run (`run`); a run of another study than today's yaml is refused."""
    try:
        data = json.loads(Path(path).read_text())
        study, res = data["study"], data["results"]
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise FlowError(f"{path}: the two-tone study's results are missing or garbled ({exc})") from None
    if study != yamlio.load_file(STUDY, "two-tone study"):
        raise FlowError(f"{path}: made from another {STUDY.name} than today's: run `make two_tone_study`")
    if len(res) != len(study["variants"]):
        raise FlowError(f"{path}: {len(res)} results for {len(study['variants'])} variants")
    out = [f"# {study['cell']}: two-tone bench convergence", "",
           f"Made by `make two_tone_study` (`python -m zaslimlna.two_tone_study run`, variants in "
           f"benches/two_tone_study.yaml, then `report`) at {made_at()}, on the {study['view']} "
           f"view at {study['corner'].upper()} {study['temp']} C: the bench's two-tone record "
           "alone, each variant changing the settings it names (lna_benches.yaml two_tone "
           "otherwise).", "",
           "| variant | IM3 lower (uV) | IM3 upper (uV) | split (dB) | IIP3 worse side (dBm) | "
           "IIP3 mean of sides (dBm) | run (s) |", "|---|---|---|---|---|---|---|"]
    for k, (v, r) in enumerate(zip(study["variants"], res)):
        try:
            out.append(f"| {v['name']} | {r['a_im3_lo_v'] * 1e6:.2f} | {r['a_im3_hi_v'] * 1e6:.2f} | "
                       f"{r['split_db']:.2f} | {r['iip3_worse_dbm']:.3f} | {r['iip3_mean_dbm']:.3f} | "
                       f"{r['seconds']:.0f} |")
        except (KeyError, TypeError, ValueError) as exc:
            raise FlowError(f"{path}: result {k} ({v.get('name')}) is garbled ({exc})") from None
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 4 and argv[0] == "--tight":
            r = tight(argv[1], Path(argv[2]), Path(argv[3]))
            print(f"two-tone tightened: split {r['split_db']:.2f} dB, IIP3 {r['iip3_worse_dbm']:.3f} "
                  f"dBm ({r['seconds']:.0f} s)")
        elif len(argv) == 2 and argv[0] == "run":
            run_study(Path(argv[1]))
        elif len(argv) == 3 and argv[0] == "report":
            out = render(Path(argv[1]))
            Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
            Path(argv[2]).write_text("\n".join(out) + "\n")
            print("\n".join(out))
        else:
            print("usage: python -m zaslimlna.two_tone_study run OUT.json | report IN.json OUT.md | "
                  "--tight CELL NETLIST OUT.json", file=sys.stderr)
            return 2
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
