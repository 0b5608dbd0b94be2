"""The specification table (spec/lna.yaml): load it and refuse a malformed one."""
from pathlib import Path


from . import yamlio

from . import ROOT
from .errors import FlowError

SPEC = ROOT / "spec" / "lna.yaml"
ROW_KEYS = {"id", "bench", "name", "unit", "dir", "limit", "stretch"}
BENCHES = ("smallsig", "two_tone", "layout")      # layout rows have one value, not one per corner
# what a form names the corner-temperature pairs of: the LNA benches and the single-device benches
FORM_BENCHES = ("smallsig", "two_tone", "devices")
FORMS = ("short", "full")
RC_STYLES = ("nom", "hrhc", "lrlc", "hrlc", "lrhc")
# The brief's table, by id: a row missing from the YAML is an error, not a silent pass.
BRIEF_ROWS = ("nf_db", "s11_db", "gain_db", "idd_ma", "iip3_dbm", "area_mm2",
              "f3db_hi_ghz", "rev_iso_db", "psrr_db", "p1db_dbm")


def load(path: Path = SPEC) -> dict:
    data = yamlio.load_file(path, "specification file")
    if not isinstance(data, dict) or "rows" not in data or "conditions" not in data:
        raise FlowError(f"{path}: needs `conditions` and `rows`")
    ids = []
    for i, row in enumerate(data["rows"]):
        missing = ROW_KEYS - set(row)
        if missing:
            raise FlowError(f"{path}: row {i} ({row.get('id', '?')}) lacks {sorted(missing)}")
        if row["bench"] not in BENCHES:
            raise FlowError(f"{path}: row {row['id']}: bench must be one of {BENCHES}, not {row['bench']!r}")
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
    _check_conditions(path, data["conditions"])
    return data


def _check_conditions(path, c) -> None:
    need = {"source_ohm", "supply_v", "load_f", "band_hz", "corners", "temps_c", "nf_reference_k",
            "rc_corners", "forms"}
    missing = sorted(need - set(c))
    if missing:
        raise FlowError(f"{path}: conditions lack {missing}")
    rc = c["rc_corners"]
    for corner in c["corners"]:
        if rc.get(corner) not in RC_STYLES:
            raise FlowError(f"{path}: rc_corners: model section {corner!r} needs an extraction "
                            f"style from {RC_STYLES}, not {rc.get(corner)!r}")
    every = {(k, int(t)) for k in c["corners"] for t in c["temps_c"]}
    for form in FORMS:
        benches = c["forms"].get(form)
        if not isinstance(benches, dict):
            raise FlowError(f"{path}: forms: no {form!r} form")
        for bench in FORM_BENCHES:
            pairs = benches.get(bench)
            if pairs == "all":
                continue
            if not isinstance(pairs, list) or not pairs:
                raise FlowError(f"{path}: forms.{form}.{bench}: `all` or a list of [corner, temp]")
            for pair in pairs:
                if not (isinstance(pair, list) and len(pair) == 2 and (pair[0], int(pair[1])) in every):
                    raise FlowError(f"{path}: forms.{form}.{bench}: {pair!r} is not a "
                                    f"(corner, temperature) of the table")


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


def corner_list(spec: dict, form: str, bench: str = "smallsig") -> list[tuple[str, int]]:
    """The (model section, temperature) pairs that `bench` runs in `form`, in table order."""
    c = spec["conditions"]
    if form not in FORMS:
        raise FlowError(f"form must be short or full, not {form!r}")
    if bench not in FORM_BENCHES:
        raise FlowError(f"bench must be one of {FORM_BENCHES}, not {bench!r}")
    every = [(k, int(t)) for k in c["corners"] for t in c["temps_c"]]
    pairs = c["forms"][form][bench]
    if pairs == "all":
        return every
    chosen = {(k, int(t)) for k, t in pairs}
    return [p for p in every if p in chosen]


def all_pairs(spec: dict, form: str) -> list[tuple[str, int]]:
    """Every pair any bench runs in `form`."""
    both = set(corner_list(spec, form, "smallsig")) | set(corner_list(spec, form, "two_tone"))
    return [p for p in corner_list(spec, "full") if p in both]


def temps(spec: dict, form: str, bench: str, corner: str) -> list[int]:
    return [t for k, t in corner_list(spec, form, bench) if k == corner]


def rc_styles(spec: dict) -> list[str]:
    """The distinct extraction styles the table pairs with its model sections, sorted."""
    return sorted(set(spec["conditions"]["rc_corners"].values()))


def rc_style(spec: dict, corner: str) -> str:
    """The extraction style the post view of model section `corner` is simulated with."""
    try:
        return spec["conditions"]["rc_corners"][corner]
    except KeyError:
        raise FlowError(f"spec/lna.yaml: rc_corners has no model section {corner!r}") from None


def make_vars(spec: dict) -> str:
    """Make variables from the table: RC_<corner> (its extraction style), RC_STYLES, and
    DEV_CORNERS_<form> (the model sections the single-device benches start ngspice for)."""
    rc = spec["conditions"]["rc_corners"]
    lines = [f"RC_{corner} := {style}" for corner, style in rc.items()]
    lines.append(f"RC_STYLES := {' '.join(rc_styles(spec))}")
    for form in FORMS:
        corners = dict.fromkeys(k for k, _ in corner_list(spec, form, "devices"))
        lines.append(f"DEV_CORNERS_{form} := {' '.join(corners)}")
    return "\n".join(lines) + "\n"
