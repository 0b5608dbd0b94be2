"""Worst over the band, in the right direction: max NF, max S11, min gain, the lowest -3 dB edge.

The bench's own analysis (bench.smallsig_figures) is fed tables written the way ngspice's wrdata
writes them, with the worst point of each band figure at a different place: NF at the low edge,
gain at the high edge, S11 mid-band. Each figure must be that point's value. The direction comes
from spec/lna.yaml's `worst` fields, which spec.py holds to each row's `dir`: a table with the gain
row's `worst` swapped (tests/cases/spec_worst_swapped.yaml) is refused, and the same swap fed
straight to the analysis moves the gain figure to the band's best point.
"""
import math

import numpy as np
import pytest

from zaslimlna import band, bench, rf, spec as speclib
from zaslimlna.errors import FlowError
from conftest import CASES

F = np.linspace(0.3e9, 0.9e9, 7)
NF_DB = np.array([6.0, 5.0, 4.5, 4.2, 4.1, 4.0, 4.05])      # worst (max) at the low edge
GAIN_DB = np.array([18.0, 18.2, 18.1, 17.6, 17.0, 16.2, 15.1])  # worst (min) at the high edge
S11_DB = np.array([-14.0, -12.0, -10.5, -9.0, -11.0, -13.0, -15.0])  # worst (max) mid-band
RS = 50.0
TEMP = 27


def _write(path, **cols):
    names = list(cols)
    n = len(next(iter(cols.values())))
    rows = [" ".join(f"{float(np.real(cols[c][i])):.9e}" for c in names) for i in range(n)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def _zin(s11_db: np.ndarray) -> np.ndarray:
    """A real input impedance above Rs whose |S11| is s11_db: (Z - R)/(Z + R) = g."""
    g = 10 ** (s11_db / 20)
    return RS * (1 + g) / (1 - g)


def _tables(d, gain_db=GAIN_DB, nf_db=NF_DB, s11_db=S11_DB):
    t = TEMP
    _write(d / f"op_{t}.txt", idd=[2.0e-3], vout=[0.6])
    z = _zin(s11_db)
    _write(d / f"ac_{t}.txt", frequency=F, gain=10 ** (gain_db / 20), zre=z, zim=np.zeros_like(z))
    fw = np.logspace(6, 10, 161)
    _write(d / f"acw_{t}.txt", frequency=fw, gainw=8.0 / np.sqrt(1 + (fw / 1.5e9) ** 2))
    # NF = 10 log10((ntot^2 - nrs^2 + nrs_ref^2) / nrs_ref^2); the source share 1 (V/rtHz, scaled)
    one = np.ones_like(F)
    _write(d / f"noise_{t}.txt", frequency=F, ntot=np.sqrt(10 ** (nf_db / 10)), nrs=one, nrs_ref=one)
    _write(d / f"psrr_{t}.txt", frequency=[1e7], asup=[1.0])
    _write(d / f"rev_{t}.txt", frequency=[0.9e9], rev=[0.1])


SETTINGS = {"f_psrr": 1e7, "f_ref_hz": 0.6e9}


def _figures(d, worst):
    return bench.smallsig_figures(d, TEMP, RS, SETTINGS, worst)


def test_spec_band_rows_fold_toward_their_limit():
    assert band.worst_of(speclib.load()) == {"nf_db": "max", "s11_db": "max", "gain_db": "min"}


def test_bench_takes_each_band_figure_at_its_worst_point(rundir):
    _tables(rundir)
    fig = _figures(rundir, band.worst_of(speclib.load()))
    assert fig["nf_db"] == pytest.approx(NF_DB[0], abs=1e-6)        # low edge
    assert fig["gain_db"] == pytest.approx(GAIN_DB[-1], abs=1e-6)   # high edge
    assert fig["s11_db"] == pytest.approx(S11_DB[3], abs=1e-6)      # mid-band
    # and the band vectors are the ones fed in, in band order
    assert fig["band"]["f_hz"] == pytest.approx(F.tolist())
    assert fig["band"]["nf_db"] == pytest.approx(NF_DB.tolist(), abs=1e-6)


def test_bench_with_worst_at_the_other_edges(rundir):
    """The same analysis with the worst points mirrored: a fold that took an edge by position
    (first or last point) instead of by value fails one of the two tests."""
    _tables(rundir, gain_db=GAIN_DB[::-1], nf_db=NF_DB[::-1], s11_db=S11_DB[::-1])
    fig = _figures(rundir, band.worst_of(speclib.load()))
    assert fig["nf_db"] == pytest.approx(NF_DB[0], abs=1e-6)        # now at the high edge
    assert fig["gain_db"] == pytest.approx(GAIN_DB[-1], abs=1e-6)   # now at the low edge
    assert fig["s11_db"] == pytest.approx(S11_DB[3], abs=1e-6)


def test_swapped_worst_field_is_refused_by_the_loader():
    with pytest.raises(FlowError, match=r"spec_worst_swapped.yaml.*gain_db.*worst must be min"):
        speclib.load(CASES / "spec_worst_swapped.yaml")


def test_swapped_worst_fed_to_the_analysis_takes_the_best_point(rundir):
    """What the loader guards against: gain folded with max reports the band's best gain."""
    _tables(rundir)
    worst = {**band.worst_of(speclib.load()), "gain_db": "max", "nf_db": "min"}
    fig = _figures(rundir, worst)
    assert fig["gain_db"] == pytest.approx(GAIN_DB.max(), abs=1e-6)
    assert fig["nf_db"] == pytest.approx(NF_DB.min(), abs=1e-6)
    assert fig["gain_db"] - GAIN_DB.min() > 3.0     # a 3 dB error the check would never see


def test_worst_of_a_band_with_nan_is_nan():
    assert math.isnan(band.fold([4.0, float("nan"), 5.0], "max"))
    with pytest.raises(FlowError, match="min or max"):
        band.fold([1.0], "mean")


# ---- the upper -3 dB edge: the lowest crossing above the reference ----------------------------

def _db_to_mag(db):
    return 10 ** (np.asarray(db) / 20)


def test_upper_edge_is_the_lowest_crossing_not_the_last():
    # a response that dips 4 dB near 1.3 GHz, recovers (peaking), then rolls off near 3 GHz
    f = np.array([0.3, 0.6, 1.0, 1.2, 1.3, 1.4, 1.6, 2.0, 2.5, 3.0, 3.5, 4.0]) * 1e9
    g = np.array([0, 0, -1, -2.5, -4, -2.5, -1, -0.5, -2, -4, -8, -12])
    edge = rf.upper_edge_hz(f, _db_to_mag(g), 0.6e9) / 1e9
    assert 1.2 < edge < 1.3, edge                        # between 1.2 (-2.5 dB) and 1.3 (-4 dB)
    assert edge == pytest.approx(10 ** (np.log10(1.2) + 0.5 / 1.5 * np.log10(1.3 / 1.2)), rel=1e-9)


def test_upper_edge_nan_when_never_crossed_and_refuses_a_reversed_sweep():
    f = np.array([0.3, 0.6, 1.0, 2.0]) * 1e9
    assert math.isnan(rf.upper_edge_hz(f, _db_to_mag([0, 0, -1, -2.9]), 0.6e9))
    with pytest.raises(ValueError, match="increasing"):
        rf.upper_edge_hz(f[::-1], _db_to_mag([-4, -1, 0, 0]), 0.6e9)
