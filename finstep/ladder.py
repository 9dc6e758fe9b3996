"""Numerics ladder of the wideband bench (design review R7, D2)."""
import argparse
import json
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from finstep import codes, fit, wave, wideband

RELTOLS = (1e-3, 3e-4, 1e-4)
REFERENCE = {"reltol": 1e-5, "max_step": 50e-12, "sampler": "grid", "trtol": 7}    # a converged run
SYMBOLS = 60
RMS_LIMIT = 0.03         # LSB RMS against the next tighter rung (design review D2)
B_LIMIT = 0.05           # LSB, largest phase
OUT = wideband.ROOT / "build/numerics"


def rungs(sim):
    """The ladder's settings, cheapest first."""
    return [dict(sim, reltol=reltol, max_step=sim["max_step"] / 2 ** index) for index, reltol in enumerate(RELTOLS)]


def settings(sim):
    """{key: setting} of every run at a corner: the rungs 0, 1, 2, the bench's rung with the other sampler
    ('other') and the converged reference ('ref')."""
    found = dict(enumerate(rungs(sim)))
    found["other"] = dict(sim, sampler="grid" if sim.get("sampler") == "triangle" else "triangle")
    found["ref"] = dict(sim, **REFERENCE)
    return found


def label(sim):
    return f"{sim.get('sampler', 'grid')}, trtol {sim.get('trtol', 7):g}"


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
    """RMS of a difference of two records over the slice after one constant and h1 (L symbols, each phase
    its own) are taken out, as the SDR fit does, volts: the part that the SDR fit counts as distortion."""
    x = fit.normalised(codes.applied("a")[0])
    rows = slice_rows()
    design = fit._linear_design(x, rows, codes.L, False)
    target = difference[rows, :].T.reshape(-1)
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    return float(np.sqrt(np.mean((target - design @ solution) ** 2)))


def _settings(text):
    """A deck's text without its report lines, which do not change the run."""
    return [line for line in text.splitlines() if not line.startswith("rusage")]


def iterations(log):
    """Transient Newton iterations that ngspice's rusage reported in a run's log, or None."""
    log = Path(log)
    found = re.search(r"(?m)^Transient iterations = (\d+)", log.read_text(errors="replace")) if log.is_file() else None
    return int(found[1]) if found else None


