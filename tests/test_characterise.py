import math
import os
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import phase_pwl  # noqa: E402

Error = characterise.CharacteriseError

LOG = """\
Note: Starting source stepping
Warning: redefinition of .subckt sg13g2_inv_1, ignored
held_ph2            =  6.854548e-06
held_ph2_v = 6.85455E-06
held_ph3_v = -1.17333E-06
noise_ph3_v = 0.00032939
Total analysis time (seconds) = 61.6283
"""


# log reader

def test_reader_picks_the_named_figures():
    figures = characterise.read_figures(LOG, ["held_ph2_v", "held_ph3_v", "noise_ph3_v"])
    assert figures == {"held_ph2_v": 6.85455e-06, "held_ph3_v": -1.17333e-06, "noise_ph3_v": 0.00032939}


def test_reader_keeps_a_meas_line_apart_from_its_echo():
    figures = characterise.read_figures(LOG, ["held_ph2"])
    assert figures["held_ph2"] == 6.854548e-06


def test_reader_fails_on_a_missing_figure():
    with pytest.raises(Error, match="no figure held_phc_v"):
        characterise.read_figures(LOG, ["held_ph2_v", "held_phc_v"])


@pytest.mark.parametrize("value", ["", "0.45x", "nan", "inf", "-"])
def test_reader_fails_on_a_garbled_figure(value):
    with pytest.raises(Error, match="held_phc_v"):
        characterise.read_figures(LOG + f"held_phc_v = {value}\n", ["held_phc_v"])


def test_reader_fails_on_two_values_for_one_name():
    with pytest.raises(Error, match="different values"):
        characterise.read_figures(LOG + "held_ph3_v = 2e-6\n", ["held_ph3_v"])


@pytest.mark.parametrize("line", [
    "Error: measure  held_phc  find(AT) : out of interval",
    " meas tran held_phc find vd at=674n failed!",
    "ERROR: The operating point could not be simulated successfully.",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07, timestep = 1.25e-20: trouble with node xp",
])
def test_reader_fails_on_an_ngspice_error_line(line):
    with pytest.raises(Error, match="ngspice"):
        characterise.read_figures(LOG + line + "\n", ["held_ph2_v"])


# decks

def test_plain_deck_gets_the_header_and_cells_after_its_title():
    filled = characterise.fill("cmp15 thresholds\n.param vid=0\n.end\n", "/run/header.spice", "/run/cells.spice")
    assert filled.splitlines()[:3] == ["cmp15 thresholds", ".include /run/header.spice",
                                       ".include /run/cells.spice"]


def test_own_deck_gets_its_names_filled_in():
    text = "title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $ROOT/benches/levels.inc\n"
    filled = characterise.fill(text, "/run/header.spice", "/run/cells.spice")
    assert "$" not in filled
    assert f".include {characterise.ROOT}/benches/levels.inc" in filled


def test_deck_with_one_of_the_two_includes_fails():
    with pytest.raises(Error, match="SIGNOFF_NETLIST"):
        characterise.fill("title\n.include $SIGNOFF_HEADER\n", "/h", "/n")


