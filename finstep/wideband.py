"""Wideband bench of Finstep: decks A and B of dac_core driven at T and B, deck D of the whole finstep."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from finstep import codes, fit, glitch, wave

ROOT = Path(__file__).resolve().parents[1]

# DUT levels after the header and the cells, from the project root: dac_core for A and B, finstep for D
CORE_FILES = ["spice/dac_array.spice", "spice/dac_core.spice"]
CORE_NAME = "dac_core"
WHOLE_FILES = CORE_FILES + ["build/netlist/finstep_logic.spice", "spice/finstep.spice"]
WHOLE_NAME = "finstep"

# simulator settings, also read by the accuracy check and the numerics ladder
# KLU is safe here only because these decks hold no .noise, which KLU breaks.
# sampler: "triangle" (an XSPICE triangle whose corners fall on the T/20 instants) or "grid" (a PWL
# corner at each); trtol is given explicitly, because any XSPICE device makes ngspice set it to 1.
SIM = {"method": "gear", "reltol": 1e-3, "max_step": 500e-12, "klu": True, "sampler": "grid", "trtol": 7}

VECTORS = ["v(outp)", "v(outn)", "i(vdda)", "i(vddd)"]
SEQUENCES = ("a", "b")
WHOLE = "d"
IREF_A = 31.37e-6        # bench reference: 8 units of 3.922 uA, sunk from IREF
C_LOAD = 2e-12           # bench capacitance on each output
R_SOURCE = 50            # source resistance of every driven pin
EDGE = codes.EDGE
DATA_DELAY = glitch.DATA_DELAY       # T and B move this long after each rising CLK edge
CELLS = 19                           # cell k: 18..4 unary (T14..T0), 3..0 binary (B3..B0)

# deck D: the settled level of symbol j is read at this phase of window j + 1, 1 ns before the next
# capture edge; its gain from the least-squares line must lie within this ratio of the nominal LSB
SETTLED_PHASE = 8
GAIN_RANGE = (0.7, 1.3)

# Standalone corners (development only; signoff gives the header in CI), as in the limits file.
CORNERS = {
    "tt": dict(process="tt", vdd=1.20, temp=27, res="typ", cap="typ"),
    "ss_cold": dict(process="ss", vdd=1.08, temp=-40, res="wcs", cap="wcs"),
    "ss_hot": dict(process="ss", vdd=1.08, temp=105, res="wcs", cap="wcs"),
    "ff_cold": dict(process="ff", vdd=1.32, temp=-40, res="bcs", cap="bcs"),
}

# ngspice log lines that void a run, and those that show a failed operating point.
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
    r"could not find a valid modelname|unknown subckt", re.M)
_OP_FAILED = re.compile(
    r"Transient op started|Transient op failed|source stepping failed|iteration limit reached|"
    r"timestep too small", re.I | re.M)


class BenchError(Exception):
    """Bad input: exit 2, no figure."""


class SimulationError(Exception):
    """A failed ngspice run: exit 1, no figure."""


# ---------------------------------------------------------------------------------------------- decks

def corner_header(name):
    """A standalone header from the kit's model libraries (development only)."""
    if name not in CORNERS:
        raise BenchError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    corner = CORNERS[name]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("--corner needs PDK_ROOT for the kit's models")
    models = Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not models.is_dir():
        raise BenchError(f"no kit models at {models}")
    return "\n".join([
        f"* standalone header for corner {name}, written by python3 -m finstep.wideband --corner {name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param vddd={corner['vdd']}",
    ]) + "\n"


def standalone_netlist():
    """The leaf cells' xschem netlists and the kit's standard cells (development only)."""
    pdk = os.environ.get("PDK_ROOT", "")
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    stdcells = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = ["* standalone cells, written by python3 -m finstep.wideband"]
    lines += [f".include {path}" for path in cells]
    lines += [f".include {stdcells}"] if stdcells.is_file() else []
    return "\n".join(lines) + "\n"


