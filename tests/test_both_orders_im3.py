"""The worse IM3 side and the second routes' largest values, fed in both orders.

IIP3 is taken from the worse (larger) of the two IM3 products, 2 f1 - f2 and 2 f2 - f1: the
bench (bench.run_two_tone), its convergence study (two_tone_study.run_variant) and the second
route (second_route.analyse) are fed records whose larger product is once the lower side, once
the upper. Nothing is simulated: the records are written as ngspice's wrdata writes them and
ngspice.run does nothing. The second route also refuses a record with a band tone left on (the
largest stray tone decides, first band point or last), and its comparison reports the largest
band-point difference wherever it lies.
"""
import math

import numpy as np
import pytest

from zaslimlna import band, bench, ngspice, rf, second_route as sr, spec as speclib, two_tone_study
from zaslimlna.errors import FlowError
from both_orders import ORDERS, write_table
from conftest import CELL

SPEC = speclib.load()
TT = bench.load_settings()["two_tone"]
A_TONE = 0.05          # V, each tone at the output
A_BIG, A_SMALL = 2e-4, 5e-5   # V, the IM3 products
SIDES = {"worst_first": (A_BIG, A_SMALL), "worst_last": (A_SMALL, A_BIG)}   # (lower, upper)


@pytest.fixture
def no_simulator(monkeypatch):
    monkeypatch.setattr(ngspice, "run", lambda deck, rundir: None)


def _two_tone(n: int, tstep: float, f1: float, f2: float, lo: float, hi: float,
              tone: float = A_TONE, extra: dict | None = None) -> tuple[np.ndarray, np.ndarray]:
    """One record (and its closing sample) of two tones and their IM3 products, on a DC level."""
    t = np.arange(n + 1) * tstep
    v = 0.6 + tone * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    v += lo * np.cos(2 * np.pi * (2 * f1 - f2) * t) + hi * np.cos(2 * np.pi * (2 * f2 - f1) * t)
    for f, a in (extra or {}).items():
        v += a * np.cos(2 * np.pi * f * t)
    return t, v


def _iip3(pin: float, a_fund: float, a_im3: float) -> float:
    """IIP3 = Pin + (P_fund - P_im3) / 2, the powers at the output in dB."""
    return pin + (20 * math.log10(a_fund) - 20 * math.log10(a_im3)) / 2


@pytest.mark.parametrize("order", ORDERS)
def test_bench_worse_im3_side_both_orders(rundir, no_simulator, order):
    lo, hi = SIDES[order]
    p = {**bench.common_params(CELL, "pre", "tt", rundir / "dut.spice", SPEC["conditions"]),
         "temps": [27], "rundir": str(rundir)}
    n = int(round(1 / TT["fbase"] / TT["tstep"]))
    t, v = _two_tone(n, TT["tstep"], TT["f1"], TT["f2"], lo, hi)
    write_table(rundir / "tran_27.txt", time=t, vo=v)
    q = bench.two_tone_params(p, TT, TT["p1_dbm"]["short"])
    n1 = int(round(1 / TT["p1_fbase"] / TT["tstep"]))
    t1 = np.arange(n1 + 1) * TT["tstep"]
    for a in q["p1_amps"]:
        write_table(rundir / f"p1_27_{a}.txt", time=t1,
                    vo=0.6 + 5 * float(a) * np.cos(2 * np.pi * TT["f_p1"] * t1))
    out = bench.run_two_tone(p, TT, rundir, "short")["27"]
    tone = out["two_tone"]
    assert (tone["a_im3_lo_v"], tone["a_im3_hi_v"]) == pytest.approx((lo, hi), rel=1e-6)
    assert tone["a_im3_v"] == pytest.approx(A_BIG, rel=1e-6)
    assert out["iip3_dbm"] == pytest.approx(_iip3(TT["pin_dbm"], A_TONE, A_BIG), abs=1e-6)


@pytest.mark.parametrize("order", ORDERS)
def test_two_tone_study_worse_im3_side_both_orders(rundir, no_simulator, order):
    lo, hi = SIDES[order]
    net = rundir / "dut.spice"
    net.write_text(f".subckt {CELL} in out vdd vss\n.ends\n")
    n = int(round(1 / TT["fbase"] / TT["tstep"]))
    t, v = _two_tone(n, TT["tstep"], TT["f1"], TT["f2"], lo, hi)
    write_table(rundir / "tran_27.txt", time=t, vo=v)
    r = two_tone_study.run_variant(CELL, net, "tt", 27, {}, rundir, view="pre")
    assert (r["a_im3_lo_v"], r["a_im3_hi_v"]) == pytest.approx((lo, hi), rel=1e-6)
    assert r["iip3_worse_dbm"] == pytest.approx(_iip3(TT["pin_dbm"], A_TONE, A_BIG), abs=1e-6)
    assert r["split_db"] == pytest.approx(20 * math.log10(A_BIG / A_SMALL), abs=1e-6)


# ---- the second route ------------------------------------------------------------------------

TSTEP = 25e-12
BAND = [0.3e9, 0.5e9, 0.9e9]          # every tone on a bin of the 10 ns gain record
P = {"tstep": TSTEP, "band_tones": BAND, "nf_ref_k": 290.0, "rs": 50.0, "gain_record": 10e-9,
     "iip3_record": 200e-9, "f1": TT["f1"], "f2": TT["f2"], "iip3_dbm": [-30.0, -20.0]}
WORST = {"s11_db": "max", "gain_db": "min", "nf_db": "max"}


