"""Polyphase least-squares fit of the DAC's sampled output (design review R2, R4, R5)."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from finstep import codes

R = codes.R
L = codes.L
T = codes.T
DT = codes.DT
LSB_V = 1.96e-3       # 1 LSB differential, nominal (the specification): used for b and every LSB figure
COND_MAX = 100.0      # design review R5
MIN_ROWS = 195        # rows per phase
HALF_POWER = 1 / np.sqrt(2)


class FitError(Exception):
    """A fit that cannot give a figure: too few rows, an ill-conditioned phase, no -3 dB point."""


def normalised(code):
    return (np.asarray(code, dtype=float) - 127.5) / 127.5


def p2(x):
    return (3 * x ** 2 - 1) / 2


def p3(x):
    return (5 * x ** 3 - 3 * x) / 2


def lags(values, rows, memory=L):
    """Columns values[j - m], m = 0 .. memory - 1, for the rows j."""
    rows = np.asarray(rows)
    if rows.min() - (memory - 1) < 0:
        raise FitError(f"row {rows.min()} has no history of {memory} symbols in the applied stream")
    return np.stack([values[rows - m] for m in range(memory)], axis=1)


def _check(y, stream, rows):
    y = np.asarray(y, dtype=float)
    if y.ndim != 2 or y.shape[1] != R:
        raise FitError(f"samples must be windows of {R} phases, got shape {y.shape}")
    rows = np.asarray(rows)
    if rows.max() >= len(y) or rows.max() >= len(stream):
        raise FitError("the fitted rows run past the record or the stream")
    return y, np.asarray(stream), rows


def db(ratio):
    return 10 * np.log10(max(float(ratio), 1e-30))


@dataclass
class Full:
    """The full polyphase fit (b, h1, h2, h3), volts."""
    b: np.ndarray          # (R,)
    h1: np.ndarray         # (L, R): h1[m, k]
    h2: np.ndarray
    h3: np.ndarray
    b_se: np.ndarray       # standard error of each b[k]
    cond: np.ndarray       # condition number of each phase's design matrix
    rows: int              # rows per phase
    e_h1: float            # energy of each part over the fitted samples
    e_h2: float
    e_h3: float
    e_b: float             # energy of b's periodic part, b - mean(b)
    e_res: float

    @property
    def b_pp_lsb(self):
        return float(np.ptp(self.b) / LSB_V)

    @property
    def b_rms_lsb(self):
        return float(np.sqrt(np.mean((self.b - self.b.mean()) ** 2)) / LSB_V)

    def share_db(self, energy):
        return db(energy / self.e_h1)


def full(y, stream, rows, memory=L):
    """Fit b, h1, h2, h3 phase by phase; FitError on a phase with too few rows or cond > COND_MAX."""
    y, stream, rows = _check(y, stream, rows)
    x = normalised(stream)
    parts = [lags(x, rows, memory), lags(p2(x), rows, memory), lags(p3(x), rows, memory)]
    design = np.hstack([np.ones((len(rows), 1))] + parts)
    b, b_se, cond = np.zeros(R), np.zeros(R), np.zeros(R)
    kernels = np.zeros((3, memory, R))
    energy = np.zeros(4)
    e_res = 0.0
    for k in range(R):
        target = y[rows, k]
        keep = np.isfinite(target)
        if keep.sum() < MIN_ROWS:
            raise FitError(f"phase {k}: {keep.sum()} rows, at least {MIN_ROWS} needed")
        a, t = design[keep], target[keep]
        cond[k] = np.linalg.cond(a)
        if not cond[k] <= COND_MAX:
            raise FitError(f"phase {k}: condition number {cond[k]:.3g} above {COND_MAX:g}; refused (R5)")
        theta, *_ = np.linalg.lstsq(a, t, rcond=None)
        residue = t - a @ theta
        b[k] = theta[0]
        kernels[:, :, k] = theta[1:].reshape(3, memory)
        dof = len(t) - a.shape[1]
        sigma2 = residue @ residue / dof
        b_se[k] = np.sqrt(sigma2 * np.linalg.inv(a.T @ a)[0, 0])
        for n in range(3):
            part = parts[n][keep] @ kernels[n, :, k]
            energy[n] += part @ part
        e_res += residue @ residue
    e_b = float(np.sum(len(rows) * (b - b.mean()) ** 2))
    return Full(b, kernels[0], kernels[1], kernels[2], b_se, cond, len(rows),
                float(energy[0]), float(energy[1]), float(energy[2]), e_b, float(e_res))


@dataclass
class Linear:
    """One constant and the polyphase h1 (the SDR fit), with an optional lead tap x[j+1]."""
    c: float
    h1: np.ndarray         # (L, R)
    lead: np.ndarray       # (R,) or empty
    e_h1: float
    e_lead: float
    e_res: float

    @property
    def sdr_db(self):
        return db(self.e_h1 / self.e_res)

    @property
    def lead_db(self):
        """Energy share of the leading tap against the h1 part (R2)."""
        return db(self.e_lead / self.e_h1)


def _linear_design(x, rows, memory, lead):
    """The joint design of all phases: rows (j, k) in phase-major order; columns c, h1[m, k], lead[k]."""
    lagged = lags(x, rows, memory)
    n = len(rows)
    columns = 1 + memory * R + (R if lead else 0)
    design = np.zeros((n * R, columns))
    design[:, 0] = 1.0
    for k in range(R):
        design[k * n:(k + 1) * n, 1 + k * memory:1 + (k + 1) * memory] = lagged
        if lead:
            design[k * n:(k + 1) * n, 1 + memory * R + k] = x[rows + 1]
    return design


def linear(y, stream, rows, memory=L, lead=False):
    """The SDR fit: one constant for all phases and h1 per phase; with lead=True also x[j+1] per phase."""
    y, stream, rows = _check(y, stream, rows)
    if lead and rows.max() + 1 >= len(stream):
        raise FitError("the leading tap needs the symbol after the last fitted row")
    x = normalised(stream)
    design = _linear_design(x, rows, memory, lead)
    target = y[rows, :].T.reshape(-1)
    keep = np.isfinite(target)
    for k in range(R):
        if keep[k * len(rows):(k + 1) * len(rows)].sum() < MIN_ROWS:
            raise FitError(f"phase {k}: fewer than {MIN_ROWS} rows")
    theta, *_ = np.linalg.lstsq(design[keep], target[keep], rcond=None)
    a, t = design[keep], target[keep]
    h1_columns = slice(1, 1 + memory * R)
    h1_part = a[:, h1_columns] @ theta[h1_columns]
    residue = t - a @ theta
    h1 = theta[h1_columns].reshape(R, memory).T
    if lead:
        lead_taps = theta[1 + memory * R:]
        lead_part = a[:, 1 + memory * R:] @ lead_taps
        e_lead = float(lead_part @ lead_part)
    else:
        lead_taps, e_lead = np.zeros(0), 0.0
    return Linear(float(theta[0]), h1, lead_taps, float(h1_part @ h1_part), e_lead, float(residue @ residue))


def predict(fitted, y, stream, rows):
    """SDR of another record with a fit's constant and h1: (e_h1, e_res, sdr_db)."""
    y, stream, rows = _check(y, stream, rows)
    memory = fitted.h1.shape[0]
    lagged = lags(normalised(stream), rows, memory)
    h1_part = lagged @ fitted.h1                   # (rows, R)
    residue = y[rows, :] - fitted.c - h1_part
    e_h1, e_res = float(np.sum(h1_part ** 2)), float(np.sum(residue ** 2))
    return e_h1, e_res, db(e_h1 / e_res)