def supplies(header_text):
    """(vdd, vddd) from the header's .param lines."""
    found = {}
    for name in ("vdd", "vddd"):
        match = re.search(rf"(?im)^\s*\.param\s+(?:.*\s)?{name}\s*=\s*([0-9.eE+-]+)", header_text)
        if not match:
            raise BenchError(f"the header defines no .param {name}")
        found[name] = float(match[1])
    return found["vdd"], found["vddd"]


def cell_bits(code):
    """Cell states d_k, k = 0..18, of a code (glitch's map lists them from cell 18 down)."""
    return np.array(glitch.cell_bits(int(code))[::-1], dtype=int)


def latch_start(core, code=codes.MID):
    """.ic lines that start every latch driver's slave of the dac_core instance path core at its bit of
    the code (the reset code 0x80 unless told).

    A transient's operating point leaves the latches metastable, and the first capture then kicks the
    bias lines. The .ic holds X (= D) and Y (= not D) while ngspice solves the operating point and
    releases them at t = 0. A .nodeset was tried first, and Newton went back to the metastable point."""
    lines = ["* latch drivers start in the state of the first code (finstep.wideband.latch_start)"]
    for cell, bit in enumerate(cell_bits(code)):
        x, y = ("{vddd}", "0") if bit else ("0", "{vddd}")
        lines.append(f".ic v({core}.xl{cell}.x)={x} v({core}.xl{cell}.y)={y}")
    return lines


