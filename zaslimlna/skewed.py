"""The skewed model sections' figures (spec/lna.yaml skewed_corners): informative, gate nothing.

Per figure and view (pre, post RC), the worst over the skewed sections x temperatures the form
runs, beside the worst over the binding pairs (the ones the check holds) for comparison. Worst is
the failing side of the figure's row: the largest for a `dir: max` row, the smallest for `min`.
Read by check.py (printed as information) and signoff_report.py (a table of its own).
"""
import json
import math
from pathlib import Path

from . import spec as speclib
from .errors import FlowError

VIEWS = ("pre", "post")


def figure_rows(spec: dict) -> list[dict]:
    """The rows measured per model section and temperature (every row but the layout ones)."""
    return [r for r in spec["rows"] if r["bench"] in ("smallsig", "two_tone")]


def _read(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise FlowError(f"{path}: cannot read bench result: {exc}") from None


def load(bench_dir: Path, spec: dict, form: str, strict: bool = True) -> tuple[dict, list[str]]:
    """{view: {(section, temp): figures}} of the skewed pairs `form` runs, and what is missing.
    strict: a missing or unreadable file is a FlowError (the report); else it is listed (check)."""
    figs, missing = {v: {} for v in VIEWS}, []
    for view in VIEWS:
        for section in speclib.skewed_sections(spec, form):
            path = Path(bench_dir) / view / f"{section}.json"
            try:
                data = _read(path)
            except FlowError:
                if strict:
                    raise
                missing.append(f"{path} ({section})")
                continue
            for temp in speclib.temps(spec, form, "smallsig", section):
                if str(temp) in data.get("temps", {}):
                    figs[view][(section, temp)] = data["temps"][str(temp)]
                elif strict:
                    raise FlowError(f"{path}: no figures at {temp} C (the {form} form runs "
                                    f"{section} at every temperature of spec/lna.yaml temps_c)")
                else:
                    missing.append(f"{path} ({section} {temp} C)")
    return figs, missing


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and math.isfinite(v)


def where(section: str, temp: int) -> str:
    return f"{section} {temp:+d} C"


def worst_of(by_where: dict, row: dict) -> tuple[float, str] | None:
    """(value, where) on the failing side of the row over {where: figures}; None if unmeasured."""
    seen = [(f[row["id"]], w) for w, f in by_where.items() if _finite(f.get(row["id"]))]
    if not seen:
        return None
    return (min if row["dir"] == "min" else max)(seen, key=lambda vw: vw[0])


def binding_worst(bench_dir: Path, spec: dict, form: str, row: dict) -> tuple[float, str] | None:
    """The worst of a row over the binding pairs its bench runs in `form`, pre and post RC."""
    by_where = {}
    for view in VIEWS:
        for corner, temp in speclib.corner_list(spec, form, row["bench"]):
            path = Path(bench_dir) / view / f"{corner}.json"
            if path.is_file():
                fig = _read(path)["temps"].get(str(temp), {})
                by_where[f"{where(corner, temp)} {view}"] = fig
    return worst_of(by_where, row)


def table(bench_dir: Path, spec: dict, form: str, strict: bool = True) -> dict:
    """{"rows": [(row, binding worst, {view: worst})], "missing": [...], "sections": the form's
    skewed sections, "heading": which device each slows}: no rows when the form runs none."""
    figs, missing = load(bench_dir, spec, form, strict)
    rows = []
    if speclib.skewed_sections(spec, form):
        for row in figure_rows(spec):
            rows.append((row, binding_worst(bench_dir, spec, form, row),
                         {v: worst_of({where(k, t): f for (k, t), f in figs[v].items()}, row)
                          for v in VIEWS}))
    return {"rows": rows, "missing": missing, "sections": speclib.skewed_sections(spec, form),
            "heading": heading(spec)}


def heading(spec: dict) -> str:
    """e.g. `sf: fast NMOS, slow PMOS; fs: slow NMOS, fast PMOS`."""
    return "; ".join(speclib.skew_text(spec, k) for k in speclib.skewed_sections(spec))
