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
    """ron is a dc sweep with static switch settings, so it has no edge to order."""
    for deck in sorted([*(ROOT / "benches").glob("*.sp"), *(ROOT / "model").glob("*.sp")]):
        if deck.name == "ron.sp":
            continue
        text = deck.read_text()
        assert not re.search(r"^[vb]\w*\s+(sw\d+|rf)\s", text, re.M | re.I), deck.name
        assert not re.search(r"^xword", text, re.M), deck.name


def test_bench_includes_have_make_rules():
    makefile = (ROOT / "Makefile").read_text()
    for deck in sorted([*(ROOT / "benches").glob("*.sp"), *(ROOT / "model").glob("*.sp")]):
        for include in re.findall(r"^\.include \$ROOT/build/benches/(\S+)", deck.read_text(), re.M):
            assert f"$(BUILD)/benches/{include}:" in makefile, (deck.name, include)
    rule = re.search(r"^\$\(BUILD\)/benches/settle.inc:.*\n((?:\t.*\n)+)", makefile, re.M).group(1)
    runs = re.findall(r"phase_pwl.py pwl (?:--prefix \S+ )?(\S+)", rule)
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


def test_three_ordered_instants_at_every_edge():
    pwl = sources(SEQUENCE)
    clocks = phase_pwl.steps(SEQUENCE)
    for edge in range(1, len(clocks)):
        time = phase_pwl.FIRST_EDGE + (edge - 1) * phase_pwl.PERIOD
        before, after = phase_pwl.word(clocks[edge - 1][0]), phase_pwl.word(clocks[edge][0])
        for bit, name in enumerate(phase_pwl.NAMES):
            moves = [change for change in changes(pwl[f"sw{bit}"]) if time <= change[0] < time + 5e-9]
            old, new = before >> bit & 1, after >> bit & 1
            if old == new:
                assert moves == [], (edge, name)
                continue
            if new:
                expected = time + phase_pwl.LAG + phase_pwl.TAP2
            elif name[0] in "bq":
                expected = time + phase_pwl.LAG + phase_pwl.TAP1
            else:
                expected = time + phase_pwl.LAG
            assert len(moves) == 1 and moves[0][1] == new, (edge, name)
            assert moves[0][0] == pytest.approx(expected, abs=1e-12), (edge, name)
    assert 0 < phase_pwl.TAP1 < phase_pwl.TAP2 < phase_pwl.PERIOD / 2


def test_refresh_and_strobe_enable():
    pwl = sources(SEQUENCE)
    clocks = phase_pwl.steps(SEQUENCE)
    refresh = [level for _, _, level in clocks]
    assert refresh[:4] == [1, 0, 1, 1]
    resets = [phase for phase, _, _ in clocks[3:-2]]
    assert [level for level in refresh[3:-2]] == [int(phase in ("ph1", "ph4", "ph7", "pha")) for phase in resets]
    assert refresh[-2:] == [1 - refresh[-3], refresh[-3]]
    for time, level in changes(pwl["rf"]):
        offset = (time - phase_pwl.FIRST_EDGE - phase_pwl.LAG) % phase_pwl.PERIOD
        assert offset == pytest.approx(phase_pwl.TAP2 if level else phase_pwl.TAP1, abs=1e-12)
    enable = changes(pwl["cmp_en"])
    assert [level for _, level in enable] == [1, 0, 1, 0]
    edges = [round((time - phase_pwl.FIRST_EDGE - phase_pwl.LAG - phase_pwl.TAP2) / phase_pwl.PERIOD) + 1 for time, _ in enable]
    names = [clocks[edge][0] for edge in edges]
    assert names == ["ph3", "ph4", "phc", "phc"]
