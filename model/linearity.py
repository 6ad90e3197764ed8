"""Linearity and spectrum of the output codes that the model's testbench writes.

The file holds one decimal code (0 to 1023) a line. A ramp runs slightly past both ends of the range
and gives DNL and INL from the code density: the two end codes collect the over-range and are left
out, DNL of code k is h[k] / mean(h[1..1022]) - 1, and INL is taken at the code transitions. A sine
is sampled coherently with --cycles whole periods in the record, so its spectrum needs no window.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy

BITS = 10
TOP = 2 ** BITS - 1
MIN_HITS = 8


class LinearityError(Exception):
    pass


def read_codes(path):
    codes = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        word = line.strip()
        if not word:
            continue
        if not re.fullmatch(r"[0-9]+", word) or int(word) > TOP:
            raise LinearityError(f"{path}:{number}: not a code from 0 to {TOP}: {word!r}")
        codes.append(int(word))
    if not codes:
        raise LinearityError(f"{path}: empty")
    return numpy.array(codes)


def histogram(codes):
    hits = numpy.bincount(codes, minlength=TOP + 1)
    if hits[0] == 0 or hits[TOP] == 0:
        raise LinearityError(f"the ramp does not reach code 0 and code {TOP}, so it did not cover the range")
    mean = hits[1:TOP].mean()
    if mean < MIN_HITS:
        raise LinearityError(f"{mean:.2f} hits a code on average, at least {MIN_HITS} are needed")
    return hits


def dnl(hits):
    """DNL indexed by code, NaN at the two end codes."""
    inner = hits[1:TOP]
    values = numpy.full(TOP + 1, numpy.nan)
    values[1:TOP] = inner / inner.mean() - 1
    return values


def inl(dnl_values):
    """INL at the transitions into codes 1 to 1023.

    The DNL sums to zero over codes 1 to 1022, so the cumulative sum already meets both end points
    and needs no further end-point line.
    """
    return numpy.concatenate(([0.0], numpy.cumsum(dnl_values[1:TOP])))


def ramp_figures(codes):
    hits = histogram(codes)
    values = dnl(hits)
    worst = int(numpy.nanargmax(numpy.abs(values)))
    return {
        "dnl_lsb": abs(values[worst]),
        "dnl_code": worst,
        "missing_codes": int(numpy.count_nonzero(hits[1:TOP] == 0)),
        "inl_lsb": float(numpy.max(numpy.abs(inl(values)))),
    }


def check_cycles(cycles, samples):
    if cycles is None:
        raise LinearityError("--cycles is needed for a sine")
    text = str(cycles)
    if not re.fullmatch(r"[0-9]+", text) or not 0 < int(text) < samples / 2:
        raise LinearityError(f"--cycles must be a positive integer below {samples / 2:g}, got {text!r}")
    if math.gcd(int(text), samples) != 1:
        raise LinearityError(f"{text} cycles in {samples} samples share a factor, so the sampling repeats")
    return int(text)


def power_spectrum(codes):
    """One-sided power a bin, with the Nyquist bin of an even record counted once."""
    power = numpy.abs(numpy.fft.rfft(codes.astype(float))) ** 2
    power[1:] *= 2
    if len(codes) % 2 == 0:
        power[-1] /= 2
    return power


def sine_figures(codes, cycles):
    cycles = check_cycles(cycles, len(codes))
    power = power_spectrum(codes)
    signal = power[cycles]
    rest = numpy.delete(power, [0, cycles])
    if signal == 0:
        raise LinearityError(f"no signal in bin {cycles}")
    if rest.sum() == 0:
        raise LinearityError("no power outside the signal bin")
    sndr = 10 * math.log10(signal / rest.sum())
    return {
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(signal / rest.max()),
        "enob_bits": (sndr - 1.76) / 6.02,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="record", required=True)
    commands.add_parser("ramp").add_argument("file")
    sine = commands.add_parser("sine")
    sine.add_argument("file")
    sine.add_argument("--cycles")
    options = parser.parse_args(arguments)

    codes = read_codes(options.file)
    if options.record == "ramp":
        figures = ramp_figures(codes)
    else:
        figures = sine_figures(codes, options.cycles)

    print_figures(figures)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, LinearityError) as error:
        sys.exit(f"linearity: {error}")
