"""Squares-count supply resistance (zaslimlna.signoff.squares) against closed forms on synthetic GDS.

Each layout is one nfet finger (source left of the gate, drain right with its own contacts on
another net) whose source column (licon, li, mcon) feeds a met1 line of width W = the finger
width, running left to a pin. The metal part has a closed form: mcon/n + Rs*L/W (+ vias);
L runs from the contact column's centre to the pin edge.
"""
import gdstk
import pytest

from zaslimlna.errors import FlowError
from zaslimlna.layout import layers
from zaslimlna.signoff import magic_tech
from zaslimlna.signoff.squares import agrees, supply_resistance

W = 2.0  # finger width = line width, um
LIC = 0.17  # licon / mcon side
CUT_Y = [0.06 + 0.34 * k for k in range(6)]  # 6 cuts per contact column
SRC_X = -0.29  # source diffusion x0; gate 0..0.35; drain 0.35..0.64
COL = -0.145  # source contact column centre
VIA, VIA_PITCH = 0.15, 0.32


def _rect(cell, layer, x0, y0, x1, y1):
    lay, dt = layers.gds(layer)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def _pin(cell, name, layer, x0, y0, x1, y1):
    _rect(cell, f"{layer}.pin", x0, y0, x1, y1)
    for purpose in ("label", "pin"):
        lay, tt = layers.gds(f"{layer}.{purpose}")
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=lay, texttype=tt))


def _finger(cell, dy=0.0):
    """nfet finger at y = dy .. dy + W; returns nothing, metal above is up to the caller."""
    _rect(cell, "diff", SRC_X, dy, 0.64, dy + W)
    _rect(cell, "nsdm", SRC_X - 0.125, dy - 0.125, 0.765, dy + W + 0.125)
    _rect(cell, "poly", 0.0, dy - 0.13, 0.35, dy + W + 0.13)
    for x in (COL, 0.495):  # source and drain contact columns
        _rect(cell, "li", x - LIC / 2, dy - 0.02, x + LIC / 2, dy + W + 0.02)
        for y in CUT_Y:
            for cut in ("licon", "mcon"):
                _rect(cell, cut, x - LIC / 2, dy + y, x + LIC / 2, dy + y + LIC)
    _rect(cell, "met1", 0.365, dy, 0.625, dy + W)  # drain strip: another net


def _write(rundir, cell, name="t"):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    path = rundir / f"{name}.gds"
    lib.write_gds(str(path))
    return path


def straight(rundir, length, name="straight"):
    """Line from the source column left to a met1 pin; L = length."""
    cell = gdstk.Cell("top")
    _finger(cell)
    x_pin = COL - length
    _rect(cell, "met1", x_pin - 2.0, 0.0, -0.015, W)
    _pin(cell, "VSS", "met1", x_pin - 2.0, 0.0, x_pin, W)
    return _write(rundir, cell, name)


def rs():
    return magic_tech.sheet_resistances(""), magic_tech.contact_resistances("")


def mcon_part(contact, fingers=1):
    return contact["mcon"] / (len(CUT_Y) * fingers)


def test_tech_file_values(pdk, rundir, monkeypatch):
    sheet, contact = rs()
    assert sheet["met1"] == pytest.approx(0.125)
    assert sheet["li"] == pytest.approx(12.8)
    assert contact["mcon"] == pytest.approx(9.3)
    assert magic_tech.sheet_resistances("hrhc")["met1"] > sheet["met1"]
    with pytest.raises(FlowError, match="no variant"):
        magic_tech.sheet_resistances("typical")
    # A tech file without the mcon line names the file and what is missing.
    text = magic_tech.tech_file().read_text()
    broken = rundir / "broken.tech"
    broken.write_text("\n".join(ln for ln in text.splitlines() if not ln.split()[:2] == ["contact", "mcon"]))
    monkeypatch.setattr(magic_tech, "tech_file", lambda: broken)   # the copy in the kit's place
    with pytest.raises(FlowError, match=r"broken\.tech: no `contact` line for mcon"):
        magic_tech.contact_resistances("")


