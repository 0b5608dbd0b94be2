"""RF figures from simulator vectors: S11 (scikit-rf), IIP3 and P1dB (coherent FFT); NF is in noise.py."""
import numpy as np
import skrf


def s11_db(freq_hz, zin, z0: float = 50.0) -> np.ndarray:
    """|S11| in dB of a one-port with input impedance zin, through scikit-rf."""
    f = skrf.Frequency.from_f(np.asarray(freq_hz, float), unit="hz")
    net = skrf.Network(frequency=f, z=np.asarray(zin, complex).reshape(-1, 1, 1), z0=z0)
    return net.s_db[:, 0, 0]


def available_dbm_to_emf(p_dbm: float, r: float = 50.0) -> float:
    """Open-circuit amplitude of a source of resistance r whose available power is p_dbm."""
    p_w = 1e-3 * 10 ** (p_dbm / 10)
    return float(np.sqrt(8 * r * p_w))


def tone_amplitudes(samples, fs: float, freqs) -> dict:
    """Amplitudes of the given tones from a coherent record (integer periods, rectangular window)."""
    x = np.asarray(samples, float)
    n = len(x)
    spec = np.fft.rfft(x) / n * 2
    out = {}
    for f in freqs:
        k = f * n / fs
        kr = int(round(k))
        if abs(k - kr) > 1e-6:
            raise ValueError(f"tone {f} Hz is not on an FFT bin (record not coherent)")
        out[f] = float(abs(spec[kr]))
    return out


def iip3_dbm(pin_dbm: float, a_fund: float, a_im3: float) -> float:
    """Input IP3 from one two-tone point: IIP3 = Pin + (P_fund - P_im3) / 2 (dB)."""
    return pin_dbm + (20 * np.log10(a_fund) - 20 * np.log10(a_im3)) / 2


def upper_edge_hz(freq_hz, gain, f_ref: float) -> float:
    """The lowest frequency above f_ref where the gain falls 3 dB below its value at f_ref (a
    response that dips, recovers and falls again has its edge at the dip); nan if none."""
    f = np.asarray(freq_hz, float)
    if np.any(np.diff(f) <= 0):
        # np.interp and "first above f_ref" both assume it: a reversed sweep would give the highest
        raise ValueError("upper_edge_hz: the frequencies must be strictly increasing")
    g = 20 * np.log10(np.asarray(gain, float))
    gref = np.interp(f_ref, f, g)
    above = f > f_ref
    fa, ga = f[above], g[above]
    below = np.nonzero(ga < gref - 3.0)[0]
    if len(below) == 0:
        return float("nan")
    i = below[0]
    if i == 0:
        return float(fa[0])
    # interpolate in log frequency between the straddling points
    x0, x1 = np.log10(fa[i - 1]), np.log10(fa[i])
    y0, y1 = ga[i - 1], ga[i]
    return float(10 ** (x0 + (gref - 3.0 - y0) * (x1 - x0) / (y1 - y0)))


def p1db_dbm(pin_dbm, gain_db) -> float:
    """Input 1 dB compression point: where the gain falls 1 dB below its small-signal (first) value.

    Linear interpolation between the straddling sweep points; nan if the sweep never compresses.
    """
    p = np.asarray(pin_dbm, float)
    g = np.asarray(gain_db, float)
    drop = g[0] - g
    idx = np.nonzero(drop >= 1.0)[0]
    if len(idx) == 0:
        return float("nan")
    i = idx[0]
    return float(p[i - 1] + (1.0 - drop[i - 1]) * (p[i] - p[i - 1]) / (drop[i] - drop[i - 1]))
