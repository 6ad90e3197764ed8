import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import edges  # noqa: E402
import phase_pwl  # noqa: E402

NS = 1e-9
SUPPLY = 1.2
PERIOD, FIRST_EDGE = 50 * NS, 25 * NS
INPUT_RAMP, GATE_RAMP = 0.2 * NS, 0.04 * NS


def bench_sequence():
    rule = re.search(r"^\$\(BUILD\)/benches/edges.inc:.*\n((?:\t.*\n)+)", (ROOT / "Makefile").read_text(), re.M).group(1)
    return re.search(r"phase_pwl.py edges (.*?) >", rule.replace("\\\n", " "), re.S).group(1).split()


def pwl(start, moves, ramp):
    """Breakpoints of a signal from its start level and (middle of the move, new level) pairs."""
    points, level = [(0.0, start)], start
    for middle, new in sorted(moves):
        points += [(middle - ramp / 2, level), (middle + ramp / 2, new)]
        level = new
    return points


def value(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def write_run(path, sequence=None, tap1=0.3 * NS, w_move=-24.3 * NS, p_move=0.8 * NS, summing=0.2 * NS,
              free=0.4 * NS, closing=0.15 * NS, gp_lag=0.0, late_gate=None, extra=(), drop=()):
    """A run of ideal gates at fixed delays after their inputs' middles. W and P move at w_move and
    p_move from the clock edge that they serve, and the pmos gates of free plates open gp_lag after
    their nmos gates. late_gate maps (gate, edge) to an added delay of its move at that clock edge,
    extra holds (gate, middle, level) moves added to a gate."""
    clocks = phase_pwl.steps(sequence or bench_sequence())
    edge_time = [None] + [FIRST_EDGE + (edge - 1) * PERIOD + INPUT_RAMP / 2 for edge in range(1, len(clocks))]
    stop = edge_time[-1] + PERIOD
    clock = [(time + offset, level) for time in edge_time[1:] for offset, level in ((0, SUPPLY), (PERIOD / 2, 0.0))]
    signals = {"clk": pwl(0.0, clock, INPUT_RAMP), "tap1": pwl(0.0, [(time + tap1, level) for time, level in clock], INPUT_RAMP)}
    late_gate = dict(late_gate or {})

    bits = [(name, f"wn{bit}", f"pn{bit}", [phase_pwl.word(phase) >> bit & 1 for phase, _, _ in clocks])
            for bit, name in enumerate(phase_pwl.NAMES)]
    bits.append(("rf", "rfwn", "rfpn", [refresh for _, _, refresh in clocks]))
    bits.append(("i24", None, None, [int(phase_pwl.island_closed(phase)) for phase, _, _ in clocks]))
    for name, w_line, p_line, closed in bits:
        changes = [edge for edge in range(1, len(clocks)) if closed[edge] != closed[edge - 1]]
        if w_line:
            signals[w_line] = pwl(SUPPLY * (1 - closed[0]), [(edge_time[edge] + w_move, SUPPLY * (1 - closed[edge])) for edge in changes], INPUT_RAMP)
            signals[p_line] = pwl(SUPPLY * (1 - closed[0]), [(edge_time[edge] + p_move, SUPPLY * (1 - closed[edge])) for edge in changes], INPUT_RAMP)
        if name == "rf":
            gates = [("rs", True), ("rsb", False)]
        else:
            gates = [(f"gn_{name}", True)] + ([(f"gp_{name}", False)] if name[0] in "bq" or name == "xr" else [])
        for gate, on_high in gates:
            moves = []
            for edge in changes:
                if closed[edge]:
                    middle = edge_time[edge] + p_move + closing
                elif name[0] in "bq" or name == "rf":
                    middle = edge_time[edge] + tap1 + free + (0 if on_high else gp_lag)
                else:
                    middle = edge_time[edge] + summing
                middle += late_gate.get((gate, edge), 0.0)
                moves.append((middle, SUPPLY * (closed[edge] == on_high)))
            moves += [(middle, level) for moved, middle, level in extra if moved == gate]
            signals[gate] = pwl(SUPPLY * (closed[0] == on_high), moves, GATE_RAMP)

    grid = sorted({time for points in signals.values() for time, _ in points} | {stop})
    names = [name for name in signals if name not in drop]
    labels = ["time"] + [f"v(xsw.{name})" if name[:3] in ("gn_", "gp_") else f"v({name})" for name in names]
    lines = [" ".join(labels)]
    for time in grid:
        lines.append(" ".join([f"{time:.12e}"] + [f"{value(signals[name], time):.9e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")
    return edge_time


def run(folder, supply=str(SUPPLY)):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=supply)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "edges.py")], capture_output=True, text=True, env=environment)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            result.setdefault(name, []).append(float(number))
    return result


