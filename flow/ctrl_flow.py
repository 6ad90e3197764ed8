"""The controller through the kit's stock OpenROAD flow, and its figures.

    python3 flow/ctrl_flow.py     runs in $SIGNOFF_DIR, or in build/flow without it

Slack is read in a session of its own at each corner, with that corner's Liberty alone, because
one session with both corners mixes their clock latencies.
"""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "hemcyc_ctrl.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "hemcyc_ctrl"
CORNERS = ("slow", "fast")

# tracks on the cells' grid (0.48 um sites, 3.78 um rows) from Metal1 to Metal5
MAKE_TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# fill goes in before detailed routing, so that the router's check covers it
PRE_DETAIL_ROUTE = """\
filler_placement $::env(FILL_CELLS)
check_placement
"""

STA = """\
read_db $::env(HEMCYC_ODB)
foreach lib $::env(HEMCYC_LIBS) {
  read_liberty $lib
}
read_sdc $::env(HEMCYC_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HEMCYC_SPEF)

puts "check_setup:"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "end check_setup"

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3

# recovery and removal of the asynchronous resets are timed only with this on
if {!$::sta_recovery_removal_checks_enabled} {
  error "recovery and removal checks are off"
}

# the worst path of each kind of check, read at once because any later search frees the paths
foreach delay {max min} {
  puts "hemcyc worst_$delay [format %.6f [worst_slack -$delay]]"
  set seen {}
  foreach path [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 100000 -endpoint_path_count 1] {
    set role [string map {" " _} [$path check_role]]
    if {$role ni $seen} {
      lappend seen $role
      set start [get_full_name [get_property $path startpoint]]
      set end [get_full_name [get_property $path endpoint]]
      puts "hemcyc check $role [get_property $path slack] $start $end"
    }
  }
}

# cells without fill
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] in {CORE BLOCK}} {
    incr cells
  }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "hemcyc cells $cells"
puts "hemcyc core_area [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"
"""


class FlowError(Exception):
    pass


def run(command, log, cwd, environment=None):
    """Run a command into its log, and fail with the log's tail when it fails."""
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-40:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode} (log {log}):\n{tail}")
    return log.read_text(errors="replace")


def number(pattern, text, what):
    match = re.search(pattern, text, re.MULTILINE)
    if not match:
        raise FlowError(f"no {what} found")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FlowError(f"{what} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {match.group(1)}")
    return value


class Flow:
    def __init__(self, work):
        self.work = work
        self.flow_home = pathlib.Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
        self.make = ["make", f"--file={self.flow_home / 'Makefile'}", f"FLOW_HOME={self.flow_home}",
                     f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1"]
        self.results, self.reports, self.logs = (work / kind / PLATFORM / DESIGN / "base"
                                                 for kind in ("results", "reports", "logs"))

    def run(self):
        """The stock flow from synthesis to the final report, from nothing."""
        # a result left by an earlier run would count as up to date
        for kind in ("results", "reports", "logs", "objects"):
            shutil.rmtree(self.work / kind, ignore_errors=True)
        (self.work / "make_tracks.tcl").write_text(MAKE_TRACKS)
        (self.work / "fastroute.tcl").write_text(FASTROUTE)
        (self.work / "pre_detail_route.tcl").write_text(PRE_DETAIL_ROUTE)

        run([*self.make, "finish"], self.work / "flow.log", self.work)
        run([*self.make, "drc"], self.work / "drc.log", self.work)
        for path in (self.results / "6_final.odb", self.results / "6_final.spef",
                     self.reports / "5_route_drc.rpt", self.logs / "5_2_route.log", self.reports / "6_drc.lyrdb"):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")

    def liberty(self, corner):
        """The Liberty files that the flow read for a corner."""
        name = f"{corner.upper()}_LIB_FILES"
        text = run([*self.make, f"print-{name}"], self.work / f"print_{corner}.log", self.work)
        match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
        if match is None or not match.group(1).split():
            raise FlowError(f"the flow names no {name}")
        files = match.group(1).split()
        for path in files:
            if not pathlib.Path(path).is_file():
                raise FlowError(f"{name} names {path}, which is missing")
        return files

    def violations(self):
        """Violations that the detailed router left, and nets and pins that break the antenna rule."""
        log = (self.logs / "5_2_route.log").read_text()
        counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, re.MULTILINE)
        if not counts:
            raise FlowError("the detailed router's log has no violation count")
        report = (self.reports / "5_route_drc.rpt").read_text()
        routing = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
        if routing != int(counts[-1]):
            raise FlowError(f"the router's report lists {routing} violations and its log {counts[-1]}")

        # the last check of the step comes after every antenna repair
        nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations", log, re.MULTILINE)
        pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations", log, re.MULTILINE)
        if not nets or not pins:
            raise FlowError("the detailed router's log has no antenna check")
        return routing, int(nets[-1]), int(pins[-1])

    def drc(self):
        """Markers of the kit's KLayout deck on the final GDS: those of local rules, and those of
        density and coverage rules, which a block without fill cannot meet."""
        return drc_markers((self.reports / "6_drc.lyrdb").read_text())

    def timing(self, corner):
        """Worst slack of each check at one corner, with that corner's Liberty alone."""
        script = self.work / "sta.tcl"
        script.write_text(STA)
        environment = dict(os.environ, HEMCYC_ODB=str(self.results / "6_final.odb"),
                           HEMCYC_LIBS=" ".join(self.liberty(corner)), HEMCYC_SDC=str(SDC),
                           HEMCYC_SPEF=str(self.results / "6_final.spef"))
        log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                  self.work / f"sta_{corner}.log", self.work, environment)
        return sta_figures(log, corner)


