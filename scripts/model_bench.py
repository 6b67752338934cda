#!/usr/bin/env python3
"""ortherm model bench"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ortherm_measure import MeasureError, crossings, read_wrdata, run_command, settle_time  # noqa: E402
from trim_search import SETTINGS, START_C, STEP_SWEEP_C, code_bits, run_parallel, sweep, write_spiceinit  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "ortherm.sv")
PROBE = os.path.join(ROOT, "model", "trip_probe.sv")

NOMINAL_VDD = 1.2
SUPPLY_STEPS = (1.08, 1.32)
CODES = (-8, 0, 7)
CORE_START_C, CORE_STOP_C, CORE_STEP_C = -40, 175, 5
# At ff the VDD monitor's core-current flag falls to leakage above 140 C at 1.08 V
# and 160 C at 1.2 V, a fold that a DC sweep crosses only where Newton happens to
# converge. No ff crossing lies above 115 C, so the ff sweeps end below the fold.
CORE_STOP_FF_C = 130
# The comparator's input sits this far below CTAT in every sweep but its own.
# A sweep whose comparator switched on its way stopped Newton at the switching
# point, and at -40 C the whole circuit's TAP lies about as far below CTAT, so
# the comparator's part of the nodeset still applies.
COLD_INPUT_V = -0.2
REACH_STEP_C = 5
# Only the taps near each sweep's crossing are fitted, because the model's
# quadratic string voltage cannot follow the leakage at the hot end.
FIT_WINDOW_C = 10
# Sweeps that cross above this are left out of the tap fit: the die never runs
# there, and the hot end's leakage bends the string voltage away from its
# quadratic.
FIT_HIGHEST_C = 150
OVERDRIVE_V = 5e-3
CURRENT_TEMPS = (-40, 27, 125)
ORIGIN_C = 100.0
CURRENT_REFERENCE = 27.0
# The currents are fitted over the operating range only: at ff the leakage
# above 125 C bends the logarithm of the current far from its quadratic.
CURRENT_HIGHEST_C = 125
# a stalled simulator fails the bench instead of holding it to signoff's limit
RUN_LIMIT_S = 900

PARAMETERS = ("PTAT_V0 PTAT_V1 PTAT_V2 LEN_60 LEN_80 LEN_100 LEN_120 LEN_TRIM LEN_HYS PROP_TRIM "
              "CTAT_V0 CTAT_V1 CTAT_V2 CTAT_V3 DIFF_PER_VDD CMP_OFFSET_V CMP_DELAY_S VDD_RISE_V VDD_FALL_V "
              "VDDIO_RISE_V VDDIO_FALL_V DETECT_TIME_S START_TIME_S REL_TIME_S IVDD_L0 IVDD_L1 IVDD_L2 "
              "IVDDIO_L0 IVDDIO_L1 IVDDIO_L2").split()

# supply pins of every block, each through its own 0 V source
SUPPLY_PINS = (("mirror_bank", "vdd"), ("startup", "vdd"), ("tap_string", "vdd"), ("comparator", "vdd"),
               ("vdd_monitor", "vdd"), ("vddio_monitor", "vdd"), ("release_filter", "vdd"),
               ("vddio_monitor", "vddio"), ("level_shifter", "vddio"))


def progress(text):
    print(text, file=sys.stderr, flush=True)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# least squares

def solve_least_squares(rows, targets):
    """Coefficients that minimise the squared residual of rows times coefficients against targets.

    Householder QR in plain Python, so the bench needs no package beyond the
    standard library. A rank-deficient system is refused.
    """
    count, width = len(rows), len(rows[0]) if rows else 0
    if count < width or width == 0:
        raise MeasureError(f"least squares with {count} points for {width} unknowns")
    matrix = [list(map(float, row)) for row in rows]
    vector = list(map(float, targets))
    if any(len(row) != width for row in matrix) or len(vector) != count:
        raise MeasureError("least squares rows of unequal length")
    if not all(math.isfinite(value) for row in matrix for value in row) or \
            not all(math.isfinite(value) for value in vector):
        raise MeasureError("least squares on nan or inf")
    scale = max(abs(value) for row in matrix for value in row) or 1.0
    for column in range(width):
        norm = math.sqrt(sum(matrix[i][column] ** 2 for i in range(column, count)))
        if norm <= 1e-12 * scale:
            raise MeasureError(f"least squares: column {column} is not independent of the others")
        alpha = -norm if matrix[column][column] > 0 else norm
        reflector = [0.0] * count
        reflector[column] = matrix[column][column] - alpha
        for i in range(column + 1, count):
            reflector[i] = matrix[i][column]
        length = sum(value * value for value in reflector[column:])
        if length == 0:
            continue
        for other in range(column, width):
            dot = sum(reflector[i] * matrix[i][other] for i in range(column, count))
            factor = 2 * dot / length
            for i in range(column, count):
                matrix[i][other] -= factor * reflector[i]
        dot = sum(reflector[i] * vector[i] for i in range(column, count))
        factor = 2 * dot / length
        for i in range(column, count):
            vector[i] -= factor * reflector[i]
    solution = [0.0] * width
    for column in range(width - 1, -1, -1):
        total = vector[column] - sum(matrix[column][k] * solution[k] for k in range(column + 1, width))
        solution[column] = total / matrix[column][column]
    return solution


def fit_polynomial(x, y, degree):
    """Coefficients c0..cN of y = sum ck x**k, by least squares."""
    if len(x) != len(y):
        raise MeasureError("polynomial fit: x and y differ in length")
    span = max(abs(value) for value in x) or 1.0
    rows = [[(value / span) ** power for power in range(degree + 1)] for value in x]
    scaled = solve_least_squares(rows, y)
    return [coefficient / span ** power for power, coefficient in enumerate(scaled)]


def polynomial(coefficients, x):
    return sum(coefficient * x ** power for power, coefficient in enumerate(coefficients))


def golden_minimum(function, low, high, iterations=80):
    """Minimum of a unimodal function between low and high, after a fixed number of steps."""
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    at_left, at_right = function(left), function(right)
    for _ in range(iterations):
        if at_left <= at_right:
            high, right, at_right = right, left, at_left
            left = high - ratio * (high - low)
            at_left = function(left)
        else:
            low, left, at_left = left, right, at_right
            right = low + ratio * (high - low)
            at_right = function(right)
    return (low + high) / 2


# model equations

def string_voltage(parameters, temperature):
    x = temperature - ORIGIN_C
    return parameters["PTAT_V0"] + parameters["PTAT_V1"] * x + parameters["PTAT_V2"] * x * x


def tap_voltage(parameters, temperature, setting, code, hot):
    length = parameters[f"LEN_{setting}"] + parameters["LEN_TRIM"] * (7 - code) + parameters["LEN_HYS"] * hot
    return string_voltage(parameters, temperature) * length / (1 + parameters["PROP_TRIM"] * (code + 8))


def ctat_voltage(parameters, temperature):
    x = temperature - ORIGIN_C
    return (parameters["CTAT_V0"] + parameters["CTAT_V1"] * x + parameters["CTAT_V2"] * x * x
            + parameters["CTAT_V3"] * x * x * x)


def difference_voltage(parameters, temperature, setting, code, hot, vdd=NOMINAL_VDD):
    return (tap_voltage(parameters, temperature, setting, code, hot) - ctat_voltage(parameters, temperature)
            + parameters["DIFF_PER_VDD"] * (vdd - NOMINAL_VDD))


# fits

def fit_string(temperatures, per_um):
    """PTAT_V0..V2 from the string voltage per um against temperature."""
    coefficients = fit_polynomial([t - ORIGIN_C for t in temperatures], per_um, 2)
    return dict(zip(("PTAT_V0", "PTAT_V1", "PTAT_V2"), coefficients))


def fit_ctat(temperatures, voltages):
    coefficients = fit_polynomial([t - ORIGIN_C for t in temperatures], voltages, 3)
    return dict(zip(("CTAT_V0", "CTAT_V1", "CTAT_V2", "CTAT_V3"), coefficients))


LENGTH_NAMES = tuple(f"LEN_{setting}" for setting in SETTINGS) + ("LEN_TRIM", "LEN_HYS")


def fit_lengths(points, string):
    """Lengths and PROP_TRIM from tap voltages, with the string voltage per um known.

    points holds (temperature, setting, code, hot, tap voltage). For a given
    PROP_TRIM the lengths follow by linear least squares; PROP_TRIM itself is
    the golden-section minimum of the squared residual.
    """
    if not points:
        raise MeasureError("no tap voltages to fit")

    def lengths_for(proportional):
        rows, targets = [], []
        for temperature, setting, code, hot, voltage in points:
            gain = string_voltage(string, temperature) / (1 + proportional * (code + 8))
            row = [gain if setting == each else 0.0 for each in SETTINGS]
            rows.append(row + [gain * (7 - code), gain * hot])
            targets.append(voltage)
        solution = solve_least_squares(rows, targets)
        residual = sum((sum(a * b for a, b in zip(row, solution)) - target) ** 2
                       for row, target in zip(rows, targets))
        return solution, residual

    proportional = golden_minimum(lambda value: lengths_for(value)[1], 0.0, 0.05)
    solution, _ = lengths_for(proportional)
    fitted = dict(zip(LENGTH_NAMES, solution))
    fitted["PROP_TRIM"] = proportional
    return fitted


def fit_tap(points, string, rounds=20):
    """String polynomial, lengths and PROP_TRIM from tap voltages, by alternating least squares.

    The string polynomial starts from string (measured across a known
    segment); each round fits the lengths for the polynomial and then the
    polynomial for the lengths. Only the product of the two is fixed by the
    taps, so the result is scaled back to the measured string voltage at
    100 C, which keeps the lengths in um.
    """
    fitted = dict(string)
    for _ in range(rounds):
        fitted.update(fit_lengths(points, fitted))
        rows, targets = [], []
        for temperature, setting, code, hot, voltage in points:
            length = ((fitted[f"LEN_{setting}"] + fitted["LEN_TRIM"] * (7 - code) + fitted["LEN_HYS"] * hot)
                      / (1 + fitted["PROP_TRIM"] * (code + 8)))
            x = (temperature - ORIGIN_C) / 100
            rows.append([length, length * x, length * x * x])
            targets.append(voltage)
        solution = solve_least_squares(rows, targets)
        fitted.update(PTAT_V0=solution[0], PTAT_V1=solution[1] / 100, PTAT_V2=solution[2] / 1e4)
    fitted.update(fit_lengths(points, fitted))
    scale = string["PTAT_V0"] / fitted["PTAT_V0"]
    for name in ("PTAT_V0", "PTAT_V1", "PTAT_V2"):
        fitted[name] *= scale
    for name in LENGTH_NAMES:
        fitted[name] /= scale
    return fitted


def worst_residual(pairs):
    """Largest absolute difference of (model, measured) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no points to compare")
    return max(abs(model - measured) for model, measured in pairs)


