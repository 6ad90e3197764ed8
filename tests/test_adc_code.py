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
