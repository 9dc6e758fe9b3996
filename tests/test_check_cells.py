"""The kit-cell lists of the sign-off configuration against the netlists."""
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "check_cells.py"


def check(tmp_path, library, bench):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = {library!r}\n\n[[bench]]\nname = "wideband"\ncell = {bench!r}\n'
                      .replace("'", '"'))
    cells = tmp_path / "logic.cells"
    cells.write_text("sg13g2_inv_1\nsg13g2_dfrbpq_1\n")
    level = tmp_path / "core.spice"
    level.write_text(".subckt core A Y VDD VSS\nXbuf Y A VDD VSS sg13g2_buf_16\n.ends\n")
    return subprocess.run([sys.executable, str(SCRIPT), "--config", str(config), "--cells", str(cells),
                           "--spice", str(level)], capture_output=True, text=True)


def test_equal_lists_pass(tmp_path):
    cells = ["cs_array", "sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_buf_16"]
    done = check(tmp_path, cells, cells)
    assert done.returncode == 0, done.stderr
    assert "kit_cells = 3" in done.stdout


def test_a_cell_missing_from_the_bench_fails(tmp_path):
    done = check(tmp_path, ["sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_buf_16"],
                 ["cs_array", "sg13g2_inv_1", "sg13g2_buf_16"])
    assert done.returncode == 1
    assert "bench wideband cell lacks sg13g2_dfrbpq_1" in done.stderr


def test_an_unused_cell_fails(tmp_path):
    extra = ["sg13g2_inv_1", "sg13g2_dfrbpq_1", "sg13g2_buf_16", "sg13g2_nor2_1"]
    done = check(tmp_path, extra, extra[:3])
    assert done.returncode == 1
    assert "[library] cells names sg13g2_nor2_1, which no netlist uses" in done.stderr


def test_missing_netlist_cells_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--cells", str(tmp_path / "none.cells")],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "error" in done.stderr and done.stdout == ""
