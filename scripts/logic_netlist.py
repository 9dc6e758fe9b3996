#!/usr/bin/env python3
"""Write the SPICE netlist of finstep_logic from its Yosys gate-level Verilog."""

import argparse
import os
import re
import sys

TOP = "finstep_logic"

# Ports of finstep_logic: VDDD VSS CLK RST_N D7..D0 T14..T0 B3..B0.
PORT_SIGNALS = [  # (name, direction, msb, lsb); msb None for a single bit
    ("CLK", "input", None, None),
    ("RST_N", "input", None, None),
    ("D", "input", 7, 0),
    ("T", "output", 14, 0),
    ("B", "output", 3, 0),
]
SUPPLY_PORTS = ["VDDD", "VSS"]
KIT_SUPPLY = {"VDD": "VDDD", "VSS": "VSS"}  # kit subcircuit pin -> subckt port


class Refusal(Exception):
    """Bad input: reported with exit status 2."""


def block_ports():
    ports = list(SUPPLY_PORTS)
    for name, _direction, msb, lsb in PORT_SIGNALS:
        if msb is None:
            ports.append(name)
        else:
            step = -1 if msb >= lsb else 1
            ports.extend(f"{name}{i}" for i in range(msb, lsb + step, step))
    return ports


# ----------------------------------------------------------------------------- kit views

def read_kit_spice(path):
    """Pin order of every .subckt in the kit's SPICE library: {cell: [pins]}."""
    if not os.path.isfile(path):
        raise Refusal(f"kit SPICE library not found: {path}")
    cells = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                pins = [w for w in words[2:] if "=" not in w]
                cells[words[1]] = pins
    if not cells:
        raise Refusal(f"no .subckt found in the kit SPICE library {path}")
    return cells


def read_kit_directions(path):
    """Pin directions from the kit's Verilog models: {cell: {pin: 'input'|'output'}}."""
    if not os.path.isfile(path):
        raise Refusal(f"kit Verilog library not found: {path}")
    text = strip_comments(open(path).read())
    cells = {}
    for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, body = m.group(1), m.group(3)
        dirs = {}
        for d in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in d.group(2).replace("wire", " ").split(","):
                pin = pin.strip()
                pin = re.sub(r"^\[[^\]]*\]\s*", "", pin)
                if pin:
                    dirs[pin] = d.group(1)
        cells[name] = dirs
    return cells


# ----------------------------------------------------------------------------- Verilog reader

def strip_comments(text):
    """Line and block comments, whichever starts first (`//****` is a line comment)."""
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


TOKEN = re.compile(
    r"""\s*(?:
        (?P<esc>\\\S+)                      # escaped identifier, ends at white space
      | (?P<num>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<id>[A-Za-z_$][A-Za-z0-9_$]*)
      | (?P<sym>[()\[\]{},;.:=])
    )""",
    re.X,
)


def tokenize(text):
    tokens = []
    pos = 0
    text = text.rstrip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            snippet = text[pos:pos + 40].strip()
            raise Refusal(f"cannot read the Verilog near '{snippet}'")
        kind = m.lastgroup
        value = m.group(kind)
        if kind == "esc":
            kind, value = "id", value[1:]
        tokens.append((kind, value))
        pos = m.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.t = tokens
        self.i = 0

    def peek(self, k=0):
        j = self.i + k
        return self.t[j] if j < len(self.t) else (None, None)

    def take(self, value=None, kind=None):
        tok = self.peek()
        if tok[0] is None:
            raise Refusal("the Verilog ends early")
        if value is not None and tok[1] != value:
            raise Refusal(f"expected '{value}' in the Verilog, found '{tok[1]}'")
        if kind is not None and tok[0] != kind:
            raise Refusal(f"expected a {kind} in the Verilog, found '{tok[1]}'")
        self.i += 1
        return tok[1]

    def statement(self):
        """Tokens up to the next ';' (not included)."""
        out = []
        while True:
            tok = self.peek()
            if tok[0] is None:
                raise Refusal("a Verilog statement has no ';'")
            self.i += 1
            if tok[1] == ";":
                return out
            out.append(tok)


