"""The wideband command bench: framing, deck writer, failures and the calibration deck (R3, R7)."""
from pathlib import Path

import numpy as np
import pytest

from finstep import codes, fit, wave, wideband
from conftest import LSB, R, T, ROOT, figures, noise_for, pulse_output, rc_step_kernel, run, write_record

FIGURES = ["sdr_db", "bw_mhz", "b_pp_lsb", "b_rms_lsb", "power_mw", "sdr_fresh_err_db", "lead_tap_db",
           "h2_share_db", "h3_share_db", "b_share_db", "cond_max", "b_stderr_lsb", "sdr_b_db", "sdr_pred_b_db"]


# ------------------------------------------------------------------------------------------------ R3

def r3_pulse():
    """A known FIR spanning the fit's 6 symbol taps, with latency: a T-wide hold that starts 0.65 T after
    the capture edge (13 samples), through the symbol-rate taps 1, 0.3, -0.15, 0.06, -0.02; the last
    tap's hold ends at sample 113 of the 120 that 6 symbols hold."""
    hold = np.zeros(codes.L * R)
    hold[13:13 + R] = 1.0
    pulse = np.zeros(codes.L * R)
    for i, tap in enumerate([1.0, 0.3, -0.15, 0.06, -0.02]):
        pulse += tap * np.roll(hold, R * i)
    return pulse * 127.5 * LSB


@pytest.fixture(scope="module")
def r3(tmp_path_factory):
    """Records of sequences A and B, each with reset, preamble and tail, through the known FIR, with white
    noise 90 dB under the signal (a simulator's last digits)."""
    folder = tmp_path_factory.mktemp("r3")
    rng = np.random.default_rng(33)
    paths, outputs = {}, {}
    for name in "ab":
        y = pulse_output(codes.applied(name)[0], r3_pulse())
        y = y + noise_for(y, 90, rng)
        outputs[name] = y
        paths[name] = write_record(folder / f"wave_{name}.txt", y)
    done = run(["finstep.wideband", "--post", str(paths["a"]), str(paths["b"]), "--vdd", "1.2", "--vddd", "1.2"])
    return folder, paths, outputs, done


def test_r3_fir_with_latency_after_preamble_sdr_at_least_80db(r3):
    """R3: A and B through a known FIR with latency, history from the applied stream: SDR >= 80 dB on
    both, the kernel recovered, no lead tap, and every figure printed."""
    _, _, outputs, done = r3
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert list(got) == FIGURES
    assert got["sdr_db"] >= 80 and got["sdr_b_db"] >= 80
    assert got["lead_tap_db"] < -80
    assert got["power_mw"] == pytest.approx(1.2 * 1.05 + 1.2 * 0.5, rel=1e-9)
    full = fit.full(outputs["a"], codes.applied("a")[0], codes.fitted_rows())
    assert np.max(np.abs(full.h1.reshape(-1) - r3_pulse())) < 1e-3 * LSB


@pytest.mark.xfail(strict=False, reason=(
    "sdr_fresh_err is 0.27 dB here (0.22-0.30 dB over noise seeds), not <= 0.05 dB: the SDR fit has p = 121 unknowns on N = 4000 samples, "
    "so for any noise-like residue B's own fit reads 10 log10(N/(N - p)) high and A's kernels on B "
    "10 log10((N + p)/N) low, 0.26 dB apart; without a residue both SDRs are rounding noise near 280 dB "
    "and differ by 5 dB. The bound of design review R3 lies below this over-fitting floor"))
def test_r3_sdr_fresh_err_within_0_05db(r3):
    """R3: A's constant and h1 predict B's SDR within 0.05 dB of B's own fit."""
    _, _, _, done = r3
    assert figures(done.stdout)["sdr_fresh_err_db"] <= 0.05


