"""A transistor sine near fs/3 against the behavioural model built at the same corner (make model-sine)."""
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from finstep import codes, model, model_runs as runs, wideband
from finstep.wideband import BenchError, SimulationError

R = codes.R
SYMBOLS = 256
LEAD = 32                              # sine symbols ahead of the record, so that its history is periodic
HARMONICS = (2, 3)
# The current and the previous code. The previous code's quantisation, carried by the settling, otherwise
# puts spurs of -60 dBc into the residue; with three or more codes the fit takes up part of a real HD3
# through the codes' quantisation (1.3 dB at three, 2 dB at six, tests/test_model_sine.py).
FIT_MEMORY = 2


def schedule(count=SYMBOLS):
    """(codes, first recorded symbol, carrier bin): the latch start at mid-code, the sine's last LEAD
    symbols, then the recorded sine."""
    sine, carrier = model.sine_codes(count, model.prime_bin(count))
    stream = np.concatenate([[codes.MID] * runs.CAL_LEAD, sine[-LEAD:], sine])
    return stream, runs.CAL_LEAD + LEAD, carrier


def residue(y, stream, memory=FIT_MEMORY):
    """y less its per-phase linear fit on the codes, (symbols, R): a constant and h1 over memory symbols,
    which takes out quantisation and the settling from the previous symbol. The record is one period of the
    sine, so the earlier codes wrap round."""
    stream = np.asarray(stream, dtype=float)
    basis = np.stack([np.ones(len(stream))] + [np.roll(stream, m) for m in range(memory)], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return y - basis @ coefficients


def folded(index, count):
    index %= count
    return min(index, count - index)


def figures(y, stream, carrier):
    """HD2, HD3 and SFDR in dBc (up to fs/2) of the residue after the per-phase linear fit, against y's
    carrier."""
    count = len(stream)
    if y.shape != (count, R):
        raise BenchError(f"{y.shape[0]} windows of the sine, {count} expected")
    signal = np.abs(np.fft.rfft(y.reshape(-1))[carrier]) ** 2
    power = np.abs(np.fft.rfft(residue(y, stream).reshape(-1))[:count // 2 + 1]) ** 2
    if not signal > 0:
        raise BenchError("the sine has no carrier")
    dbc = 10 * np.log10(np.maximum(power, 1e-300) / signal)
    found = {f"hd{k}_dbc": float(dbc[folded(k * carrier, count)]) for k in HARMONICS}
    found["sfdr_dbc"] = float(-np.delete(dbc[1:], carrier - 1).max())
    return found, dbc


def compare(folder):
    """{name: figure} and the two spectra from the block runs in folder."""
    folder = Path(folder)
    static, _, _ = model.build_static(folder)
    records = model.calibration_records(folder)
    steps, offset, settle = model.calibrate(records)
    shift = model.settled_shift(records, static.levels()[0])
    dynamics = model.Dynamics(steps, offset, static.amplitudes(), shift)
    stream, first, carrier = schedule()
    y_transistor = runs.read_transient(folder / "sine.txt", len(stream))[first:]
    y_model = model.response(static.levels()[0], dynamics, stream)[first:]
    found, spectra = {}, {}
    for name, y in (("transistor", y_transistor), ("model", y_model)):
        part, spectra[name] = figures(y, stream[first:], carrier)
        found.update({key.replace("_dbc", f"_{name}_dbc"): value for key, value in part.items()})
    found["hd3_error_db"] = found["hd3_model_dbc"] - found["hd3_transistor_dbc"]
    found["carrier_bin"] = carrier
    return found, spectra, settle


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.model_sine", description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--header", help="header file (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells' netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", choices=sorted(wideband.CORNERS), help="standalone: a header from $PDK_ROOT")
    parser.add_argument("--post", metavar="DIR", help="no simulation: the comparison from the runs in DIR")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.post:
            folder = Path(args.post)
        else:
            folder, header, netlist = wideband.run_files(args)
            _, vddd = wideband.supplies(header.read_text())
            runs.write_and_run(folder, header, netlist, vddd, ["op"])
            sine = {"sine": (f"sine of {SYMBOLS} symbols at bin {schedule()[2]}", schedule()[0])}
            runs.write_and_run(folder, header, netlist, vddd, [*runs.CAL_DECKS, "sine"], schedules=sine)
        found, spectra, settle = compare(folder)
        found["run_s"] = time.monotonic() - start
        (folder / "model_sine.json").write_text(json.dumps(
            {"figures": found, "settle": settle, "dbc": {name: dbc.tolist() for name, dbc in spectra.items()}},
            indent=1) + "\n")
    except BenchError as error:
        print(f"model_sine: error: {error}", file=sys.stderr)
        return 2
    except SimulationError as error:
        print(f"model_sine: simulation failed: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"model_sine: error: {error}", file=sys.stderr)
        return 2
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
