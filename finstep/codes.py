"""Stimulus of the wideband bench: the applied code stream and its PWL sources.

Timing and framing (design review R2, R3, R7):
- T = 10 ns. CLK starts HIGH at t = 0, falls at T/2 and rises at T; rising edges at kT (k >= 1).
- Symbol j is captured at its rising edge jT. Its code is on D7..D0 from jT - T/2 to jT + T/2
  (edges, 50 % points, at the falling CLK edges); D holds 0x80 during reset.
- RST_N is low from t = 0 and released at the falling edge RELEASE_T = 2.5 T; the logic synchronises
  the release through two flops, so symbols 1..N_RESET are not counted and the preamble starts at
  j = N_RESET + 1, more than 3 periods after the release.
- Each run: reset, N_PRE >= 10 symbols at 0x80 (preamble), the 200-symbol sequence, a tail of
  N_TAIL = L + 2 symbols at 0x80. The record ends at END_T = (last symbol + 1) T.
- All edges are 100 ps linear ramps centred on their instant.

The stream holds one code per symbol j = 0 .. N_SYMBOLS - 1 (j = 0 is the register's reset value,
never captured). The fit's window for symbol j holds the samples jT + k T/20, k = 0..19.

Sequences A and B (the wideband bench) and C (the model bench): numpy PCG64 with fixed seeds, 200
uniform codes each, with the worst-case picks (0<->255, 127<->128, 15<->16, 239<->240) placed in both
directions: each pick (a, b) is written as the three symbols a, b, a, so the sequence holds both the
step a -> b and the step b -> a. A pick given as (a, b) or (b, a) yields the same sequence.

Sequence D (the wideband bench's deck of the whole finstep with its logic) is shorter: reset, a
preamble of N_PRE_D symbols, 60 uniform codes without picks and a tail of N_TAIL_D symbols.

Usage: python3 -m finstep.codes --write DIR   writes DIR/sequence_a.txt .. sequence_d.txt.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

T = 10e-9               # symbol period, 100 MS/s
R = 20                  # samples (phases) per symbol
DT = T / R              # sample spacing, T/20
L = 6                   # fit memory in symbols
EDGE = 100e-12          # every bench edge is a linear ramp of 100 ps, 0 to 100 %
MID = 0x80              # reset value of the register, preamble and tail code
RELEASE_T = 2.5 * T     # RST_N release, at a falling CLK edge
N_RESET = 5             # symbols 1..5 captured during reset or the synchroniser's two periods
N_PRE = 10              # preamble symbols at 0x80 (>= 10)
N_SEQ = 200             # symbols of each sequence
N_TAIL = L + 2          # tail symbols at 0x80 (>= L + 2)
FIRST = 1 + N_RESET + N_PRE          # j of the first sequence symbol (16)
LAST = FIRST + N_SEQ - 1             # j of the last sequence symbol (215)
N_SYMBOLS = LAST + N_TAIL + 1        # symbols 0 .. LAST + N_TAIL (224)
END_T = N_SYMBOLS * T                # end of the record: the end of the last tail symbol's window

SEEDS = {"a": 20250101, "b": 20250102, "c": 20250103, "d": 20250104}   # C: the model's; D: the whole finstep's
PICKS = ((0, 255), (127, 128), (15, 16), (239, 240))

# sequence D: the settled level of each code needs no fit history, so its preamble and tail are short
N_PRE_D = 4
N_SEQ_D = 60
N_TAIL_D = 2
FIRST_D = 1 + N_RESET + N_PRE_D      # 10
LAST_D = FIRST_D + N_SEQ_D - 1       # 69
N_SYMBOLS_D = LAST_D + N_TAIL_D + 1  # 72
END_T_D = N_SYMBOLS_D * T

ROLE_RESET, ROLE_PREAMBLE, ROLE_SEQUENCE, ROLE_TAIL = "reset", "preamble", "sequence", "tail"


class StimulusError(Exception):
    """A stimulus that breaks the framing contract."""


def sequence(seed, picks=PICKS, count=N_SEQ):
    """count uniform codes from PCG64(seed) with each worst-case pick placed as a, b, a.

    A pick's two codes are sorted first, so (a, b) and (b, a) give the same sequence; the picks go
    into disjoint slots drawn from the same generator after the codes.
    """
    picks = sorted(tuple(sorted((int(a), int(b)))) for a, b in picks)
    for a, b in picks:
        if not (0 <= a <= 255 and 0 <= b <= 255) or a == b:
            raise StimulusError(f"pick ({a}, {b}) is not two different codes in 0..255")
    rng = np.random.Generator(np.random.PCG64(seed))
    codes = rng.integers(0, 256, size=count)
    if not picks:
        return codes.astype(int)
    # Slots of 4 symbols (3 for the pick, 1 gap); the first and last slot stay random.
    slots = rng.choice(np.arange(1, count // 4 - 1), size=len(picks), replace=False)
    for (a, b), slot in zip(picks, slots):
        codes[4 * slot: 4 * slot + 3] = (a, b, a)
    return codes.astype(int)


def stream(seq, count=N_SEQ, preamble=N_PRE, tail=N_TAIL):
    """The applied stream, one code per symbol j = 0 .. 1 + N_RESET + preamble + count + tail - 1, and the
    role of each."""
    seq = np.asarray(seq, dtype=int)
    if seq.shape != (count,) or seq.min() < 0 or seq.max() > 255:
        raise StimulusError(f"a sequence is {count} codes in 0..255")
    roles = ([ROLE_RESET] * (1 + N_RESET) + [ROLE_PREAMBLE] * preamble + [ROLE_SEQUENCE] * count
             + [ROLE_TAIL] * tail)
    codes = np.full(len(roles), MID, dtype=int)
    first = 1 + N_RESET + preamble
    codes[first:first + count] = seq
    return codes, roles


def applied(name):
    """Stream and roles of sequence 'a', 'b', 'c' or 'd'."""
    if name == "d":
        return stream(sequence(SEEDS[name], picks=(), count=N_SEQ_D), N_SEQ_D, N_PRE_D, N_TAIL_D)
    return stream(sequence(SEEDS[name]))


def fitted_rows():
    """Symbols whose windows the fit uses: the 200 of the sequence."""
    return np.arange(FIRST, LAST + 1)


def _num(seconds):
    """A time for a PWL, in seconds, exact to 0.01 fs."""
    return f"{seconds:.10e}"


def _pwl(points, level):
    """PWL text from (time, 0/1) corners, levels scaled by the parameter expression 'level'."""
    high = level if level.replace(".", "", 1).isdigit() else f"{{{level}}}"
    words = [f"{_num(time)} {high if value else 0}" for time, value in points]
    lines, line = [], []
    for word in words:
        line.append(word)
        if len(line) == 8:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "PWL(\n+ " + "\n+ ".join(lines) + ")"


def _edges(levels, instants, end_t=END_T):
    """Corners of a 0/1 signal that takes levels[i] from instants[i]; ramps of EDGE centred there."""
    points = [(0.0, levels[0])]
    for value, instant in zip(levels[1:], instants[1:]):
        if value != points[-1][1]:
            points += [(instant - EDGE / 2, points[-1][1]), (instant + EDGE / 2, value)]
    points.append((end_t, points[-1][1]))
    return points


def clock_pwl(level="vddd", end_t=END_T):
    """CLK: high at t = 0, falls at (k + 1/2) T, rises at kT for k >= 1, up to end_t."""
    points = [(0.0, 1)]
    for k in range(int(round(end_t / T))):
        fall = k * T + T / 2
        rise = (k + 1) * T
        points += [(fall - EDGE / 2, 1), (fall + EDGE / 2, 0), (rise - EDGE / 2, 0), (rise + EDGE / 2, 1)]
    points = [point for point in points if point[0] <= end_t]
    if points[-1][0] < end_t:
        points.append((end_t, points[-1][1]))
    return _pwl(points, level)


def reset_pwl(level="vddd", end_t=END_T):
    """RST_N: low from t = 0, released at RELEASE_T (a falling CLK edge)."""
    return _pwl([(0.0, 0), (RELEASE_T - EDGE / 2, 0), (RELEASE_T + EDGE / 2, 1), (end_t, 1)], level)


def data_pwls(codes, level="vddd"):
    """{bit: PWL text} for D7..D0: symbol j's code from jT - T/2 (50 % point of its edges), up to the end
    of the stream's last symbol."""
    codes = np.asarray(codes, dtype=int)
    if len(codes) not in (N_SYMBOLS, N_SYMBOLS_D) or codes[0] != MID:
        raise StimulusError("the data stream must hold the symbols of a framed sequence, starting at the"
                            " reset value 0x80")
    instants = [j * T - T / 2 for j in range(len(codes))]
    return {bit: _pwl(_edges([(int(code) >> bit) & 1 for code in codes], instants, len(codes) * T), level)
            for bit in range(7, -1, -1)}


