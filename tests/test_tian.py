import cmath
import math
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import tian  # noqa: E402


def two_pole(dc_gain, pole1, pole2):
    return lambda s: dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def write_runs(folder, name, loop_gain, output_impedance=2e3, load_capacitance=1e-12):
    """Runs of the probe on a driver v(a) = G v(b) - Zo i with T = -G ZL / (ZL + Zo) given."""
    run1, run2 = [], []
    for step in range(301):
        frequency = 10 ** (4 + step / 50)
        s = 2j * math.pi * frequency
        load = 1 / (s * load_capacitance)
        drive = -loop_gain(s) * (load + output_impedance) / load
        denominator = 1 - drive + output_impedance / load
        vb1, vb2 = -1 / denominator, output_impedance / denominator
        run1.append((frequency, vb1, vb1 / load))
        run2.append((frequency, vb2, vb2 / load - 1))
    for index, run in ((1, run1), (2, run2)):
        lines = [f"{f:.9e} {v.real:.9e} {v.imag:.9e} {f:.9e} {i.real:.9e} {i.imag:.9e}" for f, v, i in run]
        (folder / f"loop_{name}_{index}.txt").write_text("\n".join(lines) + "\n")


def analytic_margin(loop_gain):
    low, high = 1e3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(2j * math.pi * middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop_gain(2j * math.pi * low)))


@pytest.mark.parametrize("pole2", [2 * math.pi * 50e6, 2 * math.pi * 200e6, 2 * math.pi * 1e9])
def test_two_pole_margin(tmp_path, pole2):
    loop_gain = two_pole(300, 2 * math.pi * 300e3, pole2)
    write_runs(tmp_path, "case", loop_gain)
    margin, _ = tian.phase_margin(tian.return_ratio(tian.read_run(tmp_path / "loop_case_1.txt"),
                                                    tian.read_run(tmp_path / "loop_case_2.txt")))
    assert margin == pytest.approx(analytic_margin(loop_gain), abs=0.3)


def test_margins_differ_in_both_orders(tmp_path):
    slow, fast = two_pole(300, 2e6, 2 * math.pi * 60e6), two_pole(300, 2e6, 2 * math.pi * 600e6)
    write_runs(tmp_path, "slow", slow)
    write_runs(tmp_path, "fast", fast)
    for names in (["slow", "fast"], ["fast", "slow"]):
        done = subprocess.run([sys.executable, tian.__file__, str(tmp_path), *names], capture_output=True, text=True)
        assert done.returncode == 0
        printed = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("pm_deg")]
        expected = {"slow": analytic_margin(slow), "fast": analytic_margin(fast)}
        assert printed == pytest.approx([expected[name] for name in names], abs=0.3)


def test_figure_groups(tmp_path):
    write_runs(tmp_path, "one", two_pole(300, 2e6, 2e9))
    write_runs(tmp_path, "two", two_pole(300, 2e6, 2e8))
    done = subprocess.run([sys.executable, tian.__file__, str(tmp_path), "one", "--figure=pm_light_deg", "two"],
                          capture_output=True, text=True)
    figures = [line.split(" = ")[0] for line in done.stdout.splitlines() if line.startswith("pm_") and "_deg" in line]
    assert figures == ["pm_deg", "pm_one_deg", "pm_light_deg", "pm_two_deg"]


def test_positive_feedback_fails(tmp_path):
    write_runs(tmp_path, "case", lambda s: -two_pole(300, 2e6, 2e9)(s))
    with pytest.raises(tian.LoopError):
        tian.phase_margin(tian.return_ratio(tian.read_run(tmp_path / "loop_case_1.txt"),
                                            tian.read_run(tmp_path / "loop_case_2.txt")))


def test_garbled_and_missing_input_fail(tmp_path):
    write_runs(tmp_path, "case", two_pole(300, 2e6, 2e9))
    path = tmp_path / "loop_case_2.txt"
    path.write_text(path.read_text().replace("e", "x", 5))
    done = subprocess.run([sys.executable, tian.__file__, str(tmp_path), "case"], capture_output=True, text=True)
    assert done.returncode != 0 and "pm_deg" not in done.stdout
    done = subprocess.run([sys.executable, tian.__file__, str(tmp_path), "absent"], capture_output=True, text=True)
    assert done.returncode != 0 and "pm_deg" not in done.stdout
