import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import common_mode  # noqa: E402

PERIOD = 50e-9
STEP = 1e-9


def write_run(path, phases, supply=1.2, vcm=0.6, kick=0.0):
    """phases: one (reset, output cm, x cm, early output cm) tuple a clock; early holds the first 20 ns,
    and kick is added to the output cm from 30 to 35 ns."""
    lines = []
    for clock, (reset, out_cm, x_cm, early_cm) in enumerate(phases):
        for step in range(int(PERIOD / STEP)):
            time = clock * PERIOD + step * STEP
            clk = supply if step < 25 else 0.0
            cm = early_cm if step < 20 else out_cm + (kick if 30 <= step < 35 else 0.0)
            values = [clk, supply if reset else 0.0, vcm, cm + 0.2, cm - 0.2, x_cm + 0.01, x_cm - 0.01]
            lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def run(folder, supply="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=supply)
    return subprocess.run([sys.executable, common_mode.__file__], capture_output=True, text=True, env=environment)


def figures(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


@pytest.mark.parametrize("order", [(0.615, 0.592), (0.592, 0.615)])
def test_worst_hold_phase_in_either_order(tmp_path, order):
    write_run(tmp_path / "cm.txt", [(1, 0.6, 0.45, 0.6), (0, order[0], 0.43, 0.6), (0, order[1], 0.47, 0.6), (1, 0.6, 0.45, 0.6)])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["cm_err_mv"] == pytest.approx(15.0, abs=0.01)
    assert result["x_cm_min_v"] == pytest.approx(0.43, abs=1e-4)
    assert result["x_cm_max_v"] == pytest.approx(0.47, abs=1e-4)
    assert result["hold_phases"] == 2


def test_cm_below_vcm_counts_as_its_magnitude(tmp_path):
    write_run(tmp_path / "cm.txt", [(1, 0.6, 0.45, 0.6), (0, 0.57, 0.45, 0.6), (1, 0.6, 0.45, 0.6)])
    assert figures(run(tmp_path).stdout)["cm_err_mv"] == pytest.approx(30.0, abs=0.01)


def test_reset_phases_and_first_halves_are_not_read(tmp_path):
    write_run(tmp_path / "cm.txt", [(1, 0.9, 0.45, 0.9), (0, 0.605, 0.45, 0.8), (1, 0.9, 0.45, 0.9)])
    assert figures(run(tmp_path).stdout)["cm_err_mv"] == pytest.approx(5.0, abs=0.01)


def test_latch_kick_counts_in_the_peak_alone(tmp_path):
    write_run(tmp_path / "cm.txt", [(1, 0.6, 0.45, 0.6), (0, 0.608, 0.45, 0.6), (1, 0.6, 0.45, 0.6)], kick=-0.02)
    result = figures(run(tmp_path).stdout)
    assert result["cm_err_mv"] == pytest.approx(8.0, abs=0.01)
    assert result["cm_peak_mv"] == pytest.approx(12.0, abs=0.01)


def test_a_run_without_hold_phase_fails(tmp_path):
    write_run(tmp_path / "cm.txt", [(1, 0.6, 0.45, 0.6)] * 3)
    done = run(tmp_path)
    assert done.returncode != 0 and "no hold phase" in done.stderr


def test_garbled_and_missing_input_fail(tmp_path):
    (tmp_path / "cm.txt").write_text("0 1.2 0 0 0.6\n")
    assert run(tmp_path).returncode != 0
    (tmp_path / "cm.txt").write_text("0 1.2 0 0 0 0.6 0 0.8 0 0.4 0 0.46 0 nan-ish\n")
    assert run(tmp_path).returncode != 0
    (tmp_path / "cm.txt").unlink()
    assert run(tmp_path).returncode != 0
