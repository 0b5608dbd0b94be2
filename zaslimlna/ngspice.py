"""Run ngspice in a run folder, one thread, and read its wrdata tables."""
import re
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
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{deck}: ngspice failed (exit {proc.returncode}); see {log}\n{tail}")
    # ngspice carries on past an error in a .control line (an unknown vector, a failed `let`)
    # and exits 0: every error line it prints fails the deck
    errors = error_lines(text)
    if errors:
        raise FlowError(f"{deck}: ngspice printed {len(errors)} error line(s) (see {log}): "
                        + " | ".join(errors[:5]))


# an ngspice error: `Error: ...`, `ERROR: ...`, `Error on line N ...`
ERROR_LINE = re.compile(r"^\s*error(\s*:|\s+on\s+line\b)", re.I)
# Lines of the flow's healthy runs that match ERROR_LINE and are known to be benign: none. The
# short form's benches (small-signal, two-tone, Monte Carlo, second routes, device tables, gamma,
# resistor tables, sensitivity) print no error line; add one here only with the reason it is
# harmless, as an exact line, never a pattern.
KNOWN_BENIGN: frozenset[str] = frozenset()


def error_lines(text: str) -> list[str]:
    """The error lines of an ngspice log, the known benign ones left out."""
    return [ln.strip() for ln in text.splitlines()
            if ERROR_LINE.match(ln) and ln.strip() not in KNOWN_BENIGN]


def _one_thread_env() -> dict:
    import os
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    return env


class Table(dict):
    """The columns of a wrdata table, by vector name; a name it lacks is an error naming the file
    (a header garbled or a vector the deck did not write), never a KeyError."""

    def __init__(self, path: Path, columns: dict):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise FlowError(f"{self.path}: no vector `{name}` in the table (it has {sorted(self)})")


def read_table(path: Path) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames: one header line, columns."""
    if not path.is_file():
        raise FlowError(f"{path}: ngspice wrote no such table (did the analysis run?)")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise FlowError(f"{path}: no header line of vector names")
    rows = []
    for k, ln in enumerate(lines[1:], 2):
        if not ln.strip():
            continue
        cells = ln.split()
        if len(cells) != len(names):
            raise FlowError(f"{path}: line {k} has {len(cells)} columns, the header names "
                            f"{len(names)}: {ln.strip()[:80]}")
        try:
            rows.append([float(c) for c in cells])
        except ValueError:
            raise FlowError(f"{path}: line {k} is not numbers: {ln.strip()[:80]}") from None
    if not rows:
        raise FlowError(f"{path}: table is empty")
    data = np.array(rows, dtype=float)
    return Table(path, {n: data[:, i] for i, n in enumerate(names)})
