"""reports/milestone1.md: the first milestone, the table confirmed, then frozen.

    python -m zaslimlna.milestone OUT.md        (after `make sizing` and the full-form pre benches
                                                 of every rival, `make pre FORM=full CELL=<cell>`,
                                                 and the laid-out delivered cell's post benches,
                                                 `make signoff FORM=full`)

Per binding row of spec/lna.yaml: the specification's figure (the limit), what hand analysis
says is reachable (the rivals' sizing records: the low-frequency NF bound of RF Integrated
Circuits: Notes, Unit 3, section 2.2, with the fitted gamma at the worst corner-temperature, the
hand current model's range), what each rival's pre-layout simulation gives over the form's
corner-temperatures (worst, and where), and the decision with its reason (spec/lna.yaml
`milestone.decisions`: confirmed; a limit never changes), followed by the figures behind it
computed from the same build (each rival's margin to the limit, the delivered cell's post-layout
worst). The limits are then frozen (spec/lna.limits.frozen, zaslimlna/freeze.py).
"""
import math
import sys
from pathlib import Path

from . import BUILD, cellparams, rivals, spec as speclib
from .check import fmt, judge, limit_text, worst
from .errors import FlowError
from .noise import KELVIN, T0
from .report_inputs import read_json
from .sizing import kit_passives
from .sizing.common import MIM
from .report_data import made_at

FORM = "full"
# the rows the hand analysis gives no figure for, by their bench, and why (the sizing records
# are small-signal models of the schematic)
NO_HAND = {"two_tone": "none (the hand models are small-signal)",
           "layout": "none (the hand models draw no layout)"}


def _read(path: Path, what: str):
    return read_json(path, f"{what} (`make sizing` / `make pre FORM={FORM}` for the rival makes it)")


def pre_worst(cell: str, row: dict, spec: dict, build: Path,
              riv: dict | None = None, view: str = "pre") -> tuple[str, float] | None:
    """The row's worst over the corner-temperatures its bench runs in the full form, pre layout
    (or in `view`); None for the area of a rival spec/rivals.yaml says is not laid out."""
    if row["bench"] == "layout":
        if not rivals.entry(cell, riv)["laid_out"]:
            return None
        lay = _read(build / cell / "layout.json", "the layout's figures")   # the drawn area
        return ("laid out", lay.num(row["id"]))
    seen = []
    for corner, temp in speclib.corner_list(spec, FORM, row["bench"]):
        data = _read(build / cell / f"bench-{FORM}" / view / f"{corner}.json",
                     f"the {view} bench result of {corner}")
        figs = data["temps"][str(temp)]
        v = figs.num(row["id"])
        if math.isnan(v):
            raise figs.fail(row["id"], "is NaN")
        seen.append((f"{corner} {temp:+d}C", v))
    return worst(seen, row)


def hand(cell: str, row: dict, build: Path) -> str:
    """What the cell's sizing record gives for the row from its hand model (the bound, the
    current range, the small-signal model's figure at its worst corner-temperature)."""
    rec = _read(build / cell / "sizing.json", "the sizing record")
    if row["id"] == "nf_db":
        at = max(rec["corners"], key=lambda c: c["nf_bound_db"])
        return f"LF bound >= {rec['worst_nf_db']:.2f} dB ({at['corner']} {at['temp_c']:+d}C)"
    if row["id"] == "idd_ma":
        lo, hi = rec["claimed_current_ma"]
        return f"{lo:.2f}-{hi:.2f} mA"
    if row["bench"] in NO_HAND:
        return NO_HAND[row["bench"]]
    key = f"worst_{row['id']}"          # the hand model's figure at its worst corner-temperature
    return f"{rec[key]:.2f} {row['unit']}"


def margin(value: float, row: dict) -> float:
    """How far inside the row's limit a figure is (negative: a miss)."""
    lim = speclib.limit(row)
    return value - lim if row["dir"] == "min" else lim - value


def _where(w: str) -> str:
    """'ss +125C' -> 'SS 125 C'."""
    corner, temp = w.split()
    return f"{corner.upper()} {int(temp.removesuffix('C'))} C"


def mim_total(cell: str) -> tuple[float, float]:
    """(pF, plate mm2) of the cell's MiM capacitors, from its params and the kit's MiM model."""
    mims = [d for d in cellparams.load(cell)["devices"].values() if d["model"] == MIM]
    return (sum(kit_passives.mim_value(d["w"], d["l"]) for d in mims) * 1e12,
            sum(d["w"] * d["l"] for d in mims) * 1e-6)


