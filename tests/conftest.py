"""Shared test helpers. A missing kit or tool is `nokit` and a failure, never a skip."""
import json
import os
import shutil
from pathlib import Path

import pytest

from zaslimlna import BUILD, ROOT, kit
from zaslimlna.errors import NoKit

CELL = "lna_fb"
CASES = ROOT / "tests" / "cases"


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


def built(relpath: str) -> Path:
    """A file the short-form flow (`make signoff FORM=short`) must have made; fail if absent."""
    p = BUILD / CELL / relpath
    if not p.is_file():
        pytest.fail(f"{p} is missing: run `make signoff FORM=short CELL={CELL}` before pytest")
    return p


def fail_unbuilt(path: Path, cell: str) -> Path:
    """A file the short-form flow of `cell` must have made (a rival's: `make pre CELL=<cell>`)."""
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing: run `make test` (or `make pre check CELL={cell} "
                    "FORM=short`) before pytest")
    return Path(path)


def built_json(relpath: str) -> dict:
    return json.loads(built(relpath).read_text())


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
