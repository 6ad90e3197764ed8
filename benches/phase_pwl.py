"""Switch words of the column, from its phase table.

    phase_pwl.py word                 static bits from the parameters wlo and whi (bits 0-15, 16-31)
    phase_pwl.py pwl PHASE[:N] ...    PWL sources for a sequence of phases, N clocks each
    phase_pwl.py pwl --prefix P ...   the same on nodes named P followed by the plain name
    phase_pwl.py pwl --p-move NAME ...  P's moves at the parameter NAME after each clock edge
    phase_pwl.py select PARAM A B     the plain nodes from nodes A... where PARAM is set, else B...
    phase_pwl.py sv                   the controller's table (rtl/hemcyc_phases.svh)
    phase_pwl.py edges PHASE[:N] ...  clk, tap1 and the lines at an end of the timing requirement (late=0|1)
    phase_pwl.py taps                 clk, tap1 and tap2 as unit pulses from a clock edge at clk_first

PH5 and PH6 take VR from a suffix: ph5p, ph5n, ph5z.
"""

import sys

NAMES = ("xr sr a1x a1c b1i b1o b1p b1n b1z a2s a2c b2i b2o b2p b2n b2z "
         "a3x a3c b3o b3z a4s a4c b4o b4z r1x r1c q1o q1z r2s r2c q2o q2z").split()

PHASES = {
    "idle": "xr sr a1c b1z a2c b2z a3c b3z a4c b4z r1c q1z r2c q2z",
    "ph1": "xr sr a1c b1i a2c b2i a3c b3z a4c b4z r1c q1z r2c q2z",
    "ph2": "sr a1x b1o a2c b2i a3c b3z a4c b4z r1c q1o r2c q2o",
    "ph3": "a1c b1o a2s b2o a3c b3z a4c b4z r1c q1o r2c q2o",
    "ph4": "xr sr a3c b3z a4c b4z",
    "ph5": "sr a1x b1@ a3x b3o a4c b4z",
    "ph6": "a1c b1z a2s b2@ a4s b4o",
    "ph7": "xr sr a1c b1z a2c b2z",
    "ph8": "sr a1c b1z a2c b2z r1x q1o",
    "ph9": "a1c b1o a2c b2o r1c q1z r2s q2o",
    "pha": "xr sr r1c q1z r2c q2z",
    "phb": "sr a1x b1o b2o a3x b3z b4z r1c q1o r2c q2o",
    "phc": "a1c b1o a2s b2o a3c b3z a4s b4z r1c q1o r2c q2o",
}

# free-plate switches open at tap1, summing-plate switches at the edge
FREE = [name for name in NAMES if name[0] in "bq"]

# i24 joins the summing plates of C2 and C4. It is no bit of the word: swnet decodes it from the
# lines of the bits named here, closed where the first are closed and the last is open.
ISLAND_JOINED, ISLAND_APART = ("b2o", "b4z"), "a4c"


def island_closed(phase):
    switches = closed(phase)
    return all(name in switches for name in ISLAND_JOINED) and ISLAND_APART not in switches

# The controller's lines, complemented (wn, pn, rfwn, rfpn), after a rising edge: P at tap2's rise
# plus the bridges' lag, and W half a period earlier, at tap2's fall. tap1 and tap2 sit at the
# delays that the benches give them at every corner, inside the column's timing requirement (tap1
# 0.3 to 0.6 ns after clk, tap2 0.3 to 0.6 ns after tap1).
PERIOD, FIRST_EDGE, EDGE = 50e-9, 25e-9, 0.2e-9
LAG, TAP1, TAP2 = 0.5e-9, 0.42e-9, 0.82e-9


def closed(phase):
    name, vr = (phase[:3], phase[3:] or "z") if phase[:3] in ("ph5", "ph6") else (phase, "")
    if name not in PHASES or vr not in ("", "p", "n", "z"):
        raise SystemExit(f"phase_pwl: unknown phase {phase}")
    return {switch.replace("@", vr) for switch in PHASES[name].split()}


def word(phase):
    return sum(1 << NAMES.index(switch) for switch in closed(phase))


def steps(sequence):
    """One (phase, first clock of the phase, rf) tuple a clock."""
    result = []
    refresh = 0
    for item in sequence:
        phase, _, count = item.partition(":")
        closed(phase)
        for index in range(int(count or 1)):
            # rf toggles every clock in idle and follows the reset phases in a conversion
            refresh = 1 - refresh if phase == "idle" else word(phase) & 1
            result.append((phase, index == 0, refresh))
    return result


