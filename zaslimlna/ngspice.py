"""Run ngspice in a run folder, one thread, and read its wrdata tables."""
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import kit
from .errors import FlowError


def run(deck: Path, rundir: Path) -> None:
    """Run a deck in batch mode; the kit's spinit goes beside it as .spiceinit (nf>1 needs it)."""
    exe = kit.tool("ngspice")
    shutil.copyfile(kit.spinit(), rundir / ".spiceinit")
    log = rundir / (deck.stem + ".log")
    with open(log, "w") as fh:
        proc = subprocess.run([exe, "-b", deck.name], cwd=rundir, stdout=fh,
                              stderr=subprocess.STDOUT,
                              env=_one_thread_env())
    # ngspice prints harmless "Error:" lines; a failed analysis shows as a missing table later
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{deck}: ngspice failed (exit {proc.returncode}); see {log}\n{tail}")


def _one_thread_env() -> dict:
    import os
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


def read_table(path: Path) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames: one header line, columns."""
    if not path.is_file():
        raise FlowError(f"{path}: ngspice wrote no such table (did the analysis run?)")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    if not rows:
        raise FlowError(f"{path}: table is empty")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(names):
        raise FlowError(f"{path}: {len(names)} names but {data.shape[1]} columns")
    return {n: data[:, i] for i, n in enumerate(names)}