def parse_range(toks, k):
    """[msb:lsb] at toks[k]; returns (msb, lsb, next k)."""
    if k < len(toks) and toks[k][1] == "[":
        try:
            msb = int(toks[k + 1][1])
            assert toks[k + 2][1] == ":"
            lsb = int(toks[k + 3][1])
            assert toks[k + 4][1] == "]"
        except (IndexError, ValueError, AssertionError):
            raise Refusal("a range that is not [msb:lsb] with numbers") from None
        return msb, lsb, k + 5
    return None, None, k


def bits_of(msb, lsb):
    if msb is None:
        return [None]
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))  # MSB first


def read_verilog(path):
    if not os.path.isfile(path):
        raise Refusal(f"gate-level Verilog not found: {path} (run the synthesis first)")
    p = Parser(tokenize(strip_comments(open(path).read())))
    modules = []
    while p.peek()[0] is not None:
        if p.peek()[1] != "module":
            raise Refusal(f"expected 'module' in the Verilog, found '{p.peek()[1]}'")
        modules.append(read_module(p))
    names = [m["name"] for m in modules]
    if names != [TOP]:
        raise Refusal(f"the Verilog must hold the one module {TOP}; it holds {names}")
    return modules[0]


def read_module(p):
    p.take("module")
    name = p.take(kind="id")
    header = p.statement()
    port_order = [v for k, v in header if k == "id"]
    mod = {"name": name, "port_order": port_order, "decl": {}, "dirs": {},
           "instances": [], "assigns": []}
    while True:
        kind, word = p.peek()
        if word is None:
            raise Refusal(f"module {name} has no endmodule")
        if word == "endmodule":
            p.take()
            return mod
        if word in ("input", "output", "inout", "wire"):
            toks = p.statement()
            direction = toks[0][1]
            k = 1
            if k < len(toks) and toks[k][1] == "wire":
                k += 1
            msb, lsb, k = parse_range(toks, k)
            names = [v for t, v in toks[k:] if t == "id"]
            if not names or any(v not in "," for t, v in toks[k:] if t != "id"):
                raise Refusal(f"cannot read the declaration '{' '.join(v for _, v in toks)}'")
            for n in names:
                old = mod["decl"].get(n)
                if old is not None and old != (msb, lsb):
                    raise Refusal(f"net {n} is declared with two ranges")
                mod["decl"][n] = (msb, lsb)
                if direction != "wire":
                    mod["dirs"][n] = direction
        elif word == "assign":
            toks = p.statement()[1:]
            if ("sym", "=") not in toks:
                raise Refusal("an assign without '='")
            eq = toks.index(("sym", "="))
            mod["assigns"].append((toks[:eq], toks[eq + 1:]))
        elif kind == "id":
            cell = p.take()
            inst = p.take(kind="id")
            p.take("(")
            pins = {}
            while p.peek()[1] != ")":
                p.take(".")
                pin = p.take(kind="id")
                p.take("(")
                expr = []
                depth = 0
                while not (p.peek()[1] == ")" and depth == 0):
                    tok = p.peek()
                    if tok[0] is None:
                        raise Refusal(f"instance {inst}: pin {pin} is not closed")
                    depth += {"(": 1, ")": -1}.get(tok[1], 0)
                    expr.append(tok)
                    p.i += 1
                p.take(")")
                if pin in pins:
                    raise Refusal(f"instance {inst}: pin {pin} is connected twice")
                pins[pin] = expr
                if p.peek()[1] == ",":
                    p.take(",")
            p.take(")")
            p.take(";")
            mod["instances"].append((cell, inst, pins))
        else:
            raise Refusal(f"cannot read the Verilog statement starting '{word}'")


