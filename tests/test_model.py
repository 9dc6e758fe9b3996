"""Behavioural model: its prediction, SFDR, yield and refusals against known answers."""
import math

import numpy as np
import pytest

from finstep import codes, fit, model, model_runs as runs

R, M = codes.R, model.M
UNIT_A = 3.922e-6
LOAD_OHM = 250.0
UNITS = np.array([1, 2, 4, 8] + [16] * 15)


def linear_static(units=UNITS, bits=runs.BITS, unit_a=UNIT_A, ohms=LOAD_OHM):
    """Cells of constant current into a linear load: Y(c) = R sum_k (2 d_k - 1) I_k, a_k = 2 R I_k."""
    volts = np.arange(17) * 0.025
    cells = np.outer(np.asarray(units) * unit_a, np.ones(len(volts)))
    return model.Static(volts, cells, volts / ohms, bits=bits)


def known_steps(rng):
    """Step responses of each class and direction: 0 before a delay, then two poles, a glitch about the step
    that depends on the codes, and exactly 1 from the third window on. The unary shape is quadratic in the
    start and end positions x_s, x_e (six shapes), a binary one in the path's means m1 and m2 of x and x^2
    (three shapes)."""
    t = (np.arange(M * R) * codes.DT).reshape(M, R)
    steps = {}
    for index, key in enumerate((name, way) for name in runs.CLASSES for way in runs.DIRECTIONS):
        delay = 5.1e-9 + 0.05e-9 * index
        tau1, tau2 = rng.uniform(0.3e-9, 0.9e-9), rng.uniform(1e-9, 2e-9)
        u = np.maximum(t - delay, 0)
        g0 = 1 - 0.8 * np.exp(-u / tau1) - 0.2 * np.exp(-u / tau2)
        g0[t < delay] = 0.0
        near = np.abs(t - delay) < 0.6e-9
        count = 6 if key[0] == "unary" else 3
        terms = [g0] + [np.where(near, rng.uniform(0.03, 0.1) * rng.choice([-1, 1]), 0.0) * np.ones_like(t)
                        for _ in range(count - 1)]
        for term in terms:
            term[2:] = 0.0                                # settled within the calibration's moves
        terms[0][2:] = 1.0
        steps[key] = np.array(terms)
    return steps


def shape_at(shapes, start, end):
    """g of a step from code start to code end, written out term by term."""
    x_s, x_e = (start - 127.5) / 127.5, (end - 127.5) / 127.5
    if len(shapes) == 6:
        return (shapes[0] + x_s * shapes[1] + x_e * shapes[2] + x_s ** 2 * shapes[3] + x_s * x_e * shapes[4]
                + x_e ** 2 * shapes[5])
    return shapes[0] + (x_s + x_e) / 2 * shapes[1] + (x_s ** 2 + x_s * x_e + x_e ** 2) / 3 * shapes[2]


def synthetic(stream, steps, offset, units=UNITS, unit_a=UNIT_A, ohms=LOAD_OHM):
    """The DAC of linear_static with those steps, summed cell by cell and symbol by symbol."""
    stream = np.asarray(stream)
    states = runs.BITS[stream]
    y = np.zeros((len(stream), R))
    for j in range(len(stream)):
        y[j] = ohms * np.sum((2 * states[j] - 1) * units * unit_a) + offset
        for m in range(min(M, j + 1)):
            if j - m == 0:
                continue
            flips = states[j - m] - states[j - m - 1]
            for cell in range(runs.CELLS):
                flip = flips[cell]
                if flip:
                    shapes = steps[(runs.cell_class(cell), "rise" if flip > 0 else "fall")]
                    g = shape_at(shapes, stream[j - m - 1], stream[j - m])[m]
                    y[j] += flip * 2 * ohms * units[cell] * unit_a * (g - 1)
    return y


def drift(schedule, per_symbol):
    """A base that drifts from the first move on (after the first step pair), per_symbol volts a symbol."""
    first = runs.CAL_LEAD + 2 * M
    clock = np.arange(len(schedule))[:, None] + np.arange(R)[None, :] / R - first
    return per_symbol * np.maximum(clock, 0)