def fit_current(temperatures, currents):
    """L0..L2 of i = exp(L0 + L1 (T - 27) + L2 (T - 27)**2)."""
    if any(current <= 0 for current in currents):
        raise MeasureError("a supply current is not positive, so its logarithm cannot be fitted")
    return fit_polynomial([t - CURRENT_REFERENCE for t in temperatures], [math.log(c) for c in currents], 2)


def model_crossing(parameters, setting, code, hot, vdd=NOMINAL_VDD, low=-60.0, high=220.0, steps=2800):
    """Temperature at which the model's D passes CMP_OFFSET_V, rising for hot = 0, falling for hot = 1."""
    step = (high - low) / steps
    previous = None
    for index in range(steps + 1):
        temperature = low + index * step
        value = difference_voltage(parameters, temperature, setting, code, hot, vdd) - parameters["CMP_OFFSET_V"]
        if previous is not None and (previous < 0) != (value < 0):
            return temperature - step * value / (value - previous)
        previous = value
    raise MeasureError(f"the model's D never passes the offset at the {setting} C setting, code {code}")


# waveforms

def first_edge(time, value, level, direction, what, after=None):
    """First crossing of value through level after a time; level may be a list that follows the time."""
    levels = level if isinstance(level, list) else [level] * len(time)
    start = 0
    if after is not None:
        start = next((index for index, now in enumerate(time) if now >= after), len(time))
    shifted = [v - l for v, l in zip(value[start:], levels[start:])]
    found = crossings(time[start:], shifted, 0.0, direction)
    if not found:
        raise MeasureError(f"{what}: no {direction} edge" + (f" after {after * 1e6:g} us" if after else ""))
    return found[0]


