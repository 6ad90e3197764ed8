"""Datasheet plots, each drawn from the folder that one recorded signoff run leaves."""

import argparse
import math
import pathlib
import sys
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import common_mode  # noqa: E402
import linearity  # noqa: E402
import model_run  # noqa: E402
import tian  # noqa: E402
import wrdata  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
except ImportError:
    sys.exit("plot: matplotlib is missing (python3 -m pip install matplotlib)")

LSB = 0.8 / 2 ** linearity.BITS
CLOCK_HZ = 20e6
CLOCKS_PER_CONVERSION = 84
SIZE = (6.4, 4.0)
DPI = 100

# model_bench's ramp runs 10 LSB past each end over the whole record
RAMP_AMPLITUDE = 0.4 + 10 * LSB

# the conversion's three PHC phases in ota_settle, and the time into PHC that err_mv is measured at
PHC_STARTS = (1325e-9, 1925e-9, 2525e-9)
PHC_LENGTH = 50e-9
READING = 24.9e-9


class PlotError(Exception):
    pass


def run_file(folder, name):
    path = pathlib.Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path} is missing: make record-plots makes the run")
    return path


def save(figure, path, folder):
    folder = pathlib.Path(folder).resolve()
    source = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots/plot.py", "Source": str(source)})
    pyplot.close(figure)


def transfer(folder, output):
    codes = linearity.read_codes(run_file(folder, "ramp.txt"))
    if len(codes) != model_run.RAMP_CONVERSIONS:
        raise PlotError(f"ramp.txt holds {len(codes)} codes, not {model_run.RAMP_CONVERSIONS}")
    hits = linearity.histogram(codes)
    dnl = linearity.dnl(hits)
    inl = linearity.inl(dnl)
    figures = linearity.ramp_figures(codes)

    # Each input is taken at the middle of its conversion's slot of the ramp. The sample lies
    # somewhere in that slot, so the input is right to within 1/32 LSB.
    inputs = -RAMP_AMPLITUDE + 2 * RAMP_AMPLITUDE * (numpy.arange(len(codes)) + 0.5) / len(codes)

    figure = pyplot.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, width_ratios=(1, 1.5))
    curve = figure.add_subplot(grid[:, 0])
    upper = figure.add_subplot(grid[0, 1])
    lower = figure.add_subplot(grid[1, 1], sharex=upper)

    curve.plot(inputs, codes, linewidth=1)
    curve.set_xlabel("differential input (V)")
    curve.set_ylabel("output code")
    curve.set_xlim(-RAMP_AMPLITUDE, RAMP_AMPLITUDE)
    curve.set_ylim(0, linearity.TOP)
    curve.grid(True, alpha=0.3)

    steps = numpy.arange(linearity.TOP + 1)
    upper.plot(steps[1:linearity.TOP], dnl[1:linearity.TOP], ".", markersize=1.5,
               label=f"DNL, worst {figures['dnl_lsb']:.3f} LSB")
    upper.set_ylabel("DNL (LSB)")
    upper.tick_params(labelbottom=False)
    lower.plot(steps[1:], inl, linewidth=0.8, color="tab:orange",
               label=f"INL, worst {figures['inl_lsb']:.3f} LSB")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("output code")
    lower.set_xlim(0, linearity.TOP)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(loc="upper right", fontsize="small", markerscale=4)
        top = max(0.25, 1.3 * numpy.nanmax(numpy.abs(axes.lines[0].get_ydata())))
        axes.set_ylim(-top, top)

    figure.tight_layout()
    save(figure, output, folder)
    return {**figures, "conversions": len(codes)}


