import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import linearity  # noqa: E402

MODEL = ROOT / "build" / "model" / "model_bench"
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
LSB = 0.8 / 1024


def params(folder, **changes):
    """The nominal parameter file with some items replaced, keyed as item names with spaces as '__'."""
    lines = []
    for line in NOMINAL.read_text().splitlines():
        words = line.split()
        key = "__".join(words[:2]) if len(words) == 3 and words[0] != "gain_vod" else (words[0] if words else "")
        if key in changes:
            value = changes.pop(key)
            if value is None:
                continue
            line = " ".join(key.split("__") + [str(value)])
        lines.append(line)
    assert not changes, changes
    path = folder / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal(folder, **changes):
    return params(folder, **{"offset_v": 0, "residue_v__ph3": 0, "residue_v__cycle": 0, **changes})


def run(path, *arguments, check=True):
    assert MODEL.is_file(), "make model builds the model"
    result = subprocess.run([str(MODEL), f"+params={path}", *arguments], capture_output=True, text=True)
    if check:
        assert result.returncode == 0, result.stdout + result.stderr
    return result


def codes(result):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in result.stdout.splitlines()
            if line.startswith("model_code")}


def centre(code):
    """Input in the middle of a code of the ideal transfer floor(511.75 + vid / LSB)."""
    return (code - 511.25) * LSB


@pytest.mark.parametrize("code", [102, 300, 511, 700, 921])
def test_codes_at_the_middle_of_a_code(tmp_path, code):
    assert codes(run(ideal(tmp_path), f"+vid={centre(code)}"))["model_code"] == code


def test_ideal_transfer_at_known_inputs(tmp_path):
    path = ideal(tmp_path)
    assert math.floor(511.75 + 0.32 / LSB) == 921
    assert codes(run(path, "+vid=0.32"))["model_code"] == 921
    assert codes(run(path, "+vid=-0.32"))["model_code"] == 102
    assert codes(run(path, "+vid=0"))["model_code"] == 511


def test_residue_error_after_ph3_moves_the_code_by_its_size(tmp_path):
    two = ideal(tmp_path, residue_v__ph3=2 * LSB)
    assert codes(run(two, f"+vid={centre(600)}"))["model_code"] == 602
    minus = ideal(tmp_path, residue_v__ph3=-2 * LSB)
    assert codes(run(minus, f"+vid={centre(600)}"))["model_code"] == 598


def test_ota_offset_is_cancelled_by_the_correction_capacitor(tmp_path):
    """10 mV is 12.8 LSB; the correction capacitor leaves it divided by about the gain at each step."""
    path = ideal(tmp_path, offset_v=10e-3)
    assert abs(codes(run(path, f"+vid={centre(400)}"))["model_code"] - 400) <= 1
    path = ideal(tmp_path, offset_v=-10e-3)
    assert abs(codes(run(path, f"+vid={centre(400)}"))["model_code"] - 400) <= 1


def test_over_range_then_zero(tmp_path):
    """An input over full scale, then 0 V straight after: the second code must not remember the first."""
    result = codes(run(ideal(tmp_path), "+vid=0.41", "+then=0"))
    assert result["model_code"] == 1023
    assert abs(result["model_code_second"] - 511) <= 3
    result = codes(run(ideal(tmp_path), "+vid=-0.41", "+then=0"))
    assert result["model_code"] == 0
    assert abs(result["model_code_second"] - 511) <= 3


def ramp(folder, high, low):
    path = params(folder, threshold_v__hi=high, threshold_v__lo=low)
    record = folder / "ramp.txt"
    run(path, "+ramp=8560", f"+codes={record}")
    return linearity.ramp_figures(linearity.read_codes(record))


@pytest.mark.parametrize("high, low", [(0.149, -0.051), (0.051, -0.149), (0.155, -0.045), (0.045, -0.155)])
def test_thresholds_off_within_the_redundancy(tmp_path, high, low):
    figures = ramp(tmp_path, high, low)
    assert figures["dnl_lsb"] <= 0.7
    assert figures["missing_codes"] == 0


def test_threshold_past_the_redundancy_shows_in_dnl(tmp_path):
    figures = ramp(tmp_path, 0.23, -0.1)
    assert figures["dnl_lsb"] > 0.7
    assert figures["missing_codes"] > 0


@pytest.mark.parametrize("changes, message", [
    ({"threshold_v__hi": None}, "no threshold_v hi"),
    ({"cap_f__c3": None}, "no cap_f c3"),
    ({"tau_s__phc": "fast"}, "bad line"),
    ({"noise_v__ph7": 1e-4}, "unknown item"),
])
def test_bad_parameter_files_fail(tmp_path, changes, message):
    path = params(tmp_path, **{key: value for key, value in changes.items() if key != "noise_v__ph7"})
    if "noise_v__ph7" in changes:
        path.write_text(path.read_text() + "noise_v ph7 1e-4\n")
    result = run(path, "+vid=0", check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_repeated_item_fails(tmp_path):
    path = params(tmp_path)
    path.write_text(path.read_text() + "cap_f c1 301e-15\n")
    result = run(path, "+vid=0", check=False)
    assert result.returncode != 0 and "given twice" in result.stdout + result.stderr


def test_missing_parameter_file_fails(tmp_path):
    result = run(tmp_path / "none.txt", "+vid=0", check=False)
    assert result.returncode != 0


def figures(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()
            if " = " in line}


@pytest.mark.parametrize("shift", [3, -3])
def test_offset_before_and_after_calibration(tmp_path, shift):
    """A residue error of 3 LSB after PH3 is a 3 LSB offset of the codes, which the calibration removes
    down to its rounding to whole LSBs."""
    result = figures(run(ideal(tmp_path, residue_v__ph3=shift * LSB), "+offset"))
    assert abs(result["raw_lsb"] - shift) < 0.3
    assert abs(result["offset_register_quarter_lsb"] - 4 * shift) <= 3
    assert abs(result["cal_lsb"]) <= 0.5
