"""Block runs of the model bench: its decks, their ngspice runs and the readers of what they write."""
import os
import re
from pathlib import Path

import numpy as np

from finstep import codes, glitch, static, wave
from finstep.wideband import BenchError, check_start, core_deck, run_decks

ROOT = Path(__file__).resolve().parents[1]
DAC_FILES = ["spice/dac_array.spice", "spice/dac_core.spice"]

CELLS = 19                            # cell k: 18..4 unary (T14..T0), 3..0 binary (B3..B0)
CLASSES = ("unary", "b3", "b2", "b1", "b0")
DIRECTIONS = ("rise", "fall")         # rise: the cell moves to OUTP
IREF_A = 31.37e-6
C_LOAD = 2e-12
R_SOURCE = 50
EDGE = codes.EDGE
DATA_DELAY = glitch.DATA_DELAY        # T and B move this long after each rising CLK edge
VECTORS = ["v(outp)", "v(outn)"]

# .op: each output held by a source
SWEEP_V = (0.0, 0.4, 0.025)           # OUTP, V: start, stop, step
OTHER_V = 0.15                        # OUTN
UNIT_W_UM, UNIT_L_UM = 8.0, 2.0       # cs_array's unit source: w 8u, l 2u, ng 2
GATE_STEP_V = 1e-3                    # central difference of the unit's current for g_m

# .noise at mid-code, differential output, to fs/2
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 50e6
MID = codes.MID

# Transients: the wideband's settings but reltol 1e-4. At 1e-3 the simulator's own error in C (0.33 LSB RMS
# against 1e-4) lowers the transistors' SDR by 2.5 dB at ss_hot, which no model can follow (error budget, model).
SIM = {"method": "gear", "reltol": 1e-4, "max_step": 500e-12, "klu": True}

# calibration: each class's cell steps up, holds HOLD symbols, steps back and holds, from three base codes:
# mid-code, low (OUTN high) and high (OUTP high), because a cell's transition depends on which output is high
HOLD = codes.L
CAL_LEAD = 8
# A move of 112-207 LSB to the next base leaves a slow tail: 10 to 22 symbols after a move to code 16 the
# base still falls by about 0.002 LSB a symbol, which would bend the steps. That drift is fitted out
# (model.calibrate), and 10 symbols of settling keep both calibration decks within the length of the C deck.
CAL_MOVE = 10
CAL_STEP = {"unary": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1}
BASES = ("mid", "low", "high")
# unary steps of 7 to 15 cells at once, (lower code, upper code): a transition's shape depends on both its
# start and its end code, so the wide steps go about mid-code and from mid-code to either side
WIDE_STEPS = ((64, 192), (8, 248), (16, 128), (128, 240))
CAL_DECKS = {"cal1": ("unary", "b3"), "cal2": ("b2", "b1", "b0")}     # run beside the C deck, each shorter


def base_code(name, base):
    """The lower code of a class's steps: 128, 16 or 239 - step (only the class's cell toggles)."""
    return {"mid": codes.MID, "low": 16, "high": 239 - CAL_STEP[name]}[base]


def cell_class(cell):
    return "unary" if cell >= 4 else f"b{cell}"


def bits(code):
    """Cell states d_k, k = 0..18, of a code (glitch's map lists them from cell 18 down)."""
    return np.array(glitch.cell_bits(int(code))[::-1], dtype=int)


BITS = np.array([bits(code) for code in range(256)])          # (256, 19)


def calibration_codes(classes=CLASSES):
    """The calibration schedule of those classes, and the symbol of each rising step: (class, base) and
    ('unary', lower code, upper code)."""
    schedule = [MID] * CAL_LEAD
    where = {}

    def steps(key, low, high):
        if schedule[-1] != low:
            schedule.extend([low] * CAL_MOVE)
        where[key] = len(schedule)
        schedule.extend([high] * HOLD + [low] * HOLD)

    for name in classes:
        for base in BASES:
            low = base_code(name, base)
            steps((name, base), low, low + CAL_STEP[name])
        if name == "unary":
            for low, high in WIDE_STEPS:
                steps((name, low, high), low, high)
    return np.array(schedule), where


# ---------------------------------------------------------------------------------------------- decks

def _levels(vddd):
    return {0: "0", 1: f"{vddd:.6g}"}


def _gate_sources(code, vddd):
    """GPk = not d_k, GNk = d_k, as the latch drivers drive them."""
    level = _levels(vddd)
    lines = []
    for cell, bit in enumerate(bits(code)):
        lines += [f"VGP{cell} GP{cell} 0 {level[1 - bit]}", f"VGN{cell} GN{cell} 0 {level[bit]}"]
    return lines


