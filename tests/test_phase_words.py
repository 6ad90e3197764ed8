import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import phase_pwl  # noqa: E402


def test_ota_pm_words_follow_the_phase_table():
    deck = (ROOT / "benches" / "ota_pm.sp").read_text()
    networks = re.search(r"set networks = \( ([^)]*) \)", deck).group(1).split()
    low = [int(word) for word in re.search(r"set wlo = \( ([^)]*) \)", deck).group(1).split()]
    high = [int(word) for word in re.search(r"set whi = \( ([^)]*) \)", deck).group(1).split()]
    assert [low[i] + (high[i] << 16) for i in range(len(networks))] == [phase_pwl.word(n) for n in networks]


def test_phase_table_matches_the_documentation():
    text = (ROOT / "doc" / "switches.md").read_text()
    for name, closed in phase_pwl.PHASES.items():
        row = re.search(rf"^\| {name.upper() if name != 'idle' else 'idle'} \| ([^|]*) \|", text, re.M)
        assert row, name
        assert row.group(1).split() == closed.replace("@", "(VR)").split()


def test_phase_table_matches_the_controller_testbench():
    text = (ROOT / "rtl" / "ctrl_seq_tb.sv").read_text()
    rows = re.findall(r'^\s*"([a-zA-Z0-9() ]+)",?$', re.search(r"phase_table \[0:12\] = '\{(.*?)\};", text, re.S).group(1), re.M)
    assert rows == [closed.replace("@", "(VR)") for closed in phase_pwl.PHASES.values()]


def test_committed_controller_table_is_fresh():
    fresh = subprocess.run([sys.executable, str(ROOT / "benches" / "phase_pwl.py"), "sv"],
                           capture_output=True, text=True, check=True).stdout
    assert (ROOT / "rtl" / "hemcyc_phases.svh").read_text() == fresh


def test_word_bits():
    assert phase_pwl.word("ph5p") >> phase_pwl.NAMES.index("b1p") & 1
    assert not phase_pwl.word("ph5p") >> phase_pwl.NAMES.index("b1z") & 1
    assert phase_pwl.word("ph1") & 1 and not phase_pwl.word("ph2") & 1


def test_unknown_phase_fails():
    with pytest.raises(SystemExit):
        phase_pwl.pwl_sources(["idle", "ph5q"])
    with pytest.raises(SystemExit):
        phase_pwl.word("ph0")


def test_no_bench_types_its_own_word():
    for deck in sorted([*(ROOT / "benches").glob("*.sp"), *(ROOT / "model").glob("*.sp")]):
        text = deck.read_text()
        assert not re.search(r"^[vb]\w*\s+(wn\d+|pn\d+|rfwn|rfpn)\s", text, re.M | re.I), deck.name
        assert not re.search(r"^xword", text, re.M), deck.name


def test_bench_includes_have_make_rules():
    makefile = (ROOT / "Makefile").read_text()
    for deck in sorted([*(ROOT / "benches").glob("*.sp"), *(ROOT / "model").glob("*.sp")]):
        for include in re.findall(r"^\.include \$ROOT/build/benches/(\S+)", deck.read_text(), re.M):
            assert f"$(BUILD)/benches/{include}:" in makefile, (deck.name, include)
    rule = re.search(r"^\$\(BUILD\)/benches/settle.inc:.*\n((?:\t.*\n)+)", makefile, re.M).group(1)
    runs = re.findall(r"phase_pwl.py pwl (?:--\S+ \S+ )*(\S+)", rule)
    assert runs and all(first == "idle:16" for first in runs)


def sources(sequence):
    """Each node's PWL as (time, level) breakpoints, levels in units of vdd."""
    result = {}
    for line in phase_pwl.pwl_sources(sequence):
        name, node, _, rest = line.split(" ", 3)
        values = re.findall(r"(\S+) \{(\d)\*vdd\}", rest[len("pwl("):])
        result[node] = [(float(time), int(level)) for time, level in values]
    return result


def changes(points):
    """(instant the level starts to move, new level) for every step of a PWL."""
    return [(points[i][0], points[i + 1][1]) for i in range(1, len(points) - 1, 2)]


SEQUENCE = ["idle:3", "ph1", "ph2", "ph3", "ph4", "ph5p", "ph6n", "ph7", "ph8", "ph9", "pha", "phb", "phc:2", "idle:2"]