def _second_route_tables(d, sides: list[tuple[float, float]], strays: dict | None = None) -> None:
    f = np.array(BAND)
    write_table(d / "sp.txt", frequency=f, s11re=[0.1, 0.2, 0.25], s11im=[0.0, 0.0, 0.05])
    write_table(d / "h.txt", frequency=f, hre=[4.0, 3.9, 3.5], him=[0.0, -0.5, -1.0])
    write_table(d / "ndut.txt", frequency=f, ndut=[5e-9, 5e-9, 6e-9])
    n = int(round(P["gain_record"] / TSTEP))
    t = np.arange(n + 1) * TSTEP
    vi = sum(1e-3 * np.cos(2 * np.pi * b * t) for b in BAND)
    write_table(d / "gain_tran.txt", time=t, vo=0.6 + 8 * vi, vi=vi, idd=np.full(n + 1, 2e-3))
    n = int(round(P["iip3_record"] / TSTEP))
    for i, (lo, hi) in enumerate(sides):
        scale = 10 ** (i * 0.5)            # 10 dB more input: tones x 3.16, IM3 x 31.6
        t, v = _two_tone(n, TSTEP, P["f1"], P["f2"], lo * scale ** 3, hi * scale ** 3,
                         tone=A_TONE * scale, extra=(strays or {}) if i == 0 else None)
        write_table(d / f"iip3_{i}.txt", time=t, vo=v)


@pytest.mark.parametrize("order", ORDERS)
def test_second_route_worse_im3_side_both_orders(rundir, order):
    """At each of the two powers, the larger IM3 product; the lower side first, then the upper."""
    lo, hi = SIDES[order]
    _second_route_tables(rundir, [(lo, hi), (lo, hi)])
    ip = sr.analyse(rundir, P, WORST)["iip3"]
    big = [20 * math.log10(A_BIG * 10 ** (1.5 * i)) for i in range(2)]
    assert ip["im3_dbv"] == pytest.approx(big, abs=1e-6)
    want = [_iip3(pin, A_TONE * 10 ** (0.5 * i), A_BIG * 10 ** (1.5 * i))
            for i, pin in enumerate(P["iip3_dbm"])]
    assert ip["iip3_dbm"] == pytest.approx(want, abs=1e-6)
    assert ip["im3_slope"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("order", ORDERS)
def test_second_route_stray_band_tone_both_orders(rundir, order):
    """A band tone left on in the IIP3 record at the first band point, then at the last (a
    smaller, harmless one at the other end): the largest decides, and the record is refused."""
    loud, quiet = 5e-4, 1e-6          # against the 1e-3 x 0.05 V = 5e-5 V the route allows
    at = BAND[0] if order == "worst_first" else BAND[-1]
    other = BAND[-1] if order == "worst_first" else BAND[0]
    _second_route_tables(rundir, [(A_BIG, A_SMALL)] * 2, strays={at: loud, other: quiet})
    with pytest.raises(FlowError, match=r"iip3_0\.txt: a band tone is still on \(0\.0005 V"):
        sr.analyse(rundir, P, WORST)


def _bands(deltas: list[float]) -> tuple[dict, dict]:
    """The first route's figures and a second route off by `deltas` at the band points."""
    f = [0.3e9, 0.6e9, 0.9e9]
    vec = {"gain_db": [18.0, 17.0, 16.0], "s11_db": [-12.0, -15.0, -14.0], "nf_db": [4.0, 4.2, 4.5]}
    first = {"band": {"f_hz": f, **vec}, **{k: band.fold(np.array(v), WORST[k])
                                            for k, v in vec.items()},
             "iip3_dbm": -3.0, "idd_ma": 2.0}
    two = {k: [x + d for x, d in zip(v, deltas)] for k, v in vec.items()}
    second = {"f_hz": f, "band": two, **{k: band.fold(np.array(v), WORST[k]) for k, v in two.items()},
              "iip3": {"iip3_dbm": [-3.0, -3.0], "im3_slope": 3.0}, "idd_ma": 2.0}
    return first, second


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("figure", sr.BAND_FIGURES)
def test_second_route_largest_band_delta_both_orders(figure, order):
    deltas = [0.9, 0.05, -0.1] if order == "worst_first" else [0.1, -0.05, -0.9]
    tol = {**{k: 0.5 for k in sr.BAND_FIGURES}, "iip3_dbm": 0.5, "im3_slope": 0.1, "idd_rel": 0.05}
    rows = {r["figure"]: r for r in sr.compare(*_bands(deltas), tol)}
    r = rows[figure]
    assert r["band_max_delta"] == pytest.approx(0.9)
    assert not r["agree"] and "band points up to 0.900" in r["why"], r


@pytest.mark.parametrize("order", ORDERS)
def test_p1db_at_the_first_compression_both_orders(order):
    """rf.p1db_dbm: the lowest input power where the gain has fallen 1 dB, not a later crossing
    after the gain recovers (expansion); the deeper drop first in the sweep, then last."""
    pin = [-30.0, -24.0, -18.0, -12.0, -6.0, 0.0]
    if order == "worst_first":      # 2 dB down at -24 dBm, recovering, then down again
        gain, want = [20.0, 18.0, 19.5, 19.6, 18.5, 17.0], -30.0 + 6.0 * 1.0 / 2.0
    else:                           # 1.5 dB down at -12 dBm, then 3 dB at 0 dBm
        gain, want = [20.0, 19.8, 19.7, 18.5, 19.9, 17.0], -18.0 + 6.0 * 0.7 / 1.2
    assert rf.p1db_dbm(pin, gain) == pytest.approx(want)