def switching_point(inputs, output, level):
    """Input at which the output rises through level, which it must do once and never fall."""
    rising = crossings(inputs, output, level, "rise")
    falling = crossings(inputs, output, level, "fall")
    if len(rising) != 1 or falling:
        raise MeasureError(f"comparator: HOT rises {len(rising)} and falls {len(falling)} times through "
                           f"{level:g} V in the input sweep, not once rising")
    return rising[0]


def step_delay(time, output, step_time, level, direction, what):
    """Delay from an input step at step_time to the output's crossing of level."""
    return first_edge(time, output, level, direction, what, after=step_time) - step_time


# ngspice

def check_log(folder, name):
    path = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{name}: no log")
    with open(path, errors="replace") as handle:
        log = handle.read()
    if "Transient op" in log:
        raise MeasureError(f"{name}: an operating point came from ngspice's transient fallback, see {name}.log")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise MeasureError(f"{name}: {line.strip()}")


def run_deck(folder, name, text):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice ran out of time on {name}, see {name}.log")
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    check_log(folder, name)


def pin_sources(code, setting, hot):
    trip1, trip0 = SETTINGS[setting]
    bits = dict(zip(("trim3", "trim2", "trim1", "trim0"), code_bits(code)))
    values = " ".join(f"{name}={value}" for name, value in bits.items())
    return f".param trip1={trip1} trip0={trip0} {values} hot={hot}"


def block_nodeset(shifter=True):
    """The whole circuit's nodeset, on the nodes that the block decks share with it.

    The block decks name their instances and nets as circuit/ortherm.sp does, so
    every node of the cold and hot states applies without the XDUT prefix.
    """
    path = os.path.join(ROOT, "benches", "ortherm_nodeset.inc")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.nodeset v\(xdut\.([a-z0-9_.]+)\)=", line, re.IGNORECASE)
            if match and (shifter or not match.group(1).startswith("xls.")):
                lines.append(line.replace("v(xdut.", "v(", 1).rstrip())
    if len(lines) < 100:
        raise MeasureError(f"{path}: only {len(lines)} nodes of the circuit")
    ctat = next((line.split("=", 1)[1] for line in lines if line.startswith(".nodeset v(ctat)=")), "")
    if not ctat.startswith("{"):
        raise MeasureError(f"{path}: no CTAT node")

    # every node outside the circuit too, because Newton starts badly from a node left at 0 V
    lines.append(f".nodeset v(inn)={ctat} v(inp)={{{ctat[1:-1]}+({COLD_INPUT_V})}} v(overdrive)={COLD_INPUT_V}")
    lines.append(".nodeset v(vdd)={vdd} v(vddio)={vddio} v(release_hot)=0 v(cmp_hot)=0 v(cmp_hotb)={vdd}"
                 + (" v(disable)=0" if shifter else ""))
    lines.append(".nodeset " + " ".join(f"v(s_{block}_{pin})={{{pin}}}" for block, pin in SUPPLY_PINS))
    lines.append(".nodeset " + " ".join(f"v({pin})={{vdd*{pin}}}"
                                         for pin in ("trip1", "trip0", "trim3", "trim2", "trim1", "trim0")))
    return "\n".join(lines)


def block_deck(title, vdd_source, vddio_source, analysis, code=0, setting=100, hot=0, release_drive="0",
               overdrive=f"{COLD_INPUT_V}", vdd=NOMINAL_VDD, vddio=3.3, shifter=True, options=""):
    """Every block that the core biases, around the core, in the cold state.

    hot opens the hysteresis segment of the string alone. The comparator reads
    a copy of CTAT and that copy plus overdrive, and the release filter's HOT
    input follows release_drive (a source value in volts), so the comparator's
    loop is open. shifter=False leaves out the level shifter, which nothing
    but the supply currents needs, to save time.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    ammeters = "\n".join(f"VI_{block}_{pin} {pin} s_{block}_{pin} 0" for block, pin in SUPPLY_PINS)
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/circuit/comparator.sp
.param vdd={vdd} vddio={vddio} start_hot=0
{pin_sources(code, setting, hot)}
VDD vdd 0 {vdd_source}
VDDIO vddio 0 {vddio_source}
{ammeters}

* pins and hysteresis state
ETRIP1 trip1 0 vdd 0 {{trip1}}
ETRIP0 trip0 0 vdd 0 {{trip0}}
ETRIM3 trim3 0 vdd 0 {{trim3}}
ETRIM2 trim2 0 vdd 0 {{trim2}}
ETRIM1 trim1 0 vdd 0 {{trim1}}
ETRIM0 trim0 0 vdd 0 {{trim0}}
EHOT hot 0 vdd 0 {{hot}}
EHOTB hotb 0 vdd 0 {{1-hot}}

* core
XPAIR n1 pbias vcas rb 0 ptat_pair
XMIR s_mirror_bank_vdd 0 pbias n1 ctat top vcas mirror_bank
XSTART s_startup_vdd 0 pbias ctat kick startup
XCTAT ctat 0 ctat_device
XSTR s_tap_string_vdd 0 top tap rb trip1 trip0 trim3 trim2 trim1 trim0 hot hotb tap_string

* comparator, inputs copied from CTAT
EINN inn 0 ctat 0 1
EINP inp overdrive ctat 0 1
VOD overdrive 0 {overdrive}
XCMP s_comparator_vdd 0 pbias inp inn cmp_hot cmp_hotb comparator
XHYS 0 0 cmp_hotb 0 trim_switch
CWHOT cmp_hot 0 15f
CWHOTB cmp_hotb 0 15f

* monitors, release filter, level shifter and the DISABLE load
VREL release_hot 0 {release_drive}
XVM s_vdd_monitor_vdd 0 pbias vdd_ok vdd_monitor
XIOM s_vddio_monitor_vddio s_vddio_monitor_vdd 0 pbias vddio_ok vddio_monitor
XREL s_release_filter_vdd 0 pbias release_hot kick vdd_ok vddio_ok rel relb release_filter
{"XLS s_level_shifter_vddio 0 rel relb disable level_shifter" if shifter else ""}
CWPBIAS pbias 0 60f
CWTAP tap 0 20f
CWCTAT ctat 0 20f
CWTOP top 0 15f
CWREL rel 0 10f
CWRELB relb 0 10f
{"CLOAD disable 0 1p" if shifter else ""}

* starting state
{block_nodeset(shifter)}
{options}

.control
set num_threads=1
{analysis}
.endc
.end
"""


