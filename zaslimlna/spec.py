"""The specification table (spec/lna.yaml): load it and refuse a malformed one."""
import math
from pathlib import Path


from . import ROOT, yamlio
from .band import BAND_ROWS
from .errors import FlowError

SPEC = ROOT / "spec" / "lna.yaml"
ROW_KEYS = {"id", "bench", "name", "unit", "dir", "limit", "stretch"}
BENCHES = ("smallsig", "two_tone", "layout")      # layout rows have one value, not one per corner
# what a form names the corner-temperature pairs of: the LNA benches and the single-device benches
FORM_BENCHES = ("smallsig", "two_tone", "devices")
FORMS = ("short", "full")
RC_STYLES = ("nom", "hrhc", "lrlc", "hrlc", "lrhc")
# the process sections of the kit's sky130.lib.spice (mismatch and Monte Carlo ones aside)
KIT_SECTIONS = ("tt", "ss", "ff", "sf", "fs")
DEVICE_KINDS = ("nfet", "pfet")
# forms.<form>.skewed: whether the form runs the skewed sections (both benches, every temperature)
SKEWED_RUNS = ("all", "none")
# The specification's table, by id: a row missing from the YAML is an error, not a silent pass.
SPECIFIED_ROWS = ("nf_db", "s11_db", "gain_db", "idd_ma", "iip3_dbm", "area_mm2",
              "f3db_hi_ghz", "rev_iso_db", "psrr_db", "p1db_dbm")


def load(path: Path = SPEC, check_frozen: bool = True) -> dict:
    """The table, checked. spec/lna.yaml itself must name its milestone and is held to the limits
    the milestone froze (zaslimlna/freeze.py); a copy elsewhere (a test case) is not."""
    data = yamlio.load_file(path, "specification file")
    if not isinstance(data, dict) or "rows" not in data or "conditions" not in data:
        raise FlowError(f"{path}: needs `conditions` and `rows`")
    if not isinstance(data["rows"], list) or not isinstance(data["conditions"], dict):
        raise FlowError(f"{path}: `rows` must be a list and `conditions` a mapping")
    ids = []
    for i, row in enumerate(data["rows"]):
        if not isinstance(row, dict):
            raise FlowError(f"{path}: row {i} is not a mapping: {row!r}")
        missing = ROW_KEYS - set(row)
        if missing:
            raise FlowError(f"{path}: row {i} ({row.get('id', '?')}) lacks {sorted(missing)}")
        if row["bench"] not in BENCHES:
            raise FlowError(f"{path}: row {row['id']}: bench must be one of {BENCHES}, not {row['bench']!r}")
        if row["dir"] not in ("min", "max"):
            raise FlowError(f"{path}: row {row['id']}: dir must be min or max, not {row['dir']!r}")
        if row["limit"] is None and not row["stretch"]:
            raise FlowError(f"{path}: binding row {row['id']} has no limit")
        lim = row["limit"]
        if lim is not None and (isinstance(lim, bool) or not isinstance(lim, (int, float))
                                or not math.isfinite(lim)):
            raise FlowError(f"{path}: row {row['id']}: limit {lim!r} is not a finite number")
        if not isinstance(row["stretch"], bool):
            raise FlowError(f"{path}: row {row['id']}: stretch must be true or false, not "
                            f"{row['stretch']!r}")
        if row["id"] in BAND_ROWS or "worst" in row:
            _check_worst(path, row)
        if "revised" in row:
            raise FlowError(f"{path}: row {row['id']}: a `revised` field; a limit never changes, "
                            "the specification's figure (`limit`) is the limit")
        ids.append(row["id"])
    absent = [r for r in SPECIFIED_ROWS if r not in ids]
    if absent:
        raise FlowError(f"{path}: rows of the specification's table are missing: {absent}")
    _check_conditions(path, data["conditions"])
    if "milestone" in data:
        _check_milestone(path, data)
    if Path(path).resolve() == SPEC.resolve():
        # the project's table has passed its first milestone: without the block there would be no
        # decisions and no freeze, so deleting it is refused, never a way to edit a limit
        from . import freeze
        if "milestone" not in data:
            raise FlowError(f"{path}: no `milestone` block: the table's first milestone (its "
                            f"decisions) is required, and its limits are held to {freeze.FROZEN}")
        if check_frozen:
            freeze.check(data, path)
    return data


