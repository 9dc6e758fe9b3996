"""Wideband bench of Finstep: decks A and B of the whole DAC, run side by side and fitted."""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from finstep import codes, fit, wave

ROOT = Path(__file__).resolve().parents[1]

# DUT levels after the header and the cells, from the project root
DUT_FILES = [
    "spice/dac_array.spice",
    "spice/dac_core.spice",
    "build/netlist/finstep_logic.spice",
    "spice/finstep.spice",
]
DUT_NAME = "finstep"

# simulator settings, also read by the accuracy check and the numerics ladder
# KLU is safe here only because these decks hold no .noise, which KLU breaks.
SIM = {"method": "gear", "reltol": 1e-3, "max_step": 500e-12, "klu": True}

VECTORS = ["v(outp)", "v(outn)", "i(vdda)", "i(vddd)"]
SEQUENCES = ("a", "b")
IREF_A = 31.37e-6        # bench reference: 8 units of 3.922 uA, sunk from IREF
C_LOAD = 2e-12           # bench capacitance on each output
R_SOURCE = 50            # source resistance of CLK, RST_N and D7..D0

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


def latch_start(dut_name):
    """.ic lines that start every latch driver's slave at its bit of the reset code 0x80.

    A transient's operating point leaves the latches metastable, and the first capture then kicks the
    bias lines. The .ic holds X (= D) and Y (= not D) while ngspice solves the operating point and
    releases them at t = 0. A .nodeset was tried first, and Newton went back to the metastable point."""
    if dut_name != DUT_NAME:
        return []
    lines = ["* latch drivers start in the state of the reset code (finstep.wideband.latch_start)"]
    for cell in range(19):
        bit = (codes.MID >> 4) > cell - 4 if cell >= 4 else (codes.MID >> cell) & 1
        x, y = ("{vddd}", "0") if bit else ("0", "{vddd}")
        lines.append(f".ic v(xdut.xcore.xl{cell}.x)={x} v(xdut.xcore.xl{cell}.y)={y}")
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


def deck_text(name, header, netlist, dut_files, dut_name, sim, record, tstop=codes.END_T):
    """Deck of sequence 'a' or 'b', recorded up to tstop. All paths absolute."""
    stream, _ = codes.applied(name)
    lines = [
        f"* finstep wideband bench, sequence {name.upper()}: written by python3 -m finstep.wideband",
        f"* stimulus: finstep.codes (committed as stimulus/sequence_{name}.txt); T = 10 ns, record to"
        f" {tstop * 1e9:.0f} ns",
        f".include {header}",
        f".include {netlist}",
    ]
    lines += [f".include {path}" for path in dut_files]
    lines += [
        "* supplies, named so that their currents can be read",
        "VDDA VDDA 0 {vdd}",
        "VDDD VDDD 0 {vddd}",
        "VSS VSS 0 0",
        f"Iref IREF 0 {IREF_A:g}",
        "* clock, reset and data through 50 ohm, 100 ps edges (finstep.codes)",
        f"VCLK clk_src 0 {codes.clock_pwl()}",
        f"RCLK clk_src CLK {R_SOURCE}",
        f"VRST rst_src 0 {codes.reset_pwl()}",
        f"RRST rst_src RST_N {R_SOURCE}",
    ]
    for bit, text in codes.data_pwls(stream).items():
        lines += [f"VD{bit} d{bit}_src 0 {text}", f"RD{bit} d{bit}_src D{bit} {R_SOURCE}"]
    lines += latch_start(dut_name)
    lines += [
        f"XDUT VDDA VDDD VSS CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 IREF OUTP OUTN {dut_name}",
        f"COUTP OUTP 0 {C_LOAD:g}",
        f"COUTN OUTN 0 {C_LOAD:g}",
        "* breakpoint source: a corner at every T/20 instant, so that ngspice computes a point at each",
        "* sample instant exactly (design review R7)",
        f"VBRK brk 0 {codes.breakpoint_pwl()}",
        "RBRK brk 0 1MEG",
    ]
    return "\n".join(lines + transient_lines(sim, VECTORS, tstop, record)) + "\n"


def transient_lines(sim, vectors, tstop, record):
    """The simulator settings, the T/20 transient and its record."""
    lines = [f".options method={sim['method']} reltol={sim['reltol']:g}"]
    lines += [".options klu"] if sim.get("klu") else []
    return lines + [
        ".save " + " ".join(vectors),
        f".tran {codes.DT:g} {tstop:.10e} 0 {sim['max_step']:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        f"wrdata {record} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def check_stimulus():
    """The committed stimulus must be what finstep.codes generates (R3)."""
    for name in SEQUENCES:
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


def run_decks(decks, folder):
    """Run the decks as concurrent ngspice processes; {name: wall seconds}. SimulationError on any failure."""
    env = _environment(folder)
    started, logs, seconds = {}, {}, {}
    for name, deck in decks.items():
        logs[name] = folder / f"{deck.stem}.log"
        handle = open(logs[name], "w")
        started[name] = (subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=handle,
                                          stderr=subprocess.STDOUT), handle, time.monotonic())
    failed = []
    running = dict(started)
    while running:
        for name, (process, handle, start) in list(running.items()):
            code = process.poll()
            if code is None:
                continue
            seconds[name] = time.monotonic() - start
            handle.close()
            del running[name]
            if code != 0:
                failed.append(f"ngspice on deck {name.upper()} exited with {code}; see {logs[name]}")
        if failed and running:
            for name, (process, handle, _) in running.items():
                process.terminate()
                process.wait()
                handle.close()
            running = {}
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

