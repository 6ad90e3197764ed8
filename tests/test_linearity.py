import math
import pathlib
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import linearity  # noqa: E402

FIGURES = ("dnl_lsb", "dnl_code", "missing_codes", "inl_lsb", "sndr_db", "sfdr_db", "enob_bits")


def ramp(hits):
    return numpy.repeat(numpy.arange(1024), hits)


def ideal_hits(per_code=16):
    return numpy.full(1024, per_code)


def sine(samples, cycles, amplitude, harmonics=()):
    phase = 2 * math.pi * cycles * numpy.arange(samples) / samples + 0.3
    wave = 511.5 + amplitude * numpy.sin(phase)
    for order, size in harmonics:
        wave += size * numpy.sin(order * phase)
    return numpy.round(wave).astype(int)


def run(*arguments):
    return subprocess.run([sys.executable, linearity.__file__, *map(str, arguments)], capture_output=True, text=True)


def printed(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}


def write(path, codes):
    path.write_text("".join(f"{code}\n" for code in codes))
    return path


# ramp

def test_ideal_ramp(tmp_path):
    done = run("ramp", write(tmp_path / "ramp.txt", ramp(ideal_hits())))
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert list(figures) == ["dnl_lsb", "dnl_code", "missing_codes", "inl_lsb"]
    assert figures["dnl_lsb"] == 0 and figures["missing_codes"] == 0 and figures["inl_lsb"] == 0


def test_end_codes_hold_the_over_range():
    hits = ideal_hits()
    hits[0], hits[1023] = 500, 300
    assert linearity.ramp_figures(ramp(hits))["dnl_lsb"] == 0


def test_wide_code_then_missing_neighbour():
    hits = ideal_hits()
    hits[300], hits[301] = 32, 0
    values = linearity.dnl(linearity.histogram(ramp(hits)))
    assert values[300] == pytest.approx(1) and values[301] == pytest.approx(-1)
    assert numpy.count_nonzero(numpy.abs(values[1:1023]) > 1e-12) == 2
    figures = linearity.ramp_figures(ramp(hits))
    assert figures["missing_codes"] == 1 and figures["dnl_code"] == 300
    assert figures["dnl_lsb"] == pytest.approx(1)


@pytest.mark.parametrize("low,high,code", [(8, 4, 100), (4, 8, 900), (-8, 4, 100), (4, -8, 900), (-4, 10, 900)])
def test_worst_dnl_in_both_orders(low, high, code):
    hits = ideal_hits()
    hits[100] += low
    hits[900] += high
    expected = hits[code] / (hits[1:1023].sum() / 1022) - 1
    assert math.copysign(1, expected) == math.copysign(1, hits[code] - 16)
    assert linearity.dnl(linearity.histogram(ramp(hits)))[code] == pytest.approx(expected, rel=1e-12)
    figures = linearity.ramp_figures(ramp(hits))
    assert figures["dnl_code"] == code and figures["dnl_lsb"] == pytest.approx(abs(expected), rel=1e-12)


def test_inl_accumulates_dnl():
    hits = ideal_hits()
    hits[200] += 8
    hits[300] += 8
    hits[800] -= 16
    figures = linearity.ramp_figures(ramp(hits))
    assert figures["inl_lsb"] == pytest.approx(1.0)
    assert figures["dnl_code"] == 800 and figures["missing_codes"] == 1


def test_inl_bow():
    hits = ideal_hits()
    hits[1:512] = 17
    hits[512:1023] = 15
    assert linearity.ramp_figures(ramp(hits))["inl_lsb"] == pytest.approx(511 / 16)


# sine

def test_ideal_sine_near_nyquist(tmp_path):
    done = run("sine", write(tmp_path / "sine.txt", sine(4000, 1999, 511.5)), "--cycles", 1999)
    assert done.returncode == 0, done.stderr
    figures = printed(done)
    assert list(figures) == ["sndr_db", "sfdr_db", "enob_bits"]
    assert figures["sndr_db"] == pytest.approx(61.96, abs=0.5)
    assert figures["enob_bits"] == pytest.approx((figures["sndr_db"] - 1.76) / 6.02, abs=1e-3)


@pytest.mark.parametrize("samples,cycles", [(4000, 127), (4095, 1024), (4001, 1999)])
def test_third_harmonic(samples, cycles):
    figures = linearity.sine_figures(sine(samples, cycles, 480, [(3, 4.8)]), cycles)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(480 ** 2 / 2 / (4.8 ** 2 / 2 + 1 / 12)), abs=0.1)


@pytest.mark.parametrize("harmonics", [[(2, 1.5), (3, 4.8)], [(2, 4.8), (3, 1.5)]])
def test_largest_spur_in_both_orders(harmonics):
    figures = linearity.sine_figures(sine(4000, 127, 480, harmonics), 127)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.1)
    noise = 4.8 ** 2 / 2 + 1.5 ** 2 / 2 + 1 / 12
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(480 ** 2 / 2 / noise), abs=0.1)


def test_tone_at_half_the_sample_rate():
    samples = numpy.arange(4000)
    wave = 511.5 + 480 * numpy.sin(2 * math.pi * 127 * samples / 4000 + 0.3) + 4.8 * (-1.0) ** samples
    figures = linearity.sine_figures(numpy.round(wave).astype(int), 127)
    assert figures["sfdr_db"] == pytest.approx(10 * math.log10(480 ** 2 / 2 / 4.8 ** 2), abs=0.1)


# failing inputs

def assert_fails(done):
    assert done.returncode != 0 and done.stderr
    assert not any(name in done.stdout for name in FIGURES)


@pytest.mark.parametrize("text", ["", "\n\n", "12\n12.5\n", "12\nabc\n", "1024\n", "-1\n", "3 4\n", "0x10\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    assert_fails(run("ramp", path))
    assert_fails(run("sine", path, "--cycles", 1))


def test_missing_file_fails(tmp_path):
    assert_fails(run("ramp", tmp_path / "absent.txt"))
    assert_fails(run("sine", tmp_path / "absent.txt", "--cycles", 127))


@pytest.mark.parametrize("end", [0, 1023])
def test_ramp_short_of_an_end_fails(tmp_path, end):
    hits = ideal_hits()
    hits[end] = 0
    assert_fails(run("ramp", write(tmp_path / "ramp.txt", ramp(hits))))


def test_coarse_ramp_fails(tmp_path):
    hits = ideal_hits(8)
    hits[500] = 7
    assert_fails(run("ramp", write(tmp_path / "ramp.txt", ramp(hits))))
    hits[500] = 8
    assert run("ramp", write(tmp_path / "ramp.txt", ramp(hits))).returncode == 0


@pytest.mark.parametrize("cycles", [None, "0", "-3", "2.5", "x", "2000", "2001", "125", "128"])
def test_bad_cycles_fail(tmp_path, cycles):
    path = write(tmp_path / "sine.txt", sine(4000, 127, 480))
    assert_fails(run("sine", path) if cycles is None else run("sine", path, "--cycles", cycles))
    with pytest.raises(linearity.LinearityError):
        linearity.sine_figures(sine(4000, 127, 480), cycles)
