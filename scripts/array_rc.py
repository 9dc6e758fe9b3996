"""`make array-rc`: the drop across the drawn array from an R-and-C extraction of the array bench at tt."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/array_rc"
BUDGET_UV = 100.0
sys.path.insert(0, str(ROOT))
from finstep import array  # noqa: E402


def config(parasitics):
    text = (ROOT / "signoff/cs_array.toml").read_text()
    text = text.replace('deck = "benches/array.sp"', 'deck = "build/array_rc/array_rc.sp"')
    cell = '[[cell]]\nname = "cs_array"\n'
    if cell not in text:
        sys.exit("array_rc: error: signoff/cs_array.toml has no [[cell]] cs_array block to mark")
    text = text.replace(cell, cell + f'parasitics = "{parasitics}"\n')
    # drop the faults: this is a check of the drawn array only
    text = text.split("\n[[fault]]")[0]
    path = OUT / f"cs_array_{parasitics}.toml"
    path.write_text(text)
    return path


def node_voltages(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        m = re.match(r"\s*(?:v\()?([^\s()=]+)\)?\s*=\s*(\S+)", line)
        if m:
            try:
                found[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    return found


def run(parasitics):
    folder = OUT / parasitics
    cmd = ["signoff", "sim", "--out", str(folder.relative_to(ROOT)), str(config(parasitics).relative_to(ROOT)),
           "array", "--corner", "tt", "--samples", "0"]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip())
    runs = sorted(folder.glob("**/array.dat"))
    if done.returncode != 0 or not runs:
        print(done.stderr, file=sys.stderr)
        sys.exit(f"array_rc: error: the {parasitics} run failed (see {folder})")
    run_dir = runs[0].parent
    return array.read(run_dir / "array.dat"), node_voltages(run_dir / "nodes.txt")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches/array.sp").read_text()
    deck = deck.replace(".endc", "print all > nodes.txt\n.endc")
    (OUT / "array_rc.sp").write_text("* array_rc: benches/array.sp, also printing every node voltage\n" + deck)
    cur_c, _ = run("c")
    cur_rc, nodes = run("rc")
    vdda, vbp = nodes.get("vdda"), nodes.get("vbp")
    vbp_pieces = {k: v for k, v in nodes.items() if k.startswith("xarr.vbp")}
    vsg = []
    cells = sorted((OUT / "rc").glob("**/cells.spice"))[0]
    for line in cells.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or "sg13_lv_pmos" not in words or "l=2u" not in words:
            continue
        drain, gate, source = (f"xarr.{w.lower()}" for w in words[1:4])
        if not gate.startswith("xarr.vbp"):
            continue                                   # a dummy: gate on VDDA
        side = source if source.startswith("xarr.vdda") else drain
        if side in nodes and gate in nodes:
            vsg.append(nodes[side] - nodes[gate])
    if vdda is None or vbp is None or len(vsg) < 510 or not vbp_pieces:
        sys.exit(f"array_rc: error: {len(vsg)} unit fingers with their nodes, 510 expected: was the run R-and-C?")
    ideal = vdda - vbp
    common = (ideal - max(vsg)) * 1e6
    drop = (max(vsg) - min(vsg)) * 1e6
    spread = (max(vbp_pieces.values()) - min(vbp_pieces.values())) * 1e6
    shift = max(abs(cur_rc[k] / cur_c[k] - 1) for k in cur_c) * 100
    inl_c = array.figures(*array.transfer(cur_c))["inl_abs_lsb"]
    inl_rc = array.figures(*array.transfer(cur_rc))["inl_abs_lsb"]
    print(f"vsg_units = {len(vsg)}")
    print(f"vsg_common_uv = {common:.4g}")
    print(f"vsg_spread_uv = {drop:.4g}")
    print(f"vbp_spread_uv = {spread:.4g}")
    print(f"cell_shift_pct = {shift:.4g}")
    print(f"inl_c_lsb = {inl_c:.4g}")
    print(f"inl_rc_lsb = {inl_rc:.4g}")
    if drop > BUDGET_UV:
        print(f"array_rc: the units' V_SG spread {drop:.1f} uV, over the {BUDGET_UV:.0f} uV budget", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