def measured(folder, **options):
    write_run(folder / "edges.txt", **options)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    return figures(done.stdout), done.stdout


def edge_start(edge):
    return FIRST_EDGE + (edge - 1) * PERIOD


def edge_of(first, second):
    """The first clock edge of the bench's sequence from phase FIRST into phase SECOND."""
    clocks = phase_pwl.steps(bench_sequence())
    return next(edge for edge in range(1, len(clocks)) if (clocks[edge - 1][0], clocks[edge][0]) == (first, second))


def test_known_delays_at_the_early_end(tmp_path):
    result, _ = measured(tmp_path)
    assert result["order_ns"][0] == pytest.approx(0.3 + 0.4 - 0.2, abs=2e-4)
    assert result["order_ns"][1] == pytest.approx(0.8 + 0.15 - 0.3 - 0.4, abs=2e-4)
    assert result["glitches"] == [0]


def test_known_delays_at_the_late_end(tmp_path):
    result, _ = measured(tmp_path, tap1=0.6 * NS, w_move=-1 * NS, p_move=3 * NS)
    assert result["order_ns"] == pytest.approx([0.6 + 0.4 - 0.2, 3 + 0.15 - 0.6 - 0.4], abs=2e-4)
    assert result["glitches"] == [0]


def test_transmission_gate_opens_with_its_later_gate(tmp_path):
    result, _ = measured(tmp_path, gp_lag=0.1 * NS)
    assert result["order_ns"] == pytest.approx([0.6, 0.15], abs=2e-4)


def test_transmission_gate_closes_with_its_earlier_gate(tmp_path):
    early = {(f"gp_{name}", edge): -0.05 * NS for name in phase_pwl.FREE for edge in range(1, 60)}
    result, _ = measured(tmp_path, late_gate=early)
    assert result["order_ns"] == pytest.approx([0.5, 0.2], abs=2e-4)
    result, _ = measured(tmp_path, late_gate={(gate, edge): 0.05 * NS for gate, edge in early})
    assert result["order_ns"] == pytest.approx([0.5, 0.2], abs=2e-4)


@pytest.mark.parametrize("delays", [(0.12, 0.07), (0.07, 0.12)])
def test_latest_summing_plate_in_either_order(tmp_path, delays):
    """a1x leaves into PH3 beside b2i, and a3x into PH6 beside b1p, b3o."""
    into_ph3, into_ph6 = edge_of("ph2", "ph3"), edge_of("ph5p", "ph6p")
    result, output = measured(tmp_path, late_gate={("gn_a1x", into_ph3): delays[0] * NS, ("gn_a3x", into_ph6): delays[1] * NS})
    assert result["order_ns"][0] == pytest.approx(0.5 - max(delays), abs=2e-4)
    assert ("ph2 to ph3, a1x opens" if delays[0] > delays[1] else "ph5p to ph6p, a3x opens") in output


@pytest.mark.parametrize("delays", [(0.09, 0.04), (0.04, 0.09)])
def test_earliest_closing_in_either_order(tmp_path, delays):
    into_ph2, into_ph4 = edge_of("ph1", "ph2"), edge_of("ph3", "ph4")
    result, output = measured(tmp_path, late_gate={("gn_a1x", into_ph2): -delays[0] * NS, ("gn_xr", into_ph4): -delays[1] * NS,
                                                   ("gp_xr", into_ph4): -delays[1] * NS})
    assert result["order_ns"][1] == pytest.approx(0.25 - max(delays), abs=2e-4)
    assert ("a1x closes" if delays[0] > delays[1] else "xr closes") in output


