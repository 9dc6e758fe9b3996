"""finstep.static: INL and DNL against the least-squares line; refusals of anything but 256 codes."""
import numpy as np
import pytest

from conftest import run

LSB = 1.96e-3
CODES = np.arange(256)


def write(path, code, y, header=False):
    lines = [" v-sweep          y"] if header else []
    lines += [f" {c:.9e}  {v:.9e}" for c, v in zip(code, y)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(done):
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


def test_ideal_transfer(tmp_path):
    got = figures_of(run(["finstep.static", str(write(tmp_path / "s.dat", CODES, (CODES - 127.5) * LSB))]))
    assert set(got) == {"inl_abs_lsb", "dnl_abs_lsb", "gain_err_pct", "offset_lsb"}
    assert got["inl_abs_lsb"] < 1e-6 and got["dnl_abs_lsb"] < 1e-6
    assert abs(got["gain_err_pct"]) < 1e-4 and abs(got["offset_lsb"]) < 1e-6


def test_known_bow_step_gain_and_offset(tmp_path):
    """A bow of 0.6 LSB, a 0.3 LSB step at the major carry, 1 % gain error and 2 LSB offset."""
    x = (CODES - 127.5) / 127.5
    lsb = LSB * 1.01
    y = (CODES - 127.5) * lsb + 0.6 * lsb * (x ** 2 - np.mean(x ** 2)) + 0.3 * lsb * (CODES >= 128) + 2 * LSB
    got = figures_of(run(["finstep.static", str(write(tmp_path / "s.dat", CODES, y, header=True))]))
    gain, offset = np.polyfit(CODES, y, 1)
    inl = (y - gain * CODES - offset) / gain
    assert got["inl_abs_lsb"] == pytest.approx(np.max(np.abs(inl)), rel=1e-4)
    assert got["dnl_abs_lsb"] == pytest.approx(np.max(np.abs(np.diff(y) / gain - 1)), rel=1e-4)
    assert got["dnl_abs_lsb"] == pytest.approx(0.3, abs=0.01)
    assert got["gain_err_pct"] == pytest.approx((gain * 255 - 255 * LSB) / (255 * LSB) * 100, rel=1e-4)
    assert got["offset_lsb"] == pytest.approx((gain * 127.5 + offset) / LSB, rel=1e-4)


def test_rows_in_any_order(tmp_path):
    order = np.random.default_rng(1).permutation(256)
    got = figures_of(run(["finstep.static", str(write(tmp_path / "s.dat", CODES[order], ((CODES - 127.5) * LSB)[order]))]))
    assert got["inl_abs_lsb"] < 1e-6


BAD = {
    "255 rows": lambda c, y: (c[:-1], y[:-1]),
    "257 rows": lambda c, y: (np.append(c, 255), np.append(y, y[-1])),
    "a code twice": lambda c, y: (np.where(c == 7, 8, c), y),
    "a code not an integer": lambda c, y: (np.where(c == 7, 7.5, c), y),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_transfer_refused(tmp_path, name):
    code, y = BAD[name](CODES.astype(float), (CODES - 127.5) * LSB)
    done = run(["finstep.static", str(write(tmp_path / "s.dat", code, y))])
    assert done.returncode == 2 and "error" in done.stderr and done.stdout == ""


@pytest.mark.parametrize("garble", ["1.2.3e-3", "nan", "inf", "abc", "1e-3 5", "0x10"])
def test_garbled_number_refused(tmp_path, garble):
    path = write(tmp_path / "s.dat", CODES, (CODES - 127.5) * LSB)
    lines = path.read_text().splitlines()
    lines[100] = f" 1.000000000e+02 {garble}"
    path.write_text("\n".join(lines) + "\n")
    done = run(["finstep.static", str(path)])
    assert done.returncode == 2 and "error" in done.stderr and done.stdout == ""


def test_missing_file_refused(tmp_path):
    done = run(["finstep.static", str(tmp_path / "none.dat")])
    assert done.returncode == 2 and done.stdout == ""


def test_falling_transfer_fails_without_figures(tmp_path):
    done = run(["finstep.static", str(write(tmp_path / "s.dat", CODES, -(CODES - 127.5) * LSB))])
    assert done.returncode == 1 and done.stdout == "" and "falls" in done.stderr
