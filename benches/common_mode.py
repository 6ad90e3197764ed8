"""Output and input common mode of the OTA over the hold phases of a transient run.

cm.txt is ngspice wrdata of v(clk), xr's gate, v(vcm), v(outp), v(outm), v(xp) and v(xm): a time
and a value column for each. A clock is a hold phase when xr's gate is low in its middle. cm_err_mv is
the worst |(outp + outm)/2 - vcm| at the two instants of a hold phase where the common mode acts:
the strobe (the clock's falling edge, where the latch thresholds depend on it) and the end of the
phase (where the residue is sampled). cm_peak_mv is the worst over the whole second half, so it
holds the latch's own kick after the strobe. x_cm_min_v and x_cm_max_v give the range of
(xp + xm)/2 over the second halves.
"""

import os
import pathlib
import sys

import wrdata

COLUMNS = 7


class CommonModeError(Exception):
    pass


def read_columns(path):
    return wrdata.read(path, COLUMNS, error=CommonModeError)


def hold_windows(rows, high):
    edges = wrdata.rising(rows, 1, high)
    windows = []
    for start, end in zip(edges, edges[1:]):
        middle = min(rows, key=lambda row: abs(row[0] - (start + end) / 2))
        if middle[2] < high:
            windows.append(((start + end) / 2, end))
    return windows


def error(row):
    return abs((row[4] + row[5]) / 2 - row[3])


def common_mode(rows, supply):
    windows = hold_windows(rows, supply / 2)
    if not windows:
        raise CommonModeError("no hold phase in the run")
    at_instants, peaks, inputs = [], [], []
    for start, end in windows:
        inside = [row for row in rows if start <= row[0] < end]
        if not inside:
            raise CommonModeError(f"the hold phase ending at {end:.4g} s holds no sample")
        at_instants += [error(inside[0]), error(inside[-1])]
        peaks += [error(row) for row in inside]
        inputs += [(row[6] + row[7]) / 2 for row in inside]
    return 1000 * max(at_instants), 1000 * max(peaks), min(inputs), max(inputs), len(windows)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise CommonModeError(f"missing or bad run parameter: {error}") from None
    error_mv, peak_mv, x_low, x_high, phases = common_mode(read_columns(folder / "cm.txt"), supply)
    print(f"hold_phases = {phases}")
    print(f"cm_err_mv = {error_mv:.3f}")
    print(f"cm_peak_mv = {peak_mv:.3f}")
    print(f"x_cm_min_v = {x_low:.4f}")
    print(f"x_cm_max_v = {x_high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, CommonModeError) as error:
        sys.exit(f"common_mode: {error}")
