"""finstep.array: the 256-code transfer from the 19 cell currents, its INL and DNL; refusals."""
import numpy as np
import pytest

from conftest import run, figures

IU = 1e-3 / 255
NAMES = [f"c{k}" for k in range(14, -1, -1)] + ["cb3", "cb2", "cb1", "cb0"]
WEIGHT = {**{f"c{k}": 16 for k in range(15)}, "cb3": 8, "cb2": 4, "cb1": 2, "cb0": 1}


def write(path, currents, skip=(), extra=""):
    lines = [f"i(v{name}) = {currents[name]:.10e}" for name in NAMES if name not in skip]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def ideal():
    return {name: WEIGHT[name] * IU for name in NAMES}


def test_ideal_array(tmp_path):
    done = run(["finstep.array", str(write(tmp_path / "a.dat", ideal()))])
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert set(got) == {"inl_abs_lsb", "dnl_abs_lsb"}
    assert got["inl_abs_lsb"] < 1e-9 and got["dnl_abs_lsb"] < 1e-9


def test_known_transfer(tmp_path):
    """CB3 high by 0.5 LSB, the first unary cell low by 1 LSB: the INL and DNL of that exact transfer."""
    cur = ideal()
    cur["cb3"] += 0.5 * IU
    cur["c0"] -= 1.0 * IU
    code = np.arange(256)
    y = np.array([sum(cur[f"c{t}"] for t in range(c // 16)) + sum(cur[f"cb{b}"] for b in range(4) if (c % 16) >> b & 1)
                  for c in code])
    gain, offset = np.polyfit(code, y, 1)
    inl = np.max(np.abs((y - gain * code - offset) / gain))
    dnl = np.max(np.abs(np.diff(y) / gain - 1))
    got = figures(run(["finstep.array", str(write(tmp_path / "a.dat", cur))]).stdout)
    assert got["inl_abs_lsb"] == pytest.approx(inl, rel=1e-5)
    assert got["dnl_abs_lsb"] == pytest.approx(dnl, rel=1e-5)
    # by hand: the step 15 -> 16 trades 15.5 LSB of binary cells for 15 of C0, a DNL near -1.5 LSB
    assert got["dnl_abs_lsb"] == pytest.approx(1.5, abs=0.05)


BAD = {
    "a cell missing": dict(skip=("c7",)),
    "a cell twice": dict(extra="i(vc7) = 6.27e-05\n"),
    "an unknown cell": dict(extra="i(vc15) = 6.27e-05\n"),
    "a garbled number": dict(extra_replace=("cb1", "7.8x-06")),
    "nan": dict(extra_replace=("cb2", "nan")),
    "a negative current": dict(extra_replace=("c3", "-6.27e-05")),
    "a line of noise": dict(extra="Warning: singular matrix\n"),
    "empty": dict(empty=True),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_input_refused(tmp_path, name):
    case = BAD[name]
    path = tmp_path / "a.dat"
    if case.get("empty"):
        path.write_text("")
    else:
        write(path, ideal(), skip=case.get("skip", ()), extra=case.get("extra", ""))
        if "extra_replace" in case:
            cell, word = case["extra_replace"]
            lines = [f"i(v{cell}) = {word}" if line.startswith(f"i(v{cell}) ") else line
                     for line in path.read_text().splitlines()]
            path.write_text("\n".join(lines) + "\n")
    done = run(["finstep.array", str(path)])
    assert done.returncode == 2
    assert "array: error:" in done.stderr
    assert " = " not in done.stdout


def test_missing_file(tmp_path):
    done = run(["finstep.array", str(tmp_path / "nothing.dat")])
    assert done.returncode == 2 and "cannot read" in done.stderr and done.stdout == ""
