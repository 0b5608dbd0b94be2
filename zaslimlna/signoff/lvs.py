"""netgen LVS: `python3 -m zaslimlna.signoff.lvs LAYOUT.spice SCHEM.spice CELL OUT.json`.

Pass only on a unique match AND no property errors AND the top cell's pins matched: netgen
ends "Circuits match uniquely." even when W/L differ, so the report text is read in full.
"""
import re
import tempfile
import time
from pathlib import Path

from .. import kit
from .common import cli, need_file, run, write_json


def compare(layout: Path, schem: Path, cell: str, out_json: Path) -> dict:
    layout, schem = need_file(layout, "layout netlist"), need_file(schem, "schematic netlist")
    setup = kit.netgen_setup(kit.pdk_root())
    exe = kit.tool("netgen")
    out_json = Path(out_json)
    report_txt = out_json.with_suffix(".txt").resolve()
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="lvs_") as tmp:
        log = run([exe, "-batch", "lvs", f"{layout} {cell}", f"{schem} {cell}", str(setup),
                   str(report_txt)], cwd=Path(tmp))
    text = report_txt.read_text() if report_txt.is_file() else ""
    result = judge(text + "\n" + log, cell)
    result.update({"cell": cell, "layout": str(layout), "schematic": str(schem),
                   "report": str(report_txt), "seconds": round(time.monotonic() - t0, 2)})
    write_json(out_json, result)
    return result


def judge(text: str, cell: str) -> dict:
    match = "Circuits match uniquely." in text and "Netlists do not match" not in text
    property_errors = "Property errors were found" in text or "with property errors" in text
    pins_ok = _top_pins_ok(text, cell)
    devices = _top_summary(text, cell)
    ok = match and not property_errors and pins_ok
    if ok:
        verdict = "pass: circuits match uniquely, no property errors, pins matched"
    else:
        why = [w for w, bad in (("no unique match", not match),
                                ("property errors", property_errors),
                                ("pins not matched", not pins_ok)) if bad]
        verdict = "fail: " + ", ".join(why)
    return {"match": match, "property_errors": property_errors, "pins_ok": pins_ok,
            "devices": devices, "verdict": verdict, "pass": ok}


def _top_pins_ok(text: str, cell: str) -> bool:
    """The last pin table for the top cell must end 'Cell pin lists are equivalent.'"""
    blocks = re.findall(rf"Subcircuit pins:\nCircuit 1: {re.escape(cell)}\s.*?\n(Cell pin lists[^\n]*)",
                        text, re.S)
    if not blocks:
        return False
    last = blocks[-1]
    return "are equivalent" in last and "no matching pin" not in text


def _top_summary(text: str, cell: str) -> dict:
    """Device classes of the top cell from the last subcircuit summary: layout -> schematic."""
    sections = re.findall(rf"Subcircuit summary:\nCircuit 1: {re.escape(cell)}\s[^\n]*\n-+\|-+\n(.*?)\n-+\|?-*\n",
                          text, re.S)
    devices = {}
    if sections:
        for line in sections[-1].splitlines():
            if "|" not in line or line.startswith("Number of"):
                continue
            left, right = (s.strip() for s in line.split("|", 1))
            name = left.split(" (")[0] or right.split(" (")[0]
            devices[name] = {"layout": left.partition(" ")[2], "schematic": right.partition(" ")[2]}
    return devices


def main(layout, schem, cell, out_json):
    result = compare(Path(layout), Path(schem), cell, Path(out_json))
    print(f"lvs {cell}: {result['verdict']} ({result['seconds']} s)")
    return result["pass"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.lvs LAYOUT.spice SCHEM.spice CELL OUT.json", 4)
