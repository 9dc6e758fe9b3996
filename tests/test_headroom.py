"""finstep.headroom: the margin of a known sweep, and refusals of bad sweep files."""
import numpy as np
import pytest

from conftest import run

LSB = 1.96e-3


def write_sweeps(folder, vdda_knee=1.05, out_knee=0.40, damage=None):
    """Four sweeps in wrdata's layout (x y pairs): full scale 500 mV that falls 1 mV per 10 mV past
    each knee. damage(name, lines) may spoil one file."""
    vdda = np.linspace(1.2, 0.9, 61)
    out = np.linspace(0.25, 0.55, 61)
    fs_vdda = 0.5 - 0.1 * np.clip(vdda_knee - vdda, 0, None)
    fs_out = 0.5 - 0.1 * np.clip(out - out_knee, 0, None)
    files = {
        "headroom_vdda_255.dat": [f"{v:.9e} {f / 2:.9e}" for v, f in zip(vdda, fs_vdda)],
        "headroom_vdda_0.dat": [f"{v:.9e} {-f / 2:.9e}" for v, f in zip(vdda, fs_vdda)],
        "headroom_out_255.dat": [f"{v:.9e} {f / 2:.9e} {v:.9e} {v:.9e}" for v, f in zip(out, fs_out)],
        "headroom_out_0.dat": [f"{v:.9e} {-f / 2:.9e} {v:.9e} {v:.9e}" for v, f in zip(out, fs_out)],
    }
    for name, lines in files.items():
        if damage:
            lines = damage(name, lines)
        (folder / name).write_text("\n".join(lines) + "\n")
    return folder


def test_known_knees_give_the_margins(tmp_path):
    done = run(["finstep.headroom", str(write_sweeps(tmp_path))])
    assert done.returncode == 0, done.stderr
    got = {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in done.stdout.splitlines() if " = " in l}
    # full scale moves 0.196 mV after 1.96 mV past the knee; the sweep's 5 mV grid rounds up
    assert got["margin_vdda_mv"] == pytest.approx(155, abs=5.1)
    assert got["margin_out_mv"] == pytest.approx(150, abs=5.1)
    assert got["margin_mv"] == min(got["margin_vdda_mv"], got["margin_out_mv"])


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN", "1.2.3", "0x10"])
def test_a_non_finite_or_garbled_value_is_refused(tmp_path, word):
    def spoil(name, lines):
        if name == "headroom_out_0.dat":
            lines = list(lines)
            lines[30] = lines[30].split()[0] + f" {word} 0.4 0.4"
        return lines
    done = run(["finstep.headroom", str(write_sweeps(tmp_path, damage=spoil))])
    assert done.returncode == 2
    assert "headroom_out_0.dat, line 31" in done.stderr
    assert done.stdout == ""


def test_a_first_line_of_nan_is_not_taken_for_a_header(tmp_path):
    def spoil(name, lines):
        return ["nan nan"] + list(lines[1:]) if name == "headroom_vdda_0.dat" else lines
    done = run(["finstep.headroom", str(write_sweeps(tmp_path, damage=spoil))])
    assert done.returncode == 2 and done.stdout == ""


def test_a_short_sweep_is_refused(tmp_path):
    done = run(["finstep.headroom", str(write_sweeps(tmp_path, damage=lambda n, l: l[:12]))])
    assert done.returncode == 2
    assert "only 12 sweep points" in done.stderr


def test_a_missing_file_is_refused(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "headroom_vdda_255.dat").unlink()
    done = run(["finstep.headroom", str(tmp_path)])
    assert done.returncode == 2
    assert "cannot read" in done.stderr and done.stdout == ""


def test_a_wrong_column_count_is_refused(tmp_path):
    def spoil(name, lines):
        return [" ".join(l.split()[:3]) for l in lines] if name == "headroom_out_255.dat" else lines
    done = run(["finstep.headroom", str(write_sweeps(tmp_path, damage=spoil))])
    assert done.returncode == 2
    assert "3 columns, 4 expected" in done.stderr
