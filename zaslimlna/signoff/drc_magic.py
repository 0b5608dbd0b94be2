"""Magic full DRC: `python3 -m zaslimlna.signoff.drc_magic GDS CELL OUT.json`; exit 1 on errors.

The Tcl's report is kept beside the JSON as OUT.txt (`total N`, then `count<TAB>why` per rule);
`judge` reads it alone, so a copied and edited report can be fed to the same verdict.
"""
import re
import tempfile
import time
from pathlib import Path

from .common import cli, magic, need_cell, need_file, read_text, write_json
from ..errors import FlowError

_RULE = re.compile(r"^(\d+)\t(.+)$")
_TOTAL = re.compile(r"^total (\d+)$")


def check(gds: Path, cell: str, out_json: Path) -> dict:
    gds = need_cell(need_file(gds, "GDS file"), cell)
    out_json = Path(out_json)
    result = out_json.with_suffix(".txt").resolve()
    result.parent.mkdir(parents=True, exist_ok=True)
    result.unlink(missing_ok=True)  # a stale report must not be judged
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="drc_magic_") as tmp:
        log = magic("drc_magic.tcl", Path(tmp),
                    {"ZL_GDS": str(gds), "ZL_CELL": cell, "ZL_OUT": str(result)})
    if not result.is_file():
        raise FlowError(f"magic wrote no DRC result for {cell}:\n{log[-2000:]}")
    if 'DRC style is now "drc(full)"' not in log:
        raise FlowError(f"magic did not switch to drc(full):\n{log[-2000:]}")
    report = {"tool": "magic", "cell": cell, "gds": str(gds), "style": "drc(full)",
              **judge(result), "seconds": round(time.monotonic() - t0, 2)}
    write_json(out_json, report)
    return report


def judge(report: Path) -> dict:
    """Verdict on a Magic DRC report: pass only with exactly one `total 0` line and no rule line.

    A missing or garbled `total` line, or any line of another shape, fails naming the file:
    an unreadable report is not a clean one.
    """
    report = need_file(report, "Magic DRC report")
    rules, totals, garbled = {}, [], []
    for lineno, line in enumerate(read_text(report, "Magic DRC report").splitlines(), 1):
        if not line.strip():
            continue
        if m := _TOTAL.match(line):
            totals.append(int(m[1]))
        elif m := _RULE.match(line):
            rules[m[2]] = rules.get(m[2], 0) + int(m[1])
        else:
            garbled.append(f"line {lineno}: {line[:80]!r}")
    reasons = []
    if len(totals) != 1:
        reasons.append(f"{report}: {'no' if not totals else len(totals)} `total N` line(s)")
    elif totals[0]:
        reasons.append(f"total {totals[0]} error areas")
    if rules:  # the Tcl writes a rule line only for a rule with boxes: even a count of 0 is one
        reasons.append("rule errors: " + ", ".join(f"{n} {why}" for why, n in sorted(rules.items())))
    if garbled:
        reasons.append(f"{report}: unreadable " + "; ".join(garbled[:3]))
    return {"errors": sum(rules.values()), "error_areas": totals[0] if len(totals) == 1 else None,
            "rules": rules, "report": str(report), "pass": not reasons,
            "reason": "; ".join(reasons) or "total 0, no rule line"}


def main(gds, cell, out_json):
    report = check(Path(gds), cell, Path(out_json))
    print(f"magic drc {cell}: {report['errors']} errors in {report['seconds']} s"
          f" ({'pass' if report['pass'] else 'FAIL: ' + report['reason']})")
    for why, n in sorted(report["rules"].items()):
        print(f"  {n:5d}  {why}")
    return report["pass"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.drc_magic GDS CELL OUT.json", 3)
