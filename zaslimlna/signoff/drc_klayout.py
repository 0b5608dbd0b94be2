"""KLayout sky130A_mr.drc (feol, beol, offgrid): `python3 -m zaslimlna.signoff.drc_klayout GDS CELL OUT.json`."""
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
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="drc_klayout_") as tmp:
        lyrdb = Path(tmp) / f"{cell}.lyrdb"
        run([exe, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={cell}",
             "-rd", f"report={lyrdb}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
             "-rd", f"thr={THREADS}"], cwd=Path(tmp))
        if not lyrdb.is_file():
            raise FlowError(f"klayout wrote no report {lyrdb}")
        rules, boxes = parse_lyrdb(lyrdb)
    report = {"tool": "klayout", "deck": str(deck), "cell": cell, "gds": str(gds),
              "switches": {"feol": 1, "beol": 1, "offgrid": 1, "thr": THREADS},
              "errors": sum(rules.values()), "rules": rules, "first": boxes,
              "seconds": round(time.monotonic() - t0, 2)}
    write_json(out_json, report)
    return report


def parse_lyrdb(path: Path) -> tuple[dict, dict]:
    """Count items per category; keep the first marker of each for a human to find."""
    root = ET.parse(path).getroot()
    rules, first = {}, {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
        if cat not in first:
            first[cat] = (item.findtext("values/value") or "").strip()[:200]
    return rules, first


def main(gds, cell, out_json):
    report = check(Path(gds), cell, Path(out_json))
    print(f"klayout drc {cell}: {report['errors']} errors in {report['seconds']} s")
    for rule, n in sorted(report["rules"].items()):
        print(f"  {n:5d}  {rule}  {report['first'][rule]}")
    return report["errors"] == 0


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.drc_klayout GDS CELL OUT.json", 3)
