#!/usr/bin/env python3
"""ortherm nodeset: the cold and the hot state of the whole circuit

Every operating point of a bench starts from benches/ortherm_nodeset.inc. The
parameter start_hot picks the state: 0 (the harness's default) is the cold
state at -40 C, 1 the hot state at 125 C with DISABLE asserted, which a
falling temperature sweep needs for its first point. Each process corner has
its own states, picked by the corner's VDDIO (3.0 V ss, 3.3 V tt, 3.6 V ff),
and within a corner each node is a quadratic in vdd through the solutions at
1.08, 1.2 and 1.32 V, so it is exact at those three supplies. Run this after
any change to the netlist (make nodeset); it reads the nodeset now in
benches/ to start its own solutions. Drawn cells enter as their extracted
netlists, whose inner nodes are named x1_n for the schematic's x1.n.
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = os.path.join(ROOT, "benches", "ortherm_nodeset.inc")
CORNERS = {
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 3.0),
    "tt": ("mos_tt", "res_typ", "cap_typ", 3.3),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 3.6),
}
SUPPLIES = (1.08, 1.2, 1.32)
# corner picked by VDDIO, half way between the corners' values
SPLITS = (3.15, 3.45)
WORKERS = 4
BLOCKS = ("ptat_pair", "mirror_bank", "startup", "ctat_device", "tap_string", "comparator_pair",
          "vdd_monitor", "vddio_monitor", "release_filter", "level_shifter")
# drawn cells are simulated as extracted, as the benches do
DRAWN = tuple(block for block in BLOCKS if os.path.exists(os.path.join(ROOT, "layout", f"{block}.py")))
# The hot state is the end of a rising sweep at the 80 C setting: an
# operating point cannot reach it from the cold nodeset. Only the transient
# fallback carries the sweep across the comparator's fold, as in the benches,
# so the hot sweep keeps it in both passes.
ANALYSES = {
    "cold": "option temp=-40\nop",
    "hot": "dc temp -40 125 1",
}
# pins and their inverters follow the deck's code bits, so every setting starts right
PIN = re.compile(r"(?:p_|s_|xdut\.xstr\.)(trip|trim)(\d)(b?)$")


def netlist(block):
    if block not in DRAWN:
        return os.path.join(ROOT, "circuit", f"{block}.sp")
    path = os.path.join(ROOT, "build", "extracted", f"{block}.spice")
    if not os.path.exists(path):
        raise SystemExit(f"{block} is drawn but {os.path.relpath(path, ROOT)} is missing: run make extract first")
    return path


def deck(corner, vdd, state, raw, fallback):
    mos, res, cap, vddio = CORNERS[corner]
    includes = "\n".join(f".include {netlist(block)}" for block in BLOCKS)
    return f"""ortherm {state} operating point at {corner}
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.param vdd={vdd} vddio={vddio}
.param trip1=0 trip0=1 trim3=0 trim2=0 trim1=0 trim0=0
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15 rshunt=1e13 chgtol=1e-16
{includes}
VDD vdd 0 {{vdd}}
VDDIO vddio 0 {{vddio}}
.include harness.sp
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm
.control
set num_threads=1
set filetype=ascii
{"optran 1 1 1 100n 300u 0" if fallback or state == "hot" else ""}
{ANALYSES[state]}
write {raw} all
.endc
.end
"""


def read_point(path):
    """Node voltages of the last point of an ascii raw file, device-internal nodes left out."""
    lines = open(path).read().split("\n")
    count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
    start = lines.index("Variables:")
    names = [lines[start + 1 + index].split()[1] for index in range(count)]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()[-count:]
    voltages = {}
    for name, value in zip(names, values):
        match = re.match(r"v\(([^#]*)\)$", name)
        if match and match.group(1) not in ("vdd", "vddio"):
            voltages[match.group(1)] = float(value)
    return voltages


def fit(supplies, values):
    """Polynomial in VDD through every corner's value, by Gaussian elimination."""
    size = len(supplies)
    rows = [[supply ** power for power in range(size)] + [value] for supply, value in zip(supplies, values)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def polynomial(values):
    """Quadratic in vdd through the three supplies' values."""
    terms = fit(SUPPLIES, [values[supply] for supply in SUPPLIES])
    return "+".join(f"({term:.6g})" + "*vdd" * power for power, term in enumerate(terms))


def by_corner(expressions):
    """Pick a corner's expression by the deck's vddio."""
    ss, tt, ff = (expressions[corner] for corner in CORNERS)
    return f"vddio < {SPLITS[0]} ? {ss} : (vddio < {SPLITS[1]} ? {tt} : {ff})"


def start_nodeset(folder, environment):
    """The nodeset now in benches/, less the nodes that the netlist no longer has.

    ngspice 45 stops with a syntax error on a nodeset of a missing node, after
    a warning that names every such node, so a probe run finds them.
    """
    harness = open(os.path.join(ROOT, "benches", "harness.sp")).read()
    if ".include benches/ortherm_nodeset.inc" not in harness:
        raise SystemExit("benches/harness.sp no longer includes benches/ortherm_nodeset.inc")
    with open(os.path.join(folder, "harness.sp"), "w") as handle:
        handle.write(harness.replace(".include benches/ortherm_nodeset.inc", f".include {folder}/start.inc"))
    lines = open(TARGET).read().splitlines()
    missing = set()
    for _ in range(3):
        kept = [line for line in lines if not any(f"v({node})" in line for node in missing)]
        with open(os.path.join(folder, "start.inc"), "w") as handle:
            handle.write("\n".join(kept) + "\n")
        path = os.path.join(folder, "probe.sp")
        with open(path, "w") as handle:
            handle.write(deck("tt", 1.2, "cold", os.path.join(folder, "probe.raw"), True).replace("op\n", ""))
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment, capture_output=True, text=True)
        found = set(re.findall(r"Nodeset on non-existent node - (\S+), ignored", result.stdout + result.stderr))
        if not found - missing:
            print(f"starting from the nodeset less {len(missing)} missing nodes", file=sys.stderr)
            return
        missing |= found
    raise SystemExit("the nodeset still names missing nodes after three probe runs")


