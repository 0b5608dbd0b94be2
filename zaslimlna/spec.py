"""The specification table (spec/lna.yaml): load it and refuse a malformed one."""
from pathlib import Path

import yaml

from . import yamlio

from . import ROOT
from .errors import FlowError

SPEC = ROOT / "spec" / "lna.yaml"
ROW_KEYS = {"id", "name", "unit", "dir", "limit", "stretch"}
# The brief's table, by id: a row missing from the YAML is an error, not a silent pass.
BRIEF_ROWS = ("nf_db", "s11_db", "gain_db", "idd_ma", "iip3_dbm", "area_mm2",
              "f3db_hi_ghz", "rev_iso_db", "psrr_db", "p1db_dbm")


def load(path: Path = SPEC) -> dict:
    try:
        data = yamlio.load(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: specification file is missing") from None
    except yaml.YAMLError as exc:
        raise FlowError(f"{path}: not valid YAML: {exc}") from None
    if not isinstance(data, dict) or "rows" not in data or "conditions" not in data:
        raise FlowError(f"{path}: needs `conditions` and `rows`")
    ids = []
    for i, row in enumerate(data["rows"]):
        missing = ROW_KEYS - set(row)
        if missing:
            raise FlowError(f"{path}: row {i} ({row.get('id', '?')}) lacks {sorted(missing)}")
        if row["dir"] not in ("min", "max"):
            raise FlowError(f"{path}: row {row['id']}: dir must be min or max, not {row['dir']!r}")
        if row["limit"] is None and not row["stretch"]:
            raise FlowError(f"{path}: binding row {row['id']} has no limit")
        rev = row.get("revised")
        if rev is not None:
            _check_revision(path, row, rev)
        ids.append(row["id"])
    absent = [r for r in BRIEF_ROWS if r not in ids]
    if absent:
        raise FlowError(f"{path}: rows of the brief's table are missing: {absent}")
    return data


def _check_revision(path, row, rev) -> None:
    if not isinstance(rev, dict) or "value" not in rev or not rev.get("reason"):
        raise FlowError(f"{path}: row {row['id']}: a revision needs `value` and a written `reason`")
    old, new = float(row["limit"]), float(rev["value"])
    # at most a factor of 2: 6 dB on dB rows, x2 on linear ones
    if row["unit"] in ("dB", "dBm"):
        ok = abs(new - old) <= 6.0 + 1e-9
    else:
        ok = old != 0 and 0.5 <= new / old <= 2.0
    if not ok:
        raise FlowError(f"{path}: row {row['id']}: revision {old} -> {new} exceeds a factor of 2 (6 dB)")


def limit(row: dict) -> float | None:
    """The limit in force: the revised one where there is one, else the brief's."""
    rev = row.get("revised")
    return rev["value"] if rev else row["limit"]


def corner_list(spec: dict, form: str) -> list[tuple[str, int]]:
    c = spec["conditions"]
    if form == "short":
        return [(k, int(t)) for k, t in c["short_form"]]
    if form == "full":
        return [(k, int(t)) for k in c["corners"] for t in c["temps_c"]]
    raise FlowError(f"form must be short or full, not {form!r}")