def spectrum(folder, output):
    codes = linearity.read_codes(run_file(folder, "sine.txt"))
    if len(codes) != model_run.SINE_CONVERSIONS:
        raise PlotError(f"sine.txt holds {len(codes)} codes, not {model_run.SINE_CONVERSIONS}")
    cycles = model_run.SINE_CYCLES
    figures = linearity.sine_figures(codes, cycles)

    # a full-scale sine has a peak of half the code range
    power = linearity.power_spectrum(codes)
    full_scale = (2 ** linearity.BITS / 2 * len(codes)) ** 2 / 2
    level = 10 * numpy.log10(numpy.maximum(power, 1e-30) / full_scale)
    rate = CLOCK_HZ / CLOCKS_PER_CONVERSION
    frequency = numpy.arange(len(power)) * rate / len(codes)

    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.plot(frequency[1:] / 1e3, level[1:], linewidth=0.6,
              label=f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_xlim(0, rate / 2e3)
    axes.set_ylim(max(-160, 10 * math.floor(level[1:].min() / 10)), 10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize="small")

    figure.tight_layout()
    save(figure, output, folder)
    return {**figures, "signal_dbfs": level[cycles], "signal_khz": frequency[cycles] / 1e3,
            "conversion_rate_khz": rate / 1e3}


def spec_limit(name):
    with open(ROOT / "signoff" / "hemcyc.limits.toml", "rb") as limits:
        rows = [row for row in tomllib.load(limits).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"no single row {name} with a max in the limits")
    return rows[0]["max"]


def cycle_figures(log, name):
    """A figure that ota_settle prints once for each cycle, in the cycles' order."""
    values = [float(match[2]) for match in map(characterise.FIGURE.match, log.splitlines()) if match and match[1] == name]
    if len(values) != len(PHC_STARTS):
        raise PlotError(f"ota_settle run.log holds {len(values)} values of {name}, not {len(PHC_STARTS)}")
    return values


def settling(folder, output):
    rows = common_mode.read_columns(run_file(folder, "cm.txt"))
    log = run_file(folder, "run.log").read_text()
    problems = characterise.failures(log)
    if problems:
        raise PlotError(f"ota_settle run.log: {problems[0]}")
    inputs, finals, printed = (cycle_figures(log, name) for name in ("vid_v", "residue_mv", "err_mv"))
    limit = spec_limit("settling")

    clock = max(row[1] for row in rows) / 2
    edges = wrdata.rising(rows, 1, clock)
    for instant in PHC_STARTS + (PHC_STARTS[-1] + PHC_LENGTH,):
        if not any(abs(edge - instant) < 1e-9 for edge in edges):
            raise PlotError(f"no clock edge at {instant * 1e9:.0f} ns: PHC has moved in the bench")

    times = numpy.array([row[0] for row in rows])
    output_difference = numpy.array([row[4] - row[5] for row in rows])
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    result = {}
    for cycle, (start, vid, final_mv, err_mv) in enumerate(zip(PHC_STARTS, inputs, finals, printed)):
        window = (times >= start - 2e-9) & (times <= start + PHC_LENGTH - 1e-9)
        if numpy.count_nonzero(window) < 20:
            raise PlotError("cm.txt holds too few samples around PHC")
        into = (times[window] - start) * 1e9
        final = final_mv / 1e3
        error = numpy.abs(output_difference[window] - final)
        at_reading = abs(numpy.interp(start + READING, times, output_difference) - final)
        label = f"{vid:+.3f} V"
        upper.plot(into, (output_difference[window] - final) * 1e3, linewidth=1, label=label)
        lower.semilogy(into, numpy.maximum(error, 1e-7) * 1e3, linewidth=1,
                       label=f"{label}: {at_reading * 1e3:.3f} mV at {READING * 1e9:.1f} ns")
        result.update({f"final_mv_{cycle}": final_mv, f"err_reading_mv_{cycle}": at_reading * 1e3, f"printed_err_mv_{cycle}": err_mv})
    upper.set_ylabel("output less final (mV)")
    upper.legend(loc="upper right", fontsize="small")
    lower.axhline(limit, color="tab:red", linestyle=":", linewidth=0.8, label=f"limit {limit:g} mV")
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time into PHC (ns)")
    lower.set_ylim(1e-3, 100)
    lower.legend(loc="upper right", fontsize="small")
    for axes in (upper, lower):
        axes.axvline(READING * 1e9, color="gray", linewidth=0.5)
        axes.grid(True, alpha=0.3, which="both")
    lower.set_xlim(-2, PHC_LENGTH * 1e9 - 1)

    figure.tight_layout()
    save(figure, output, folder)
    return result


def loop(folder, output):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=SIZE, sharex=True)
    figures = {}
    for kind, label in (("dm", "differential"), ("cm", "common mode")):
        base = f"loop_{kind}_ph3"
        gain = tian.return_ratio(tian.read_run(run_file(folder, f"{base}_1.txt")),
                                 tian.read_run(run_file(folder, f"{base}_2.txt")))
        margin, crossing = tian.phase_margin(gain)
        frequency = numpy.array([point[0] for point in gain])
        values = numpy.array([point[1] for point in gain])
        phase = numpy.degrees(numpy.unwrap(numpy.angle(values)))
        upper.semilogx(frequency, 20 * numpy.log10(numpy.abs(values)), linewidth=1,
                       label=f"{label}, PM {margin:.1f} deg at {crossing / 1e6:.1f} MHz")
        line, = lower.semilogx(frequency, phase, linewidth=1)
        lower.plot([crossing], [margin - 180], "o", color=line.get_color(), markersize=4)
        figures.update({f"pm_{kind}_deg": margin, f"ugf_{kind}_mhz": crossing / 1e6,
                        f"dc_gain_{kind}_db": 20 * math.log10(abs(values[0]))})

    upper.axhline(0, color="gray", linewidth=0.5)
    upper.set_ylabel("loop gain (dB)")
    upper.legend(loc="upper right", fontsize="small")
    lower.axhline(-180, color="gray", linewidth=0.5)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_xlim(frequency[0], frequency[-1])
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3, which="both")

    figure.tight_layout()
    save(figure, output, folder)
    return figures


def main(arguments=None):
    commands = {"transfer": transfer, "spectrum": spectrum, "settling": settling, "loop": loop}
    parser = argparse.ArgumentParser(description="datasheet plots from recorded signoff runs")
    parser.add_argument("plot", choices=commands)
    parser.add_argument("run", help="run folder of the bench at its corner")
    parser.add_argument("png")
    options = parser.parse_args(arguments)

    folder = pathlib.Path(options.run)
    if not folder.is_dir():
        raise PlotError(f"{folder} is not a run folder: make record-plots makes the run")
    figures = commands[options.plot](folder, options.png)
    print(f"{options.png} from {folder}")
    linearity.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (OSError, PlotError, characterise.CharacteriseError, common_mode.CommonModeError,
            linearity.LinearityError, tian.LoopError) as error:
        sys.exit(f"plot: {error}")
