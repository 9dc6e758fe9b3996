"""Which cs_array the runs of a sign-off folder simulated."""
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "check_extracted.py"
PORTS = "VDDA VBP VBC C0 CB0"
EXTRACTED = f"""* cs_array, extracted
.subckt cs_array {PORTS}
X0 unit_3/D0 VBP VDDA VDDA sg13_lv_pmos w=4u l=2u M=32
X1 C0 VBC unit_3/D0 VDDA sg13_lv_pmos w=16u l=0.3u M=4
C0 unit_3/D0 VDDA 6.17f
C1 C0 CB0 0.24f
.ends
"""
# the same netlist as Magic may write it another time: other order, numbers and inner names
REWRITTEN = f""".subckt cs_array {PORTS}
C7 CB0 C0 0.24f
x3 c0 vbc unit_9/d0 vdda sg13_lv_pmos w=16u l=0.3u m=4
C2 VDDA unit_9/D0 6.17f
X5 unit_9/D0 VBP VDDA VDDA sg13_lv_pmos w=4u l=2u M=32
.ends
"""
SCHEMATIC = f""".subckt cs_array {PORTS}
XMS0 Y0 VBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 m=16
XMC0 C0 VBC Y0 VDDA sg13_lv_pmos w=64u l=0.3u ng=16 m=1
.ends
"""


def check(tmp_path, runs):
    extracted = tmp_path / "cs_array.spice"
    extracted.write_text(EXTRACTED)
    for where, text in runs.items():
        folder = tmp_path / "spec" / where
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "spec"), "--extracted", str(extracted)],
                          capture_output=True, text=True)


def test_runs_on_the_extraction_pass_whatever_the_order_and_names(tmp_path):
    done = check(tmp_path, {"static/tt": EXTRACTED, "wideband/tt": REWRITTEN, "gates/tt": ".subckt inv A Y\n.ends\n"})
    assert done.returncode == 0, done.stderr
    assert "runs_on_extracted_array = 2 of 2 (static, wideband)" in done.stdout


def test_a_run_on_the_schematic_fails(tmp_path):
    done = check(tmp_path, {"static/tt": EXTRACTED, "wideband/tt": SCHEMATIC})
    assert done.returncode == 1
    assert "wideband/tt simulated a cs_array other than the extraction" in done.stderr


def test_a_changed_capacitor_fails(tmp_path):
    done = check(tmp_path, {"static/tt": EXTRACTED.replace("6.17f", "6.18f")})
    assert done.returncode == 1


def test_no_runs_fails(tmp_path):
    done = check(tmp_path, {})
    assert done.returncode == 2
    assert "no run under" in done.stderr and done.stdout == ""