def static_sources():
    """W and P alike, so the drivers follow P whatever clk and tap1 do. ngspice's alterparam reads
    integers as 32-bit signed, so the word is split in halves."""
    lines = []
    for bit in range(32):
        half, place = ("wlo", bit) if bit < 16 else ("whi", bit - 16)
        level = f"{{vdd*(1-floor({half}/{2 ** place})+2*floor({half}/{2 ** (place + 1)}))}}"
        lines += [f"vwn{bit} wn{bit} 0 {level}", f"vpn{bit} pn{bit} 0 {level}"]
    # rf sits at xr for the operating point and toggles in a transient while xr is set, as in idle,
    # opening at tap1 and closing at P's move after tap2
    opening = FIRST_EDGE + LAG + TAP1
    width = PERIOD + TAP2 - TAP1 - EDGE
    for node in ("rfwn", "rfpn"):
        lines.append(f"v{node} {node} 0 pulse({{vdd*(1-wlo+2*floor(wlo/2))}} {{vdd}} {opening:.4g} {EDGE:.4g} "
                     f"{EDGE:.4g} {width:.4g} {2 * PERIOD:.4g})")
    return lines


def moves(line):
    """Time of a line's move into the clock that begins at FIRST_EDGE: W and rfw at tap2's fall half
    a period before it, P, rfp and cmp_en at tap2's rise."""
    ahead = PERIOD / 2 if line[0] == "w" or line == "rfwn" else 0.0
    return FIRST_EDGE - ahead + TAP2 + LAG


def control_nodes():
    return [f"{kind}{bit}" for kind in ("wn", "pn") for bit in range(len(NAMES))] + ["rfwn", "rfpn", "cmp_en"]


def select_sources(param, when_set, when_clear):
    return [f"b{node} {node} 0 v={{{param}}} > 0.5 ? v({when_set}{node}) : v({when_clear}{node})"
            for node in control_nodes()]


def line_levels(clocks):
    """Each complemented line's level a clock, W and P alike, since W leads P only in time."""
    levels = {}
    for bit in range(len(NAMES)):
        levels[f"wn{bit}"] = levels[f"pn{bit}"] = [1 - (word(phase) >> bit & 1) for phase, _, _ in clocks]
    levels["rfwn"] = levels["rfpn"] = [1 - refresh for _, _, refresh in clocks]
    return levels


def pwl_sources(sequence, prefix="", p_move=None):
    """With p_move, the P lines move at that parameter after each rising edge, the benches' own delay
    by default, so a bench can put them at either end of the timing requirement."""
    clocks = steps(sequence)
    levels = line_levels(clocks)
    levels["cmp_en"] = [int(first and phase[:3] in ("ph3", "phc")) for phase, first, _ in clocks]
    lines = [f".param {p_move}={(TAP2 + LAG) * 1e9:.4g}n"] if p_move else []
    for node, values in levels.items():
        points = [f"0 {{{values[0]}*vdd}}"]
        for step in range(1, len(values)):
            if values[step] != values[step - 1]:
                if p_move and node.startswith(("pn", "rfpn")):
                    edge = FIRST_EDGE + (step - 1) * PERIOD
                    start, end = f"{{{edge:.5g}+{p_move}}}", f"{{{edge + EDGE:.5g}+{p_move}}}"
                else:
                    time = moves(node) + (step - 1) * PERIOD
                    start, end = f"{time:.5g}", f"{time + EDGE:.5g}"
                points += [f"{start} {{{values[step - 1]}*vdd}}", f"{end} {{{values[step]}*vdd}}"]
        lines.append(f"v{prefix}{node} {prefix}{node} 0 pwl({' '.join(points)})")
    return lines


def tap_sources():
    """clk, and tap1 and tap2 as the array's edge gives them, delayed copies of the clock, as unit
    pulses on clk_unit, tap1_unit and tap2_unit. The bench sets clk_first, the start of its clock's
    first rising edge, and scales them to its supply; tap1_delay and tap2_delay may be set again
    after the include."""
    lines = [f".param tap1_delay={TAP1 * 1e9:.4g}n tap2_delay={TAP2 * 1e9:.4g}n"]
    for name, delay in (("clk", "0"), ("tap1", "tap1_delay"), ("tap2", "tap2_delay")):
        lines.append(f"v{name}_unit {name}_unit 0 pulse(0 1 {{clk_first+{delay}}} {EDGE:.4g} {EDGE:.4g} "
                     f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})")
    return lines


