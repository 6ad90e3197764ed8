"""Output and input common mode of the OTA over the hold phases of a transient run.

cm.txt is ngspice wrdata of v(clk), v(sw0), v(vcm), v(outp), v(outm), v(xp) and v(xm): a time and
a value column for each. A clock is a hold phase when xr (sw0) is low in its middle, and only the
second half of each hold phase is read, from the strobe instant to the next rising edge, so the
kicks of the switch edges are left out. cm_err_mv is the worst |(outp + outm)/2 - vcm| there, and
x_cm_min_v and x_cm_max_v give the range of (xp + xm)/2 over the same windows.
"""

import os
import pathlib
import sys

COLUMNS = 7


class CommonModeError(Exception):
    pass


def read_columns(path):
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * COLUMNS:
            raise CommonModeError(f"{path}:{number}: expected {2 * COLUMNS} columns, got {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise CommonModeError(f"{path}:{number}: {error}") from None
        rows.append([values[0], *values[1::2]])
    if not rows:
        raise CommonModeError(f"{path}: empty")
    return rows


def rising_edges(rows, high):
    edges = []
    for before, after in zip(rows, rows[1:]):
        if before[1] < high <= after[1]:
            edges.append(before[0] + (high - before[1]) * (after[0] - before[0]) / (after[1] - before[1]))
    return edges


def hold_windows(rows, high):
    edges = rising_edges(rows, high)
    windows = []
    for start, end in zip(edges, edges[1:]):
        middle = min(rows, key=lambda row: abs(row[0] - (start + end) / 2))
        if middle[2] < high:
            windows.append(((start + end) / 2, end))
    return windows


def common_mode(rows, supply):
    windows = hold_windows(rows, supply / 2)
    if not windows:
        raise CommonModeError("no hold phase in the run")
    errors, inputs = [], []
    for time, _, _, vcm, outp, outm, xp, xm in rows:
        if any(start <= time < end for start, end in windows):
            errors.append(abs((outp + outm) / 2 - vcm))
            inputs.append((xp + xm) / 2)
    if not errors:
        raise CommonModeError("the hold phases hold no sample")
    return 1000 * max(errors), min(inputs), max(inputs), len(windows)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise CommonModeError(f"missing or bad run parameter: {error}") from None
    error_mv, x_low, x_high, phases = common_mode(read_columns(folder / "cm.txt"), supply)
    print(f"hold_phases = {phases}")
    print(f"cm_err_mv = {error_mv:.3f}")
    print(f"x_cm_min_v = {x_low:.4f}")
    print(f"x_cm_max_v = {x_high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, CommonModeError) as error:
        sys.exit(f"common_mode: {error}")
