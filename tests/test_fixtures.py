"""The report fixtures (tests/fixtures/, README there) are the sign-off tools' own reports of
today's clean lna_fb, byte for byte: each is held to the same report of the short-form build
(`make signoff CELL=lna_fb FORM=short`). KLayout writes the deck's absolute path into its report:
that one line is held to the kit's deck under $PDK_ROOT (the build's) and to the path the README
names (the fixture's), the rest byte for byte. When the layout changes, the build's report is
copied over the fixture (the README's table says which)."""
import re

import pytest

from zaslimlna import ROOT, kit
from conftest import CELL, built

FIXTURES = ROOT / "tests" / "fixtures"
# fixture: the short-form build's report it is a copy of
COPIES = {
    "magic_drc_clean.txt": "drc_magic.txt",
    "klayout_drc_clean.lyrdb.xml": "drc_klayout.lyrdb",
    "netgen_lvs_clean.txt": "lvs.txt",
}
GENERATOR = re.compile(rb"^ <generator>drc: script='(?P<deck>[^']*)'</generator>\n", re.M)
FIXTURE_DECK = "/opt/pdk/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"   # the README names it


def differences(fixture: bytes, report: bytes, fixture_deck: str | None = None,
                report_deck: str | None = None) -> list[str]:
    """Why `fixture` is not a copy of `report` ([] when it is). With the decks given (KLayout),
    the one <generator> line of each must name its deck and the rest must be identical."""
    out = []
    if fixture_deck is not None:
        for what, text, deck in (("fixture", fixture, fixture_deck), ("report", report, report_deck)):
            found = [m.decode() for m in GENERATOR.findall(text)]
            if found != [deck]:
                out.append(f"{what}: <generator> names {found}, not [{deck!r}]")
        fixture, report = GENERATOR.sub(b"", fixture), GENERATOR.sub(b"", report)
    if fixture != report:
        at = next((i for i, (a, b) in enumerate(zip(fixture, report)) if a != b),
                  min(len(fixture), len(report)))
        line = fixture[:at].count(b"\n") + 1
        out.append(f"differs from byte {at} (line {line})")
    return out


def _decks(fixture: str, pdk) -> tuple:
    return (FIXTURE_DECK, str(kit.klayout_deck(pdk))) if fixture.endswith(".lyrdb.xml") else (None, None)


@pytest.mark.parametrize("fixture", sorted(COPIES))
def test_fixture_is_the_builds_report(pdk, fixture):
    report = built(COPIES[fixture])
    found = differences((FIXTURES / fixture).read_bytes(), report.read_bytes(), *_decks(fixture, pdk))
    assert not found, (f"tests/fixtures/{fixture} is not build/{CELL}/{COPIES[fixture]}: "
                       f"{'; '.join(found)}; copy the build's report over it (tests/fixtures/README.md)")


@pytest.mark.parametrize("fixture", sorted(COPIES))
def test_a_changed_copy_is_not_the_fixture(pdk, fixture):
    """Planted: the fixture against itself passes; with one byte changed, or one line added at
    its end, it fails; for KLayout, a report naming another deck fails too."""
    text = (FIXTURES / fixture).read_bytes()
    decks = _decks(fixture, pdk)
    same = (text.replace(decks[0].encode(), decks[1].encode()) if decks[0] else text)
    assert differences(text, same, *decks) == []
    one_byte = bytearray(same)
    one_byte[len(one_byte) // 2] ^= 0x01
    assert differences(text, bytes(one_byte), *decks)
    assert differences(text, same + b"\n", *decks)
    if decks[0]:
        other = same.replace(decks[1].encode(), b"/nokit/sky130A_mr.drc")
        assert any("<generator>" in d for d in differences(text, other, *decks))
