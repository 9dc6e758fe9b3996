#!/usr/bin/env python3
"""Write the datasheet's plots and its table of characteristics from sign-off run folders."""
import argparse
import csv
import json
import math
import statistics
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from finstep import codes, fit, static  # noqa: E402
from results_table import NETLIST_WORDS, bench_words, on_extraction  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CONFIGS = ["finstep", "cs_array"]
BEGIN, END = "<!-- characteristics: begin -->", "<!-- characteristics: end -->"
MAX_PNG_BYTES = 100_000
MODEL_CORNER = "ss_hot"
PLOTS = ["wideband", "static", "model"]

# Datasheet names of the rows; a row of the configurations that is missing here keeps signoff's wording
NAMES = {
    "sdr": "SDR, random codes at 100 MS/s",
    "bandwidth": "Bandwidth, h1 against the hold sinc (-3 dB)",
    "offset_pp": "Periodic offset b, peak to peak",
    "power": "Power, all supplies, random codes at 100 MS/s",
    "predict": "SDR prediction error on a fresh sequence",
    "inl": "INL, least-squares line",
    "dnl": "DNL, least-squares line",
    "sfdr": "SFDR near fs/3, model on the wideband kernels (stretch)",
    "model_sfdr": "SFDR near fs/3, model bench (stretch)",
    "headroom": "Headroom, VDDA fall or output rise for 0.1 LSB",
    "rout": "Output impedance per unit at fs/3",
    "glitch": "Largest net glitch impulse",
    "switch_node": "Common-source node excursion",
    "skew": "Gate skew, 19 cells",
    "skew_mismatch": "Gate skew, 19 cells, worst of 5 mismatch seeds",
    "both_off": "Both switches of a cell below a tenth of its current",
    "vddl_droop": "VDDL droop, every cell toggling",
    "converts": "Whole DAC with its logic, settled level off the least-squares line",
    "gates": "Logic netlist mismatches, 256 codes",
    "logic": "RTL testbench failures",
    "flow_setup": "Register setup slack, routed logic",
    "flow_hold": "Register hold slack, routed logic",
    "flow_route_drc": "Router violations, routed logic",
    "flow_klayout_drc": "DRC markers, routed logic",
    "sdr_err": "Model agreement on the wideband kernels, sequence B, model against transistors",
    "model_sdr_err": "Model agreement, model bench, sequence C, model against transistors",
    "model_yield": "INL and DNL yield, 10,000 draws of the unit errors",
}
# the model's figures that no row judges: (title, key in model.json, unit, budget)
MODEL_FIGURES = [
    ("Mid-code output noise to fs/2, an estimate from .noise", "noise_lsb", "LSB RMS", "at most 0.1 (budget)"),
    ("Unit current mismatch, one sigma", "sigma_unit_pct", "%", "at most 1.5 (budget)"),
]
# conditions of the rows that no SPICE corner bears on
CONDITIONS = {
    "logic": "Icarus",
    "flow_setup": "slow Liberty, 1.08 V, 125 C, 5 % derate",
    "flow_hold": "fast Liberty, 1.32 V, -40 C, 5 % derate",
    "flow_route_drc": "routed layout",
    "flow_klayout_drc": "routed layout",
}


class InputError(Exception):
    """A missing or garbled input: exit 2, no plot and no table."""


# configurations

def rows_of(config):
    """[(row, spec)] of a configuration and the file it includes, in file order."""
    path = ROOT / "signoff" / f"{config}.toml"
    try:
        data = tomllib.loads(path.read_text())
        specs = list(data.get("spec", []))
        if "include" in data:
            specs = tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) + specs
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    return [(spec["name"], spec) for spec in specs]


def limit_text(spec):
    if "min" in spec:
        return f"at least {spec['min']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return ""


# run folders

class Run:
    """One `signoff sim` or `signoff run` output folder: its values.csv rows and bench folders."""

    def __init__(self, folder):
        self.folder = Path(folder)
        spec = self.folder / "spec"
        if not spec.is_dir():
            raise InputError(f"{self.folder} is not a sign-off run folder (no spec/)")
        self.benches = sorted(path.name for path in spec.iterdir() if path.is_dir())
        values = spec / "values.csv"
        self.rows = []
        if values.is_file():
            with values.open() as handle:
                reader = csv.DictReader(handle)
                missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
                if missing:
                    raise InputError(f"{values}: no column {', '.join(sorted(missing))}")
                for number, row in enumerate(reader, 2):
                    try:
                        row["value"] = float(row["value"])
                    except (TypeError, ValueError):
                        raise InputError(f"{values}, line {number}: garbled value {row['value']!r}") from None
                    if not math.isfinite(row["value"]):
                        raise InputError(f"{values}, line {number}: value {row['value']}")
                    self.rows.append(row)

    def bench_folder(self, bench):
        return self.folder / "spec" / bench

    def corners(self, bench):
        folder = self.bench_folder(bench)
        return sorted({path.name.split("_sample_")[0] for path in folder.iterdir() if path.is_dir()},
                      key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS))

    def command(self, config, bench):
        """The command that makes a folder like this one (signoff keeps no copy of its own)."""
        if (self.folder / "report.json").is_file():
            return f"`signoff run signoff/{config}.toml` (`make test`), out {self.folder}"
        folder = self.bench_folder(bench)
        samples = [path for path in folder.iterdir() if "_sample_" in path.name]
        line = f"signoff sim signoff/{config}.toml {bench} --corner {','.join(self.corners(bench))}"
        if samples:
            line += f" --samples {len(samples)}"
        return f"`{line} --out {self.folder}`"


