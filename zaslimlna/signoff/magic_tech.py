"""Sheet and contact resistances from the kit's Magic tech file (section `extract`).

Magic writes them in milliohm (per square for `resist`, per cut for `contact`) under
`variants (...)` headers: `()` is the nominal corner, `(hrhc)` etc. the RC corners. We return
ohms under our own layer names, for `squares.py` (a route independent of Magic's extraction).
"""
from functools import lru_cache
from pathlib import Path

from .. import kit
from ..errors import FlowError
from ..spec import RC_STYLES


def variant(style: str) -> str:
    """Our RC-corner name (spec/lna.yaml rc_corners) -> the variant of Magic's `ngspice(...)`
    extraction style and of the tech file's `variants (...)` lines: nom is `()`."""
    if style not in RC_STYLES:
        raise FlowError(f"unknown RC extraction style `{style}` (have {', '.join(RC_STYLES)})")
    return "" if style == "nom" else style


# Our name -> the Magic type that must appear in the `resist` line's type list.
SHEET = {
    "li": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4",
    "met5": "allm5", "ndiff": "*ndiff", "pdiff": "*pdiff",
}
# Our name -> the Magic contact type that must appear in the `contact` line's type list.
CONTACT = {
    "licon_ndiff": "ndilvtc", "licon_pdiff": "pdilvtc", "mcon": "mcon", "via": "m2c",
    "via2": "m3c", "via3": "via3", "via4": "via4",
}


def tech_file() -> Path:
    return kit.pdk_root() / "libs.tech/magic/sky130A.tech"


def sheet_resistances(variant: str = "") -> dict[str, float]:
    """Ohm per square of li, met1..met5 and the source/drain diffusions in one corner (the kit's
    tech file, `tech_file()`)."""
    return _pick(variant, "resist", SHEET)


def contact_resistances(variant: str = "") -> dict[str, float]:
    """Ohm per cut of licon (on n/p diffusion), mcon and via..via4 in one corner."""
    return _pick(variant, "contact", CONTACT)


def overlap_cap(variant: str, types: str, plane: str, other_types: str, other_plane: str) -> float:
    """F per um^2 of a `defaultoverlap` line (the tech file writes aF/um^2) in one corner: e.g.
    ("allm4", "metal4", "allm3", "metal3"), met4 over met3. No line is an error, never a zero."""
    path = tech_file()
    table = _parse(path)
    if variant not in table:
        raise FlowError(f"{path}: extract style has no variant `({variant})`")
    key = (types, plane, other_types, other_plane)
    hits = [value for k, value in table[variant]["defaultoverlap"] if k == key]
    if not hits:
        raise FlowError(f"{path}: no `defaultoverlap {' '.join(key)}` line in extract variant "
                        f"({variant}): the plate capacitance cannot be read")
    return hits[-1] * 1e-18


def _pick(variant: str, kind: str, wanted: dict[str, str]) -> dict[str, float]:
    path = tech_file()
    table = _parse(path)
    if variant not in table:
        raise FlowError(f"{path}: extract style has no variant `({variant})` "
                        f"(has {', '.join(f'({v})' for v in table)})")
    lines = table[variant][kind]
    out = {}
    for ours, magic_type in wanted.items():
        hits = [value for types, value in lines if magic_type in types]
        if not hits:
            raise FlowError(f"{path}: no `{kind}` line for {magic_type} ({ours}) "
                            f"in extract variant ({variant})")
        out[ours] = hits[-1] / 1000.0  # milliohm -> ohm; a later line overrides, as in Magic
    return out


def _parse(path: Path) -> dict[str, dict[str, list[tuple[frozenset, float]]]]:
    """variant -> {"resist"|"contact": [(types, milliohm)]} from the `extract` section."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise FlowError(f"{path}: cannot read the Magic tech file ({exc.strerror})") from exc
    try:
        return _table(text)
    except ValueError as exc:
        raise FlowError(f"{path}: {exc}") from None


@lru_cache(maxsize=4)  # keyed on the text, so an edited file is read afresh
def _table(text: str) -> dict[str, dict[str, list[tuple[frozenset, float]]]]:
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == "extract" and not ln[:1].isspace())
    except StopIteration:
        raise ValueError("no `extract` section") from None
    table: dict[str, dict] = {}
    active: list[str] = []
    for raw in lines[start + 1:]:
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "end" and not raw[:1].isspace():
            break
        if words[0] == "style" and "variants" in words:
            names = _variant_names(words[words.index("variants") + 1:])
            table = {v: {"resist": [], "contact": [], "defaultoverlap": []} for v in names}
            active = list(table)
        elif words[0] == "variants":
            active = list(table) if words[1:] == ["*"] else _variant_names(words[1:])
        elif words[0] == "defaultoverlap" and len(words) == 6:
            # defaultoverlap TYPES PLANE OTHERTYPES OTHERPLANE aF/um^2
            try:
                value = float(words[5])
            except ValueError:
                raise ValueError(f"defaultoverlap value {words[5]!r} is not a number: {raw.strip()}")
            for v in active:
                if v in table:
                    table[v]["defaultoverlap"].append((tuple(words[1:5]), value))
        elif words[0] in ("resist", "contact") and len(words) >= 3:
            types = frozenset(words[1].split("/")[0].strip("()").split(","))
            try:
                value = float(words[2])
            except ValueError:
                continue  # `resist blocktypes None`: not a conductor
            for v in active:
                if v in table:
                    table[v][words[0]].append((types, value))
    if not table:
        raise ValueError("the extract section names no `style ... variants`")
    return table


def _variant_names(words: list[str]) -> list[str]:
    """`(),(orig),(si)` -> ["", "orig", "si"]."""
    return [w.strip().strip("()") for w in "".join(words).split(",")]