DECISIONS = ("confirmed",)


def _check_milestone(path, data) -> None:
    """milestone: {number: 1, decisions: {row id: {decision: confirmed, reason}}}: every binding
    row confirmed with a written reason (a limit never changes)."""
    m = data["milestone"]
    if not isinstance(m, dict) or m.get("number") != 1 or not isinstance(m.get("decisions"), dict):
        raise FlowError(f"{path}: milestone needs `number: 1` and `decisions`")
    for row in data["rows"]:
        if row["stretch"]:
            continue
        dec = m["decisions"].get(row["id"])
        if not isinstance(dec, dict) or dec.get("decision") not in DECISIONS or not dec.get("reason"):
            raise FlowError(f"{path}: milestone: binding row {row['id']} needs a decision "
                            f"({' or '.join(DECISIONS)}) and a written reason")


def _check_conditions(path, c) -> None:
    need = {"source_ohm", "supply_v", "load_f", "band_hz", "corners", "temps_c", "nf_reference_k",
            "rc_corners", "skewed_corners", "forms"}
    missing = sorted(need - set(c))
    if missing:
        raise FlowError(f"{path}: conditions lack {missing}")
    _check_skewed(path, c)
    rc = c["rc_corners"]
    if not isinstance(rc, dict):
        raise FlowError(f"{path}: rc_corners must map each model section to an extraction style")
    sections = [*c["corners"], *c["skewed_corners"]]
    for corner in sections:
        if rc.get(corner) not in RC_STYLES:
            raise FlowError(f"{path}: rc_corners: model section {corner!r} needs an extraction "
                            f"style from {RC_STYLES}, not {rc.get(corner)!r}")
    extra = sorted(set(rc) - set(sections))
    if extra:
        raise FlowError(f"{path}: rc_corners: {extra} are not model sections of the table "
                        f"(corners {c['corners']}, skewed_corners {list(c['skewed_corners'])})")
    every = {(k, int(t)) for k in c["corners"] for t in c["temps_c"]}
    for form in FORMS:
        benches = c["forms"].get(form)
        if not isinstance(benches, dict):
            raise FlowError(f"{path}: forms: no {form!r} form")
        unknown = sorted(set(benches) - {*FORM_BENCHES, "skewed"})
        if unknown:
            raise FlowError(f"{path}: forms.{form}: unknown key(s) {unknown} "
                            f"(known: {[*FORM_BENCHES, 'skewed']})")
        if benches.get("skewed") not in SKEWED_RUNS:
            raise FlowError(f"{path}: forms.{form}.skewed: `all` (the skewed sections at every "
                            f"temperature) or `none`, not {benches.get('skewed')!r}")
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


def _check_skewed(path, c) -> None:
    """skewed_corners: {section: {slow: nfet|pfet}}, kit sections apart from the binding ones."""
    sk = c["skewed_corners"]
    if not isinstance(sk, dict):
        raise FlowError(f"{path}: skewed_corners must map each skewed model section to "
                        f"{{slow: nfet|pfet}}, not {sk!r}")
    for section, what in sk.items():
        if section in c["corners"]:
            raise FlowError(f"{path}: skewed_corners: {section!r} is a binding corner (corners); "
                            "a section is one or the other")
        if section not in KIT_SECTIONS:
            raise FlowError(f"{path}: skewed_corners: {section!r} is not a process section of the "
                            f"kit's sky130.lib.spice {KIT_SECTIONS}")
        if not isinstance(what, dict) or set(what) != {"slow"}:
            raise FlowError(f"{path}: skewed_corners.{section}: needs exactly `slow: nfet|pfet` "
                            f"(the device the section slows), not {what!r}")
        if what["slow"] not in DEVICE_KINDS:
            raise FlowError(f"{path}: skewed_corners.{section}.slow: one of {DEVICE_KINDS}, "
                            f"not {what['slow']!r}")