@pytest.mark.parametrize("name", ["char_gain", "char_caps", "char_column"])
def test_decks_include_the_corner_and_no_circuit(name):
    lines = (ROOT / "model" / f"{name}.sp").read_text().splitlines()
    assert lines[1:3] == [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    assert not [line for line in lines if re.match(r"\.include .*circuit/", line)]
    assert "set num_threads=1" in lines
    assert not [line for line in lines if "klu" in line.lower()]


def test_column_words_follow_the_phase_table():
    deck = (ROOT / "model" / "char_column.sp").read_text()
    networks = re.search(r"set networks = \( ([^)]*) \)", deck).group(1).split()
    low = [int(word) for word in re.search(r"set wlo = \( ([^)]*) \)", deck).group(1).split()]
    high = [int(word) for word in re.search(r"set whi = \( ([^)]*) \)", deck).group(1).split()]
    assert tuple(networks) == characterise.NETWORKS
    assert [low[i] + (high[i] << 16) for i in range(len(networks))] == [phase_pwl.word(n) for n in networks]


def test_gain_targets_span_the_required_grid():
    targets = characterise.deck_targets((ROOT / "model" / "char_gain.sp").read_text())
    assert targets[0] <= -0.6 and targets[-1] >= 0.6
    assert max(b - a for a, b in zip(targets, targets[1:])) <= 0.1 + 1e-9


# gain and swing

def points(fail_low=(), fail_high=(), last=6, offset=0.001):
    """Targets in 0.1 V steps; the servo misses by 50 mV at fail_low, the gain falls to 8 at fail_high,
    and every output carries the amp's offset."""
    result = []
    for step in range(-last, last + 1):
        target = step / 10
        vod = target + (0.05 if target in fail_low else 0.0) + offset
        gain = 8.0 if target in fail_high else 500 - 300 * target ** 2 + 10 * target
        result.append((target, vod, gain))
    return result


def test_gain_rows_cover_the_whole_sweep_when_every_target_holds():
    rows, swing = characterise.select_gain(points())
    assert swing == (-0.6, 0.6)
    assert [vod for vod, _ in rows] == [step / 10 for step in range(-6, 7)]
    assert rows[0][1] == pytest.approx(500 - 108 - 6)
    assert rows[-1][1] == pytest.approx(500 - 108 + 6)


def test_servo_missing_at_the_low_end_trims_that_end_only():
    rows, swing = characterise.select_gain(points(fail_low=(-0.6,)))
    assert swing == (-0.5, 0.6)
    assert len(rows) == 12


def test_gain_falling_at_the_high_end_trims_that_end_only():
    rows, swing = characterise.select_gain(points(fail_high=(0.6,)))
    assert swing == (-0.6, 0.5)
    assert rows[-1][0] == 0.5


def test_order_of_the_points_does_not_matter():
    assert characterise.select_gain(points(fail_high=(0.6,))[::-1]) == characterise.select_gain(points(fail_high=(0.6,)))


def test_a_good_target_beyond_a_failed_one_is_not_taken():
    rows, swing = characterise.select_gain(points(fail_low=(-0.6,), fail_high=(0.7,), last=7))
    assert swing == (-0.5, 0.6)
    assert len(rows) == 12


@pytest.mark.parametrize("failed", [dict(fail_low=(-0.5, -0.6)), dict(fail_high=(0.5, 0.6))])
def test_swing_short_of_half_a_volt_fails(failed):
    with pytest.raises(Error, match="short of"):
        characterise.select_gain(points(**failed))


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_offset_of_a_mismatch_sample_on_every_output_is_held(offset):
    rows, swing = characterise.select_gain(points(offset=offset))
    assert swing == (-0.6, 0.6)
    assert len(rows) == 13


def test_failed_target_at_rest_fails():
    with pytest.raises(Error, match="at rest"):
        characterise.select_gain(points(fail_low=(0.0,)))


# loop crossing

def single_pole(dc_gain, pole_hz):
    frequencies = [10 ** (5 + step / 40) for step in range(201)]
    return [(f, dc_gain / (1 + 1j * f / pole_hz)) for f in frequencies]


def test_time_constant_of_a_single_pole_loop():
    dc_gain, pole = 100.0, 1e6
    crossing = pole * math.sqrt(dc_gain ** 2 - 1)
    tau = characterise.time_constant(single_pole(dc_gain, pole))
    assert tau == pytest.approx(1 / (2 * math.pi * crossing), rel=2e-3)
    assert tau == pytest.approx(1.5916e-9, rel=2e-3)


def test_time_constant_from_the_probe_files(tmp_path):
    """Run 1 with no probe current gives T = -(1 + 1/vb1), so vb1 = -1 / (1 + T)."""
    loop = dict(single_pole(50.0, 2e6))
    for network in characterise.NETWORKS:
        lines1, lines2 = [], []
        for f, gain in loop.items():
            vb1 = -1 / (1 + gain)
            lines1.append(f"{f:.9e} {vb1.real:.9e} {vb1.imag:.9e} {f:.9e} 0 0")
            lines2.append(f"{f:.9e} 1 0 {f:.9e} 0 0")
        (tmp_path / f"loop_{network}_1.txt").write_text("\n".join(lines1) + "\n")
        (tmp_path / f"loop_{network}_2.txt").write_text("\n".join(lines2) + "\n")
    constants = characterise.loop_time_constants(tmp_path)
    crossing = 2e6 * math.sqrt(50.0 ** 2 - 1)
    assert constants["phc"] == pytest.approx(1 / (2 * math.pi * crossing), rel=2e-3)


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(Error, match="char_column: loop of ph2"):
        characterise.loop_time_constants(tmp_path)


# capacitors and offset

def capacitor_figures(x_p=336e-15, x_m=334e-15):
    figures = {f"cap_{name}_{side}": 300e-15 for name in characterise.CAPACITORS for side in "pm"}
    figures.update(cap_c1_p=302e-15, cap_c1_m=298e-15, cap_cc_p=301e-15, cap_cc_m=299e-15)
    figures.update(total_x_p=x_p, total_x_m=x_m, total_s_p=311e-15, total_s_m=309e-15)
    return figures


def test_capacitances_are_side_means_and_x_s_exclude_cc():
    caps = characterise.capacitances(capacitor_figures())
    assert caps["c1"] == pytest.approx(300e-15)
    assert caps["cc"] == pytest.approx(300e-15)
    assert caps["x"] == pytest.approx(35e-15)
    assert caps["s"] == pytest.approx(10e-15)


def test_capacitance_with_a_swapped_sign_fails():
    with pytest.raises(Error, match="capacitance x"):
        characterise.capacitances(capacitor_figures(x_p=250e-15, x_m=250e-15))


def test_offset_is_the_held_output_over_the_noise_gain():
    caps = {"c1": 300e-15, "cc": 300e-15, "x": 60e-15}
    assert characterise.offset(2.2e-3, caps) == pytest.approx(1e-3)
    assert characterise.offset(-2.2e-3, caps) == pytest.approx(-1e-3)


# residues and thresholds

def test_cycle_residue_is_phc_less_twice_ph3():
    assert characterise.residues({"held_ph3_v": 1e-3, "held_phc_v": 5e-3}) == (1e-3, pytest.approx(3e-3))
    assert characterise.residues({"held_ph3_v": -2e-3, "held_phc_v": 1e-3}) == (-2e-3, pytest.approx(5e-3))


def test_thresholds_add_the_errors_in_millivolts():
    hi, lo = characterise.thresholds({"err_hi_mv": -2.5, "err_lo_mv": 7.0})
    assert hi == pytest.approx(0.0975)
    assert lo == pytest.approx(-0.093)
    hi, lo = characterise.thresholds({"err_hi_mv": 7.0, "err_lo_mv": -2.5})
    assert hi == pytest.approx(0.107)
    assert lo == pytest.approx(-0.1025)


# pixel model and numbers

def test_pixel_model_of_the_project():
    assert characterise.pixel_model() == (pytest.approx(10e3), pytest.approx(1e-12))


def test_pixel_model_without_its_lines_fails(tmp_path):
    path = tmp_path / "pixel.sp"
    path.write_text(".subckt pixel_sf vinp vinm vcm\nrsf_p source_p vinp 10k\nrsf_m source_m vinm 10k\n.ends\n")
    with pytest.raises(Error, match="ccol_p"):
        characterise.pixel_model(path)


def test_pixel_model_with_unequal_sides_fails(tmp_path):
    path = tmp_path / "pixel.sp"
    path.write_text("rsf_p a b 10k\nrsf_m a b 12k\nccol_p b 0 1p\nccol_m b 0 1p\n")
    with pytest.raises(Error, match="rsf differs"):
        characterise.pixel_model(path)


@pytest.mark.parametrize("text, value", [("10k", 1e4), ("1p", 1e-12), ("2.5meg", 2.5e6), ("3m", 3e-3),
                                         ("700f", 7e-13), ("1e-12", 1e-12), ("4.7uF", 4.7e-6)])
def test_spice_numbers(text, value):
    assert characterise.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(Error):
        characterise.spice_number("{rsf}")


# parameter file

def parameters():
    return {
        "temp_c": 27.0,
        "gain": [(-0.5, 400.0), (0.0, 583.8), (0.5, 399.9)],
        "swing": (-0.5, 0.5),
        "offset": 1.5e-4,
        "residue_ph3": -1.17e-6,
        "residue_cycle": -5.9e-6,
        "tau": {network: (index + 1) * 1e-9 for index, network in enumerate(characterise.NETWORKS)},
        "caps": {name: 300e-15 for name in characterise.CAPACITORS} | {"x": 35e-15, "s": 10e-15},
        "threshold_hi": 0.0975,
        "threshold_lo": -0.0975,
        "noise": {network: 4e-4 for network in characterise.NETWORKS},
        "rsf": 1e4,
        "ccol": 1e-12,
    }


def test_writer_format():
    text = characterise.format_parameters(parameters(), "hemcyc column at tt")
    lines = text.splitlines()
    assert lines[0] == "# hemcyc column at tt"
    assert lines[1] == "temp_c 27"
    assert lines[2:5] == ["gain_vod -0.5 400", "gain_vod 0 583.8", "gain_vod 0.5 399.9"]
    assert "swing_v -0.5 0.5" in lines
    assert "offset_v 0.00015" in lines
    assert "residue_v ph3 -1.17e-06" in lines
    assert "residue_v cycle -5.9e-06" in lines
    assert "tau_s ph2 1e-09" in lines and "tau_s phc 8e-09" in lines
    assert "cap_f x 3.5e-14" in lines and "cap_f s 1e-14" in lines
    assert "threshold_v hi 0.0975" in lines and "threshold_v lo -0.0975" in lines
    assert "noise_v ph9 0.0004" in lines
    assert lines[-2:] == ["rsf_ohm 10000", "ccol_f 1e-12"]
    assert text.endswith("\n")


def test_every_line_ends_in_a_number():
    counts = {}
    for line in characterise.format_parameters(parameters(), "comment").splitlines()[1:]:
        words = line.split()
        assert math.isfinite(float(words[-1])), line
        counts[words[0]] = counts.get(words[0], 0) + 1
    assert counts == {"temp_c": 1, "gain_vod": 3, "swing_v": 1, "offset_v": 1, "residue_v": 2, "tau_s": 8,
                      "cap_f": 9, "threshold_v": 2, "noise_v": 8, "rsf_ohm": 1, "ccol_f": 1}


# run without a corner

def test_missing_environment_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(Error, match="not set"):
        characterise.characterise(tmp_path)


# runs through a stand-in for ngspice

def fake_ngspice(folder, monkeypatch, output, status):
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}:{os.environ['PATH']}")


