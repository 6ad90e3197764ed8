import pathlib
import re
import sys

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


def test_word_bits():
    assert phase_pwl.word("ph5p") >> phase_pwl.NAMES.index("b1p") & 1
    assert not phase_pwl.word("ph5p") >> phase_pwl.NAMES.index("b1z") & 1
    assert phase_pwl.word("ph1") & 1 and not phase_pwl.word("ph2") & 1


def hand_table(deck, sequence):
    """The per-bit rows of a deck that types the word in by hand, against the phase table."""
    text = (ROOT / "benches" / deck).read_text()
    rows = re.findall(r"^xword(\d+) sw\d+ word (.*?) \$ (\w+)", text, re.M)
    assert len(rows) == 32
    for bit, levels, name in rows:
        assert phase_pwl.NAMES[int(bit)] == name
        values = [int(level.split("=")[1]) for level in levels.split()]
        assert values == [phase_pwl.word(phase) >> int(bit) & 1 for phase in sequence], name


def test_sampling_word_follows_the_phase_table():
    hand_table("sampling.sp", ["idle", "ph9", "pha", "phb", "phc", "ph1", "ph2", "ph3"])


def test_leak_word_follows_the_phase_table():
    hand_table("leak.sp", ["idle", "ph3", "ph4", "ph5z", "ph6z", "ph7", "ph8", "ph9", "pha", "phb"])
