"""Low-frequency noise-factor bounds of the rival input stages, from the notes' noise theory.

The notes (2.2, "LNA topologies: power match versus noise match") give the bounds as images;
they are derived again here. Common ground: noise factor by the notes' 1.5 method, the
short-circuit (here: output) noise of every source referred to that of the source resistance;
the source at T0 = 290 K (standard definition), the circuit's own sources at the circuit
temperature T, so each of their terms carries T/T0. Drain noise 4 k T gamma_gm gm (notes 1.2,
fitted gamma of params/devices/gamma.yaml), resistor noise 4 k T / R. "Low frequency": the
coupling capacitors are shorts, the device capacitances open, so no gate noise, no Miller, no
loss in the coupling dividers; every noise source left out (induced gate noise, bias
resistors, substrate and gate resistance, 1/f) only adds, and every capacitance only lowers
the gain from the source: the simulated NF must sit above the bound.

Shunt-feedback inverter (lna_fb): source Rs (G = 1/Rs) into node x, feedback Rf (Gf) from x to
the output y, transconductance Gm = gmn + gmp from x to y (inverting), output conductance go
(gdsn + gdsp, plus any load conductance). Nodal equations with noise currents i_s (Rs, into x),
i_f (Rf, from x to y) and i_d (drains, from y to ground):
    x:  i_s - i_f = (G + Gf) vx - Gf vy
    y:  i_f - i_d = (Gm - Gf) vx + (go + Gf) vy
With D = go + Gf and K = G + Gf - Gf (Gf - Gm) / D:
    vx = (i_s - i_f go/D - i_d Gf/D) / K,   vy = ((Gf - Gm) vx + i_f - i_d) / D
so the transfers to vy are H_s = (Gf - Gm)/(D K), H_f = (1 - H_s go)/D, H_d = -(1 + H_s Gf)/D, and
    F = 1 + (T/T0) (H_f^2 Gf + H_d^2 (gamma_n gmn + gamma_p gmp)) / (H_s^2 G).
For go -> 0 and Gm >> Gf this is the familiar 1 + Rs/Rf (1 + 1/(Gm Rs))^2 + gamma/(Gm Rs) (1 + Rs/Rf)^2.
"""
import math

import numpy as np

from ..noise import T0


def shunt_feedback_factor(rs: float, rf: float, gmn: float, gmp: float, go: float,
                          gamma_n: float, gamma_p: float, temp_k: float) -> float:
    """Noise factor (linear) of the shunt-feedback inverter at low frequency."""
    g, gf = 1 / rs, 1 / rf
    gm = gmn + gmp
    d = go + gf
    k = g + gf - gf * (gf - gm) / d
    h_s = (gf - gm) / (d * k)
    h_f = (1 - h_s * go) / d
    h_d = -(1 + h_s * gf) / d
    own = h_f ** 2 * gf + h_d ** 2 * (gamma_n * gmn + gamma_p * gmp)
    return 1 + (temp_k / T0) * own / (h_s ** 2 * g)


def shunt_feedback_factor_nodal(rs: float, rf: float, gmn: float, gmp: float, go: float,
                                gamma_n: float, gamma_p: float, temp_k: float) -> float:
    """The same by solving the two-node admittance matrix numerically for each source: the
    second route that the closed form above is tested against."""
    g, gf, gm = 1 / rs, 1 / rf, gmn + gmp
    y = np.array([[g + gf, -gf], [gm - gf, go + gf]])
    out = {}
    for name, inj in (("s", (1, 0)), ("f", (-1, 1)), ("d", (0, -1))):
        out[name] = np.linalg.solve(y, np.array(inj, float))[1]
    own = out["f"] ** 2 * gf + out["d"] ** 2 * (gamma_n * gmn + gamma_p * gmp)
    return 1 + (temp_k / T0) * own / (out["s"] ** 2 * g)


def db(f: float) -> float:
    return 10 * math.log10(f)
