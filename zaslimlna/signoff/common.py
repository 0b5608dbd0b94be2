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


def need_cell(gds: Path, cell: str) -> Path:
    """A tool asked for a missing cell makes an empty one and reports it clean: refuse first."""
    import gdstk
    names = gdstk.read_rawcells(str(gds)).keys()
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
