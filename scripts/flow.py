"""finstep_logic through the kit's stock OpenROAD flow, then slack and DRC figures."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
OUT = ROOT / "build" / "flow"
WORK = OUT / "work"
DESIGN = "finstep_logic"
PLATFORM = "ihp-sg13g2"
THREADS = 2

# The flow has one RC rule set: slow reads it 11 % high and fast 11 % low, as sign-off's RC corners are.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11, "max"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89, "min"),
}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
adjust_rc -res_factor {factor} -cc_factor {factor} -gndc_factor {factor}
write_spef {spef}
read_spef {spef}
report_units
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_parasitic_annotation
report_checks -path_delay {side} -group_path_count 5 -format full_clock_expanded -digits 3 > {report}
report_worst_slack -{side} -digits 4
"""


class FlowError(Exception):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as f:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"{command[0]} exited with {done.returncode}; see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def need(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def route_violations(report, log):
    """Markers in the router's final report; the log's last count must agree."""
    text = need(report).read_text()
    markers = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and markers == 0:
        raise FlowError(f"{report}: no 'violation type' line in a non-empty report")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", need(log).read_text())
    if not counts:
        raise FlowError(f"{log}: no 'Number of violations' line")
    if int(counts[-1]) != markers:
        raise FlowError(f"{report} has {markers} markers, {log} ends with {counts[-1]}")
    return markers


def worst_slack(text, side):
    """Slack (ns) from an STA log with a clean check_setup and every net annotated."""
    if not re.search(r"^\s*time 1ns\s*$", text, re.M):
        raise FlowError("the STA session's time unit is not 1ns")
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not found:
        raise FlowError("check_setup did not run")
    if found.group(1).strip():
        raise FlowError("check_setup reports:\n" + found.group(1).strip())
    for kind in ("unannotated", "partially unannotated"):
        count = re.search(rf"^Found (\d+) {kind} drivers\.", text, re.M)
        if not count or int(count.group(1)) != 0:
            raise FlowError(f"parasitics: {kind} drivers found or not reported")
    values = re.findall(rf"^worst slack {side} (\S+)$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unparsed slack '{values[0]}'") from None
    # OpenSTA prints INF where no path is timed.
    if not math.isfinite(value):
        raise FlowError(f"no timed path: slack {values[0]}")
    return value


def klayout_violations(lyrdb, log):
    """Markers in a KLayout report database; the deck's own total must agree on whether there are any."""
    totals = re.findall(r"^Number of DRC errors for maximum rule set: (\d+)$", need(log).read_text(), re.M)
    if len(totals) != 1:
        raise FlowError(f"{log}: the deck printed no total, so it did not run to its end")
    try:
        tree = ElementTree.parse(need(lyrdb))
    except ElementTree.ParseError as error:
        raise FlowError(f"{lyrdb}: {error}") from None
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError(f"{lyrdb}: no items section")
    markers = len(items.findall("item"))
    if (markers == 0) != (int(totals[0]) == 0):
        raise FlowError(f"{lyrdb} has {markers} markers, the deck counted {totals[0]}")
    return markers


VIA_PROBE = """\
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for layer in layout.layer_indexes():
    info = layout.get_info(layer)
    if (info.layer, info.datatype) in ((19, 0), (29, 0)):
        shapes = top.begin_shapes_rec(layer)
        count = 0
        while not shapes.at_end():
            count += 1
            shapes.next()
        print(f"{info.layer}/{info.datatype} {count}")
"""


def gds_has_vias(gds):
    """The routed GDS holds shapes on Via1 and Via2 (19/0, 29/0)."""
    python = os.environ.get("PYTHON_EXE", sys.executable)
    done = subprocess.run([python, "-c", VIA_PROBE, str(gds)], capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"could not read {gds}:\n{done.stderr}")
    counts = dict(line.split() for line in done.stdout.splitlines())
    if len(counts) != 2 or any(int(n) == 0 for n in counts.values()):
        raise FlowError(f"{gds} lacks via shapes ({done.stdout.strip() or 'none'}): streamed without its vias")


def tools():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = Path(os.environ["FLOW_HOME"])
    kit = Path(os.environ["PDK_ROOT"]) / PLATFORM
    return flow_home, kit


def flow(flow_home):
    env = dict(os.environ, NUM_CORES=str(THREADS))
    # Tools on PATH, not the flow's default install folder
    env["OPENROAD_EXE"] = shutil.which("openroad")
    env["YOSYS_EXE"] = shutil.which("yosys")
    env["KLAYOUT_CMD"] = shutil.which("klayout")
    # The report step's images start the GUI, which wants a runtime folder.
    env["XDG_RUNTIME_DIR"] = str(WORK / "runtime")
    (WORK / "runtime").mkdir(mode=0o700)
    # Run from WORK, so that nothing lands in the flow's own folder. LVS is left out, as the
    # flow's `make lvs` fails as installed.
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"],
        OUT / "make.log", cwd=WORK, env=env)
    variant = f"{PLATFORM}/{DESIGN}/base"
    return WORK / "results" / variant, WORK / "reports" / variant, WORK / "logs" / variant


def slack(flow_home, kit, results, corner):
    liberty, factor, side = CORNERS[corner]
    folder = OUT / "sta"
    script = folder / f"{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=need(kit / "libs.ref/sg13g2_stdcell/lib" / liberty), odb=need(results / "6_final.odb"),
        sdc=SDC, rules=need(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"), factor=factor,
        spef=folder / f"{corner}.spef", report=folder / f"{corner}_{side}.rpt", side=side))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
               folder / f"{corner}.log", cwd=folder)
    return worst_slack(text, side)


def klayout_drc(kit, gds):
    deck = need(kit / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc")
    folder = OUT / "drc"
    report = folder / f"{DESIGN}.lyrdb"
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={DESIGN}",
         "-rd", f"report={report}", "-rd", f"log={folder / 'deck.log'}", "-rd", "threads=1",
         "-rd", "run_mode=deep"], folder / "klayout.log", cwd=folder)
    return klayout_violations(report, folder / "klayout.log")


def main():
    start = time.monotonic()
    try:
        flow_home, kit = tools()
        for stale in ("work", "sta", "drc", "make.log"):
            path = OUT / stale
            if path.is_dir():
                shutil.rmtree(path)
            elif path.exists():
                path.unlink()
        for folder in (WORK, OUT / "sta", OUT / "drc"):
            folder.mkdir(parents=True)

        results, reports, logs = flow(flow_home)
        gds = need(results / "6_final.gds")
        gds_has_vias(gds)
        figures = {
            "setup_slack_ns": slack(flow_home, kit, results, "slow"),
            "hold_slack_ns": slack(flow_home, kit, results, "fast"),
            "route_drc_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log"),
            "klayout_drc_violations": klayout_drc(kit, gds),
        }
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        return 1

    times = os.times()
    cpu = times.user + times.system + times.children_user + times.children_system
    print(f"flow.py: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
