"""The rows a table check names, and the peak a bandwidth is measured against, in both orders.

device_table.gate_cap_mismatches and compare.column_mismatches name the row that is farthest off
(the largest relative difference): it is planted at the first row, then at the last, with a
smaller miss at the other end. noise.enbw_hz divides by the response's peak: once at the first
sample (a one-pole low-pass), once inside the sweep (a band-pass), each against its closed form.
"""
import math

import numpy as np
import pytest

from zaslimlna import noise
from zaslimlna.compare import column_mismatches
from zaslimlna.device_table import gate_cap_mismatches
from both_orders import ORDERS

N = 6


def _off(order: str) -> np.ndarray:
    """Relative errors per row: 30 % at one end, 15 % at the other, none between."""
    e = np.zeros(N)
    e[[0, -1]] = (0.30, 0.15) if order == "worst_first" else (0.15, 0.30)
    return e


@pytest.mark.parametrize("order", ORDERS)
def test_device_table_gate_cap_worst_row_both_orders(order):
    vgs = np.linspace(0.2, 0.7, N)
    op, ov = np.linspace(1.0, 2.0, N) * 1e-15, np.full(N, 0.3e-15)
    both = op + ov
    gm_id, idw = np.linspace(20.0, 5.0, N), np.linspace(1e-7, 1e-5, N)
    t = {"path": "t.csv", "vgs_v": vgs, "gm_id_s_a": gm_id, "id_per_w_a_um": idw,
         "ft_hz": gm_id * idw / (2 * math.pi * both),            # consistent with the sum
         "cgg_ac_f_um": both * (1 + _off(order)), "cgg_op_f_um": op, "cgov_f_um": ov}
    bad = gate_cap_mismatches(t, 0.10)
    k = 0 if order == "worst_first" else N - 1
    assert bad == [f"t.csv: cgg_ac_f_um {both[k] * 1.3:.4g} F/um at vgs_v = {vgs[k]:g} against "
                   f"cgg_op_f_um + cgov_f_um {both[k]:.4g} (over 10%)"]


@pytest.mark.parametrize("order", ORDERS)
def test_compare_column_mismatch_worst_row_both_orders(order):
    committed = {"x": np.linspace(1.0, 6.0, N)}
    fresh = {"x": committed["x"] * (1 + _off(order))}
    k = 0 if order == "worst_first" else N - 1
    assert column_mismatches(fresh, committed, ["x"], 0.10) == [
        f"x: row {k}: {fresh['x'][k]:.6g} against {committed['x'][k]:.6g} (over 10%)"]


@pytest.mark.parametrize("order", ORDERS)
def test_noise_enbw_peak_both_orders(order):
    """Normalised to the peak wherever it lies: B_n of one pole is pi/2 f3; of a second-order
    band-pass H = 1/(1 + jQ(f/f0 - f0/f)), pi f0 / (2 Q)."""
    if order == "worst_first":      # the peak at the first sample
        f = np.logspace(3, 9, 601)
        mag = 3.0 / np.sqrt(1 + (f / 1e6) ** 2)
        want = math.pi / 2 * 1e6
    else:                           # the peak inside, at f0, past the low samples
        f0, q = 1e6, 2.0
        f = np.logspace(2, 10, 801)
        mag = 3.0 / np.abs(1 + 1j * q * (f / f0 - f0 / f))
        want = math.pi * f0 / (2 * q)
    assert noise.enbw_hz(f, mag) == pytest.approx(want, rel=2e-3)