def breakpoint_pwl(end_t=END_T):
    """A triangle with a corner at every T/20 instant from 0 to end_t: ngspice computes a point at each."""
    count = int(round(end_t / DT))
    return _pwl([(k * DT, k % 2) for k in range(count + 1)], "1")


def stimulus_text(name):
    """The committed stimulus file of sequence 'a', 'b' or 'c': the code of every symbol applied."""
    codes, roles = applied(name)
    if name == "d":
        made = f"{N_SEQ_D} uniform codes, no picks"
    else:
        made = f"{N_SEQ} uniform codes, picks " + ", ".join(f"{a}<->{b}" for a, b in PICKS) + " placed as a, b, a"
    lines = [
        f"# generated by python3 -m finstep.codes --write stimulus (finstep/codes.py); do not edit",
        f"# sequence {name.upper()}: PCG64 seed {SEEDS[name]}, {made}",
        f"# symbol j is on D7..D0 from (j - 0.5) T to (j + 0.5) T and captured at j T; T = 10 ns;"
        f" RST_N released at 2.5 T; record ends at {len(codes)} T",
        "# j code role",
    ]
    lines += [f"{j} {code} {role}" for j, (code, role) in enumerate(zip(codes, roles))]
    return "\n".join(lines) + "\n"


def read_stimulus(path):
    """Codes of a committed stimulus file, checked against its own framing."""
    codes = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or not words[0].isdigit() or not words[1].isdigit() or int(words[0]) != len(codes):
            raise StimulusError(f"{path}, line {number}: expected 'j code role' with j = {len(codes)}")
        codes.append(int(words[1]))
    return np.array(codes, dtype=int)


def write(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in SEEDS:
        (folder / f"sequence_{name}.txt").write_text(stimulus_text(name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m finstep.codes", description=__doc__.split("\n")[0])
    parser.add_argument("--write", metavar="DIR", required=True, help="folder for the sequences' files")
    args = parser.parse_args(argv)
    write(args.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
