"""Switch words of the column, from its phase table.

    phase_pwl.py word                 static bits from the parameters wlo and whi (bits 0-15, 16-31)
    phase_pwl.py pwl PHASE[:N] ...    PWL sources for a sequence of phases, N clocks each
    phase_pwl.py pwl --prefix P ...   the same on nodes named P followed by the plain name
    phase_pwl.py select PARAM A B     the plain nodes from nodes A... where PARAM is set, else B...
    phase_pwl.py sv                   the controller's table (rtl/hemcyc_phases.svh)
    phase_pwl.py taps                 tap1 and tap2 as unit pulses after a clock edge at clk_first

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
    "phb": "sr a1x b1o a3x b3z r1c q1o r2c q2o",
    "phc": "a1c b1o a2s b2o a3c b3z a4s b4z r1c q1o r2c q2o",
}

# free-plate switches open at tap1, summing-plate switches at the edge
FREE = [name for name in NAMES if name[0] in "bq"]

# the controller's three instants after a rising edge: its bridges' lag, and tap1 and tap2 at the
# delays that the benches give them at every corner, inside the column's timing requirement
# (tap1 0.3 to 0.6 ns after clk, tap2 0.3 to 0.6 ns after tap1)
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
    """ngspice's alterparam reads integers as 32-bit signed, so the word is split in halves."""
    lines = []
    for bit in range(32):
        half, place = ("wlo", bit) if bit < 16 else ("whi", bit - 16)
        lines.append(f"vsw{bit} sw{bit} 0 {{vdd*(floor({half}/{2 ** place})-2*floor({half}/{2 ** (place + 1)}))}}")
    # rf sits at xr for the operating point and toggles in a transient while xr is set, as in idle
    opening = FIRST_EDGE + LAG + TAP1
    width = PERIOD + TAP2 - TAP1 - EDGE
    lines.append(f"vrf rf 0 pulse({{vdd*(wlo-2*floor(wlo/2))}} 0 {opening:.4g} {EDGE:.4g} {EDGE:.4g} "
                 f"{width:.4g} {2 * PERIOD:.4g})")
    return lines


def instant(name, closing):
    """Delay after the summing plates' step: openings of free plates at tap1, closings and cmp_en at tap2."""
    if closing or name == "cmp_en":
        return TAP2
    return TAP1 if name in FREE or name == "rf" else 0.0


def control_nodes():
    return [f"sw{bit}" for bit in range(len(NAMES))] + ["rf", "cmp_en"]


def select_sources(param, when_set, when_clear):
    return [f"b{node} {node} 0 v={{{param}}} > 0.5 ? v({when_set}{node}) : v({when_clear}{node})"
            for node in control_nodes()]


def pwl_sources(sequence, prefix=""):
    clocks = steps(sequence)
    levels = {name: [word(phase) >> bit & 1 for phase, _, _ in clocks] for bit, name in enumerate(NAMES)}
    levels["rf"] = [refresh for _, _, refresh in clocks]
    levels["cmp_en"] = [int(first and phase[:3] in ("ph3", "phc")) for phase, first, _ in clocks]
    nodes = {name: f"sw{bit}" for bit, name in enumerate(NAMES)}
    nodes.update(rf="rf", cmp_en="cmp_en")
    lines = []
    for name, values in levels.items():
        points = [f"0 {{{values[0]}*vdd}}"]
        for step in range(1, len(values)):
            if values[step] != values[step - 1]:
                start = FIRST_EDGE + (step - 1) * PERIOD + LAG + instant(name, values[step])
                points += [f"{start:.5g} {{{values[step - 1]}*vdd}}", f"{start + EDGE:.5g} {{{values[step]}*vdd}}"]
        node = prefix + nodes[name]
        lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
    return lines


def tap_sources():
    """tap1 and tap2 as the array's edge gives them: copies of the clock, delayed, as unit pulses on
    tap1_unit and tap2_unit. The bench sets clk_first, the start of its clock's first rising edge, and
    scales them to its supply; tap1_delay and tap2_delay may be set again after the include."""
    lines = [f".param tap1_delay={TAP1 * 1e9:.4g}n tap2_delay={TAP2 * 1e9:.4g}n"]
    for tap in ("tap1", "tap2"):
        lines.append(f"v{tap}_unit {tap}_unit 0 pulse(0 1 {{clk_first+{tap}_delay}} {EDGE:.4g} {EDGE:.4g} "
                     f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})")
    return lines


def sv_table():
    lines = ["// generated by benches/phase_pwl.py sv from its phase table, remade by make rtl/hemcyc_phases.svh", ""]
    names = ", ".join(name.upper() for name in PHASES)
    lines += [f"typedef enum logic [3:0] {{{names}}} phase_t;", ""]
    lines.append("// switch bits")
    for bit, name in enumerate(NAMES):
        lines.append(f"localparam logic [31:0] {name.upper():3} = 32'd1 << {bit};")
    lines += ["", "// free-plate switches, which open at tap1"]
    lines.append(f"localparam logic [31:0] FREE_PLATES = {' | '.join(name.upper() for name in FREE)};")
    lines += ["", "// closed switches of each phase, vr1 and vr2 standing for the VR switches of C1 and C2"]
    lines.append("function automatic logic [31:0] table_word(phase_t phase, logic [31:0] vr1, logic [31:0] vr2);")
    lines.append("  case (phase)")
    for phase, switches in list(PHASES.items())[1:] + [("idle", PHASES["idle"])]:
        terms = [switch.upper().replace("B1@", "vr1").replace("B2@", "vr2") for switch in switches.split()]
        label = "default" if phase == "idle" else phase.upper()
        lines.append(f"    {label + ':':8} return {' | '.join(terms)};")
    lines += ["  endcase", "endfunction"]
    return lines


def main(arguments):
    if arguments == ["word"]:
        lines = static_sources()
    elif arguments[:2] == ["pwl", "--prefix"] and len(arguments) > 3:
        lines = pwl_sources(arguments[3:], arguments[2])
    elif arguments[:1] == ["pwl"] and len(arguments) > 1:
        lines = pwl_sources(arguments[1:])
    elif arguments[:1] == ["select"] and len(arguments) == 4:
        lines = select_sources(*arguments[1:])
    elif arguments == ["taps"]:
        lines = tap_sources()
    elif arguments == ["sv"]:
        print("\n".join(sv_table()))
        return
    else:
        raise SystemExit(__doc__)
    print("* generated by benches/phase_pwl.py " + " ".join(arguments))
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
