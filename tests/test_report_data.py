"""Each committed report renders again, byte for byte, from the data committed beside it.

`python -m zaslimlna.report_data` made every report under reports/ and copied the build files its
writer read into reports/<dir>/data/<stem>/ (made.json names the command). Here each writer runs
again in a copy of the tracked tree whose build/ holds that data and nothing else: a report edited
outside its writer, a figure from a file that is not committed, or a writer changed since differs and fails.
"""
import difflib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zaslimlna import ROOT, report_data
from zaslimlna.errors import FlowError
from test_default_goal import clean_copy

REPORTS = ROOT / "reports"
MADE = sorted(REPORTS.glob("**/data/*/made.json"))
# prose beside the reports, with no figure a command made
PROSE = {"reports/devices/README.md"}


def tracked_reports() -> list[str]:
    out = subprocess.run(["git", "ls-files", "reports"], cwd=ROOT, capture_output=True, text=True,
                         check=True).stdout.split()
    return sorted(f for f in out if "/data/" not in f and f not in PROSE)


def made(path: Path) -> dict:
    d = json.loads(path.read_text())
    for key in ("command", "outputs", "files"):
        if not d.get(key):
            raise FlowError(f"{path}: `{key}` is missing or empty")
    return d


def regenerate(made_json: Path, tree: Path) -> subprocess.CompletedProcess:
    """The writer of made_json run in `tree` (a copy of the tracked tree) on the data alone."""
    d = made(made_json)
    build = tree / "build"
    if build.exists():
        shutil.rmtree(build)
    for rel in d["files"]:
        src = made_json.parent / rel
        if not src.is_file():
            raise FlowError(f"{made_json}: data file {rel} is missing beside it")
        (build / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, build / rel)
    # the outputs stay in place (the Monte Carlo plan reads the committed sign-off report); the
    # copy's files are stamped old, so one the writer does not write again is seen
    for out in d["outputs"]:
        if (tree / out).is_file():
            os.utime(tree / out, ns=(0, 0))
    return subprocess.run([sys.executable, "-m", *d["command"]], cwd=tree, capture_output=True,
                          text=True, env=_env(tree))


def _env(tree: Path) -> dict:
    """A bare environment: the tree's code, and the kit (a writer may read a kit constant, the
    MiM's capacitance per area say; the kit is the machine's, not data)."""
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(tree), "HOME": str(tree), "MPLBACKEND": "Agg"}
    env.update({k: os.environ[k] for k in ("PDK_ROOT", "PDK") if k in os.environ})
    return env


def differences(tree: Path, outputs: list[str], root: Path = ROOT) -> list[str]:
    """Each output of the copy that is not byte-identical to the committed one, with its diff."""
    bad = []
    for out in outputs:
        new, old = tree / out, root / out
        if not new.is_file() or new.stat().st_mtime_ns == 0:
            bad.append(f"{out}: not made again")
        elif new.read_bytes() != old.read_bytes():
            diff = difflib.unified_diff(old.read_text().splitlines(), new.read_text().splitlines(),
                                        f"committed {out}", f"made again {out}", lineterm="", n=0)
            bad.append(f"{out} differs:\n" + "\n".join(list(diff)[:30]))
    return bad


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return clean_copy(tmp_path_factory.mktemp("report_data"))


def test_every_committed_report_has_its_data():
    covered = {o for m in MADE for o in made(m)["outputs"]}
    assert MADE, "no reports/**/data/*/made.json: reports are not made from committed data"
    missing = [r for r in tracked_reports() if r not in covered]
    assert not missing, f"committed reports with no data beside them: {missing}"


# no committed data at all is a failure of its own case, never an empty (skipped) set
@pytest.mark.parametrize("made_json", MADE or [None],
                         ids=[str(m.parent.relative_to(REPORTS)) for m in MADE] or ["no data"])
def test_report_renders_again_from_its_data(made_json, tree):
    if made_json is None:
        pytest.fail("no reports/**/data/*/made.json: no report is made from committed data")
    proc = regenerate(made_json, tree)
    assert proc.returncode == 0, f"{made_json}: the writer failed on its data:\n{proc.stderr[-3000:]}"
    bad = differences(tree, made(made_json)["outputs"])
    assert not bad, "\n".join(bad)


def _first(pattern: str = "signoff") -> Path:
    hits = [m for m in MADE if m.parent.name == pattern]
    if not hits:
        pytest.fail(f"no committed data for a `{pattern}` report")
    return hits[0]


def test_a_report_edited_outside_its_writer_differs(tree, tmp_path):
    """Deliberate test edit: one figure of a committed report changed in a copy of the tree."""
    m = _first()
    proc = regenerate(m, tree)
    assert proc.returncode == 0, proc.stderr[-2000:]
    root = tmp_path / "root"
    for out in made(m)["outputs"]:
        (root / out).parent.mkdir(parents=True, exist_ok=True)
        text = (ROOT / out).read_text()
        i = next(i for i, c in enumerate(text) if c.isdigit())
        (root / out).write_text(text[:i] + str((int(text[i]) + 1) % 10) + text[i + 1:])
    bad = differences(tree, made(m)["outputs"], root)
    assert bad and "differs" in bad[0]


def test_a_data_file_removed_fails(tree, tmp_path):
    """Deliberate test edit: the data of a report with one file taken away."""
    m = _first()
    copy = tmp_path / "data"
    shutil.copytree(m.parent, copy)
    d = made(m)
    gone = next(f for f in d["files"] if f.endswith(".json") and "commit" not in f)
    (copy / gone).unlink()
    with pytest.raises(FlowError, match=f"data file {gone} is missing"):
        regenerate(copy / "made.json", tree)
    # the writer itself fails closed when the file is not there to read
    d["files"].remove(gone)
    (copy / "made.json").write_text(json.dumps(d))
    proc = regenerate(copy / "made.json", tree)
    assert proc.returncode != 0 and gone.split("/")[-1] in proc.stderr, proc.stderr[-2000:]


def test_a_garbled_made_json_fails(tmp_path):
    p = tmp_path / "made.json"
    p.write_text(json.dumps({"command": ["zaslimlna.signoff_report"], "outputs": []}))
    with pytest.raises(FlowError, match="`outputs` is missing or empty"):
        made(p)
    p.write_text('{"command": [')
    with pytest.raises(ValueError):
        made(p)


def test_commit_stamp_fails_closed(tmp_path):
    with pytest.raises(FlowError, match="commit.json: the commit stamp is missing"):
        report_data.made_at(tmp_path)
    (tmp_path / "commit.json").write_text('{"commit": "", "modified": []}')
    with pytest.raises(FlowError, match="garbled"):
        report_data.made_at(tmp_path)
    (tmp_path / "commit.json").write_text('{"commit": "abc", "modified": ["zaslimlna/x.py"]}')
    assert report_data.made_at(tmp_path) == "commit abc with modified sources (zaslimlna/x.py)"