def test_straight_line(pdk, rundir):
    sheet, contact = rs()
    length = 100.0
    r = supply_resistance(straight(rundir, length), "top", "VSS", "nfet")
    line = r["metal_ohm"] - mcon_part(contact)
    assert line == pytest.approx(sheet["met1"] * length / W, rel=0.02)
    # Device part: half the source strip in diffusion, then the licon cuts in parallel.
    device = sheet["ndiff"] * (-SRC_X / 2) / W + contact["licon_ndiff"] / len(CUT_Y)
    assert r["ohm"] - r["metal_ohm"] == pytest.approx(device, rel=0.05)
    # The drain (same finger, own contacts, another net) is not part of the electrode.
    assert r["source_strips"] == 1
    assert r["cuts"]["licon"] == len(CUT_Y)


def test_l_shaped_line(pdk, rundir):
    sheet, contact = rs()
    x_turn, rise = -60.0, 60.0  # outer corner at x_turn; the arm rises to y = rise
    cell = gdstk.Cell("top")
    _finger(cell)
    _rect(cell, "met1", x_turn, 0.0, -0.015, W)
    _rect(cell, "met1", x_turn, 0.0, x_turn + W, rise + 2.0)
    _pin(cell, "VSS", "met1", x_turn, rise, x_turn + W, rise + 2.0)
    r = supply_resistance(_write(rundir, cell), "top", "VSS", "nfet")
    squares = (COL - (x_turn + W)) / W + 0.56 + (rise - W) / W  # corner square = 0.56
    assert r["metal_ohm"] - mcon_part(contact) == pytest.approx(sheet["met1"] * squares, rel=0.02)


def test_two_lines_in_parallel(pdk, rundir):
    length = 80.0
    one = supply_resistance(straight(rundir, length, "one"), "top", "VSS", "nfet")
    cell = gdstk.Cell("top")
    x_pin = COL - length
    for dy in (0.0, 10.0):
        _finger(cell, dy)
        _rect(cell, "met1", x_pin, dy, -0.015, dy + W)
    _rect(cell, "met1", x_pin - 2.0, 0.0, x_pin, 10.0 + W)
    _pin(cell, "VSS", "met1", x_pin - 2.0, 0.0, x_pin, 10.0 + W)
    two = supply_resistance(_write(rundir, cell, "two"), "top", "VSS", "nfet")
    assert two["source_strips"] == 2
    assert two["ohm"] == pytest.approx(one["ohm"] / 2, rel=0.02)
    assert two["metal_ohm"] == pytest.approx(one["metal_ohm"] / 2, rel=0.02)


def test_line_then_via_array(pdk, rundir):
    sheet, contact = rs()
    length = 100.0
    xc = COL - length  # via array centre
    cell = gdstk.Cell("top")
    _finger(cell)
    _rect(cell, "met1", xc - 0.5, 0.0, -0.015, W)
    _rect(cell, "met2", xc - 0.5, 0.0, xc + 0.5, W)
    n = 0
    for x in (xc - VIA_PITCH / 2 - VIA / 2, xc + VIA_PITCH / 2 - VIA / 2):
        for y in (0.2, 0.6, 1.2, 1.6):
            _rect(cell, "via", x, y, x + VIA, y + VIA)
            n += 1
    _pin(cell, "VSS", "met2", xc - 0.5, 0.0, xc + 0.5, W)
    r = supply_resistance(_write(rundir, cell), "top", "VSS", "nfet")
    assert r["cuts"]["via"] == n
    expect = mcon_part(contact) + sheet["met1"] * length / W + contact["via"] / n
    assert r["metal_ohm"] == pytest.approx(expect, rel=0.02)


def test_longer_line_fails_the_comparison(pdk, rundir):
    # Long enough for the line to dominate the total (device + contacts ~40 ohm).
    base = supply_resistance(straight(rundir, 2000.0, "base"), "top", "VSS", "nfet")["ohm"]
    longer = supply_resistance(straight(rundir, 3000.0, "longer"), "top", "VSS", "nfet")["ohm"]
    assert not agrees(longer, base)
    assert agrees(base * 1.25, base) and agrees(base * 0.75, base)
    assert not agrees(base * 1.35, base)


def test_wrong_device_type_is_an_error(pdk, rundir):
    # an nfet-only layout has no p+ implant: the pfet path's missing layer is named
    with pytest.raises(FlowError, match=r"straight\.gds:top: no psdm \(94/20\) shapes: the pfet supply path"):
        supply_resistance(straight(rundir, 10.0), "top", "VSS", "pfet")
    with pytest.raises(FlowError, match="no pin `VDD`"):
        supply_resistance(straight(rundir, 10.0, "nopin"), "top", "VDD", "nfet")
