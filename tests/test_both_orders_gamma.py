"""The gm/Id peak and the shortest length of the device benches, fed in both orders.

gamma.run reads each length's Vgs sweep for its gm/Id peak, and names every target above it as
unreachable with that peak: the sweeps are written with the peak at their first row, then at the
last (no simulation: device_bench.run_deck writes nothing). gamma.typical_table prints the typical
points at the shortest length, given first or last. devices._strong_branch keeps the rows past
the subthreshold plateau (gm/Id under 99 % of its peak), the peak at the first row or later.
"""
import numpy as np
import pytest

from zaslimlna import device_bench as db, devices, gamma, spec as speclib
from zaslimlna.device_table import COLUMNS
from both_orders import ORDERS, write_table

S = db.settings()
TARGETS = [float(q) for q in S["gamma"]["gm_id_targets"]]
PEAK = 4.25            # S/A: under every target, so each is named with its length's peak


@pytest.mark.parametrize("order", ORDERS)
def test_gamma_peak_gm_id_both_orders(tmp_path, monkeypatch, order):
    monkeypatch.setattr(db, "run_deck", lambda *a, **k: None)
    temps = db.temps(speclib.load(), "short", "tt")
    peaks = {}
    for i, l_um in enumerate(S["lengths_um"]):
        peaks[l_um] = PEAK - 0.5 * i
        sweep = [peaks[l_um], 3.0, 2.0, 1.0]          # unequal, the peak at one end
        for t in temps:
            write_table(tmp_path / "run" / f"sweep_{i}_{t}.txt", vgs=np.arange(4) * 0.1,
                        gmid=sweep if order == "worst_first" else sweep[::-1])
    res = gamma.run("nfet_01v8_lvt", "tt", "short", tmp_path / "g.json", rundir=tmp_path / "run")
    assert res["points"] == []
    got = {(u["l_um"], u["temp_c"], u["gm_id_target"]): u["gm_id_peak"] for u in res["unreachable"]}
    assert got == {(l, t, q): peaks[l] for l in S["lengths_um"] for t in temps for q in TARGETS}


def _point(l_um: float, gm_id: float) -> dict:
    return {"device": "nfet_01v8_lvt", "corner": "tt", "temp_c": 27, "l_um": l_um,
            "gm_id_target": gm_id, "gm_id": gm_id, "vgs_v": 0.5, "id_a": 1e-4, "alpha": 1.0,
            "gamma_gm": 1.0 + l_um, "gamma_gd0": 1.0, "f_corner_hz": 1e5}


@pytest.mark.parametrize("order", ORDERS)
def test_gamma_typical_table_shortest_length_both_orders(order):
    lengths = [0.35, 1.0, 0.7]
    pts = [_point(l, g) for l in (lengths if order == "worst_first" else lengths[::-1])
           for g in (5.0, 20.0)]
    text = gamma.typical_table(pts)
    head, *rows = text.splitlines()
    assert head.startswith("tt 27 C, L = 0.35 um:")
    # the rows are the shortest length's: its gamma_gm is 1.35
    assert len(rows) == 2 and all("  1.35  " in r for r in rows), rows
    # the summary compares strong and weak inversion at the shortest length too
    assert "at L = 0.35 um 1.35 at gm/Id <= 7.5" in gamma._summary(pts)


def _table(gm_id: list[float]) -> dict:
    n = len(gm_id)
    t = {c: np.linspace(1.0, 2.0, n) for c in COLUMNS}
    t["vgs_v"] = np.linspace(0.1, 0.1 * n, n)
    t["gm_id_s_a"] = np.asarray(gm_id, float)
    t["path"] = "table.csv"
    return t


@pytest.mark.parametrize("order", ORDERS)
def test_devices_strong_branch_after_the_gm_id_peak_both_orders(order):
    """The peak at the first row (the whole sweep in strong inversion), then after a rising
    subthreshold part: the branch starts right after the last row within 1 % of the peak."""
    falling = [24.0, 20.0, 15.0, 10.0, 6.0]
    g = falling if order == "worst_first" else [3.0, 9.0, 17.0, 23.9, 24.0, *falling[1:]]
    br = devices._strong_branch(_table(g))
    assert list(br["gm_id_s_a"]) == falling[1:]


@pytest.mark.parametrize("order", ORDERS)
def test_gamma_corner_frequency_lowest_crossing_both_orders(order):
    """The 1/f corner: the lowest frequency where the flicker density falls to the white level,
    a later crossing (after a bump) ignored; the first crossing low in the sweep, then high."""
    f = np.logspace(0, 8, 9)                       # 1 Hz to 100 MHz, a decade a sample
    white = 1e-20
    if order == "worst_first":      # crosses between 100 Hz and 1 kHz, bumps up, crosses again
        s1f = np.array([1e-17, 1e-18, 1e-19, 1e-21, 2e-20, 1e-21, 1e-22, 1e-23, 1e-24])
        want = 10 ** (2 + 1 / 2)
    else:                           # crosses only between 1 MHz and 10 MHz
        s1f = np.array([1e-14, 1e-15, 1e-16, 1e-17, 1e-18, 1e-19, 1e-19, 1e-21, 1e-22])
        want = 10 ** (6 + 1 / 2)
    assert gamma.corner_frequency(f, s1f, white) == pytest.approx(want, rel=1e-9)
