"""KLayout sky130A_mr.drc (feol, beol, offgrid): `python3 -m zaslimlna.signoff.drc_klayout GDS CELL OUT.json`.

The deck's report database is kept beside the JSON as OUT.lyrdb; `judge` reads it alone, so a
copied and edited report can be fed to the same verdict.
"""
import tempfile
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import kit
from .common import cli, need_cell, need_file, run, write_json
from ..errors import FlowError

THREADS = 1  # one thread per tool run (project rule)


def check(gds: Path, cell: str, out_json: Path) -> dict:
    gds = need_cell(need_file(gds, "GDS file"), cell)
    deck = kit.klayout_deck(kit.pdk_root())
    exe = kit.tool("klayout")
    out_json = Path(out_json)
    lyrdb = out_json.with_suffix(".lyrdb").resolve()
    lyrdb.parent.mkdir(parents=True, exist_ok=True)
    lyrdb.unlink(missing_ok=True)  # a stale report must not be judged
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="drc_klayout_") as tmp:
        run([exe, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
             "-rd", f"report={lyrdb}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
             "-rd", f"thr={THREADS}"], cwd=Path(tmp))
    if not lyrdb.is_file():
        raise FlowError(f"klayout wrote no report {lyrdb}")
    report = {"tool": "klayout", "deck": str(deck), "cell": cell, "gds": str(gds),
              "switches": {"feol": 1, "beol": 1, "offgrid": 1, "thr": THREADS},
              **judge(lyrdb), "seconds": round(time.monotonic() - t0, 2)}
    write_json(out_json, report)
    return report


def judge(lyrdb: Path) -> dict:
    """Verdict on a report database: pass only when it parses as one, has an <items> list, and
    holds no <item> anywhere. Items are counted per category, the first marker of each kept."""
    lyrdb = Path(lyrdb)
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as exc:  # a truncated report is not a clean one
        return {"errors": None, "rules": {}, "first": {}, "report": str(lyrdb), "pass": False,
                "reason": f"{lyrdb}: unreadable report database ({exc})"}
    rules, first = count_items(root)
    reasons = []
    if rules:
        reasons.append("DRC items: " + ", ".join(f"{n} {c}" for c, n in sorted(rules.items())))
    if root.tag != "report-database" or root.find("items") is None:
        reasons.append(f"{lyrdb}: not a report database with an <items> list (root <{root.tag}>)")
    return {"errors": sum(rules.values()), "rules": rules, "first": first, "report": str(lyrdb),
            "pass": not reasons, "reason": "; ".join(reasons) or "no item in the report"}


def count_items(root: ET.Element) -> tuple[dict, dict]:
    """Count items per category, wherever they sit; keep the first marker of each for a human."""
    rules, first = {}, {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
        if cat not in first:
            first[cat] = (item.findtext("values/value") or "").strip()[:200]
    return rules, first


def main(gds, cell, out_json):
    report = check(Path(gds), cell, Path(out_json))
    print(f"klayout drc {cell}: {report['errors']} errors in {report['seconds']} s"
          f" ({'pass' if report['pass'] else 'FAIL: ' + report['reason']})")
    for rule, n in sorted(report["rules"].items()):
        print(f"  {n:5d}  {rule}  {report['first'].get(rule, '')}")
    return report["pass"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.drc_klayout GDS CELL OUT.json", 3)
