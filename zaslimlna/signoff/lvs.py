"""netgen LVS: `python3 -m zaslimlna.signoff.lvs LAYOUT.spice SCHEM.spice CELL OUT.json`.

Pass only on a unique match AND no property errors AND the top cell's pins matched AND no own
cell left a black box: netgen ends "Circuits match uniquely." even when W/L differ, so the report
text is read in full. The report stays beside the JSON as OUT.txt; `judge_file` reads a copy.
"""
import re
import tempfile
import time
from pathlib import Path

from .. import kit
from .common import cli, need_file, run, write_json
from ..errors import FlowError


def compare(layout: Path, schem: Path, cell: str, out_json: Path) -> dict:
    layout, schem = need_file(layout, "layout netlist"), need_file(schem, "schematic netlist")
    setup = kit.netgen_setup(kit.pdk_root())
    exe = kit.tool("netgen")
    out_json = Path(out_json)
    report_txt = out_json.with_suffix(".txt").resolve()
    report_txt.parent.mkdir(parents=True, exist_ok=True)
    report_txt.unlink(missing_ok=True)  # a stale report must not be judged
    t0 = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="lvs_") as tmp:
        log = run([exe, "-batch", "lvs", f"{layout} {cell}", f"{schem} {cell}", str(setup),
                   str(report_txt)], cwd=Path(tmp))
    if not report_txt.is_file():
        raise FlowError(f"netgen wrote no report {report_txt}:\n{log[-2000:]}")
    # the console says what the report file may not (undefined subcircuits), so both are judged
    result = judge(report_txt.read_text() + "\n" + log, cell)
    result.update({"cell": cell, "layout": str(layout), "schematic": str(schem),
                   "report": str(report_txt), "seconds": round(time.monotonic() - t0, 2)})
    write_json(out_json, result)
    return result


# netgen 1.5.321's phrases (docs/tool-notes.md). Any one of these fails the gate on its own:
# netgen's last line reads "Circuits match uniquely." even with W/L or pin errors.
_PROPERTY_LINE = re.compile(r"^\s*(\S+) circuit1: (.*?)\s+circuit2: (.*?)\s*(\(delta=[^)]*\))?\s*$", re.M)
_PROPERTY_PHRASES = ("Property errors were found", "with property errors",
                     "The following cells had property errors")
_PIN_PHRASES = ("with port errors", "no matching pin", "altered to match", "failed pin matching")
_FINAL = re.compile(r"^Final result:[ \t]*\n?[ \t]*(\S[^\n]*)", re.M)
_BLACK_BOX = re.compile(r"cell (\S+) is a placeholder, treated as a black box"
                        r"|Circuit [12] cell (\S+) and Circuit [12] cell (\S+) are black boxes"
                        r"|Call to undefined subcircuit (\S+)")
KIT_DEVICE = "sky130_fd_pr__"  # only the kit's primitives may be black boxes


def judge(text: str, cell: str) -> dict:
    """Verdict on netgen's report text (and/or its console output): the dict lvs.json holds."""
    finals = [f.strip() for f in _FINAL.findall(text)]
    match = (bool(finals) and all(f == "Circuits match uniquely." for f in finals)
             and "Netlists do not match" not in text)
    prop_lines = [" ".join(m.group(0).split()) for m in _PROPERTY_LINE.finditer(text)]
    prop_phrases = [p for p in _PROPERTY_PHRASES if p in text]
    property_errors = bool(prop_lines or prop_phrases)
    pin_phrases = [p for p in _PIN_PHRASES if p in text]
    pins_ok = _top_pins_ok(text, cell) and not pin_phrases
    boxes = sorted({n for m in _BLACK_BOX.finditer(text) for n in m.groups()
                    if n and not n.startswith(KIT_DEVICE)})
    devices = _top_summary(text, cell)
    reasons = []
    if not match:
        reasons.append("no unique match (final result: "
                       + (" / ".join(finals) if finals else "none") + ")")
    if property_errors:
        reasons.append("property errors (" + "; ".join(prop_phrases + prop_lines[:4]) + ")")
    if not pins_ok:
        reasons.append("pins not matched ("
                       + ("; ".join(pin_phrases) or f"no 'Cell pin lists are equivalent.' for {cell}")
                       + ")")
    if boxes:
        reasons.append("black box of own cell(s) " + ", ".join(boxes))
    ok = not reasons
    verdict = ("pass: circuits match uniquely, no property errors, pins matched, no own black box"
               if ok else "fail: " + "; ".join(reasons))
    return {"match": match, "property_errors": property_errors, "property_lines": prop_lines,
            "pins_ok": pins_ok, "black_boxes": boxes, "devices": devices,
            "final_result": finals, "reasons": reasons, "verdict": verdict, "pass": ok}


def judge_file(report: Path, cell: str) -> dict:
    """`judge` on a saved netgen report (the OUT.txt `main` keeps, or a copy of it)."""
    return judge(need_file(report, "netgen report").read_text(), cell)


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