def solve(folder, environment, corner, vdd, state, fallback):
    name = f"{corner}_{round(vdd * 1000)}_{state}"
    raw = os.path.join(folder, f"{name}.raw")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, vdd, state, raw, fallback))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment, capture_output=True, text=True)
    # ngspice writes its notes, the transient fallback's among them, to stderr
    fell_back = "Transient op" in result.stdout + result.stderr
    if result.returncode != 0 or not os.path.exists(raw) or fell_back and not (fallback or state == "hot"):
        raise SystemExit(f"{name}: no plain {state} solution, see {path}")
    voltages = read_point(raw)
    vddio = CORNERS[corner][3]
    high = voltages["xdut.hot"] > 0.9 * vdd and voltages["disable"] > 0.9 * vddio
    low = voltages["xdut.hot"] < 0.1 * vdd and voltages["disable"] < 0.1 * vddio
    if not (high if state == "hot" else low):
        raise SystemExit(f"{name}: the {state} solution is not the {state} state")
    print(f"{name}: {len(voltages)} nodes", file=sys.stderr)
    return (corner, vdd, state), voltages


def main(arguments):
    # A netlist with new nodes needs a first pass that may fall back on
    # ngspice's transient operating point; the file it writes then starts a
    # second, plain pass.
    fallback = arguments == ["--bootstrap"]
    if arguments and not fallback:
        raise SystemExit("usage: make_nodeset.py [--bootstrap]")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = tempfile.mkdtemp(prefix="ortherm_nodeset_")
    shutil.copy(os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, ".spiceinit"), "a") as handle:
        handle.write(f"\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = dict(os.environ, PDK_ROOT=pdk, PDK="ihp-sg13g2")
    start_nodeset(folder, environment)

    # solve every corner, supply and state, four at a time
    cases = [(corner, vdd, state) for corner in CORNERS for vdd in SUPPLIES for state in ANALYSES]
    with ThreadPoolExecutor(WORKERS) as pool:
        solutions = dict(pool.map(lambda case: solve(folder, environment, *case, fallback), cases))

    # write one expression a node
    lines = ["* ortherm nodeset, cold state (start_hot=0) and hot state (start_hot=1)",
             "* Generated by scripts/make_nodeset.py from the -40 C operating points and the",
             "* 125 C ends of rising sweeps at ss, tt and ff, each at 1.08, 1.2 and 1.32 V.",
             "* Rerun it after any change to the netlist."]
    nodes = sorted(set.intersection(*(set(voltages) for voltages in solutions.values())))
    for node in nodes:
        pin = PIN.match(node)
        if pin:
            bit = f"{pin.group(1)}{pin.group(2)}"
            expression = f"vdd*(1-{bit})" if pin.group(3) else f"vdd*{bit}"
        else:
            cold, hot = (by_corner({corner: polynomial({vdd: solutions[(corner, vdd, state)][node] for vdd in SUPPLIES})
                                    for corner in CORNERS}) for state in ("cold", "hot"))
            expression = f"start_hot ? ({hot}) : ({cold})"
        lines.append(f".nodeset v({node})={{{expression}}}")
    with open(TARGET, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    shutil.rmtree(folder)


if __name__ == "__main__":
    main(sys.argv[1:])
