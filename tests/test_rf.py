"""The noise and RF library against closed form (to 0.1 dB), and a matched pad in ngspice."""
import math

import numpy as np
import pytest

from zaslimlna import ngspice, rf
from zaslimlna.netlist import render_template
from conftest import CASES


def test_s11_closed_form():
    s = rf.s11_db([1e9, 2e9], [100.0, 25.0 + 0j])
    assert s == pytest.approx([20 * math.log10(1 / 3)] * 2, abs=1e-6)


def test_nf_of_source_alone_is_zero_db_at_any_temperature():
    for t in (-40, 16.85, 27, 125):
        n = math.sqrt(4 * 1.38e-23 * (t + 273.15) * 50)
        assert rf.nf_db([n], [n], t)[0] == pytest.approx(0.0, abs=1e-9)


def test_iip3_of_a_cubic():
    # y = a1 x + a3 x^3, two equal tones of amplitude A: IIP3 amplitude^2 = 4/3 |a1/a3|
    a1, a3, amp, fs, n = 10.0, -2.0, 0.01, 1e9, 1000
    t = np.arange(n) / fs
    f1, f2 = 100e6, 110e6
    x = amp * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = a1 * x + a3 * x**3
    a = rf.tone_amplitudes(y, fs, (f1, 2 * f1 - f2))
    # express in "dBm" of a 1 ohm reference: only differences matter
    p_in = 20 * math.log10(amp)
    got = rf.iip3_dbm(p_in, a[f1], a[2 * f1 - f2])
    want = 10 * math.log10(4 / 3 * abs(a1 / a3))
    assert got == pytest.approx(want, abs=0.1)


def test_incoherent_record_is_refused():
    with pytest.raises(ValueError):
        rf.tone_amplitudes(np.zeros(1000), 1e9, (100.5e6,))


def _tpad(loss_db):
    k = 10 ** (loss_db / 20)
    return 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_matched_pad_nf_equals_loss(pdk, rundir, loss_db):
    rser, rsh = _tpad(loss_db)
    temps = [16.85, 125]            # 290 K, and hot: F = 1 + (L-1) T/290
    deck = rundir / "pad.spice"
    deck.write_text(render_template(CASES / "pad_noise.spice.j2",
                                    dict(loss_db=loss_db, r_series=rser, r_shunt=rsh, temps=temps)))
    ngspice.run(deck, rundir)
    for t in temps:
        nz = ngspice.read_table(rundir / f"noise_{t}.txt")
        nf = rf.nf_db(nz["ntot"], nz["nrs"], t)
        lin = 10 ** (loss_db / 10)
        want = 10 * math.log10(1 + (lin - 1) * (t + 273.15) / 290)
        assert nf == pytest.approx([want] * len(nf), abs=0.1), f"{t} C"
        if t == 16.85:
            assert nf == pytest.approx([loss_db] * len(nf), abs=0.1)


def test_p1db_interpolates_the_one_db_drop():
    assert rf.p1db_dbm([-30, -20, -10], [10.0, 9.5, 8.5]) == pytest.approx(-15.0)
    assert math.isnan(rf.p1db_dbm([-30, -20], [10.0, 9.9]))
