"""Output code of one conversion, read from the logic levels that the adc_dc deck writes, and the
same conversion on a continuous scale.

code.txt is ngspice wrdata of v(valid) and v(code0) .. v(code9) on a uniform grid: a time and a
value column for each. The code is read in the middle of a clock with valid high, the first one
unless --conversion picks a later conversion; --vid gives the input where the run has no vid
parameter.

level.txt is wrdata of v(clk), v(busy), the nmos gates of b1p and b1n, v(outp) and v(outm) at the
run's own time points. The level is the input that the column's decisions and its last residue stand
for, weighted as the code is: 511.75 + (VR_1 / 2 + ... + VR_9 / 2^9 + residue / 2^9) / LSB, where
VR_k is the reference that PH5 of cycle k subtracts (C1's free plate on vrefp through b1p, or on
vrefm through b1n) and the residue is outp - outm 1 ns before the end of the last PHC.
"""

import argparse

import math
import os
import bisect
import pathlib
import sys

import wrdata

LSB = 0.8 / 1024
BITS = 10
PERIOD = 50e-9
VREF = 0.4
CYCLES = 9


class CodeError(Exception):
    pass


def ideal_code(vid):
    return max(0, min(2 ** BITS - 1, math.floor(511.75 + vid / LSB)))


def read_levels(path):
    return [(row[0], row[1:]) for row in wrdata.read(path, BITS + 1, error=CodeError)]


def read_code(rows, supply, conversion=1):
    high = supply / 2
    start, end = -1, 0
    for _ in range(conversion):
        start = next((index for index in range(end, len(rows)) if rows[index][1][0] > high), None)
        if start is None:
            raise CodeError(f"valid rises fewer than {conversion} times")
        end = next((index for index in range(start, len(rows)) if rows[index][1][0] <= high), None)
        if end is None:
            raise CodeError("valid never falls, so the conversion did not finish in the run")
    levels = rows[(start + end) // 2][1][1:]
    if any(abs(level - high) < 0.3 * supply for level in levels):
        raise CodeError(f"a code bit is not at a logic level: {levels}")
    return sum(1 << bit for bit, level in enumerate(levels) if level > high)


def read_decisions(path):
    return wrdata.read(path, 6, error=CodeError)


def value_at(rows, column, time):
    index = bisect.bisect_left([row[0] for row in rows], time)
    if index == 0 or index == len(rows):
        raise CodeError(f"{time:.4g} s lies outside the run")
    before, after = rows[index - 1], rows[index]
    share = (time - before[0]) / (after[0] - before[0])
    return before[column] + share * (after[column] - before[column])


def level(rows, supply):
    high = supply / 2
    edges = wrdata.rising(rows, 1, high)
    busy = wrdata.rising(rows, 2, high)
    if not busy:
        raise CodeError("busy never rises, so no conversion began")
    first = max((index for index, edge in enumerate(edges) if edge < busy[0]), default=None)
    if first is None or first + 3 + 9 * CYCLES >= len(edges):
        raise CodeError("the run holds no whole conversion")
    estimate, weight = 0.0, 1.0
    for cycle in range(CYCLES):
        middle = edges[first + 4 + 9 * cycle] + PERIOD / 2
        positive, negative = (value_at(rows, column, middle) > high for column in (3, 4))
        if positive and negative:
            raise CodeError(f"PH5 of cycle {cycle + 1} puts C1 on both references")
        weight /= 2
        estimate += weight * VREF * (positive - negative)
    end = edges[first + 3 + 9 * CYCLES] - 1e-9
    estimate += weight * (value_at(rows, 5, end) - value_at(rows, 6, end))
    return 511.75 + estimate / LSB


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversion", type=int, default=1)
    parser.add_argument("--vid", type=float)
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vid = arguments.vid if arguments.vid is not None else float(os.environ["SIGNOFF_VID"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise CodeError(f"missing or bad run parameter: {error}") from None
    code = read_code(read_levels(folder / "code.txt"), supply, arguments.conversion)
    print(f"code = {code}")
    print(f"err_lsb = {abs(code - ideal_code(vid))}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, CodeError) as error:
        sys.exit(f"adc_code: {error}")
