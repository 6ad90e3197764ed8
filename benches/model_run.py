"""Real-number model of the column, with its parameters from block simulations at the run's corner.

    model_run.py dc        the transistor column (adc_dc) and the model convert $SIGNOFF_VID
    model_run.py linearity ramp for DNL and missing codes, a sine near Nyquist, the noise budget
    model_run.py offset    zero-input offset before and after the start-up calibration

Each run characterises the blocks afresh in $SIGNOFF_DIR, and every figure it prints comes from the
model except the transistor code of dc and the CPU time of the characterisation.
"""

import os
import pathlib
import subprocess
import sys

import adc_code
import characterise
import linearity

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "model_bench"

# a ramp of 16 conversions a code over the range and 10 LSB past each end
RAMP_CONVERSIONS = 17120
# 2039 cycles in 4096 conversions: coprime, and 118.5 kHz against the 119.0 kHz Nyquist frequency
SINE_CONVERSIONS = 4096
SINE_CYCLES = 2039
NOISE_CONVERSIONS = 200
NOISE_FIGURES = ["noise_input_lsb", "noise_summing_lsb", "noise_plates_lsb", "noise_ota_lsb", "noise_lsb"]
OFFSET_FIGURES = ["offset_register_quarter_lsb", "raw_lsb", "cal_lsb"]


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


def transistor_code(folder, vid):
    """One conversion of the column on transistors, as the adc_dc deck makes it."""
    run = folder / "transistor"
    run.mkdir(exist_ok=True)
    deck = characterise.fill((ROOT / "benches" / "adc_dc.sp").read_text(), os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"])
    head, end = deck.rsplit(".end", 1)
    if end.strip():
        raise ModelError("adc_dc.sp does not end with .end")

    # includes that name the project's root inside them get a filled-in copy here
    lines = []
    for line in head.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and "$ROOT" in pathlib.Path(words[1]).read_text():
            copy = run / pathlib.Path(words[1]).name
            copy.write_text(pathlib.Path(words[1]).read_text().replace("$ROOT", str(ROOT)))
            line = f".include {copy.name}"
        lines.append(line)
    (run / "adc_dc.sp").write_text("\n".join(lines) + f"\n.param vid={vid}\n.end\n")

    with open(run / "adc_dc.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "adc_dc.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    problems = characterise.failures((run / "adc_dc.log").read_text(errors="replace"))
    if done.returncode != 0 or problems:
        raise ModelError(f"adc_dc: ngspice exited with {done.returncode}: {problems[:1] or 'see adc_dc.log'}")
    return adc_code.read_code(adc_code.read_levels(run / "code.txt"), float(os.environ["SIGNOFF_VDD"]))


def dc(folder, params):
    vid = float(os.environ["SIGNOFF_VID"])
    conversion = run_model(folder, params, ["model_code", "model_level"], f"+vid={vid}")
    model = int(conversion["model_code"])
    print(f"model_code = {model}")
    print(f"model_level = {conversion['model_level']:.3f}")
    transistor = transistor_code(folder, vid)
    print("the transistor code is the adc_dc deck's, on the cells of this run")
    print(f"transistor_code = {transistor}")
    print(f"agree_lsb = {abs(model - transistor)}")


def linearity_figures(folder, params):
    codes = folder / "ramp.txt"
    run_model(folder, params, [], f"+ramp={RAMP_CONVERSIONS}", f"+codes={codes}")
    linearity.print_figures(linearity.ramp_figures(linearity.read_codes(codes)))

    codes = folder / "sine.txt"
    run_model(folder, params, [], f"+sine={SINE_CONVERSIONS}", f"+cycles={SINE_CYCLES}", f"+codes={codes}")
    linearity.print_figures(linearity.sine_figures(linearity.read_codes(codes), SINE_CYCLES))

    # an estimate: kT/C of every sampling event and the OTA's .noise in each network, input-referred
    print("noise below: an estimate from .noise of each hold network and kT/C of the other sampling events")
    linearity.print_figures(run_model(folder, params, NOISE_FIGURES, f"+noise={NOISE_CONVERSIONS}"))


def offset(folder, params):
    linearity.print_figures(run_model(folder, params, OFFSET_FIGURES, "+offset"))


def main(arguments):
    commands = {"dc": dc, "linearity": linearity_figures, "offset": offset}
    if len(arguments) != 1 or arguments[0] not in commands:
        raise ModelError(__doc__)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    params = folder / "params.txt"
    text, seconds = characterise.characterise()
    params.write_text(text)
    print(f"cpu_characterise_s = {sum(seconds.values()):.1f}")
    print("figures below come from the real-number model, with parameters from this run's block simulations")
    commands[arguments[0]](folder, params)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, KeyError, ValueError, ModelError, adc_code.CodeError, characterise.CharacteriseError,
            linearity.LinearityError) as error:
        sys.exit(f"model_run: {error}")