def step_response(h1):
    """s[mR + k] = sum_{m' <= m} h1[m', k]: the response to a unit step of x at symbol 0."""
    return np.cumsum(np.asarray(h1, dtype=float), axis=0).reshape(-1)


def ratio(h1, freqs):
    """|A(f)|/|A(0)| / sinc(f T/20), A the DTFT of the T/20 difference of the step response."""
    a = np.diff(step_response(h1), prepend=0.0)
    a0 = a.sum()
    if not abs(a0) > 0:
        raise FitError("h1 has no DC gain: no bandwidth")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    n = np.arange(len(a))
    out = np.empty(len(freqs))
    for start in range(0, len(freqs), 4096):     # blocks keep the phase matrix small
        f = freqs[start:start + 4096]
        spectrum = np.exp(-2j * np.pi * np.outer(f, n) * DT) @ a
        out[start:start + 4096] = np.abs(spectrum) / abs(a0) / np.sinc(f * DT)
    return out


def bandwidth(h1, grid_hz=1e6, fmax=None):
    """First frequency at which ratio(h1, f) falls below 1/sqrt(2), Hz (FitError if none below fmax)."""
    fmax = 0.5 / DT if fmax is None else fmax
    freqs = np.arange(0.0, fmax + grid_hz / 2, grid_hz)
    values = ratio(h1, freqs)
    below = np.nonzero(values < HALF_POWER)[0]
    if len(below) == 0:
        raise FitError(f"|H1| stays within 3 dB of the sinc up to {fmax / 1e6:.0f} MHz: no bandwidth figure")
    i = below[0]
    if i == 0:
        raise FitError("the ratio starts below -3 dB")
    return brentq(lambda f: ratio(h1, f)[0] - HALF_POWER, freqs[i - 1], freqs[i], xtol=1.0)
