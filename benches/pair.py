"""Crosstalk between two columns that share one bias cell and their reference and tap lines.

benches/pair.sp runs twice at the run's corner, in parallel and on one thread each:

    alone   column A without column B
    loud    both columns, B's pixel stepped from -0.398 V to +0.398 V as PH1 begins

Column A converts the same dc input in both runs. xtalk_lsb is A's code in the loud run less A's
code alone. The code moves only when crosstalk carries A's level over a code edge, so A's input sits
near the middle of a code and the change of its continuous level is printed beside it.
"""

import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import adc_code  # noqa: E402
import characterise  # noqa: E402
import common_mode  # noqa: E402
import linearity  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pair.sp"
FULL_SCALE_STEP = 0.398
RUNS = {
    "alone": {"with_b": 0},
    "loud": {"with_b": 1, "vid_b_before": -FULL_SCALE_STEP, "vid_b_after": FULL_SCALE_STEP},
}


def simulate(name, parameters, folder, header, netlist):
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    _, seconds = characterise.run_deck(DECK, run, header, netlist, parameters)
    return seconds


def column_a(run, supply):
    code = adc_code.read_code(adc_code.read_levels(run / "code_a.txt"), supply)
    level = adc_code.level(adc_code.read_decisions(run / "level_a.txt"), supply)
    cm_err_mv, _, _, _, _ = common_mode.common_mode(common_mode.read_columns(run / "cm_a.txt"), supply)
    return code, level, cm_err_mv


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    try:
        with concurrent.futures.ProcessPoolExecutor(len(RUNS)) as pool:
            jobs = {name: pool.submit(simulate, name, parameters, folder, header, netlist)
                    for name, parameters in RUNS.items()}
            seconds = {name: job.result() for name, job in jobs.items()}
        results = {name: column_a(folder / name, supply) for name in RUNS}
        code_b = adc_code.read_code(adc_code.read_levels(folder / "loud" / "code_b.txt"), supply)
    except (characterise.CharacteriseError, adc_code.CodeError, common_mode.CommonModeError) as error:
        print(f"pair: {error}", file=sys.stderr)
        return 1

    figures = {}
    for name in RUNS:
        code, level, cm_err_mv = results[name]
        figures[f"code_a_{name}"] = code
        figures[f"level_a_{name}"] = level
        figures[f"cm_err_mv_a_{name}"] = cm_err_mv
    figures["code_b"] = code_b
    figures["xtalk_lsb"] = results["loud"][0] - results["alone"][0]
    figures["xtalk_level_lsb"] = results["loud"][1] - results["alone"][1]
    for name in RUNS:
        figures[f"cpu_{name}_s"] = seconds[name]
    print("figures below come from two columns on transistors (benches/pair.sp), on the cells of this run")
    linearity.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