def drc_markers(text):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout report does not parse: {error}") from None
    if database.find("categories") is None or database.find("items") is None:
        raise FlowError("the KLayout report has no rules or no item list")
    about = {category.findtext("name"): category.findtext("description") or ""
             for category in database.iter("category") if category.find("name") is not None}
    local, density = 0, 0
    for item in database.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if re.search(r"density|coverage", about.get(rule, ""), re.IGNORECASE):
            density += 1
        else:
            local += 1
    return local, density


# OpenSTA's check roles, with the output delays' checks under setup and hold
CHECKS = {"setup": "setup", "output_setup": "setup", "recovery": "recovery",
          "hold": "hold", "output_hold": "hold", "removal": "removal"}


def sta_figures(log, corner):
    """Worst slack and path of setup, recovery, hold and removal, cells and core area from the log
    of one timing session."""
    setup = re.search(r"^check_setup:\n(.*?)^end check_setup", log, re.MULTILINE | re.DOTALL)
    if setup is None:
        raise FlowError(f"check_setup did not report at {corner}")
    if setup.group(1).strip():
        raise FlowError(f"check_setup at {corner} is not clean:\n{setup.group(1)}")

    figures = {name: number(rf"^hemcyc {name} (\S+)$", log, f"{name} at {corner}")
               for name in ("worst_max", "worst_min", "cells", "core_area")}
    checks = {}
    for line in re.findall(r"^hemcyc check .*$", log, re.MULTILINE):
        fields = line.split()
        if len(fields) != 6:
            raise FlowError(f"unparsed check at {corner}: {line}")
        role, slack, start, end = fields[2:]
        if role not in CHECKS:
            raise FlowError(f"a {role} check at {corner}, which is neither setup, recovery, hold nor removal")
        slack = number(r"^(.*)$", slack, f"{role} slack at {corner}")
        if abs(slack) > 1e3:
            raise FlowError(f"{role} slack at {corner} is {slack}, so no path was timed")
        check = CHECKS[role]
        if check not in checks or slack < checks[check][0]:
            checks[check] = (slack, role, start, end)
    for check in ("setup", "recovery", "hold", "removal"):
        if check not in checks:
            raise FlowError(f"no {check} check at {corner}")

    # the kinds read must hold the worst path of the whole search
    for delay, kinds in (("max", ("setup", "recovery")), ("min", ("hold", "removal"))):
        worst = min(checks[kind][0] for kind in kinds)
        if abs(worst - figures[f"worst_{delay}"]) > 2e-6:
            raise FlowError(f"worst {delay} slack at {corner} is {figures[f'worst_{delay}']}, "
                            f"but the worst of {' and '.join(kinds)} is {worst}")
    figures["checks"] = checks
    return figures


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow = Flow(work)
    try:
        flow.run()
        routing, nets, pins = flow.violations()
        drc, density = flow.drc()
        corners = {corner: flow.timing(corner) for corner in CORNERS}
    except FlowError as error:
        print(f"ctrl_flow failed: {error}")
        return 1

    print(f"violations below: {routing} left by the detailed router, {nets} nets and {pins} pins that break "
          f"the antenna rule (check_antennas after the router's repair), and {drc} markers of the kit's "
          f"KLayout deck on the GDS")
    print(f"violations = {routing + nets + pins + drc}")
    print("drc_density_markers below: markers of the deck's density and coverage rules, left out of violations "
          "because the block has no fill of its own and the chip's fill answers them")
    print(f"drc_density_markers = {density}")
    for corner in CORNERS:
        for check in ("setup", "recovery", "hold", "removal"):
            slack, role, start, end = corners[corner]["checks"][check]
            print(f"slack_ns below: worst {check} slack at the {corner} corner, routed, 5 % derate, "
                  f"{role.replace('_', ' ')} check from {start} to {end}")
            print(f"slack_ns = {slack:.4f}")
    print(f"cells = {corners['slow']['cells']:.0f}")
    print(f"core_area_um2 = {corners['slow']['core_area']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
