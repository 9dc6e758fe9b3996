"""Behavioural model of Finstep and its bench."""
import argparse
import json
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

# one BLAS thread: the bench shares its corner's cores with ngspice
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

from finstep import codes, fit, model_runs as runs, wideband  # noqa: E402
from finstep.wideband import BenchError, SimulationError  # noqa: E402

LSB_V = fit.LSB_V
R = codes.R
M = runs.HOLD                          # symbols of each step response
DEGREE = 3                             # I_k(V) and I_L(V) as polynomials in V
FIT_TOLERANCE = 1e-4                   # of the largest current, the worst point off its polynomial
NEWTON_STEPS = 12
SHIFT_DEGREE = 3                       # the transients' settled levels against the .op's, in x

SFDR_SYMBOLS = 4096
SFDR_DRAWS = 30
SFDR_SEED = 20260101                   # draw i uses SFDR_SEED + i
YIELD_DRAWS = 10000
YIELD_SEED = 20260201
INL_LIMIT = 0.8                        # LSB, least-squares line
DNL_LIMIT = 0.5
NOISE_RATIO = (0.5, 2.0)               # each load resistor's noise against sqrt(4 k T R df)
BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------------------------------------- static
# Each side settles where its cells' currents meet its load, e_k the cell's current error:
#     sum_k d_k(c) (1 + e_k) I_k(V_P) = I_L(V_P),   sum_k (1 - d_k(c)) (1 + e_k) I_k(V_N) = I_L(V_N)
#     Y(c) = V_P(c) - V_N(c)
# I_k(V) and I_L(V) come from the .op runs, as cubics in V.

@dataclass
class Static:
    """Cell and load currents against the output voltage, and the cell states of every code."""
    volts: np.ndarray                  # (V,) held output voltages
    cell_amps: np.ndarray              # (cells, V) I_k(V)
    load_amps: np.ndarray              # (V,) I_L(V)
    bits: np.ndarray = field(default_factory=lambda: runs.BITS)     # (codes, cells) d_k(c)
    cell_poly: np.ndarray = None       # (cells, DEGREE + 1), rising powers of V
    load_poly: np.ndarray = None

    def __post_init__(self):
        self.cell_poly = np.array([np.polynomial.polynomial.polyfit(self.volts, amps, DEGREE)
                                   for amps in self.cell_amps])
        self.load_poly = np.polynomial.polynomial.polyfit(self.volts, self.load_amps, DEGREE)
        scale = max(np.max(np.abs(self.cell_amps)), np.max(np.abs(self.load_amps)))
        worst = max(np.max(np.abs(np.polynomial.polynomial.polyval(self.volts, self.cell_poly.T) - self.cell_amps)),
                    np.max(np.abs(np.polynomial.polynomial.polyval(self.volts, self.load_poly) - self.load_amps)))
        if not worst <= FIT_TOLERANCE * scale:
            raise BenchError(f"the .op currents are not smooth in V: a point lies {worst / scale:.1e} of full"
                             f" scale off its cubic (at most {FIT_TOLERANCE:g})")

    def side(self, states, errors=None):
        """V of one side (draws, states): sum_k d_k (1 + e_k) I_k(V) = I_L(V), by Newton's method."""
        states = np.atleast_2d(states).astype(float)
        factor = np.ones((1, self.cell_poly.shape[0])) if errors is None else 1 + np.atleast_2d(errors)
        coefficient = [(factor * self.cell_poly[:, p]) @ states.T - self.load_poly[p] for p in range(DEGREE + 1)]
        volts = -coefficient[0] / coefficient[1]
        for _ in range(NEWTON_STEPS):
            value = sum(coefficient[p] * volts ** p for p in range(DEGREE + 1))
            slope = sum(p * coefficient[p] * volts ** (p - 1) for p in range(1, DEGREE + 1))
            change = value / slope
            volts = volts - change
            if np.max(np.abs(change)) < 1e-12:
                break
        value = sum(coefficient[p] * volts ** p for p in range(DEGREE + 1))
        if not np.all(np.abs(value) <= 1e-9 * np.max(np.abs(self.load_amps))):
            raise BenchError("the output voltage of a code did not converge")
        if volts.min() < self.volts[0] - 1e-3 or volts.max() > self.volts[-1] + 1e-3:
            raise BenchError(f"the outputs settle from {volts.min():.3f} to {volts.max():.3f} V, outside the"
                             f" .op sweep {self.volts[0]:.3f}..{self.volts[-1]:.3f} V")
        return volts

    def levels(self, errors=None, states=None):
        """Y = V_P - V_N (draws, codes) of every code, or of the given states."""
        states = self.bits if states is None else np.atleast_2d(states)
        return self.side(states, errors) - self.side(1 - states, errors)

    def amplitudes(self, code=codes.MID):
        """a_k: the step of Y as cell k alone flips, the others at the given code."""
        base = self.bits[code]
        on, off = np.tile(base, (len(base), 1)), np.tile(base, (len(base), 1))
        np.fill_diagonal(on, 1)
        np.fill_diagonal(off, 0)
        return (self.levels(states=on) - self.levels(states=off))[0]


