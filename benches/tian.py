"""Loop gain and phase margin from the two injections of a Tian probe.

The deck breaks each loop with a voltage source (run 1, 1 V) and a current source into the load side
(run 2, 1 A), and writes for each run the load-side voltage and the probe current as
loop_NAME_1.txt and loop_NAME_2.txt (ngspice wrdata: frequency, re, im for each vector). With the
driver seen as a Thevenin source controlled by the load-side voltage, the return ratio is
T = -(1 + r + 1/vb1) / (1 + r) with r = -vb2 ib1 / vb1^2.
"""

import cmath
import math
import pathlib
import sys

import wrdata


class LoopError(Exception):
    pass


def read_run(path):
    rows = wrdata.read(path, 2, values_per_vector=2, least_rows=2, error=LoopError)
    return [(row[0], complex(row[1], row[2]), complex(row[3], row[4])) for row in rows]


def return_ratio(run1, run2):
    if len(run1) != len(run2) or any(a[0] != b[0] for a, b in zip(run1, run2)):
        raise LoopError("the two runs have different frequencies")
    loop = []
    for (frequency, vb1, ib1), (_, vb2, _) in zip(run1, run2):
        if vb1 == 0:
            raise LoopError(f"no load-side voltage at {frequency:g} Hz")
        ratio = -vb2 * ib1 / vb1 ** 2
        loop.append((frequency, -(1 + ratio + 1 / vb1) / (1 + ratio)))
    return loop


def phase_margin(loop):
    """Margin at the first unity crossing, with the phase unwrapped from the lowest frequency."""
    if abs(loop[0][1]) <= 1:
        raise LoopError("loop gain is not above 1 at the lowest frequency")
    if loop[0][1].real <= 0:
        raise LoopError("loop gain is not positive at the lowest frequency: the loop is not negative feedback")
    phase, previous = [], 0.0
    for _, gain in loop:
        angle = cmath.phase(gain)
        while angle - previous > math.pi:
            angle -= 2 * math.pi
        while angle - previous < -math.pi:
            angle += 2 * math.pi
        phase.append(angle)
        previous = angle
    for index in range(1, len(loop)):
        (f0, g0), (f1, g1) = loop[index - 1], loop[index]
        if abs(g0) > 1 >= abs(g1):
            share = math.log(abs(g0)) / (math.log(abs(g0)) - math.log(abs(g1)))
            crossing = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + math.degrees(angle), crossing
    raise LoopError("loop gain never falls to 1 in the sweep")


def main(folder, arguments):
    """Arguments are loop names, each group after --figure NAME printed under that figure."""
    figure = "pm_deg"
    for argument in arguments:
        if argument.startswith("--figure="):
            figure = argument.split("=", 1)[1]
            continue
        base = pathlib.Path(folder) / f"loop_{argument}"
        loop = return_ratio(read_run(f"{base}_1.txt"), read_run(f"{base}_2.txt"))
        margin, crossing = phase_margin(loop)
        print(f"{figure} = {margin:.2f}")
        print(f"pm_{argument}_deg = {margin:.2f}")
        print(f"ugf_{argument}_mhz = {crossing / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2:])
    except (OSError, LoopError) as error:
        sys.exit(f"tian: {error}")
