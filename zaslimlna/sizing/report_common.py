"""What the rivals' sizing reports share: reading the record and the benches, the CLI.

    python -m zaslimlna.sizing.report_<cell> FORM OUT.md

Every input is read strictly (zaslimlna/report_inputs.py): a missing file, key or figure is a
FlowError naming the file and what is missing. A figure whose bench the form does not run at a
corner-temperature (spec/lna.yaml forms) says so in its cell.
"""
import sys
from pathlib import Path

from .. import BUILD, rivals, spec as speclib
from ..errors import FlowError
from ..report_inputs import read_json


# the LNA benches (the devices bench is the single-device one); figures that are no row of the
# table come from the small-signal bench
LNA_BENCHES = ("smallsig", "two_tone")
NOT_ROWS = {"band": "smallsig", "vout_v": "smallsig"}


def cell_dir(cell: str) -> Path:
    """build/<cell>: BUILD read when called, so a copy of the build is read the same way."""
    return BUILD / cell


def not_run(form: str) -> str:
    return f"not run in the {form} form"


class Measured:
    """The form's bench figures of one view of a cell, per (model section, temperature): the
    binding sections, or the skewed ones (informative). Every file and every temperature the
    form runs there must be in the build."""

    def __init__(self, cell: str, form: str, spec: dict, view: str = "pre", skewed: bool = False):
        self.form, self.spec, self.view = form, spec, view
        self.dir = cell_dir(cell) / f"bench-{form}" / view
        self.benches = {**{r["id"]: r["bench"] for r in spec["rows"]}, **NOT_ROWS}
        sections = speclib.skewed_sections(spec, form) if skewed else spec["conditions"]["corners"]
        self.by = {}
        for k in sections:
            data = read_json(self.dir / f"{k}.json", f"the {view} bench result of {k}")
            temps = {t for b in LNA_BENCHES for t in speclib.temps(spec, form, b, k)}
            for t in sorted(temps):
                self.by[(k, t)] = data["temps"][str(t)]

    def __bool__(self) -> bool:
        return bool(self.by)

    def items(self):
        return sorted(self.by.items())

    def runs(self, key: str, corner: str, temp: int) -> bool:
        """Whether the form runs `key`'s bench at (corner, temp); a pair no bench runs is an error."""
        if (corner, temp) not in self.by:
            raise FlowError(f"{self.dir}: no bench of the {self.form} form runs {corner} {temp:+d} C "
                            "(spec/lna.yaml forms)")
        bench = self.benches[key]
        if corner in self.spec["conditions"]["skewed_corners"]:
            return True                               # the skewed sections run both benches
        return (corner, temp) in speclib.corner_list(self.spec, self.form, bench)

    def value(self, key: str, corner: str, temp: int):
        """The figure, or None where the form does not run its bench there."""
        return self.by[(corner, temp)][key] if self.runs(key, corner, temp) else None

    def cell(self, key: str, corner: str, temp: int, digits: int) -> str:
        v = self.value(key, corner, temp)
        return not_run(self.form) if v is None else fmt(v, digits)

    def figures(self, key: str) -> list:
        """[((corner, temp), value)] over every pair where the form runs `key`'s bench."""
        return [(p, f[key]) for p, f in sorted(self.by.items()) if self.runs(key, *p)]


def skew_not_run(form: str) -> str:
    """Why a form's report has no skewed sections' table."""
    return f"not run in the {form} form (spec/lna.yaml forms.{form}.skewed: none)"


def fmt(v, digits: int) -> str:
    return f"{v:.{digits}f}"


# the notes the hand analysis cites (../shared/references INDEX.md: title; cite with its section)
NOTES_TITLE = "RF Integrated Circuits: Notes, Unit 3"
VIEW_TEXT = {"pre": "pre layout", "post": "post layout (RC view)"}


def laid_out_text(cell: str) -> str:
    """Whether the cell is laid out, as spec/rivals.yaml says it."""
    flag = rivals.entry(cell)["laid_out"]
    return f"{'laid out' if flag else 'not laid out'} (spec/rivals.yaml laid_out: {str(flag).lower()})"


def current_test_text(cell: str, spec: dict) -> str:
    """What tests/test_sizing.py holds inside the claimed current range: the short form's
    small-signal bench currents, at its corner-temperatures, in each view the check holds."""
    pairs = speclib.corner_list(spec, "short", "smallsig")
    views = " and ".join(VIEW_TEXT[v] for v in rivals.views(cell))
    return (f"tests/test_sizing.py holds the supply current the short form's small-signal bench "
            f"simulates, {views}, inside it at each of its {len(pairs)} corner-temperatures "
            "(spec/lna.yaml forms.short.smallsig)")


def no_layout(cell: str, what: str) -> None:
    """A rival's report writes no post-layout figures: a laid-out one (spec/rivals.yaml) would
    have them dropped, so it is refused."""
    if rivals.entry(cell)["laid_out"]:
        raise FlowError(f"{rivals.RIVALS}: {cell} is laid out, but its sizing report writes "
                        f"{what} (no post-layout figures, no area)")


def main(cell: str, render, argv=None) -> int:
    """The CLI of report_<cell>: render(record, spec, form) from build/<cell>/sizing.json."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: python -m zaslimlna.sizing.report_{cell} FORM OUT.md", file=sys.stderr)
        return 2
    try:
        rec_path = cell_dir(cell) / "sizing.json"
        rec = read_json(rec_path, f"the sizing record (python -m zaslimlna.sizing.{cell} "
                                  f"--record {rec_path})")
        text = render(rec, speclib.load(), argv[0])
    except FlowError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[1]).write_text(text)
    return 0