def _spice_lines(path, seen=None):
    """Logical lines of a SPICE file with its .include files in place: continuations joined, comments and
    .control blocks dropped. .lib sections hold the kit's models, not the hierarchy, and are not read."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        if control or not word or word.startswith("*"):
            control = control and not word.startswith(".endc")
            continue
        if word.startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line.strip())
    found = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            name = words[1].strip("'\"")
            target = next((candidate for candidate in (path.parent / name, Path(name)) if candidate.is_file()), None)
            if target is None:
                raise BenchError(f"{path} includes {name}, which is missing")
            found += _spice_lines(target, seen)
        else:
            found.append(line)
    return found


def _nodes(words):
    """(nodes, subckt name or None) of one element line, its parameters dropped."""
    kind = words[0][0].lower()
    plain = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        return plain[:-1], (plain[-1].lower() if plain else None)
    count = {"m": 4, "q": 3, "j": 3, "k": 0}.get(kind, 2)
    if kind == "n":
        count = len(plain) - 1
    return plain[:max(count, 0)], None


def hierarchy(deck):
    """{scope: (nets, {instance: subckt})} of a deck and every file it includes; scope '' is the top."""
    scopes = {"": (set(), {})}
    stack = [""]
    for line in _spice_lines(deck):
        line = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "0", line))
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            name = words[1].lower()
            scopes[name] = ({word.lower() for word in words[2:] if "=" not in word}, {})
            stack.append(name)
        elif first == ".ends":
            if len(stack) > 1:
                stack.pop()
        elif not first.startswith("."):
            nets, instances = scopes[stack[-1]]
            nodes, subckt = _nodes(words)
            nets.update(node.lower() for node in nodes)
            if subckt:
                instances[first] = subckt
    return scopes


def check_start(deck):
    """Every node that the deck's .ic lines name must exist in the netlist that runs, hierarchy included;
    a renamed instance would otherwise leave its latch driver without a defined start."""
    scopes = hierarchy(deck)
    wanted = []
    for line in _spice_lines(deck):
        if line.split()[0].lower() == ".ic":
            wanted += re.findall(r"(?i)\bv\(\s*([^)\s]+)\s*\)", line)
    missing = []
    for node in wanted:
        parts = node.lower().split(".")
        scope, where = "", "the deck's top level"
        for part in parts[:-1]:
            subckt = scopes[scope][1].get(part)
            if subckt is None:
                missing.append(f"v({node}): no instance {part} in {where}")
                break
            if subckt not in scopes:
                missing.append(f"v({node}): instance {part} in {where} is of subckt {subckt}, which is not defined")
                break
            scope, where = subckt, f"subckt {subckt}"
        else:
            if parts[-1] not in scopes[scope][0] and not (scope == "" and parts[-1] == "0"):
                missing.append(f"v({node}): no net {parts[-1]} in {where}")
    if missing:
        raise BenchError(f"{deck}: {len(missing)} of {len(wanted)} .ic nodes are not in the netlist that runs,"
                         f" first {missing[0]}")
    return len(wanted)


def sampler_lines(sim, tstop):
    """The source whose corners make ngspice compute a point at every T/20 instant (design review R7)."""
    if sim.get("sampler", "grid") == "grid":
        return ["* sample instants: a PWL corner at every T/20 instant", f"VBRK brk 0 {codes.breakpoint_pwl(tstop)}",
                "RBRK brk 0 1MEG"]
    if sim["sampler"] != "triangle":
        raise BenchError(f"unknown sampler {sim['sampler']!r}: triangle or grid")
    # A triangle's corners are temporary breakpoints, which do not cut the next step to a tenth.
    return [
        "* sample instants: the corners of a triangle at 1 / (2 T/20), one at every T/20 instant",
        "VBRK brk_ctl 0 0",
        "ABRK brk_ctl %v(brk) sampler",
        f".model sampler triangle(cntl_array=[-1 1] freq_array=[{0.5 / codes.DT:g} {0.5 / codes.DT:g}]"
        " out_low=0 out_high=1 duty_cycle=0.5)",
        "RBRK brk 0 1MEG",
    ]


def transient_lines(sim, vectors, tstop, record):
    """The simulator settings, the T/20 transient and its record (the sampling source is sampler_lines')."""
    lines = [f".options method={sim['method']} reltol={sim['reltol']:g}"]
    lines += [".options klu"] if sim.get("klu") else []
    if sim.get("trtol") is not None and sim.get("sampler", "grid") == "grid":
        lines.append(f".options trtol={sim['trtol']:g}")
    lines += [
        ".save " + " ".join(vectors),
        f".tran {codes.DT:g} {tstop:.10e} 0 {sim['max_step']:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    if sim.get("sampler", "grid") == "triangle":
        lines.append(f"set xtrtol={sim.get('trtol', 7):g}")
    return lines + [
        "run",
        f"wrdata {record} " + " ".join(vectors),
        "rusage all",
        ".endc",
        ".end",
    ]


def _head(title, header, netlist, dut_files):
    return [title, f".include {header}", f".include {netlist}"] + [f".include {path}" for path in dut_files]


def deck_text(name, header, netlist, dut_files, dut_name, sim, record, tstop=None):
    """Deck of the whole finstep with its logic on sequence name, recorded up to tstop (default the end of
    the sequence's last symbol). All paths absolute."""
    stream, _ = codes.applied(name)
    tstop = len(stream) * codes.T if tstop is None else tstop
    lines = _head(f"* finstep wideband bench, sequence {name.upper()} through the logic: written by python3 -m"
                  " finstep.wideband", header, netlist, dut_files)
    lines.insert(1, f"* stimulus: finstep.codes (committed as stimulus/sequence_{name}.txt); T = 10 ns, record to"
                    f" {tstop * 1e9:.0f} ns")
    lines += [
        "* supplies, named so that their currents can be read",
        "VDDA VDDA 0 {vdd}",
        "VDDD VDDD 0 {vddd}",
        "VSS VSS 0 0",
        f"Iref IREF 0 {IREF_A:g}",
        "* clock, reset and data through 50 ohm, 100 ps edges (finstep.codes)",
        f"VCLK clk_src 0 {codes.clock_pwl(end_t=len(stream) * codes.T)}",
        f"RCLK clk_src CLK {R_SOURCE}",
        f"VRST rst_src 0 {codes.reset_pwl(end_t=len(stream) * codes.T)}",
        f"RRST rst_src RST_N {R_SOURCE}",
    ]
    for bit, text in codes.data_pwls(stream).items():
        lines += [f"VD{bit} d{bit}_src 0 {text}", f"RD{bit} d{bit}_src D{bit} {R_SOURCE}"]
    if dut_name == WHOLE_NAME:
        lines += latch_start("xdut.xcore")
    lines += [
        f"XDUT VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN {dut_name}",
        f"COUTP OUTP 0 {C_LOAD:g}",
        f"COUTN OUTN 0 {C_LOAD:g}",
    ]
    lines += sampler_lines(sim, tstop)
    return "\n".join(lines + transient_lines(sim, VECTORS, tstop, record)) + "\n"


def _pwl(points):
    """PWL text from (seconds, level) corners, eight to a line."""
    words = [f"{time * 1e9:.4f}n {value}" for time, value in points]
    rows = [" ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return "PWL(\n+ " + "\n+ ".join(rows) + ")"


def clock_pwl(count, high):
    """CLK high at t = 0, falling at (j + 1/2) T (the latches capture), rising at (j + 1) T."""
    points = [(0.0, high)]
    for j in range(count):
        fall, rise = (j + 0.5) * codes.T, (j + 1) * codes.T
        points += [(fall - EDGE / 2, high), (fall + EDGE / 2, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, high)]
    return _pwl([point for point in points if point[0] <= count * codes.T])


def cell_pwls(schedule, high):
    """{cell: PWL} of T and B as the logic drives them: symbol j's states from j T + DATA_DELAY, 100 ps
    ramps."""
    states = np.array([cell_bits(code) for code in np.asarray(schedule)])
    found = {}
    for cell in range(CELLS):
        column = states[:, cell]
        points = [(0.0, high if column[0] else 0)]
        for j in range(1, len(column)):
            if column[j] != column[j - 1]:
                start = j * codes.T + DATA_DELAY
                points += [(start, high if column[j - 1] else 0), (start + EDGE, high if column[j] else 0)]
        points.append((len(column) * codes.T, high if column[-1] else 0))
        found[cell] = _pwl(points)
    return found


def port(cell):
    return f"t{cell - 4}" if cell >= 4 else f"b{cell}"


def core_deck(title, schedule, header, netlist, record, sim, vectors=VECTORS, dut_files=None, dut_name=CORE_NAME,
              tstop=None):
    """dac_core without the logic: T14..T0, B3..B0 and CLK through 50 ohm, one symbol of schedule a period,
    recorded up to tstop (default the end of the schedule). Symbol j is latched at the falling edge
    (j + 1/2) T, as the register's output of the applied stream's symbol j is."""
    schedule = np.asarray(schedule)
    stop = len(schedule) * codes.T
    tstop = stop if tstop is None else tstop
    files = [ROOT / path for path in CORE_FILES] if dut_files is None else dut_files
    lines = _head(f"* finstep: {title}", header, netlist, files)
    lines += ["VDDA vdda 0 {vdd}", "VDDD vddd 0 {vddd}", f"IIREF iref 0 {IREF_A:g}",
              f"VCLK clk_src 0 {clock_pwl(len(schedule), '{vddd}')}", f"RCLK clk_src clk {R_SOURCE}"]
    for cell, text in cell_pwls(schedule, "{vddd}").items():
        name = port(cell)
        lines += [f"V{name.upper()} {name}_src 0 {text}", f"R{name.upper()} {name}_src {name} {R_SOURCE}"]
    ports = " ".join(port(cell) for cell in range(CELLS - 1, -1, -1))
    lines += [f"COUTP outp 0 {C_LOAD:g}", f"COUTN outn 0 {C_LOAD:g}",
              f"Xcore vdda vddd 0 clk {ports} iref outp outn {dut_name}"]
    if dut_name == CORE_NAME:
        lines += latch_start("xcore", schedule[0])
    lines += sampler_lines(sim, tstop)
    return "\n".join(lines + transient_lines(sim, vectors, tstop, record)) + "\n"


def check_stimulus():
    """The committed stimulus must be what finstep.codes generates (R3)."""
    for name in (*SEQUENCES, WHOLE):
        path = ROOT / "stimulus" / f"sequence_{name}.txt"
        if not path.is_file():
            raise BenchError(f"{path} is missing: python3 -m finstep.codes --write stimulus")
        try:
            committed = codes.read_stimulus(path)
        except codes.StimulusError as error:
            raise BenchError(str(error)) from None
        if not np.array_equal(committed, codes.applied(name)[0]):
            raise BenchError(f"{path} differs from what finstep.codes generates: regenerate and review it")


# ----------------------------------------------------------------------------------------------- runs

def _environment(folder):
    """ngspice's start-up file: signoff's (SPICE_USERINIT_DIR) or the kit's copied beside the decks."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        env["PDK"] = "ihp-sg13g2"            # the kit's start-up file names its OSDI models by $PDK
        kit = Path(env.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        text = kit.read_text() if kit.is_file() else ""
        (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def spice_jobs(count):
    """ngspice processes that a command may run at once: FINSTEP_SPICE_JOBS (set by the Makefile from the
    cores), else every deck at once."""
    text = os.environ.get("FINSTEP_SPICE_JOBS", "").strip()
    if not text:
        return count
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"FINSTEP_SPICE_JOBS={text!r} is not a positive count")
    return min(int(text), count)


def stop_time(deck):
    """The stop time of a deck's .tran line, seconds; 0 for a deck without one."""
    found = re.search(r"(?im)^\s*\.?tran\s+\S+\s+(\S+)", Path(deck).read_text(errors="replace"))
    if not found:
        return 0.0
    try:
        return float(re.sub(r"(?i)n$", "e-9", found[1]))
    except ValueError:
        return 0.0


def run_decks(decks, folder, cpu=None):
    """Run the decks as ngspice processes, at most spice_jobs() at once, the longest transients first;
    {name: wall seconds}, and each process's user and system seconds into cpu if given. SimulationError on
    any failure, after which no further deck starts."""
    env = _environment(folder)
    limit = spice_jobs(len(decks))
    waiting = sorted(decks, key=lambda name: -stop_time(decks[name]))
    logs, seconds, running, failed = {}, {}, {}, []
    while waiting or running:
        while waiting and len(running) < limit and not failed:
            name = waiting.pop(0)
            logs[name] = folder / f"{decks[name].stem}.log"
            handle = open(logs[name], "w")
            running[name] = (subprocess.Popen(["ngspice", "-b", str(decks[name])], cwd=folder, env=env,
                                              stdout=handle, stderr=subprocess.STDOUT), handle, time.monotonic())
        for name, (process, handle, start) in list(running.items()):
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == 0:
                continue
            code = process.returncode = os.waitstatus_to_exitcode(status)
            seconds[name] = time.monotonic() - start
            if cpu is not None:
                cpu[name] = usage.ru_utime + usage.ru_stime
            handle.close()
            del running[name]
            if code != 0:
                failed.append(f"ngspice on deck {name.upper()} exited with {code}; see {logs[name]}")
        if failed:
            for name, (process, handle, _) in running.items():
                process.terminate()
                process.wait()
                handle.close()
            running, waiting = {}, []
        time.sleep(0.2)
    for name in decks:
        if name not in seconds:
            continue
        text = logs[name].read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
        op = [line.strip() for line in text.splitlines() if _OP_FAILED.search(line)]
        if op:
            failed.append(f"deck {name.upper()}: the operating point or the transient failed: {op[0][:160]};"
                          f" see {logs[name]}")
        elif errors:
            failed.append(f"deck {name.upper()}: ngspice error: {errors[0][:160]}; see {logs[name]}")
    if failed:
        raise SimulationError("; ".join(failed))
    return seconds


# ----------------------------------------------------------------------------------------------- post

def load(path, count=codes.N_SYMBOLS):
    """(record's data, y windows) of a record of count symbols; WaveError if it is refused."""
    _, data, grid = wave.record(path, VECTORS, end_t=count * codes.T)
    return data, wave.windows(data[grid, 1] - data[grid, 2], count=count), grid


def power(data, grid, vdd, vddd, first, last):
    """Mean power of both supplies from the start of symbol first to the end of symbol last, W."""
    start, stop = grid[first * codes.R], grid[(last + 1) * codes.R]
    t = data[start:stop + 1, 0]
    drawn = -(vdd * data[start:stop + 1, 3] + vddd * data[start:stop + 1, 4])
    return float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def settled(windows, stream, first, last):
    """(codes, settled levels) of symbols first..last: symbol j's level at SETTLED_PHASE of window j + 1."""
    rows = np.arange(first, last + 1)
    return np.asarray(stream)[rows], windows[rows + 1, SETTLED_PHASE]


def conversion(levels, code):
    """(largest distance of a settled level from the least-squares line through (code, level), in units
    of the line's own gain, gain in V a code). A gain outside GAIN_RANGE of the nominal LSB (a dead,
    inverted or halved output) is refused."""
    levels, code = np.asarray(levels, dtype=float), np.asarray(code, dtype=float)
    if levels.shape != code.shape or len(code) < 3 or not np.all(np.isfinite(levels)):
        raise BenchError(f"{len(levels)} settled levels for {len(code)} codes: no conversion figure")
    if np.ptp(code) < 16:
        raise BenchError("the codes span less than one unary step: no conversion figure")
    gain, offset = np.polyfit(code, levels, 1)
    low, high = GAIN_RANGE
    if not low * fit.LSB_V <= gain <= high * fit.LSB_V:
        raise BenchError(f"the settled levels rise {gain * 1e3:.4g} mV a code, outside {low:g} to {high:g} times"
                         f" the nominal {fit.LSB_V * 1e3:g} mV: the circuit does not convert")
    return float(np.max(np.abs(levels - gain * code - offset)) / gain), float(gain)


def post(records, vdd, vddd):
    """Figures of records {'a': path, 'b': path, 'd': path}, and the details for the run's JSON."""
    stream = {name: codes.applied(name)[0] for name in (*SEQUENCES, WHOLE)}
    rows = codes.fitted_rows()
    y = {}
    try:
        for name in SEQUENCES:
            y[name] = load(records[name])[1]
        data_d, y_d, grid_d = load(records[WHOLE], codes.N_SYMBOLS_D)
    except wave.WaveError as error:
        raise BenchError(str(error)) from None
    code_d, levels_d = settled(y_d, stream[WHOLE], codes.FIRST_D, codes.LAST_D)
    convert_err, gain = conversion(levels_d, code_d)
    try:
        full = {name: fit.full(y[name], stream[name], rows) for name in SEQUENCES}
        lin_a = fit.linear(y["a"], stream["a"], rows, lead=True)
        sdr_a = fit.linear(y["a"], stream["a"], rows)
        sdr_b = fit.linear(y["b"], stream["b"], rows)
        _, _, sdr_pred_b = fit.predict(sdr_a, y["b"], stream["b"], rows)
        bw = fit.bandwidth(full["a"].h1)
    except fit.FitError as error:
        raise BenchError(f"fit refused: {error}") from None
    a = full["a"]
    figures = {
        "sdr_db": sdr_a.sdr_db,                                 # constant and h1 only
        "bw_mhz": bw / 1e6,
        "b_pp_lsb": a.b_pp_lsb,
        "b_rms_lsb": a.b_rms_lsb,
        "power_mw": power(data_d, grid_d, vdd, vddd, codes.FIRST_D, codes.LAST_D) * 1e3,
        "convert_err_lsb": convert_err,
        "convert_lsb_mv": gain * 1e3,
        "sdr_fresh_err_db": abs(sdr_pred_b - sdr_b.sdr_db),      # A's kernels on B against B's own fit
        "lead_tap_db": lin_a.lead_db,
        "h2_share_db": a.share_db(a.e_h2),
        "h3_share_db": a.share_db(a.e_h3),
        "b_share_db": a.share_db(a.e_b),
        "cond_max": max(float(full[name].cond.max()) for name in SEQUENCES),
        "b_stderr_lsb": float(a.b_se.max() / fit.LSB_V),
        "sdr_b_db": sdr_b.sdr_db,
        "sdr_pred_b_db": sdr_pred_b,
    }
    details = {
        "figures": figures,
        "b_lsb": (a.b / fit.LSB_V).tolist(),
        "h1_a": a.h1.tolist(),
        "h1_sdr_a": sdr_a.h1.tolist(),
        "c_sdr_a": sdr_a.c,
        "h2_a": a.h2.tolist(),
        "h3_a": a.h3.tolist(),
        "settled_d": {"code": code_d.tolist(), "level_v": levels_d.tolist()},
    }
    return figures, details


def figures_a(record):
    """sdr_db, bw_mhz, b_pp_lsb and b (LSB, each phase) of one record of sequence A."""
    stream, rows = codes.applied("a")[0], codes.fitted_rows()
    try:
        y = load(record)[1]
        full, linear = fit.full(y, stream, rows), fit.linear(y, stream, rows)
        bw = fit.bandwidth(full.h1)
    except wave.WaveError as error:
        raise BenchError(str(error)) from None
    except fit.FitError as error:
        raise BenchError(f"fit refused: {error}") from None
    return {"sdr_db": linear.sdr_db, "bw_mhz": bw / 1e6, "b_pp_lsb": full.b_pp_lsb}, full.b / fit.LSB_V


# ----------------------------------------------------------------------------------------------- main

def run_files(args):
    """(folder, header path, netlist path) from the arguments or signoff's environment."""
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if args.corner:
        header = folder / "header.spice"
        header.write_text(corner_header(args.corner))
    else:
        header = args.header or os.environ.get("SIGNOFF_HEADER")
        if not header:
            raise BenchError("no header: give --header or --corner, or set SIGNOFF_HEADER")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        if not args.corner:
            raise BenchError("no cells' netlist: give --netlist, or set SIGNOFF_NETLIST")
        netlist = folder / "cells.spice"
        netlist.write_text(standalone_netlist())
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return folder, header, netlist


def _files(given, default):
    files = [Path(path) for path in given] if given else [ROOT / path for path in default]
    files = [path if path.is_absolute() else (Path.cwd() / path) for path in files]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return [path.resolve() for path in files]


def simulate(folder, header, netlist, duts, sim, tag="", decks=(*SEQUENCES, WHOLE), cpu=None):
    """Write, check and run the decks ('a', 'b' on dac_core, 'd' and 'a_logic' on finstep); duts holds
    (files, name) of 'core' and 'whole'. ({deck: record path}, {deck: seconds}); CPU seconds into cpu."""
    texts, records, paths = {}, {}, {}
    for name in decks:
        records[name] = folder / f"wave{tag}_{name}.txt"
        if records[name].exists():
            records[name].unlink()
        paths[name] = folder / f"wideband{tag}_{name}.sp"
        if name in SEQUENCES:
            files, dut = duts["core"]
            text = core_deck(f"wideband bench, sequence {name.upper()} on dac_core driven at T and B (finstep.codes,"
                             f" stimulus/sequence_{name}.txt), written by python3 -m finstep.wideband",
                             codes.applied(name)[0], header, netlist, records[name], sim, dut_files=files, dut_name=dut)
        else:
            files, dut = duts["whole"]
            text = deck_text(name[0], header, netlist, files, dut, sim, records[name])
        paths[name].write_text(text)
        check_start(paths[name])
    seconds = run_decks(paths, folder, cpu)
    for name in decks:
        if not records[name].is_file():
            raise SimulationError(f"deck {name.upper()} wrote no record {records[name]}")
    return records, seconds


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def with_logic(folder, header, netlist, duts, sim, against):
    """Sequence A through the whole finstep, against the bench's run of A on dac_core (record against)."""
    records, seconds = simulate(folder, header, netlist, duts, sim, decks=("a_logic",))
    logic, b_logic = figures_a(records["a_logic"])
    figures = {f"logic_{name}": value for name, value in logic.items()}
    figures["logic_run_s"] = seconds["a_logic"]
    if against:
        core, b_core = figures_a(against)
        figures.update({f"core_{name}": value for name, value in core.items()})
        figures["sdr_diff_db"] = abs(logic["sdr_db"] - core["sdr_db"])
        figures["b_diff_lsb"] = float(np.max(np.abs(b_logic - b_core)))
        figures["bw_diff_pct"] = abs(logic["bw_mhz"] / core["bw_mhz"] - 1) * 100
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.wideband", description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="header file (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells' netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="standalone: write a header from $PDK_ROOT")
    parser.add_argument("--dut-netlist", action="append", metavar="FILE",
                        help="a SPICE file in place of dac_core's levels for A and B (repeatable)")
    parser.add_argument("--dut-name", default=CORE_NAME, help="its subcircuit, with dac_core's pins (default %(default)s)")
    parser.add_argument("--whole-netlist", action="append", metavar="FILE",
                        help="a SPICE file in place of finstep's levels for D (repeatable)")
    parser.add_argument("--whole-name", default=WHOLE_NAME, help="its subcircuit, with finstep's pins (default %(default)s)")
    parser.add_argument("--method", default=SIM["method"])
    parser.add_argument("--reltol", type=float, default=SIM["reltol"])
    parser.add_argument("--max-step", type=float, default=SIM["max_step"], help="seconds")
    parser.add_argument("--sampler", choices=("triangle", "grid"), default=SIM["sampler"])
    parser.add_argument("--trtol", type=float, default=SIM["trtol"])
    parser.add_argument("--sparse", action="store_true", help="ngspice's default Sparse solver in place of KLU")
    parser.add_argument("--accuracy-check", action="store_true",
                        help="also rerun with reltol/10 and half the max step and print the shifts")
    parser.add_argument("--with-logic", action="store_true",
                        help="outside CI: sequence A through the whole finstep with its logic, fitted alone")
    parser.add_argument("--against", metavar="WAVE_A", help="with --with-logic: the bench's record of A on dac_core")
    parser.add_argument("--post", nargs=3, metavar=("WAVE_A", "WAVE_B", "WAVE_D"), help="figures of three records only")
    parser.add_argument("--vdd", type=float, help="with --post: the analog supply, V")
    parser.add_argument("--vddd", type=float, help="with --post: the digital supply, V")
    args = parser.parse_args(argv)
    sim = {"method": args.method, "reltol": args.reltol, "max_step": args.max_step, "klu": not args.sparse,
           "sampler": args.sampler, "trtol": args.trtol}
    try:
        check_stimulus()
        if args.post:
            if args.vdd is None or args.vddd is None:
                raise BenchError("--post needs --vdd and --vddd")
            figures, _ = post(dict(zip((*SEQUENCES, WHOLE), args.post)), args.vdd, args.vddd)
            _print(figures)
            return 0
        folder, header, netlist = run_files(args)
        duts = {"core": (_files(args.dut_netlist, CORE_FILES), args.dut_name),
                "whole": (_files(args.whole_netlist, WHOLE_FILES), args.whole_name)}
        if args.with_logic:
            if args.against and not Path(args.against).is_file():
                raise BenchError(f"{args.against} is missing")
            _print(with_logic(folder, header, netlist, duts, sim, args.against))
            return 0
        vdd, vddd = supplies(header.read_text())
        cpu = {}
        records, seconds = simulate(folder, header, netlist, duts, sim, cpu=cpu)
        figures, details = post(records, vdd, vddd)
        for name in records:
            figures[f"run_s_{name}"] = seconds[name]
            figures[f"cpu_s_{name}"] = cpu[name]
        details["sim"] = sim
        if args.accuracy_check:
            tight = dict(sim, reltol=sim["reltol"] / 10, max_step=sim["max_step"] / 2)
            records_t, seconds_t = simulate(folder, header, netlist, duts, tight, tag="_tight")
            figures_t, details_t = post(records_t, vdd, vddd)
            figures["acc_sdr_shift_db"] = abs(figures_t["sdr_db"] - figures["sdr_db"])
            figures["acc_b_shift_lsb"] = float(np.max(np.abs(np.subtract(details_t["b_lsb"], details["b_lsb"]))))
            figures["acc_bw_shift_pct"] = abs(figures_t["bw_mhz"] / figures["bw_mhz"] - 1) * 100
            figures["acc_sdr_db"] = figures_t["sdr_db"]
            figures["acc_run_s_a"], figures["acc_run_s_b"] = seconds_t["a"], seconds_t["b"]
            details["tight"] = {"sim": tight, "figures": figures_t, "b_lsb": details_t["b_lsb"]}
        (folder / "wideband_fit.json").write_text(json.dumps(details, indent=1) + "\n")
    except BenchError as error:
        print(f"wideband: error: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"wideband: simulation failed: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"wideband: error: {error}", file=sys.stderr)
        return 2
    _print(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
