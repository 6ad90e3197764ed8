"""Order of the switch edges and glitches of the switch gates in a run of benches/edges.sp.

edges.txt is ngspice wrdata with one scale column and a header of vector names. Every level is
read against half the supply (SIGNOFF_VDD).

Each bit's logic is P & (W | ~edge), the edge being clk for a summing plate and tap1 for a free
plate and rf, with every input taken at its port crossing. The island switch i24 is a summing plate
whose W and P are decoded from the lines of b2o, b4z and a4c. A gate crossing follows the logic when
it is the gate's first crossing the logic's new way after the bit's latest logic change, and comes
at most ALLOWANCE after that change or LEAD before it (a gate may switch before its input's middle).
Every other crossing is a glitch. A switch opens when the last of its gates has crossed going off,
and closes when the first has crossed going on. rf counts with the free plates.
"""

import bisect
import os
import pathlib
import sys
from typing import NamedTuple

import phase_pwl

ALLOWANCE = 2e-9
LEAD = 0.1e-9


class EdgesError(Exception):
    pass


def vector_name(label):
    name = label.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.removeprefix("xsw.")


def read_run(path):
    """(times, {name: values}) from a wrdata file with wr_singlescale and wr_vecnames."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise EdgesError(f"{path}: empty")
    names = [vector_name(label) for label in lines[0].split()]
    if len(names) < 2 or names[0] != "time" or len(set(names)) != len(names):
        raise EdgesError(f"{path}: header is not a time and distinct vectors")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise EdgesError(f"{path}:{number}: expected {len(names)} columns, got {len(words)}")
        try:
            row = [float(word) for word in words]
        except ValueError as problem:
            raise EdgesError(f"{path}:{number}: {problem}") from None
        if any(value != value or abs(value) == float("inf") for value in row):
            raise EdgesError(f"{path}:{number}: not a finite number")
        if rows and row[0] < rows[-1][0]:
            raise EdgesError(f"{path}:{number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise EdgesError(f"{path}: too few rows")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return columns.pop("time"), columns


def crossings(times, values, level):
    """(time, rising) for every crossing of LEVEL, interpolated."""
    result = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level) != (after < level):
            share = (level - before) / (after - before)
            result.append((times[index - 1] + share * (times[index] - times[index - 1]), after >= level))
    return result


class Switch(NamedTuple):
    name: str
    w_lines: tuple  # (line, whether the logic needs it low)
    p_lines: tuple
    edge: str
    gates: list  # (gate, on when high)
    summing: bool


def switches():
    result = []
    for bit, name in enumerate(phase_pwl.NAMES):
        free = name in phase_pwl.FREE
        gates = [(f"gn_{name}", True)] + ([(f"gp_{name}", False)] if free or name == "xr" else [])
        result.append(Switch(name, ((f"wn{bit}", True),), ((f"pn{bit}", True),), "tap1" if free else "clk", gates, not free))
    result.append(Switch("rf", (("rfwn", True),), (("rfpn", True),), "tap1", [("rs", True), ("rsb", False)], False))
    island = [(phase_pwl.NAMES.index(name), True) for name in phase_pwl.ISLAND_JOINED]
    island.append((phase_pwl.NAMES.index(phase_pwl.ISLAND_APART), False))
    result.append(Switch("i24", tuple((f"wn{bit}", low) for bit, low in island), tuple((f"pn{bit}", low) for bit, low in island),
                         "clk", [("gn_i24", True)], True))
    return result


def logic_changes(times, columns, switch, level):
    """The switch's logic at the start and its changes, (time, on), from the crossings of its inputs."""
    lines = [line for line, _ in switch.w_lines + switch.p_lines] + [switch.edge]
    state = {line: columns[line][0] >= level for line in lines}
    events = [(time, line, rising) for line in lines for time, rising in crossings(times, columns[line], level)]

    def logic():
        w = all(state[line] != low for line, low in switch.w_lines)
        p = all(state[line] != low for line, low in switch.p_lines)
        return p and (w or not state[switch.edge])

    start = on = logic()
    changes = []
    for time, line, high in sorted(events):
        state[line] = high
        if logic() != on:
            on = logic()
            changes.append((time, on))
    return start, changes


def follow(changes, gate_crossings):
    """Crossings that the changes call for, {change index: time}, and the rest, [(time, on)]."""
    change_times = [time for time, _ in changes]
    matched, glitches = {}, []
    for time, on in gate_crossings:
        index = bisect.bisect_right(change_times, time + LEAD) - 1
        if (index >= 0 and index not in matched and changes[index][1] == on
                and -LEAD <= time - changes[index][0] <= ALLOWANCE):
            matched[index] = time
        else:
            glitches.append((time, on))
    return matched, glitches


