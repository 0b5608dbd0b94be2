"""netgen LVS: `python3 -m zaslimlna.signoff.lvs LAYOUT.spice SCHEM.spice CELL OUT.json [VIEW.spice ...]`.

Pass only on a unique match AND no property errors AND the top cell's pins matched AND no own
cell left a black box AND the port order: netgen ends "Circuits match uniquely." even when W/L
differ, so the report text is read in full. The report stays beside the JSON as OUT.txt;
`judge_file` reads a copy.

Port order: netgen pairs the top cell's pins by name, so a `.subckt` line with two ports swapped
passes it, while the benches instantiate the cell by position, in the order of `pins` in
params/CELL.yaml. The `.subckt CELL` line of LAYOUT, SCHEM and each VIEW (the flow passes the LVS
netlist, the C-only and the RC view of every extraction style) must list exactly those pins in that
order; a missing or garbled netlist (no `.subckt CELL` line, an unreadable port list) fails too,
each with a line naming the file.
"""
import re
import tempfile
import time
from pathlib import Path

from .. import cellparams, kit
from . import spice_read
from .common import cli, need_file, read_text, run, write_json
from ..errors import FlowError


def compare(layout: Path, schem: Path, cell: str, out_json: Path, views: list[Path] = (),
            params: Path | None = None) -> dict:
    """netgen on LAYOUT against SCHEM, and the port order of LAYOUT, SCHEM and every VIEW against
    the pins of params/CELL.yaml (or `params`). Writes OUT.json (and OUT.txt, netgen's report)."""
    out_json = Path(out_json)
    out_json.unlink(missing_ok=True)  # a stale verdict must not survive a failed run
    report_txt = out_json.with_suffix(".txt").resolve()
    report_txt.parent.mkdir(parents=True, exist_ok=True)
    report_txt.unlink(missing_ok=True)  # a stale report must not be judged
    pins, pins_file = cell_pins(cell, params)
    order = port_order(cell, [layout, schem, *views], pins, pins_file)
    t0 = time.monotonic()
    if any(order["ports"][str(Path(n))] is None for n in (layout, schem)):
        # no netgen run without both netlists readable; the verdict still goes on record
        result = {"match": False, "property_errors": False, "property_lines": [], "pins_ok": False,
                  "black_boxes": [], "devices": {}, "final_result": [], "reasons": [],
                  "verdict": "", "pass": False}
        _add_port_order(result, order)
        result.update({"cell": cell, "layout": str(layout), "schematic": str(schem), "report": None,
                       "seconds": 0.0})
        write_json(out_json, result)
        raise FlowError(f"lvs {cell}: {result['verdict']}")
    layout, schem = need_file(layout, "layout netlist"), need_file(schem, "schematic netlist")
    setup = kit.netgen_setup(kit.pdk_root())
    exe = kit.tool("netgen")
    with tempfile.TemporaryDirectory(prefix="lvs_") as tmp:
        log = run([exe, "-batch", "lvs", f"{layout} {cell}", f"{schem} {cell}", str(setup),
                   str(report_txt)], cwd=Path(tmp))
    if not report_txt.is_file():
        raise FlowError(f"netgen wrote no report {report_txt}:\n{log[-2000:]}")
    # the console says what the report file may not (undefined subcircuits), so both are judged
    result = judge(read_text(report_txt, "netgen report") + "\n" + log, cell)
    _add_port_order(result, order)
    result.update({"cell": cell, "layout": str(layout), "schematic": str(schem),
                   "report": str(report_txt), "seconds": round(time.monotonic() - t0, 2)})
    write_json(out_json, result)
    return result


