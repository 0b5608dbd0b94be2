"""The noise library against closed form, to 0.1 dB, and resistive circuits in ngspice.

Every comparison goes through noise.within_db / within_db_ratio, and each has a companion
reject: the same comparison with the expected value moved 0.15 dB either way must fail.
"""
import math

import numpy as np
import pytest

from zaslimlna import ngspice, noise
from zaslimlna.netlist import render_template
from conftest import CASES

MOVE_DB = 0.15
T_HOT = 125 + noise.KELVIN


def assert_db(got_db, want_db):
    assert noise.within_db(got_db, want_db), f"{got_db} dB vs {want_db} dB"
    for d in (MOVE_DB, -MOVE_DB):
        assert not noise.within_db(got_db, np.asarray(want_db) + d), f"moved {d} dB still passes"


def assert_ratio(got, want):
    assert noise.within_db_ratio(got, want), f"{got} vs {want}: {10 * np.log10(got / want)} dB"
    for d in (MOVE_DB, -MOVE_DB):
        assert not noise.within_db_ratio(got, want * 10 ** (d / 10)), f"moved {d} dB still passes"


def _tpad(loss_db):
    """Series and shunt resistors of a 50 ohm matched T-pad."""
    k = 10 ** (loss_db / 20)
    return 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)


def test_kt_closed_form():
    assert_db(noise.kt_dbm(noise.T0), 10 * math.log10(noise.K_BOLTZMANN * 290 / 1e-3))
    assert_db(noise.kt_dbm(noise.T0), -173.975)
    assert_db(noise.kt_dbm(T_HOT), -172.60)
    assert_db(noise.kt_dbm(noise.T0, 1e6), -113.975)


def test_noise_factor_conversions_closed_form():
    assert_db(noise.factor_to_db(2.0), 3.0103)
    assert_ratio(noise.db_to_factor(3.0103), 2.0)
    assert_ratio(noise.noise_temperature_k(2.0), 290.0)
    assert_ratio(noise.noise_temperature_k(1.5, t_ref=100.0), 50.0)


def test_friis_closed_form():
    # NF 2 dB with 10 dB of available gain, then NF 10 dB: 1.5849 + 9/10
    f = noise.friis([noise.db_to_factor(2.0), 10.0], [10.0])
    assert_ratio(f, 2.4849)
    # cold matched pads in cascade: L1 + (L2 - 1) L1 = L1 L2, the total loss
    f = noise.friis([noise.pad_factor(3.0), noise.pad_factor(6.0)], [noise.pad_gain(3.0)])
    assert_db(noise.factor_to_db(f), 9.0)
    # a hot pad: F = 1 + (L - 1) T / T0
    assert_ratio(noise.pad_factor(10.0, T_HOT), 1 + 9 * T_HOT / 290)


def test_friis_refuses_bad_stages():
    with pytest.raises(ValueError, match="gains"):
        noise.friis([2.0, 3.0, 4.0], [10.0])
    with pytest.raises(ValueError, match="below 1"):
        noise.friis([0.9, 2.0], [10.0])
    with pytest.raises(ValueError, match="positive"):
        noise.friis([2.0, 2.0], [0.0])
    with pytest.raises(ValueError, match="no stages"):
        noise.friis([], [])


def test_within_refuses_nan_and_nonpositive():
    assert not noise.within_db(float("nan"), 0.0)
    with pytest.raises(ValueError, match="positive"):
        noise.within_db_ratio(0.0, 1.0)


def test_enbw_counts_the_tails():
    # two-pole Butterworth sampled over two decades only: ENBW = fc (pi/4) / sin(pi/4)
    fc = 1e6
    f = np.logspace(5, 7, 101)
    mag = 1 / np.sqrt(1 + (f / fc) ** 4)
    want = fc * (math.pi / 4) / math.sin(math.pi / 4)
    assert_ratio(noise.enbw_hz(f, mag), want)
    # without the extrapolated tails the same samples miss the 0.1 fc below the sweep
    assert not noise.within_db_ratio(np.trapezoid(mag**2, f), want)


