"""Noise arithmetic: kTB, noise bandwidth, noise factor/figure/temperature, Friis, resistive pads.

The equations of the notes (RF Integrated Circuits: Notes, Unit 3) are images that
were lost in the text copy; each one used here is derived again in the comment beside it.
"""
import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K, exact since the 2019 SI
Q_ELECTRON = 1.602176634e-19  # C, exact since the 2019 SI
T0 = 290.0                  # K, the standard reference temperature of the source
KELVIN = 273.15


def kt_dbm(temp_k: float, bw_hz: float = 1.0) -> float:
    """Available thermal noise power kTB of a resistor at temp_k over bw_hz, in dBm.

    Derived again here (the notes' equation is an image): the open-circuit noise of R is
    e_n^2 = 4kTRB; into a matched load R half of e_n appears across the load, so the power
    delivered is (e_n/2)^2 / R = e_n^2 / (4R) = kTB, independent of R (-173.98 dBm/Hz at 290 K).
    """
    if temp_k <= 0 or bw_hz <= 0:
        raise ValueError(f"kT needs a positive temperature and bandwidth, got {temp_k} K, {bw_hz} Hz")
    return float(10 * np.log10(K_BOLTZMANN * temp_k * bw_hz / 1e-3))


def shot_noise_a2_hz(i_dc: float) -> float:
    """One-sided shot-noise density 2 q I of a DC current crossing a barrier, A^2/Hz.

    Derived again here (the notes' equation is an image): carriers crossing independently
    form a Poisson train of charge q at rate I/q; its current spectrum above DC is flat at
    2 q^2 (I/q) = 2 q I one-sided (about 18 pA/sqrt(Hz) at 1 mA, the notes' reference point).
    The gamma fit uses it as the weak-inversion limit of the channel noise.
    """
    return 2 * Q_ELECTRON * abs(i_dc)


def _power_law(f_a, y_a, f_b, y_b) -> float:
    """Exponent p of y = y_a (f/f_a)^p through two samples."""
    return float(np.log(y_b / y_a) / np.log(f_b / f_a))


def enbw_hz(freq_hz, mag) -> float:
    """Equivalent noise bandwidth of a response given as |H(f)| samples, in Hz.

    Derived again here (the notes' equation is an image): the brick-wall filter of height
    |H_pk|^2 that passes the same noise power as H from white noise has the width
        B_n = (1 / |H_pk|^2) * integral_0^inf |H(f)|^2 df
    (for one pole, |H|^2 = 1/(1+(f/f3)^2) integrates to f3*pi/2 = 1/(4RC)).
    Inside the samples: trapezoid (log-spaced samples are fine). Outside: |H|^2 extrapolated
    as a power law y0 (f/f0)^p fitted to the two outermost samples each side, integrated in
    closed form: below f0, y0 f0 / (p+1) (y0 f0 when flat); above fn, yn fn / (-p-1).
    """
    f = np.asarray(freq_hz, float)
    y = np.asarray(mag, float) ** 2
    if f.ndim != 1 or f.shape != y.shape:
        raise ValueError(f"enbw: frequency and |H| differ in shape: {f.shape} vs {y.shape}")
    if len(f) < 3:
        raise ValueError(f"enbw: needs at least 3 samples, got {len(f)}")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ValueError("enbw: frequencies must be positive and strictly increasing")
    if not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise ValueError("enbw: |H| must be finite and positive (the tails fit a power law)")
    inside = float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(f)))
    p_lo = _power_law(f[0], y[0], f[1], y[1])
    if p_lo <= -1:
        raise ValueError(f"enbw: |H|^2 rises toward DC as f^{p_lo:.2f}: the low tail diverges")
    p_hi = _power_law(f[-2], y[-2], f[-1], y[-1])
    if p_hi >= -1:
        raise ValueError(f"enbw: |H|^2 falls only as f^{p_hi:.2f} at the top of the sweep, not "
                         "faster than 1/f: the high tail diverges (sweep higher)")
    low = y[0] * f[0] / (p_lo + 1)
    high = y[-1] * f[-1] / (-p_hi - 1)
    return (low + inside + high) / float(y.max())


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


def factor_to_db(f):
    """Noise figure (dB) of a noise factor: NF = 10 log10 F."""
    return 10 * np.log10(f)


def db_to_factor(nf_db):
    """Noise factor of a noise figure in dB."""
    return 10 ** (np.asarray(nf_db, float) / 10)


def noise_temperature_k(f, t_ref: float = T0):
    """Noise temperature of a noise factor: T_N = (F - 1) T_ref.

    Derived again here (the notes' equation is an image): T_N is the rise of the source
    temperature that explains all the output noise, so F = k(T_ref + T_N)B G / (k T_ref B G)
    = 1 + T_N / T_ref.
    """
    return (np.asarray(f, float) - 1) * t_ref


def friis(factors, gains) -> float:
    """Noise factor of a cascade: F = F1 + (F2-1)/G1 + (F3-1)/(G1 G2) + ...

    factors and available power gains are linear ratios; gains[i] belongs to stage i, and
    the last stage's gain is not needed (len(gains) >= len(factors) - 1).
    Derived again here: stage i adds (F_i - 1) k T0 B at its input, which reaches the cascade
    input divided by the available gain of the stages before it.
    """
    fs = [float(x) for x in factors]
    gs = [float(x) for x in gains]
    if not fs:
        raise ValueError("friis: no stages")
    if len(gs) < len(fs) - 1:
        raise ValueError(f"friis: {len(fs)} stages need at least {len(fs) - 1} gains, got {len(gs)}")
    if any(x < 1 for x in fs):
        raise ValueError(f"friis: a noise factor below 1 is not physical: {fs}")
    if any(g <= 0 for g in gs):
        raise ValueError(f"friis: available gains must be positive ratios: {gs}")
    total, g_before = fs[0], 1.0
    for f_i, g_prev in zip(fs[1:], gs):
        g_before *= g_prev
        total += (f_i - 1) / g_before
    return total


def pad_gain(loss_db: float) -> float:
    """Available power gain of a matched attenuator of loss_db: 1/L."""
    return 10 ** (-loss_db / 10)


def pad_factor(loss_db: float, temp_k: float = T0) -> float:
    """Noise factor of a matched resistive attenuator of loss L at physical temperature temp_k.

    Derived again here: with the source also at T, the whole is one matched resistive port at
    T, whose available output noise is k T B; the source's share passes the pad as k T B / L,
    so the pad's own share is k T B (1 - 1/L). With the source at T0 instead it brings
    k T0 B / L, and
        F = (k T0 B / L + k T B (1 - 1/L)) / (k T0 B / L) = 1 + (L - 1) T / T0.
    """
    lin = 10 ** (loss_db / 10)
    return 1 + (lin - 1) * temp_k / T0


def within_db(got_db, want_db, tol_db: float = 0.1) -> bool:
    """Whether every got_db is within tol_db of want_db (the one comparison the tests use)."""
    d = np.abs(np.asarray(got_db, float) - np.asarray(want_db, float))
    return bool(d.size > 0 and np.all(d <= tol_db))   # NaN compares False: refused


def within_db_ratio(got, want, tol_db: float = 0.1) -> bool:
    """The same for power-like linear quantities (ENBW, noise factor): 10 log10(got / want)."""
    g = np.asarray(got, float)
    w = np.asarray(want, float)
    if np.any(g <= 0) or np.any(w <= 0):
        raise ValueError(f"within_db_ratio: power-like quantities must be positive: {got}, {want}")
    return within_db(10 * np.log10(g / w), 0.0, tol_db)
