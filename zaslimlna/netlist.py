"""Render a cell's Jinja2 netlist from its parameters: `python -m zaslimlna.netlist CELL OUT`."""
import sys
from pathlib import Path

import jinja2

from . import ROOT, cellparams
from .errors import FlowError


def render_template(template: Path, params: dict) -> str:
    env = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        return env.from_string(template.read_text()).render(**params)
    except jinja2.UndefinedError as exc:
        raise FlowError(f"{template}: missing parameter: {exc.message}") from None
    except jinja2.TemplateSyntaxError as exc:
        raise FlowError(f"{template}:{exc.lineno}: template error: {exc.message}") from None


def render(cell: str, params: dict | None = None, template: Path | None = None) -> str:
    params = params if params is not None else cellparams.load(cell)
    template = template or ROOT / "netlists" / f"{cell}.spice.j2"
    if not template.is_file():
        raise FlowError(f"{template}: no netlist template for cell `{cell}`")
    return render_template(template, params)


def write(cell: str, out: Path, params: dict | None = None) -> Path:
    text = render(cell, params)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)  # no half-written netlist survives an error
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m zaslimlna.netlist CELL OUT.spice", file=sys.stderr)
        return 2
    try:
        write(argv[0], Path(argv[1]))
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
