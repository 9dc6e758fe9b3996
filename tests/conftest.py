"""Synthetic DAC outputs and records for the estimator's tests, built from the applied streams."""
import os
import subprocess
import sys

# One thread for numpy's BLAS: the machine's cores are shared (and signoff runs commands so too).
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from finstep import codes, fit

ROOT = Path(__file__).resolve().parents[1]
LSB = fit.LSB_V
R, L, T, DT = codes.R, codes.L, codes.T, codes.DT


def polyphase_output(stream, b=None, h1=None, h2=None, h3=None):
    """y[j, k] = b[k] + sum_m h1[m, k] x[j-m] + h2[m, k] P2(x[j-m]) + h3[m, k] P3(x[j-m]), volts;
    symbols before j = 0 hold the reset code."""
    x = fit.normalised(stream)
    y = np.zeros((len(stream), R)) + (0 if b is None else np.asarray(b))
    padded = np.concatenate([np.full(L, x[0]), x])
    for kernel, f in ((h1, lambda v: v), (h2, fit.p2), (h3, fit.p3)):
        if kernel is None:
            continue
        kernel = np.asarray(kernel)
        for m in range(kernel.shape[0]):
            y += np.outer(f(padded[L - m:L - m + len(stream)]), kernel[m])
    return y


def pulse_output(stream, pulse):
    """y on the T/20 grid from a sampled pulse response: y[n] = sum_j x_j pulse[n - 20 j], volts;
    symbols before j = 0 hold the reset code."""
    x = fit.normalised(stream)
    pad = len(pulse) // R + 1
    held = np.concatenate([np.full(pad, x[0]), x])
    impulses = np.zeros(len(held) * R)
    impulses[::R] = held
    y = np.convolve(impulses, pulse)[:len(impulses)]
    return y[pad * R:].reshape(len(stream), R)


def kernel_of(pulse, memory=L):
    """The polyphase h1[m, k] = pulse[m R + k] of a pulse response (volts per unit x)."""
    full = np.zeros(memory * R)
    full[:min(len(pulse), memory * R)] = pulse[:memory * R]
    return full.reshape(memory, R)


def zoh_pole_pulse(f_pole, delay, amplitude=127.5 * LSB, length=L * R):
    """Samples of a T-wide zero-order hold, starting at delay after the capture edge, into one pole."""
    tau = 1 / (2 * np.pi * f_pole)
    t = np.arange(length) * DT

    def step(u):
        return np.where(u > 0, 1 - np.exp(-np.maximum(u, 0) / tau), 0.0)
    return amplitude * (step(t - delay) - step(t - delay - T))


def rc_step_kernel(delay, tau, memory=L):
    """h1 of an ideal step at delay after the capture edge into one pole tau, sampled at T/20."""
    t = np.arange(memory * R) * DT
    s = np.where(t > delay, 1 - np.exp(-(t - delay) / tau), 0.0).reshape(memory, R)
    return np.diff(s, axis=0, prepend=0.0)


def noise_for(y_signal_part, snr_db, rng):
    """White noise whose energy is snr_db below that of the given h1 part."""
    energy = np.sum(y_signal_part ** 2) * 10 ** (-snr_db / 10)
    return rng.standard_normal(y_signal_part.shape) * np.sqrt(energy / y_signal_part.size)


def write_record(path, y, cut_t=None, extra=True, common=0.125, i_vdda=-1.05e-3, i_vddd=-0.5e-3, end_t=codes.END_T):
    """A record as ngspice's wrdata writes it: header of names, time, v(outp), v(outn), i(vdda), i(vddd),
    up to end_t. extra puts two more points between every pair of sample instants, as a simulator's steps do."""
    samples = np.asarray(y).reshape(-1)
    count = int(round(end_t / DT))
    values = np.concatenate([samples, samples[-1:]])[:count + 1]
    if len(values) < count + 1:
        values = np.concatenate([values, np.full(count + 1 - len(values), values[-1])])
    times = np.arange(count + 1) * DT
    if extra:
        inner = np.concatenate([times[:-1] + 0.23 * DT, times[:-1] + 0.61 * DT])
        t_all = np.sort(np.concatenate([times, inner]))
        v_all = np.interp(t_all, times, values)
        on_grid = np.isin(t_all, times)
        v_all[on_grid] = values
    else:
        t_all, v_all = times, values
    if cut_t is not None:
        keep = t_all <= cut_t
        t_all, v_all = t_all[keep], v_all[keep]
    lines = [" time                v(outp)             v(outn)             i(vdda)             i(vddd)"]
    for t, v in zip(t_all, v_all):
        lines.append(f" {t:.12e} {common + v / 2:.12e} {common - v / 2:.12e} {i_vdda:.12e} {i_vddd:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run(args, cwd=ROOT):
    """Run python3 -m ARGS from the project root; the finished process."""
    return subprocess.run([sys.executable, "-m", *args], cwd=cwd, capture_output=True, text=True)


def figures(stdout):
    """{name: value} of the `name = value` lines."""
    found = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            found[name.strip()] = float(value)
    return found


@pytest.fixture
def synth():
    return SimpleNamespace(polyphase_output=polyphase_output, pulse_output=pulse_output, kernel_of=kernel_of,
                           zoh_pole_pulse=zoh_pole_pulse, rc_step_kernel=rc_step_kernel, noise_for=noise_for,
                           write_record=write_record, run=run, figures=figures, ROOT=ROOT)