def calibrated(steps, offset, per_symbol=0.0):
    records = {deck: synthetic(runs.calibration_codes(classes)[0], steps, offset)
               + drift(runs.calibration_codes(classes)[0], per_symbol) for deck, classes in runs.CAL_DECKS.items()}
    return model.calibrate(records)


def scaled(steps, factors):
    return {key: shapes * np.array(factors[len(shapes)])[:, None, None] for key, shapes in steps.items()}


@pytest.mark.parametrize("per_symbol", [0.0, 0.004 * fit.LSB_V])
def test_model_from_known_steps_predicts_c_exactly(per_symbol):
    rng = np.random.default_rng(7)
    steps = known_steps(rng)
    offset = rng.normal(0, 0.3 * fit.LSB_V, R)
    offset -= offset.mean()
    found_steps, found_offset, settle = calibrated(steps, offset, per_symbol)
    for key, shapes in steps.items():
        assert np.allclose(found_steps[key], shapes, atol=1e-9), key
    assert np.allclose(found_offset, offset, atol=1e-12)
    # the drift over a step pair is reported, and fitted out above
    assert settle["b2_low_drift_lsb"] == pytest.approx(2 * M * per_symbol / fit.LSB_V, abs=1e-9)

    static = linear_static()
    assert np.allclose(static.amplitudes(), 2 * LOAD_OHM * UNITS * UNIT_A, rtol=1e-9)
    dynamics = model.Dynamics(found_steps, found_offset, static.amplitudes())
    stream = codes.applied("c")[0]
    y_c = synthetic(stream, steps, offset)
    y_model = model.response(static.levels()[0], dynamics, stream)
    assert np.max(np.abs(y_model - y_c)) < 1e-9 * fit.LSB_V * 1e3
    rows = codes.fitted_rows()
    sdr_model, sdr_c = fit.linear(y_model, stream, rows).sdr_db, fit.linear(y_c, stream, rows).sdr_db
    assert sdr_model == pytest.approx(sdr_c, abs=1e-6)

    # a swapped edge, mirrored codes, start and end swapped or the quadratic terms left out move the prediction
    levels, amplitude = static.levels()[0], static.amplitudes()
    swapped = dict(found_steps)
    swapped[("unary", "rise")] = found_steps[("unary", "fall")]
    swapped[("unary", "fall")] = found_steps[("unary", "rise")]
    mirrored = scaled(found_steps, {6: [1, -1, -1, 1, 1, 1], 3: [1, -1, 1]})
    flat = scaled(found_steps, {6: [1, 1, 1, 0, 0, 0], 3: [1, 1, 0]})
    turned = dict(found_steps)
    for way in runs.DIRECTIONS:
        turned[("unary", way)] = found_steps[("unary", way)][[0, 2, 1, 5, 4, 3]]
    for wrong in (swapped, mirrored, flat, turned):
        off = model.response(levels, model.Dynamics(wrong, found_offset, amplitude), stream)
        assert np.sqrt(np.mean((off - y_c) ** 2)) > 0.01 * fit.LSB_V
    flipped = model.response(-static.levels()[0], dynamics, stream)
    assert np.sqrt(np.mean((flipped - y_c) ** 2)) > 10 * fit.LSB_V


def test_settled_levels_give_their_shift():
    """Calibration records whose held levels sit 0.03 x - 0.06 x^3 LSB off the .op's give that cubic back,
    and the model's still output moves by it."""
    rng = np.random.default_rng(3)
    steps = known_steps(rng)
    static = linear_static()
    levels = static.levels()[0]
    x = (np.arange(256) - 127.5) / 127.5
    shift = (0.03 * x - 0.06 * x ** 3) * fit.LSB_V
    records = {}
    for deck, classes in runs.CAL_DECKS.items():
        schedule = runs.calibration_codes(classes)[0]
        records[deck] = synthetic(schedule, steps, np.zeros(R)) + shift[schedule][:, None]
    found = model.settled_shift(records, levels)
    assert np.allclose(found, shift, atol=1e-6 * fit.LSB_V)
    dynamics = model.Dynamics(model.Dynamics.ideal(static.amplitudes()).steps, np.zeros(R), static.amplitudes(), found)
    still = model.response(levels, dynamics, np.full(10, 16))
    assert np.allclose(still, levels[16] + shift[16], atol=1e-12)
    with pytest.raises(model.BenchError):
        model.settled_shift({deck: record[:runs.CAL_LEAD] for deck, record in records.items()}, levels)