def expr_bits(mod, toks, where):
    """An expression as a list of bit names (MSB first); constants as ('const', v)."""
    if not toks:
        raise Refusal(f"{where}: nothing connected")
    if toks[0][1] == "{":
        if toks[-1][1] != "}":
            raise Refusal(f"{where}: a concatenation that is not closed")
        out, part, depth = [], [], 0
        for tok in toks[1:-1]:
            if tok[1] == "," and depth == 0:
                out += expr_bits(mod, part, where)
                part = []
                continue
            depth += {"{": 1, "}": -1}.get(tok[1], 0)
            part.append(tok)
        return out + expr_bits(mod, part, where)
    kind, value = toks[0]
    if kind == "num":
        if len(toks) != 1:
            raise Refusal(f"{where}: cannot read '{' '.join(v for _, v in toks)}'")
        return [("const", value)] * const_width(value, where)
    if kind != "id":
        raise Refusal(f"{where}: cannot resolve '{' '.join(v for _, v in toks)}'")
    if value not in mod["decl"]:
        raise Refusal(f"{where}: net {value} is not declared")
    msb, lsb = mod["decl"][value]
    rest = toks[1:]
    if not rest:
        sel = bits_of(msb, lsb)
    elif len(rest) == 3 and rest[0][1] == "[" and rest[2][1] == "]" and rest[1][0] == "num":
        sel = [int(rest[1][1])]
    elif len(rest) == 5 and rest[0][1] == "[" and rest[2][1] == ":" and rest[4][1] == "]":
        sel = bits_of(int(rest[1][1]), int(rest[3][1]))
    else:
        raise Refusal(f"{where}: cannot resolve '{' '.join(v for _, v in toks)}'")
    declared = bits_of(msb, lsb)
    out = []
    for b in sel:
        if b is not None and (msb is None or b not in declared):
            raise Refusal(f"{where}: bit {b} of {value} is not declared")
        out.append(value if b is None else f"{value}[{b}]")
    return out


def const_width(value, where):
    m = re.match(r"(\d*)'", value)
    if m and m.group(1):
        return int(m.group(1))
    if "'" not in value:
        return 32
    raise Refusal(f"{where}: unsized constant {value}")


# ----------------------------------------------------------------------------- netlist

class Nets:
    """Union-find over bit names, for assign aliases."""

    def __init__(self):
        self.parent = {}

    def find(self, a):
        self.parent.setdefault(a, a)
        while self.parent[a] != a:
            self.parent[a] = self.parent[self.parent[a]]
            a = self.parent[a]
        return a

    def union(self, a, b):
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[max(ra, rb)] = min(ra, rb)


def check_ports(mod):
    """The Verilog's ports must be the block's signals, names, directions and widths."""
    want = {n: (d, msb, lsb) for n, d, msb, lsb in PORT_SIGNALS}
    have = {}
    for n in mod["port_order"]:
        if n not in mod["dirs"]:
            raise Refusal(f"port {n} has no direction")
        msb, lsb = mod["decl"][n]
        have[n] = (mod["dirs"][n], msb, lsb)
    if set(have) != set(want):
        missing = sorted(set(want) - set(have))
        extra = sorted(set(have) - set(want))
        raise Refusal(f"the port list is not the block's: missing {missing}, extra {extra}")
    for n, (d, msb, lsb) in want.items():
        hd, hmsb, hlsb = have[n]
        if hd != d:
            raise Refusal(f"port {n} is an {hd}; the port list has an {d}")
        w_want = 1 if msb is None else abs(msb - lsb) + 1
        w_have = 1 if hmsb is None else abs(hmsb - hlsb) + 1
        if w_have != w_want or (msb is None) != (hmsb is None) or \
                (msb is not None and set(bits_of(msb, lsb)) != set(bits_of(hmsb, hlsb))):
            raise Refusal(f"port {n} is [{hmsb}:{hlsb}]; the port list has [{msb}:{lsb}]")


def port_bit_node(bit):
    """D[7] -> D7, CLK -> CLK."""
    m = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return f"{m.group(1)}{m.group(2)}" if m else bit


