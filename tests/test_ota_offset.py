import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ota_offset.sp"
SHIFTS_MV = (4.0, -4.0)

# sign: vos_mv is the offset of the amp's xm input against its xp input, so +V from X+ to the amp's xp reads -V


def shifted(text):
    lines = text.splitlines()
    amp = [index for index, line in enumerate(lines) if line.startswith("xamp xp xm ")]
    assert len(amp) == 1, "ota_offset.sp no longer instantiates amp as 'xamp xp xm ...'"
    lines[amp[0]] = "xamp xp_amp xm " + lines[amp[0]][len("xamp xp xm "):]
    lines.insert(amp[0], "vshift xp_amp xp dc {shift}")
    lines.insert(1, ".param shift=0")
    return "\n".join(lines) + "\n"


def simulate(config, bench, out, *extra):
    command = ["signoff", "sim", str(config), bench, "--corner", "tt", "-j", "1", "--out", str(out), *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(rf"{bench} tt(?: shift=(\S+))?: .*\bvos_mv=([-+.\deE]+)", line)
        if match:
            found[round(float(match[1] or 0) * 1e3, 6)] = float(match[2])
    assert found, f"no vos_mv from {bench}:\n{done.stdout}"
    return found


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    assert shutil.which("signoff"), "signoff is not installed"
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert (ROOT / "build" / "benches" / "offset.inc").is_file(), "build/benches/offset.inc is missing: make benches"

    folder = tmp_path_factory.mktemp("ota_offset")
    reference, shift = folder / "offset_reference.sp", folder / "offset_shift.sp"
    text = DECK.read_text()
    reference.write_text(text)
    shift.write_text(shifted(text))
    config = folder / "offset_check.toml"
    config.write_text('include = "signoff/hemcyc.toml"\n\n'
                      f'[[bench]]\nname = "offset_reference"\ndeck = "{reference}"\n\n'
                      f'[[bench]]\nname = "offset_shift"\ndeck = "{shift}"\n')

    base = simulate(config, "offset_reference", folder / "reference")[0.0]
    values = ",".join(f"{value / 1e3:g}" for value in SHIFTS_MV)
    moved = simulate(config, "offset_shift", folder / "shift", "--at", f"shift={values}")
    return base, moved


@pytest.mark.parametrize("shift_mv", SHIFTS_MV)
def test_vos_follows_a_known_offset(offsets, shift_mv):
    base, moved = offsets
    assert shift_mv in moved, f"no run at shift = {shift_mv} mV: {sorted(moved)}"
    assert moved[shift_mv] - base == pytest.approx(-shift_mv, rel=0.15)