def find_runs(runs, bench):
    return [run for run in runs if bench in run.benches]


# table of characteristics

def netlist_words(run, config, bench, rows):
    special = bench_words(bench, run.bench_folder(bench), ROOT / "build/extract/cs_array.spice")
    if special:
        return special
    words = {NETLIST_WORDS.get(row["netlist"], row["netlist"]) for row in rows}
    if config == "finstep" and on_extraction(run.bench_folder(bench), ROOT / "build/extract/cs_array.spice"):
        return "extracted array, other cells schematic"
    return " and ".join(sorted(words))


def number(value):
    return f"{value:.4g}"


def characteristics(runs, made_in=""):
    """Lines of the marked block: one table row per configuration row, and the corners of each."""
    table = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|"]
    corners_table = ["| Parameter | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    entries = []
    for config in CONFIGS:
        for name, spec in rows_of(config):
            entries.append((config, name, spec))
    order = list(NAMES)
    entries.sort(key=lambda entry: (order.index(entry[1]) if entry[1] in order else len(order), entry[0] != "finstep"))
    commands = []

    def reference(run, config, bench):
        command = run.command(config, bench)
        if command not in commands:
            commands.append(command)
        return f"run {commands.index(command) + 1}"

    for config, name, spec in entries:
        bench = spec["figure"].split(".")[0]
        title = NAMES.get(name, spec.get("about", name))
        if config == "cs_array":
            title += ", drawn array alone"
        if spec.get("stretch"):
            title += "" if "stretch" in title else " (stretch)"
        unit = spec.get("unit", "")
        holding = find_runs(runs, bench)
        if not holding:
            table.append(f"| {title} | | | | | {unit} | {limit_text(spec)} | not run yet |")
            continue
        run = holding[-1]
        rows = [row for row in run.rows if row["row"] == name]
        if not rows:
            table.append(f"| {title} | | | | | {unit} | {limit_text(spec)} | no figure ({reference(run, config, bench)}"
                         f" gave none) |")
            continue
        source = f"{netlist_words(run, config, bench, rows)} ({reference(run, config, bench)})"
        by_corner, samples = {}, defaultdict(list)
        for row in rows:
            corner, _, sample = row["where"].partition(" sample ")
            if sample:
                samples[corner].append(row["value"])
            else:
                by_corner[corner] = row["value"]
        if samples:
            for corner, seen in samples.items():
                condition = f"{corner}, {len(seen)} mismatch seeds (typ: median)"
                table.append(f"| {title} | {condition} | {number(min(seen))} | {number(statistics.median(seen))} |"
                             f" {number(max(seen))} | {unit} | {limit_text(spec)} | {source} |")
            continue
        values = list(by_corner.values())
        typical = number(by_corner["tt"]) if "tt" in by_corner else ""
        if len(values) == 1:
            condition = CONDITIONS.get(name, next(iter(by_corner)))
            table.append(f"| {title} | {condition} | | {number(values[0])} | | {unit} | {limit_text(spec)} |"
                         f" {source} |")
        else:
            condition = f"{len(values)} corners (typ: tt)" if "tt" in by_corner else ", ".join(by_corner)
            table.append(f"| {title} | {condition} | {number(min(values))} | {typical} | {number(max(values))} |"
                         f" {unit} | {limit_text(spec)} | {source} |")
            corners_table.append(f"| {title} | " + " | ".join(number(by_corner[c]) if c in by_corner else "-"
                                                          for c in CORNERS) + " |")
    for title, key, unit, budget in MODEL_FIGURES:
        holding = find_runs(runs, "model")
        if not holding:
            table.append(f"| {title} | | | | | {unit} | {budget} | not run yet |")
            continue
        run = holding[-1]
        seen = model_figures(run, key)
        condition = ", ".join(seen)
        table.append(f"| {title} | {condition} | {number(min(seen.values()))} | | {number(max(seen.values()))} |"
                     f" {unit} | {budget} | {netlist_words(run, 'finstep', 'model', [])} ({reference(run, 'finstep', 'model')}) |")
    lines = [BEGIN, "Generated by `python3 scripts/datasheet_plots.py` from the runs listed below the table.", ""]
    lines += table
    if len(corners_table) > 2:
        lines += ["", "The rows run at every corner, corner by corner:", ""] + corners_table
    if commands:
        lines += ["", "Runs:", ""] + [f"{n}. {command}{made_in}" for n, command in enumerate(commands, 1)]
    return lines + [END]


def model_figures(run, key):
    """{corner: figure} of the model bench's model.json at each corner of a run."""
    seen = {}
    for corner in run.corners("model"):
        path = run.bench_folder("model") / corner / "model.json"
        try:
            value = float(json.loads(path.read_text())["figures"][key])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise InputError(f"{path}: no figure {key}: {error}") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: {key} = {value}")
        seen[corner] = value
    if not seen:
        raise InputError(f"{run.bench_folder('model')}: no corner holds a model.json")
    return seen


def write_table(runs, datasheet, made_in=""):
    try:
        text = datasheet.read_text()
    except OSError as error:
        raise InputError(f"cannot read {datasheet}: {error}") from None
    if BEGIN not in text or END not in text:
        raise InputError(f"{datasheet} has no {BEGIN} ... {END} block")
    head, rest = text.split(BEGIN, 1)
    datasheet.write_text(head + "\n".join(characteristics(runs, made_in)) + rest.split(END, 1)[1])


# inputs of the plots

def wideband_fits(runs):
    """{corner: (h1 (L, R), b in LSB (R,))} of the last run that holds the wideband bench."""
    holding = find_runs(runs, "wideband")
    if not holding:
        raise InputError("no run folder holds the wideband bench (spec/wideband)")
    run = holding[-1]
    fits = {}
    for corner in run.corners("wideband"):
        path = run.bench_folder("wideband") / corner / "wideband_fit.json"
        try:
            data = json.loads(path.read_text())
            h1 = np.array(data["h1_a"], dtype=float)
            b = np.array(data["b_lsb"], dtype=float)
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise InputError(f"{path}: missing or garbled: {error}") from None
        if h1.shape != (codes.L, codes.R) or b.shape != (codes.R,):
            raise InputError(f"{path}: h1_a of shape {h1.shape} and b_lsb of {b.shape},"
                             f" ({codes.L}, {codes.R}) and ({codes.R},) expected")
        if not (np.all(np.isfinite(h1)) and np.all(np.isfinite(b))):
            raise InputError(f"{path}: h1_a or b_lsb holds nan or inf")
        if not abs(fit.step_response(h1)[-1]) > 0:
            raise InputError(f"{path}: h1_a has no DC gain")
        fits[corner] = (h1, b)
    if not fits:
        raise InputError(f"{run.bench_folder('wideband')} holds no corner")
    return run, fits


def worst_seeds(runs):
    """(run, {figure: (sample name, inl (256,), dnl (255,))}) for the worst INL and the worst DNL seed."""
    holding = find_runs(runs, "static")
    if not holding:
        raise InputError("no run folder holds the static bench (spec/static)")
    run = holding[-1]
    samples = sorted(path for path in run.bench_folder("static").iterdir() if path.is_dir())
    if not samples:
        raise InputError(f"{run.bench_folder('static')} holds no sample")
    curves = {}
    for folder in samples:
        try:
            code, y = static.read(folder / "static.dat")
            gain, offset, inl_abs, dnl_abs = static.linearity(code, y)
        except (static.TransferError, ValueError) as error:
            raise InputError(str(error)) from None
        inl = (y - (gain * code + offset)) / gain
        dnl = np.diff(y) / gain - 1
        curves[folder.name] = (inl_abs, dnl_abs, inl, dnl)
    worst_inl = max(curves, key=lambda name: curves[name][0])
    worst_dnl = max(curves, key=lambda name: curves[name][1])
    return run, len(curves), {"inl": (worst_inl, curves[worst_inl][2]), "dnl": (worst_dnl, curves[worst_dnl][3])}


def model_spectrum(runs, required):
    """(run, freq_hz, dbc) of the model at ss_hot, or None when absent and not asked for."""
    for run in reversed(find_runs(runs, "model")):
        path = run.bench_folder("model") / MODEL_CORNER / "model.json"
        if not path.exists():
            continue
        try:
            data = json.loads(path.read_text())
            freq = np.array(data["spectrum"]["freq_hz"], dtype=float)
            dbc = np.array(data["spectrum"]["dbc"], dtype=float)
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise InputError(f"{path}: missing or garbled: {error}") from None
        if freq.ndim != 1 or freq.shape != dbc.shape or len(freq) < 2:
            raise InputError(f"{path}: freq_hz and dbc must be two lists of one length")
        if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(dbc))):
            raise InputError(f"{path}: the spectrum holds nan or inf")
        return run, freq, dbc
    if required:
        raise InputError(f"--model: no run folder holds spec/model/{MODEL_CORNER}/model.json")
    return None


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise InputError("matplotlib is not installed, so no plot can be drawn"
                         " (--table-only writes the table alone)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise InputError(f"{path} is {size} bytes, above {MAX_PNG_BYTES}")
    print(f"wrote {path} ({size} bytes)")


def plot_wideband(plt, run, fits, doc):
    ns = codes.DT * 1e9
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner, (h1, _) in fits.items():
        step = fit.step_response(h1)
        axis.plot(np.arange(len(step)) * ns, step / step[-1], label=corner)
    axis.set_xlim(0, 2 * codes.T * 1e9)
    axis.set_xlabel("time from the capture edge, ns")
    axis.set_ylabel("step response of h1, normalised")
    axis.set_title(f"h1 step response, {run.folder}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(plt, figure, doc / "h1_step.png")

    freqs = np.linspace(1e6, 500e6, 500)
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner, (h1, _) in fits.items():
        axis.plot(freqs / 1e6, 20 * np.log10(fit.ratio(h1, freqs)), label=corner)
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency, MHz")
    axis.set_ylabel("|H1| / sinc, dB")
    axis.set_title(f"|H1(f)| / |H1(0)| over the hold sinc, {run.folder}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(plt, figure, doc / "h1_sinc_ratio.png")

    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    phases = np.arange(codes.R)
    for corner, (_, b) in fits.items():
        axis.plot(phases, b - b.mean(), marker="o", markersize=3, label=corner)
    axis.set_xticks(range(0, codes.R, 2))
    axis.set_xlabel("phase k (sample jT + k T/20 of symbol j)")
    axis.set_ylabel("b less its mean, LSB")
    axis.set_title(f"periodic offset b, {run.folder}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(plt, figure, doc / "offset_b.png")


def plot_static(plt, run, count, worst, doc):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    sample, inl = worst["inl"]
    top.plot(np.arange(len(inl)), inl, linewidth=0.8)
    top.set_ylabel("INL, LSB")
    top.set_title(f"worst of {count} seeds at tt: INL {sample}, DNL {worst['dnl'][0]}, {run.folder}", fontsize=9)
    top.grid(alpha=0.3)
    _, dnl = worst["dnl"]
    bottom.plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.8)
    bottom.set_xlabel("code")
    bottom.set_ylabel("DNL, LSB")
    bottom.grid(alpha=0.3)
    save(plt, figure, doc / "inl_dnl.png")


def plot_model(plt, run, freq, dbc, doc):
    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    axis.plot(freq / 1e6, dbc, linewidth=0.8)
    axis.set_xlabel("frequency, MHz")
    axis.set_ylabel("dBc")
    axis.set_title(f"model spectrum at {MODEL_CORNER}, worst draw, {run.folder}", fontsize=9)
    axis.grid(alpha=0.3)
    save(plt, figure, doc / "model_spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=["build/signoff/finstep"],
                        help="sign-off run folders (each a --out folder); a later folder wins for a bench")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="where the PNG files go")
    parser.add_argument("--datasheet", default=str(ROOT / "doc/datasheet.md"))
    parser.add_argument("--model", action="store_true", help="the model's spectrum is required")
    parser.add_argument("--table-only", action="store_true", help="the table of characteristics alone")
    parser.add_argument("--plots", default=",".join(PLOTS), help="some of " + ", ".join(PLOTS))
    parser.add_argument("--made-in", default="", help="where and when the runs were made, for the run list")
    args = parser.parse_args(argv)
    chosen = args.plots.split(",")
    if any(name not in PLOTS for name in chosen):
        parser.error(f"--plots takes some of {', '.join(PLOTS)}")
    try:
        runs = [Run(folder) for folder in args.runs]
        if not args.table_only:
            wideband = wideband_fits(runs) if "wideband" in chosen else None
            seeds = worst_seeds(runs) if "static" in chosen else None
            spectrum = model_spectrum(runs, args.model) if "model" in chosen or args.model else None
            plt = pyplot()
            doc = Path(args.doc)
            if wideband:
                plot_wideband(plt, *wideband, doc)
            if seeds:
                plot_static(plt, *seeds, doc)
            if spectrum:
                plot_model(plt, *spectrum, doc)
        write_table(runs, Path(args.datasheet), f", {args.made_in}" if args.made_in else "")
    except InputError as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 2
    print(f"wrote the characteristics of {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
