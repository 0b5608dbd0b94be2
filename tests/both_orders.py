"""What the tests of worst, least and greatest values in both orders share (tests/test_both_orders_*).

Each such test feeds unequal inputs once with the worst first and once with it last, and holds
the exact worst item and its value, so that min and max in each other's place fail it.
"""
import json
from pathlib import Path

from zaslimlna import spec as speclib
from zaslimlna.corner_coverage import VIEW_LABELS

ORDERS = ("worst_first", "worst_last")
# report figures columns, as signoff_report.FIGS writes them
FIGS = ("idd_ma", "gain_db", "s11_db", "nf_db", "iip3_dbm", "f3db_hi_ghz", "psrr_db", "rev_iso_db",
        "p1db_dbm")
# figures well inside every limit of spec/lna.yaml (tests/cases/gate_edges.yaml's base)
BASE = {"idd_ma": 2.0, "gain_db": 16.0, "s11_db": -15.0, "nf_db": 4.0, "iip3_dbm": -5.0,
        "f3db_hi_ghz": 1.5, "psrr_db": 4.0, "rev_iso_db": -20.0, "p1db_dbm": -15.0}
REPORT_VIEWS = {"pre": "pre", "post": "post RC"}
assert set(REPORT_VIEWS.values()) <= set(VIEW_LABELS)


def ends(items: list, order: str) -> tuple:
    """(where the worst goes, the other end) of a list: its first item or its last."""
    return (items[0], items[-1]) if order == "worst_first" else (items[-1], items[0])


def report_text(spec: dict, planted: dict | None = None) -> str:
    """A full-form sign-off report's figures table (the part corner_coverage and mc read): BASE
    at every pair and view, with planted {(corner, temp, view): {figure: value}} in place."""
    planted = planted or {}
    out = ["# lna_fb: sign-off report (full form)", "", "## Pre- and post-layout figures", "",
           "| corner | view | " + " | ".join(FIGS) + " |", "|" + "---|" * (len(FIGS) + 2)]
    for corner, temp in speclib.corner_list(spec, "full"):
        for view, label in REPORT_VIEWS.items():
            fig = {**BASE, **planted.get((corner, temp, view), {})}
            out.append(f"| {corner} {temp:+d} C | {label} | "
                       + " | ".join(f"{fig[k]:.2f}" for k in FIGS) + " |")
    return "\n".join(out) + "\n"


def write_report(path: Path, spec: dict, planted: dict | None = None) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report_text(spec, planted))
    return path


def write_json(path: Path, data) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def write_table(path: Path, **cols) -> Path:
    """A table as ngspice's wrdata writes it: one header line of names, whitespace columns."""
    names = list(cols)
    n = len(next(iter(cols.values())))
    rows = [" ".join(f"{float(cols[c][i]):.12e}" for c in names) for i in range(n)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path