def _check_worst(path, row) -> None:
    """A band row folds its vector to the side its limit bites: a figure held from above (dir
    max: NF, S11) is worst at its largest, one held from below (dir min: gain) at its smallest."""
    if row["id"] not in BAND_ROWS:
        raise FlowError(f"{path}: row {row['id']}: `worst` is for the band rows {BAND_ROWS} only")
    worst = row.get("worst")
    if worst not in ("min", "max"):
        raise FlowError(f"{path}: row {row['id']}: a band row needs `worst: min|max`, not {worst!r}")
    if worst != row["dir"]:
        raise FlowError(f"{path}: row {row['id']}: worst {worst} over the band, but the limit is a "
                        f"{row['dir']} (dir {row['dir']}): the band would be folded to its best "
                        f"point, worst must be {row['dir']}")


def limit(row: dict) -> float | None:
    """The limit: the specification's figure, which never changes."""
    return row["limit"]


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


def skewed_sections(spec: dict, form: str | None = None) -> list[str]:
    """The skewed model sections of the table; with `form`, those the form runs."""
    c = spec["conditions"]
    if form is not None:
        if form not in FORMS:
            raise FlowError(f"form must be short or full, not {form!r}")
        if c["forms"][form]["skewed"] == "none":
            return []
    return list(c["skewed_corners"])


def skewed_pairs(spec: dict, form: str) -> list[tuple[str, int]]:
    """The (skewed section, temperature) pairs `form` runs: both benches, every temperature.
    Informative: they are never among corner_list/all_pairs, the pairs the check holds."""
    return [(k, int(t)) for k in skewed_sections(spec, form) for t in spec["conditions"]["temps_c"]]


def slow_device(spec: dict, section: str) -> str:
    """nfet or pfet: the device a skewed section slows (the other it speeds up)."""
    try:
        return spec["conditions"]["skewed_corners"][section]["slow"]
    except KeyError:
        raise FlowError(f"spec/lna.yaml: skewed_corners has no model section {section!r}") from None


def skew_text(spec: dict, section: str) -> str:
    """e.g. `sf: fast NMOS, slow PMOS`."""
    slow = slow_device(spec, section)
    fast = "pfet" if slow == "nfet" else "nfet"
    mos = {"nfet": "NMOS", "pfet": "PMOS"}
    first, second = sorted([(fast, "fast"), (slow, "slow")])   # NMOS first
    return f"{section}: {first[1]} {mos[first[0]]}, {second[1]} {mos[second[0]]}"


def temps(spec: dict, form: str, bench: str, corner: str) -> list[int]:
    """The temperatures `bench` runs model section `corner` at in `form` (a skewed section: every
    temperature of the table if the form runs skewed sections, else none)."""
    if corner in spec["conditions"]["skewed_corners"]:
        return [t for k, t in skewed_pairs(spec, form) if k == corner]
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
    """Make variables from the table: RC_<corner> (its extraction style), RC_STYLES,
    DEV_CORNERS_<form> (the model sections the single-device benches start ngspice for),
    SKEWED (the skewed model sections) and SKEWED_<form> (those the form's LNA benches run)."""
    rc = spec["conditions"]["rc_corners"]
    lines = [f"RC_{corner} := {style}" for corner, style in rc.items()]
    lines.append(f"RC_STYLES := {' '.join(rc_styles(spec))}")
    for form in FORMS:
        corners = dict.fromkeys(k for k, _ in corner_list(spec, form, "devices"))
        lines.append(f"DEV_CORNERS_{form} := {' '.join(corners)}")
    lines.append(f"SKEWED := {' '.join(skewed_sections(spec))}")
    for form in FORMS:
        lines.append(f"SKEWED_{form} := {' '.join(skewed_sections(spec, form))}")
    return "\n".join(lines) + "\n"
