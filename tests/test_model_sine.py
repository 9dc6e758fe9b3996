"""The sine comparison's spectrum figures against known harmonics."""
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from finstep import codes, model_sine
from finstep.wideband import BenchError

R = codes.R
COUNT = model_sine.SYMBOLS


def hold(bin_index, count=COUNT):
    x = np.pi * bin_index / count
    return abs(np.sin(x) / (R * np.sin(x / R)))


def sine_output(gain, quadratic, cubic):
    stream, first, carrier = model_sine.schedule()
    stream = stream[first:]
    x = (stream - 127.5) / 127.5
    y = gain * x + quadratic * x ** 2 + cubic * x ** 3
    return np.repeat(y[:, None], R, axis=1), stream, carrier


@pytest.mark.parametrize("quadratic, cubic", [(0.002, 0.0005), (0.0005, 0.002)])
def test_known_harmonics_are_read(quadratic, cubic):
    y, stream, carrier = sine_output(1.0, quadratic, cubic)
    found, _ = model_sine.figures(y, stream, carrier)
    assert carrier == 83
    signal = (1 + 0.75 * cubic) * hold(carrier)
    hd2 = 20 * math.log10(quadratic / 2 * hold(90) / signal)          # 2 x 83 = 166, folded to 90
    hd3 = 20 * math.log10(cubic / 4 * hold(7) / signal)               # 3 x 83 = 249, folded to 7
    assert found["hd2_dbc"] == pytest.approx(hd2, abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(hd3, abs=0.1)
    assert found["sfdr_dbc"] == pytest.approx(-max(hd2, hd3), abs=0.1)


def test_settling_from_the_previous_code_is_taken_out():
    y, stream, carrier = sine_output(1.0, 0.0005, 0.002)
    settled = model_sine.residue(y, stream)
    x = (stream - 127.5) / 127.5
    y[:, :8] += 0.3 * (np.roll(x, 1) - x)[:, None]
    assert np.allclose(model_sine.residue(y, stream), settled, atol=1e-12)
    y[:, :8] += 0.1 * np.roll(x, 2)[:, None]
    assert np.max(np.abs(model_sine.residue(y, stream) - settled)) > 1e-3


def test_a_linear_output_has_no_harmonics():
    y, stream, carrier = sine_output(1.0, 0.0, 0.0)
    found, _ = model_sine.figures(y + 0.3, stream, carrier)
    assert found["sfdr_dbc"] > 200


def test_a_short_record_is_refused():
    y, stream, carrier = sine_output(1.0, 0.001, 0.001)
    with pytest.raises(BenchError):
        model_sine.figures(y[:-1], stream, carrier)


def test_a_missing_run_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "finstep.model_sine", "--post", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2 and done.stdout == "" and "missing" in done.stderr
