"""Low-frequency noise-factor bounds of the rival input stages, from the notes' noise theory.

RF Integrated Circuits: Notes, Unit 3 (section 2.2, "LNA topologies: power match versus noise
match") gives the bounds as images; they are derived again here. Common ground: noise factor by
the method of the notes' section 1.5, the short-circuit (here: output) noise of every source
referred to that of the source resistance;
the source at T0 = 290 K (standard definition), the circuit's own sources at the circuit
temperature T, so each of their terms carries T/T0. Drain noise 4 k T gamma_gm gm (section 1.2,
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


# ---- common source with a shunt input termination (lna_cs) -----------------------------------
# Source Rs (at T0) and the shunt termination R1 (at T) meet at the gate node x; the stage's
# transconductance Gm (one device, or an inverter's gmn + gmp) drives the output y, whose
# conductance go (device gds, load resistors: noise 4 k T go_noisy) sets the gain. Every
# source's share reaches y through the same Gm, so it is enough to refer each to x:
#   source: v = e_s R1/(Rs + R1) = e_s Rp/Rs, Rp = Rs || R1, density 4 k T0 Rs (Rp/Rs)^2
#   R1:     v = i_1 Rp, 4 k T/R1 Rp^2
#   drains: v = i_d/Gm, 4 k T (gamma_n gmn + gamma_p gmp)/Gm^2
#   load:   v = i_l/Gm, 4 k T g_load/Gm^2 (resistors at the output; device gds is noiseless here)
# F = 1 + (T/T0) [Rs/R1 + (gamma_n gmn + gamma_p gmp + g_load) Rs/(Gm^2 Rp^2)];
# with R1 = Rs, one device, no load noise: F = 2 + 4 gamma_gm/(gm Rs) at T = T0, the notes'
# bound (their gamma/alpha is gamma_gm, the fitted Sid/(4 k T gm)).

def cs_shunt_factor(rs: float, r1: float, gmn: float, gmp: float, gamma_n: float,
                    gamma_p: float, temp_k: float, g_load: float = 0.0) -> float:
    """Noise factor (linear) of a CS stage behind a shunt termination R1, low frequency."""
    gm = gmn + gmp
    rp = rs * r1 / (rs + r1)
    own = rs / r1 + (gamma_n * gmn + gamma_p * gmp + g_load) * rs / (gm * gm * rp * rp)
    return 1 + (temp_k / T0) * own


def cs_shunt_factor_nodal(rs: float, r1: float, gmn: float, gmp: float, gamma_n: float,
                          gamma_p: float, temp_k: float, g_load: float = 0.0,
                          go: float = 1e-3) -> float:
    """The same by a two-node solve (gate x, output y with conductance go): the second route."""
    g, g1, gm = 1 / rs, 1 / r1, gmn + gmp
    y = np.array([[g + g1, 0.0], [gm, go]])
    out = {}
    for name, inj in (("s", (1, 0)), ("r1", (1, 0)), ("d", (0, -1)), ("l", (0, -1))):
        out[name] = np.linalg.solve(y, np.array(inj, float))[1]
    own = (out["r1"] ** 2 * g1 + out["d"] ** 2 * (gamma_n * gmn + gamma_p * gmp)
           + out["l"] ** 2 * g_load)
    return 1 + (temp_k / T0) * own / (out["s"] ** 2 * g)


# ---- common gate, 1/gm matched (lna_cg) ------------------------------------------------------
# Source Rs into the device's source node x, also loaded by the bias path to ground (RB, noise
# 4 k T/RB; a current-source bias adds its own drain noise as `g_bias_noise` = gamma gm of that
# device); the device's channel (gate at AC ground) takes gs = gm + gmb from x and delivers it to
# the output y, loaded by go_load (its resistors' noise 4 k T go_load). Channel noise i_d flows
# drain to source inside the device. Low frequency, ro of the CG device infinite: a finite ro
# feeds part of the channel noise back to the source node and lowers F slightly (a nodal solve:
# 0.07 dB at gm ro = 60, 0.15 dB at 27), less than what the bound leaves out (a current-sink
# bias's noise, gate noise), so the simulated NF stays above it (tests/test_nf_bound.py holds
# that at every corner-temperature CI runs). Nodal equations (currents into the node):
#   x:  i_s - i_b + i_d = (G + GB + gs) vx           (the channel current gs vx leaves x)
#   y:  -i_d - i_l = -gs vx + go_load vy      ->  vy = (gs vx - i_d - i_l)/go_load
# The drain noise reaches y as i_d (gs/(G + GB + gs) - 1)/go_load = -i_d (G + GB)/(...)/go_load,
# the source as i_s gs/(G + GB + gs)/go_load:
# F = 1 + (T/T0) [GB/G + gamma_gm gm (G + GB)^2/(gs^2 G) + (g_bias_noise)/G
#                 + go_load (G + GB + gs)^2/(gs^2 G)]
# With GB = 0, gmb = 0, no load noise and gm = G: F = 1 + gamma_gm (T/T0), the notes' 1 + gamma/alpha.

def cg_factor(rs: float, gm: float, gamma_gm: float, temp_k: float, gmb: float = 0.0,
              rb: float = math.inf, g_bias_noise: float = 0.0, go_load: float = 0.0) -> float:
    """Noise factor (linear) of a common-gate stage at low frequency."""
    g, gb, gs = 1 / rs, 1 / rb, gm + gmb
    tot = g + gb + gs
    own = (gb / g + gamma_gm * gm * (g + gb) ** 2 / (gs * gs * g) + g_bias_noise / g
           + go_load * tot * tot / (gs * gs * g))
    return 1 + (temp_k / T0) * own


def cg_factor_nodal(rs: float, gm: float, gamma_gm: float, temp_k: float, gmb: float = 0.0,
                    rb: float = math.inf, g_bias_noise: float = 0.0, go_load: float = 0.0) -> float:
    """The same by a two-node solve: the second route."""
    g, gb, gs = 1 / rs, 1 / rb, gm + gmb
    gl = go_load if go_load > 0 else 1e-3       # the load only scales every transfer alike
    y = np.array([[g + gb + gs, 0.0], [-gs, gl]])
    out = {}
    for name, inj in (("s", (1, 0)), ("b", (-1, 0)), ("d", (1, -1)), ("l", (0, -1))):
        out[name] = np.linalg.solve(y, np.array(inj, float))[1]
    own = (out["b"] ** 2 * (gb + g_bias_noise) + out["d"] ** 2 * gamma_gm * gm
           + out["l"] ** 2 * go_load)
    return 1 + (temp_k / T0) * own / (out["s"] ** 2 * g)