CORE_NODES = ["tap", "ctat", "t8", "tap120"]
CURRENT_NODES = [f"i_{block}_{pin}" for block, pin in SUPPLY_PINS]


def core_stop():
    """Last temperature of the core sweeps at the corner that signoff runs."""
    return CORE_STOP_FF_C if os.environ.get("SIGNOFF_PROCESS") == "ff" else CORE_STOP_C


def core_analysis(cases, vectors="v(tap) v(ctat) v(xstr.t8) v(xstr.tap120)"):
    """One DC temperature sweep a case; each case is (name, vdd, code, setting, hot)."""
    lines = [f"save {vectors}"]
    for name, vdd, code, setting, hot in cases:
        trip1, trip0 = SETTINGS[setting]
        bits = code_bits(code)
        lines += [f"alterparam vdd={vdd}", f"alterparam trip1={trip1}", f"alterparam trip0={trip0}",
                  f"alterparam hot={hot}"]
        lines += [f"alterparam {pin}={bit}" for pin, bit in zip(("trim3", "trim2", "trim1", "trim0"), bits)]
        lines += ["reset", f"dc temp {CORE_START_C} {core_stop()} {CORE_STEP_C}", f"wrdata {name}.dat {vectors}"]
    return "\n".join(lines)


def check_sweep_end(data, stop, what):
    if abs(data["x"][-1] - stop) > 1e-6:
        raise MeasureError(f"{what}: the sweep stopped at {data['x'][-1]:g}, not at {stop:g}")


# netlist lengths

def netlist_length(netlist, instance):
    """Drawn length in um of a resistor instance of the netlist, for example XRB of the tap string."""
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].upper() == instance.upper():
                for field in fields:
                    match = re.fullmatch(r"l=([0-9.eE+-]+)u", field, re.IGNORECASE)
                    if match:
                        return float(match.group(1))
    raise MeasureError(f"{netlist}: no length for {instance}")


# parameter file

def format_parameters(parameters, source):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise MeasureError(f"parameter {name} is not finite")
    lines = [f"// {source}"]
    lines += [f"localparam real {name} = {parameters[name]:.9e};" for name in PARAMETERS]
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Parameters of an ortherm_params.svh, every name exactly once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("//"):
        raise MeasureError(f"{path}: the first line is not a comment")
    for number, line in enumerate(lines[1:], 2):
        match = re.fullmatch(r"localparam real ([A-Z0-9_]+) = ([-+0-9.eE]+);", line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line}")
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        found[name] = float(value)
    if sorted(found) != sorted(PARAMETERS):
        raise MeasureError(f"{path}: expected the parameters {' '.join(PARAMETERS)}")
    return found


# icarus