def test_a_step_times_xbar_squared_term_is_predicted():
    """A shape whose only code dependence is m2 G2 = 0.1 m2 in the step's first window: a full-scale sine's
    output follows it, and half of G2 misses it by about half."""
    shapes = np.zeros((3, M, R))
    shapes[0] = 1.0
    shapes[0, 0] = np.linspace(0, 1, R)
    shapes[2, 0] = 0.1
    amplitude = np.ones(runs.CELLS)
    levels = normalised_levels = (np.arange(256) - 127.5) / 127.5
    stream = model.sine_codes(256, 83)[0]
    steps = {(name, way): shapes for name in runs.CLASSES for way in runs.DIRECTIONS}
    y = model.response(levels, model.Dynamics(steps, np.zeros(R), amplitude), stream)
    previous = np.concatenate([stream[:1], stream[:-1]])
    x_s, x_e = normalised_levels[previous], normalised_levels[stream]
    step = x_e - x_s
    expected = 0.1 * step * (x_s ** 2 + x_s * x_e + x_e ** 2) / 3
    ideal = model.response(levels, model.Dynamics({k: s * np.array([1, 1, 0])[:, None, None]
                                                     for k, s in steps.items()}, np.zeros(R), amplitude), stream)
    assert np.allclose((y - ideal)[:, 0], expected, atol=1e-12)
    half = {k: s * np.array([1, 1, 0.5])[:, None, None] for k, s in steps.items()}
    missed = y - model.response(levels, model.Dynamics(half, np.zeros(R), amplitude), stream)
    assert np.sqrt(np.mean(missed[:, 0] ** 2)) == pytest.approx(np.sqrt(np.mean(expected ** 2)) / 2, rel=1e-9)


def hold(bin_index, count=model.SFDR_SYMBOLS):
    """Magnitude of R equal samples a symbol at bin_index, against 1."""
    x = np.pi * bin_index / count
    return abs(np.sin(x) / (R * np.sin(x / R)))


@pytest.mark.parametrize("cubic", [0.04, -0.02])
def test_cubic_nonlinearity_gives_its_analytic_sfdr(cubic):
    x = (np.arange(256) - 127.5) / 127.5
    levels = x + cubic * x ** 3
    _, dbc, sfdr = model.spectrum(levels, model.Dynamics.ideal(np.ones(runs.CELLS)))
    carrier = model.prime_bin()
    folded = abs(3 * carrier - model.SFDR_SYMBOLS)                # HD3 at 3 f0, folded below fs/2
    expected = 20 * math.log10((1 + 0.75 * cubic) * hold(carrier) / (abs(cubic) / 4 * hold(folded)))
    assert carrier == 1367
    assert sfdr == pytest.approx(expected, abs=0.2)
    assert -dbc[folded] == pytest.approx(expected, abs=0.2)


def test_sfdr_of_a_linear_model_is_the_quantisation_floor():
    x = (np.arange(256) - 127.5) / 127.5
    _, _, sfdr = model.spectrum(x, model.Dynamics.ideal(np.ones(runs.CELLS)))
    assert sfdr > 60


def two_cell_static():
    """Three codes, two cells of one unit each, thermometer coded, into a linear load."""
    bits = np.array([[0, 0], [1, 0], [1, 1]])
    return linear_static(units=np.array([1, 1]), bits=bits, unit_a=100e-6, ohms=1000.0)


