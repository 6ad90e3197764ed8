"""Real-number model of the column, with its parameters from block simulations at the run's corner.

    model_run.py dc        the DC bench: the column on transistors (benches/adc_dc.sp) and the model
                           convert $SIGNOFF_VID at the same corner
    model_run.py linearity ramp for DNL and missing codes, a sine near Nyquist, the noise budget
    model_run.py offset    zero-input offset before and after the start-up calibration

Each run characterises the blocks afresh in $SIGNOFF_DIR/char, with the hold networks' .noise only
where its figures use noise. Every figure that dc prints before the model's comes from the transistor
run; the rest come from the model, except the CPU times.
"""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import adc_code  # noqa: E402
import characterise  # noqa: E402
import common_mode  # noqa: E402
import linearity  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "model_bench"
DC_DECK = ROOT / "benches" / "adc_dc.sp"

# a ramp of 16 conversions a code over the range and 10 LSB past each end
RAMP_CONVERSIONS = 17120
# 2039 cycles in 4096 conversions: coprime, and 118.5 kHz against the 119.0 kHz Nyquist frequency
SINE_CONVERSIONS = 4096
SINE_CYCLES = 2039
NOISE_CONVERSIONS = 200
NOISE_FIGURES = ["noise_input_lsb", "noise_summing_lsb", "noise_plates_lsb", "noise_ota_lsb", "noise_lsb"]
OFFSET_FIGURES = ["offset_register_quarter_lsb", "raw_lsb", "cal_lsb"]
# parameters of the DC deck that a run may set besides vid: the taps' delays, for runs at the ends of
# the column's timing requirement
DC_PARAMETERS = ("tap1_delay", "tap2_delay")


class ModelError(Exception):
    pass


def run_model(folder, params, names, *arguments):
    """Run the model's bench and read the named figures that it prints, every one of which must be there."""
    if not MODEL.is_file():
        raise ModelError(f"{MODEL} is missing: make model builds it")
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    command = [str(MODEL), f"+params={params}", f"+seed={seed}", *arguments]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(folder / "model.log", "a") as log:
        log.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise ModelError(f"model run {' '.join(arguments)} failed:\n{result.stdout}{result.stderr}")
    return characterise.figures_of("model", result.stdout, names)


def characterised(folder, noise):
    """The parameter file of this run's block simulations, with its CPU time and common-mode error."""
    text, seconds, cm_err_mv = characterise.characterise(folder / "char", noise)
    params = folder / "params.txt"
    params.write_text(text)
    return params, sum(seconds.values()), cm_err_mv


def transistor_conversion(folder, vid):
    """One conversion of the column on transistors: the DC deck's figures, code and level."""
    run = folder / "transistor"
    run.mkdir(exist_ok=True)
    parameters = {"vid": vid}
    for name in DC_PARAMETERS:
        if os.environ.get(f"SIGNOFF_{name.upper()}"):
            parameters[name] = os.environ[f"SIGNOFF_{name.upper()}"]
    log, seconds = characterise.run_deck(DC_DECK, run, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                         parameters)
    supply = float(os.environ["SIGNOFF_VDD"])
    figures = characterise.figures_of("adc_dc", log, ["iavdd_ua", "iddd_ua", "ivcm_ua", "ivcmi_ua", "ivrefp_ua",
                                                      "ivrefm_ua", "cm_ph2_mv"])
    code = adc_code.read_code(adc_code.read_levels(run / "code.txt"), supply)
    figures["code"] = code
    figures["err_lsb"] = abs(code - adc_code.ideal_code(vid))
    error_mv, peak_mv, x_low, x_high, phases = common_mode.common_mode(common_mode.read_columns(run / "cm.txt"), supply)
    figures.update(hold_phases=phases, cm_err_mv=error_mv, cm_peak_mv=peak_mv, x_cm_min_v=x_low, x_cm_max_v=x_high)
    figures["transistor_level"] = adc_code.level(adc_code.read_decisions(run / "level.txt"), supply)
    figures["cpu_transistor_s"] = seconds
    return figures


def dc(folder):
    vid = float(os.environ["SIGNOFF_VID"])
    transistors = transistor_conversion(folder, vid)
    print("figures below come from the column on transistors (benches/adc_dc.sp), on the cells of this run")
    linearity.print_figures(transistors)

    params, seconds, _ = characterised(folder, noise=False)
    conversion = run_model(folder, params, ["model_code", "model_level"], f"+vid={vid}")
    model = int(conversion["model_code"])
    print("figures below come from the real-number model, with parameters from this run's block simulations")
    linearity.print_figures({
        "cpu_characterise_s": seconds,
        "model_code": model,
        "model_level": conversion["model_level"],
        "agree_lsb": abs(model - transistors["code"]),
        "level_gap_lsb": conversion["model_level"] - transistors["transistor_level"],
    })


def linearity_figures(folder):
    params, seconds, _ = characterised(folder, noise=True)
    print(f"cpu_characterise_s = {seconds:.1f}")
    print("figures below come from the real-number model, with parameters from this run's block simulations")
    codes = folder / "ramp.txt"
    run_model(folder, params, [], f"+ramp={RAMP_CONVERSIONS}", f"+codes={codes}")
    linearity.print_figures(linearity.ramp_figures(linearity.read_codes(codes)))

    codes = folder / "sine.txt"
    run_model(folder, params, [], f"+sine={SINE_CONVERSIONS}", f"+cycles={SINE_CYCLES}", f"+codes={codes}")
    linearity.print_figures(linearity.sine_figures(linearity.read_codes(codes), SINE_CYCLES))

    # an estimate: kT/C of every sampling event and the OTA's .noise in each network, input-referred
    print("noise below: an estimate from .noise of each hold network and kT/C of the other sampling events")
    linearity.print_figures(run_model(folder, params, NOISE_FIGURES, f"+noise={NOISE_CONVERSIONS}"))


def offset(folder):
    # the calibration averages noisy conversions, so the offset run characterises the noise too
    params, seconds, cm_err_mv = characterised(folder, noise=True)
    print(f"cpu_characterise_s = {seconds:.1f}")
    print("cm_err_mv below: worst |output common mode - vcm| in the hold phases of the characterisation's "
          "zero-input transient, on transistors")
    print(f"cm_err_mv = {cm_err_mv:.3f}")
    print("figures below come from the real-number model, with parameters from this run's block simulations")
    linearity.print_figures(run_model(folder, params, OFFSET_FIGURES, "+offset"))


def main(arguments):
    commands = {"dc": dc, "linearity": linearity_figures, "offset": offset}
    if len(arguments) != 1 or arguments[0] not in commands:
        raise ModelError(__doc__)
    commands[arguments[0]](pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, KeyError, ValueError, ModelError, adc_code.CodeError, characterise.CharacteriseError,
            common_mode.CommonModeError, linearity.LinearityError) as error:
        sys.exit(f"model_run: {error}")