def _dac_array_instance():
    gp = " ".join(f"GP{cell}" for cell in range(CELLS - 1, -1, -1))
    gn = " ".join(f"GN{cell}" for cell in range(CELLS - 1, -1, -1))
    # vddl_gen runs from VDDA here: these decks have no VDDD source, and vddd equals vdd at every corner
    return f"XDUT VDDA VDDA 0 {gp} {gn} IREF OUTP OUTN VDDL dac_array"


def _head(title, header, netlist, files):
    lines = [title, f".include {header}", f".include {netlist}"]
    return lines + [f".include {ROOT / path}" for path in files]


def op_deck(header, netlist, vddd):
    """.op of dac_array: every cell to OUTN, then each cell to OUTP in turn, OUTP swept by its source;
    and copies of one unit with its cascode at the array's VBP, VBC and common-source node."""
    start, stop, step = SWEEP_V
    level = _levels(vddd)
    lines = _head("* finstep model bench: .op of dac_array, each cell to OUTP in turn", header, netlist,
                  DAC_FILES[:1])
    lines += [
        "VDDA VDDA 0 {vdd}",
        f"Iref IREF 0 {IREF_A:g}",
        f"VOP OUTP 0 {start:g}",
        f"VON OUTN 0 {OTHER_V:g}",
    ]
    lines += _gate_sources(0, vddd)
    lines += [_dac_array_instance(), "* unit copies: gate at VBP, VBP - step/2 and VBP + step/2"]
    lines += ["EBP ubp 0 xdut.vbp 0 1", "EBC ubc 0 xdut.vbc 0 1", "ECS ucs 0 xdut.cs12 0 1"]
    for index, offset in enumerate((0.0, -GATE_STEP_V / 2, GATE_STEP_V / 2)):
        lines += [
            f"VG{index} ug{index} ubp {offset:g}",
            f"XMU{index} uy{index} ug{index} VDDA VDDA sg13_lv_pmos w={UNIT_W_UM:g}u l={UNIT_L_UM:g}u ng=2 m=1",
            f"XMC{index} ud{index} ubc uy{index} VDDA sg13_lv_pmos w=4u l=0.3u ng=1 m=1",
            f"VD{index} ucs ud{index} 0",
        ]
    lines += [
        ".options reltol=1e-5 abstol=1e-14",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        "wrdata op_unit.txt i(VD0) i(VD1) i(VD2) v(xdut.vbp) v(xdut.vbc)",
        f"dc VOP {start:g} {stop:g} {step:g}",
        "wrdata op_none.txt i(VOP)",
    ]
    for cell in range(CELLS):
        lines += [
            f"alter VGP{cell} dc={level[0]}",
            f"alter VGN{cell} dc={level[1]}",
            f"dc VOP {start:g} {stop:g} {step:g}",
            f"wrdata op_cell{cell}.txt i(VOP)",
            f"alter VGP{cell} dc={level[1]}",
            f"alter VGN{cell} dc={level[0]}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(header, netlist, vddd):
    """.noise of dac_array at mid-code with its loads and the bench's 2 pF, Sparse solver (KLU breaks .noise)."""
    lines = _head("* finstep model bench: .noise of dac_array at mid-code", header, netlist, DAC_FILES[:1])
    lines += ["VDDA VDDA 0 {vdd}", f"Iref IREF 0 dc {IREF_A:g} ac 1"]
    lines += _gate_sources(MID, vddd)
    lines += [
        _dac_array_instance(),
        f"COUTP OUTP 0 {C_LOAD:g}",
        f"COUTN OUTN 0 {C_LOAD:g}",
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        f"noise v(OUTP,OUTN) Iref dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
        "setplot noise2",
        "print all > noise_totals.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient_deck(title, schedule, header, netlist, record, sim=SIM):
    """dac_core without the logic: T14..T0, B3..B0 and CLK through 50 ohm, one symbol of schedule a period."""
    return core_deck(f"model bench: {title}", schedule, header, netlist, record, sim, VECTORS)


# ----------------------------------------------------------------------------------------------- runs

def write_and_run(folder, header, netlist, vddd, parts, sim=SIM, schedules=None, cpu=None):
    """Write the decks of parts ('op', 'noise', 'cal1', 'cal2', 'c', or a name of schedules, {name: (title,
    codes)}, whose deck records NAME.txt) into folder and run them side by side; CPU seconds into cpu."""
    writers = {
        "op": lambda: op_deck(header, netlist, vddd),
        "noise": lambda: noise_deck(header, netlist, vddd),
        "c": lambda: transient_deck("sequence C (finstep.codes)", codes.applied("c")[0],
                                    header, netlist, folder / "c.txt", sim),
    }
    for deck, classes in CAL_DECKS.items():
        writers[deck] = (lambda deck=deck, classes=classes: transient_deck(
            f"calibration steps of {', '.join(classes)}", calibration_codes(classes)[0], header, netlist,
            folder / f"{deck}.txt", sim))
    for name, (title, schedule) in (schedules or {}).items():
        writers[name] = (lambda name=name, title=title, schedule=schedule: transient_deck(
            title, schedule, header, netlist, folder / f"{name}.txt", sim))
    decks = {}
    for name in parts:
        decks[name] = folder / f"model_{name}.sp"
        decks[name].write_text(writers[name]())
        if name not in ("op", "noise"):
            check_start(decks[name])
    outputs = {"op": ["op_unit.txt", "op_none.txt", *(f"op_cell{cell}.txt" for cell in range(CELLS))],
               "noise": ["noise_totals.txt"], "c": ["c.txt"], **{deck: [f"{deck}.txt"] for deck in CAL_DECKS},
               **{name: [f"{name}.txt"] for name in (schedules or {})}}
    for name in parts:
        for stale in outputs[name]:
            (folder / stale).unlink(missing_ok=True)
    return run_decks(decks, folder, cpu)


# ---------------------------------------------------------------------------------------------- reads

def _columns(path, count):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the block run wrote no output")
    return static.read_columns(path, count, error=BenchError)


def read_op(folder):
    """(volts, cell amps (19, V), load amps (V,), unit {amps, gm_over_i, vbp, vbc})."""
    folder = Path(folder)
    start, stop, step = SWEEP_V
    volts = np.arange(int(round((stop - start) / step)) + 1) * step + start
    none = _columns(folder / "op_none.txt", 2)
    if len(none) != len(volts) or np.max(np.abs(none[:, 0] - volts)) > 1e-9:
        raise BenchError(f"{folder / 'op_none.txt'}: {len(none)} rows, the sweep of {len(volts)} points expected")
    load = -none[:, 1]
    cells = np.zeros((CELLS, len(volts)))
    for cell in range(CELLS):
        data = _columns(folder / f"op_cell{cell}.txt", 2)
        if len(data) != len(volts) or np.max(np.abs(data[:, 0] - volts)) > 1e-9:
            raise BenchError(f"{folder / f'op_cell{cell}.txt'}: not the sweep of {len(volts)} points")
        cells[cell] = data[:, 1] - none[:, 1]
    unit = _columns(folder / "op_unit.txt", 6)
    if len(unit) != 1:
        raise BenchError(f"{folder / 'op_unit.txt'}: {len(unit)} rows, one operating point expected")
    _, amps, lower, upper, vbp, vbc = unit[0]
    amps, lower, upper = abs(amps), abs(lower), abs(upper)
    if not amps > 0:
        raise BenchError(f"{folder / 'op_unit.txt'}: the unit copy carries no current")
    return volts, cells, load, {"amps": amps, "gm_over_i": (lower - upper) / GATE_STEP_V / amps,
                                "vbp": vbp, "vbc": vbc}


_TOTAL = re.compile(r"^\s*(\S.*?)\s+=\s+(\S+)\s*$")


def read_noise(folder):
    """{name: value} of the integrated noise plot (V RMS over the band)."""
    path = Path(folder) / "noise_totals.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing: the .noise run wrote no output")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _TOTAL.match(line)
        if match:
            try:
                found[match[1].strip().lower()] = float(match[2])
            except ValueError:
                raise BenchError(f"{path}: garbled value in {line.strip()[:80]!r}") from None
    if "onoise_total" not in found:
        raise BenchError(f"{path}: no onoise_total")
    return found


def read_transient(path, count):
    """Windows (count, R) of y = v(outp) - v(outn) at the T/20 instants; BenchError if refused."""
    try:
        _, data, grid = wave.record(path, VECTORS, end_t=count * codes.T)
        return wave.windows(data[grid, 1] - data[grid, 2], count=count)
    except wave.WaveError as error:
        raise BenchError(str(error)) from None


def kit_mismatch():
    """The kit's lv PMOS mismatch coefficients (sg13g2_moslv_mismatch.lib): A_VT in V um, A_beta in um
    (relative), dW and dL in m."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the kit's mismatch library is needed for sigma")
    path = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise BenchError(f"the kit's mismatch library {path} is missing")
    names = {"delvto": "a_vt", "factuo": "a_beta", "dw": "dw", "dl": "dl"}
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+sg13g2_lv_pmos_(\w+?)_mm\s*=\s*(\S+)", line, re.I)
        if match and match[1].lower() in names:
            found[names[match[1].lower()]] = float(match[2])
    missing = sorted(set(names.values()) - set(found))
    if missing:
        raise BenchError(f"{path}: no lv PMOS coefficient for {', '.join(missing)}")
    return found