@pytest.mark.parametrize("sigma, inl_limit, dnl_limit, expected", [
    # DNL = (e1 - e2) / (2 + e1 + e2), about N(0, sigma^2 / 2): P(|DNL| <= d) = erf(d / sigma)
    (0.01, 10.0, 0.01, math.erf(1.0)),
    (0.02, 10.0, 0.01, math.erf(0.5)),
    # the middle code's INL = 2 (e1 - e2) / (3 (2 + e1 + e2)), about N(0, 2 sigma^2 / 9): erf(3 d / (2 sigma))
    (0.01, 0.01, 10.0, math.erf(1.5)),
])
def test_inl_dnl_yield_matches_closed_form(sigma, inl_limit, dnl_limit, expected):
    found = model.inl_yield(two_cell_static(), sigma, [1, 1], draws=20000, seed=3, inl_limit=inl_limit,
                            dnl_limit=dnl_limit)
    assert found == pytest.approx(100 * expected, abs=1.2)


def test_unit_errors_average_over_the_cell():
    rng = np.random.Generator(np.random.PCG64(5))
    errors = model.cell_errors(rng, 0.01, [1, 4, 16], 40000)
    assert np.std(errors, axis=0) == pytest.approx([0.01, 0.005, 0.0025], rel=0.03)


def test_sigma_from_the_kit_coefficients():
    kit = {"a_vt": 0.0022, "a_beta": 0.0033, "dw": 4e-9, "dl": 2e-9}
    # unit w 8u, l 2u: (10 x 2.2 mV / 4 um)^2 + (0.33 % / 4 um)^2 + (4 nm / 8 um)^2 + (2 nm / 2 um)^2
    assert model.sigma_unit(10.0, kit) == pytest.approx(math.sqrt(5.5e-3 ** 2 + 8.25e-4 ** 2 + 5e-4 ** 2 + 1e-3 ** 2))


# block-run files, as the decks write them

def write_op(folder, static, unit_a=UNIT_A, gm_over_i=9.6):
    volts = static.volts
    none = -static.load_amps
    rows = "\n".join(f" {v:.12e} {i:.12e}" for v, i in zip(volts, none))
    (folder / "op_none.txt").write_text(" v-sweep i(vop)\n" + rows + "\n")
    for cell in range(runs.CELLS):
        amps = static.cell_amps[cell] + none
        text = "\n".join(f" {v:.12e} {i:.12e}" for v, i in zip(volts, amps))
        (folder / f"op_cell{cell}.txt").write_text(" v-sweep i(vop)\n" + text + "\n")
    step = gm_over_i * unit_a * runs.GATE_STEP_V / 2
    currents = f"{-unit_a:.12e} {-(unit_a + step):.12e} {-(unit_a - step):.12e}"
    header = " vdda i(vd0) i(vd1) i(vd2) v(xdut.vbp) v(xdut.vbc)"
    (folder / "op_unit.txt").write_text(f"{header}\n 1.2 {currents} 0.6 0.3\n")


def write_noise(folder, load_uv=16.0):
    (folder / "noise_totals.txt").write_text(
        "inoise_total = 1e-05\nonoise_total = 3.9e-05\n"
        f"onoise_total_n.xdut.xload.xr1.nr1 = {load_uv * 1e-6:.6e}\n"
        f"onoise_total_n.xdut.xload.xr2.nr1 = {load_uv * 1e-6:.6e}\n")


def write_transient(path, windows, cut_t=None):
    y = np.asarray(windows).reshape(-1)
    count = len(y)
    times = np.arange(count + 1) * codes.DT
    values = np.concatenate([y, y[-1:]])
    keep = times <= (cut_t if cut_t is not None else times[-1])
    lines = [" time v(outp) v(outn)"]
    lines += [f" {t:.12e} {0.15 + v / 2:.12e} {0.15 - v / 2:.12e}" for t, v in zip(times[keep], values[keep])]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def kit(tmp_path, monkeypatch):
    models = tmp_path / "kit/ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / "sg13g2_moslv_mismatch.lib").write_text(
        ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n"
        ".param sg13g2_lv_pmos_dw_mm      = 4e-9\n.param sg13g2_lv_pmos_dl_mm      = 2e-9\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return tmp_path / "kit"


