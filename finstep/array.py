"""INL and DNL of the drawn array alone, from its 19 cell currents."""
import math
import re
import sys
from pathlib import Path

import numpy as np

from finstep.static import linearity

UNARY = [f"c{t}" for t in range(15)]              # cs_array C0..C14: unary cells 0..14
BINARY = [f"cb{b}" for b in range(4)]             # cs_array CB0..CB3: bits 0..3
NAMES = UNARY + BINARY
_LINE = re.compile(r"^\s*i\(v([a-z0-9]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ArrayError(Exception):
    """An array.dat that is not the 19 cells' currents."""


def read(path):
    """{cell name (lower case): current, A} of the 19 cells, checked."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as cause:
        raise ArrayError(f"{path}: cannot read: {cause}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = _LINE.match(line)
        if not match:
            raise ArrayError(f"{path}, line {number}: not 'i(vNAME) = VALUE': {line.strip()[:40]!r}")
        name, word = match.group(1).lower(), match.group(2)
        if name not in NAMES:
            raise ArrayError(f"{path}, line {number}: unknown cell {name!r}")
        if name in found:
            raise ArrayError(f"{path}, line {number}: cell {name!r} twice")
        if not _NUMBER.fullmatch(word):
            raise ArrayError(f"{path}, line {number}: garbled number {word[:30]!r}")
        value = float(word)
        if not math.isfinite(value) or value <= 0:
            raise ArrayError(f"{path}, line {number}: cell {name!r} carries {value!r} A, not a positive current")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ArrayError(f"{path}: no current for {', '.join(missing)}")
    return found


def transfer(currents):
    """y(code), A, for code 0..255: thermometer of the upper nibble plus the binary lower nibble."""
    unary = np.array([currents[name] for name in UNARY])
    binary = np.array([currents[name] for name in BINARY])
    code = np.arange(256)
    upper, lower = code // 16, code % 16
    on = np.arange(15)[None, :] < upper[:, None]
    bits = (lower[:, None] >> np.arange(4)[None, :]) & 1
    return code, on @ unary + bits @ binary


def figures(code, y):
    try:
        _, _, inl, dnl = linearity(code, y, unit="A")
    except ValueError as error:
        raise ArrayError(str(error)) from None
    return {"inl_abs_lsb": inl, "dnl_abs_lsb": dnl}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m finstep.array FILE", file=sys.stderr)
        return 2
    try:
        values = figures(*transfer(read(argv[0])))
    except ArrayError as error:
        print(f"array: error: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