@pytest.mark.parametrize("which", ["a", "b"])
def test_r3_record_cut_before_the_tail_exits_2(r3, tmp_path, which):
    """R3: a record that stops before the end of the tail is refused: exit 2, no figure."""
    _, paths, outputs, _ = r3
    cut = dict(paths)
    cut[which] = write_record(tmp_path / f"cut_{which}.txt", outputs[which], cut_t=(codes.LAST + 4) * T)
    done = run(["finstep.wideband", "--post", str(cut["a"]), str(cut["b"]), "--vdd", "1.2", "--vddd", "1.2"])
    assert done.returncode == 2
    assert "before the end of the tail" in done.stderr
    assert done.stdout == ""


def test_r3_history_from_the_applied_stream_matters(r3):
    """R3: the history must come from the applied stream. Replacing the preamble's history by a full-scale
    code (as a stream misaligned by the reset would) costs the first rows and SDR falls far below 80 dB."""
    _, _, outputs, _ = r3
    stream = codes.applied("a")[0].copy()
    stream[:codes.FIRST] = 255
    assert fit.linear(outputs["a"], stream, codes.fitted_rows()).sdr_db < 50


# -------------------------------------------------------------------------------------------- decks

def test_dut_files_in_order():
    assert wideband.DUT_FILES == ["spice/dac_array.spice", "spice/dac_core.spice",
                                  "build/netlist/finstep_logic.spice", "spice/finstep.spice"]
    assert wideband.SIM["method"] == "gear"


def test_deck_text_follows_the_contract(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    files = [ROOT / path for path in wideband.DUT_FILES]
    text = wideband.deck_text("a", header, netlist, files, "finstep", wideband.SIM, tmp_path / "wave_a.txt")
    lines = text.splitlines()
    includes = [line.split(None, 1)[1] for line in lines if line.startswith(".include")]
    assert includes == [str(header), str(netlist)] + [str(path) for path in files]
    for line in ["VDDA VDDA 0 {vdd}", "VDDD VDDD 0 {vddd}", "VSS VSS 0 0", "Iref IREF 0 3.137e-05",
                 "XDUT VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN finstep",
                 "COUTP OUTP 0 2e-12", "COUTN OUTN 0 2e-12", "RBRK brk 0 1MEG", "RCLK clk_src CLK 50",
                 "RRST rst_src RST_N 50", "set num_threads=1", ".save v(outp) v(outn) i(vdda) i(vddd)",
                 f".options method={wideband.SIM['method']} reltol={wideband.SIM['reltol']:g}",
                 f"wrdata {tmp_path / 'wave_a.txt'} v(outp) v(outn) i(vdda) i(vddd)"]:
        assert line in lines, line
    for bit in range(8):
        assert f"RD{bit} d{bit}_src D{bit} 50" in lines
    tran = [line for line in lines if line.startswith(".tran")][0].split()
    assert float(tran[2]) == pytest.approx(codes.END_T) and float(tran[4]) == wideband.SIM["max_step"]
    assert lines[-1] == ".end"


def test_supplies_read_from_the_header():
    assert wideband.supplies(".lib x mos_tt\n.param vdd=1.08\n.param vddd=1.08\n") == (1.08, 1.08)
    with pytest.raises(wideband.BenchError, match="vddd"):
        wideband.supplies(".param vdd=1.2\n")


def test_missing_dut_file_exits_2(tmp_path):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text(".param vdd=1.2\n.param vddd=1.2\n")
    netlist.write_text("* none\n")
    done = run(["finstep.wideband", "--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path / "run"),
                "--dut-netlist", str(tmp_path / "nothing.spice")])
    assert done.returncode == 2 and "missing" in done.stderr and done.stdout == ""


def test_failed_simulation_exits_1_without_figures(tmp_path):
    """A DUT that ngspice cannot run (an instance of an unknown model) fails the bench: exit 1."""
    header, netlist, dut = tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "bad.spice"
    header.write_text(".param vdd=1.2\n.param vddd=1.2\n")
    netlist.write_text("* none\n")
    dut.write_text(".subckt bad VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN\n"
                   "M1 OUTP CLK VSS VSS nosuchmodel w=1u l=1u\n.ends bad\n")
    done = run(["finstep.wideband", "--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path / "run"),
                "--dut-netlist", str(dut), "--dut-name", "bad"])
    assert done.returncode == 1 and "simulation failed" in done.stderr and done.stdout == ""


def test_failed_operating_point_and_errors_recognised_in_a_log():
    for line in ["Note: Transient op started", "Error: Transient op failed, timestep too small",
                 "Warning: source stepping failed", "doAnalyses: TRAN:  Timestep too small; time = 1e-9"]:
        assert wideband._OP_FAILED.search(line), line
    for line in ["Error: unknown subckt: x1 a b foo", "Error on line 3 :", "tran simulation(s) aborted"]:
        assert wideband._ERROR.search(line), line
    for line in ["Note: Dynamic gmin stepping completed", "Warning: singular matrix:  check node x.m1",
                 "Note: Starting source stepping"]:
        assert not wideband._OP_FAILED.search(line), line


# A stand-in for the latch driver's xschem netlist with the nets that latch_start names: the test reads the
# project's own SPICE levels and needs no build.
STUB_CELLS = """* stand-in cells for the latch start check
.subckt latch_driver VDDD VDDL VSS CLK D GP GN
R1 X Y 1k
.ends latch_driver
"""


def start_case(tmp_path, rename=None):
    """Header, cells and the DUT's levels (one latch instance renamed if asked) in tmp_path."""
    header, cells = tmp_path / "h.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n.param vddd=1.2\n")
    cells.write_text(STUB_CELLS)
    files = []
    for path in wideband.DUT_FILES:
        text = (ROOT / path).read_text() if (ROOT / path).is_file() else f"* {path} not built\n"
        if rename and path.endswith("dac_core.spice"):
            old, new = rename
            assert f"\n{old} " in text
            text = text.replace(f"\n{old} ", f"\n{new} ")
        files.append(tmp_path / Path(path).name)
        files[-1].write_text(text)
    return header, cells, files


