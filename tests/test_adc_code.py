import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import adc_code  # noqa: E402


def write_levels(path, code, supply=1.2, valid_from=40, valid_to=50, steps=60):
    lines = []
    for step in range(steps):
        time = step * 5e-9
        valid = supply if valid_from <= step < valid_to else 0.0
        bits = [supply if code >> bit & 1 else 0.0 for bit in range(10)]
        lines.append(" ".join(f"{time:.6e} {level:.6e}" for level in [valid, *bits]))
    path.write_text("\n".join(lines) + "\n")


def run(folder, vid, supply="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VID=str(vid), SIGNOFF_VDD=supply)
    return subprocess.run([sys.executable, adc_code.__file__], capture_output=True, text=True, env=environment)


def test_ideal_codes_of_the_three_inputs():
    assert [adc_code.ideal_code(vid) for vid in (-0.32, 0.0, 0.32)] == [102, 511, 921]


@pytest.mark.parametrize("code,vid,error", [(921, 0.32, 0), (919, 0.32, 2), (104, -0.32, 2), (512, 0.0, 1)])
def test_error_is_the_distance_to_the_ideal_code(tmp_path, code, vid, error):
    write_levels(tmp_path / "code.txt", code)
    done = run(tmp_path, vid)
    assert done.returncode == 0, done.stderr
    assert f"code = {code}" in done.stdout and f"err_lsb = {error}" in done.stdout


def test_bit_order_is_lsb_first(tmp_path):
    write_levels(tmp_path / "code.txt", 1)
    assert "code = 1\n" in run(tmp_path, 0.0).stdout


def test_second_conversion(tmp_path):
    lines = []
    for step in range(80):
        valid = 1.2 if step in (20, 21, 60, 61) else 0.0
        code = 700 if step < 40 else 511
        bits = [1.2 if code >> bit & 1 else 0.0 for bit in range(10)]
        lines.append(" ".join(f"{step * 5e-9:.6e} {level:.6e}" for level in [valid, *bits]))
    (tmp_path / "code.txt").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    first = subprocess.run([sys.executable, adc_code.__file__, "--vid", "0"], capture_output=True, text=True, env=environment)
    second = subprocess.run([sys.executable, adc_code.__file__, "--conversion", "2", "--vid", "0"],
                            capture_output=True, text=True, env=environment)
    third = subprocess.run([sys.executable, adc_code.__file__, "--conversion", "3", "--vid", "0"],
                           capture_output=True, text=True, env=environment)
    assert "code = 700" in first.stdout and "err_lsb = 189" in first.stdout
    assert "code = 511" in second.stdout and "err_lsb = 0" in second.stdout
    assert third.returncode != 0


def test_unfinished_or_garbled_run_fails(tmp_path):
    write_levels(tmp_path / "code.txt", 511, valid_from=70)
    assert run(tmp_path, 0.0).returncode != 0
    write_levels(tmp_path / "code.txt", 511, valid_to=60)
    assert run(tmp_path, 0.0).returncode != 0
    (tmp_path / "code.txt").write_text("0 0 1 1\n")
    done = run(tmp_path, 0.0)
    assert done.returncode != 0 and "err_lsb" not in done.stdout
    assert run(tmp_path / "absent", 0.0).returncode != 0


def test_missing_parameter_fails(tmp_path):
    write_levels(tmp_path / "code.txt", 511)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    environment.pop("SIGNOFF_VID", None)
    done = subprocess.run([sys.executable, adc_code.__file__], capture_output=True, text=True, env=environment)
    assert done.returncode != 0


# the continuous level from the decisions and the last residue

def write_decisions(path, references, residue, supply=1.2, busy_clock=18, clocks=110, lag=0.5e-9):
    """A run whose conversion starts at clock busy_clock; references holds +1, -1 or 0 for each cycle."""
    period = 50e-9
    times = [step * 1e-9 for step in range(clocks * 50)]
    lines = []
    for time in times:
        clock, within = divmod(time, period)
        clock = int(clock)
        level = supply if within < 25e-9 else 0.0
        busy = supply if time >= busy_clock * period + lag else 0.0
        index = clock - busy_clock - 4
        cycle, phase = divmod(index, 9)
        positive = negative = 0.0
        if index >= 0 and phase == 0 and cycle < len(references):
            positive = supply if references[cycle] > 0 else 0.0
            negative = supply if references[cycle] < 0 else 0.0
        outp, outm = 0.6 + residue / 2, 0.6 - residue / 2
        lines.append(f"{time:.9e} {level} {time:.9e} {busy} {time:.9e} {positive} {time:.9e} {negative} "
                     f"{time:.9e} {outp} {time:.9e} {outm}")
    path.write_text("\n".join(lines) + "\n")


def test_level_of_a_zero_conversion(tmp_path):
    write_decisions(tmp_path / "level.txt", [0] * 9, 0.0)
    rows = adc_code.read_decisions(tmp_path / "level.txt")
    assert adc_code.level(rows, 1.2) == pytest.approx(511.75)


def test_level_weights_each_reference_and_the_residue(tmp_path):
    references = [1, -1, 0, 0, 1, 0, 0, 0, -1]
    write_decisions(tmp_path / "level.txt", references, 0.1)
    expected = sum(0.4 * sign / 2 ** (cycle + 1) for cycle, sign in enumerate(references)) + 0.1 / 512
    level = adc_code.level(adc_code.read_decisions(tmp_path / "level.txt"), 1.2)
    assert level == pytest.approx(511.75 + expected / adc_code.LSB, abs=1e-6)


def test_level_needs_a_whole_conversion(tmp_path):
    write_decisions(tmp_path / "level.txt", [0] * 9, 0.0, clocks=80)
    with pytest.raises(adc_code.CodeError, match="whole conversion"):
        adc_code.level(adc_code.read_decisions(tmp_path / "level.txt"), 1.2)


def test_level_needs_busy(tmp_path):
    write_decisions(tmp_path / "level.txt", [0] * 9, 0.0, busy_clock=120)
    with pytest.raises(adc_code.CodeError, match="busy never rises"):
        adc_code.level(adc_code.read_decisions(tmp_path / "level.txt"), 1.2)


def test_both_references_at_once_fail(tmp_path):
    write_decisions(tmp_path / "level.txt", [1] * 9, 0.0)
    rows = adc_code.read_decisions(tmp_path / "level.txt")
    rows = [row[:4] + [row[3]] + row[5:] for row in rows]
    with pytest.raises(adc_code.CodeError, match="both references"):
        adc_code.level(rows, 1.2)


def test_reader_names_the_line_of_a_bad_file(tmp_path):
    (tmp_path / "code.txt").write_text("0 0 0 0\n")
    with pytest.raises(adc_code.CodeError, match="code.txt:1: expected 22 columns"):
        adc_code.read_levels(tmp_path / "code.txt")
