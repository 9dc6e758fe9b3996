"""Which cs_array each run of a sign-off folder simulated: the project's extraction or not."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def block(text, name="cs_array"):
    """The lines of `.subckt NAME ... .ends`, white space and case folded (SPICE ignores case); None where
    the subcircuit is absent."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            lines.append(" ".join(words).lower())
            if words[0].lower() == ".ends":
                return contents(lines)
    return None if not inside else contents(lines)


def contents(lines):
    """Elements without their names, inner nets as '*', the two ends of a capacitor in order, sorted:
    Magic writes the same extraction in another order, with other element numbers and other names for
    inner nets, from one run to the next."""
    head = [line for line in lines if line.startswith((".subckt", ".ends"))]
    ports = set(head[0].split()[2:]) | {"0", "gnd"} if head else set()
    elements = []
    for line in lines:
        if line.startswith((".subckt", ".ends")):
            continue
        words = line.split()
        nodes, rest = [], []
        for word in words[1:]:
            (rest if "=" in word or rest else nodes).append(word)
        if words[0].startswith("c") and len(nodes) == 3:         # c a b value
            rest, nodes = [nodes[2]], sorted(nodes[:2])
        nodes = [node if node in ports else "*" for node in nodes]
        if words[0].startswith("c"):
            nodes = sorted(nodes)
        elements.append(" ".join([words[0][0]] + nodes + rest))
    return head + sorted(elements)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build/signoff/finstep/spec"))
    parser.add_argument("--extracted", default=str(ROOT / "build/extract/cs_array.spice"))
    args = parser.parse_args(argv)
    try:
        want = block(Path(args.extracted).read_text())
    except OSError as error:
        print(f"check_extracted.py: error: {error}", file=sys.stderr)
        return 2
    if not want:
        print(f"check_extracted.py: error: {args.extracted} holds no cs_array", file=sys.stderr)
        return 2
    cells = sorted(Path(args.runs).glob("*/*/cells.spice"))
    if not cells:
        print(f"check_extracted.py: error: no run under {args.runs}", file=sys.stderr)
        return 2
    on_extraction, other = [], []
    for path in cells:
        found = block(path.read_text())
        if found is None:
            continue
        (on_extraction if found == want else other).append(path.parent.relative_to(args.runs))
    for run in other:
        print(f"check_extracted.py: error: {run} simulated a cs_array other than the extraction", file=sys.stderr)
    benches = sorted({str(run.parent) for run in on_extraction})
    print(f"runs_on_extracted_array = {len(on_extraction)} of {len(on_extraction) + len(other)}"
          f" ({', '.join(benches)})")
    return 1 if other or not on_extraction else 0


if __name__ == "__main__":
    sys.exit(main())