def phase_names():
    names = {}
    for phase in phase_pwl.PHASES:
        for variant in ([phase + vr for vr in "pnz"] if phase in ("ph5", "ph6") else [phase]):
            names[phase_pwl.word(variant)] = variant
    return names


def word_at(times, columns, time, level):
    index = min(bisect.bisect_left(times, time), len(times) - 1)
    return sum(1 << bit for bit in range(len(phase_pwl.NAMES)) if columns[f"pn{bit}"][index] < level)


def analyse(times, columns, supply):
    """Least summing-to-free and opening-to-closing times, their descriptions and the glitches."""
    level = supply / 2
    needed = ["clk", "tap1"] + [line for switch in switches() for line, _ in switch.w_lines + switch.p_lines]
    needed += [gate for switch in switches() for gate, _ in switch.gates]
    missing = [name for name in needed if name not in columns]
    if missing:
        raise EdgesError(f"the run lacks {', '.join(missing)}")
    clock_edges = [time for time, rising in crossings(times, columns["clk"], level) if rising]
    if len(clock_edges) < 2:
        raise EdgesError("fewer than two clock edges in the run")

    glitches = []
    events = {}
    for switch in switches():
        start, changes = logic_changes(times, columns, switch, level)
        moments = [[] for _ in changes]
        for gate, on_high in switch.gates:
            if ((columns[gate][0] >= level) == on_high) != start:
                raise EdgesError(f"{gate} starts {'off' if start else 'on'} while its logic is {'on' if start else 'off'}")
            gate_crossings = [(time, rising == on_high) for time, rising in crossings(times, columns[gate], level)]
            matched, extra = follow(changes, gate_crossings)
            glitches += [(time, gate, on) for time, on in extra]
            for index, (time, on) in enumerate(changes):
                if index not in matched:
                    raise EdgesError(f"{gate} does not go {'on' if on else 'off'} after its logic at {time * 1e9:.3f} ns")
                moments[index].append(matched[index])
        for (time, on), gate_times in zip(changes, moments):
            edge = bisect.bisect_right(clock_edges, time) - 1
            moment = min(gate_times) if on else max(gate_times)
            kind = "closing" if on else "summing" if switch.summing else "free"
            events.setdefault(edge, []).append((moment, kind, switch.name))

    for name in [switch.name for switch in switches()]:
        for kind in ("opening", "closing"):
            if not any(event[2] == name and (event[1] == "closing") == (kind == "closing")
                       for group in events.values() for event in group):
                raise EdgesError(f"no {kind} of {name} in the run")

    names = phase_names()
    summing_to_free = to_closing = None
    for edge, group in sorted(events.items()):
        if edge < 0:
            raise EdgesError(f"a switch moves before the first clock edge, at {min(group)[0] * 1e9:.3f} ns")
        after = clock_edges[edge + 1] if edge + 1 < len(clock_edges) else times[-1]
        label = " to ".join(names.get(word, f"{word:08x}") for word in
                            (word_at(times, columns, clock_edges[edge], level), word_at(times, columns, after, level)))
        summing = [event for event in group if event[1] == "summing"]
        free = [event for event in group if event[1] == "free"]
        closing = [event for event in group if event[1] == "closing"]
        if summing and free:
            first, last = min(free), max(summing)
            candidate = (first[0] - last[0], f"{label}, {last[2]} opens at {last[0] * 1e9:.3f} ns, {first[2]} at {first[0] * 1e9:.3f} ns")
            if summing_to_free is None or candidate[0] < summing_to_free[0]:
                summing_to_free = candidate
        if closing and (free or summing):
            first, last = min(closing), max(free or summing)
            candidate = (first[0] - last[0], f"{label}, {last[2]} opens at {last[0] * 1e9:.3f} ns, {first[2]} closes at {first[0] * 1e9:.3f} ns")
            if to_closing is None or candidate[0] < to_closing[0]:
                to_closing = candidate
    if summing_to_free is None or to_closing is None:
        raise EdgesError("no clock edge opens both kinds of plate, or none opens and closes")
    return summing_to_free, to_closing, sorted(glitches)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise EdgesError(f"missing or bad run parameter: {error}") from None
    times, columns = read_run(folder / "edges.txt")
    summing_to_free, to_closing, glitches = analyse(times, columns, supply)
    print(f"summing plate to free plate: {summing_to_free[1]}")
    print(f"order_ns = {summing_to_free[0] * 1e9:.4f}")
    print(f"opening to closing: {to_closing[1]}")
    print(f"order_ns = {to_closing[0] * 1e9:.4f}")
    for time, gate, on in glitches[:20]:
        print(f"glitch: {gate} goes {'on' if on else 'off'} at {time * 1e9:.3f} ns")
    print(f"glitches = {len(glitches)}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, EdgesError) as error:
        sys.exit(f"edges: {error}")