def test_enbw_refuses_bad_input():
    f = np.logspace(0, 2, 10)
    with pytest.raises(ValueError, match="shape"):
        noise.enbw_hz(f, np.ones(9))
    with pytest.raises(ValueError, match="at least 3"):
        noise.enbw_hz([1.0, 2.0], [1.0, 0.5])
    with pytest.raises(ValueError, match="increasing"):
        noise.enbw_hz([1.0, 3.0, 2.0], [1.0, 0.5, 0.2])
    # one pole swept only to its corner: |H|^2 still falls slower than 1/f, the tail diverges
    with pytest.raises(ValueError, match="high tail"):
        noise.enbw_hz(f, 1 / np.sqrt(1 + (f / 100.0) ** 2))


def _half_power_hz(f, mag):
    """Where |H|^2 first falls to half its peak, interpolated in log f and dB between samples."""
    g = 20 * np.log10(mag / mag.max())
    half = -10 * math.log10(2)
    i = np.nonzero(g < half)[0][0]
    return 10 ** np.interp(half, [g[i], g[i - 1]], np.log10([f[i], f[i - 1]]))


def test_enbw_of_rc_lowpass_in_ngspice(pdk, rundir):
    r, caps = 1e3, (1.59e-12, 15.9e-12)
    f3 = [1 / (2 * math.pi * r * c) for c in caps]   # only to place the sweep
    deck = rundir / "rc.spice"
    deck.write_text(render_template(CASES / "rc_lowpass_ac.spice.j2", dict(
        sections=[dict(r=r, c=c) for c in caps], per_decade=50,
        f_start=f"{min(f3) / 1000:.4g}", f_stop=f"{max(f3) * 1000:.4g}")))
    ngspice.run(deck, rundir)
    ac = ngspice.read_table(rundir / "ac.txt")
    enbw = []
    for i, c in enumerate(caps, start=1):
        f, mag = ac["frequency"], ac[f"h{i}"]
        b = noise.enbw_hz(f, mag)                   # from the simulated curve, not the formula
        assert_ratio(b, math.pi / 2 * _half_power_hz(f, mag))
        assert_ratio(b, 1 / (4 * r * c))
        enbw.append(b)
    assert_ratio(enbw[0] / enbw[1], 10.0)   # a decade apart, as the capacitors are


def test_nf_of_source_alone_is_zero_db_at_any_temperature():
    for t in (-40, 16.85, 27, 125):
        n = math.sqrt(4 * noise.K_BOLTZMANN * (t + noise.KELVIN) * 50)
        assert_db(noise.nf_db([n], [n], t), 0.0)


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
        nf = noise.nf_db(nz["ntot"], nz["nrs"], t)
        assert_db(nf, noise.factor_to_db(noise.pad_factor(loss_db, t + noise.KELVIN)))
        if t == 16.85:
            assert_db(nf, loss_db)


def test_two_pad_cascade_matches_friis(pdk, rundir):
    losses, temp_c = (3.0, 6.0), 16.85          # the circuit, so the source, at 290 K
    t_circ = temp_c + noise.KELVIN
    pad_temps = {"cold": (t_circ, t_circ), "hot": (t_circ, T_HOT)}   # hot: the second pad
    cases = [dict(name=name, pads=[dict(r_series=_tpad(loss)[0], r_shunt=_tpad(loss)[1],
                                        dtemp=f"{t - t_circ:.6g}")
                                   for loss, t in zip(losses, temps)])
             for name, temps in pad_temps.items()]
    deck = rundir / "cascade.spice"
    deck.write_text(render_template(CASES / "pad_cascade_noise.spice.j2",
                                    dict(cases=cases, temp_c=temp_c)))
    ngspice.run(deck, rundir)
    nf = {}
    for name, temps in pad_temps.items():
        nz = ngspice.read_table(rundir / f"noise_{name}.txt")
        nf[name] = noise.nf_db(nz["ntot"], nz["nrs"], temp_c)
        want = noise.friis([noise.pad_factor(loss, t) for loss, t in zip(losses, temps)],
                           [noise.pad_gain(losses[0])])
        assert_db(nf[name], noise.factor_to_db(want))
    assert_db(nf["cold"], sum(losses))                 # cold: NF is the total loss
    assert not noise.within_db(nf["hot"], nf["cold"])  # the hot pad is seen


def test_shot_noise_of_one_milliamp_is_the_notes_18_pa():
    # the notes' reference point: about 18 pA/sqrt(Hz) at 1 mA; 2qI is 17.9 pA/sqrt(Hz)
    assert_ratio(noise.shot_noise_a2_hz(1e-3), (17.9e-12) ** 2)
