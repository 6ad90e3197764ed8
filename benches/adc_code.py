"""Output code of one conversion, read from the logic levels that the adc_dc deck writes.

code.txt is ngspice wrdata of v(valid) and v(code0) .. v(code9) on a uniform grid: a time and a
value column for each. The code is read in the middle of a clock with valid high, the first one
unless --conversion picks a later conversion; --vid gives the input where the run has no vid
parameter.
"""

import argparse

import math
import os
import pathlib
import sys

LSB = 0.8 / 1024
BITS = 10


class CodeError(Exception):
    pass


def ideal_code(vid):
    return max(0, min(2 ** BITS - 1, math.floor(511.75 + vid / LSB)))


def read_levels(path):
    columns = 2 * (BITS + 1)
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise CodeError(f"{path}:{number}: expected {columns} columns, got {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise CodeError(f"{path}:{number}: {error}") from None
        rows.append((values[0], values[1::2]))
    if not rows:
        raise CodeError(f"{path}: empty")
    return rows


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
