"""Post of the switch_node bench: common-source node excursion, gate skew and VDDL droop of dac_core."""
import argparse
import sys

import numpy as np

from finstep import wave

PERIOD = 10e-9
UNARY = list(range(18, 3, -1))
BINARY = [3, 2, 1, 0]
CELLS = UNARY + BINARY
VECTORS = (["v(clk)", "v(xcore.clkl)", "v(outp)", "v(outn)"]
           + [f"v(xcore.gp{cell})" for cell in CELLS] + [f"v(xcore.gn{cell})" for cell in CELLS]
           + [f"v(xcore.xarray.cs{cell})" for cell in CELLS] + ["v(xcore.vddl)"])
EDGES = 5            # falling clock edges in the record; the first one only sets the state
BEFORE = 0.3e-9      # the node's resting value is read this long before each falling edge
CROSS_WINDOW = 2e-9  # the gates must cross within this time after the edge
SETTLED = 4e-9       # the output is checked this long after each edge
MIN_SWING = 0.2      # |y| at least this, volts, once settled


class SwitchNodeError(Exception):
    """Bad input: exit 2, no figure."""


def crossings(time, values, level, rising):
    """Interpolated instants where values cross level in the given sense."""
    above = values - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def analyse(time, columns):
    """Figures from the record's columns (a dict of vector name to samples)."""
    clock = columns["v(clk)"]
    supply = float(np.max(clock))
    edges = crossings(time, clock, supply / 2, rising=False)
    if len(edges) != EDGES:
        raise SwitchNodeError(f"{len(edges)} falling clock edges in the record, {EDGES} expected")
    output = columns["v(outp)"] - columns["v(outn)"]

    rail = columns["v(xcore.vddl)"]
    idle = float(np.interp(edges[1] - BEFORE, time, rail))
    ups, downs, skews, delays, cross_levels, event_droops = {}, {}, [], [], [], []
    for number, edge in enumerate(edges):
        bit = number % 2 == 1
        settled = np.interp(edge + SETTLED, time, output)
        if (settled > 0) != bit or abs(settled) < MIN_SWING:
            raise SwitchNodeError(f"the output reads {settled * 1e3:.1f} mV {SETTLED * 1e9:.0f} ns after the"
                                  f" edge at {edge * 1e9:.2f} ns, where every cell should steer to"
                                  f" {'OUTP' if bit else 'OUTN'}")
        if number == 0:
            continue

        start = edge - BEFORE
        stop = min(edge + PERIOD - BEFORE - 0.1e-9, time[-1])
        window = (time >= start) & (time <= stop)
        event_droops.append(float(np.interp(start, time, rail) - rail[window].min()))
        for cell in CELLS:
            node = columns[f"v(xcore.xarray.cs{cell})"]
            rest = np.interp(start, time, node)
            ups[cell] = max(ups.get(cell, 0.0), float(node[window].max() - rest))
            downs[cell] = max(downs.get(cell, 0.0), float(rest - node[window].min()))

        instants = []
        for cell in CELLS:
            difference = columns[f"v(xcore.gp{cell})"] - columns[f"v(xcore.gn{cell})"]
            found = [t for t in crossings(time, difference, 0.0, rising=not bit) if edge <= t <= edge + CROSS_WINDOW]
            if not found:
                raise SwitchNodeError(f"the gates of cell {cell} do not cross within {CROSS_WINDOW * 1e9:.0f} ns"
                                      f" of the edge at {edge * 1e9:.2f} ns")
            instants.append(found[0])
            if cell == UNARY[0]:
                delays.append(found[0] - edge)
                cross_levels.append(float(np.interp(found[0], time, columns[f"v(xcore.gp{cell})"])) / supply)
        skews.append(max(instants) - min(instants))

    worst = max(CELLS, key=lambda cell: max(ups[cell], downs[cell]))
    after = time >= edges[1] - BEFORE
    return {
        "cs_excursion_mv": 1e3 * max(ups[worst], downs[worst]),
        "cs_up_mv": 1e3 * max(ups[cell] for cell in CELLS),
        "cs_down_mv": 1e3 * max(downs[cell] for cell in CELLS),
        "cs_worst_cell": worst,
        "cs_unary_mv": 1e3 * max(max(ups[cell], downs[cell]) for cell in UNARY),
        "cs_binary_mv": 1e3 * max(max(ups[cell], downs[cell]) for cell in BINARY),
        "vddl_mv": 1e3 * idle,
        "vddl_droop_mv": 1e3 * (idle - float(rail[after].min())),
        "vddl_event_droop_mv": 1e3 * max(event_droops),
        "skew_ps": 1e12 * max(skews),
        "gate_delay_ps": 1e12 * float(np.mean(delays)),
        "cross_frac": max(cross_levels),
    }


def read(path):
    _, data = wave.read(path, VECTORS)
    if data[-1, 0] < 5 * PERIOD:
        raise SwitchNodeError(f"{path}: the record ends at {data[-1, 0] * 1e9:.2f} ns, before the last edge")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(VECTORS)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.switch_node")
    parser.add_argument("record")
    args = parser.parse_args(argv)
    try:
        figures = analyse(*read(args.record))
    except (wave.WaveError, SwitchNodeError) as error:
        print(f"switch_node: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
