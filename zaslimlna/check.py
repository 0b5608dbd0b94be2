"""Hold every measured figure against spec/lna.yaml; print the table and the open-rows list.

    python -m zaslimlna.check --cell lna_fb --form short [--release]

Figures: build/<cell>/bench-<form>/{pre,post}/<corner>.json (benches; post = the RC view) and
build/<cell>/layout.json (area). Each row is judged at the (model section, temperature) pairs
its bench runs in the form (spec/lna.yaml `forms`). A binding row is open when it is missed at
any corner-temperature of either view, or not measured; the open-rows list names its worst
corner-temperature and value.
Stretch rows are printed and gate nothing. Until the first release open rows do not fail the
check; from the first release on (a file RELEASE at the top, or --release) they do, except a row
with three recorded attempts and an out-of-reach analysis (reports/<cell>/attempts.yaml). The one
list of everything unmet, deliverables too, is zaslimlna/unmet.py. A figure that is NaN,
non-finite or not a number, a bench or layout file that is absent or unreadable for a pair of the
form, and a figure absent from a result where the form runs its bench, always fail, each named
with its file. The pairs a bench does not run in the form (spec/lna.yaml forms) are printed as
not run, by design.
The skewed model sections (spec/lna.yaml skewed_corners; the full form runs them) are printed
after the open rows, worst per figure, as information: they never open a row; a form that runs
none says so; in a form that runs them, a skewed result that is missing or unreadable fails.

A laid-out cell is also held at its Monte Carlo runs (zaslimlna/mc.py: mean - 3 sigma for a min
row, mean + 3 sigma for a max row, per view); a miss there opens the row like any corner, named
`mc <section> <temp> <view> (<side>)`; a run with a NaN sample or too few samples fails the check.

The open-rows list is the delivered LNA's (spec/rivals.yaml `delivered`). Another rival's missed
rows are its findings: printed with the cause its sizing record states (build/<cell>/sizing.json
`causes`: the bound or the limiting mechanism), never an open row; a finding without a stated
cause fails the check (a miss nobody explained is not a finding). A rival that is not laid out
(spec/rivals.yaml laid_out: false) is held pre layout only, its area reported as not laid out.
"""
import argparse
import json
import math
import sys
from pathlib import Path

from . import BUILD, ROOT, attempts, mc, rivals, skewed, spec as speclib
from .errors import FlowError

VIEWS = ("pre", "post")


NOT_LAID_OUT = "not laid out"


def _read_json(path: Path, what: str) -> tuple[dict | None, str | None]:
    """(data, None), or (None, why): a missing file, or one that is not a JSON mapping."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        return None, f"{path}: missing ({what})"
    except (OSError, ValueError) as exc:
        return None, f"{path}: cannot read {what}: {exc}"
    if not isinstance(data, dict):
        return None, f"{path}: {what} is not a JSON mapping"
    return data, None


def load_figures(cell: str, form: str, spec: dict, build: Path = BUILD,
                 views: tuple = VIEWS, laid_out: bool = True) -> tuple[dict, list]:
    """{view: {(corner, temp): figures}} (and figs["paths"]: {(view, corner, temp): the file}),
    and the list of bench results missing or unreadable, each naming its file."""
    figs, missing = {"paths": {}}, []
    for view in views:
        figs[view] = {}
        for corner, temp in speclib.all_pairs(spec, form):
            path = build / cell / f"bench-{form}" / view / f"{corner}.json"
            data, why = _read_json(path, f"bench result, {corner} {temp} C")
            if why:
                missing.append(why)
                continue
            fig = data.get("temps", {}).get(str(temp)) if isinstance(data.get("temps"), dict) else None
            if isinstance(fig, dict):
                figs[view][(corner, temp)] = fig
                figs["paths"][(view, corner, temp)] = path
            else:
                missing.append(f"{path}: no figures at {temp} C ({corner} {temp} C)")
    lay = build / cell / "layout.json"
    layout = None
    if laid_out:
        layout, why = _read_json(lay, "layout figures (area)")
        if why:
            missing.append(why)
    figs["layout"] = layout
    return figs, missing


def judge(value, row) -> str:
    lim = speclib.limit(row)
    if value is None:
        return "unmeasured"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return "not a number"
    if math.isnan(value):
        return "nan"
    if not math.isfinite(value):
        return "non-finite"
    if lim is None:
        return "info"
    ok = value >= lim if row["dir"] == "min" else value <= lim
    return "pass" if ok else "MISS"


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


# the statuses that fail the check whatever the release: a figure that is there but unusable
BROKEN = ("nan", "non-finite", "not a number")


def worst(values: list[tuple[str, float]], row) -> tuple[str, float] | None:
    """The (where, value) farthest on the failing side of the row's limit."""
    vals = [(w, v) for w, v in values if _number(v) and not math.isnan(v)]
    if not vals:
        return None
    return (min if row["dir"] == "min" else max)(vals, key=lambda wv: wv[1])