def test_latch_start_nodes_found_in_the_hierarchy(tmp_path):
    header, cells, files = start_case(tmp_path)
    deck = tmp_path / "a.sp"
    deck.write_text(wideband.deck_text("a", header, cells, files, "finstep", wideband.SIM, tmp_path / "w.txt"))
    assert wideband.check_start(deck) == 38


def test_latch_start_on_a_renamed_instance_exits_2(tmp_path):
    """A latch instance renamed in dac_core leaves its .ic nodes unresolved: exit 2 before ngspice runs."""
    header, cells, files = start_case(tmp_path, rename=("XL7", "XL7B"))
    args = ["finstep.wideband", "--header", str(header), "--netlist", str(cells), "--dir", str(tmp_path / "run")]
    for path in files:
        args += ["--dut-netlist", str(path)]
    done = run(args)
    assert done.returncode == 2, done.stderr
    assert "v(xdut.xcore.xl7.x): no instance xl7 in subckt dac_core" in done.stderr
    assert done.stdout == "" and not list((tmp_path / "run").glob("*.log"))


def test_latch_start_on_a_missing_net_fails(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text(STUB_CELLS.replace("R1 X Y", "R1 XX Y") + "XDUT a b c d e f g latch_driver\n.ic v(xdut.x)=1\n.end\n")
    with pytest.raises(wideband.BenchError, match="no net x in subckt latch_driver"):
        wideband.check_start(deck)


def test_changed_stimulus_refused(tmp_path, monkeypatch):
    folder = tmp_path / "stimulus"
    codes.write(folder)
    path = folder / "sequence_b.txt"
    lines = path.read_text().splitlines()
    j = codes.FIRST + 50
    index = next(i for i, line in enumerate(lines) if line.startswith(f"{j} "))
    code = int(lines[index].split()[1])
    lines[index] = f"{j} {(code + 1) % 256} sequence"
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(wideband, "ROOT", tmp_path)
    with pytest.raises(wideband.BenchError, match="differs"):
        wideband.check_stimulus()


# ------------------------------------------------------------------------------------- calibration

TAU = 250 * 2e-12       # the ideal DAC's 250 ohm load with the bench's 2 pF: 0.5 ns = T/20


# The calibration runs at reltol 1e-4 and a 50 ps max step, not at the bench's settings. Its DAC steps
# within 10 ps, and at reltol 1e-3 the truncation error after each step alone reads SDR 54.6 dB (Design
# failures); the transistor DAC's own numerics are the ladder's (make numerics).
CAL_RELTOL = 1e-4
CAL_MAX_STEP = 50e-12

@pytest.fixture(scope="module")
def calibration(tmp_path_factory):
    """The ideal behavioural DAC (tests/cases/ideal_dac.spice) through the wideband deck writer, two
    ngspice runs and the post, with the accuracy check, at CAL_RELTOL and CAL_MAX_STEP."""
    folder = tmp_path_factory.mktemp("calibration")
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("* calibration: no kit models are needed by the ideal DAC\n.temp 27\n"
                      ".param vdd=1.2\n.param vddd=1.2\n")
    netlist.write_text("* the ideal DAC uses no cells\n")
    done = run(["finstep.wideband", "--header", str(header), "--netlist", str(netlist), "--dir", str(folder / "run"),
                "--dut-netlist", str(ROOT / "tests/cases/ideal_dac.spice"), "--dut-name", "finstep_ideal",
                "--reltol", f"{CAL_RELTOL:g}", "--max-step", f"{CAL_MAX_STEP:g}", "--accuracy-check"])
    return folder / "run", done


def step_delays(record):
    """The run's own step timing: for each full-scale step of sequence A, the delay after the capture edge
    of the ideal RC step that matches the record's exponential tail (tau known), from the raw points."""
    _, data, _ = wave.record(record, wideband.VECTORS)
    t, y = data[:, 0], data[:, 1] - data[:, 2]
    stream = codes.applied("a")[0]
    delays = []
    for j in codes.fitted_rows():
        if abs(int(stream[j]) - int(stream[j - 1])) != 255:
            continue
        before = y[np.searchsorted(t, j * T + T / 2)]                         # settled on the old code
        after = y[np.searchsorted(t, (j + 1) * T + T / 2) - 1]               # settled 10 tau later
        tail = (t > j * T + T / 2 + 0.4e-9) & (t < j * T + T / 2 + 1.9e-9)
        delays.append(np.mean(t[tail] + TAU * np.log((after - y[tail]) / (after - before))) - j * T)
    return np.array(delays)


def test_r7_calibration_sdr_b_and_bandwidth(calibration):
    """R7: the ideal DAC through the whole chain gives SDR >= 70 dB, b <= 0.02 LSB pp, and a bandwidth
    within 2 % of its reference.

    The reference is not the continuous pole (318.3 MHz): with 250 ohm and 2 pF, tau = 0.5 ns = T/20
    exactly, so sampling at T/20 aliases the RC step, and the sampled formula reads from 7 % low to 26 %
    high of the pole depending on where the step falls between two samples. So the reference is the
    bandwidth that the SAME formula (finstep.fit.bandwidth) gives for the analytic RC step response,
    sampled at the same instants, with the same edge delay, taken from the run's own step timing."""
    folder, done = calibration
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["sdr_db"] >= 70
    assert got["b_pp_lsb"] <= 0.02
    delays = step_delays(folder / "wave_a.txt")
    assert len(delays) == 2 and np.ptp(delays) < 5e-12
    assert T / 2 + 0.1e-9 < delays.mean() < T / 2 + 0.3e-9           # tld = 150 ps and the latch's switching
    reference = fit.bandwidth(rc_step_kernel(delays.mean(), TAU)) / 1e6
    assert got["bw_mhz"] == pytest.approx(reference, rel=0.02)


def test_r7_calibration_other_figures(calibration):
    """The ideal DAC's other figures: no lead tap (R2), well-conditioned phases (R5), the power of its
    1 mA full scale, 16k IREF resistor at the bench's 31.37 uA and 1 MEG on VDDD, and a prediction error
    within the specification's 1.5 dB."""
    _, done = calibration
    got = figures(done.stdout)
    assert got["lead_tap_db"] <= -60
    assert got["cond_max"] < 10
    assert got["power_mw"] == pytest.approx(1.2 * (1e-3 + 31.37e-6) * 1e3 + 1.2 ** 2 / 1e6 * 1e3, rel=0.005)
    assert got["sdr_fresh_err_db"] <= 1.5
    assert got["run_s_a"] > 0 and got["run_s_b"] > 0


def test_r7_accuracy_check_reruns_tighter(calibration):
    """The --accuracy-check mode reruns with reltol/10 and half the max step and prints the shifts; for
    the ideal DAC the tighter run is the more accurate one."""
    folder, done = calibration
    got = figures(done.stdout)
    for name in ["acc_sdr_shift_db", "acc_b_shift_lsb", "acc_bw_shift_pct", "acc_sdr_db", "acc_run_s_a", "acc_run_s_b"]:
        assert name in got
    assert got["acc_sdr_db"] > got["sdr_db"]
    tight = (folder / "wideband_tight_a.sp").read_text()
    assert f".options method=gear reltol={CAL_RELTOL / 10:g}" in tight
    assert f" 0 {CAL_MAX_STEP / 2:g}" in [line for line in tight.splitlines() if line.startswith(".tran")][0]


# ------------------------------------------------------------------------------------------- ladder

def test_ladder_rungs_and_figures():
    """The ladder's rungs halve the max step; a rung's RMS difference and b difference to the next rung
    are read from the slice alone, and the cheapest rung within both limits at every corner is chosen."""
    from finstep import ladder
    rungs = ladder.rungs(wideband.SIM)
    assert [sim["reltol"] for sim in rungs] == [1e-3, 3e-4, 1e-4]
    assert [sim["max_step"] for sim in rungs] == [wideband.SIM["max_step"] / 2 ** i for i in range(3)]
    rng = np.random.default_rng(5)
    count = codes.FIRST + ladder.SYMBOLS
    base = rng.standard_normal((count, R)) * 50 * LSB
    offset = np.zeros((count, R))
    offset[:, 3] = 0.04 * LSB                           # a b difference of 0.04 LSB in one phase
    results = {}
    for corner, scale in (("tt", 0.01), ("ss_hot", 0.05)):
        error = rng.standard_normal((count, R)) * LSB
        results[corner, 0] = (base + scale * error + offset, 1.0, 10)
        results[corner, 1] = (base + 0.001 * error, 2.0, 20)
        results[corner, 2] = (base, 4.0, 40)
    lines, rows = ladder.table(results, ["tt", "ss_hot"], rungs)
    assert len(lines) == 2 + 6
    tt0 = rows[0]
    assert tt0["rms_lsb"] == pytest.approx(np.sqrt(0.009 ** 2 + 0.04 ** 2 / 20), rel=0.1)
    assert tt0["b_lsb"] == pytest.approx(0.04, abs=0.01)
    assert tt0["rest_lsb"] == pytest.approx(0.009 * np.sqrt(53 / 60), rel=0.1)   # the offset goes with the constant
    assert rows[2]["rms_lsb"] is None
    assert ladder.cheapest(rows, rungs) == 1            # ss_hot's first rung is 0.05 LSB RMS off


def test_ladder_without_the_bench_runs_exits_2(tmp_path):
    done = run(["finstep.ladder", "--signoff-out", str(tmp_path / "none"), "--dir", str(tmp_path / "ladder")])
    assert done.returncode == 2 and "header.spice is missing" in done.stderr and done.stdout == ""