def figures(row: dict, spec: dict, riv: dict, build: Path) -> str:
    """The figures behind a row's decision, computed from the build: each rival's pre-layout
    worst and its margin to the limit (for NF also the hand bound's), the delivered cell's
    post-layout worst, and for the area each rival's MiM."""
    u = row["unit"]
    parts = []
    for c in riv["rivals"]:
        w = pre_worst(c, row, spec, build, riv)
        if w is None:
            pf, mm2 = mim_total(c)
            parts.append(f"{c} not laid out, its MiM {pf:.1f} pF in {mm2:.4f} mm2 of plates")
            continue
        if w[0] == "laid out":
            pf, mm2 = mim_total(c)
            parts.append(f"{c} laid out at {w[1]:.5f} {u} (margin {margin(w[1], row):+.5f} {u}), "
                         f"its MiM {pf:.1f} pF in {mm2:.4f} mm2 of plates")
            continue
        text = f"{c} pre {fmt(w[1])} {u} at {_where(w[0])} (margin {margin(w[1], row):+.2f} {u})"
        if row["id"] == "nf_db":
            rec = _read(build / c / "sizing.json", "the sizing record")
            at = max(rec["corners"], key=lambda x: x["nf_bound_db"])
            text += (f", hand bound {rec['worst_nf_db']:.2f} dB at {at['corner'].upper()} "
                     f"{at['temp_c']} C (margin {margin(rec['worst_nf_db'], row):+.2f} dB)")
        if rivals.is_delivered(c, riv) and "post" in rivals.views(c, riv):
            p = pre_worst(c, row, spec, build, riv, view="post")
            text += f", post RC {fmt(p[1])} {u} at {_where(p[0])} (margin {margin(p[1], row):+.2f} {u})"
        parts.append(text)
    out = "; ".join(parts)
    if row["id"] == "nf_db":
        hot = max(spec["conditions"]["temps_c"])
        out += (f". The circuit's own noise at {hot:g} C carries T/T0 = {(hot + KELVIN) / T0:.2f} "
                f"(the source held at T0 = {T0:g} K)")
    return out + "."


def render(spec: dict, riv: dict, build: Path = BUILD) -> str:
    cells = list(riv["rivals"])
    cond = spec["conditions"]
    pairs_text = (f"{len(speclib.corner_list(spec, FORM, 'smallsig'))} corner-temperatures of the "
                  "small-signal bench: " + "/".join(k.upper() for k in cond["corners"]) + " x "
                  + "/".join(f"{t:g}" for t in cond["temps_c"]) + " C")
    m = spec.get("milestone")
    if not m:
        raise FlowError(f"{speclib.SPEC}: no `milestone` decisions to report")
    out = ["# First milestone: the specification table confirmed, then frozen", "",
           f"Made by `make milestone` (`python -m zaslimlna.milestone reports/milestone1.md`) at {made_at()} from spec/lna.yaml (the "
           "decisions), the rivals' sizing records (`make sizing CELL=<cell>`: hand analysis, "
           "the low-frequency NF bound of RF Integrated Circuits: Notes, Unit 3, section 2.2, with the "
           "fitted gamma) and their pre-layout benches "
           f"in the {FORM} form ({pairs_text}). A limit never "
           "changes: the specification's figure is the limit, each row confirmed with its "
           "reason; a rival missing a row is a finding of the comparison. The limits are "
           "frozen: spec/lna.limits.frozen, which spec/lna.yaml is held to at every load.", "",
           "Rivals: " + "; ".join(f"`{c}` ({riv['rivals'][c]['topology']})" for c in cells)
           + f"; delivered: `{riv['delivered']}`.", "",
           "## Per row: limit, hand analysis, pre-layout simulation (worst over the corner-"
           "temperatures, where), decision", ""]
    head = "| row | limit | " + " | ".join(f"{c} hand | {c} pre, worst" for c in cells) \
        + " | decision |"
    out += [head, "|" + "---|" * (2 + 2 * len(cells) + 1)]
    for row in spec["rows"]:
        if row["stretch"]:
            continue
        cols = []
        for c in cells:
            w = pre_worst(c, row, spec, build, riv)
            verdict = judge(w[1], row) if w else ""
            if not w:
                sim = "not laid out"
            elif w[0] == "laid out":
                sim = f"{w[1]:.5f} {row['unit']}, laid out ({verdict})"
            else:
                sim = f"{fmt(w[1])} {row['unit']} at {w[0]} ({verdict})"
            cols += [hand(c, row, build), sim]
        dec = m["decisions"][row["id"]]["decision"]
        out.append(f"| {row['id']} | {limit_text(row)} | "
                   + " | ".join(cols) + f" | {dec} |")
    out += ["", "Hand columns: the notes' bound and the hand current model's range (widened by its "
                "stated accuracy) from each sizing record; gain and S11 where the record gives its "
                "hand figure at the worst corner-temperature (lna_fb's are its low-frequency "
                "model's, the rivals' their in-band models'). Pre-layout columns: the benches of "
                "the full form, worst over the corner-temperatures the row's bench runs.",
            "", "## Decisions and reasons", ""]
    for row in spec["rows"]:
        if row["stretch"]:
            continue
        d = m["decisions"][row["id"]]
        what = f"{d['decision']} at {row['limit']} {row['unit']}"
        out.append(f"- **{row['id']}** ({row['name']}): {what}. {d['reason']} Computed from "
                   f"the build: {figures(row, spec, riv, build)}")
    stretch = [r["name"] for r in spec["rows"] if r["stretch"]]
    out += ["", "Margin: how far inside the limit a figure is (negative: a miss). The stretch rows "
                "(" + "; ".join(stretch) + ") are measured and printed and gate nothing; they are "
                "not decided here.", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m zaslimlna.milestone OUT.md", file=sys.stderr)
        return 2
    try:
        text = render(speclib.load(), rivals.load())
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    Path(argv[0]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[0]).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
