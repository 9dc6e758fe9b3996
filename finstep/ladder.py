"""Numerics ladder of the wideband bench (design review R7, D2)."""
import argparse
import json
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from finstep import codes, fit, wave, wideband

RELTOLS = (1e-3, 3e-4, 1e-4)
SYMBOLS = 60
RMS_LIMIT = 0.03         # LSB RMS against the next tighter rung (design review D2)
B_LIMIT = 0.05           # LSB, largest phase
OUT = wideband.ROOT / "build/numerics"


def rungs(sim):
    """The ladder's settings, cheapest first."""
    return [dict(sim, reltol=reltol, max_step=sim["max_step"] / 2 ** index) for index, reltol in enumerate(RELTOLS)]


def slice_rows():
    return np.arange(codes.FIRST, codes.FIRST + SYMBOLS)


def slice_end():
    return (codes.FIRST + SYMBOLS) * codes.T


def signoff_inputs(out, corner):
    """(header, cells, .spiceinit) that `signoff sim --out OUT ... wideband --corner CORNER` left."""
    folder = Path(out) / "spec/wideband" / corner
    found = (folder / "header.spice", folder / "cells.spice", Path(out) / "spice/.spiceinit")
    for path in found:
        if not path.is_file():
            raise wideband.BenchError(
                f"{path} is missing: run signoff sim -j 2 --out {out} signoff/finstep.toml wideband --corner {corner}")
    return found


def full_run(out, corner):
    """sdr_db, run_s_a and run_s_b of the whole-bench run at the corner, when its log holds them."""
    log = Path(out) / "spec/wideband" / corner / "command.log"
    found = {}
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            name, _, value = line.partition(" = ")
            if name.strip() in ("sdr_db", "b_pp_lsb", "run_s_a", "run_s_b"):
                found[name.strip()] = float(value)
    return found


def b_of(difference):
    """Each phase's b of the full model (b, h1, h2, h3 over L symbols) fitted to a difference of two
    records over the slice's rows, volts. fit.full wants 195 rows; the slice's 60 rows still leave 41
    degrees of freedom for 19 unknowns."""
    x = fit.normalised(codes.applied("a")[0])
    rows = slice_rows()
    design = np.hstack([np.ones((len(rows), 1)), fit.lags(x, rows), fit.lags(fit.p2(x), rows),
                        fit.lags(fit.p3(x), rows)])
    if np.linalg.cond(design) > fit.COND_MAX:
        raise wideband.BenchError(f"the slice's design matrix has condition number {np.linalg.cond(design):.0f}")
    solution, *_ = np.linalg.lstsq(design, difference[rows], rcond=None)
    return solution[0]


def linear_rest(difference):
    """RMS of a difference of two records over the slice after a constant and a linear kernel (L symbols)
    are taken out phase by phase, volts: the part that the SDR fit counts as distortion."""
    x = fit.normalised(codes.applied("a")[0])
    rows = slice_rows()
    design = np.hstack([np.ones((len(rows), 1)), fit.lags(x, rows)])
    solution, *_ = np.linalg.lstsq(design, difference[rows], rcond=None)
    return float(np.sqrt(np.mean((difference[rows] - design @ solution) ** 2)))


