"""Magic full DRC: `python3 -m zaslimlna.signoff.drc_magic GDS CELL OUT.json`; exit 1 on errors."""
import tempfile
import time
from pathlib import Path

from .common import cli, magic, need_cell, need_file, write_json
from ..errors import FlowError


def check(gds: Path, cell: str, out_json: Path) -> dict:
    gds = need_cell(need_file(gds, "GDS file"), cell)
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="drc_magic_") as tmp:
        result = Path(tmp) / "drc.txt"
        log = magic("drc_magic.tcl", Path(tmp),
                    {"ZL_GDS": str(gds), "ZL_CELL": cell, "ZL_OUT": str(result)})
        if not result.is_file():
            raise FlowError(f"magic wrote no DRC result for {cell}:\n{log[-2000:]}")
        rules, total_areas = _parse(result.read_text())
    if 'DRC style is now "drc(full)"' not in log:
        raise FlowError(f"magic did not switch to drc(full):\n{log[-2000:]}")
    report = {"tool": "magic", "cell": cell, "gds": str(gds), "style": "drc(full)",
              "errors": sum(rules.values()), "error_areas": total_areas, "rules": rules,
              "seconds": round(time.monotonic() - t0, 2)}
    write_json(out_json, report)
    return report


def _parse(text: str) -> tuple[dict, int]:
    rules, total = {}, 0
    for line in text.splitlines():
        if line.startswith("total "):
            total = int(line.split()[1])
        elif "\t" in line:
            count, why = line.split("\t", 1)
            rules[why] = rules.get(why, 0) + int(count)
    return rules, total


def main(gds, cell, out_json):
    report = check(Path(gds), cell, Path(out_json))
    print(f"magic drc {cell}: {report['errors']} errors in {report['seconds']} s")
    for why, n in sorted(report["rules"].items()):
        print(f"  {n:5d}  {why}")
    return report["errors"] == 0


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.drc_magic GDS CELL OUT.json", 3)