def test_edge_without_free_plate_takes_the_last_summing_plate(tmp_path):
    """PHB to PHC opens sr, a1x and a3x alone."""
    result, output = measured(tmp_path, late_gate={("gn_a3x", edge_of("phb", "phc")): 0.6 * NS})
    assert result["order_ns"][1] == pytest.approx(0.8 + 0.15 - 0.2 - 0.6, abs=2e-4)
    assert "phb to phc, a3x opens" in output


@pytest.mark.parametrize("name", ["a2s", "i24"])
def test_summing_plate_on_tap1_reads_negative(tmp_path, name):
    """i24 opens as a summing plate too, though its logic is decoded from three bits."""
    moved = {(f"gn_{name}", edge): 0.6 * NS for edge in range(1, 60)}
    result, output = measured(tmp_path, late_gate=moved)
    assert result["order_ns"][0] == pytest.approx(-0.1, abs=2e-4)
    assert f"{name} opens" in output


def test_glitch_on_a_closed_switch_counts_both_crossings(tmp_path):
    blip = edge_start(edge_of("ph2", "ph3")) + 5 * NS
    result, output = measured(tmp_path, extra=[("gn_b3z", blip, 0.0), ("gn_b3z", blip + 0.3 * NS, SUPPLY)])
    assert result["glitches"] == [2]
    assert "gn_b3z goes off" in output and "gn_b3z goes on" in output


def test_bounce_after_an_intended_closing_counts(tmp_path):
    into_ph2 = edge_of("ph1", "ph2")
    closing = edge_start(into_ph2) + INPUT_RAMP / 2 + 0.8 * NS + 0.15 * NS
    result, _ = measured(tmp_path, extra=[("gn_a1x", closing + 0.5 * NS, 0.0), ("gn_a1x", closing + 0.8 * NS, SUPPLY)])
    assert result["glitches"] == [2]


def test_pmos_gate_glitch_counts(tmp_path):
    blip = edge_start(edge_of("idle", "ph1")) + 10 * NS
    result, _ = measured(tmp_path, extra=[("gp_q1z", blip, SUPPLY), ("gp_q1z", blip + 0.2 * NS, 0.0)])
    assert result["glitches"] == [2]


def test_refresh_glitch_counts(tmp_path):
    blip = edge_start(edge_of("ph1", "ph2")) + 10 * NS
    result, _ = measured(tmp_path, extra=[("rs", blip, SUPPLY), ("rs", blip + 0.2 * NS, 0.0)])
    assert result["glitches"] == [2]


def test_gate_that_misses_its_logic_fails(tmp_path):
    write_run(tmp_path / "edges.txt", late_gate={("gn_b1o", edge_of("ph1", "ph2")): 3 * NS})
    done = run(tmp_path)
    assert done.returncode != 0 and "gn_b1o" in done.stderr


def test_sequence_without_every_switch_fails(tmp_path):
    write_run(tmp_path / "edges.txt", sequence=["idle:2", "ph1", "ph2", "ph3", "ph4"])
    done = run(tmp_path)
    assert done.returncode != 0 and "no opening" in done.stderr


def test_missing_garbled_and_short_input_fail(tmp_path):
    write_run(tmp_path / "edges.txt", drop=["gp_b1i"])
    done = run(tmp_path)
    assert done.returncode != 0 and "gp_b1i" in done.stderr
    path = tmp_path / "edges.txt"
    write_run(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100].replace("e", "x", 3)] + lines[101:]) + "\n")
    assert run(tmp_path).returncode != 0
    path.write_text("\n".join(lines[:100] + [lines[100].rsplit(" ", 1)[0]] + lines[101:]) + "\n")
    assert run(tmp_path).returncode != 0
    path.write_text("\n".join(lines[:2]) + "\n")
    assert run(tmp_path).returncode != 0
    path.write_text("")
    assert run(tmp_path).returncode != 0
    path.unlink()
    assert run(tmp_path).returncode != 0
    write_run(path)
    assert run(tmp_path, supply="").returncode != 0


