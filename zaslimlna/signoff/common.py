"""Shared plumbing for the sign-off CLIs: run a tool, write the JSON report, map errors to exits."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from .. import kit
from ..errors import FlowError, NoKit

TCL_DIR = Path(__file__).resolve().parent


def run(cmd: list[str], cwd: Path, env: dict | None = None, log: Path | None = None) -> str:
    """Run one tool (single-threaded), return stdout+stderr; FlowError on failure."""
    full_env = dict(os.environ, OMP_NUM_THREADS="1", **(env or {}))
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=cwd, env=full_env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    if log:
        log.write_text(out)
    if proc.returncode != 0:
        tail = "\n".join(out.splitlines()[-20:])
        raise FlowError(f"{Path(cmd[0]).name} exited {proc.returncode} "
                        f"after {time.monotonic() - t0:.1f} s:\n{tail}")
    return out


def magic(script: str, cwd: Path, env: dict, log: Path | None = None) -> str:
    """Run a Tcl script (from this package) in a fresh batch Magic with the kit's magicrc."""
    rc = kit.magicrc(kit.pdk_root())
    exe = kit.tool("magic")
    return run([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL_DIR / script)],
               cwd=cwd, env=env, log=log)


def need_file(path: Path, what: str) -> Path:
    path = Path(path).resolve()
    if not path.is_file():
        raise FlowError(f"{path}: no such {what}")
    return path


def read_text(path: Path, what: str) -> str:
    """The text of a file a check reads: missing, unreadable or not text is an error naming it."""
    path = need_file(path, what)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise FlowError(f"{path}: unreadable {what} ({exc})") from None


def need_layer(layout, cell, name: str, what: str, why: str = "the check reads it"):
    """The merged region of drawing layer `name` (zaslimlna.layout.layers) in `cell`: a layer the
    GDS lacks, or holds no shape of, is an error naming it and `what` (the GDS), never an empty
    region that passes for an absent conductor."""
    region = optional_layer(layout, cell, name)
    if region.is_empty():
        from ..layout import layers
        lay, dt = layers.gds(name)
        raise FlowError(f"{what}: no {name} ({lay}/{dt}) shapes: {why}")
    return region


def optional_layer(layout, cell, name: str):
    """The merged region of a layer a check may legitimately find absent (each caller says why)."""
    import klayout.db as kdb
    from ..layout import layers
    index = layout.find_layer(*layers.gds(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def need_cell(gds: Path, cell: str) -> Path:
    """A tool asked for a missing cell makes an empty one and reports it clean: refuse first."""
    import gdstk
    try:
        names = gdstk.read_rawcells(str(gds)).keys()
    except RuntimeError as exc:   # gdstk's answer to a truncated or corrupted file
        raise FlowError(f"{gds}: unreadable GDS ({exc})") from None
    if cell not in names:
        raise FlowError(f"{gds}: no cell `{cell}` (has {', '.join(sorted(names)) or 'none'})")
    return gds


def write_json(path: Path, data: dict):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2, sort_keys=True) + "\n")


def cli(main, usage: str, nargs: int, more: bool = False):
    """Entry point: usage errors exit 2, nokit and flow errors print and exit 1. `more`: nargs or
    more arguments."""
    argv = sys.argv[1:]
    if len(argv) < nargs if more else len(argv) != nargs:
        print(f"usage: {usage}", file=sys.stderr)
        sys.exit(2)
    try:
        ok = main(*argv)
    except NoKit as exc:
        print(str(exc), file=sys.stderr)
        sys.exit(1)
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0 if ok else 1)