def sanitise(name):
    s = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return s


def build(mod, kit_pins, kit_dirs):
    check_ports(mod)
    port_bits = {}  # bit name -> direction
    for n in mod["port_order"]:
        msb, lsb = mod["decl"][n]
        for b in bits_of(msb, lsb):
            port_bits[n if b is None else f"{n}[{b}]"] = mod["dirs"][n]

    nets = Nets()
    for lhs, rhs in mod["assigns"]:
        where = f"assign {' '.join(v for _, v in lhs)} = {' '.join(v for _, v in rhs)}"
        lb, rb = expr_bits(mod, lhs, where), expr_bits(mod, rhs, where)
        if len(lb) != len(rb):
            raise Refusal(f"{where}: widths differ ({len(lb)} and {len(rb)})")
        for a, b in zip(lb, rb):
            if isinstance(a, tuple) or isinstance(b, tuple):
                raise Refusal(f"{where}: a constant net; map constants to tie cells (hilomap)")
            nets.union(a, b)

    # Each alias group gets one SPICE node: its port bit, else a name from its members.
    groups = {}
    for bit in list(nets.parent):
        groups.setdefault(nets.find(bit), []).append(bit)
    node_of_root = {}
    for root, members in groups.items():
        ports = [m for m in members if m in port_bits]
        if len(ports) > 1:
            raise Refusal(f"an assign joins the ports {sorted(ports)}: a SPICE subcircuit "
                          "cannot join two ports without an element; buffer one (insbuf)")
        node_of_root[root] = port_bit_node(ports[0]) if ports else None

    used_names = set(block_ports())

    def node(bit):
        """The SPICE node of a bit: its port's name, else n + the group's first name."""
        root = nets.find(bit)
        if node_of_root.get(root) is None:
            base = name = "n" + sanitise(root)
            k = 1
            while name in used_names:
                k += 1
                name = f"{base}_{k}"
            used_names.add(name)
            node_of_root[root] = name
        return node_of_root[root]

    for bit in port_bits:
        root = nets.find(bit)
        node_of_root[root] = port_bit_node(bit)

    lines, cells_used = [], set()
    drivers, loads = {}, {}
    inst_names = set()
    for cell, inst, pins in mod["instances"]:
        if cell not in kit_pins:
            raise Refusal(f"instance {inst}: cell {cell} is not in the kit's SPICE library")
        order = kit_pins[cell]
        dirs = kit_dirs.get(cell)
        if dirs is None:
            raise Refusal(f"instance {inst}: cell {cell} is not in the kit's Verilog library")
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise Refusal(f"instance {inst} ({cell}): pins {unknown} are not pins of the kit's subcircuit")
        nodes = []
        for pin in order:
            if pin in KIT_SUPPLY and pin not in pins:
                nodes.append(KIT_SUPPLY[pin])
                continue
            if pin in KIT_SUPPLY:
                raise Refusal(f"instance {inst} ({cell}): supply pin {pin} connected in the Verilog")
            if pin not in pins or not pins[pin]:
                raise Refusal(f"instance {inst} ({cell}): pin {pin} is unconnected")
            where = f"instance {inst} ({cell}) pin {pin}"
            bits = expr_bits(mod, pins[pin], where)
            if len(bits) != 1:
                raise Refusal(f"{where}: {len(bits)} bits on a one-bit pin")
            if isinstance(bits[0], tuple):
                raise Refusal(f"{where}: constant {bits[0][1]}; map constants to tie cells (hilomap)")
            n = node(bits[0])
            nodes.append(n)
            direction = dirs.get(pin)
            if direction == "output":
                drivers.setdefault(n, []).append(f"{inst}.{pin}")
            elif direction == "input":
                loads.setdefault(n, []).append(f"{inst}.{pin}")
            else:
                raise Refusal(f"{where}: the kit's Verilog gives the pin no direction")
        x = "X" + sanitise(inst)
        if x in inst_names:
            raise Refusal(f"two instances are named {x} after sanitising")
        inst_names.add(x)
        cells_used.add(cell)
        lines.append(f"{x} {' '.join(nodes)} {cell}")

    # Every net is driven once; inputs drive; every port bit meets a cell.
    inputs = {port_bit_node(b) for b, d in port_bits.items() if d == "input"}
    outputs = {port_bit_node(b) for b, d in port_bits.items() if d == "output"}
    for n in sorted(set(drivers) | set(loads) | inputs | outputs):
        drv = list(drivers.get(n, []))
        if n in inputs:
            drv.append("input port")
        if len(drv) == 0:
            raise Refusal(f"net {n} has no driver (loads: {', '.join(loads.get(n, [])) or 'none'})")
        if len(drv) > 1:
            raise Refusal(f"net {n} has {len(drv)} drivers: {', '.join(drv)}")
        if n in inputs and n not in loads:
            raise Refusal(f"input port {n} connects to no cell")
    return lines, sorted(cells_used)


