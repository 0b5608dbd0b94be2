"""Shared test helpers. A missing kit or tool is `nokit` and a failure, never a skip."""
import json
import os
import shutil
from pathlib import Path

import pytest

from zaslimlna import BUILD, ROOT, kit, rivals, unmet
from zaslimlna.errors import NoKit

CELL = "lna_fb"
CASES = ROOT / "tests" / "cases"
# the laid-out cells (spec/rivals.yaml): the sign-off gates and faults run on each
LAID_OUT = [c for c, r in rivals.load()["rivals"].items() if r["laid_out"]]


def listed_marks(misses: list[dict]) -> dict:
    """{node id: the strict expected-failure mark} of each listed miss."""
    return {m["test"]: pytest.mark.xfail(strict=True, reason=f"listed miss: {m['reason']}")
            for m in misses}


def pytest_collection_modifyitems(config, items):
    """The listed misses (tests/listed_misses.yaml) become strict expected failures: they stay in
    the suite, the one list prints them, and each fails CI the day it passes."""
    marks = listed_marks(unmet.listed_misses())
    for item in items:
        if item.nodeid in marks:
            item.add_marker(marks[item.nodeid])


@pytest.fixture(scope="session")
def pdk():
    try:
        root = kit.pdk_root()
        for name in kit.TOOLS:
            kit.tool(name)
    except NoKit as exc:
        pytest.fail(str(exc))
    return root


@pytest.fixture
def rundir(request):
    """One run folder per test, under runs/ (git-ignored), fresh each time."""
    d = ROOT / "runs" / f"test-{request.node.name}"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def built(relpath: str, cell: str = CELL) -> Path:
    """A file the short-form flow (`make signoff FORM=short`) must have made; fail if absent."""
    p = BUILD / cell / relpath
    if not p.is_file():
        pytest.fail(f"{p} is missing: run `make signoff FORM=short CELL={cell}` before pytest")
    return p


def fail_unbuilt(path: Path, cell: str) -> Path:
    """A file the short-form flow of `cell` must have made (a rival's: `make pre CELL=<cell>`)."""
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing: run `make test` (or `make pre check CELL={cell} "
                    "FORM=short`) before pytest")
    return Path(path)


def built_json(relpath: str, cell: str = CELL) -> dict:
    return json.loads(built(relpath, cell).read_text())


def env_without_kit(tmp: Path) -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(tmp)
    return env


def built_devices(relpath: str) -> Path:
    """A file the short-form device benches (`make gamma devices FORM=short`) must have made."""
    p = BUILD / "devices" / "short" / relpath
    if not p.exists():
        pytest.fail(f"{p} is missing: run `make gamma devices FORM=short` before pytest")
    return p
