"""The table frozen at the first milestone (zaslimlna/freeze.py): spec/lna.yaml holds the frozen
limits, and a copy with ONE limit moved by 0.01 (either way) is refused naming the row; so is an
edited frozen file."""
import re

import pytest

from zaslimlna import freeze, spec as speclib, yamlio
from zaslimlna.errors import FlowError

STEP = 0.01


def test_the_table_is_the_frozen_one():
    spec = speclib.load()                       # spec.load holds spec/lna.yaml to the freeze
    assert spec["milestone"]["number"] == 1
    freeze.check(spec, speclib.SPEC)
    data = yamlio.load_file(freeze.FROZEN, "frozen limits")
    assert data["rows"] == freeze.limits(spec) and data["sha256"] == freeze.digest(data["rows"])


def _edited_copy(rundir, rid: str, key: str, delta: float):
    """spec/lna.yaml copied with row `rid`'s `key` ('limit') moved."""
    text = speclib.SPEC.read_text()
    block = re.search(rf"^  - id: {rid}\n(?:    .*\n)+", text, re.M)
    assert block, rid
    rows = {r["id"]: r for r in speclib.load()["rows"]}
    old = rows[rid][key]
    pat = rf"^    {key}: {re.escape(str(old))}\b"
    new_block, n = re.subn(pat, lambda m: m.group(0).replace(str(old), f"{old + delta:g}"),
                           block.group(0), count=1, flags=re.M)
    assert n == 1, f"{rid}: no {key} {old} in its block"
    path = rundir / "lna.yaml"
    path.write_text(text.replace(block.group(0), new_block))
    return path


BINDING = [r for r in speclib.load()["rows"] if not r["stretch"]]


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("rid", [r["id"] for r in BINDING])
def test_one_limit_moved_by_a_hundredth_is_refused(rundir, rid, sign):
    path = _edited_copy(rundir, rid, "limit", sign * STEP)
    edited = speclib.load(path)                 # a valid table otherwise
    with pytest.raises(FlowError, match=rf"limits changed after milestone 1 .*{rid}: frozen"):
        freeze.check(edited, path)


def test_edited_frozen_file_is_refused(rundir):
    text = freeze.FROZEN.read_text()
    first = next(ln for ln in text.splitlines() if ln.startswith("  - ["))
    tampered = first.replace('"max"', '"min"', 1) if '"max"' in first else first.replace('"min"', '"max"', 1)
    path = rundir / "lna.limits.frozen"
    path.write_text(text.replace(first, tampered))
    with pytest.raises(FlowError, match="no longer match its sha256"):
        freeze.check(speclib.load(), speclib.SPEC, frozen=path)
