"""Does CI's short form run the corner-temperatures where the full form is worst?

The short form runs only a few (model section, temperature) pairs on the slow two-tone bench
(spec/lna.yaml forms.short). For every binding row measured per corner, the pair where the last
committed full-form report (reports/<cell>/signoff.md) is worst must be among the pairs the short
form runs for that row's bench, or CI never looks at the binding corner. Worst is taken over the
views the check holds: pre and post RC (max for dir max rows, min for dir min rows).
"""
import math
import re
import sys

from . import ROOT, spec as speclib
from .errors import FlowError

REPORT = ROOT / "reports" / "lna_fb" / "signoff.md"
# Report view label -> the view the check holds. Reports before the RC view call it `post`;
# the C-only view is a diagnostic the check does not hold.
VIEW_LABELS = {"pre": "pre", "post RC": "post", "post": "post", "post C-only": None}
HELD = ("pre", "post")
NOT_RUN = "-"          # the report's cell for a figure the form does not run at that pair
_PAIR = re.compile(r"(\w+)\s+([+-]?\d+)\s*C")


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def figures(report_text: str, where: str = "signoff report") -> dict:
    """{(corner, temp, view): {figure: value}} from the figures table, held views only."""
    lines = report_text.splitlines()
    start = next((i for i, ln in enumerate(lines)
                  if re.match(r"\|\s*corner\s*\|\s*view\s*\|", ln)), None)
    if start is None:
        raise FlowError(f"{where}: no figures table (a `| corner | view | ...` header)")
    cols = _cells(lines[start])
    table = {}
    for ln in lines[start + 1:]:
        if not ln.startswith("|"):
            break
        cells = _cells(ln)
        if all(set(c) <= set("-: ") for c in cells):
            continue                                   # the |---|---| rule
        if len(cells) != len(cols):
            raise FlowError(f"{where}: figures row has {len(cells)} cells, the header {len(cols)}: {ln}")
        m = _PAIR.fullmatch(cells[0])
        if not m:
            raise FlowError(f"{where}: `{cells[0]}` is not `<corner> <+temp> C`: {ln}")
        if cells[1] not in VIEW_LABELS:
            raise FlowError(f"{where}: unknown view `{cells[1]}` (known: {sorted(VIEW_LABELS)}): {ln}")
        view = VIEW_LABELS[cells[1]]
        if view is None:
            continue
        vals = {}
        for name, cell in zip(cols[2:], cells[2:]):
            if cell == NOT_RUN:
                continue                               # a figure the form does not run there
            try:
                vals[name] = float(cell)               # nan kept: _worst refuses it on a held row
            except ValueError:
                raise FlowError(f"{where}: {name} at {cells[0]} {cells[1]} is `{cell}`, not a "
                                f"number (nor `{NOT_RUN}`, a figure the form does not run "
                                "there)") from None
        key = (m.group(1), int(m.group(2)), view)
        if key in table:
            raise FlowError(f"{where}: two {cells[1]} rows for {cells[0]}: {ln}")
        table[key] = vals
    return table


def _binding_rows(spec: dict) -> list[dict]:
    return [r for r in spec["rows"] if r["bench"] in ("smallsig", "two_tone") and not r["stretch"]]


def _worst(report_text: str, spec: dict, where: str) -> dict:
    """{row_id: (value, [(corner, temp, view) at that value, in table order])}."""
    table = figures(report_text, where)
    full = speclib.corner_list(spec, "full")
    for corner, temp in full:
        for view in HELD:
            if (corner, temp, view) not in table:
                raise FlowError(f"{where}: no {view} row for {corner} {temp:+d} C: "
                                "not a full-form report")
    out = {}
    for row in _binding_rows(spec):
        rid = row["id"]
        pairs = speclib.corner_list(spec, "full", row["bench"])
        # each pair the full form runs the row's bench at must hold a finite figure
        for c, t in pairs:
            for v in HELD:
                got = table[(c, t, v)].get(rid)
                if got is None:
                    raise FlowError(f"{where}: no {rid} figure at {c} {t:+d} C {v} (the full "
                                    "form runs it there)")
                if not math.isfinite(got):
                    raise FlowError(f"{where}: {rid} at {c} {t:+d} C {v} is {got}, not a "
                                    "finite figure")
        seen = [((c, t, v), table[(c, t, v)][rid]) for c, t in pairs for v in HELD]
        pick = min if row["dir"] == "min" else max
        value = pick(v for _, v in seen)
        out[rid] = (value, [at for at, v in seen if v == value])
    return out


def worst_pairs(report_text: str, spec: dict, where: str = "signoff report") -> dict:
    """{row_id: (corner, temp, value)}: where each binding per-corner row is worst."""
    return {rid: (ats[0][0], ats[0][1], value)
            for rid, (value, ats) in _worst(report_text, spec, where).items()}


def missed(report_text: str, spec: dict, where: str = "signoff report") -> list[str]:
    """One sentence per binding row whose worst pair the short form does not run."""
    out = []
    rows = {r["id"]: r for r in _binding_rows(spec)}
    for rid, (value, ats) in _worst(report_text, spec, where).items():
        bench = rows[rid]["bench"]
        short = speclib.corner_list(spec, "short", bench)
        if any((c, t) in short for c, t, _ in ats):   # a tie counts as covered if any tied pair runs
            continue
        c, t, v = ats[0]
        out.append(f"{rid}: the full form is worst at {c} {t:+d} C ({value:g} {rows[rid]['unit']}, "
                   f"{v} view), which the short form's {bench} bench does not run "
                   f"(spec/lna.yaml forms.short.{bench})")
    return out


def main() -> int:
    try:
        if not REPORT.is_file():
            raise FlowError(f"{REPORT}: the committed full-form report is missing "
                            "(`make signoff FORM=full` writes it)")
        gaps = missed(REPORT.read_text(), speclib.load(), str(REPORT))
    except (OSError, FlowError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(gaps) or f"{REPORT}: the short form runs every binding row's worst pair")
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