def evaluate(cell: str, form: str, spec: dict, build: Path = BUILD,
             rivals_data: dict | None = None) -> dict:
    riv = rivals_data or rivals.load()
    views, laid_out = rivals.views(cell, riv), rivals.entry(cell, riv)["laid_out"]
    figs, missing = load_figures(cell, form, spec, build, views, laid_out)
    lines, open_rows, nans, mc_bad, bad_figs = [], [], [], [], []
    mc_found, mc_rows = [], []
    if laid_out:
        mc_found, mc_missing = mc.results(cell, form, spec, build)
        missing += mc_missing
        mc_rows = mc.settings()["rows"]
    for row in spec["rows"]:
        rid = row["id"]
        statuses, seen = [], []
        if row["bench"] != "layout":
            # the pairs the row's bench runs in the form; the others are listed as not run
            for corner, temp in speclib.corner_list(spec, form, row["bench"]):
                vals = {v: figs.get(v, {}).get((corner, temp), {}).get(rid) for v in VIEWS}
                for v in views:
                    path = figs["paths"].get((v, corner, temp))
                    if path is not None and figs[v][(corner, temp)].get(rid) is None:
                        # the result is there and the form runs the row there: a lost figure
                        missing.append(f"{path}: no {rid} figure at {temp} C (the {form} form "
                                       f"runs {row['bench']} at {corner} {temp} C)")
                st = {v: judge(vals[v], row) if v in views else NOT_LAID_OUT for v in VIEWS}
                statuses += [st[v] for v in views]
                where = f"{corner} {temp:+d}C"
                seen += [(f"{where} {v}", vals[v]) for v in views]
                lines.append((rid, where, vals["pre"], vals["post"], row, st))
                bad_figs += [f"{figs['paths'][(v, corner, temp)]}: {rid} at {temp} C is "
                             f"{vals[v]!r} ({st[v]})" for v in views if st[v] in BROKEN]
        else:
            val = (figs["layout"] or {}).get(rid)
            if laid_out and figs["layout"] is not None and val is None:
                missing.append(f"{build / cell / 'layout.json'}: no {rid} figure")
            st = judge(val, row) if laid_out else NOT_LAID_OUT
            if st in BROKEN:
                bad_figs.append(f"{build / cell / 'layout.json'}: {rid} is {val!r} ({st})")
            statuses.append(st)
            seen.append(("layout", val))
            lines.append((rid, "layout", val, val, row, {"pre": st, "post": st}))
        if laid_out and rid in mc_rows:
            # the Monte Carlo runs of the form: mean -/+ 3 sigma on the failing side, per view
            for k in dict.fromkeys(e["key"] for e, r, _ in mc_found if r == rid):
                g = {e["view"]: (e, gt) for e, r, gt in mc_found if r == rid and e["key"] == k}
                vals = {v: g[v][1].get("edge") if v in g else None for v in VIEWS}
                st = {v: (g[v][1]["status"] if v in g else "unmeasured") for v in VIEWS}
                statuses += [st[v] for v in views]
                section, temp = mc.parse_key(k)
                where = f"mc {section} {temp:+d}C"
                seen += [(f"{where} {v} ({g[v][1].get('side', st[v])})", vals[v]) for v in views
                         if v in g]
                lines.append((rid, where, vals["pre"], vals["post"], row, st))
                mc_bad += [f"{rid} {where} {v}: {g[v][1]['why']}" for v in g
                           if st[v] in ("nan", "short")]
        if any(s in BROKEN for s in statuses):
            nans.append(rid)
        if not row["stretch"] and any(s != "pass" for s in statuses):
            why = sorted({s for s in statuses if s != "pass"})
            open_rows.append((rid, row["name"], ", ".join(why), worst(seen, row)))
    # information only; but a skewed result the form runs and the check cannot read fails it
    try:
        skew = skewed.table(build / cell / f"bench-{form}", spec, form, rivals.views(cell, riv))
    except FlowError as exc:
        skew = None
        missing.append(f"skewed sections: {exc}")
    res = {"lines": lines, "open_rows": open_rows, "missing": missing, "nans": nans,
           "bad_figures": bad_figs, "not_run": not_run(spec, form),
           "skewed": skew, "delivered": rivals.is_delivered(cell, riv), "findings": [],
           "uncaused": [], "mc_bad": mc_bad}
    if not res["delivered"]:
        # a rival's misses are findings, each with its stated cause; none opens a row
        explain = [r for r in open_rows if r[2] != NOT_LAID_OUT]
        causes = _causes(build / cell / "sizing.json") if explain else {}
        for rid, name, why, w in open_rows:
            cause = (f"{NOT_LAID_OUT} (spec/rivals.yaml laid_out: false)" if why == NOT_LAID_OUT
                     else causes.get(rid))
            res["findings"].append((rid, name, why, w, cause))
            if cause is None:
                res["uncaused"].append(rid)
        res["open_rows"] = []
    return res