def linearity(levels):
    """|INL| and |DNL| maxima (draws,) against each draw's least-squares line, in its LSB."""
    levels = np.atleast_2d(levels)
    code = np.arange(levels.shape[1], dtype=float)
    centred = code - code.mean()
    gain = (levels - levels.mean(axis=1, keepdims=True)) @ centred / (centred @ centred)
    if not np.all(gain > 0):
        raise BenchError("a transfer falls or is flat against its least-squares line: no LSB")
    line = levels.mean(axis=1, keepdims=True) + gain[:, None] * centred
    inl = np.max(np.abs(levels - line), axis=1) / gain
    dnl = np.max(np.abs(np.diff(levels, axis=1) / gain[:, None] - 1), axis=1)
    return inl, dnl


# Mismatch: every unit's error from N(0, sigma_u^2), e_k the mean over the cell's n_k units, with the kit's
# lv PMOS coefficients at the unit's simulated g_m/I (first order):
#     sigma_u^2 = ((g_m/I) A_VT)^2 / (W L) + A_beta^2 / (W L) + (dW / W)^2 + (dL / L)^2

def sigma_unit(gm_over_i, kit, width_um=runs.UNIT_W_UM, length_um=runs.UNIT_L_UM):
    """Relative sigma of one unit's current, from the kit's coefficients at the unit's g_m/I."""
    area = width_um * length_um
    return float(np.sqrt((gm_over_i * kit["a_vt"]) ** 2 / area + kit["a_beta"] ** 2 / area
                         + (kit["dw"] / (width_um * 1e-6)) ** 2 + (kit["dl"] / (length_um * 1e-6)) ** 2))


def cell_errors(rng, sigma, units, draws):
    """e_k (draws, cells): the mean of each cell's unit errors, every unit drawn from N(0, sigma^2)."""
    units = np.asarray(units, dtype=int)
    owner = np.repeat(np.arange(len(units)), units)
    drawn = rng.normal(0.0, sigma, size=(draws, len(owner)))
    total = np.zeros((draws, len(units)))
    np.add.at(total.T, owner, drawn.T)
    return total / units


def inl_yield(static, sigma, units, draws=YIELD_DRAWS, seed=YIELD_SEED, inl_limit=INL_LIMIT,
              dnl_limit=DNL_LIMIT, chunk=2000):
    """Share of draws meeting both |INL| <= inl_limit and |DNL| <= dnl_limit, %."""
    rng = np.random.Generator(np.random.PCG64(seed))
    good = 0
    for start in range(0, draws, chunk):
        count = min(chunk, draws - start)
        inl, dnl = linearity(static.levels(cell_errors(rng, sigma, units, count)))
        good += int(np.sum((inl <= inl_limit) & (dnl <= dnl_limit)))
    return 100.0 * good / draws


# --------------------------------------------------------------------------------------------- dynamic
# On the T/20 grid (symbol j, phase r):
#     y[j, r] = Y(c_j) + S(c_j) + b[r] + sum_{m < M} sum_q A_q[j - m] (g_q(j - m)[m, r] - 1)
# q is a cell class (unary, B3..B0) and a direction (rise: to OUTP), b the periodic offset and g_q the class's
# step response normalised from 0 to 1. S is a cubic in x through the calibration's settled levels less the
# .op's, because the transients settle up to 0.03 LSB away from the .op with its ideal gate sources.
# A switching cell's common-source node steps by an amount that depends on the output voltages, so the
# shape depends on where the output starts, x_s = x(c_{j-1}), and where it ends, x_e = x(c_j), with
# x(c) = (c - 127.5) / 127.5. The unary shape is quadratic in both:
#     g = G0 + x_s G1 + x_e G2 + x_s^2 G3 + x_s x_e G4 + x_e^2 G5
# fitted to one cell's steps at three base codes and to steps of 7 to 15 cells between mid-code, either side
# and about it. A binary cell only ever steps alone in the calibration, so its shape is the mean along the
# output's path of a shape quadratic in x, from its steps at the three bases:
#     g = G0 + m1 G1 + m2 G2,   m1 = (x_s + x_e) / 2,   m2 = (x_s^2 + x_s x_e + x_e^2) / 3
# A_q[j] is the part of the step (Y + S)(c_j) - (Y + S)(c_{j-1}) that class q carries: each switching cell k
# carries s_k a_k (s_k = +1 or -1, a_k its step at mid-code) and a share of the rest in proportion to a_k.

