"""Fold a figure's band vector to the one value a spec row judges: its worst over the band.

spec/lna.yaml gives each band row a `worst` (max for NF and S11, min for gain) and spec.py holds
it to the row's `dir` (a figure capped from above is worst at its largest), so the direction is
data, read in one place, and a swapped field is refused when the table is loaded.
"""
import numpy as np

from .errors import FlowError

# the rows measured at every band point (one vector per corner-temperature)
BAND_ROWS = ("nf_db", "s11_db", "gain_db")


def fold(values, worst: str) -> float:
    """The worst of a band vector: its max or its min; NaN anywhere gives NaN (never a pass)."""
    v = np.asarray(values, float)
    if worst not in ("min", "max"):
        raise FlowError(f"worst must be min or max, not {worst!r}")
    if v.size == 0:
        raise FlowError("an empty band vector has no worst")
    if np.any(np.isnan(v)):
        return float("nan")
    return float(v.max() if worst == "max" else v.min())


def worst_of(spec: dict) -> dict:
    """{row id: 'min'|'max'} of the band rows of the table."""
    rows = {r["id"]: r for r in spec["rows"]}
    return {k: rows[k]["worst"] for k in BAND_ROWS}
