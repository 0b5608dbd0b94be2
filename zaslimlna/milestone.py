"""reports/milestone1.md: the first milestone, the table confirmed, then frozen.

    python -m zaslimlna.milestone OUT.md        (after `make sizing` and the full-form pre benches
                                                 of every rival, `make pre FORM=full CELL=<cell>`)

Per binding row of spec/lna.yaml: the specification's figure (the limit), what hand analysis says is reachable (the
rivals' sizing records: the notes' low-frequency NF bound with the fitted gamma at the worst
corner-temperature, the hand current model's range), what each rival's pre-layout simulation
gives over the 9 corner-temperatures (worst, and where), and the decision with its reason
(spec/lna.yaml `milestone.decisions`: confirmed; a limit never changes). The limits are then frozen (spec/lna.limits.frozen, zaslimlna/freeze.py).
"""
import math
import sys
from pathlib import Path

from . import BUILD, rivals, spec as speclib
from .check import fmt, judge, limit_text, worst
from .errors import FlowError
from .report_inputs import read_json

FORM = "full"
# the rows the hand analysis gives no figure for, by their bench, and why (the sizing records
# are small-signal models of the schematic)
NO_HAND = {"two_tone": "none (the hand models are small-signal)",
           "layout": "none (the hand models draw no layout)"}


def _read(path: Path, what: str):
    return read_json(path, f"{what} (`make sizing` / `make pre FORM={FORM}` for the rival makes it)")


def pre_worst(cell: str, row: dict, spec: dict, build: Path,
              riv: dict | None = None) -> tuple[str, float] | None:
    """The row's worst over the corner-temperatures its bench runs in the full form, pre layout;
    None for the area of a rival spec/rivals.yaml says is not laid out."""
    if row["bench"] == "layout":
        if not rivals.entry(cell, riv)["laid_out"]:
            return None
        lay = _read(build / cell / "layout.json", "the layout's figures")   # the drawn area
        return ("laid out", lay.num(row["id"]))
    seen = []
    for corner, temp in speclib.corner_list(spec, FORM, row["bench"]):
        data = _read(build / cell / f"bench-{FORM}" / "pre" / f"{corner}.json",
                     f"the pre-layout bench result of {corner}")
        figs = data["temps"][str(temp)]
        v = figs.num(row["id"])
        if math.isnan(v):
            raise figs.fail(row["id"], "is NaN")
        seen.append((f"{corner} {temp:+d}C", v))
    return worst(seen, row)


def hand(cell: str, row: dict, build: Path) -> str:
    """What the cell's sizing record says of the row by hand (the bound, the current range, the
    small-signal model's figure at its worst corner-temperature)."""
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


def render(spec: dict, riv: dict, build: Path = BUILD) -> str:
    cells = list(riv["rivals"])
    m = spec.get("milestone")
    if not m:
        raise FlowError(f"{speclib.SPEC}: no `milestone` decisions to report")
    out = ["# First milestone: the specification table confirmed, then frozen", "",
           "Made by `python -m zaslimlna.milestone reports/milestone1.md` from spec/lna.yaml (the "
           "decisions), the rivals' sizing records (`make sizing CELL=<cell>`: hand analysis, "
           "the notes' low-frequency NF bound with the fitted gamma) and their pre-layout benches "
           f"in the {FORM} form (9 corner-temperatures: TT/SS/FF x -40/27/125 C). A limit never "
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
        out.append(f"- **{row['id']}** ({row['name']}): {what}. {d['reason']}")
    out += ["", "The stretch rows (upper -3 dB edge, reverse isolation, PSRR, P1dB) are measured "
                "and printed and gate nothing; they are not decided here.", ""]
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
