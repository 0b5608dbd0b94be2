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


# The extract section's line kinds that squares, gate_res and mim_plates need nothing from: the
# style's scale and units (cscale, lambda, units, step), the halos and plane order and heights of
# the capacitance model (sidehalo, fringeshieldhalo, planeorder, height, model), the antenna and
# tie-down rules, the substrate and device definitions, and the capacitances other than the
# met4-met3 overlap (defaultareacap, defaultperimeter, defaultsidewall, defaultsideoverlap).
IGNORED = {"cscale", "lambda", "units", "step", "sidehalo", "fringeshieldhalo", "planeorder",
           "height", "model", "antenna", "tiedown", "substrate", "device", "defaultareacap",
           "defaultperimeter", "defaultsidewall", "defaultsideoverlap"}
STYLE = "ngspice"   # the extraction style extract.tcl runs, `ngspice(<variant>)`


class _TechError(ValueError):
    def __init__(self, lineno: int | None, why: str):
        super().__init__(why)
        self.lineno = lineno


def _parse(path: Path) -> dict[str, dict[str, list[tuple[frozenset, float]]]]:
    """variant -> {"resist"|"contact"|"defaultoverlap": [(types, value)]} from the `extract`
    section's `ngspice` style; an unreadable line is an error naming file:line."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise FlowError(f"{path}: cannot read the Magic tech file ({exc})") from exc
    try:
        return _table(text)
    except _TechError as exc:
        where = f"{path}:{exc.lineno}" if exc.lineno else f"{path}"
        raise FlowError(f"{where}: {exc}") from None


def _joined(lines: list[str], start: int):
    """(line number, comment-free text) of each line from `start`, `\\` continuations joined."""
    buf, first = "", None
    for i in range(start, len(lines)):
        code = lines[i].split("#", 1)[0]
        if code.rstrip().endswith("\\"):
            first = first or i + 1
            buf += code.rstrip()[:-1] + " "
            continue
        yield (first or i + 1), lines[i], buf + code
        buf, first = "", None


def _number(word: str, lineno: int, what: str) -> float:
    try:
        value = float(word)
    except ValueError:
        raise _TechError(lineno, f"{what} value {word!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise _TechError(lineno, f"{what} value {word!r} is not a finite number")
    return value


@lru_cache(maxsize=4)  # keyed on the text, so an edited file is read afresh
def _table(text: str) -> dict[str, dict[str, list[tuple[frozenset, float]]]]:
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == "extract" and not ln[:1].isspace())
    except StopIteration:
        raise _TechError(None, "no `extract` section") from None
    table: dict[str, dict] = {}
    active: list[str] = []
    ours = None          # inside the ngspice style (True), another style (False), before any (None)
    closed = False
    for lineno, raw, code in _joined(lines, start + 1):
        words = code.split()
        if not words:
            continue
        kind = words[0]
        if kind == "end" and not raw[:1].isspace():
            closed = True
            break
        if kind == "style":
            if len(words) < 2:
                raise _TechError(lineno, "a `style` line names no style")
            ours = words[1] == STYLE
            if ours:
                if table:
                    raise _TechError(lineno, f"a second `style {STYLE}`")
                names = (_variant_names(words[words.index("variants") + 1:])
                         if "variants" in words else [""])
                table = {v: {"resist": [], "contact": [], "defaultoverlap": []} for v in names}
                active = list(table)
            continue
        if not ours:
            continue     # another style's lines (or none yet): not the style the flow extracts in
        if kind == "variants":
            active = list(table) if words[1:] == ["*"] else _variant_names(words[1:])
            unknown = [v for v in active if v not in table]
            if unknown or not active:
                raise _TechError(lineno, f"variants {', '.join(f'({v})' for v in unknown) or 'none'} "
                                         f"not among the style's ({', '.join(f'({v})' for v in table)})")
        elif kind == "defaultoverlap":
            # defaultoverlap TYPES PLANE OTHERTYPES OTHERPLANE aF/um^2
            if len(words) != 6:
                raise _TechError(lineno, f"a defaultoverlap line has 6 words, this one "
                                         f"{len(words)}: {code.strip()[:80]}")
            value = _number(words[5], lineno, "defaultoverlap")
            for v in active:
                table[v]["defaultoverlap"].append((tuple(words[1:5]), value))
        elif kind in ("resist", "contact"):
            # resist TYPES/PLANE mOhm/sq [fraction], contact TYPES mOhm/cut
            if not 3 <= len(words) <= (4 if kind == "resist" else 3):
                raise _TechError(lineno, f"unreadable {kind} line: {code.strip()[:80]}")
            if kind == "resist" and words[2] == "None":
                continue     # `resist blocktypes None` etc.: types that conduct nothing
            types = frozenset(words[1].split("/")[0].strip("()").split(","))
            value = _number(words[2], lineno, kind)
            if len(words) == 4:
                _number(words[3], lineno, kind)
            for v in active:
                table[v][kind].append((types, value))
        elif kind not in IGNORED:
            raise _TechError(lineno, f"`{kind}` is no extract line kind this reader reads or "
                                     f"ignores: {code.strip()[:80]}")
    if not closed:
        raise _TechError(None, "the extract section has no `end`: a truncated tech file")
    if not table:
        raise _TechError(None, f"the extract section has no `style {STYLE}`")
    return table


def _variant_names(words: list[str]) -> list[str]:
    """`(),(orig),(si)` -> ["", "orig", "si"]."""
    return [w.strip().strip("()") for w in "".join(words).split(",")]
