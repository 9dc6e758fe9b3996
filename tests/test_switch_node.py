"""Switch-node post: known excursion, skew and VDDL droop, worst cell and event in both orders, refused records."""
import numpy as np
import pytest

from finstep import switch_node as sn
from conftest import figures, run

STEP = 2e-12
EDGES = [5e-9, 15e-9, 25e-9, 35e-9, 45e-9]
DELAY = 250e-12


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def synthetic(bumps=None, late=None, output_scale=1.0, dips=None):
    """Columns of a switch_node record: every cell captures 0, 1, 0, 1, 0 at the five falling edges.
    bumps: {cell: (rise_v, fall_v)} on the common-source node after the edge at 25 ns.
    late: {cell: seconds} added to that cell's gate crossings.
    dips: {edge index: volts} dips of VDDL 0.3 ns after those edges, from 0.45 V."""
    time = np.arange(int(round(52e-9 / STEP)) + 1) * STEP
    supply = 1.2
    clock = np.full_like(time, supply)
    for edge in EDGES:
        clock = np.where(time >= edge - 50e-12, ramp(time, edge - 50e-12, 100e-12, supply, 0), clock)
        clock = np.where(time >= edge + 5e-9 - 50e-12, ramp(time, edge + 5e-9 - 50e-12, 100e-12, 0, supply), clock)
    columns = {"v(clk)": clock, "v(xcore.clkl)": clock}
    y = np.full_like(time, -0.25)
    for number, edge in enumerate(EDGES):
        y = np.where(time >= edge + 0.4e-9, 0.25 if number % 2 else -0.25, y)
    columns["v(outp)"] = 0.125 + output_scale * y / 2
    columns["v(outn)"] = 0.125 - output_scale * y / 2
    for cell in sn.CELLS:
        bit = np.zeros_like(time)
        for number, edge in enumerate(EDGES):
            start = edge + DELAY + (late or {}).get(cell, 0.0) - 50e-12
            bit = np.where(time >= start, ramp(time, start, 100e-12, 1 - number % 2, number % 2), bit)
        columns[f"v(xcore.gp{cell})"] = supply * (1 - bit)
        columns[f"v(xcore.gn{cell})"] = supply * bit
        node = np.full_like(time, 0.5)
        rise, fall = (bumps or {}).get(cell, (0.0, 0.0))
        node -= fall * np.exp(-0.5 * ((time - 25.2e-9) / 20e-12) ** 2)
        node += rise * np.exp(-0.5 * ((time - 25.35e-9) / 30e-12) ** 2)
        columns[f"v(xcore.xarray.cs{cell})"] = node
    rail = np.full_like(time, 0.45)
    for index, depth in (dips or {}).items():
        rail -= depth * np.exp(-0.5 * ((time - EDGES[index] - 0.3e-9) / 0.1e-9) ** 2)
    columns["v(xcore.vddl)"] = rail
    return time, columns


def write(path, time, columns):
    lines = [" time " + " ".join(sn.VECTORS)]
    for row in range(len(time)):
        lines.append(f" {time[row]:.9e} " + " ".join(f"{columns[name][row]:.9e}" for name in sn.VECTORS))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_excursion_and_skew():
    figures_ = sn.analyse(*synthetic(bumps={12: (0.021, 0.008), 7: (0.011, 0.017)}, late={3: 9e-12}))
    assert figures_["cs_excursion_mv"] == pytest.approx(21.0, abs=0.3)
    assert figures_["cs_worst_cell"] == 12
    assert figures_["cs_up_mv"] == pytest.approx(21.0, abs=0.3)
    assert figures_["cs_down_mv"] == pytest.approx(17.0, abs=0.3)
    assert figures_["skew_ps"] == pytest.approx(9.0, abs=0.2)
    assert figures_["gate_delay_ps"] == pytest.approx(DELAY * 1e12, abs=1)
    assert figures_["cross_frac"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("first, second", [(18, 4), (4, 18)])
def test_worst_cell_in_either_order(first, second):
    figures_ = sn.analyse(*synthetic(bumps={first: (0.012, 0.0), second: (0.0, 0.026)}))
    assert figures_["cs_worst_cell"] == second
    assert figures_["cs_excursion_mv"] == pytest.approx(26.0, abs=0.3)


def test_binary_cells_set_the_row():
    figures_ = sn.analyse(*synthetic(bumps={0: (0.040, 0.0), 9: (0.010, 0.0)}))
    assert figures_["cs_excursion_mv"] == pytest.approx(40.0, abs=0.3)
    assert figures_["cs_worst_cell"] == 0
    assert figures_["cs_binary_mv"] == pytest.approx(40.0, abs=0.3)
    assert figures_["cs_unary_mv"] == pytest.approx(10.0, abs=0.3)


@pytest.mark.parametrize("dips", [{2: 0.012, 3: 0.021}, {2: 0.021, 3: 0.012}])
def test_vddl_droop_worst_event_in_either_order(dips):
    figures_ = sn.analyse(*synthetic(dips=dips))
    assert figures_["vddl_mv"] == pytest.approx(450.0, abs=0.1)
    assert figures_["vddl_droop_mv"] == pytest.approx(21.0, abs=0.2)
    assert figures_["vddl_event_droop_mv"] == pytest.approx(21.0, abs=0.2)


def test_vddl_droop_counts_a_slow_fall():
    """A rail that sinks 5 mV over the record and dips 10 mV at the last edge reads 15 mV below idle."""
    time, columns = synthetic(dips={4: 0.010})
    columns["v(xcore.vddl)"] = columns["v(xcore.vddl)"] - 0.005 * np.clip((time - 15e-9) / 30e-9, 0, 1)
    figures_ = sn.analyse(time, columns)
    assert figures_["vddl_droop_mv"] == pytest.approx(15.0, abs=0.3)
    assert figures_["vddl_event_droop_mv"] == pytest.approx(10.0, abs=0.6)


def test_cell_that_does_not_switch_is_refused():
    time, columns = synthetic()
    columns["v(xcore.gp5)"] = np.full_like(time, 1.2)
    columns["v(xcore.gn5)"] = np.zeros_like(time)
    with pytest.raises(sn.SwitchNodeError):
        sn.analyse(time, columns)


def test_wrong_output_is_refused():
    with pytest.raises(sn.SwitchNodeError):
        sn.analyse(*synthetic(output_scale=-1.0))


def test_command_prints_and_refuses(tmp_path):
    good = write(tmp_path / "switch_node.dat", *synthetic(bumps={10: (0.015, 0.0)}))
    done = run(["finstep.switch_node", str(good)])
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["cs_excursion_mv"] == pytest.approx(15.0, abs=0.3)

    lines = good.read_text().splitlines()
    bad = tmp_path / "garbled.dat"
    bad.write_text("\n".join(lines[:400] + [lines[400].replace("e", "q", 1)] + lines[401:]) + "\n")
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    for path in (bad, short, tmp_path / "missing.dat"):
        done = run(["finstep.switch_node", str(path)])
        assert done.returncode == 2
        assert "cs_excursion_mv" not in done.stdout