def sources(late):
    """Each line's moves, (middle of the move, new level), from the bench's generator."""
    result = {}
    for line in phase_pwl.edge_sources(bench_sequence()):
        if not line.startswith("v"):
            continue
        name, node, _, shape = line.split(" ", 3)
        numbers = [eval(term.strip("{}").replace("vdd", "1"), {"late": late}) for term in
                   re.findall(r"\{[^}]*\}|[-+.e\d]+", shape[shape.index("(") + 1:-1])]
        if shape.startswith("pulse"):
            result[node] = numbers
        else:
            points = list(zip(numbers[::2], numbers[1::2]))
            result[node] = [((points[i][0] + points[i + 1][0]) / 2, points[i + 1][1]) for i in range(1, len(points) - 1, 2)]
    return result


@pytest.mark.parametrize("late", [0, 1])
def test_generated_lines_sit_at_the_requirement_ends(late):
    lines = sources(late)
    clk, tap1 = lines["clk"], lines["tap1"]
    assert clk[5] == pytest.approx(phase_pwl.PERIOD / 2 - phase_pwl.EDGE) and tap1[3:] == clk[3:]
    delay = tap1[2] - clk[2]
    assert delay == pytest.approx([0.3, 0.6][late] * NS)
    for node, moves in lines.items():
        if node in ("clk", "tap1"):
            continue
        assert moves, node
        for middle, _ in moves:
            edge = FIRST_EDGE + PERIOD * round((middle - FIRST_EDGE) / PERIOD + (0.5 if node[0] == "w" or node == "rfwn" else 0))
            edge += phase_pwl.EDGE / 2
            if node[0] == "w" or node == "rfwn":
                # early: 0.4 ns after tap1's fall, late: 1 ns before clk's rise
                expected = edge - PERIOD / 2 + delay + 0.4 * NS if not late else edge - 1 * NS
            else:
                # early: 0.5 ns after tap1's rise, late: settled 2 ns after tap2's latest rise
                expected = edge + delay + 0.5 * NS if not late else edge + (1.2 + 2) * NS - phase_pwl.EDGE
            assert middle == pytest.approx(expected, abs=1e-13), (node, middle)


def test_bench_sequence_covers_every_switch_and_phase_change():
    clocks = phase_pwl.steps(bench_sequence())
    phases = [phase for phase, _, _ in clocks]
    changes = set(zip(phases, phases[1:]))
    table = ["ph1", "ph2", "ph3", "ph4", "ph5", "ph6", "ph7", "ph8", "ph9", "pha", "phb", "phc"]
    expected = {("idle", "idle"), ("idle", "ph1"), ("phc", "ph4"), ("phc", "ph1"), ("phc", "idle")}
    expected |= {(first, second) for first, second in zip(table, table[1:]) if first not in ("ph4", "ph5", "ph6")}
    expected |= {("ph4", "ph5" + vr) for vr in "pnz"} | {("ph5" + vr, "ph6" + vr) for vr in "pnz"} | {("ph6" + vr, "ph7") for vr in "pnz"}
    assert expected <= changes
    for bit, name in enumerate(phase_pwl.NAMES):
        closed = [phase_pwl.word(phase) >> bit & 1 for phase in phases]
        moves = set(zip(closed, closed[1:]))
        assert (1, 0) in moves and (0, 1) in moves, name
    refresh = [level for _, _, level in clocks]
    assert {(1, 0), (0, 1)} <= set(zip(refresh, refresh[1:]))


def test_crossings_interpolate():
    times = [0.0, 1.0, 2.0, 3.0]
    assert edges.crossings(times, [0.0, 1.2, 1.2, 0.0], 0.6) == [(0.5, True), (2.5, False)]
    assert edges.crossings(times, [0.0, 0.3, 0.9, 0.0], 0.6) == [(1.5, True), (pytest.approx(2 + 1 / 3), False)]


def test_island_glitch_counts(tmp_path):
    """In PH3 b2o and b4z are closed, and only a4c keeps i24 open."""
    blip = edge_start(edge_of("ph2", "ph3")) + 5 * NS
    result, output = measured(tmp_path, extra=[("gn_i24", blip, SUPPLY), ("gn_i24", blip + 0.3 * NS, 0.0)])
    assert result["glitches"] == [2]
    assert "gn_i24 goes on" in output


def test_island_gate_is_required(tmp_path):
    write_run(tmp_path / "edges.txt", drop=("gn_i24",))
    done = run(tmp_path)
    assert done.returncode != 0 and "gn_i24" in done.stderr
