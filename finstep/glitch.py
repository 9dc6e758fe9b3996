"""Glitch bench of dac_core: deck writer and post (design review D4)."""
import argparse
import sys

import numpy as np

from finstep import wave

PERIOD = 10e-9
LSB_V = 1.96e-3
PICKS = [(15, 16), (16, 15), (127, 128), (128, 127), (239, 240), (240, 239)]
REFERENCE = (0, 255)
LEAD = 2                  # symbols at the first code before the first pick
DATA_DELAY = 0.15e-9      # T and B move this long after each rising clock edge
EDGE = 0.1e-9             # clock and data edges
R_SOURCE = 50
C_LOAD = 2e-12
IREF_A = 31.37e-6
MAX_STEP = 50e-12         # with reltol 1e-3: within 0.03 pV s of reltol 1e-4 and 20 ps at tt, in half the time
RELTOL = 1e-3
STEP = 1e-12              # integration grid
LEVEL_TOLERANCE = 2.0     # settled levels within this many LSB of the line through codes 0 and 255
MIN_FULL_SCALE = 0.4      # volts, y(255) - y(0)
VECTORS = ["v(outp)", "v(outn)"]
RECORD = "glitch.dat"


class GlitchError(Exception):
    """Bad input: exit 2, no figure."""


# schedule

def groups():
    """(a, b) of every group in the order run, the reference first."""
    return [REFERENCE] + PICKS


def schedule():
    """The code of every symbol, and for each group the index of its symbol b. A group entered by a step
    of more than one code starts with one more symbol at a: the tail of that step would otherwise
    still settle in the period a -> a (about 0.06 pV s for the step 0 -> 127 at a 0.6 ns pole)."""
    codes = [groups()[0][0]] * LEAD
    where = {}
    for a, b in groups():
        if abs(a - codes[-1]) > 1:
            codes.append(a)
        where[(a, b)] = len(codes) + 2
        codes += [a, a, b, a]
    return codes, where


def cell_bits(code):
    """Bits of cells 18..0: T14..T0 (thermometer of the upper nibble), then B3..B0."""
    upper, lower = code >> 4, code & 15
    return [int(upper > cell - 4) for cell in range(18, 3, -1)] + [(lower >> bit) & 1 for bit in range(3, -1, -1)]


# deck

