"""Kit cells named in the sign-off configuration against those the netlists use."""
import argparse
import glob
import os
import sys
import tomllib

KIT_PREFIX = "sg13g2_"


def used_cells(logic_cells, spice_levels):
    with open(logic_cells) as f:
        used = {line.strip() for line in f if line.strip()}
    for path in spice_levels:
        with open(path) as f:
            for line in f:
                if line[:1].lower() == "x":
                    last = line.split()[-1]
                    if last.startswith(KIT_PREFIX):
                        used.add(last)
    return used


def named_lists(config):
    with open(config, "rb") as f:
        data = tomllib.load(f)
    lists = {"[library] cells": data.get("library", {}).get("cells", [])}
    for bench in data.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        if any(c.startswith(KIT_PREFIX) for c in cells):
            lists[f"bench {bench['name']} cell"] = cells
    return {where: {c for c in cells if c.startswith(KIT_PREFIX)} for where, cells in lists.items()}


def main(argv=None):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--config", default=os.path.join(root, "signoff/finstep.toml"))
    ap.add_argument("--cells", default=os.path.join(root, "build/netlist/finstep_logic.cells"))
    ap.add_argument("--spice", nargs="*", default=sorted(glob.glob(os.path.join(root, "spice/*.spice"))))
    args = ap.parse_args(argv)
    try:
        used = used_cells(args.cells, args.spice)
        lists = named_lists(args.config)
    except (OSError, tomllib.TOMLDecodeError) as e:
        print(f"check_cells.py: error: {e}", file=sys.stderr)
        return 2
    bad = False
    for where, named in lists.items():
        for cell in sorted(used - named):
            print(f"check_cells.py: error: {where} lacks {cell}, which the netlists use", file=sys.stderr)
            bad = True
        for cell in sorted(named - used):
            print(f"check_cells.py: error: {where} names {cell}, which no netlist uses", file=sys.stderr)
            bad = True
    if not lists["[library] cells"]:
        print("check_cells.py: error: [library] cells names no kit cell", file=sys.stderr)
        bad = True
    if bad:
        return 1
    print(f"kit_cells = {len(used)} ({', '.join(sorted(used))}), the same in {len(lists)} lists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
