"""The project's own words in every tracked file (`git ls-files`; commit messages are not files).

The project speaks of "the specification" (`../shared/specification.md`, cited by title and
section), never of a brief; it names no work ticket ("issue 7", "this issue"), no person or role
who did the work ("the lead", "the lead's suggestion"), no "prototype" and no "review"; it says
what the code did, never that a person did it ("by hand", "measured here", "an AC probe"). It
names no kit or process but sky130A, the one under $PDK_ROOT that the flow runs: a test that
wants a kit that is not there says `nokit`.

This file holds the word list and the planted cases, so it is the one file excepted.
Each hit fails as `file:line: rule: "text"`.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from zaslimlna import ROOT

THIS = Path(__file__).resolve().relative_to(ROOT).as_posix()

# A word boundary that also stops at `_`, so identifiers are caught (`BRIEF_ROWS`, `issue_min`)
# and a word inside a longer word is not ("leads", "mislead", "briefly" stay out: see each rule).
L, R = r"(?<![A-Za-z0-9])", r"(?![A-Za-z0-9])"

# rule name -> (pattern, why the pattern is drawn where it is). Matched case-insensitively over
# the whole file, so a phrase broken over two lines is still found.
RULES = {
    # every use: the document is "the specification"; the adjective ("a brief pulse") is caught
    # too, and is written "short". "briefly" stays out (R stops only at a non-letter).
    "brief": (rf"{L}brief{R}", "the specification is the specification, not a brief"),
    # the person: "the lead", "the lead's ...", "lead_" identifiers. Not "leads to", "lead-in",
    # "mislead", "leading" (no article, or a letter or hyphen follows); not "the lead of/over/in"
    # (a device's lead, being ahead), which name no one.
    "lead": (rf"{L}(?:the\s+lead(?!\s+(?:of|over|in|time)\b)(?![-\w'])|lead's|lead_)",
             "no person or role who did the work"),
    # a work ticket: "issue 7", "issue #7", "issue-6", "issue_min", "issue's", and "issue" after
    # an article or a pointing word ("this issue", "the issue", "an issue", "each issue"): in this
    # repository those meant the ticket; a problem is written "problem". The verb passes ("netgen
    # issues a warning", "which issues"): no article or pointing word precedes it.
    "issue": (rf"{L}(?:issues?[-\s]*#?\d+|issue_|_issue{R}|issue's"
              rf"|(?:this|that|the|an|each|every|next|previous|earlier|later|its|layout)\s+issues?{R})",
              "no work ticket"),
    "prototype": (rf"{L}prototyp", "what was built is named by what it is"),
    # "review", "reviewed", "reviewer"; "preview" stays out (L)
    "review": (rf"{L}review", "no review: say what the code checked"),
    # a person's act where the code did it. The design sense is written "hand model", "hand
    # figure", "hand-sized", "hand analysis", which pass; "by hand" and "hand count(ed)" do not.
    "by hand": (rf"{L}by\s+hand{R}|{L}hand[-\s]+count(?:ed)?{R}", "say what the code did"),
    "measured here": (rf"{L}(?:measured|found|seen|observed|tried|drawn)\s+here{R}",
                      "name the command that measured it"),
    "person's probe": (rf"{L}(?:an?|by\s+an?|from\s+an?)\s+(?:AC|DC)\s+probe{R}",
                       "name the bench or command that read it"),
    "who did it": (rf"{L}(?:main\s+session|claude|(?:I|we)\s+(?:measured|found|ran|tried|checked"
                   rf"|counted|saw|observed|computed|drew|sized)){R}",
                   "no word of who did the work"),
}

# Kits and processes other than sky130A, installed on some machine or not. sky130's own libraries
# (sky130_fd_pr__*, sky130_fd_sc_*, skywater-pdk) are the same process and pass.
OTHER_KITS = [r"sky130b", r"gf180\w*", r"ihp\w*", r"sg13\w*", r"asap7", r"gpdk\w*", r"tsmc\w*",
              r"freepdk\w*", r"nangate\w*", r"sky90\w*", r"gf22\w*", r"gf12\w*", r"xfab\w*"]


def installed_other_kits() -> list[str]:
    """Entries of $PDK_ROOT other than sky130A and sky130's own libraries (when $PDK_ROOT is a
    folder: the fixed list above holds without it)."""
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        return []
    return [re.escape(p.name) for p in Path(root).iterdir()
            if p.name != "sky130A" and not p.name.lower().startswith(("sky130_", "skywater"))]


def compiled() -> dict[str, re.Pattern]:
    rules = {name: re.compile(pat, re.I) for name, (pat, _) in RULES.items()}
    kits = sorted(set(OTHER_KITS + installed_other_kits()))
    rules["other kit"] = re.compile(rf"{L}(?:{'|'.join(kits)}){R}", re.I)
    return rules


def hits(path: str, text: str, rules: dict[str, re.Pattern] | None = None) -> list[str]:
    """`path:line: rule: "text"` for every forbidden word in `text`."""
    out = []
    for name, rx in (rules or compiled()).items():
        for m in rx.finditer(text):
            line = text.count("\n", 0, m.start()) + 1
            out.append(f"{path}:{line}: {name}: {' '.join(m.group(0).split())!r}")
    return sorted(out, key=lambda h: (h.split(":")[0], int(h.split(":")[1])))


def check_file(path: Path, name: str | None = None,
               rules: dict[str, re.Pattern] | None = None) -> list[str]:
    """The hits of one file; a file that is not text (no UTF-8) has no words to check."""
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError:
        return []
    return hits(name or str(path), text, rules)


def tracked() -> list[str]:
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    return [p for p in out.stdout.decode().split("\0") if p]


def test_tracked_files_use_the_projects_words():
    files = [p for p in tracked() if p != THIS]
    assert len(files) > 100, f"git ls-files listed only {len(files)} files"
    rules, found = compiled(), []
    for p in files:
        if (ROOT / p).is_file():
            found += check_file(ROOT / p, p, rules)
    assert not found, f"{len(found)} forbidden words:\n" + "\n".join(found)


# ---------------------------------------------------------------- planted cases
# each must fail, under the rule named
PLANTED = {
    "brief": ["as the brief asks", "the brief's planted fault", "cited in ../shared/brief.md",
              "BRIEF_ROWS = ()"],
    "lead": ["the lead's suggestion", "as the lead asked", "issue_min = lead_min"],
    "issue": ["built in issue 7", "(issue #10)", "the issue-6/7 change", "not laid out in this issue",
              "the issue's 5%", "gamma: {issue_min: 0.5}", "an issue of the layout"],
    "prototype": ["the prototype's IIP3", "on the prototypes"],
    "review": ["Review: drop what was left", "reviewed in full"],
    "by hand": ["a deck run by hand", "hand count on its centre line", "counted by\nhand"],
    "measured here": ["Additions to the notes, measured here.", "found here on lna_fb"],
    "person's probe": ["from an AC probe at the kit's models", "a DC probe of MN"],
    "who did it": ["we measured 2.4 mA", "as the main session asked"],
    "other kit": ["ported to gf180mcuD", "the sky130B kit", "ihp-sg13g2's resistor",
                  "asap7 cells", "gpdk045", "tsmc65"],
}

# sentences that name none of the above and must pass
CLEAN = """The specification (RF Integrated Circuits: Notes, Unit 3, section 1.2) leads to this.
A lead-in of 2 dB; nothing here is misleading; the lead of RF sits on met1; leading terms.
netgen issues a warning, which issues no error; the hand model, the hand figure, hand-sized
from noise theory, the hand analysis and a hand-edited field; Briefly, zero-AC probes.
preview; sky130A, sky130_fd_pr__nfet_01v8_lvt and sky130_fd_sc_hd; a run with `nokit`.
Measured by `make plates CELL=lna_fb FORM=short` -> build/lna_fb/ext/nom/lna_fb.plates.json.
"""


@pytest.mark.parametrize("rule", sorted(PLANTED))
def test_planted_words_fail(tmp_path, rule):
    rules = compiled()
    assert rule in rules, f"no rule {rule!r}"
    for i, sample in enumerate(PLANTED[rule]):
        planted = tmp_path / f"planted_{i}.md"
        planted.write_text(f"clean first line\n{sample}\n")
        found = check_file(planted)
        assert found, f"{rule}: {sample!r} passed"
        assert any(f": {rule}: " in h for h in found), f"{rule}: {sample!r} hit only {found}"
        assert all(h.startswith(f"{planted}:2: ") for h in found), found


def test_clean_text_passes(tmp_path):
    clean = tmp_path / "clean.md"
    clean.write_text(CLEAN)
    assert check_file(clean) == []


def test_installed_kit_other_than_sky130a_is_forbidden(tmp_path, monkeypatch):
    """A kit folder under $PDK_ROOT other than sky130A joins the list (its name, whatever it is)."""
    root = tmp_path / "pdk"
    for name in ("sky130A", "sky130_fd_sc_hd", "nokitfab9"):
        (root / name).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    planted = tmp_path / "planted.md"
    planted.write_text("sky130A and sky130_fd_sc_hd pass\nthe nokitfab9 kit does not\n")
    assert [h.split(": ")[1] for h in check_file(planted)] == ["other kit"]
    assert check_file(planted)[0].startswith(f"{planted}:2: ")