def cell_classes(cells=runs.CELLS):
    return [runs.cell_class(cell) for cell in range(cells)]


def normalised(code):
    return (np.asarray(code, dtype=float) - 127.5) / 127.5


def path_terms(start, end):
    """(symbols, 3): 1, m1 and m2 of the paths from code start to code end."""
    x_s, x_e = normalised(start), normalised(end)
    return np.stack([np.ones_like(x_s), (x_s + x_e) / 2, (x_s ** 2 + x_s * x_e + x_e ** 2) / 3], axis=-1)


def end_terms(start, end):
    """(symbols, 6): 1, x_s, x_e, x_s^2, x_s x_e and x_e^2."""
    x_s, x_e = normalised(start), normalised(end)
    return np.stack([np.ones_like(x_s), x_s, x_e, x_s ** 2, x_s * x_e, x_e ** 2], axis=-1)


TERMS = {3: path_terms, 6: end_terms}


@dataclass
class Dynamics:
    """Step shapes {(class, direction): G (3 or 6, M, R)} (path_terms or end_terms), b (R,), a_k, and the shift
    of every code's settled level in the transients against the .op's (256,)."""
    steps: dict
    offset: np.ndarray
    amplitude: np.ndarray
    shift: np.ndarray = field(default_factory=lambda: np.zeros(256))

    @classmethod
    def ideal(cls, amplitude):
        flat = np.zeros((3, M, R))
        flat[0] = 1.0
        steps = {(name, way): flat for name in runs.CLASSES for way in runs.DIRECTIONS}
        return cls(steps, np.zeros(R), np.asarray(amplitude, dtype=float))


def response(levels, dynamics, stream, bits=runs.BITS):
    """y[j, r] of a code stream; symbols before the first hold its code."""
    stream = np.asarray(stream, dtype=int)
    states = bits[stream]
    flips = np.diff(states, axis=0, prepend=states[:1])                         # s_k at each symbol
    target = levels[stream] + dynamics.shift[stream]
    delta = np.diff(target, prepend=target[0])                                  # Y(c_j) - Y(c_{j-1})
    signed = flips * dynamics.amplitude
    weight = np.abs(flips) * np.abs(dynamics.amplitude)
    total = weight.sum(axis=1)
    rest = np.divide(delta - signed.sum(axis=1), total, out=np.zeros(len(stream)), where=total > 0)
    share = signed + rest[:, None] * weight
    previous = np.concatenate([stream[:1], stream[:-1]])
    y = target[:, None] + dynamics.offset[None, :]
    classes = np.array(cell_classes(states.shape[1]))
    for (name, way), shapes in dynamics.steps.items():
        moving = (classes == name)[None, :] & (flips == (1 if way == "rise" else -1))
        carried = np.sum(np.where(moving, share, 0.0), axis=1)
        weights = carried[:, None] * TERMS[len(shapes)](previous, stream)
        kernels = shapes - np.eye(len(shapes))[0][:, None, None]
        for m in range(M):
            y[m:] += weights[:len(stream) - m] @ kernels[:, m]
    return y


def step_pair(y_cal, start, expected, what):
    """g of the rise at window start and of the fall M windows later, each normalised by its settled levels.
    The base still drifts after the move that reached it: the drift is taken as a line through the base
    level before the rise and after the fall (the same code) and taken out of both steps."""
    before, back = y_cal[start - 1], y_cal[start + 2 * M - 1]
    slope = float(np.mean(back - before)) / (2 * M)
    window = y_cal[start:start + 2 * M] - slope * np.arange(1, 2 * M + 1)[:, None]
    shapes = []
    for low, high, sign, way in ((before, window[M - 1], 1, "rise"), (window[M - 1], before, -1, "fall")):
        size = high.mean() - low.mean()
        if not 0.5 < size / (sign * expected) < 2:
            raise BenchError(f"the {what} {way} reads {size * 1e3:.3f} mV, {sign * expected * 1e3:.2f} mV"
                             " expected: a cell did not switch")
        part = window[:M] if way == "rise" else window[M:]
        shapes.append((part - low[None, :]) / size)
    return shapes[0], shapes[1], slope