def _pwl(points):
    words = []
    for time, value in points:
        nanoseconds = f"{time * 1e9:.3f}".rstrip("0").rstrip(".")
        words.append(f"{nanoseconds}n {value}")
    lines, line = [], "pwl("
    for word in words:
        if len(line) + len(word) > 96:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def deck_text():
    codes, _ = schedule()
    stop = len(codes) * PERIOD
    level = lambda bit: "{vddd}" if bit else "0"
    names = [f"t{k}" for k in range(14, -1, -1)] + [f"b{k}" for k in range(3, -1, -1)]
    lines = [
        "* glitch: written by python3 -m finstep.glitch --deck benches/glitch.sp; do not edit",
        f"* codes, one per {PERIOD * 1e9:.0f} ns symbol: " + " ".join(str(code) for code in codes),
        ".include ../spice/dac_array.spice",
        ".include ../spice/dac_core.spice",
        "",
        "* supplies and reference",
        "VDDA vdda 0 {vdd}",
        "VDDD vddd 0 {vddd}",
        f"IIREF iref 0 {IREF_A:g}",
        "",
        "* clock through 50 ohm, 100 ps edges: high at t = 0, falling at T/2 + jT (the latches capture)",
    ]
    clock = [(0, "{vddd}")]
    for symbol in range(len(codes)):
        fall = symbol * PERIOD + PERIOD / 2
        clock += [(fall - EDGE / 2, "{vddd}"), (fall + EDGE / 2, "0"),
                  (fall + PERIOD / 2 - EDGE / 2, "0"), (fall + PERIOD / 2 + EDGE / 2, "{vddd}")]
    lines += [f"VCLK clk_src 0 {_pwl(clock)}", f"RCLK clk_src clk {R_SOURCE}", ""]

    lines.append("* T and B through 50 ohm, 100 ps edges, moving just after each rising clock edge")
    bits = np.array([cell_bits(code) for code in codes])
    for column, name in enumerate(names):
        points = [(0, level(bits[0, column]))]
        for symbol in range(1, len(codes)):
            old, new = bits[symbol - 1, column], bits[symbol, column]
            if old != new:
                start = symbol * PERIOD + DATA_DELAY
                points += [(start, level(old)), (start + EDGE, level(new))]
        lines += [f"V{name.upper()} {name}_src 0 {_pwl(points)}", f"R{name.upper()} {name}_src {name} {R_SOURCE}"]

    lines += [
        "",
        "* outputs: the bench's 2 pF on each side",
        f"COUTP outp 0 {C_LOAD:g}",
        f"COUTN outn 0 {C_LOAD:g}",
        "",
        "Xcore vdda vddd 0 clk " + " ".join(names) + " iref outp outn dac_core",
        "",
        "* latch start: every slave holds the first code's bit while the operating point is solved",
    ]
    for cell, bit in zip(range(18, -1, -1), cell_bits(codes[0])):
        x, y = ("{vddd}", "0") if bit else ("0", "{vddd}")
        lines.append(f".ic v(xcore.xl{cell}.x)={x} v(xcore.xl{cell}.y)={y}")
    lines += [
        "",
        f".options method=gear reltol={RELTOL:g}",
        ".save " + " ".join(VECTORS),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "let bad = -1e30",
        "let vop = bad",
        "op",
        "let vop = v(outp)",
        "if vop < -1e29",
        "  echo \"ERROR: the operating point failed\"",
        "  quit 1",
        "end",
        f"tran 2p {stop * 1e9:g}n 0 {MAX_STEP * 1e12:g}p",
        f"wrdata {RECORD} " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# post

def read(path):
    """(time, y) of the bench's record."""
    _, data = wave.read(path, VECTORS)
    codes, _ = schedule()
    stop = len(codes) * PERIOD
    if data[-1, 0] < stop - 1e-12:
        raise GlitchError(f"{path}: the record ends at {data[-1, 0] * 1e9:.3f} ns, before the last symbol"
                          f" ends at {stop * 1e9:.0f} ns")
    if data[0, 0] > 1e-12:
        raise GlitchError(f"{path}: the record starts at {data[0, 0] * 1e9:.3f} ns, not at 0")
    return data[:, 0], data[:, 1] - data[:, 2]


def window(time, y, symbol):
    """y over symbol's period, on the integration grid."""
    grid = symbol * PERIOD + np.arange(int(round(PERIOD / STEP)) + 1) * STEP
    return np.interp(grid, time, y)


def integral(values):
    return float(np.sum(values[1:] + values[:-1]) * STEP / 2)


def settled(time, y, symbol):
    """y at the end of the symbol's period."""
    return float(np.interp((symbol + 1) * PERIOD - STEP, time, y))


def glitches(time, y):
    """Net glitch impulse of every pick, V s: the integral over the period of b of
    y(a -> b) - y(a -> a) - (delta / 255) (y(0 -> 255) - y(0 -> 0)). The period before b carries the same
    periodic offset and no transition, and the full-scale step, scaled to the pick's delta, takes out the
    linear settling."""
    codes, where = schedule()
    reference = where[REFERENCE]
    full_scale = settled(time, y, reference) - settled(time, y, reference - 1)
    if full_scale < MIN_FULL_SCALE:
        raise GlitchError(f"the full-scale step reads {full_scale * 1e3:.1f} mV (at least"
                          f" {MIN_FULL_SCALE * 1e3:.0f} mV expected): the record is not this bench's")
    zero = settled(time, y, reference - 1)
    for symbol, code in enumerate(codes):
        if symbol < LEAD:
            continue
        error = (settled(time, y, symbol) - zero - full_scale * code / 255) / LSB_V
        if abs(error) > LEVEL_TOLERANCE:
            raise GlitchError(f"symbol {symbol} (code {code}) settles {error:+.2f} LSB off the line through"
                              f" codes 0 and 255: a cell did not switch")
    step = window(time, y, reference) - window(time, y, reference - 1)
    areas = {}
    for a, b in PICKS:
        index = where[(a, b)]
        net = window(time, y, index) - window(time, y, index - 1) - (b - a) / 255 * step
        areas[(a, b)] = integral(net)
    return areas


def figures(areas):
    out = {f"glitch_{a}_{b}_pvs": area * 1e12 for (a, b), area in areas.items()}
    out["glitch_pvs"] = max(abs(area) for area in areas.values()) * 1e12
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.glitch", description="glitch_pvs from the bench's record")
    parser.add_argument("record", nargs="?", help="the bench's wrdata record")
    parser.add_argument("--deck", help="write the bench's deck to this file")
    args = parser.parse_args(argv)
    if args.deck:
        with open(args.deck, "w") as handle:
            handle.write(deck_text())
        return 0
    if not args.record:
        parser.print_usage(sys.stderr)
        return 2
    try:
        values = figures(glitches(*read(args.record)))
    except (wave.WaveError, GlitchError) as error:
        print(f"glitch: error: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
