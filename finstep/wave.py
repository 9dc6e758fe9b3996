"""Reader of ngspice wrdata records (design review R3, R7)."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

from finstep import codes

TOL = 1e-14   # 10 fs: far below any time step, far above the 12 digits that the decks write
REPEAT_RTOL, REPEAT_ATOL = 1e-9, 1e-12     # a repeated time's values: within a nV or a pA
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class WaveError(Exception):
    """A record that is missing, truncated, garbled, non-uniform or short."""


def _numbers(words, path, number):
    values = []
    for word in words:
        if not _NUMBER.fullmatch(word):
            raise WaveError(f"{path}, line {number}: garbled number {word[:30]!r}")
        values.append(float(word))
    return values


def read(path, names=None):
    """(names, data) of a wrdata record; data has one row per time point, time first.

    names, if given, are the vectors the record must hold, in order, after time (case ignored).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"{path}: cannot read the record: {error}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveError(f"{path}: the record is empty")
    number, header = lines[0]
    if not header or _NUMBER.fullmatch(header[0]):
        raise WaveError(f"{path}, line {number}: no header of vector names (set wr_vecnames)")
    header = [word.lower() for word in header]
    if header[0] != "time":
        raise WaveError(f"{path}, line {number}: the first column is {header[0]!r}, not time")
    if names is not None and header[1:] != [name.lower() for name in names]:
        raise WaveError(f"{path}, line {number}: vectors {header[1:]} where {list(names)} were expected")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise WaveError(f"{path}, line {number}: {len(words)} columns where the header names {len(header)}"
                            " (a truncated or garbled row)")
        rows.append(_numbers(words, path, number))
    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data rows: the record is truncated")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    # ngspice's steps after a breakpoint can be shorter than the written time's last digit; such a repeated
    # time is kept once when its values repeat too
    repeated = np.nonzero(steps == 0)[0]
    same = np.all(np.isclose(data[repeated + 1, 1:], data[repeated, 1:], rtol=REPEAT_RTOL, atol=REPEAT_ATOL), axis=1)
    if np.any(steps < 0) or not np.all(same):
        bad = int(np.nonzero(steps < 0)[0][0]) if np.any(steps < 0) else int(repeated[~same][0])
        raise WaveError(f"{path}: time does not increase after t = {data[bad, 0]:.6e} s (row {bad + 2}):"
                        " a garbled or non-uniform record")
    return header, np.delete(data, repeated + 1, axis=0)


def grid_indices(time, end_t=codes.END_T, dt=codes.DT, tol=TOL, path="record"):
    """Indices of the points at the instants k dt, k = 0 .. end_t/dt; WaveError if any is missing."""
    if time[-1] < end_t - tol:
        raise WaveError(f"{path}: the record ends at {time[-1] * 1e9:.3f} ns, before the end of the tail at"
                        f" {end_t * 1e9:.3f} ns: a short or truncated record")
    instants = np.arange(int(round(end_t / dt)) + 1) * dt
    right = np.clip(np.searchsorted(time, instants), 1, len(time) - 1)
    left = right - 1
    nearest = np.where(np.abs(time[left] - instants) <= np.abs(time[right] - instants), left, right)
    error = np.abs(time[nearest] - instants)
    if np.any(error > tol):
        bad = int(np.nonzero(error > tol)[0][0])
        raise WaveError(f"{path}: no point at the sample instant {instants[bad] * 1e9:.3f} ns (nearest"
                        f" {time[nearest[bad]] * 1e9:.6f} ns): a non-uniform record; the deck's"
                        " breakpoint source must put a point at every T/20 instant")
    return nearest


def windows(values, count=codes.N_SYMBOLS, r=codes.R):
    """Samples at the grid instants as windows: row j holds jT + k T/20, k = 0 .. r - 1."""
    values = np.asarray(values)
    if len(values) < count * r:
        raise WaveError(f"{len(values)} samples, {count * r} needed for {count} windows")
    return values[:count * r].reshape(count, r)


def record(path, names, end_t=codes.END_T):
    """Read a record and check its grid: (header, data, grid indices)."""
    header, data = read(path, names)
    return header, data, grid_indices(data[:, 0], end_t, path=path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.wave", description="check one wrdata record")
    parser.add_argument("file")
    parser.add_argument("--end-ns", type=float, default=codes.END_T * 1e9, help="end of the tail (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        header, data = read(args.file)
        grid_indices(data[:, 0], args.end_ns * 1e-9, path=args.file)
    except WaveError as error:
        print(f"wave: error: {error}", file=sys.stderr)
        return 2
    print(f"record {args.file}: {len(data)} points of {', '.join(header)}; every T/20 instant present"
          f" up to {args.end_ns:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
