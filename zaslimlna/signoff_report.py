"""Write the short sign-off report of a cell from the flow's JSON files.

    python -m zaslimlna.signoff_report CELL FORM OUT.md
"""
import json
import sys
from pathlib import Path

from . import BUILD, spec as speclib
from .errors import FlowError

FIGS = ("idd_ma", "gain_db", "s11_db", "nf_db", "iip3_dbm", "f3db_hi_ghz", "psrr_db", "rev_iso_db",
        "p1db_dbm")


def _read(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise FlowError(f"{path}: cannot read sign-off result: {exc}") from None


def render(cell: str, form: str, build: Path = BUILD) -> str:
    b = build / cell
    spec = speclib.load()
    dm, dk = _read(b / "drc_magic.json"), _read(b / "drc_klayout.json")
    lvs, ring, lay = _read(b / "lvs.json"), _read(b / "ring.json"), _read(b / "layout.json")
    devs = _read(b / "ext" / f"{cell}.devices.json") if (b / "ext" / f"{cell}.devices.json").is_file() else {}
    out = [f"# {cell}: sign-off report ({form} form)", "",
           f"Made by `make signoff CELL={cell} FORM={form}`; figures from the JSON files in build/{cell}/.", "",
           "## Layout", "",
           f"- Bounding box {lay['width_um']:.2f} x {lay['height_um']:.2f} um = "
           f"{lay['area_um2']:.0f} um2 = {lay['area_mm2']:.5f} mm2 (guard ring and bypass capacitor included)",
           f"- Magic DRC, full deck: {dm['errors']} errors",
           f"- KLayout sky130A_mr.drc (feol, beol, offgrid): {dk['errors']} errors",
           f"- Guard ring closed around the input device: {'yes' if ring.get('pass') else 'NO'}",
           f"- LVS (netgen, extracted vs schematic): {lvs.get('verdict', '?')}; "
           f"property errors: {'YES' if lvs.get('property_errors') else 'none'}; "
           f"pins: {'matched' if lvs.get('pins_ok') else 'NOT matched'}", ""]
    if devs:
        out += ["Extracted devices (fingers extract as nf=1 devices; netgen merges them):", "",
                "| device | extracted | schematic |", "|---|---|---|"]
        items = devs.get("extracted_devices", {})
        for k, v in items.items():
            out.append(f"| {k} | {v} | {devs.get('schematic_devices', {}).get(k, '-')} |")
        out.append("")
    out += ["## Pre- and post-layout figures", "",
            "Post = the benches re-run on Magic's C-extracted netlist. Worst over 0.3-0.9 GHz.", ""]
    hdr = "| corner | view | " + " | ".join(FIGS) + " |"
    out += [hdr, "|" + "---|" * (len(FIGS) + 2)]
    for corner, temp in speclib.corner_list(spec, form):
        for view in ("pre", "post"):
            data = _read(b / f"bench-{form}" / view / f"{corner}.json")["temps"][str(temp)]
            cells = [f"{data[k]:.2f}" if k in data else "-" for k in FIGS]
            out.append(f"| {corner} {temp:+d} C | {view} | " + " | ".join(cells) + " |")
    out += ["", "Units: mA, dB, dB, dB, dBm, GHz, dB, dB, dBm. The check against spec/lna.yaml: "
            f"`make check CELL={cell} FORM={form}`.", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m zaslimlna.signoff_report CELL FORM OUT.md", file=sys.stderr)
        return 2
    try:
        text = render(argv[0], argv[1])
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
