"""The skewed model sections' figures (spec/lna.yaml skewed_corners): informative, gate nothing.

Per figure and view (pre, post RC), the worst over the skewed sections x temperatures the form
runs, beside the worst over the binding pairs (the ones the check holds) for comparison. Worst is
the failing side of the figure's row: the largest for a `dir: max` row, the smallest for `min`.
Read by check.py (printed as information) and signoff_report.py (a table of its own).
A form that runs no skewed section says so (`not_run`, printed); in a form that runs them, a
missing or garbled result, or a figure that is absent or not a number, is an error naming the
file and the figure: the figures inform, but what is read is read whole.
"""
import json
import math
from pathlib import Path

from . import spec as speclib
from .bench import NAN_BEYOND_SWEEP
from .errors import FlowError

VIEWS = ("pre", "post")


def figure_rows(spec: dict) -> list[dict]:
    """The rows measured per model section and temperature (every row but the layout ones)."""
    return [r for r in spec["rows"] if r["bench"] in ("smallsig", "two_tone")]


def _read(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: bench result is missing") from None
    except (OSError, ValueError) as exc:
        raise FlowError(f"{path}: cannot read bench result: {exc}") from None
    if not isinstance(data, dict) or not isinstance(data.get("temps"), dict):
        raise FlowError(f"{path}: not a bench result (no `temps` mapping)")
    return data


def _at(path: Path, data: dict, temp: int, what: str) -> dict:
    fig = data["temps"].get(str(temp))
    if not isinstance(fig, dict):
        raise FlowError(f"{path}: no figures at {temp} C ({what})")
    return fig


def not_run(spec: dict, form: str) -> str | None:
    """The recorded reason a form runs no skewed section; None when it runs them."""
    if speclib.skewed_sections(spec, form):
        return None
    return f"not run in the {form} form (spec/lna.yaml forms.{form}.skewed: none)"


def load(bench_dir: Path, spec: dict, form: str, views: tuple = VIEWS) -> dict:
    """{view: {(section, temp): (path, figures)}} of the skewed pairs `form` runs in each of the
    cell's views; every one must be there (a FlowError naming the file otherwise)."""
    figs = {v: {} for v in views}
    for view in views:
        for section in speclib.skewed_sections(spec, form):
            path = Path(bench_dir) / view / f"{section}.json"
            data = _read(path)
            for temp in speclib.temps(spec, form, "smallsig", section):
                what = (f"the {form} form runs {section} at every temperature of spec/lna.yaml "
                        "temps_c")
                figs[view][(section, temp)] = (path, _at(path, data, temp, what))
    return figs


def where(section: str, temp: int) -> str:
    return f"{section} {temp:+d} C"


def _value(path: Path, at: str, fig: dict, row: dict) -> float:
    """The row's figure; absent, not a number, or non-finite (but where NaN means the edge is
    beyond the sweep) is an error naming the file."""
    rid = row["id"]
    if rid not in fig:
        raise FlowError(f"{path}: no {rid} figure at {at}")
    v = fig[rid]
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise FlowError(f"{path}: {rid} at {at} is {v!r}, not a number")
    if not math.isfinite(v) and not (math.isnan(v) and rid in NAN_BEYOND_SWEEP):
        raise FlowError(f"{path}: {rid} at {at} is {v}, not a finite figure")
    return float(v)


def worst_of(by_where: dict, row: dict) -> tuple[float, str]:
    """(value, where) on the failing side of the row over {where: (path, figures)}. A NaN of a
    figure whose edge may lie beyond the sweep (bench.NAN_BEYOND_SWEEP) is on its good side; if
    every one is, the worst is NaN, said so."""
    seen = [(_value(path, w, f, row), w) for w, (path, f) in by_where.items()]
    if not seen:
        raise FlowError(f"{row['id']}: no pair to take the worst over")
    finite = [(v, w) for v, w in seen if not math.isnan(v)]
    if not finite:
        return (float("nan"), "beyond the sweep at every pair")
    return (min if row["dir"] == "min" else max)(finite, key=lambda vw: vw[0])


def binding_worst(bench_dir: Path, spec: dict, form: str, row: dict,
                  views: tuple = VIEWS) -> tuple[float, str]:
    """The worst of a row over the binding pairs its bench runs in `form`, in each of the cell's
    views (pre, and post RC once laid out)."""
    by_where = {}
    for view in views:
        for corner, temp in speclib.corner_list(spec, form, row["bench"]):
            path = Path(bench_dir) / view / f"{corner}.json"
            fig = _at(path, _read(path), temp, f"the {form} form runs {row['bench']} there")
            by_where[f"{where(corner, temp)} {view}"] = (path, fig)
    return worst_of(by_where, row)


def table(bench_dir: Path, spec: dict, form: str, views: tuple = VIEWS) -> dict:
    """{"rows": [(row, binding worst, {view: worst})], "sections": the form's skewed sections,
    "heading": which device each slows, "not_run": the reason when the form runs none}; `views`
    the cell's (a rival not laid out has no post view: rivals.views)."""
    reason = not_run(spec, form)
    rows = []
    if reason is None:
        figs = load(bench_dir, spec, form, views)
        for row in figure_rows(spec):
            rows.append((row, binding_worst(bench_dir, spec, form, row, views),
                         {v: worst_of({where(k, t): pf for (k, t), pf in figs[v].items()}, row)
                          for v in views}))
    return {"rows": rows, "sections": speclib.skewed_sections(spec, form),
            "heading": heading(spec), "not_run": reason}


def heading(spec: dict) -> str:
    """e.g. `sf: fast NMOS, slow PMOS; fs: slow NMOS, fast PMOS`."""
    return "; ".join(speclib.skew_text(spec, k) for k in speclib.skewed_sections(spec))