def run_one(job):
    """Write, check and run one deck (or read its earlier run); (samples on the slice's windows, wall
    seconds, time points)."""
    folder = job["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    record, deck, result = folder / "wave_a.txt", folder / "ladder_a.sp", folder / "result.json"
    schedule = codes.applied("a")[0][:codes.FIRST + SYMBOLS]
    text = wideband.core_deck(f"numerics ladder, sequence A to symbol {codes.FIRST + SYMBOLS - 1}, written by python3"
                              " -m finstep.ladder", schedule, job["header"], job["cells"], record, job["sim"],
                              dut_files=job["dut_files"])
    finished = record.is_file() and result.is_file() and deck.is_file() and _settings(deck.read_text()) == _settings(text)
    if job.get("reuse") and not finished:
        raise wideband.BenchError(f"{folder} holds no finished run of this deck to reuse")
    if finished and not job.get("fresh"):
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


def compare(y, other):
    """(RMS, the SDR fit's rest, largest b) of a record's difference to another over the slice, LSB."""
    difference = y - other
    return (float(np.sqrt(np.mean(difference[slice_rows()] ** 2)) / fit.LSB_V),
            linear_rest(difference) / fit.LSB_V, float(np.max(np.abs(b_of(difference))) / fit.LSB_V))


def table(results, corners, ladder, extra=None):
    """Markdown table and the rows' figures. results[corner, key] = (windows, seconds, points) for the rungs
    0 .. len(ladder) - 1 and, when run, 'other' and 'ref' (extra = {key: setting})."""
    extra = extra or {}
    lines = ["| corner | sampler | reltol | max step, ps | RMS to next rung, LSB | after a constant and h1, LSB |"
             " b, LSB | RMS to reference, LSB | after a constant and h1, LSB | run, s | points |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    rows = []
    for corner in corners:
        keys = [key for key in (*range(len(ladder)), "other", "ref") if (corner, key) in results]
        for key in keys:
            sim = ladder[key] if isinstance(key, int) else extra[key]
            y, seconds, points = results[corner, key]
            row = {"corner": corner, "key": key, "sampler": label(sim), "reltol": sim["reltol"],
                   "max_step": sim["max_step"], "run_s": seconds, "points": points, "rms_lsb": None,
                   "rest_lsb": None, "b_lsb": None, "ref_rms_lsb": None, "ref_rest_lsb": None}
            tighter = 1 if key == "other" else (key + 1 if isinstance(key, int) else None)
            if tighter is not None and (corner, tighter) in results and tighter < len(ladder):
                row["rms_lsb"], row["rest_lsb"], row["b_lsb"] = compare(y, results[corner, tighter][0])
            if key != "ref" and (corner, "ref") in results:
                row["ref_rms_lsb"], row["ref_rest_lsb"], _ = compare(y, results[corner, "ref"][0])
            rows.append(row)
            cells = ["-" if row[name] is None else f"{row[name]:.4f}"
                     for name in ("rms_lsb", "rest_lsb", "b_lsb", "ref_rms_lsb", "ref_rest_lsb")]
            lines.append(f"| {corner} | {row['sampler']} | {sim['reltol']:g} | {sim['max_step'] * 1e12:g} | "
                         + " | ".join(cells) + f" | {seconds:.0f} | {points} |")
    return lines, rows


def cheapest(rows, ladder):
    """Index of the cheapest rung within both limits at every corner, or None."""
    for index in range(len(ladder) - 1):
        mine = [row for row in rows if row.get("key", index) == index and row["reltol"] == ladder[index]["reltol"]]
        if not mine or any(row["rms_lsb"] is None for row in mine):
            continue
        if all(row["rms_lsb"] <= RMS_LIMIT and row["b_lsb"] <= B_LIMIT for row in mine):
            return index
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.ladder", description=__doc__.split("\n")[0])
    parser.add_argument("--signoff-out", default=str(OUT / "signoff"),
                        help="signoff sim's --out folder of the wideband runs (default %(default)s)")
    parser.add_argument("--corner", default="tt,ss_hot", help="corners, with commas between them")
    parser.add_argument("--dir", default=str(OUT / "ladder"), help="run folders (default %(default)s)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (default %(default)s)")
    parser.add_argument("--runs", default="0,1,2,other,ref",
                        help="the rungs 0, 1, 2, the bench's rung with the other sampler, the reference (default %(default)s)")
    parser.add_argument("--other-trtol", type=float, help="trtol of the run with the other sampler (default the bench's)")
    parser.add_argument("--reuse", action="store_true", help="table of the runs already in --dir; no simulation")
    parser.add_argument("--fresh", action="store_true", help="rerun the runs that --dir already holds finished")
    args = parser.parse_args(argv)
    corners = [name for name in args.corner.split(",") if name]
    ladder = rungs(wideband.SIM)
    every = settings(wideband.SIM)
    if args.other_trtol is not None:
        every["other"] = dict(every["other"], trtol=args.other_trtol)
    folder = Path(args.dir).resolve()
    try:
        keys = [int(key) if key.isdigit() else key for key in args.runs.split(",") if key]
        if args.jobs < 1 or not corners or not keys or any(key not in every for key in keys):
            raise wideband.BenchError("give at least one corner, one job and runs among 0, 1, 2, other, ref")
        wideband.check_stimulus()
        jobs = []
        init = folder / "init"
        for corner in corners:
            own = folder / corner
            if not args.reuse:
                header, cells, spiceinit = signoff_inputs(args.signoff_out, corner)
                own.mkdir(parents=True, exist_ok=True)
                init.mkdir(parents=True, exist_ok=True)
                shutil.copy(header, own / "header.spice")
                shutil.copy(cells, own / "cells.spice")
                shutil.copy(spiceinit, init / ".spiceinit")
            for key in keys:
                name = f"rung{key}" if isinstance(key, int) else key
                if key == "other" and every[key]["trtol"] != wideband.SIM["trtol"]:
                    name = f"other_trtol{every[key]['trtol']:g}"
                jobs.append({"corner": corner, "key": key, "sim": every[key], "folder": own / name,
                             "header": own / "header.spice", "cells": own / "cells.spice", "reuse": args.reuse,
                             "fresh": args.fresh})
        dut_files = [wideband.ROOT / path for path in wideband.CORE_FILES]
        for path in dut_files:
            if not path.is_file():
                raise wideband.BenchError(f"{path} is missing")
        for job in jobs:
            job["dut_files"] = dut_files
        os.environ["SPICE_USERINIT_DIR"] = str(init)

        # the reference and the tightest rungs first: they take longest
        order = {"ref": 0, 2: 1, 1: 2, "other": 3, 0: 4}
        jobs.sort(key=lambda job: order[job["key"]])
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = dict(zip([(job["corner"], job["key"]) for job in jobs], pool.map(run_one, jobs)))
        lines, rows = table(done, corners, ladder, every)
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
        mine = {row["key"]: row for row in rows if row["corner"] == corner}
        if 0 in mine and "other" in mine and mine[0]["ref_rms_lsb"] is not None:
            lines.append(f"at {corner}, from the reference: the bench's {mine[0]['sampler']} {mine[0]['ref_rms_lsb']:.4f}"
                         f" LSB RMS ({mine[0]['ref_rest_lsb']:.4f} after a constant and h1), {mine['other']['sampler']}"
                         f" {mine['other']['ref_rms_lsb']:.4f} ({mine['other']['ref_rest_lsb']:.4f});"
                         f" {mine[0]['points']} against {mine['other']['points']} time points")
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
