"""INL and DNL of the 256-code transfer against the least-squares line."""
import re
import sys
from pathlib import Path

import numpy as np

LSB_V = 1.96e-3
FULL_SCALE_V = 255 * LSB_V      # 499.8 mV differential: the specification's 500 mV full scale
CODES = 256
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_NONFINITE = ("nan", "inf", "infinity")


class TransferError(Exception):
    """A transfer file that is not 256 rows of code and volts."""


def read_columns(path, columns, error=TransferError):
    """Rows of exactly `columns` plain numbers from an ngspice wrdata file (a first line of vector names
    is allowed); nan, inf and garbled words are refused with `error`."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as cause:
        raise error(f"{path}: cannot read: {cause}") from None
    rows = []
    for index, (number, line) in enumerate((n, l) for n, l in enumerate(text.splitlines(), 1) if l.strip()):
        words = line.split()
        if index == 0 and all(re.match(r"[A-Za-z]", word) and word.lower().strip("+-") not in _NONFINITE
                              for word in words):
            continue                                   # wrdata's header of vector names
        if len(words) != columns:
            raise error(f"{path}, line {number}: {len(words)} columns, {columns} expected")
        for word in words:
            if not _NUMBER.fullmatch(word):
                raise error(f"{path}, line {number}: garbled number {word[:30]!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise error(f"{path}: no rows")
    return np.array(rows)


def read(path):
    """(codes, y) sorted by code, checked: exactly the integer codes 0..255, each once."""
    data = read_columns(path, 2)
    if len(data) != CODES:
        raise TransferError(f"{path}: {len(data)} rows, {CODES} expected (codes 0..255)")
    code = np.round(data[:, 0])
    if np.any(np.abs(data[:, 0] - code) > 1e-6):
        raise TransferError(f"{path}: a code is not an integer")
    order = np.argsort(code, kind="stable")
    if not np.array_equal(code[order], np.arange(CODES)):
        raise TransferError(f"{path}: the codes are not 0..255, each once")
    return code[order].astype(int), data[order, 1]


def linearity(code, y, unit="V"):
    """Least-squares gain and offset, and the largest |INL| and |DNL| in LSB of that gain."""
    gain, offset = np.polyfit(code, y, 1)
    if not gain > 0:
        raise ValueError(f"the least-squares line falls or is flat (gain {gain:.3e} {unit} per code): no LSB")
    inl = (y - (gain * code + offset)) / gain
    dnl = np.diff(y) / gain - 1
    return gain, offset, float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def figures(code, y):
    """{name: value} of the transfer; ValueError if the line does not rise."""
    gain, offset, inl, dnl = linearity(code, y)
    return {
        "inl_abs_lsb": inl,
        "dnl_abs_lsb": dnl,
        "gain_err_pct": float((gain * 255 - FULL_SCALE_V) / FULL_SCALE_V * 100),
        "offset_lsb": float((gain * 127.5 + offset) / LSB_V),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m finstep.static FILE", file=sys.stderr)
        return 2
    try:
        values = figures(*read(argv[0]))
    except TransferError as error:
        print(f"static: error: {error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"static: error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
