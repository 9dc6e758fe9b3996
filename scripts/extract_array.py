"""cs_array for the whole DAC: signoff's flat extraction with each cell's fingers merged (make extract).

Usage: python3 scripts/extract_array.py FLAT OUT SCHEMATIC
       python3 scripts/extract_array.py --check MERGED FLAT
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MODEL = "sg13_lv_pmos"
SUBSTRATE = {"untied_substrate", "sub", "vsubs", "sub!"}
GROUND = {"0", "gnd"}
TOLERANCE = 0.01
JUNCTION = (("as", "ps"), ("ad", "pd"))


class ExtractError(Exception):
    pass


def value(word):
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", word, re.IGNORECASE)
    if not found:
        raise ExtractError(f"cannot read the number {word!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def lines_of(text):
    """Logical lines with continuations joined; comments and blank lines left out."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise ExtractError("a continuation line opens the file")
            out[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            out.append(raw.strip())
    return out


def read(text, name="cs_array"):
    """Ports, devices, capacitors and resistors of `.subckt NAME`; anything else is an error."""
    ports, devices, caps, resistors, state = None, [], [], [], "before"
    for line in lines_of(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if state != "before" or len(words) < 3 or words[1] != name:
                raise ExtractError(f"unexpected {line[:60]!r}")
            ports, state = words[2:], "inside"
        elif head == ".ends":
            if state != "inside":
                raise ExtractError(".ends without its .subckt")
            state = "after"
        elif head == ".end" and state == "after":
            continue
        elif state != "inside":
            raise ExtractError(f"a line outside .subckt {name}: {line[:60]!r}")
        elif head[0] == "x":
            devices.append(device(words))
        elif head[0] == "c":
            if len(words) != 4:
                raise ExtractError(f"cannot read the capacitor {line[:60]!r}")
            caps.append((words[0], words[1], words[2], value(words[3])))
        elif head[0] == "r":
            if len(words) != 4:
                raise ExtractError(f"cannot read the resistor {line[:60]!r}")
            resistors.append((words[0], words[1], words[2], value(words[3])))
        else:
            raise ExtractError(f"unexpected line {line[:60]!r}")
    if state != "after":
        raise ExtractError(f"no complete .subckt {name} ... .ends")
    return ports, devices, caps, resistors


def device(words):
    if len(words) < 7 or words[5] != MODEL or any("=" in word for word in words[1:6]):
        raise ExtractError(f"cannot read the device {' '.join(words)[:70]!r}")
    params = {}
    for word in words[6:]:
        key, sep, text = word.partition("=")
        if not sep:
            raise ExtractError(f"cannot read {word!r} of {words[0]}")
        params[key.lower()] = text if key.lower() == "pre_layout" else value(text)
    for key in ("w", "l"):
        if key not in params:
            raise ExtractError(f"{words[0]} has no {key}")
    return {"name": words[0], "d": words[1], "g": words[2], "s": words[3], "b": words[4], "p": params}


def folded(node):
    return node.lower()


def junctions(devices):
    """{node: [area m2, perimeter m]} summed over every device's drain and source, times m; a terminal on
    its own bulk net is left out, because that junction has no voltage across it."""
    total = defaultdict(lambda: [0.0, 0.0])
    for dev in devices:
        m = dev["p"].get("m", 1.0)
        for terminal, (area, perimeter) in zip(("s", "d"), JUNCTION):
            node = folded(dev[terminal])
            if node == folded(dev["b"]):
                continue
            total[node][0] += dev["p"].get(area, 0.0) * m
            total[node][1] += dev["p"].get(perimeter, 0.0) * m
    return total


def merge(flat_text, schematic_text):
    """One device per schematic device from its fingers in the flat extraction, the junctions summed and
    written per copy (the kit multiplies as, ad, ps and pd by m); (ports, devices, caps, dummies)."""
    ports, fingers, caps, resistors = read(flat_text)
    want, schematic, _, _ = read(schematic_text)
    if ports != want:
        raise ExtractError(f"the extraction's ports {ports} are not the schematic's {want}")
    for name, a, b, _ in resistors:
        if not ({folded(a), folded(b)} & SUBSTRATE and {folded(a), folded(b)} - SUBSTRATE <= GROUND):
            raise ExtractError(f"unexpected resistor {name} {a} {b}")

    # fingers to schematic devices
    key = {}
    for dev in schematic:
        if folded(dev["d"]) == folded(dev["s"]):
            raise ExtractError(f"schematic device {dev['name']} has drain and source on one net")
        key[(folded(dev["g"]), folded(dev["b"]), frozenset((folded(dev["d"]), folded(dev["s"]))))] = dev["name"]
    groups, dummies = defaultdict(list), 0
    for finger in fingers:
        if folded(finger["d"]) == folded(finger["g"]) == folded(finger["s"]):
            dummies += 1
            continue
        found = key.get((folded(finger["g"]), folded(finger["b"]),
                         frozenset((folded(finger["d"]), folded(finger["s"])))))
        if found is None:
            raise ExtractError(f"{finger['name']} ({finger['d']} {finger['g']} {finger['s']} {finger['b']}) "
                               "has no device in the schematic")
        groups[found].append(finger)

    merged = []
    for dev in schematic:
        group = groups.get(dev["name"])
        if not group:
            raise ExtractError(f"no finger of the schematic's {dev['name']} in the extraction")
        merged.append(merged_device(dev, group))
    kept = []
    for name, a, b, farads in caps:
        if farads < 0:
            raise ExtractError(f"negative capacitor {name}")
        if farads == 0:
            continue
        kept.append((name, *("0" if folded(node) in SUBSTRATE else node for node in (a, b)), farads))
    return ports, merged, kept, dummies


def merged_device(dev, group):
    m = dev["p"].get("m", 1.0)
    widths = {round(finger["p"]["w"] * 1e9) for finger in group}
    lengths = {round(finger["p"]["l"] * 1e9) for finger in group}
    if len(widths) != 1 or len(lengths) != 1:
        raise ExtractError(f"the fingers of {dev['name']} differ in w or l: {sorted(widths)} {sorted(lengths)} nm")
    if abs(lengths.pop() * 1e-9 - dev["p"]["l"]) > TOLERANCE * dev["p"]["l"]:
        raise ExtractError(f"{dev['name']}: drawn l differs from the schematic's")
    total_w = sum(finger["p"]["w"] for finger in group)
    if abs(total_w - dev["p"]["w"] * m) > TOLERANCE * dev["p"]["w"] * m:
        raise ExtractError(f"{dev['name']}: drawn width {total_w * 1e6:.4g} um, schematic {dev['p']['w'] * m * 1e6:.4g}")
    if len(group) % round(m):
        raise ExtractError(f"{dev['name']}: {len(group)} fingers do not split into m = {m:g} copies")

    # each finger's terminals onto the schematic's drain and source
    nets = {"d": dev["d"], "s": dev["s"]}
    sums = {key: 0.0 for pair in JUNCTION for key in pair}
    for finger in group:
        for terminal, (area, perimeter) in zip(("s", "d"), JUNCTION):
            side = "d" if folded(finger[terminal]) == folded(dev["d"]) else "s"
            nets[side] = finger[terminal]
            area_to, perimeter_to = JUNCTION[side == "d"]
            sums[area_to] += finger["p"].get(area, 0.0)
            sums[perimeter_to] += finger["p"].get(perimeter, 0.0)
    params = {"w": total_w / m, "l": dev["p"]["l"], "ng": len(group) // round(m), "m": m}
    params.update({key: sums[key] / m for key in ("as", "ad", "ps", "pd")})
    return {"name": dev["name"], "d": nets["d"], "g": group[0]["g"], "s": nets["s"], "b": group[0]["b"],
            "p": params}


def verify(merged_text, flat_text):
    """Errors of a merged netlist against the flat extraction: a device with as, ad, ps or pd at zero (the
    kit then ignores all four and uses its own), or a node's junction area or perimeter more than 1 % off."""
    _, merged, _, _ = read(merged_text)
    _, flat, _, _ = read(flat_text)
    errors = []
    for dev in merged:
        for key in ("as", "ad", "ps", "pd"):
            if dev["p"].get(key, 0.0) <= 0:
                errors.append(f"{dev['name']} has {key} = 0")
        if dev["p"].get("pre_layout") != "0":
            errors.append(f"{dev['name']} lacks pre_layout=0")
    got = junctions(merged)
    drawn = junctions(d for d in flat if not folded(d["d"]) == folded(d["g"]) == folded(d["s"]))
    for node in sorted(set(got) | set(drawn)):
        for index, what, unit in ((0, "area", 1e12), (1, "perimeter", 1e6)):
            have, want = got[node][index], drawn[node][index]
            if abs(have - want) > TOLERANCE * abs(want) or (want == 0 and have != 0):
                errors.append(f"node {node}: junction {what} {have * unit:.4g} against signoff's {want * unit:.4g}")
    return errors


def number(x):
    return f"{x:.6g}"


def text_of(ports, devices, caps):
    out = ["* generated by scripts/extract_array.py from signoff's flat extraction of cs_array; do not edit",
           ".subckt cs_array " + " ".join(ports)]
    for dev in devices:
        p = dev["p"]
        out.append(f"{dev['name']} {dev['d']} {dev['g']} {dev['s']} {dev['b']} {MODEL} w={number(p['w'] * 1e6)}u "
                   f"l={number(p['l'] * 1e6)}u ng={p['ng']} m={number(p['m'])} "
                   f"as={number(p['as'] * 1e12)}p ad={number(p['ad'] * 1e12)}p "
                   f"ps={number(p['ps'] * 1e6)}u pd={number(p['pd'] * 1e6)}u pre_layout=0")
    out += [f"{name} {a} {b} {number(farads * 1e15)}f" for name, a, b, farads in caps]
    return "\n".join(out + [".ends cs_array"]) + "\n"


def report(ports, devices, caps, flat_count, dummies, out):
    node_c = defaultdict(float)
    for _, a, b, farads in caps:
        node_c[folded(a)] += farads
        node_c[folded(b)] += farads
    area = junctions(devices)
    print(f"extract_array: wrote {out}: {len(devices)} devices from {flat_count} gate regions "
          f"({dummies} shorted dummies dropped), {len(caps)} capacitors, {sum(c[3] for c in caps) * 1e15:.1f} fF")

    # cells by their cascode: drain on an output port, source on the cell's drain bus
    rows = []
    outputs = {folded(port) for port in ports}
    for dev in devices:
        cs, bus = folded(dev["d"]), folded(dev["s"])
        if cs not in outputs or cs == folded(dev["b"]):
            continue
        units = sum(d["p"]["m"] for d in devices if folded(d["d"]) == bus)
        rows.append((dev["d"], units, node_c[cs], area[cs][0], node_c[bus], area[bus][0]))
    print("cell   units  common-source fF   um2  drain bus fF    um2")
    for cell, units, cs, cs_area, bus, bus_area in rows:
        print(f"{cell:<6} {units:5g}  {cs * 1e15:16.2f} {cs_area * 1e12:5.2f}  {bus * 1e15:12.2f} {bus_area * 1e12:6.2f}")
    for units in sorted({row[1] for row in rows}, reverse=True):
        bus = [row[4] for row in rows if row[1] == units]
        if len(bus) > 1:
            print(f"extract_array: drain-bus spread over the {len(bus)} cells of {units:g} units: "
                  f"{(max(bus) - min(bus)) * 1e15:.1f} fF")


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "--check":
            errors = verify(Path(argv[1]).read_text(), Path(argv[2]).read_text())
        elif len(argv) == 3:
            flat_path, out, schematic = argv
            flat = Path(flat_path).read_text()
            ports, devices, caps, dummies = merge(flat, Path(schematic).read_text())
            text = text_of(ports, devices, caps)
            errors = verify(text, flat)
            if not errors:
                Path(out).write_text(text)
                report(ports, read(text)[1], caps, len(read(flat)[1]), dummies, out)
                print(f"extract_array: schematic {schematic}: {len(read(Path(schematic).read_text())[1])} devices")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (OSError, ExtractError) as error:
        print(f"extract_array: error: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"extract_array: error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
