"""Specification 2.2 case 5 and the other refusals of the record reader (R3, R7)."""
import numpy as np
import pytest

from finstep import codes, wave
from conftest import R, pulse_output, run, write_record, zoh_pole_pulse


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    y = {name: pulse_output(codes.applied(name)[0], zoh_pole_pulse(300e6, codes.T / 2 + 0.1e-9))
         for name in "abd"}
    paths = {name: write_record(folder / f"wave_{name}.txt", y[name], end_t=len(codes.applied(name)[0]) * codes.T)
             for name in "abd"}
    return paths


def lines_of(path):
    return path.read_text().splitlines()


def variant(tmp_path, good, edit):
    lines = lines_of(good["a"])
    path = tmp_path / "wave_a.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def grid_line(lines, k):
    """Index of the row at the sample instant k T/20."""
    target = k * codes.DT
    for i, line in enumerate(lines[1:], 1):
        if abs(float(line.split()[0]) - target) < 1e-15:
            return i
    raise AssertionError("no such instant")


EDITS = {
    "truncated before the tail": lambda lines: lines[:grid_line(lines, (codes.LAST + 3) * R)],
    "truncated mid-row": lambda lines: lines[:-40] + [lines[-40][:30]],
    "empty": lambda lines: [],
    "header only": lambda lines: lines[:1],
    "no header": lambda lines: lines[1:],
    "garbled number": lambda lines: lines[:500] + [lines[500].replace("e-", "e-x", 1)] + lines[501:],
    "double dot": lambda lines: lines[:600] + [lines[600].replace(".", "..", 1)] + lines[601:],
    "nan": lambda lines: lines[:700] + [" ".join(lines[700].split()[:2] + ["nan"] + lines[700].split()[3:])] + lines[701:],
    "missing sample instant": lambda lines: (lambda i: lines[:i] + lines[i + 1:])(grid_line(lines, 2000)),
    "time not increasing": lambda lines: lines[:800] + [lines[801], lines[800]] + lines[802:],
    "repeated time, other values": lambda lines: (lines[:800] + [lines[800], " ".join(lines[800].split()[:1] + [
        "0.5"] + lines[800].split()[2:])] + lines[801:]),
    "binary noise": lambda lines: lines[:900] + ["\x00\x01\x02 \x03"] + lines[900:],
}


def test_good_record_read(good):
    assert run(["finstep.wave", str(good["a"])]).returncode == 0
    header, data, grid = wave.record(good["a"], ["v(outp)", "v(outn)", "i(vdda)", "i(vddd)"])
    assert len(grid) == codes.N_SYMBOLS * R + 1


@pytest.mark.parametrize("name", sorted(EDITS))
def test_bad_record_refused_by_reader(tmp_path, good, name):
    path = variant(tmp_path, good, EDITS[name])
    done = run(["finstep.wave", str(path)])
    assert done.returncode == 2
    assert "error" in done.stderr and str(path) in done.stderr
    assert " = " not in done.stdout


@pytest.mark.parametrize("name", sorted(EDITS))
def test_bad_record_refused_by_wideband_post_without_figures(tmp_path, good, name):
    path = variant(tmp_path, good, EDITS[name])
    done = run(["finstep.wideband", "--post", str(path), str(good["b"]), str(good["d"]), "--vdd", "1.2", "--vddd", "1.2"])
    assert done.returncode == 2
    assert "wideband: error" in done.stderr
    assert done.stdout == ""


def test_short_record_message_names_the_tail(tmp_path, good):
    path = variant(tmp_path, good, EDITS["truncated before the tail"])
    done = run(["finstep.wave", str(path)])
    assert "before the end of the tail" in done.stderr


def test_wrong_vectors_refused(tmp_path, good):
    path = variant(tmp_path, good, lambda lines: [lines[0].replace("v(outn)", "v(outx)")] + lines[1:])
    with pytest.raises(wave.WaveError, match="expected"):
        wave.read(path, ["v(outp)", "v(outn)", "i(vdda)", "i(vddd)"])


def test_instant_off_by_more_than_tolerance_refused(tmp_path):
    y = np.zeros((codes.N_SYMBOLS, R))
    path = write_record(tmp_path / "w.txt", y, extra=False)
    lines = lines_of(path)
    words = lines[1234].split()
    words[0] = f"{float(words[0]) + 1e-13:.12e}"
    lines[1234] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.WaveError, match="non-uniform"):
        wave.record(path, None)


def test_repeated_time_with_repeated_values_kept_once(tmp_path, good):
    """ngspice's sub-digit steps after a breakpoint write one time several times with the same values:
    the record is read with that point once."""
    path = variant(tmp_path, good, lambda lines: lines[:800] + [lines[800]] * 3 + lines[801:])
    _, data = wave.read(path)
    _, plain = wave.read(good["a"])
    assert np.array_equal(data, plain)
