"""The flow script's report readers on known reports."""
import importlib.util

import pytest

from conftest import ROOT

_spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

STA_LOG = """\
[INFO RCX-0443] 75 nets finished
 time 1ns
 capacitance 1pF
 resistance 1kohm
check_setup begin
check_setup end
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max 3.2162
"""

ROUTE_REPORT = """\
violation type: Short
	srcs: net:_05_ net:T[3]
	bbox = ( 40.32, 51.03 ) - ( 40.56, 51.45 ) on Layer Metal2
violation type: Metal2.MinSpacing
	srcs: net:q[1] net:_07_
	bbox = ( 30.1, 22.68 ) - ( 30.3, 22.9 ) on Layer Metal2
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>finstep_logic</top-cell>
 <items>
{items} </items>
</report-database>
"""

ITEM = """  <item>
   <category>'M1.b'</category>
   <cell>finstep_logic</cell>
   <values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values>
  </item>
"""


def write(path, text):
    path.write_text(text)
    return path


def route_log(tmp_path, *counts):
    lines = [f"[INFO DRT-0199]   Number of violations = {n}." for n in counts]
    return write(tmp_path / "5_2_route.log", "\n".join(lines) + "\n")


def test_slack_of_a_clean_session():
    assert flow.worst_slack(STA_LOG, "max") == pytest.approx(3.2162)


@pytest.mark.parametrize("broken", [
    STA_LOG.replace(" time 1ns", " time 1ps"),
    STA_LOG.replace("check_setup end", "Warning: There are 19 unconstrained endpoints.\ncheck_setup end"),
    STA_LOG.replace("Found 0 unannotated", "Found 3 unannotated"),
    STA_LOG.replace("worst slack max 3.2162", "worst slack max INF"),
    STA_LOG.replace("worst slack max 3.2162", "worst slack max 3.2x"),
    STA_LOG.replace("worst slack max 3.2162\n", ""),
])
def test_slack_refused(broken):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(broken, "max")


def test_slack_of_the_other_side_is_not_read():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(STA_LOG, "min")


def test_route_markers_counted(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", ROUTE_REPORT)
    assert flow.route_violations(report, route_log(tmp_path, 6, 7, 2)) == 2


def test_empty_route_report_is_zero(tmp_path):
    report = write(tmp_path / "5_route_drc.rpt", "")
    assert flow.route_violations(report, route_log(tmp_path, 6, 0)) == 0


@pytest.mark.parametrize("report_text, counts", [
    (ROUTE_REPORT, (0,)),
    ("", (3,)),
    ("routing aborted\n", (0,)),
    ("", ()),
])
def test_route_report_refused(tmp_path, report_text, counts):
    report = write(tmp_path / "5_route_drc.rpt", report_text)
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, route_log(tmp_path, *counts))


def test_missing_route_report(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(tmp_path / "5_route_drc.rpt", route_log(tmp_path, 0))


def deck_log(tmp_path, total):
    return write(tmp_path / "klayout.log", f"Rule M1.b: {total} error(s)\n"
                                           f"Number of DRC errors for maximum rule set: {total}\n")


def test_klayout_markers_counted(tmp_path):
    lyrdb = write(tmp_path / "d.lyrdb", LYRDB.format(items=ITEM * 3))
    assert flow.klayout_violations(lyrdb, deck_log(tmp_path, 3)) == 3


def test_klayout_clean(tmp_path):
    lyrdb = write(tmp_path / "d.lyrdb", LYRDB.format(items=""))
    assert flow.klayout_violations(lyrdb, deck_log(tmp_path, 0)) == 0


def test_klayout_refused(tmp_path):
    clean = write(tmp_path / "clean.lyrdb", LYRDB.format(items=""))
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(clean, deck_log(tmp_path, 2))
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(clean, write(tmp_path / "cut.log", "Rule M1.b: 0 error(s)\n"))
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(write(tmp_path / "cut.lyrdb", "<report-database>\n <items>\n"),
                                deck_log(tmp_path, 0))
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(tmp_path / "none.lyrdb", deck_log(tmp_path, 0))