def test_word_leads_the_present_word_by_half_a_clock():
    """Each bit's W line moves at tap2's fall before the edge and its P line at tap2's rise after it,
    both complemented, and neither moves where the bit keeps its state."""
    pwl = sources(SEQUENCE)
    clocks = phase_pwl.steps(SEQUENCE)
    half = phase_pwl.PERIOD / 2
    for edge in range(1, len(clocks)):
        time = phase_pwl.FIRST_EDGE + (edge - 1) * phase_pwl.PERIOD
        before, after = phase_pwl.word(clocks[edge - 1][0]), phase_pwl.word(clocks[edge][0])
        for bit, name in enumerate(phase_pwl.NAMES):
            old, new = before >> bit & 1, after >> bit & 1
            for line, start in ((f"wn{bit}", time - half), (f"pn{bit}", time)):
                moves = [change for change in changes(pwl[line]) if start <= change[0] < start + half]
                if old == new:
                    assert moves == [], (edge, name, line)
                    continue
                assert len(moves) == 1 and moves[0][1] == 1 - new, (edge, name, line)
                expected = start + phase_pwl.TAP2 + phase_pwl.LAG
                assert moves[0][0] == pytest.approx(expected, abs=1e-12), (edge, name, line)
    assert 0 < phase_pwl.TAP1 < phase_pwl.TAP2 < phase_pwl.PERIOD / 2


def test_static_word_drives_both_lines_alike():
    lines = phase_pwl.static_sources()
    for bit in range(32):
        w_line, p_line = lines[2 * bit], lines[2 * bit + 1]
        assert w_line.split(" ", 3)[1] == f"wn{bit}" and p_line.split(" ", 3)[1] == f"pn{bit}"
        assert w_line.split(" ", 3)[3] == p_line.split(" ", 3)[3]
    assert "1-floor(wlo/1)+2*floor(wlo/2)" in lines[0]


def test_refresh_and_strobe_enable():
    pwl = sources(SEQUENCE)
    clocks = phase_pwl.steps(SEQUENCE)
    refresh = [level for _, _, level in clocks]
    assert refresh[:4] == [1, 0, 1, 1]
    resets = [phase for phase, _, _ in clocks[3:-2]]
    assert [level for level in refresh[3:-2]] == [int(phase in ("ph1", "ph4", "ph7", "pha")) for phase in resets]
    assert refresh[-2:] == [1 - refresh[-3], refresh[-3]]
    for line, ahead in (("rfwn", phase_pwl.PERIOD / 2), ("rfpn", 0.0)):
        moves = changes(pwl[line])
        assert len(moves) == sum(refresh[k] != refresh[k - 1] for k in range(1, len(refresh))), line
        for time, level in moves:
            offset = (time + ahead - phase_pwl.FIRST_EDGE - phase_pwl.LAG) % phase_pwl.PERIOD
            assert offset == pytest.approx(phase_pwl.TAP2, abs=1e-12), line
    enable = changes(pwl["cmp_en"])
    assert [level for _, level in enable] == [1, 0, 1, 0]
    edges = [round((time - phase_pwl.FIRST_EDGE - phase_pwl.LAG - phase_pwl.TAP2) / phase_pwl.PERIOD) + 1 for time, _ in enable]
    names = [clocks[edge][0] for edge in edges]
    assert names == ["ph3", "ph4", "phc", "phc"]


def test_p_lines_at_a_parameter():
    """With p_move, P lines and rfpn move at the parameter after the edge, its default the benches' own
    delay, while W lines and cmp_en keep their fixed times."""
    lines = phase_pwl.pwl_sources(["idle", "ph1", "ph2"], "conv_", "p_move")
    assert lines[0] == f".param p_move={(phase_pwl.TAP2 + phase_pwl.LAG) * 1e9:.4g}n"
    present = next(line for line in lines if line.startswith("vconv_pn0 "))
    assert "{7.5e-08+p_move} {0*vdd} {7.52e-08+p_move} {1*vdd}" in present
    assert all("p_move" not in line for line in lines[1:] if not line.startswith(("vconv_pn", "vconv_rfpn")))
    plain = next(line for line in phase_pwl.pwl_sources(["idle", "ph1", "ph2"]) if line.startswith("vpn0 "))
    assert f"{75e-9 + phase_pwl.TAP2 + phase_pwl.LAG:.5g} {{0*vdd}}" in plain


def test_island_only_in_the_return_phases():
    """i24 joins C2's and C4's summing plates in PHB and PHC, and in no phase where one of them holds
    alone or sits on vcmi while the other is on S."""
    variants = [phase + vr for phase in phase_pwl.PHASES for vr in (("p", "n", "z") if phase in ("ph5", "ph6") else ("",))]
    assert [phase for phase in variants if phase_pwl.island_closed(phase)] == ["phb", "phc"]