def calibrate(records):
    """Dynamics' shapes from the calibration decks' windows {deck: (symbols, R)}, b at code 128, and the
    settling and drift figures."""
    found, settle, offset = {}, {}, None
    for deck, classes in runs.CAL_DECKS.items():
        schedule, where = runs.calibration_codes(classes)
        y_cal = records[deck]
        if y_cal.shape != (len(schedule), R):
            raise BenchError(f"calibration deck {deck} holds {y_cal.shape[0]} windows, {len(schedule)} expected")
        if offset is None:
            base = y_cal[runs.CAL_LEAD - 4:runs.CAL_LEAD].mean(axis=0)
            offset = base - base.mean()
        pairs = [((name, base_name), runs.base_code(name, base_name), runs.CAL_STEP[name])
                 for name in classes for base_name in runs.BASES]
        if "unary" in classes:
            pairs += [(("unary", low, high), low, high - low) for low, high in runs.WIDE_STEPS]
        for key, low, step in pairs:
            rise, fall, slope = step_pair(y_cal, where[key], step * LSB_V, f"{key[0]} step {low}-{low + step}")
            label = "_".join(str(part) for part in key)
            for way, g, path in (("rise", rise, (low, low + step)), ("fall", fall, (low + step, low))):
                found.setdefault((key[0], way), []).append((path, g))
                settle[f"{label}_{way}"] = float(abs(g[M - 2].mean() - 1))
            settle[f"{label}_drift_lsb"] = float(slope * 2 * M / LSB_V)
    return {key: solve_shapes(entries) for key, entries in found.items()}, offset, settle


def settled_shift(records, levels):
    """(256,) cubic in x(c) through the calibration's settled levels less the .op's Y(c): every symbol that
    ends HOLD symbols at one code. The transients' levels differ from the .op's by up to 0.03 LSB (about
    0.03 x - 0.06 x^3 at ss_hot), which the sine's third harmonic shows."""
    held, found = [], []
    for deck, classes in runs.CAL_DECKS.items():
        schedule = runs.calibration_codes(classes)[0]
        if records[deck].shape != (len(schedule), R):
            raise BenchError(f"calibration deck {deck} holds {records[deck].shape[0]} windows, {len(schedule)} expected")
        for j in range(M, len(schedule)):
            if np.all(schedule[j - M + 1:j + 1] == schedule[j]):
                held.append(schedule[j])
                found.append(records[deck][j].mean() - levels[schedule[j]])
    if len(set(held)) <= SHIFT_DEGREE + 2:
        raise BenchError(f"the calibration holds {len(set(held))} codes, too few for the settled levels' cubic")
    fitted = np.polynomial.polynomial.polyfit(normalised(held), found, SHIFT_DEGREE)
    return np.polynomial.polynomial.polyval(normalised(np.arange(256)), fitted)


def solve_shapes(entries):
    """G from the steps' ((start, end), g (M, R)): end_terms where there are wide steps, else path_terms."""
    terms = end_terms if len(entries) > 3 else path_terms
    basis = np.array([terms(*path) for path, _ in entries])
    if len(entries) < basis.shape[1] or np.linalg.cond(basis) > 1e4:
        raise BenchError(f"the calibration's {len(entries)} steps do not fix the shape's {basis.shape[1]} terms")
    g = np.array([shape for _, shape in entries]).reshape(len(entries), -1)
    return np.linalg.lstsq(basis, g, rcond=None)[0].reshape(basis.shape[1], M, R)


# ------------------------------------------------------------------------------------------ spectrum

def prime_bin(count=SFDR_SYMBOLS, ratio=1 / 3):
    """The prime bin nearest count * ratio."""
    def prime(n):
        return n > 1 and all(n % d for d in range(2, int(n ** 0.5) + 1))
    centre = int(round(count * ratio))
    return min((n for n in range(centre - 50, centre + 51) if prime(n)), key=lambda n: (abs(n - count * ratio), n))


def sine_codes(count=SFDR_SYMBOLS, carrier=None):
    carrier = prime_bin(count) if carrier is None else carrier
    phase = 2 * np.pi * carrier * np.arange(count) / count
    return np.clip(np.round(127.5 + 127.5 * np.sin(phase)), 0, 255).astype(int), carrier


