"""Relative agreement, the one comparison the second routes and freshness checks use (so a
case just past the limit exercises the same code as the real check)."""
import numpy as np


def within_rel(got, want, rel: float) -> bool:
    """|got - want| <= rel |want|, element-wise all; NaN never agrees."""
    g, w = np.asarray(got, float), np.asarray(want, float)
    if not (np.all(np.isfinite(g)) and np.all(np.isfinite(w))):
        return False
    return bool(np.all(np.abs(g - w) <= rel * np.abs(w)))


def column_mismatches(fresh: dict, committed: dict, columns, rel: float) -> list[str]:
    """Columns of two tables (dicts of arrays) that differ by more than rel anywhere."""
    bad = []
    for c in columns:
        a, b = np.asarray(fresh[c], float), np.asarray(committed[c], float)
        if a.shape != b.shape:
            bad.append(f"{c}: {a.shape} rows against {b.shape}")
        elif not within_rel(a, b, rel):
            k = int(np.argmax(np.abs(a - b) / np.maximum(np.abs(b), 1e-300)))
            bad.append(f"{c}: row {k}: {a[k]:.6g} against {b[k]:.6g} (over {rel:.0%})")
    return bad
