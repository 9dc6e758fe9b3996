"""The project's own extraction of cs_array, second step (design review D1).

Usage: python3 scripts/extract_array.py MAGIC_NETLIST OUT SCHEMATIC [SIGNOFF_EXTRACTION]
"""
import re
import sys
from pathlib import Path

SUBSTRATE = {"sub", "vsubs", "sub!"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def lines_of(path):
    """Logical lines (continuations joined), comments kept out."""
    out = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            out.append(raw.strip())
    return out


def subckt_ports(path, name):
    for line in lines_of(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SystemExit(f"extract_array: error: {path} has no .subckt {name}")


def value(word):
    m = re.fullmatch(r"([+-]?[0-9.]+(?:e[+-]?\d+)?)([fpnum]?)", word, re.IGNORECASE)
    if not m:
        raise SystemExit(f"extract_array: error: cannot read the number {word!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()]


def devices(path):
    return [l for l in lines_of(path) if l[0] in "XxMm" and "sg13_" in l]


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    magic, out, schematic = argv[:3]
    ports = subckt_ports(schematic, "cs_array")
    got = subckt_ports(magic, "cs_array")
    if got != ports:
        raise SystemExit(f"extract_array: error: Magic's ports {got} are not the schematic's {ports}")
    kept, dropped, caps = [], 0, 0
    for line in lines_of(magic):
        words = line.split()
        head = words[0].lower()
        if head.startswith(".subckt") or head == ".ends" or head.startswith(".end"):
            continue
        if head[0] == "x" and "sg13_lv_pmos" in words:
            d, g, s = words[1:4]
            # shorted dummy
            if d == g == s:
                dropped += 1
                continue
            params = dict(w.split("=", 1) for w in words[6:])
            m = float(params.get("M", params.get("m", "1")))
            # Magic puts a node's whole diffusion on one device, and the kit's PSP multiplies as, ad, ps
            # and pd by m, so each is written per copy.
            for key in ("as", "ad", "ps", "pd"):
                if key in params:
                    params[key] = f"{value(params[key]) / m:.6g}"
            kept.append(" ".join(words[:6] + [f"{k}={v}" for k, v in params.items()]))
        elif head[0] == "c":
            if value(words[3]) == 0:
                continue                               # Magic's zero-valued coupling entries
            caps += 1
            # The substrate is the DAC's VSS. Left as a node that only capacitors reach, it makes the .dc
            # matrix singular, and gmin stepping then settled the static transfer 0.18 LSB off.
            words[1:3] = ["0" if node.lower() in SUBSTRATE else node for node in words[1:3]]
            kept.append(" ".join(words))
        else:
            raise SystemExit(f"extract_array: error: unexpected line in {magic}: {line[:60]!r}")
    text = ["* cs_array: the project's own extraction of build/layout/cs_array.mag (scripts/extract_array.*):",
            "* Magic, capacitance only, parallel devices merged (M), shorted dummies dropped; do not edit",
            ".subckt cs_array " + " ".join(ports)] + kept + [".ends cs_array"]
    Path(out).write_text("\n".join(text) + "\n")
    n = sum(1 for l in kept if l[0] in "Xx")
    print(f"extract_array: wrote {out}: {n} devices (merged; {dropped} shorted dummies dropped), {caps} capacitors")
    print(f"extract_array: schematic build/xschem/cs_array.spice: {len(devices(schematic))} devices")
    if len(argv) == 4 and Path(argv[3]).exists():
        print(f"extract_array: signoff's own extraction {argv[3]}: {len(devices(argv[3]))} devices (one per gate region)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