def spectrum(levels, dynamics, count=SFDR_SYMBOLS, bits=runs.BITS):
    """(freq Hz, dBc, SFDR dBc) of the coherent sine near fs/3, up to fs/2; the record repeats, so the
    symbols before the first are its last M."""
    stream, carrier = sine_codes(count)
    y = response(levels, dynamics, np.concatenate([stream[-M:], stream]), bits)[M:]
    power = np.abs(np.fft.rfft(y.reshape(-1))[:count // 2 + 1]) ** 2
    dbc = 10 * np.log10(np.maximum(power, 1e-300) / power[carrier])
    spurs = np.delete(dbc[1:], carrier - 1)
    return np.arange(count // 2 + 1) / (count * codes.T), dbc, float(-spurs.max())


def sfdr_draws(static, dynamics, sigma, units, draws=SFDR_DRAWS, seed=SFDR_SEED):
    """SFDR of each fixed-seed draw of the unit errors, and the worst draw's spectrum."""
    found, worst = [], None
    for index in range(draws):
        rng = np.random.Generator(np.random.PCG64(seed + index))
        levels = static.levels(cell_errors(rng, sigma, units, 1))[0]
        freq, dbc, sfdr = spectrum(levels, dynamics)
        found.append(sfdr)
        if worst is None or sfdr < worst[2]:
            worst = (freq, dbc, sfdr, index)
    return np.array(found), worst


# ---------------------------------------------------------------------------------------------- bench
# Noise is not in y: the .noise run's differential output noise to fs/2 is printed as an estimate.

def corner_temperature(header_text):
    found = os.environ.get("SIGNOFF_TEMP")
    if found:
        return float(found)
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise BenchError("no temperature: SIGNOFF_TEMP unset and no .temp line in the header")


def check_noise(totals, static, temp_c):
    """Each load resistor must make its thermal noise: sqrt(4 k T R df) within NOISE_RATIO (known traps)."""
    middle = len(static.volts) // 2
    slope = np.polynomial.polynomial.polyder(static.load_poly)
    ohms = 1 / np.polynomial.polynomial.polyval(static.volts[middle], slope)
    expected = np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * ohms * (runs.NOISE_STOP_HZ - runs.NOISE_START_HZ))
    ratios = {}
    for resistor in ("xr1", "xr2"):
        name = f"onoise_total_n.xdut.xload.{resistor}.nr1"
        if name not in totals:
            raise BenchError(f"the .noise run lists no noise of the load resistor {resistor}")
        ratios[resistor] = totals[name] / expected
        if not NOISE_RATIO[0] <= ratios[resistor] <= NOISE_RATIO[1]:
            raise BenchError(f"the load resistor {resistor} makes {totals[name] * 1e6:.2f} uV RMS of noise,"
                             f" {expected * 1e6:.2f} uV expected from 4kTR: the .noise run is not sound")
    return ratios


def calibration_records(folder):
    return {deck: runs.read_transient(Path(folder) / f"{deck}.txt", len(runs.calibration_codes(classes)[0]))
            for deck, classes in runs.CAL_DECKS.items()}


def build_static(folder):
    volts, cells, load, unit = runs.read_op(folder)
    static = Static(volts, cells, load)
    units = np.maximum(np.round(cells[:, 0] / unit["amps"]), 1).astype(int)
    return static, unit, units


def static_figures(static, unit, units, kit):
    sigma = sigma_unit(unit["gm_over_i"], kit)
    inl, dnl = linearity(static.levels())
    unary = static.cell_amps[4:, 0].mean()
    figures = {
        "i_unit_ua": float(unit["amps"] * 1e6),
        "gm_over_i": float(unit["gm_over_i"]),
        "sigma_unit_pct": sigma * 100,
        "inl_yield_pct": inl_yield(static, sigma, units),
        "inl_nominal_lsb": float(inl[0]),
        "dnl_nominal_lsb": float(dnl[0]),
    }
    for cell in range(3, -1, -1):
        figures[f"weight_b{cell}"] = float(static.cell_amps[cell, 0] / unary * 16)
    return figures, sigma


def post(folder, header_text, full=True):
    """Figures and the JSON details from the block runs' files in folder."""
    folder = Path(folder)
    static, unit, units = build_static(folder)
    kit = runs.kit_mismatch()
    if full:
        totals = runs.read_noise(folder)
        ratios = check_noise(totals, static, corner_temperature(header_text))
        y_cal = calibration_records(folder)
        y_transistor = runs.read_transient(folder / "c.txt", codes.N_SYMBOLS)
    figures, sigma = static_figures(static, unit, units, kit)
    details = {"unit": unit, "units": units.tolist(), "kit": kit, "volts": static.volts.tolist(),
               "cell_amps": static.cell_amps.tolist(), "load_amps": static.load_amps.tolist()}
    if not full:
        return figures, details
    steps, offset, settle = calibrate(y_cal)
    levels = static.levels()[0]
    shift = settled_shift(y_cal, levels)
    dynamics = Dynamics(steps, offset, static.amplitudes(), shift)
    stream = codes.applied("c")[0]
    rows = codes.fitted_rows()
    y_model = response(levels, dynamics, stream)
    try:
        sdr_model = fit.linear(y_model, stream, rows).sdr_db
        sdr_transistor = fit.linear(y_transistor, stream, rows).sdr_db
    except fit.FitError as error:
        raise BenchError(f"fit refused: {error}") from None
    draws, worst = sfdr_draws(static, dynamics, sigma, units)
    _, _, sfdr_nominal = spectrum(levels, dynamics)
    figures.update({
        "sfdr_dbc": float(draws.min()),
        "sfdr_nominal_dbc": sfdr_nominal,
        "noise_lsb": totals["onoise_total"] / LSB_V,
        "sdr_err_db": abs(sdr_model - sdr_transistor),
        "sdr_model_db": sdr_model,
        "sdr_transistor_db": sdr_transistor,
    })
    details.update({
        "noise_load_ratio": ratios,
        "noise_band_hz": [runs.NOISE_START_HZ, runs.NOISE_STOP_HZ],
        "amplitude_v": dynamics.amplitude.tolist(),
        "offset_lsb": (offset / LSB_V).tolist(),
        "offset_pp_lsb": float(np.ptp(offset) / LSB_V),
        "shift_lsb": (shift / LSB_V).tolist(),
        "steps": {f"{name}_{way}": shapes.reshape(len(shapes), -1).tolist() for (name, way), shapes in steps.items()},
        "step_time_s": (np.arange(M * R) * codes.DT).tolist(),
        "settle": settle,
        "sfdr_draws_dbc": draws.tolist(),
        "sfdr_worst_draw": worst[3],
        "spectrum": {"freq_hz": worst[0].tolist(), "dbc": worst[1].tolist()},
        "c_model_error_lsb_rms": float(np.sqrt(np.mean((y_model - y_model.mean() - y_transistor
                                                        + y_transistor.mean())[rows] ** 2)) / LSB_V),
    })
    return figures, details


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.model", description=__doc__.split("\n")[0])
    parser.add_argument("--static", action="store_true", help="the .op run and the INL yield only")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="header file (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells' netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", choices=sorted(wideband.CORNERS), help="standalone: a header from $PDK_ROOT")
    parser.add_argument("--post", metavar="DIR", help="no simulation: the figures from the block runs in DIR")
    parser.add_argument("--reltol", type=float, default=runs.SIM["reltol"],
                        help=f"the transients' reltol (default {runs.SIM['reltol']:g})")
    args = parser.parse_args(argv)
    sim = dict(runs.SIM, reltol=args.reltol)
    name = "model_static" if args.static else "model"
    start = time.monotonic()
    cpu = {}
    try:
        if args.post:
            folder = Path(args.post)
            header = folder / "header.spice"
            header_text = header.read_text() if header.is_file() else ""
        else:
            folder, header, netlist = wideband.run_files(args)
            header_text = header.read_text()
            _, vddd = wideband.supplies(header_text)
            runs.write_and_run(folder, header, netlist, vddd, ["op"] if args.static else ["op", "noise"], cpu=cpu)
            if not args.static:
                runs.write_and_run(folder, header, netlist, vddd, [*runs.CAL_DECKS, "c"], sim, cpu=cpu)
        figures, details = post(folder, header_text, full=not args.static)
        figures["run_s"] = time.monotonic() - start
        figures["cpu_s"] = sum(used.ru_utime + used.ru_stime for used in (
            resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)))
        figures.update({f"cpu_s_{deck}": seconds for deck, seconds in cpu.items()})
        details["figures"] = figures
        details["sim"] = sim
        (folder / f"{name}.json").write_text(json.dumps(details, indent=1, default=float) + "\n")
    except BenchError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"{name}: simulation failed: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        return 2
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