def write_outputs(args, lines, cells):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    rel = os.path.relpath(os.path.abspath(args.verilog), root)
    header = [
        f"* {TOP}.spice: generated by scripts/logic_netlist.py from {rel}; do not edit.",
        "* Cells of the IHP SG13G2 sg13g2_stdcell library, pins in the order of the kit's SPICE",
        "* subcircuits, the kit's VDD on VDDD. Ports as in the block table of the design.",
        f"* {len(lines)} instances of {len(cells)} kit cells: {' '.join(cells)}",
    ]
    subckt = f".subckt {TOP} {' '.join(block_ports())}"
    text = "\n".join(header + [subckt] + lines + [f".ends {TOP}", ""])
    os.makedirs(os.path.dirname(os.path.abspath(args.spice)), exist_ok=True)
    with open(args.spice, "w") as f:
        f.write(text)
    with open(args.cells, "w") as f:
        f.write("".join(c + "\n" for c in cells))
    # Read back the .subckt line and compare it with the port list.
    with open(args.spice) as f:
        found = [l.split() for l in f if l.lower().startswith(".subckt")]
    if len(found) != 1 or found[0][1] != TOP or found[0][2:] != block_ports():
        raise Refusal(f"the written .subckt line is not the block's: {found}")


def main(argv=None):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--verilog", default=os.path.join(root, "build/netlist/finstep_logic.v"))
    ap.add_argument("--spice", default=os.path.join(root, "build/netlist/finstep_logic.spice"))
    ap.add_argument("--cells", default=os.path.join(root, "build/netlist/finstep_logic.cells"))
    ap.add_argument("--kit-spice", help="default: the kit's sg13g2_stdcell.spice under PDK_ROOT")
    ap.add_argument("--kit-verilog", help="default: the kit's sg13g2_stdcell.v under PDK_ROOT")
    args = ap.parse_args(argv)
    try:
        if (args.kit_spice is None or args.kit_verilog is None) and not os.environ.get("PDK_ROOT"):
            raise Refusal("PDK_ROOT is not set (or give --kit-spice and --kit-verilog)")
        args.kit_spice = args.kit_spice or os.path.join(kit, "spice", "sg13g2_stdcell.spice")
        args.kit_verilog = args.kit_verilog or os.path.join(kit, "verilog", "sg13g2_stdcell.v")
        kit_pins = read_kit_spice(args.kit_spice)
        kit_dirs = read_kit_directions(args.kit_verilog)
        mod = read_verilog(args.verilog)
        lines, cells = build(mod, kit_pins, kit_dirs)
        write_outputs(args, lines, cells)
    except Refusal as e:
        print(f"logic_netlist.py: error: {e}", file=sys.stderr)
        return 2
    print(f"instances = {len(lines)}")
    print(f"kit_cells = {len(cells)}")
    print(f"wrote {os.path.relpath(args.spice)} and {os.path.relpath(args.cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
