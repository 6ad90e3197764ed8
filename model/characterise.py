"""Parameters of the column's real-number model, from block simulations at the sign-off corner.

Run inside a sign-off command bench: python3 model/characterise.py PARAMETER_FILE
"""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import common_mode  # noqa: E402
import tian  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"
PIXEL = ROOT / "tests" / "cases" / "pixel_sf.sp"

NETWORKS = ("ph2", "ph3", "ph5", "ph6", "ph8", "ph9", "phb", "phc")
CAPACITORS = ("c1", "c2", "c3", "c4", "r1", "r2", "cc")
SIDES = ("p", "m")

SERVO_TOLERANCE_V = 5e-3
REST_ERROR_V = 30e-3
LEAST_GAIN = 10.0
REQUIRED_SWING_V = 0.5
LEAST_GAIN_ROWS = 7
THRESHOLD_V = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"^\s*error\b|\bfailed!|simulation\(s\) aborted|timestep too small", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CharacteriseError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise CharacteriseError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# ngspice logs

def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


def read_figures(log, names):
    """The named "name = number" lines of a log, which must hold no error."""
    problems = failures(log)
    if problems:
        raise CharacteriseError(f"ngspice: {problems[0]}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found.setdefault(match[1], []).append(match[2])
    figures = {}
    for name in names:
        if name not in found:
            raise CharacteriseError(f"no figure {name}")
        values = set()
        for text in found[name]:
            try:
                value = float(text)
            except ValueError:
                raise CharacteriseError(f"figure {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"figure {name} is {text}")
            values.add(value)
        if len(values) > 1:
            raise CharacteriseError(f"figure {name} is printed with different values")
        figures[name] = values.pop()
    return figures


# decks

def fill(text, header, netlist):
    """A deck with the corner's header, the cells and the project's root filled in."""
    lines = text.splitlines()
    if not lines:
        raise CharacteriseError("empty deck")
    if "$SIGNOFF_HEADER" not in text and "$SIGNOFF_NETLIST" not in text:
        lines[1:1] = [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    filled = "\n".join(lines) + "\n"
    for token in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if token not in filled:
            raise CharacteriseError(f"the deck does not include {token}")
    filled = filled.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    return filled.replace("$ROOT", str(ROOT))


def local_includes(text, folder):
    """The deck with each include that names the project's root inside it replaced by a filled-in
    copy in the run folder, as signoff does for a plain deck."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and pathlib.Path(words[1]).is_file():
            included = pathlib.Path(words[1]).read_text()
            if "$ROOT" in included:
                copy = folder / pathlib.Path(words[1]).name
                copy.write_text(included.replace("$ROOT", str(ROOT)))
                line = f".include {copy.name}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_parameters(text, parameters):
    """The deck with .param lines before its .end, which override the deck's own values."""
    if not parameters:
        return text
    head, end = text.rsplit(".end", 1) if ".end" in text else (text, None)
    if end is None or end.strip():
        raise CharacteriseError("the deck does not end with .end")
    lines = [f".param {name}={value}" for name, value in parameters.items()]
    return head + "\n".join(lines) + "\n.end\n"


def run_deck(source, folder, header, netlist, parameters=None):
    """Run the deck SOURCE in the run folder, with the corner and cells filled in and PARAMETERS set;
    returns its log and the CPU seconds that it took."""
    source = pathlib.Path(source)
    name = source.stem
    try:
        deck = folder / source.name
        text = local_includes(fill(source.read_text(), header, netlist), folder)
        deck.write_text(with_parameters(text, parameters))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = (folder / f"{name}.log").read_text(errors="replace")
    except (OSError, CharacteriseError) as error:
        raise CharacteriseError(f"{name}: {error}") from None
    if done.returncode != 0:
        problems = failures(text)
        reason = problems[0] if problems else f"see {folder / (name + '.log')}"
        raise CharacteriseError(f"{name}: ngspice exited with {done.returncode}: {reason}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return text, seconds


def figures_of(name, log, names):
    try:
        return read_figures(log, names)
    except CharacteriseError as error:
        raise CharacteriseError(f"{name}: {error}") from None


# open-loop gain

def deck_targets(text):
    match = re.search(r"^set targets = \( ([^)]*) \)", text, re.M)
    if not match:
        raise CharacteriseError("char_gain: no target list")
    return [float(word) for word in match[1].split()]


def gain_names(count):
    return [f"{kind}_{index}" for index in range(1, count + 1) for kind in ("target", "vod", "gain")]


def gain_points(figures, targets):
    points = []
    for index, target in enumerate(targets, 1):
        if abs(figures[f"target_{index}"] - target) > 1e-9:
            raise CharacteriseError(f"char_gain: target {index} is {figures[f'target_{index}']}, not {target}")
        points.append((target, figures[f"vod_{index}"], figures[f"gain_{index}"]))
    return points


def select_gain(points):
    """Rows (target, gain) of the unbroken run of good targets around zero, where the servo held its
    target and the amp still has gain; the range of those targets is the swing.

    The servo closes a unity loop, so the amp's input offset stays on the output at every target (up
    to 12 mV in a mismatch sample). A target counts as held when its error is that of the rest point
    within the tolerance, and the rest point's own error must stay under REST_ERROR_V."""
    points = sorted(points)
    centre = min(range(len(points)), key=lambda index: abs(points[index][0]))
    rest_error = points[centre][1] - points[centre][0]
    good = [abs(vod - target - rest_error) <= SERVO_TOLERANCE_V and gain > LEAST_GAIN
            for target, vod, gain in points]
    good[centre] = abs(rest_error) <= REST_ERROR_V and points[centre][2] > LEAST_GAIN
    if not good[centre]:
        target, vod, gain = points[centre]
        raise CharacteriseError(f"char_gain: no gain at rest (target {target} V, output {vod} V, gain {gain})")
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(points) - 1 and good[high + 1]:
        high += 1
    rows = [(target, gain) for target, _, gain in points[low:high + 1]]
    swing = (rows[0][0], rows[-1][0])
    if swing[0] > -REQUIRED_SWING_V + 1e-9 or swing[1] < REQUIRED_SWING_V - 1e-9 or len(rows) < LEAST_GAIN_ROWS:
        raise CharacteriseError(f"char_gain: the gain holds only from {swing[0]} to {swing[1]} V "
                                f"({len(rows)} targets), short of +-{REQUIRED_SWING_V} V")
    return rows, swing


# loop crossing

def time_constant(loop):
    _, crossing = tian.phase_margin(loop)
    return 1 / (2 * math.pi * crossing)


def loop_time_constants(folder):
    constants = {}
    for network in NETWORKS:
        try:
            loop = tian.return_ratio(tian.read_run(folder / f"loop_{network}_1.txt"),
                                     tian.read_run(folder / f"loop_{network}_2.txt"))
            constants[network] = time_constant(loop)
        except (OSError, tian.LoopError) as error:
            raise CharacteriseError(f"char_column: loop of {network}: {error}") from None
    return constants


# capacitors

def capacitor_names():
    names = [f"cap_{capacitor}_{side}" for capacitor in CAPACITORS for side in SIDES]
    return names + [f"total_{node}_{side}" for node in ("x", "s") for side in SIDES]


def capacitances(figures):
    """Mean of the two sides; x and s less Cc, the one named capacitor on those nodes."""
    caps = {}
    for capacitor in CAPACITORS:
        caps[capacitor] = sum(figures[f"cap_{capacitor}_{side}"] for side in SIDES) / 2
    for node in ("x", "s"):
        caps[node] = sum(figures[f"total_{node}_{side}"] - figures[f"cap_cc_{side}"] for side in SIDES) / 2
    for name, value in caps.items():
        if value <= 0:
            raise CharacteriseError(f"char_caps: capacitance {name} is {value:g} F")
    return caps


def offset(held_ph2, caps):
    return held_ph2 * caps["c1"] / (caps["c1"] + caps["cc"] + caps["x"])


# residues and thresholds

def residues(column):
    """PH3's residue, and what one cycle from PH4 to PHC with VR = 0 adds to twice that."""
    return column["held_ph3_v"], column["held_phc_v"] - 2 * column["held_ph3_v"]


def thresholds(errors):
    return THRESHOLD_V + errors["err_hi_mv"] / 1000, -THRESHOLD_V + errors["err_lo_mv"] / 1000


# pixel model

def pixel_model(path=PIXEL):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CharacteriseError(f"pixel model: {error}") from None
    values = {}
    for element in ("rsf_p", "rsf_m", "ccol_p", "ccol_m"):
        match = re.search(rf"^{element}\s+\S+\s+\S+\s+(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise CharacteriseError(f"pixel model: no line for {element} in {path}")
        values[element] = spice_number(match[1])
    for element in ("rsf", "ccol"):
        if values[f"{element}_p"] != values[f"{element}_m"]:
            raise CharacteriseError(f"pixel model: {element} differs between the sides")
    return values["rsf_p"], values["ccol_p"]


# parameter file

def number(value):
    return f"{value:.6g}"


def format_parameters(parameters, comment):
    lines = [f"# {comment}", f"temp_c {number(parameters['temp_c'])}"]
    lines += [f"gain_vod {number(vod)} {number(gain)}" for vod, gain in parameters["gain"]]
    lines.append(f"swing_v {number(parameters['swing'][0])} {number(parameters['swing'][1])}")
    lines.append(f"offset_v {number(parameters['offset'])}")
    lines.append(f"residue_v ph3 {number(parameters['residue_ph3'])}")
    lines.append(f"residue_v cycle {number(parameters['residue_cycle'])}")
    lines += [f"tau_s {network} {number(parameters['tau'][network])}" for network in NETWORKS]
    lines += [f"cap_f {name} {number(parameters['caps'][name])}" for name in CAPACITORS + ("x", "s")]
    lines.append(f"threshold_v hi {number(parameters['threshold_hi'])}")
    lines.append(f"threshold_v lo {number(parameters['threshold_lo'])}")
    lines += [f"noise_v {network} {number(parameters['noise'][network])}" for network in NETWORKS]
    lines.append(f"rsf_ohm {number(parameters['rsf'])}")
    lines.append(f"ccol_f {number(parameters['ccol'])}")
    return "\n".join(lines) + "\n"


# the corner's run

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"not set: {' '.join(missing)}")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise CharacteriseError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}") from None
    return temperature


def characterise(folder, noise=True):
    """The parameter file's text, the CPU seconds of each deck, and the column's worst common-mode
    error in the hold phases of the zero-input transient (mV). The decks run in FOLDER. Without
    noise, the hold networks' .noise is not run and the file gives their noise as zero."""
    temperature = environment()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)
    rsf, ccol = pixel_model()
    seconds = {}

    def simulate(source, names, parameters=None):
        log, seconds[source.stem] = run_deck(source, folder, header, netlist, parameters)
        return figures_of(source.stem, log, names)

    targets = deck_targets((MODEL / "char_gain.sp").read_text())
    gain = simulate(MODEL / "char_gain.sp", gain_names(len(targets)))
    rows, swing = select_gain(gain_points(gain, targets))

    caps = capacitances(simulate(MODEL / "char_caps.sp", capacitor_names()))

    threshold_hi, threshold_lo = thresholds(simulate(BENCHES / "cmp_thr.sp", ["err_hi_mv", "err_lo_mv"]))

    for stale in [*folder.glob("loop_*.txt"), folder / "cm.txt"]:
        stale.unlink(missing_ok=True)
    noise_names = [f"noise_{network}_v" for network in NETWORKS] if noise else []
    column = simulate(MODEL / "char_column.sp", ["held_ph2_v", "held_ph3_v", "held_phc_v"] + noise_names,
                      {"noise": int(noise)})
    if noise:
        output_noise = {network: column[f"noise_{network}_v"] for network in NETWORKS}
        if any(value <= 0 for value in output_noise.values()):
            raise CharacteriseError(f"char_column: output noise is not positive: {output_noise}")
    else:
        output_noise = {network: 0.0 for network in NETWORKS}
    residue_ph3, residue_cycle = residues(column)
    try:
        cm_err_mv = common_mode.common_mode(common_mode.read_columns(folder / "cm.txt"),
                                            float(os.environ["SIGNOFF_VDD"]))[0]
    except (OSError, KeyError, ValueError, common_mode.CommonModeError) as error:
        raise CharacteriseError(f"char_column: common mode: {error}") from None

    parameters = {
        "temp_c": temperature,
        "gain": rows,
        "swing": swing,
        "offset": offset(column["held_ph2_v"], caps),
        "residue_ph3": residue_ph3,
        "residue_cycle": residue_cycle,
        "tau": loop_time_constants(folder),
        "caps": caps,
        "threshold_hi": threshold_hi,
        "threshold_lo": threshold_lo,
        "noise": output_noise,
        "rsf": rsf,
        "ccol": ccol,
    }
    sample = f"seed {os.environ['SIGNOFF_SEED']}" if os.environ.get("SIGNOFF_SEED") else "nominal"
    comment = f"hemcyc column at {os.environ['SIGNOFF_CORNER']}, {os.environ.get('SIGNOFF_VDD', '?')} V, " \
              f"{number(temperature)} C, {sample}" + ("" if noise else ", noise not characterised")
    return format_parameters(parameters, comment), seconds, cm_err_mv


def main(arguments):
    if len(arguments) != 1:
        raise CharacteriseError("usage: characterise.py PARAMETER_FILE")
    text, seconds, _ = characterise(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve())
    pathlib.Path(arguments[0]).write_text(text)
    for name, value in seconds.items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"cpu_total_s = {sum(seconds.values()):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CharacteriseError, OSError) as error:
        sys.exit(f"characterise: {error}")