# ---------------------------------------------------------------- port order
def cell_pins(cell: str, params: Path | None = None) -> tuple[list[str], str]:
    """`pins` of params/CELL.yaml (or `params`), in order, and the file they came from."""
    data = cellparams.load(cell, Path(params) if params else None)
    path = Path(params).resolve() if params else cellparams.ROOT / "params" / f"{cell}.yaml"
    path = str(path.relative_to(cellparams.ROOT) if path.is_relative_to(cellparams.ROOT) else path)
    pins = data["pins"]
    if (not isinstance(pins, list) or not pins
            or not all(isinstance(p, str) and spice_read.NODE.match(p) for p in pins)
            or len(set(pins)) != len(pins)):
        raise FlowError(f"{path}: `pins` must be a list of distinct node names, is {pins!r}")
    return pins, path


# the one reader of a `.subckt CELL` line, shared with every other reader of a netlist
read_ports = spice_read.read_ports


def port_order(cell: str, netlists: list[Path], pins: list[str], pins_file: str = "params") -> dict:
    """Each netlist's `.subckt CELL` ports against `pins`, in order: {"pins", "ports" (file ->
    ports or None), "lines" (one failure line per file), "pass"}."""
    ports, lines = {}, []
    for path in dict.fromkeys(Path(n) for n in netlists):  # each file once, in order
        try:
            got = read_ports(path, cell)
        except FlowError as exc:
            ports[str(path)] = None
            lines.append(f"port order: {exc}")
            continue
        ports[str(path)] = got
        if got != pins:
            lines.append(f"port order: {path}: `.subckt {cell} {' '.join(got)}` against "
                         f"{pins_file} pins {' '.join(pins)}")
    return {"pins": pins, "pins_file": pins_file, "ports": ports, "lines": lines, "pass": not lines}


def _add_port_order(result: dict, order: dict):
    """Fold the port-order check into netgen's verdict (the one `pass` of lvs.json)."""
    netgen_pass = result["pass"]
    result["netgen_pass"] = netgen_pass
    result["port_order"] = order
    result["port_order_ok"] = order["pass"]
    result["reasons"] = result["reasons"] + order["lines"]
    result["pass"] = netgen_pass and order["pass"]
    if result["pass"]:
        result["verdict"] = (PASS_VERDICT + f", ports in the order of {order['pins_file']} pins"
                             f" ({len(order['ports'])} netlists)")
    else:
        result["verdict"] = "fail: " + "; ".join(result["reasons"])


PASS_VERDICT = "pass: circuits match uniquely, no property errors, pins matched, no own black box"


# ---------------------------------------------------------------- the kit's tolerances
def netgen_tolerance(setup: Path, model: str, prop: str) -> dict:
    """The tolerance netgen's setup file gives property `prop` (w, l) of device `model`: the
    `property ... tolerance {w 0.01} {l 0.01}` line of the block whose `set devices` /
    `lappend devices` list names the model. netgen fails a property when 2|a - b| / (a + b) (the
    difference over the mean) exceeds it. Returns {"tolerance", "line" (number), "text"}."""
    setup = need_file(setup, "netgen setup file")
    devices, found = [], {}
    for no, line in enumerate(setup.read_text().splitlines(), 1):
        words = line.replace("{", " ").replace("}", " ").split()
        if words[:2] == ["set", "devices"]:
            devices = words[2:]
        elif words[:2] == ["lappend", "devices"]:
            devices += words[2:]
        elif "tolerance" in words and model in devices:
            for value in re.findall(rf"\{{{re.escape(prop)}\s+([0-9.eE+-]+)\}}", line):
                found.setdefault(float(value), (no, line.strip()))
    if len(found) != 1:
        raise FlowError(f"{setup}: {len(found)} different `{prop}` tolerances for {model} "
                        f"({sorted(found)}), not one")
    (tol, (no, text)), = found.items()
    return {"tolerance": tol, "line": no, "text": text, "file": str(setup)}


def netgen_delta(a: float, b: float) -> float:
    """netgen's relative difference of two property values: 2|a - b| / (a + b)."""
    return 2 * abs(a - b) / (a + b)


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
    devices, summary_problems = _top_summary(text, cell)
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
    if summary_problems:
        reasons.append("summary: " + "; ".join(summary_problems[:4]))
    ok = not reasons
    verdict = PASS_VERDICT if ok else "fail: " + "; ".join(reasons)
    return {"match": match, "property_errors": property_errors, "property_lines": prop_lines,
            "pins_ok": pins_ok, "black_boxes": boxes, "devices": devices,
            "final_result": finals, "reasons": reasons, "verdict": verdict, "pass": ok}


