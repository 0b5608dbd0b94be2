"""The recorded attempts at a binding row that misses (reports/<cell>/attempts.yaml).

    rows:
      nf_db:
        attempts:
          - {date: 2026-12-17, change: "...", figure: 5.62, command: "make check ...",
             analysis: "..."}
        out_of_reach: "the analysis that shows the row out of reach"   (optional)

The one list prints a row that has a record with its best figure and its count of attempts. A
release may stand with a row only when its record holds at least three complete attempts AND an
out-of-reach analysis; a deliverable not built is never excepted.
"""
import datetime
import math
from pathlib import Path

from . import ROOT, yamlio
from .errors import FlowError

ATTEMPT_KEYS = ("date", "change", "figure", "command", "analysis")
NEEDED = 3


def path_for(cell: str, root: Path = ROOT) -> Path:
    return root / "reports" / cell / "attempts.yaml"


def load(cell: str, root: Path = ROOT, rows: dict | None = None) -> dict:
    """{row id: {attempts: [...], out_of_reach: text or None}}; {} where the cell has no record.
    A record that exists but is malformed is an error naming the file and what is wrong."""
    p = path_for(cell, root)
    if not p.is_file():
        return {}
    data = yamlio.load_file(p, "attempts record")
    if not isinstance(data, dict) or not isinstance(data.get("rows"), dict) or not data["rows"]:
        raise FlowError(f"{p}: needs `rows: {{row id: {{attempts: [...]}}}}`")
    out = {}
    for rid, rec in data["rows"].items():
        if rows is not None and rid not in rows:
            raise FlowError(f"{p}: row {rid!r} is not a row of the specification table")
        if not isinstance(rec, dict) or set(rec) - {"attempts", "out_of_reach"} \
                or not isinstance(rec.get("attempts"), list) or not rec["attempts"]:
            raise FlowError(f"{p}: row {rid}: needs a non-empty `attempts` list "
                            "(and optionally `out_of_reach`)")
        for k, a in enumerate(rec["attempts"], 1):
            if not isinstance(a, dict):
                raise FlowError(f"{p}: row {rid}, attempt {k}: not a mapping")
            lack = [key for key in ATTEMPT_KEYS if a.get(key) in (None, "")]
            if lack:
                raise FlowError(f"{p}: row {rid}, attempt {k}: lacks {lack}")
            if not isinstance(a["date"], (datetime.date, str)):
                raise FlowError(f"{p}: row {rid}, attempt {k}: date {a['date']!r} is not a date")
            if isinstance(a["figure"], bool) or not isinstance(a["figure"], (int, float)) \
                    or not math.isfinite(a["figure"]):
                raise FlowError(f"{p}: row {rid}, attempt {k}: figure {a['figure']!r} is not a number")
        reach = rec.get("out_of_reach")
        if reach is not None and (not isinstance(reach, str) or not reach.strip()):
            raise FlowError(f"{p}: row {rid}: `out_of_reach` must be a written analysis")
        out[rid] = {"attempts": rec["attempts"], "out_of_reach": reach}
    return out


def best(rec: dict, row: dict) -> float:
    """The best figure the attempts reached: the least for a max row, the greatest for a min row."""
    figs = [float(a["figure"]) for a in rec["attempts"]]
    return (min if row["dir"] == "max" else max)(figs)


def excepted(rec: dict | None) -> bool:
    """A row may stand at release: three (or more) recorded attempts and an out-of-reach analysis."""
    return bool(rec) and len(rec["attempts"]) >= NEEDED and bool(rec.get("out_of_reach"))
