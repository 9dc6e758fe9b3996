"""The project's own extraction of cs_array (design review D1), second step: from Magic's C-only
netlist with parallel devices merged (scripts/extract_array.tcl), write build/extract/cs_array.spice
for the whole-DAC configuration (signoff's `extracted` key):
- shorted dummies dropped (a MOS whose drain, gate and source are one net);
- Magic's substrate node (`sub`, which no port reaches) tied to ground: the substrate is the DAC's VSS,
  and a node that only capacitors reach leaves the .dc matrix singular (gmin stepping then settles
  the static transfer 0.18 LSB off; measured);
- a merged device's junction areas and perimeters per copy: Magic puts a node's whole diffusion on one
  device of the node, and the kit's PSP multiplies as/ad/ps/pd by m, so each is divided by M;
- the subcircuit's name and port order checked against the schematic's (.subckt line of
  build/xschem/cs_array.spice);
- the device count of this netlist, of the schematic and of signoff's own extraction
  (build/extracted/cs_array.spice, if `signoff extract signoff/cs_array.toml` has run) printed.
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
            if d == g == s:
                dropped += 1
                continue
            params = dict(w.split("=", 1) for w in words[6:])
            m = float(params.get("M", params.get("m", "1")))
            for key in ("as", "ad", "ps", "pd"):
                if key in params:
                    params[key] = f"{value(params[key]) / m:.6g}"
            kept.append(" ".join(words[:6] + [f"{k}={v}" for k, v in params.items()]))
        elif head[0] == "c":
            if value(words[3]) == 0:
                continue                               # Magic's zero-valued coupling entries
            caps += 1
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