def run_one(job):
    """Write, check and run one deck (or read its earlier run); (samples on the slice's windows, wall
    seconds, time points)."""
    folder = job["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    record, deck, result = folder / "wave_a.txt", folder / "ladder_a.sp", folder / "result.json"
    text = wideband.deck_text("a", job["header"], job["cells"], job["dut_files"], wideband.DUT_NAME, job["sim"],
                              record, slice_end())
    if job.get("reuse"):
        if not (record.is_file() and result.is_file() and deck.is_file()) or deck.read_text() != text:
            raise wideband.BenchError(f"{folder} holds no finished run of this deck to reuse")
        seconds = json.loads(result.read_text())["run_s"]
    else:
        if record.exists():
            record.unlink()
        deck.write_text(text)
        wideband.check_start(deck)
        seconds = wideband.run_decks({"a": deck}, folder)["a"]
        if not record.is_file():
            raise wideband.SimulationError(f"{deck} wrote no record")
        result.write_text(json.dumps({"run_s": seconds}) + "\n")
    try:
        _, data, grid = wave.record(record, wideband.VECTORS, end_t=slice_end())
    except wave.WaveError as error:
        raise wideband.BenchError(str(error)) from None
    y = data[grid, 1] - data[grid, 2]
    return wave.windows(y, count=codes.FIRST + SYMBOLS), seconds, len(data)


def table(results, corners, ladder):
    """Markdown table and the rows' figures."""
    lines = ["| corner | reltol | max step, ps | RMS diff to next rung, LSB | the same after a linear kernel, LSB |"
             " b diff, LSB | run, s | points |",
             "|---|---|---|---|---|---|---|---|"]
    rows = []
    for corner in corners:
        for index, sim in enumerate(ladder):
            y, seconds, points = results[corner, index]
            row = {"corner": corner, "reltol": sim["reltol"], "max_step": sim["max_step"], "run_s": seconds,
                   "points": points, "rms_lsb": None, "rest_lsb": None, "b_lsb": None}
            if index + 1 < len(ladder):
                difference = y - results[corner, index + 1][0]
                samples = difference[slice_rows()]
                row["rms_lsb"] = float(np.sqrt(np.mean(samples ** 2)) / fit.LSB_V)
                row["rest_lsb"] = linear_rest(difference) / fit.LSB_V
                row["b_lsb"] = float(np.max(np.abs(b_of(difference))) / fit.LSB_V)
            rows.append(row)
            rms = "-" if row["rms_lsb"] is None else f"{row['rms_lsb']:.4f}"
            rest = "-" if row["rest_lsb"] is None else f"{row['rest_lsb']:.4f}"
            b = "-" if row["b_lsb"] is None else f"{row['b_lsb']:.4f}"
            lines.append(f"| {corner} | {sim['reltol']:g} | {sim['max_step'] * 1e12:g} | {rms} | {rest} | {b} |"
                         f" {seconds:.0f} | {points} |")
    return lines, rows


def cheapest(rows, ladder):
    """Index of the cheapest rung within both limits at every corner, or None."""
    for index in range(len(ladder) - 1):
        mine = [row for row in rows if row["reltol"] == ladder[index]["reltol"]]
        if all(row["rms_lsb"] <= RMS_LIMIT and row["b_lsb"] <= B_LIMIT for row in mine):
            return index
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.ladder", description=__doc__.split("\n")[0])
    parser.add_argument("--signoff-out", default=str(OUT / "signoff"),
                        help="signoff sim's --out folder of the wideband runs (default %(default)s)")
    parser.add_argument("--corner", default="tt,ss_hot", help="corners, with commas between them")
    parser.add_argument("--dir", default=str(OUT / "ladder"), help="run folders (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once (default %(default)s)")
    parser.add_argument("--reuse", action="store_true", help="table of the runs already in --dir; no simulation")
    args = parser.parse_args(argv)
    corners = [name for name in args.corner.split(",") if name]
    ladder = rungs(wideband.SIM)
    folder = Path(args.dir).resolve()
    try:
        if args.jobs < 1 or not corners:
            raise wideband.BenchError("give at least one corner and one job")
        wideband.check_stimulus()
        dut_files = [wideband.ROOT / path for path in wideband.DUT_FILES]
        for path in dut_files:
            if not path.is_file():
                raise wideband.BenchError(f"{path} is missing")
        jobs = []
        init = folder / "init"
        init.mkdir(parents=True, exist_ok=True)
        for corner in corners:
            own = folder / corner
            if not args.reuse:
                header, cells, spiceinit = signoff_inputs(args.signoff_out, corner)
                own.mkdir(parents=True, exist_ok=True)
                shutil.copy(header, own / "header.spice")
                shutil.copy(cells, own / "cells.spice")
                shutil.copy(spiceinit, init / ".spiceinit")
            for index, sim in enumerate(ladder):
                jobs.append({"corner": corner, "index": index, "sim": sim, "folder": own / f"rung{index}",
                             "header": own / "header.spice", "cells": own / "cells.spice", "dut_files": dut_files,
                             "reuse": args.reuse})
        os.environ["SPICE_USERINIT_DIR"] = str(init)

        # tightest rungs first: they take longest
        jobs.sort(key=lambda job: -job["index"])
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = dict(zip([(job["corner"], job["index"]) for job in jobs], pool.map(run_one, jobs)))
        lines, rows = table(done, corners, ladder)
        choice = cheapest(rows, ladder)
    except wideband.BenchError as error:
        print(f"ladder: error: {error}", file=sys.stderr)
        return 2
    except wideband.SimulationError as error:
        print(f"ladder: simulation failed: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"ladder: error: {error}", file=sys.stderr)
        return 2

    lines.append("")
    for corner in corners:
        whole = full_run(args.signoff_out, corner)
        if whole:
            lines.append(f"whole bench at {corner} (bench setting): " + ", ".join(
                f"{name} {value:.5g}" for name, value in whole.items()))
    if choice is None:
        lines.append(f"no rung lies within {RMS_LIMIT} LSB RMS and b {B_LIMIT} LSB of the next at every corner")
    else:
        sim = ladder[choice]
        lines.append(f"cheapest setting within {RMS_LIMIT} LSB RMS and b {B_LIMIT} LSB of the next rung:"
                     f" reltol {sim['reltol']:g}, max step {sim['max_step'] * 1e12:g} ps")
    if not args.reuse:
        lines.append(f"ladder wall time {time.monotonic() - started:.0f} s, at most {args.jobs} ngspice processes"
                     " at once")
    text = "\n".join(lines) + "\n"
    (folder / "ladder.md").write_text(text)
    (folder / "ladder.json").write_text(json.dumps({"rows": rows, "choice": choice}, indent=1) + "\n")
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
