"""The one list of what is unmet: the delivered LNA's binding rows not met, every deliverable of
the specification not yet built, and the listed misses of the test suite.

    python -m zaslimlna.unmet --form short [--release]

It is printed by `make check` and as CI's last lines, and written to build/unmet-<form>.txt. It is
empty only when every deliverable (spec/deliverables.yaml) is built, every binding row of the
delivered LNA (spec/rivals.yaml) is met, and no test is a listed miss (tests/listed_misses.yaml).
A row with a record of attempts (reports/<cell>/attempts.yaml) is printed with its best figure
and its count of attempts. `--release` (`make release`) exits non-zero while the list holds
anything, except a row with three recorded attempts and an out-of-reach analysis; a deliverable
not built, or a listed miss, is never excepted. A garbled or missing input is an error, never an
empty list.
"""
import argparse
import sys
from pathlib import Path

from . import BUILD, ROOT, attempts, check, deliverables, rivals, spec as speclib, yamlio
from .errors import FlowError

LISTED = ROOT / "tests" / "listed_misses.yaml"


def listed_misses(path: Path = LISTED) -> list[dict]:
    """[{test, reason}]: the project's own test cases that fail on the truth, kept in the suite as
    strict expected failures (tests/conftest.py marks them from this file)."""
    data = yamlio.load_file(path, "listed misses")
    if not isinstance(data, dict) or not isinstance(data.get("misses"), list):
        raise FlowError(f"{path}: needs `misses: [{{test, reason}}]` (an empty list when none)")
    for i, m in enumerate(data["misses"]):
        if (not isinstance(m, dict) or set(m) != {"test", "reason"}
                or not all(isinstance(m[k], str) and m[k].strip() for k in m)):
            raise FlowError(f"{path}: miss {i}: needs exactly `test` (a node id) and `reason`")
    return data["misses"]


def rows_part(form: str, spec: dict, build: Path = BUILD, root: Path = ROOT,
              riv: dict | None = None) -> list[dict]:
    """The delivered LNA's binding rows not met, each with its worst place, and its record of
    attempts where one exists."""
    riv = riv or rivals.load()
    cell = riv["delivered"]
    res = check.evaluate(cell, form, spec, build, riv)
    by_id = {r["id"]: r for r in spec["rows"]}
    records = attempts.load(cell, root, by_id)
    out = []
    for rid, name, why, w in res["open_rows"]:
        rec = records.get(rid)
        out.append({"cell": cell, "id": rid, "name": name, "why": why, "worst": w,
                    "row": by_id[rid], "record": rec,
                    "best": attempts.best(rec, by_id[rid]) if rec else None,
                    "excepted": attempts.excepted(rec)})
    if res["missing"]:
        out.append({"cell": cell, "id": "bench_results", "name": "figures the check needs",
                    "why": "missing: " + "; ".join(res["missing"][:4])
                           + (f" (+{len(res['missing']) - 4} more)" if len(res["missing"]) > 4 else ""),
                    "worst": None, "row": None, "record": None, "best": None, "excepted": False})
    return out


def evaluate(form: str, spec: dict | None = None, build: Path = BUILD, root: Path = ROOT,
             report: Path | None = None, deliv: Path | None = None,
             listed: Path | None = None, riv: dict | None = None) -> dict:
    spec = spec or speclib.load()
    riv = riv or rivals.load()
    report = report or build / "pytest.xml"
    deliv = deliv or deliverables.DELIVERABLES
    listed = listed or LISTED
    return {"form": form, "report": report,
            "rows": rows_part(form, spec, build, root, riv),
            "deliverables": deliverables.unbuilt(form, root, report, deliv, riv),
            "misses": listed_misses(listed), "delivered": riv["delivered"]}


def count(res: dict) -> int:
    return len(res["rows"]) + len(res["deliverables"]) + len(res["misses"])


def holds_release(res: dict) -> list[str]:
    """What keeps the release back: everything in the list but a row with three recorded
    attempts and an out-of-reach analysis."""
    held = [f"row {r['id']}" for r in res["rows"] if not r["excepted"]]
    held += [f"deliverable {d['id']}" for d in res["deliverables"]]
    held += [f"listed miss {m['test']}" for m in res["misses"]]
    return held


def _fig(v, unit) -> str:
    return f"{check.fmt(v)} {unit}"


def render(res: dict) -> str:
    n = count(res)
    out = [f"Unmet ({n}): {res['form']} form; the delivered LNA is {res['delivered']} "
           "(spec/rivals.yaml); empty only when every row is met and every deliverable built"]
    report = res.get("report")
    if report is not None and not Path(report).is_file():
        out.append(f"  (no test report yet, {report}: the entries that tests prove stand here "
                   "until `make test` writes one)")
    if res["rows"]:
        out.append(f"  Binding rows not met ({len(res['rows'])}), worst corner-temperature, view, figure:")
    for r in res["rows"]:
        row, w = r["row"], r["worst"]
        where = (f"; worst {_fig(w[1], row['unit'])} at {w[0]}, limit {check.limit_text(row)}"
                 if row and w else "")
        out.append(f"  - {r['cell']} {r['id']}: {r['name']} [{r['why']}{where}]")
        if r["record"]:
            n_att = len(r["record"]["attempts"])
            out.append(f"      {n_att} recorded attempt{'s' if n_att != 1 else ''}, best "
                       f"{_fig(r['best'], row['unit'])} (reports/{r['cell']}/attempts.yaml); "
                       + ("out of reach by its analysis: may stand at release" if r["excepted"]
                          else "not out of reach (three attempts and an analysis needed)"))
    if res["deliverables"]:
        out.append(f"  Deliverables not yet built ({len(res['deliverables'])}), with the section "
                   "of the specification:")
    for d in res["deliverables"]:
        out.append(f"  - {d['id']} ({d['section']}): {d['what']}")
        out.append(f"      not built: {'; '.join(d['why'][:3])}"
                   + (f" (+{len(d['why']) - 3} more)" if len(d["why"]) > 3 else ""))
    if res["misses"]:
        out.append(f"  Listed misses ({len(res['misses'])}): own test cases that fail on the truth, "
                   "kept as strict expected failures (tests/listed_misses.yaml):")
    for m in res["misses"]:
        out.append(f"  - {m['test']}: {m['reason']}")
    if n == 0:
        out.append("  (none)")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", default="short", choices=list(speclib.FORMS))
    ap.add_argument("--release", action="store_true",
                    help="exit non-zero while the list holds anything not excepted")
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--report", type=Path, default=None, help="pytest JUnit XML (build/pytest.xml)")
    a = ap.parse_args(argv)
    try:
        res = evaluate(a.form, build=a.build, report=a.report)
    except FlowError as exc:
        print(f"error: the one list cannot be made: {exc}", file=sys.stderr)
        return 1
    text = render(res)
    print(text)
    a.build.mkdir(parents=True, exist_ok=True)
    (a.build / f"unmet-{a.form}.txt").write_text(text + "\n")
    if a.release:
        held = holds_release(res)
        if held:
            print(f"release refused: the list holds {len(held)}: " + ", ".join(held[:10])
                  + (" ..." if len(held) > 10 else ""), file=sys.stderr)
            return 1
        print("release: the list holds nothing that keeps it back")
    return 0


if __name__ == "__main__":
    sys.exit(main())
