import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "flow"))
import ctrl_flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = {last}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
"""

STA_LOG = """\
check_setup:
{setup}end check_setup
hemcyc setup -0.1234
hemcyc setup_path word[3]$_DFF_PN0_/Q sw[3]
hemcyc hold {hold}
hemcyc hold_path phase[2]$_DFF_PN0_/Q phase[9]$_DFF_PN0_/D
hemcyc cells 961
hemcyc core_area 34584.3
"""


def routed(tmp_path, last=2, nets=0, pins=1, listed=2, antenna=True):
    flow = ctrl_flow.Flow(tmp_path)
    flow.logs.mkdir(parents=True)
    flow.reports.mkdir(parents=True)
    log = ROUTE_LOG.format(last=last, nets=nets, pins=pins)
    if not antenna:
        log = "".join(line for line in log.splitlines(keepends=True) if "ANT-" not in line)
    (flow.logs / "5_2_route.log").write_text(log)
    (flow.reports / "5_route_drc.rpt").write_text(VIOLATION * listed)
    return flow


def test_violations_take_the_last_counts(tmp_path):
    assert routed(tmp_path).violations() == (2, 0, 1)


def test_violations_disagreeing_with_the_log_fail(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="lists 1 violations and its log 2"):
        routed(tmp_path, listed=1).violations()


def test_missing_antenna_check_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="no antenna check"):
        routed(tmp_path, antenna=False).violations()


LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space or notch = 0.21</description></category>
  <category><name>M2.j/k</name><description>Global Metal2 density [%] = 35.00 .. 60.00</description></category>
  <category><name>M2Fil.h/k</name><description>Metal2 and Metal2:filler coverage ratio [%]</description></category>
 </categories>
 <items>
{items} </items>
</report-database>
"""


def marker(rule):
    return f"  <item><category>'{rule}'</category><values><value>box: (0,0;1,1)</value></values></item>\n"


def test_drc_sets_density_apart():
    text = LYRDB.format(items=marker("M2.b") * 2 + marker("M2.j/k") + marker("M2Fil.h/k") + marker("X.unknown"))
    assert ctrl_flow.drc_markers(text) == (3, 2)


def test_clean_drc():
    assert ctrl_flow.drc_markers(LYRDB.format(items="")) == (0, 0)


def test_broken_drc_report_fails():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_markers("<report-database><categories/></report-database>")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_markers("<report-database")


def test_sta_figures():
    figures = ctrl_flow.sta_figures(STA_LOG.format(setup="", hold="0.1022"), "fast")
    assert figures["setup"] == -0.1234
    assert figures["hold"] == 0.1022
    assert figures["setup_path"] == ("word[3]$_DFF_PN0_/Q", "sw[3]")
    assert figures["cells"] == 961


def test_unconstrained_endpoint_fails():
    log = STA_LOG.format(setup="Warning: There is 1 unconstrained endpoint.\n  sw[3]\n", hold="0.1")
    with pytest.raises(ctrl_flow.FlowError, match="not clean"):
        ctrl_flow.sta_figures(log, "slow")


@pytest.mark.parametrize("hold", ["INF", "nan", "1e+30", "0.1?"])
def test_untimed_or_unparsed_slack_fails(hold):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.sta_figures(STA_LOG.format(setup="", hold=hold), "slow")
