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
hemcyc worst_max 1.234500
{max_checks}hemcyc worst_min 0.102200
hemcyc check hold 0.102200 phase[2]$_DFF_PN0_/Q phase[3]$_DFF_PN0_/D
hemcyc check output_hold 0.250000 p_n[4]$_DFF_PN1_/Q p_n[4]
hemcyc check removal {removal} tap2_reset[1]$_DFF_PN0_/Q p_n[0]$_DFF_PN1_/SET_B
hemcyc cells 961
hemcyc core_area 34584.3
"""

MAX_CHECKS = [
    "hemcyc check output_setup 1.234500 w_n[3]$_DFF_NN0_/Q w_n[3]\n",
    "hemcyc check setup 2.500000 phase[1]$_DFF_PN0_/Q w_n[9]$_DFF_NN0_/D\n",
    "hemcyc check recovery 20.100000 rst_n tap2_reset[0]$_DFF_PN0_/RESET_B\n",
]


def sta_log(setup="", max_checks=MAX_CHECKS, removal="0.300000"):
    return STA_LOG.format(setup=setup, max_checks="".join(max_checks), removal=removal)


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


@pytest.mark.parametrize("order", [1, -1])
def test_sta_figures_take_the_worst_of_each_check(order):
    figures = ctrl_flow.sta_figures(sta_log(max_checks=MAX_CHECKS[::order]), "fast")
    checks = figures["checks"]
    assert checks["setup"] == (1.2345, "output_setup", "w_n[3]$_DFF_NN0_/Q", "w_n[3]")
    assert checks["recovery"][:2] == (20.1, "recovery")
    assert checks["hold"] == (0.1022, "hold", "phase[2]$_DFF_PN0_/Q", "phase[3]$_DFF_PN0_/D")
    assert checks["removal"][0] == 0.3
    assert figures["cells"] == 961
    assert figures["core_area"] == 34584.3


def test_negative_removal_is_the_worst_min():
    log = sta_log(removal="-0.050000").replace("worst_min 0.102200", "worst_min -0.050000")
    assert ctrl_flow.sta_figures(log, "slow")["checks"]["removal"][0] == -0.05


def test_worst_slack_outside_the_checks_read_fails():
    with pytest.raises(ctrl_flow.FlowError, match="worst min slack"):
        ctrl_flow.sta_figures(sta_log(removal="-0.050000"), "slow")


def test_missing_recovery_fails():
    with pytest.raises(ctrl_flow.FlowError, match="no recovery check"):
        ctrl_flow.sta_figures(sta_log(max_checks=MAX_CHECKS[:2]), "slow")


def test_unknown_check_fails():
    extra = MAX_CHECKS + ["hemcyc check latch_setup 3.000000 a/Q b/D\n"]
    with pytest.raises(ctrl_flow.FlowError, match="latch_setup"):
        ctrl_flow.sta_figures(sta_log(max_checks=extra), "slow")


def test_short_check_line_fails():
    with pytest.raises(ctrl_flow.FlowError, match="unparsed"):
        ctrl_flow.sta_figures(sta_log(max_checks=MAX_CHECKS + ["hemcyc check setup 3.0 a/Q\n"]), "slow")


def test_unconstrained_endpoint_fails():
    log = sta_log(setup="Warning: There is 1 unconstrained endpoint.\n  w_n[3]\n")
    with pytest.raises(ctrl_flow.FlowError, match="not clean"):
        ctrl_flow.sta_figures(log, "slow")


@pytest.mark.parametrize("removal", ["INF", "nan", "1e+30", "0.1?"])
def test_untimed_or_unparsed_slack_fails(removal):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.sta_figures(sta_log(removal=removal), "slow")