def test_deck_run_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "err_hi_mv = -2.5\nerr_lo_mv = 2.5", 0)
    log, _ = characterise.run_deck(ROOT / "benches" / "cmp_thr.sp", tmp_path, "/h", "/n")
    assert characterise.figures_of("cmp_thr", log, ["err_hi_mv", "err_lo_mv"]) == {"err_hi_mv": -2.5,
                                                                                   "err_lo_mv": 2.5}
    assert ".include /h" in (tmp_path / "cmp_thr.sp").read_text()


def test_non_zero_exit_names_the_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: Could not find include file char.inc", 1)
    with pytest.raises(Error, match="char_column: ngspice exited with 1: Error: Could not find include"):
        characterise.run_deck(ROOT / "model" / "char_column.sp", tmp_path, "/h", "/n")


def test_error_line_with_a_zero_exit_names_the_deck(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: measure  held_phc  find(AT) : out of interval\nheld_phc_v = ", 0)
    log, _ = characterise.run_deck(ROOT / "model" / "char_column.sp", tmp_path, "/h", "/n")
    with pytest.raises(Error, match="char_column: ngspice: Error: measure"):
        characterise.figures_of("char_column", log, ["held_phc_v"])


def test_include_that_names_the_root_gets_a_filled_copy(tmp_path):
    inner = tmp_path / "inner.sp"
    inner.write_text("a model=\"$ROOT/build/x.so\"\n")
    plain = tmp_path / "plain.sp"
    plain.write_text("r1 a b 1\n")
    run = tmp_path / "run"
    run.mkdir()
    text = characterise.local_includes(f"title\n.include {inner}\n.include {plain}\n.end\n", run)
    assert text.splitlines()[1:3] == [".include inner.sp", f".include {plain}"]
    assert (run / "inner.sp").read_text() == f"a model=\"{characterise.ROOT}/build/x.so\"\n"


def test_parameters_go_before_the_end():
    text = characterise.with_parameters("title\n.param vid=0\n.end\n", {"vid": 0.32, "noise": 0})
    assert text.splitlines()[-3:] == [".param vid=0.32", ".param noise=0", ".end"]
    assert characterise.with_parameters("title\n.end\n", None) == "title\n.end\n"


def test_parameters_need_a_deck_that_ends():
    with pytest.raises(Error, match="end with .end"):
        characterise.with_parameters("title\n.end\nr1 a b 1\n", {"vid": 0})
