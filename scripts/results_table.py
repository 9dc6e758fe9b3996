#!/usr/bin/env python3
"""Write the README's table of results from the last sign-off runs of each configuration."""
import argparse
import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from check_extracted import block

ROOT = Path(__file__).resolve().parents[1]
BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CONFIGS = ["finstep", "cs_array"]
NETLIST_WORDS = {"layout": "extracted array (signoff's extraction)", "extracted": "extracted array",
                 "schematic": "schematic", "configured": "RTL in Icarus",
                 "": "no netlist"}
BENCH_WORDS = {"logic": "RTL in Icarus", "flow": "routed logic (OpenROAD flow)", "gates": "logic netlist in ngspice"}


def fail(message):
    print(f"results_table: {message}", file=sys.stderr)
    sys.exit(2)


def read_run(runs, name):
    out = runs / name
    try:
        report = json.loads((out / "report.json").read_text())
        table = (out / "spec/table.md").read_text().strip()
        rows = list(csv.DictReader((out / "spec/values.csv").open()))
    except (OSError, ValueError) as error:
        fail(f"the last run of signoff/{name}.toml left no readable results: {error}")
    if not report.get("verdict"):
        fail(f"build/signoff/{name}/report.json holds no verdict")
    return report["verdict"], table, rows


def benches_of(name):
    """Row -> its bench, from the configuration and the files it includes."""
    config = ROOT / "signoff" / f"{name}.toml"
    data = tomllib.loads(config.read_text())
    specs = list(data.get("spec", []))
    if "include" in data:
        specs += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return {spec["name"]: spec["figure"].split(".")[0] for spec in specs}


def on_extraction(run_folder, extracted):
    """True where every run of the bench simulated the project's extraction of cs_array."""
    want = block(extracted.read_text())
    found = [block(path.read_text()) for path in run_folder.glob("*/cells.spice")]
    found = [f for f in found if f is not None]
    return bool(found) and all(f == want for f in found)


def bench_words(bench, run_folder, extracted):
    """What a command bench simulated, where signoff's netlist word does not tell; None for the others."""
    if bench in ("model", "model_static"):
        array = "the extracted array" if on_extraction(run_folder, extracted) else "the schematic array"
        return f"behavioural model from block runs on {array}"
    return BENCH_WORDS.get(bench)


def netlists(rows, name, runs, extracted):
    """Row -> the words for the netlists it was simulated on."""
    seen = defaultdict(set)
    for row in rows:
        seen[row["row"]].add(NETLIST_WORDS.get(row.get("netlist", ""), row.get("netlist", "")))
    words = {row: " and ".join(sorted(w)) for row, w in seen.items()}
    if name == "finstep":
        for row, bench in benches_of(name).items():
            if row not in words:
                continue
            folder = runs / name / "spec" / bench
            special = bench_words(bench, folder, extracted)
            if special:
                words[row] = special
            elif on_extraction(folder, extracted):
                words[row] = "extracted array, other cells schematic"
    return words


def section(runs, name, made_in, extracted):
    verdict, table, rows = read_run(runs, name)
    values, samples = defaultdict(dict), defaultdict(lambda: defaultdict(list))
    for row in rows:
        corner, _, sample = row["where"].partition(" sample ")
        if sample:
            samples[row["row"]][corner].append(float(row["value"]))
        else:
            values[row["row"]][row["where"]] = f"{float(row['value']):.4g}"
    for row, corners in samples.items():
        for corner, seen in corners.items():
            values[row][corner] = f"{max(seen):.4g} (worst of {len(seen)} seeds)"
    where = netlists(rows, name, runs, extracted)
    lines = [
        f"`signoff run signoff/{name}.toml` in {made_in} (its build/signoff/{name}): SIGNOFF {verdict}.",
        "",
        table,
        "",
    ]
    if not values:
        return lines[:-1]
    lines += [
        "Each row at each corner, and the netlist it ran on (mismatch rows: the worst sample is above):",
        "",
        "| row | netlist | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for row in sorted(values):
        lines.append(f"| {row} | {where.get(row, '')} | "
                     + " | ".join(values[row].get(corner, "-") for corner in CORNERS) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build/signoff"), help="signoff's output folder")
    parser.add_argument("--extracted", default=str(ROOT / "build/extract/cs_array.spice"),
                        help="the project's extraction of cs_array that those runs used")
    parser.add_argument("where", nargs="*", help="where the runs were made, for the table's heading")
    args = parser.parse_args()
    made_in = " ".join(args.where) or "the work tree"
    lines = [BEGIN, "Generated by scripts/results_table.py from the last run of each configuration. signoff's",
             "Status column says \"on the schematic\" for every whole-DAC row, because the cells other than",
             "cs_array stay schematic; the netlist column of the second table names what each row ran on.", ""]
    for name in CONFIGS:
        lines += section(Path(args.runs), name, made_in, Path(args.extracted)) + [""]
    lines[-1] = END
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        fail("README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    readme.write_text(head + "\n".join(lines) + rest.split(END, 1)[1])


if __name__ == "__main__":
    main()