PROBE_LINE = re.compile(r"^(trip|release)(60|80|100|120)_c = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def parse_probe(text):
    """Trip and release points of the probe's output, for every setting."""
    found = {}
    for line in text.splitlines():
        match = PROBE_LINE.match(line.strip())
        if match:
            kind, setting, value = match.groups()
            key = (kind, int(setting))
            if key in found:
                raise MeasureError(f"probe: {kind}{setting}_c printed twice")
            found[key] = float(value)
        elif line.strip().startswith(("trip", "release")):
            raise MeasureError(f"probe: garbled line: {line.strip()}")
    missing = [f"{kind}{setting}_c" for kind in ("trip", "release") for setting in SETTINGS
               if (kind, setting) not in found]
    if missing:
        raise MeasureError(f"probe: no {', '.join(missing)}")
    return found


def run_probe(folder, parameters_folder, vddio, model=None):
    model = model or MODEL
    if not os.path.isfile(model):
        raise MeasureError(f"{model}: no model")
    binary = os.path.join(folder, "trip_probe.vvp")
    compile_log = os.path.join(folder, "trip_probe_compile.log")
    with open(compile_log, "w") as log:
        result = subprocess.run(["iverilog", "-g2012", "-I", parameters_folder, "-o", binary, model, PROBE],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError("iverilog failed, see trip_probe_compile.log")
    try:
        result = subprocess.run(["vvp", "-n", binary, f"+vddio={vddio}"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError("vvp ran out of time on the trip probe")
    with open(os.path.join(folder, "trip_probe.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError("vvp failed, see trip_probe.log")
    return parse_probe(result.stdout)


# block benches

def core_cases():
    """Name, VDD, code, setting and hysteresis state of every core sweep of the fit."""
    # The hysteresis segment is fitted from code 0 alone, where the comparator runs.
    cases = [(f"core_{setting}_{code + 8}_{hot}", NOMINAL_VDD, code, setting, hot)
             for code in CODES for hot in ((0, 1) if code == 0 else (0,)) for setting in SETTINGS]
    cases += [(f"core_vdd_{round(supply * 1000)}", supply, 0, 100, 0) for supply in SUPPLY_STEPS]
    return cases


def core_sweep(folder, vddio, case):
    """Tap and CTAT voltages against temperature for one case, in a deck of its own."""
    name = case[0]
    run_deck(folder, name, block_deck(f"ortherm model bench, core sweep {name}", "{vdd}", "{vddio}",
                                      core_analysis([case]), vdd=NOMINAL_VDD, vddio=vddio, shifter=False))
    data = read_wrdata(os.path.join(folder, f"{name}.dat"), CORE_NODES)
    check_sweep_end(data, core_stop(), name)
    return data


def current_sweep(folder, vdd, vddio):
    """Supply current of every block against temperature at the corner's supplies, 100 C setting, code 0."""
    vectors = " ".join(f"i(vi_{block}_{pin})" for block, pin in SUPPLY_PINS)
    run_deck(folder, "currents", block_deck("ortherm model bench, supply currents", "{vdd}", "{vddio}",
                                            core_analysis([("currents", vdd, 0, 100, 0)], vectors),
                                            vdd=vdd, vddio=vddio))
    data = read_wrdata(os.path.join(folder, "currents.dat"), CURRENT_NODES)
    check_sweep_end(data, core_stop(), "currents")
    return data


def reach(temperature):
    """Control lines that walk the operating point from the -40 C nodeset up to a temperature.

    Newton reaches a hot operating point only from a nearby one, and the next
    analysis starts from where this one ends.
    """
    if temperature <= CORE_START_C:
        return f"option temp={temperature}"
    return f"dc temp {CORE_START_C} {temperature:.3f} {REACH_STEP_C}\noption temp={temperature:.3f}"


def comparator_runs(folder, vddio, temperature):
    """Switching point at a temperature, then its delays for OVERDRIVE_V about that point."""
    window = 4e-3
    analysis = "\n".join(["save v(cmp_hot)", reach(temperature),
                          f"dc vod {COLD_INPUT_V} {-window} 0.005",
                          f"dc vod {-window} {window} 0.00005", "wrdata comparator_dc.dat v(cmp_hot)"])
    run_deck(folder, "comparator_dc", block_deck("ortherm model bench, comparator switching point", "{vdd}",
                                                 "{vddio}", analysis, vdd=NOMINAL_VDD, vddio=vddio))
    data = read_wrdata(os.path.join(folder, "comparator_dc.dat"), ["hot"])
    check_sweep_end(data, window, "comparator_dc")
    offset = switching_point(data["x"], data["hot"], NOMINAL_VDD / 2)

    # step the input across the switching point and back
    low, high = offset - OVERDRIVE_V, offset + OVERDRIVE_V
    # The source's DC value stays cold for the walk up in temperature, and is
    # then moved to the step's low side, from where the transient starts.
    source = (f"dc {COLD_INPUT_V} pwl(0 {low} {STEP_UP} {low} {STEP_UP + 10e-9} {high} {STEP_DOWN} {high} "
              f"{STEP_DOWN + 10e-9} {low})")
    analysis = "\n".join(["save v(cmp_hot)", reach(temperature), f"dc vod {COLD_INPUT_V} {low} 0.005",
                          f"alter @vod[dc] = {low}", f"tran 0.2u {2 * STEP_DOWN - STEP_UP}",
                          "wrdata comparator_tran.dat v(cmp_hot)"])
    run_deck(folder, "comparator_tran", block_deck("ortherm model bench, comparator delay", "{vdd}", "{vddio}",
                                                   analysis, overdrive=source, vdd=NOMINAL_VDD, vddio=vddio))
    trace = read_wrdata(os.path.join(folder, "comparator_tran.dat"), ["hot"])
    rise = step_delay(trace["x"], trace["hot"], STEP_UP, NOMINAL_VDD / 2, "rise", "comparator rising")
    fall = step_delay(trace["x"], trace["hot"], STEP_DOWN, NOMINAL_VDD / 2, "fall", "comparator falling")
    return offset, rise, fall


STEP_UP, STEP_DOWN = 5e-6, 35e-6


def monitor_ramps(folder, vdd, vddio, temperature):
    """Both monitors' thresholds on slow ramps at the corner's supplies and temperature."""
    vdd_source = (f"pwl(0 {vdd} {VDD_FALLS} {vdd} {VDD_RISES} {RAMP_VDD_LOW} {VDD_RISES + RAMP_TIME} {vdd})")
    vddio_source = (f"pwl(0 {vddio} {VDDIO_FALLS} {vddio} {VDDIO_RISES} {RAMP_VDDIO_LOW} "
                    f"{VDDIO_RISES + RAMP_TIME} {vddio})")

    # Keep the step at 0.5 us: with longer steps the run stopped with a time
    # step too small where VDD_OK falls at 125 C.
    analysis = "\n".join(["save v(vdd) v(vddio) v(vdd_ok) v(vddio_ok)", reach(temperature),
                          f"tran 10n {VDDIO_RISES + RAMP_TIME + 50e-6} 0 0.5u",
                          "wrdata monitors.dat v(vdd) v(vddio) v(vdd_ok) v(vddio_ok)"])
    run_deck(folder, "monitors", block_deck("ortherm model bench, monitor ramps", vdd_source, vddio_source,
                                            analysis, vdd=vdd, vddio=vddio))
    trace = read_wrdata(os.path.join(folder, "monitors.dat"), ["vdd", "vddio", "vdd_ok", "vddio_ok"])
    return monitor_thresholds(trace)


# ramps of the monitor run, s and V, about 1 mV/us for VDD and 3 mV/us for VDDIO
RAMP_TIME = 0.4e-3
VDD_FALLS, VDDIO_FALLS = 0.05e-3, 0.95e-3
VDD_RISES, VDDIO_RISES = VDD_FALLS + RAMP_TIME, VDDIO_FALLS + RAMP_TIME
RAMP_VDD_LOW, RAMP_VDDIO_LOW = 0.8, 2.2


def monitor_thresholds(trace):
    """Rising and falling thresholds of both monitors: the supply where its flag passes VDD/2."""
    time = trace["x"]
    half = [value / 2 for value in trace["vdd"]]

    def threshold(supply, flag, direction, after):
        when = first_edge(time, trace[flag], half, direction, flag.upper(), after=after)
        return interpolate(time, trace[supply], when)

    vdd_fall = threshold("vdd", "vdd_ok", "fall", VDD_FALLS)
    vdd_rise = threshold("vdd", "vdd_ok", "rise", VDD_RISES)
    vddio_fall = threshold("vddio", "vddio_ok", "fall", VDDIO_FALLS)
    vddio_rise = threshold("vddio", "vddio_ok", "rise", VDDIO_RISES)
    return vdd_rise, vdd_fall, vddio_rise, vddio_fall


def interpolate(time, value, when):
    for index in range(1, len(time)):
        if time[index] >= when:
            span = time[index] - time[index - 1]
            share = (when - time[index - 1]) / span if span else 0.0
            return value[index - 1] + share * (value[index] - value[index - 1])
    raise MeasureError(f"{when:g} s lies outside the run")


# power-up, release and dips, times in s
# Each wait outlasts the longest start-up and release time seen at the corners
# (48 and 102 us).
POWER_UP = 1e-6
HOT_CLEAR = 100e-6
VDDIO_DIP = 250e-6
DIP_EDGE = 10e-6
DIP_HOLD = 10e-6
VDD_DIP = 440e-6
TIMING_STOP = 470e-6


def timing_run(folder, vdd, vddio):
    """Power-up, release and both supply dips of the blocks from the monitors to DISABLE; the trace."""
    edge = 1e-6
    dip_vdd, dip_vddio = 0.6, 2.0

    def dip(level, nominal, start):
        return (f"{start} {nominal} {start + DIP_EDGE} {level} {start + DIP_EDGE + DIP_HOLD} {level} "
                f"{start + 2 * DIP_EDGE + DIP_HOLD} {nominal}")

    vdd_source = f"pwl(0 0 {POWER_UP} 0 {POWER_UP + edge} {vdd} {dip(dip_vdd, vdd, VDD_DIP)})"
    vddio_source = f"pwl(0 0 {POWER_UP} 0 {POWER_UP + edge} {vddio} {dip(dip_vddio, vddio, VDDIO_DIP)})"
    release_drive = f"pwl(0 {vdd} {HOT_CLEAR} {vdd} {HOT_CLEAR + 10e-9} 0)"
    vectors = "v(vdd) v(vddio) v(disable) v(xpair.s)"

    # Start from zero with uic, as the supplies do, so no operating point is solved.
    # The shunt and tolerance are those of the ramp and brown-out benches: without
    # them the run stopped at its first time point, with no DC path on the core.
    analysis = "\n".join([f"save {vectors}", f"tran 10n {TIMING_STOP} 0 0.5u uic", f"wrdata timing.dat {vectors}"])
    run_deck(folder, "timing", block_deck("ortherm model bench, power-up, release and dips", vdd_source,
                                          vddio_source, analysis, release_drive=release_drive, vdd=vdd,
                                          vddio=vddio, options=".options rshunt=1e11 abstol=1e-14"))
    return read_wrdata(os.path.join(folder, "timing.dat"), ["vdd", "vddio", "disable", "vs"])


def timing_figures(trace, vdd_rise, vdd_fall, vddio_fall):
    """Start, release and both detection times, s, of a run on the schedule of timing_run."""
    time = trace["x"]
    half_io = [value / 2 for value in trace["vddio"]]

    # core start from VDD passing its rising threshold
    window = [index for index, now in enumerate(time) if now < HOT_CLEAR]
    settled = settle_time([time[i] for i in window], [trace["vs"][i] for i in window], 0.02)
    powered = first_edge(time, trace["vdd"], vdd_rise, "rise", "VDD at power-up")
    start = settled - powered

    release = first_edge(time, trace["disable"], half_io, "fall", "DISABLE release", after=HOT_CLEAR) - HOT_CLEAR
    if release + HOT_CLEAR > VDDIO_DIP:
        raise MeasureError("DISABLE released only after the VDDIO dip began")

    io_cross = first_edge(time, trace["vddio"], vddio_fall, "fall", "VDDIO dip", after=VDDIO_DIP)
    io_assert = first_edge(time, trace["disable"], half_io, "rise", "DISABLE on the VDDIO dip", after=VDDIO_DIP)
    back = first_edge(time, trace["disable"], half_io, "fall", "DISABLE after the VDDIO dip", after=io_assert)
    if back > VDD_DIP:
        raise MeasureError("DISABLE released only after the VDD dip began")
    vdd_cross = first_edge(time, trace["vdd"], vdd_fall, "fall", "VDD dip", after=VDD_DIP)
    vdd_assert = first_edge(time, trace["disable"], half_io, "rise", "DISABLE on the VDD dip", after=VDD_DIP)
    return start, release, io_assert - io_cross, vdd_assert - vdd_cross


def whole_trip(folder, vddio, setting):
    """Rising trip of the whole circuit at 1.2 V and code 0, over the trip bench's window."""
    trip = sweep(folder, f"whole_{setting}", NOMINAL_VDD, vddio, setting, 0, START_C, setting + 45, STEP_SWEEP_C)
    progress(f"whole circuit: {setting} C setting trips at {trip:.2f} C")
    return trip


# fit from the block runs

def fit_core(sweeps, base):
    """Tap, trim, hysteresis and CTAT parameters from the core sweeps at 1.2 V.

    base is the length of XRB in um. Returns the parameters, the core's own
    crossing of TAP and CTAT for every sweep, and the fit's figures.
    """
    parameters, figures = {}, {}
    # core crossings, where the comparator decides
    crossing_c = {}
    for key, data in sweeps.items():
        if key[0] != NOMINAL_VDD:
            continue
        found = crossings(data["x"], [a - b for a, b in zip(data["tap"], data["ctat"])], 0.0, "rise")
        if not found:
            raise MeasureError(f"core: TAP never passes CTAT at the {key[2]} C setting, code {key[1]}, h = {key[3]}")
        crossing_c[key] = found[0]
    fitted = [key for key in crossing_c if crossing_c[key] <= FIT_HIGHEST_C]
    if not all((NOMINAL_VDD, 0, 100, hot) in fitted for hot in (0, 1)):
        raise MeasureError(f"core: the 100 C setting crosses above {FIT_HIGHEST_C} C at code 0")
    low = max(CORE_START_C, min(crossing_c[key] for key in fitted) - FIT_WINDOW_C)
    high = min(CORE_STOP_C, max(crossing_c[key] for key in fitted) + FIT_WINDOW_C)
    figures.update(fit_low_c=low, fit_high_c=high)

    # string voltage per um across XRB at code -8
    reference = sweeps[(NOMINAL_VDD, -8, 100, 0)]
    inside = [index for index, t in enumerate(reference["x"]) if low <= t <= high]
    per_um = [(reference["tap120"][i] - reference["t8"][i]) / base for i in inside]
    string = fit_string([reference["x"][i] for i in inside], per_um)

    # The proportional trim moves I0 in the CTAT branch too, by about 1 mV at the
    # ends of the code, and the model's CTAT voltage has no code. Each tap is
    # therefore taken against the CTAT voltage at code 0, so that D and the trip
    # of every code stay right.
    points = []
    for (supply, code, setting, hot), data in sweeps.items():
        if (supply, code, setting, hot) not in fitted:
            continue
        ctat_zero = sweeps[(supply, 0, setting, hot)]["ctat"]
        middle = crossing_c[(supply, code, setting, hot)]
        points += [(t, setting, code, hot, tap - ctat + zero)
                   for t, tap, ctat, zero in zip(data["x"], data["tap"], data["ctat"], ctat_zero)
                   if abs(t - middle) <= FIT_WINDOW_C]
    parameters.update(fit_tap(points, string))
    tap_fit = worst_residual((tap_voltage(parameters, t, s, c, h), v) for t, s, c, h, v in points)

    # CTAT at code 0 across the window
    ctat_points = [(t, voltage) for (supply, code, setting, hot), data in sweeps.items()
                   if supply == NOMINAL_VDD and code == 0
                   for t, voltage in zip(data["x"], data["ctat"]) if low <= t <= high]
    parameters.update(fit_ctat([t for t, _ in ctat_points], [v for _, v in ctat_points]))
    ctat_fit = worst_residual((ctat_voltage(parameters, t), v) for t, v in ctat_points)
    shifts = [abs(a - b) for code in (-8, 7)
              for a, b in zip(sweeps[(NOMINAL_VDD, code, 100, 0)]["ctat"], sweeps[(NOMINAL_VDD, 0, 100, 0)]["ctat"])]
    figures.update(tap_fit_mv=tap_fit * 1e3, ctat_fit_mv=ctat_fit * 1e3, ctat_trim_shift_mv=max(shifts) * 1e3,
                   string_per_um_100c_uv=parameters["PTAT_V0"] * 1e6, prop_trim=parameters["PROP_TRIM"])

    # model crossings against the core's
    parameters["CMP_OFFSET_V"], parameters["DIFF_PER_VDD"] = 0.0, 0.0
    errors = {key: model_crossing(parameters, key[2], key[1], key[3]) - crossing_c[key] for key in crossing_c}
    figures["core_crossing_error_c"] = max((errors[key] for key in fitted), key=abs)
    figures["fitted_sweeps"] = len(fitted)
    for setting in SETTINGS:
        figures[f"core_crossing{setting}_error_c"] = errors[(NOMINAL_VDD, 0, setting, 0)]
    return parameters, crossing_c, figures


def fit_parameters(folder, vdd, vddio, temperature, whole=True):
    """The model's parameters and, with whole, the whole circuit's trip at every setting."""
    # run every block simulation that needs no fitted figure side by side
    cases = core_cases()
    jobs = [("core", case) for case in cases] + [("currents", None), ("monitors", None), ("timing", None)]
    if whole:
        jobs += [("whole", setting) for setting in SETTINGS]
    progress(f"{len(cases)} core sweeps, the current sweep, the monitor ramps, the timing run"
             + (" and four whole-circuit sweeps" if whole else "") + ", side by side")

    def run(job):
        kind, item = job
        if kind == "core":
            return core_sweep(folder, vddio, item)
        if kind == "currents":
            return current_sweep(folder, vdd, vddio)
        if kind == "monitors":
            return monitor_ramps(folder, vdd, vddio, temperature)
        if kind == "timing":
            return timing_run(folder, vdd, vddio)
        return whole_trip(folder, vddio, item)

    results = run_parallel(run, jobs)
    sweeps = {case[1:]: data for case, data in zip(cases, results)}
    currents, thresholds, timing = results[len(cases):len(cases) + 3]
    trips = dict(zip(SETTINGS, results[len(cases) + 3:])) if whole else None

    parameters, crossing_c, figures = fit_core(sweeps, netlist_length(os.environ["SIGNOFF_NETLIST"], "XRB"))
    for name, value in figures.items():
        report(name, value)


    # comparator
    progress("comparator: switching point and delays")
    core_crossing = crossing_c[(NOMINAL_VDD, 0, 100, 0)]
    offset, rise, fall = comparator_runs(folder, vddio, round(core_crossing * 2) / 2)
    parameters["CMP_OFFSET_V"] = offset
    parameters["CMP_DELAY_S"] = max(rise, fall)
    report("cmp_offset_mv", offset * 1e3)
    report("cmp_rise_delay_us", rise * 1e6)
    report("cmp_fall_delay_us", fall * 1e6)

    # supply term at the 100 C setting's crossing
    parameters["DIFF_PER_VDD"] = 0.0
    crossing = model_crossing(parameters, 100, 0, 0)
    changes = []
    for supply in SUPPLY_STEPS:
        data = sweeps[(supply, 0, 100, 0)]
        changes.append(interpolate(data["x"], [a - b for a, b in zip(data["tap"], data["ctat"])], crossing))
    parameters["DIFF_PER_VDD"] = (changes[1] - changes[0]) / (SUPPLY_STEPS[1] - SUPPLY_STEPS[0])
    report("diff_per_vdd_mv_per_v", parameters["DIFF_PER_VDD"] * 1e3)

    # supply currents at the corner's VDD
    data = currents
    temps = data["x"]
    totals = {"vdd": [0.0] * len(temps), "vddio": [0.0] * len(temps)}
    for block, pin in SUPPLY_PINS:
        values = data[f"i_{block}_{pin}"]
        totals[pin] = [a + b for a, b in zip(totals[pin], values)]
        for point in CURRENT_TEMPS:
            report(f"{block}_{pin}_{point if point >= 0 else 'm' + str(-point)}c_na",
                   interpolate(temps, values, point) * 1e9)
    inside = [index for index, t in enumerate(temps) if t <= CURRENT_HIGHEST_C]
    for pin, prefix in (("vdd", "IVDD"), ("vddio", "IVDDIO")):
        points = [(temps[i], totals[pin][i]) for i in inside]
        coefficients = fit_current([t for t, _ in points], [i for _, i in points])
        parameters.update({f"{prefix}_L{k}": value for k, value in enumerate(coefficients)})
        errors = [abs(math.exp(polynomial(coefficients, t - CURRENT_REFERENCE)) / i - 1) for t, i in points]
        report(f"{pin}_current_27c_na", interpolate(temps, totals[pin], 27) * 1e9)
        report(f"{pin}_current_fit_pct", max(errors) * 100)

    # monitors
    vdd_rise, vdd_fall, vddio_rise, vddio_fall = thresholds
    if not (vdd_fall < vdd_rise and vddio_fall < vddio_rise):
        raise MeasureError(f"a monitor's falling threshold is not below its rising one: VDD {vdd_fall:.3f} / "
                           f"{vdd_rise:.3f} V, VDDIO {vddio_fall:.3f} / {vddio_rise:.3f} V")
    parameters.update(VDD_RISE_V=vdd_rise, VDD_FALL_V=vdd_fall, VDDIO_RISE_V=vddio_rise, VDDIO_FALL_V=vddio_fall)
    for name in ("VDD_RISE_V", "VDD_FALL_V", "VDDIO_RISE_V", "VDDIO_FALL_V"):
        report(name.lower(), parameters[name])

    # timing
    start, release, detect_vddio, detect_vdd = timing_figures(timing, vdd_rise, vdd_fall, vddio_fall)
    # A fast fall can trip a monitor above its slow-ramp threshold, so one
    # detection time may be negative; the model takes the longer of the two.
    parameters.update(START_TIME_S=start, REL_TIME_S=release, DETECT_TIME_S=max(detect_vdd, detect_vddio))
    if min(start, release, parameters["DETECT_TIME_S"]) <= 0:
        raise MeasureError(f"a time is not positive: start {start:g}, release {release:g}, "
                           f"detection {detect_vdd:g} and {detect_vddio:g} s")
    report("start_us", start * 1e6)
    report("release_us", release * 1e6)
    report("detect_vdd_us", detect_vdd * 1e6)
    report("detect_vddio_us", detect_vddio * 1e6)
    return parameters, trips


def main():
    parser = argparse.ArgumentParser(description="ortherm model bench")
    parser.add_argument("--params-only", action="store_true", help="fit and write the parameters, then stop")
    parser.add_argument("--copy-to", help="also copy the parameter file into this folder")
    parser.add_argument("--model", default=MODEL, help="model source, model/ortherm.sv unless given")
    arguments = parser.parse_args()

    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddio = float(os.environ["SIGNOFF_VDDIO"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    write_spiceinit(folder)

    # fit
    parameters, trips = fit_parameters(folder, vdd, vddio, temperature, whole=not arguments.params_only)
    source = (f"Generated by scripts/model_bench.py from block simulations of circuit/*.sp, drawn core extracted, "
              f"at corner {corner} ({vdd:g} V, {vddio:g} V, {temperature:g} C)")
    path = os.path.join(folder, "ortherm_params.svh")
    with open(path, "w") as handle:
        handle.write(format_parameters(parameters, source))
    read_parameters(path)
    progress(f"wrote {path}")
    if arguments.copy_to:
        os.makedirs(arguments.copy_to, exist_ok=True)
        shutil.copy(path, os.path.join(arguments.copy_to, "ortherm_params.svh"))
        progress(f"copied it into {arguments.copy_to}")
    if arguments.params_only:
        return 0

    # model
    progress("model: trip probe in Icarus")
    probe = run_probe(folder, folder, vddio, arguments.model)
    for setting in SETTINGS:
        progress(f"model: {setting} C setting trips at {probe[('trip', setting)]:.2f} C, "
                 f"releases at {probe[('release', setting)]:.2f} C")
        if not probe[("release", setting)] < probe[("trip", setting)]:
            raise MeasureError(f"model: the {setting} C setting releases at or above its trip")

    # transistors
    report("model_trip100_c", probe[("trip", 100)])
    report("transistor_trip100_c", trips[100])
    report("hysteresis_c", probe[("trip", 100)] - probe[("release", 100)])
    for setting in SETTINGS:
        name = "trip_difference_c" if setting == 100 else f"trip{setting}_difference_c"
        report(name, probe[("trip", setting)] - trips[setting])
    return 0


if __name__ == "__main__":
    run_command(main)