# ends of the column's timing requirement, (early, late) from the rising clock edge that a move
# serves: tap1's rise, W's move (0.4 ns after tap1's fall, or 1 ns before clk's rise) and P's move
# (0.5 ns after tap1's rise, or settled 2 ns after tap2's latest rise, 1.2 ns after clk)
REQUIREMENT_ENDS = {
    "tap1": (0.3e-9, 0.6e-9),
    "w": (0.3e-9 + 0.4e-9 - PERIOD / 2, -1e-9),
    "p": (0.3e-9 + 0.5e-9, 1.2e-9 + 2e-9 - EDGE),
}


def edge_sources(sequence):
    """clk, tap1 and the complemented lines for the edge bench, each move at the early end of the
    timing requirement when the parameter late is 0 and at the late end when it is 1. The control
    language reads the run's length from edges_stop."""
    clocks = steps(sequence)

    def instant(kind, edge, after=0.0):
        early, late = (FIRST_EDGE + (edge - 1) * PERIOD + after + end for end in REQUIREMENT_ENDS[kind])
        return f"{{{early:.9g}+late*{late - early:.9g}}}"

    lines = [f"vclk clk 0 pulse(0 {{vdd}} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
             f"vtap1 tap1 0 pulse(0 {{vdd}} {instant('tap1', 1)} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})"]
    for node, values in line_levels(clocks).items():
        kind = "w" if node.startswith(("wn", "rfwn")) else "p"
        points = [f"0 {{{values[0]}*vdd}}"]
        for edge in range(1, len(values)):
            if values[edge] != values[edge - 1]:
                points += [f"{instant(kind, edge)} {{{values[edge - 1]}*vdd}}",
                           f"{instant(kind, edge, EDGE)} {{{values[edge]}*vdd}}"]
        lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
    lines.append(f".csparam edges_stop={FIRST_EDGE + (len(clocks) - 1) * PERIOD + PERIOD / 2 + 2e-9:.9g}")
    return lines


def sv_table():
    lines = ["// generated by benches/phase_pwl.py sv from its phase table, remade by make rtl/hemcyc_phases.svh", ""]
    names = ", ".join(name.upper() for name in PHASES)
    lines += [f"typedef enum logic [3:0] {{{names}}} phase_t;", ""]
    lines.append("// switch bits")
    for bit, name in enumerate(NAMES):
        lines.append(f"localparam logic [31:0] {name.upper():3} = 32'd1 << {bit};")
    lines += ["", "// closed switches of each phase, vr1 and vr2 standing for the VR switches of C1 and C2"]
    lines.append("function automatic logic [31:0] table_word(phase_t phase, logic [31:0] vr1, logic [31:0] vr2);")
    lines.append("  case (phase)")
    for phase, switches in list(PHASES.items())[1:] + [("idle", PHASES["idle"])]:
        terms = [switch.upper().replace("B1@", "vr1").replace("B2@", "vr2") for switch in switches.split()]
        label = "default" if phase == "idle" else phase.upper()
        lines.append(f"    {label + ':':8} return {' | '.join(terms)};")
    lines += ["  endcase", "endfunction"]
    return lines


def main(given):
    arguments, options = list(given), {}
    while arguments[:1] == ["pwl"] and len(arguments) > 3 and arguments[1] in ("--prefix", "--p-move"):
        options[arguments[1]] = arguments[2]
        arguments = arguments[:1] + arguments[3:]
    if arguments == ["word"]:
        lines = static_sources()
    elif arguments[:1] == ["pwl"] and len(arguments) > 1:
        lines = pwl_sources(arguments[1:], options.get("--prefix", ""), options.get("--p-move"))
    elif arguments[:1] == ["select"] and len(arguments) == 4:
        lines = select_sources(*arguments[1:])
    elif arguments == ["taps"]:
        lines = tap_sources()
    elif arguments[:1] == ["edges"] and len(arguments) > 1:
        lines = edge_sources(arguments[1:])
    elif arguments == ["sv"]:
        print("\n".join(sv_table()))
        return
    else:
        raise SystemExit(__doc__)
    print("* generated by benches/phase_pwl.py " + " ".join(given))
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
