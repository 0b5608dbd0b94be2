"""What the rivals' sizing reports share: reading the record and the pre-layout benches, the CLI.

    python -m zaslimlna.sizing.report_<cell> FORM OUT.md
"""
import json
import sys
from pathlib import Path

from .. import BUILD, spec as speclib
from ..errors import FlowError


def read_json(path: Path):
    """A JSON file the flow made, or None if it is absent or unreadable (the report says so)."""
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError):
        return None


def measured_pre(cell: str, form: str, skewed: bool = False) -> dict:
    """{(corner, temp): figures} of the form's pre-layout benches: the binding sections, or the
    skewed ones (informative)."""
    out = {}
    for path in sorted((BUILD / cell / f"bench-{form}" / "pre").glob("*.json")):
        data = read_json(path)
        if not data or bool(data.get("skewed")) != skewed:
            continue
        for t, f in data["temps"].items():
            out[(data["corner"], int(t))] = f
    return out


def fmt(v, digits: int) -> str:
    return "-" if v is None else f"{v:.{digits}f}"


def main(cell: str, render, argv=None) -> int:
    """The CLI of report_<cell>: render(record, spec, form) from build/<cell>/sizing.json."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python -m zaslimlna.sizing.report_{cell} FORM OUT.md", file=sys.stderr)
        return 2
    rec_path = BUILD / cell / "sizing.json"
    rec = read_json(rec_path)
    if rec is None:
        print(f"error: {rec_path}: missing (python -m zaslimlna.sizing.{cell} --record {rec_path})",
              file=sys.stderr)
        return 1
    try:
        text = render(rec, speclib.load(), argv[0])
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[1]).write_text(text)
    return 0
