"""Hold every measured figure against spec/lna.yaml; print the table and the open-rows list.

    python -m zaslimlna.check --cell lna_fb --form short [--release]

Figures: build/<cell>/bench-<form>/{pre,post}/<corner>.json (benches) and build/<cell>/layout.json (area).
A binding row is open when it is missed at any corner of either view, or not measured.
Stretch rows are printed and gate nothing. Until the first release open rows do not fail the
check; from the first release on (a file RELEASE at the top, or --release) they do. A figure that is NaN, or a
bench file that is absent for a corner of the form, always fails.
"""
import argparse
import json
import math
import sys
from pathlib import Path

from . import BUILD, ROOT, spec as speclib
from .errors import FlowError

VIEWS = ("pre", "post")


def load_figures(cell: str, form: str, spec: dict, build: Path = BUILD) -> tuple[dict, list]:
    """{view: {(corner, temp): figures}}, and the list of missing bench results."""
    figs, missing = {}, []
    for view in VIEWS:
        figs[view] = {}
        for corner, temp in speclib.corner_list(spec, form):
            path = build / cell / f"bench-{form}" / view / f"{corner}.json"
            try:
                data = json.loads(path.read_text())
                figs[view][(corner, temp)] = data["temps"][str(temp)]
            except (OSError, KeyError, ValueError):
                missing.append(f"{path} ({corner} {temp} C)")
    lay = build / cell / "layout.json"
    layout = json.loads(lay.read_text()) if lay.is_file() else None
    if layout is None:
        missing.append(f"{lay} (area)")
    figs["layout"] = layout
    return figs, missing


def judge(value, row) -> str:
    lim = speclib.limit(row)
    if value is None:
        return "unmeasured"
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    if lim is None:
        return "info"
    ok = value >= lim if row["dir"] == "min" else value <= lim
    return "pass" if ok else "MISS"


def evaluate(cell: str, form: str, spec: dict, build: Path = BUILD) -> dict:
    figs, missing = load_figures(cell, form, spec, build)
    lines, open_rows, nans = [], [], []
    for row in spec["rows"]:
        rid = row["id"]
        statuses = []
        if row.get("per_corner", True):
            for corner, temp in speclib.corner_list(spec, form):
                vals = {v: figs[v].get((corner, temp), {}).get(rid) for v in VIEWS}
                st = {v: judge(vals[v], row) for v in VIEWS}
                statuses += st.values()
                lines.append((rid, f"{corner} {temp:+d}C", vals["pre"], vals["post"], row, st))
        else:
            val = (figs["layout"] or {}).get(rid)
            st = judge(val, row)
            statuses.append(st)
            lines.append((rid, "layout", val, val, row, {"pre": st, "post": st}))
        if "nan" in statuses:
            nans.append(rid)
        if not row["stretch"] and any(s != "pass" for s in statuses):
            why = sorted({s for s in statuses if s != "pass"})
            open_rows.append((rid, row["name"], ", ".join(why)))
    return {"lines": lines, "open_rows": open_rows, "missing": missing, "nans": nans}


def fmt(v) -> str:
    if v is None:
        return "-"
    return f"{v:.3f}" if abs(v) >= 0.01 or v == 0 else f"{v:.2e}"


def limit_text(row) -> str:
    if row["limit"] is None:
        return "(no figure)"
    op = ">=" if row["dir"] == "min" else "<="
    rev = row.get("revised")
    if rev:
        return f"{op} {rev['value']} (brief {op} {row['limit']})"
    return f"{op} {row['limit']}"


def report(res: dict, cell: str, form: str) -> str:
    out = [f"Specification check: {cell}, {form} form (spec/lna.yaml)", ""]
    hdr = f"{'row':<12} {'corner':<10} {'pre':>9} {'post':>9} {'unit':<4} {'limit':<22} {'pre':<10} {'post':<10} kind"
    out += [hdr, "-" * len(hdr)]
    for rid, where, pre, post, row, st in res["lines"]:
        kind = "stretch" if row["stretch"] else "binding"
        out.append(f"{rid:<12} {where:<10} {fmt(pre):>9} {fmt(post):>9} {row['unit']:<4} "
                   f"{limit_text(row):<22} {st['pre']:<10} {st['post']:<10} {kind}")
    out += ["", f"Open rows ({len(res['open_rows'])}): binding rows missed or not yet measured"]
    out += [f"  - {rid}: {name} [{why}]" for rid, name, why in res["open_rows"]] or ["  (none)"]
    if res["missing"]:
        out += ["", "Missing figures (a bench that did not run):"] + [f"  - {m}" for m in res["missing"]]
    if res["nans"]:
        out += ["", f"NaN figures: {res['nans']}"]
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--form", default="short", choices=["short", "full"])
    ap.add_argument("--release", action="store_true", help="open rows fail the check")
    ap.add_argument("--build", type=Path, default=BUILD)
    a = ap.parse_args(argv)
    try:
        spec = speclib.load()
        res = evaluate(a.cell, a.form, spec, a.build)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    text = report(res, a.cell, a.form)
    print(text)
    outdir = a.build / a.cell
    outdir.mkdir(parents=True, exist_ok=True)
    (outdir / f"check-{a.form}.txt").write_text(text + "\n")
    (outdir / "open_rows.json").write_text(json.dumps(res["open_rows"], indent=1))
    if res["missing"] or res["nans"]:
        return 1
    released = a.release or (ROOT / "RELEASE").is_file()
    if released and res["open_rows"]:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
