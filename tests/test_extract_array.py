"""The array's merged extraction from a hand-written flat one with known junctions."""
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "extract_array.py"
FLAT = ROOT / "tests" / "cases" / "extract_flat.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "extract_schematic.spice"


def extract(tmp_path, flat_text=None):
    flat = FLAT
    if flat_text is not None:
        flat = tmp_path / "flat.spice"
        flat.write_text(flat_text)
    out = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(flat), str(out), str(SCHEMATIC)],
                          capture_output=True, text=True)
    return done, out


def check(merged, flat=FLAT):
    return subprocess.run([sys.executable, str(SCRIPT), "--check", str(merged), str(flat)],
                          capture_output=True, text=True)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("XM"):
            words = line.split()
            found[words[0]] = dict(word.split("=") for word in words[6:]) | {"nodes": words[1:5]}
    return found


def test_fingers_merge_with_their_junctions_summed(tmp_path):
    done, out = extract(tmp_path)
    assert done.returncode == 0, done.stderr
    got = devices(out)
    assert list(got) == ["XMS1", "XMC1", "XMS0", "XMC0"]
    # four unit fingers, two copies: each copy carries half of the four drains and sources
    assert got["XMS1"] == {"nodes": ["y1", "VBP", "VDDA", "VDDA"], "w": "8u", "l": "2u", "ng": "2", "m": "2",
                           "as": "1.52p", "ad": "2.72p", "ps": "8.76u", "pd": "17.36u", "pre_layout": "0"}
    # a finger written source first still lands its C1 side on the drain
    assert got["XMC1"]["ad"] == "2.28p" and got["XMC1"]["pd"] == "13.14u"
    assert got["XMC1"]["as"] == "1.52p" and got["XMC1"]["ng"] == "2"
    assert got["XMC0"]["ad"] == "1.36p" and got["XMC0"]["ng"] == "1"
    text = out.read_text()
    assert "Cw3 C0 0 0.02f" in text and "untied_substrate" not in text and "Cw6" not in text
    assert "4 devices from 10 gate regions (1 shorted dummies dropped)" in done.stdout
    rows = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines() if re.match(r"C\d ", line)}
    assert rows["C1"] == ["2", "11.20", "2.28", "146.20", "6.96"]
    assert rows["C0"] == ["1", "0.22", "1.36", "50.00", "4.08"]


def test_a_device_with_as_zero_fails(tmp_path):
    text = FLAT.read_text().replace("C0 VBC y0 VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u",
                                    "C0 VBC y0 VDDA sg13_lv_pmos ad=1.36p pd=8.68u as=0 ps=8.68u")
    done, out = extract(tmp_path, text)
    assert done.returncode == 1
    assert "XMC0 has as = 0" in done.stderr and not out.exists()


@pytest.mark.parametrize("scale, fails", [(1.02, True), (0.98, True), (1.005, False)])
def test_a_junction_off_signoffs_fails(tmp_path, scale, fails):
    done, out = extract(tmp_path)
    assert done.returncode == 0
    changed = tmp_path / "changed.spice"
    changed.write_text(out.read_text().replace("ad=2.72p", f"ad={2.72 * scale:.6g}p", 1))
    checked = check(changed)
    assert checked.returncode == (1 if fails else 0), checked.stderr
    if fails:
        assert "node y1: junction area" in checked.stderr


def test_a_missing_pre_layout_fails(tmp_path):
    done, out = extract(tmp_path)
    changed = tmp_path / "changed.spice"
    changed.write_text(out.read_text().replace(" pre_layout=0", "", 1))
    checked = check(changed)
    assert checked.returncode == 1 and "XMS1 lacks pre_layout=0" in checked.stderr


@pytest.mark.parametrize("old, new, message", [
    ("X8 C0 VBC y0 VDDA sg13_lv_pmos", "X8 C0 VBC y0", "cannot read the device"),
    ("as=1.36p ps=8.68u w=4u l=0.3u", "as=1.3.6p ps=8.68u w=4u l=0.3u", "cannot read the number"),
    (".ends cs_array", "", "no complete .subckt"),
    ("X8 C0 VBC y0", "X8 C0 VBP y0", "has no device in the schematic"),
    ("X3 VDDA VBP y1 VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u",
     "X3 VDDA VBP y1 VDDA sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=3u", "differ in w or l"),
    ("Rsubstrate untied_substrate 0 1m", "Rsubstrate C0 0 1m", "unexpected resistor"),
    ("Cw5 y0 VDDA 5e-14", "Cw5 y0 VDDA", "cannot read the capacitor"),
    (".subckt cs_array VDDA VBP VBC C1 C0", ".subckt cs_array VDDA VBP VBC C0 C1", "are not the schematic's"),
])
def test_garbled_input_fails(tmp_path, old, new, message):
    text = FLAT.read_text()
    assert old in text
    done, out = extract(tmp_path, text.replace(old, new, 1))
    assert done.returncode == 1 and message in done.stderr, done.stderr
    assert not out.exists() and "wrote" not in done.stdout


def test_a_missing_file_fails(tmp_path):
    done, out = extract(tmp_path)
    checked = check(out, tmp_path / "absent.spice")
    assert checked.returncode == 1 and "extract_array: error" in checked.stderr
