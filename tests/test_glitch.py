"""Glitch post (design review D4): known areas, an offset alone, refused records."""
import numpy as np
import pytest

from finstep import glitch
from conftest import ROOT, figures, run

T = glitch.PERIOD
TAU = 0.6e-9            # output pole, about 276 ohm and 2.2 pF
STEP_AT = T / 2 + 0.3e-9
AREA = 0.8e-12          # volt seconds of the planted glitch
PICK = (127, 128)


def synthetic(offset=True, planted=None):
    """(time, y) of a linear DAC over the bench's schedule: settling steps, a periodic offset, and a
    Gaussian glitch of area AREA at the step of the pick 'planted'."""
    codes, where = glitch.schedule()
    time = np.arange(int(round(len(codes) * T / 5e-12)) + 1) * 5e-12
    full = 0.5
    y = np.full_like(time, full * (codes[0] / 255 - 0.5))
    for symbol in range(1, len(codes)):
        delta = codes[symbol] - codes[symbol - 1]
        if delta:
            start = symbol * T + STEP_AT
            late = np.maximum(time - start, 0)
            y += full * delta / 255 * np.where(time > start, 1 - np.exp(-late / TAU), 0.0)
    if offset:
        phase = np.mod(time, T) / T
        y += 3e-3 * np.sin(2 * np.pi * phase) + 2e-3 * np.exp(-((phase - 0.52) / 0.01) ** 2)
    if planted:
        centre = where[planted] * T + STEP_AT + 0.2e-9
        width = 50e-12
        y += AREA / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - centre) / width) ** 2)
    return time, y


def write(path, time, y, common=0.125):
    lines = [" time                v(outp)             v(outn)"]
    lines += [f" {t:.12e} {common + v / 2:.12e} {common - v / 2:.12e}" for t, v in zip(time, y)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_area_read_within_5_percent():
    areas = glitch.glitches(*synthetic(planted=PICK))
    assert areas[PICK] == pytest.approx(AREA, rel=0.05)
    for pick, area in areas.items():
        if pick != PICK:
            assert abs(area) < 0.01 * AREA


def test_sign_follows_the_glitch():
    time, y = synthetic()
    _, where = glitch.schedule()
    centre = where[(240, 239)] * T + STEP_AT
    y = y - AREA / (50e-12 * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - centre) / 50e-12) ** 2)
    areas = glitch.glitches(time, y)
    assert areas[(240, 239)] == pytest.approx(-AREA, rel=0.05)
    assert glitch.figures(areas)["glitch_pvs"] == pytest.approx(AREA * 1e12, rel=0.05)


def test_periodic_offset_alone_reads_zero():
    areas = glitch.glitches(*synthetic(offset=True))
    assert max(abs(area) for area in areas.values()) < 1e-3 * 1e-12


def test_command_prints_the_figure(tmp_path):
    path = write(tmp_path / "glitch.dat", *synthetic(planted=PICK))
    done = run(["finstep.glitch", str(path)])
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["glitch_pvs"] == pytest.approx(AREA * 1e12, rel=0.05)
    assert found["glitch_127_128_pvs"] == pytest.approx(AREA * 1e12, rel=0.05)


def garbled(lines):
    lines[500] = lines[500].replace("e", "x", 1)
    return lines


@pytest.mark.parametrize("edit", [
    lambda lines: lines[: len(lines) // 2],                      # short record
    garbled,                                                     # garbled number
    lambda lines: lines[:300] + [lines[300].rsplit(" ", 1)[0]] + lines[301:],   # missing column
    lambda lines: [lines[0].replace("v(outn)", "v(out2)")] + lines[1:],        # wrong vectors
    lambda lines: [],                                            # empty
], ids=["short", "garbled", "column", "vectors", "empty"])
def test_bad_record_is_refused(tmp_path, edit):
    good = write(tmp_path / "good.dat", *synthetic())
    path = tmp_path / "glitch.dat"
    path.write_text("\n".join(edit(good.read_text().splitlines())) + "\n")
    done = run(["finstep.glitch", str(path)])
    assert done.returncode == 2
    assert "error" in done.stderr
    assert "glitch_pvs" not in done.stdout


def test_missing_record_is_refused(tmp_path):
    done = run(["finstep.glitch", str(tmp_path / "none.dat")])
    assert done.returncode == 2
    assert "glitch_pvs" not in done.stdout


def test_cell_that_does_not_switch_is_refused():
    time, y = synthetic()
    _, where = glitch.schedule()
    late = time > where[(15, 16)] * T + STEP_AT
    y = y - np.where(late, 16 * 0.5 / 255, 0.0)
    with pytest.raises(glitch.GlitchError):
        glitch.glitches(time, y)


def test_committed_deck_is_generated():
    assert (ROOT / "benches/glitch.sp").read_text() == glitch.deck_text()
