"""The RF library against closed form: S11, IIP3, P1dB (the noise figures are in test_noise.py)."""
import math

import numpy as np
import pytest

from zaslimlna import rf


def test_s11_closed_form():
    s = rf.s11_db([1e9, 2e9], [100.0, 25.0 + 0j])
    assert s == pytest.approx([20 * math.log10(1 / 3)] * 2, abs=1e-6)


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


def test_p1db_interpolates_the_one_db_drop():
    assert rf.p1db_dbm([-30, -20, -10], [10.0, 9.5, 8.5]) == pytest.approx(-15.0)
    assert math.isnan(rf.p1db_dbm([-30, -20], [10.0, 9.9]))
