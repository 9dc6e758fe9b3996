"""Headroom margin from the node voltages of the headroom bench (design review R8)."""
import sys
from pathlib import Path

import numpy as np

from finstep.static import read_columns


LSB_V = 1.96e-3
MOVE_V = 0.1 * LSB_V


def first_move(sweep, full_scale):
    """Distance along the sweep, from its first point, at which full scale first moves MOVE_V."""
    moved = np.nonzero(np.abs(full_scale - full_scale[0]) > MOVE_V)[0]
    if len(moved) == 0:
        return None
    return abs(sweep[moved[0]] - sweep[0])


class WaveError(Exception):
    """A sweep file that is missing, short or garbled."""


def load(path, columns):
    data = read_columns(path, columns, WaveError)
    if len(data) < 20:
        raise WaveError(f"{path}: only {len(data)} sweep points")
    return data


def margins(folder):
    folder = Path(folder)
    v255 = load(folder / "headroom_vdda_255.dat", 2)
    v0 = load(folder / "headroom_vdda_0.dat", 2)
    o255 = load(folder / "headroom_out_255.dat", 4)
    o0 = load(folder / "headroom_out_0.dat", 4)
    if len(v255) != len(v0) or len(o255) != len(o0) or not np.allclose(v255[:, 0], v0[:, 0]) \
            or not np.allclose(o255[:, 0], o0[:, 0]):
        raise WaveError("the code-0 and code-255 sweeps do not share their sweep points")
    vdda = first_move(v255[:, 0], v255[:, 1] - v0[:, 1])
    out = first_move(o255[:, 3], o255[:, 1] - o0[:, 1])
    return vdda, out, abs(o255[-1, 3] - o255[0, 3])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m finstep.headroom DIR", file=sys.stderr)
        return 2
    try:
        vdda, out, out_span = margins(argv[1])
    except (WaveError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 2
    if vdda is None:
        print("headroom: full scale never moved over the VDDA sweep: the sweep is too short", file=sys.stderr)
        return 2
    if out is None:
        # Full scale held over the whole output sweep: its span is a lower bound of the margin.
        print("note: full scale held over the whole output sweep; margin_out_mv is the sweep's span")
        out = out_span
    print(f"margin_vdda_mv = {vdda * 1e3:.1f}")
    print(f"margin_out_mv = {out * 1e3:.1f}")
    print(f"margin_mv = {min(vdda, out) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