@pytest.fixture
def block_runs(tmp_path, kit):
    """A run folder of a linear DAC with known steps, as the bench leaves it."""
    folder = tmp_path / "run"
    folder.mkdir()
    static = linear_static()
    rng = np.random.default_rng(11)
    steps = known_steps(rng)
    offset = np.zeros(R)
    write_op(folder, static)
    write_noise(folder)
    (folder / "header.spice").write_text(".temp 27\n.param vdd=1.2\n.param vddd=1.2\n")
    for deck, classes in runs.CAL_DECKS.items():
        write_transient(folder / f"{deck}.txt", synthetic(runs.calibration_codes(classes)[0], steps, offset))
    write_transient(folder / "c.txt", synthetic(codes.applied("c")[0], steps, offset))
    return folder


def run_post(synth, folder, kit, *extra):
    import os
    import subprocess
    import sys
    env = dict(os.environ, PDK_ROOT=str(kit))
    return subprocess.run([sys.executable, "-m", "finstep.model", "--post", str(folder), *extra], cwd=synth.ROOT,
                          capture_output=True, text=True, env=env)


def test_bench_post_of_known_runs(synth, block_runs, kit):
    done = run_post(synth, block_runs, kit)
    assert done.returncode == 0, done.stderr
    figures = synth.figures(done.stdout)
    assert figures["sdr_err_db"] < 1e-6
    assert figures["inl_yield_pct"] == 100
    assert figures["noise_lsb"] == pytest.approx(3.9e-5 / fit.LSB_V, rel=1e-5)
    assert figures["gm_over_i"] == pytest.approx(9.6, rel=1e-5)
    assert figures["sigma_unit_pct"] == pytest.approx(100 * model.sigma_unit(9.6, runs.kit_mismatch()), rel=1e-5)
    assert (block_runs / "model.json").is_file()


def test_static_post_reads_the_weights(synth, block_runs, kit):
    done = run_post(synth, block_runs, kit, "--static")
    assert done.returncode == 0, done.stderr
    figures = synth.figures(done.stdout)
    assert figures["weight_b2"] == pytest.approx(4, rel=1e-5) and figures["weight_b1"] == pytest.approx(2, rel=1e-5)
    assert "sfdr_dbc" not in figures


def test_swapped_binary_weights_fail_the_yield(synth, block_runs, kit):
    static = linear_static(units=np.array([1, 4, 2, 8] + [16] * 15))
    write_op(block_runs, static)
    done = run_post(synth, block_runs, kit, "--static")
    assert done.returncode == 0, done.stderr
    assert synth.figures(done.stdout)["inl_yield_pct"] == 0


@pytest.mark.parametrize("damage, message", [
    ("truncated_c", "truncated"),
    ("truncated_cal", "truncated"),
    ("missing_op", "op_cell7.txt is missing"),
    ("garbled_op", "garbled"),
    ("missing_noise", "noise_totals.txt is missing"),
    ("silent_load", "not sound"),
    ("no_kit", "mismatch library"),
])
def test_bad_block_runs_are_refused(synth, block_runs, kit, damage, message):
    if damage == "truncated_c":
        y = model.runs.read_transient(block_runs / "c.txt", codes.N_SYMBOLS)
        write_transient(block_runs / "c.txt", y, cut_t=150 * codes.T)
    elif damage == "truncated_cal":
        text = (block_runs / "cal2.txt").read_text().splitlines()
        (block_runs / "cal2.txt").write_text("\n".join(text[:len(text) // 2]) + "\n")
    elif damage == "missing_op":
        (block_runs / "op_cell7.txt").unlink()
    elif damage == "garbled_op":
        text = (block_runs / "op_none.txt").read_text().replace("e-04", "e-0x", 1)
        (block_runs / "op_none.txt").write_text(text)
    elif damage == "missing_noise":
        (block_runs / "noise_totals.txt").unlink()
    elif damage == "silent_load":
        write_noise(block_runs, load_uv=0.0)
    elif damage == "no_kit":
        kit = block_runs / "nokit"
    done = run_post(synth, block_runs, kit)
    assert done.returncode == 2
    assert done.stdout == ""
    assert message in done.stderr
