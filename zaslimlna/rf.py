"""RF figures from simulator vectors: S11 (scikit-rf), NF (standard definition), IIP3 (coherent FFT)."""
import numpy as np
import skrf

T0 = 290.0  # K, the standard noise temperature of the source
KELVIN = 273.15


def s11_db(freq_hz, zin, z0: float = 50.0) -> np.ndarray:
    """|S11| in dB of a one-port with input impedance zin, through scikit-rf."""
    f = skrf.Frequency.from_f(np.asarray(freq_hz, float), unit="hz")
    net = skrf.Network(frequency=f, z=np.asarray(zin, complex).reshape(-1, 1, 1), z0=z0)
    return net.s_db[:, 0, 0]


def nf_db(onoise_total, onoise_source, temp_c: float) -> np.ndarray:
    """NF from .noise output densities (V/sqrt(Hz)) with the source resistor's share separated.

    The simulator's source resistor is at the circuit temperature; the standard definition
    puts the source at 290 K. Replace its share with the 290 K share, and divide by it:
        F = (N_tot - N_rs(T) + N_rs(290)) / N_rs(290),  N_rs(290) = N_rs(T) * 290 / T.
    """
    nrs = np.asarray(onoise_source, float)
    return nf_db_referred(onoise_total, nrs, nrs * np.sqrt(T0 / (temp_c + KELVIN)))


def nf_db_referred(onoise_total, onoise_source, onoise_source_ref) -> np.ndarray:
    """The same with the source's share at the reference temperature given as a density (the
    bench deck computes it, so the deck shows the reference temperature it used)."""
    ntot = np.asarray(onoise_total, float) ** 2
    nrs_t = np.asarray(onoise_source, float) ** 2
    nrs_ref = np.asarray(onoise_source_ref, float) ** 2
    return 10 * np.log10((ntot - nrs_t + nrs_ref) / nrs_ref)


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
    """First frequency above f_ref where the gain falls 3 dB below its value at f_ref; nan if none."""
    f = np.asarray(freq_hz, float)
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