def load(path, vdd, vddd):
    """(y windows, power W over the sequence) of one record; WaveError if it is refused."""
    _, data, grid = wave.record(path, VECTORS)
    y = data[grid, 1] - data[grid, 2]
    windows = wave.windows(y)
    first, last = grid[codes.FIRST * codes.R], grid[(codes.LAST + 1) * codes.R]
    t = data[first:last + 1, 0]
    drawn = -(vdd * data[first:last + 1, 3] + vddd * data[first:last + 1, 4])
    power = np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])
    return windows, power


def post(records, vdd, vddd):
    """Figures of records {'a': path, 'b': path}, and the details for the run's JSON."""
    stream = {name: codes.applied(name)[0] for name in SEQUENCES}
    rows = codes.fitted_rows()
    y, power = {}, {}
    for name in SEQUENCES:
        try:
            y[name], power[name] = load(records[name], vdd, vddd)
        except wave.WaveError as error:
            raise BenchError(str(error)) from None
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
        "power_mw": (power["a"] + power["b"]) / 2 * 1e3,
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
        "power_mw": {name: power[name] * 1e3 for name in SEQUENCES},
        "b_lsb": (a.b / fit.LSB_V).tolist(),
        "h1_a": a.h1.tolist(),
        "h1_sdr_a": sdr_a.h1.tolist(),
        "c_sdr_a": sdr_a.c,
        "h2_a": a.h2.tolist(),
        "h3_a": a.h3.tolist(),
    }
    return figures, details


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


def _inputs(args):
    """(folder, header path, netlist path, dut files, dut name)."""
    folder, header, netlist = run_files(args)
    dut_files = [Path(path) for path in args.dut_netlist] if args.dut_netlist else [ROOT / f for f in DUT_FILES]
    dut_files = [path if path.is_absolute() else (Path.cwd() / path) for path in dut_files]
    for path in dut_files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return folder, header, netlist, [path.resolve() for path in dut_files], args.dut_name or DUT_NAME


def simulate(folder, header, netlist, dut_files, dut_name, sim, tag="", sequences=SEQUENCES, tstop=codes.END_T):
    """Write, check and run the decks of the sequences; ({name: record path}, {name: seconds})."""
    decks, records = {}, {}
    for name in sequences:
        records[name] = folder / f"wave{tag}_{name}.txt"
        if records[name].exists():
            records[name].unlink()
        decks[name] = folder / f"wideband{tag}_{name}.sp"
        decks[name].write_text(deck_text(name, header, netlist, dut_files, dut_name, sim, records[name], tstop))
        check_start(decks[name])
    seconds = run_decks(decks, folder)
    for name in sequences:
        if not records[name].is_file():
            raise SimulationError(f"deck {name.upper()} wrote no record {records[name]}")
    return records, seconds


def _print(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.wideband", description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="header file (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells' netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", choices=sorted(CORNERS), help="standalone: write a header from $PDK_ROOT")
    parser.add_argument("--dut-netlist", action="append", metavar="FILE",
                        help="a DUT SPICE file in place of the project's levels (repeatable)")
    parser.add_argument("--dut-name", help=f"the DUT's subcircuit name (default {DUT_NAME})")
    parser.add_argument("--method", default=SIM["method"])
    parser.add_argument("--reltol", type=float, default=SIM["reltol"])
    parser.add_argument("--max-step", type=float, default=SIM["max_step"], help="seconds")
    parser.add_argument("--sparse", action="store_true", help="ngspice's default Sparse solver in place of KLU")
    parser.add_argument("--accuracy-check", action="store_true",
                        help="also rerun with reltol/10 and half the max step and print the shifts")
    parser.add_argument("--post", nargs=2, metavar=("WAVE_A", "WAVE_B"), help="fit two records only")
    parser.add_argument("--vdd", type=float, help="with --post: the analog supply, V")
    parser.add_argument("--vddd", type=float, help="with --post: the digital supply, V")
    args = parser.parse_args(argv)
    sim = {"method": args.method, "reltol": args.reltol, "max_step": args.max_step, "klu": not args.sparse}
    try:
        check_stimulus()
        if args.post:
            if args.vdd is None or args.vddd is None:
                raise BenchError("--post needs --vdd and --vddd")
            figures, _ = post(dict(zip(SEQUENCES, args.post)), args.vdd, args.vddd)
            _print(figures)
            return 0
        folder, header, netlist, dut_files, dut_name = _inputs(args)
        vdd, vddd = supplies(header.read_text())
        records, seconds = simulate(folder, header, netlist, dut_files, dut_name, sim)
        figures, details = post(records, vdd, vddd)
        figures["run_s_a"], figures["run_s_b"] = seconds["a"], seconds["b"]
        details["sim"] = sim
        if args.accuracy_check:
            tight = dict(sim, reltol=sim["reltol"] / 10, max_step=sim["max_step"] / 2)
            records_t, seconds_t = simulate(folder, header, netlist, dut_files, dut_name, tight, tag="_tight")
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