def judge_file(report: Path, cell: str) -> dict:
    """`judge` on a saved netgen report (the OUT.txt `main` keeps, or a copy of it); a verdict
    that fails names the file."""
    report = need_file(report, "netgen report")
    result = judge(read_text(report, "netgen report"), cell)
    if not result["pass"]:
        result["verdict"] = f"{report}: {result['verdict']}"
    return result


def _top_pins_ok(text: str, cell: str) -> bool:
    """The last pin table for the top cell must end 'Cell pin lists are equivalent.'"""
    blocks = re.findall(rf"Subcircuit pins:\nCircuit 1: {re.escape(cell)}\s.*?\n(Cell pin lists[^\n]*)",
                        text, re.S)
    if not blocks:
        return False
    last = blocks[-1]
    return "are equivalent" in last and "no matching pin" not in text


_SUMMARY_ROW = re.compile(r"^(\S+) \((\d+)(?:->(\d+))?\)$")
_SUMMARY_COUNT = re.compile(r"^Number of (devices|nets): (\d+)$")


def _top_summary(text: str, cell: str) -> tuple[dict, list[str]]:
    """Device classes of the top cell from the last subcircuit summary: layout -> schematic, and
    what is wrong with it. No summary, a row or count line that does not read, or counts of
    devices or nets that differ between the circuits is a reason: a verdict netgen did not reach
    on the whole cell is no pass."""
    sections = re.findall(rf"Subcircuit summary:\nCircuit 1: {re.escape(cell)}\s[^\n]*\n-+\|-+\n(.*?)\n-+\|?-*\n",
                          text, re.S)
    if not sections:
        return {}, [f"no subcircuit summary of {cell} (an undecided report)"]
    devices, counts, problems = {}, {}, []
    for line in sections[-1].splitlines():
        if "|" not in line:
            problems.append(f"unreadable summary line `{line.strip()[:80]}`")
            continue
        left, right = (s.strip() for s in line.split("|", 1))
        if line.startswith("Number of"):
            m1, m2 = _SUMMARY_COUNT.match(left), _SUMMARY_COUNT.match(right)
            if not (m1 and m2 and m1[1] == m2[1]):
                problems.append(f"unreadable summary line `{line.strip()[:80]}`")
                continue
            counts[m1[1]] = (int(m1[2]), int(m2[2]))
            continue
        m1, m2 = _SUMMARY_ROW.match(left), _SUMMARY_ROW.match(right)
        if not (m1 and m2):
            problems.append(f"unreadable summary row `{' '.join(line.split())[:80]}`")
            continue
        name = m1[1]
        devices[name] = {"layout": left.partition(" ")[2], "schematic": right.partition(" ")[2]}
        if m1[1] != m2[1] or int(m1[3] or m1[2]) != int(m2[3] or m2[2]):
            problems.append(f"summary row `{' '.join(line.split())[:80]}` differs")
    for what in ("devices", "nets"):
        if what not in counts:
            problems.append(f"no `Number of {what}` line in the summary of {cell}")
        elif counts[what][0] != counts[what][1]:
            problems.append(f"{counts[what][0]} against {counts[what][1]} {what} in the summary of {cell}")
    if not devices:
        problems.append(f"no device class in the summary of {cell}")
    return devices, problems


def main(layout, schem, cell, out_json, *views):
    result = compare(Path(layout), Path(schem), cell, Path(out_json), [Path(v) for v in views])
    print(f"lvs {cell}: {result['verdict']} ({result['seconds']} s)")
    return result["pass"]


if __name__ == "__main__":
    cli(main, "python3 -m zaslimlna.signoff.lvs LAYOUT.spice SCHEM.spice CELL OUT.json [VIEW.spice ...]",
        4, more=True)