def _causes(path: Path) -> dict:
    """The rows a rival's sizing record explains: {row id: cause}. A record that is missing or
    unreadable is an error naming the file (its findings could not be explained); one without
    `causes` explains none."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: the sizing record is missing: the rival's findings need the "
                        "causes it states (`make sizing`)") from None
    except (OSError, ValueError) as exc:
        raise FlowError(f"{path}: cannot read the sizing record: {exc}") from None
    causes = data.get("causes", {}) if isinstance(data, dict) else None
    if not isinstance(causes, dict) or not all(
            isinstance(k, str) and isinstance(v, str) and v.strip() for k, v in causes.items()):
        raise FlowError(f"{path}: `causes` must map each row id to a written cause, not {causes!r}")
    return causes


def not_run(spec: dict, form: str) -> list[str]:
    """Per bench, the (corner, temperature) pairs of the table the form does not run (by design,
    spec/lna.yaml forms.<form>.<bench>), as the check prints them."""
    out = []
    c = spec["conditions"]
    every = [(k, int(t)) for k in c["corners"] for t in c["temps_c"]]
    for bench in ("smallsig", "two_tone"):
        ran = speclib.corner_list(spec, form, bench)
        skip = [p for p in every if p not in ran]
        rows = [r["id"] for r in spec["rows"] if r["bench"] == bench]
        if skip and rows:
            out.append(f"{', '.join(rows)}: not run in the {form} form at "
                       f"{', '.join(f'{k} {t:+d}C' for k, t in skip)} (spec/lna.yaml "
                       f"forms.{form}.{bench})")
    return out


def fmt(v) -> str:
    if v is None:
        return "-"
    if not _number(v):
        return repr(v)[:9]             # a garbled figure is shown as it is (and fails the check)
    return f"{v:.3f}" if abs(v) >= 0.01 or v == 0 else f"{v:.2e}"


def limit_text(row) -> str:
    if row["limit"] is None:
        return "(no figure)"
    op = ">=" if row["dir"] == "min" else "<="
    return f"{op} {row['limit']}"


def report(res: dict, cell: str, form: str) -> str:
    out = [f"Specification check: {cell}, {form} form (spec/lna.yaml)", ""]
    hdr = f"{'row':<12} {'corner':<10} {'pre':>9} {'post':>9} {'unit':<4} {'limit':<22} {'pre':<10} {'post':<10} kind"
    out += [hdr, "-" * len(hdr)]
    for rid, where, pre, post, row, st in res["lines"]:
        kind = "stretch" if row["stretch"] else "binding"
        out.append(f"{rid:<12} {where:<10} {fmt(pre):>9} {fmt(post):>9} {row['unit']:<4} "
                   f"{limit_text(row):<22} {st['pre']:<10} {st['post']:<10} {kind}")
    rows = {line[4]["id"]: line[4] for line in res["lines"]}

    def at(rid, w):
        return f"; worst {fmt(w[1])} {rows[rid]['unit']} at {w[0]}, limit {limit_text(rows[rid])}" if w else ""
    if res["delivered"]:
        out += ["", f"Open rows ({len(res['open_rows'])}): binding rows missed or not yet measured "
                    "(post = RC view), with the worst corner-temperature"]
        for rid, name, why, w in res["open_rows"]:
            out.append(f"  - {rid}: {name} [{why}{at(rid, w)}]")
        if not res["open_rows"]:
            out.append("  (none)")
    else:
        out += ["", f"Findings of the rival {cell} ({len(res['findings'])}): binding rows it misses, "
                    "with the cause its sizing record states (build/<cell>/sizing.json); findings, "
                    "not open rows (spec/rivals.yaml: the open-rows list is the delivered LNA's)"]
        for rid, name, why, w, cause in res["findings"]:
            out.append(f"  - {rid}: {name} [{why}{at(rid, w)}]")
            out.append(f"      cause: {cause or 'NONE STATED: a miss without a cause fails the check'}")
        if not res["findings"]:
            out.append("  (none)")
    if res["not_run"]:
        out += ["", "Not run by design (the form's pairs, spec/lna.yaml forms):"]
        out += [f"  - {n}" for n in res["not_run"]]
    if res["missing"]:
        out += ["", "Missing or unreadable figures (each fails the check):"]
        out += [f"  - {m}" for m in res["missing"]]
    if res["nans"]:
        out += ["", f"NaN, non-finite or non-numeric figures (each fails the check): {res['nans']}"]
        out += [f"  - {b}" for b in res["bad_figures"]]
    if res["mc_bad"]:
        out += ["", "Monte Carlo runs that fail by themselves (a NaN sample, too few samples):"]
        out += [f"  - {b}" for b in res["mc_bad"]]
    out += ["", *skewed_report(res["skewed"], form)]
    return "\n".join(out)


def _at(w) -> str:
    return f"{fmt(w[0])} ({w[1]})" if w else "-"


def skewed_report(skew: dict, form: str) -> list[str]:
    """The skewed sections' worst figures: information, never a row of the open-rows list."""
    if skew is None:
        return ["Skewed sections: unreadable (listed with the missing figures above)"]
    if not skew["heading"]:
        return []                      # the table names no skewed section
    head = f"Skewed sections, informative, gate nothing ({skew['heading']})"
    if skew["not_run"]:
        return [f"{head}: {skew['not_run']}"]
    out = [f"{head}: worst over sections x temperatures, beside the binding corners' worst"]
    hdr = f"  {'row':<12} {'binding worst':<28} {'skewed pre':<24} {'skewed post':<24}"
    out += [hdr, "  " + "-" * (len(hdr) - 2)]
    for row, bind, views in skew["rows"]:
        post = _at(views["post"]) if "post" in views else "none (not laid out)"
        out.append(f"  {row['id']:<12} {_at(bind):<28} {_at(views['pre']):<24} {post:<24}")
    return out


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
    if res["delivered"]:
        (outdir / "open_rows.json").write_text(json.dumps(res["open_rows"], indent=1))
    else:
        (outdir / "findings.json").write_text(json.dumps(res["findings"], indent=1))
    if res["missing"] or res["nans"] or res["bad_figures"] or res["uncaused"] or res["mc_bad"]:
        return 1
    released = a.release or (ROOT / "RELEASE").is_file()
    if released and res["open_rows"]:
        # a row may stand only with three recorded attempts and an out-of-reach analysis; the
        # whole release (deliverables too) is `make release` (zaslimlna/unmet.py)
        records = attempts.load(a.cell, ROOT, {r["id"]: r for r in spec["rows"]})
        if any(not attempts.excepted(records.get(rid)) for rid, *_ in res["open_rows"]):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
