#!/usr/bin/env python3
"""PBIAS load and comparator offset against VDD"""

import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from make_nodeset import read_point  # noqa: E402

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 3.3),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 3.0),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 3.6),
}
BLOCKS = ("ptat_pair", "mirror_bank", "startup", "ctat_device", "tap_string", "comparator_pair",
          "vdd_monitor", "vddio_monitor", "release_filter", "level_shifter")
DRAWN = ("ptat_pair", "ctat_device", "comparator_pair")
# blocks whose PBIAS gate and drain leads get a 0 V source each, one per device group
LEADS = ("mirror_bank", "comparator", "startup", "vdd_monitor", "vddio_monitor", "release_filter")
SLOPE_SPAN = 1.0
# offset sweep around the walked TAP - CTAT
VOS_SPAN = 3e-3
VOS_STEP = 0.01e-3
INJECTION = 100e-12


def instance(block):
    return {"mirror_bank": "xmir", "comparator": "xcmp", "startup": "xstart", "vdd_monitor": "xvm",
            "vddio_monitor": "xiom", "release_filter": "xrel"}[block]


def add_leads(text, block):
    """Move every PBIAS gate and drain of the block onto a 0 V source of its device group."""
    lines, sources, probes, aliases, devices = [], {}, [], {}, {}
    in_top = False
    for line in text.split("\n"):
        tokens = line.split()
        if line.lower().startswith(".subckt"):
            in_top = "PBIAS" in tokens
        elif line.lower().startswith(".ends") and in_top:
            lines.extend(f"{name} {plus} {minus} 0" for name, (plus, minus) in sources.items())
            in_top = False
        elif in_top and tokens and tokens[0].upper().startswith("X") and "PBIAS" in tokens[1:3]:
            group = re.match(r"X([A-Z]+)", tokens[0].upper()).group(1)
            count = 3 if tokens[-1] == "mirror_bank_unit" else 1
            if tokens[2] == "PBIAS":
                devices[f"VGATE_{group}"] = devices.get(f"VGATE_{group}", 0) + count
                node = f"gate_{group.lower()}"
                sources[f"VGATE_{group}"] = ("PBIAS", node)
                tokens[2] = node
            if tokens[1] == "PBIAS":
                devices[f"VDRAIN_{group}"] = devices.get(f"VDRAIN_{group}", 0) + 1
                node = f"drain_{group.lower()}"
                sources[f"VDRAIN_{group}"] = ("PBIAS", node)
                tokens[1] = node
            elif tokens[-1] == "mirror_bank_unit":
                # copies: a source in the drain lead as well
                node = f"out_{tokens[0].lower()}"
                sources[f"VOUT_{tokens[0].upper()}"] = (node, tokens[1])
                aliases[node] = {"STRING": "top"}.get(tokens[1], tokens[1].lower())
                tokens[1] = node
            line = " ".join(tokens)
        lines.append(line)
    path = f"xdut.{instance(block)}"
    for name, (plus, minus) in sources.items():
        probes.append((f"v.{path}.{name.lower()}", devices.get(name, 0)))
        if plus == "PBIAS":
            aliases[minus] = "pbias"
    return "\n".join(lines), probes, {f"{path}.{node}": f"xdut.{alias}" for node, alias in aliases.items()}


def open_loop(text):
    """Top level with the M2 lead, an offset source before INP, and HOT held low for the string and the filter."""
    edits = [
        ("XPAIR N1 PBIAS VCAS RB VSS ptat_pair", "XPAIR N1 m2 VCAS RB VSS ptat_pair\nVM2 PBIAS m2 0\nIINJ VSS PBIAS {iinj}"),
        ("XSTR VDD VSS TOP TAP RB TRIP1 TRIP0 TRIM3 TRIM2 TRIM1 TRIM0 HOT HOTB tap_string",
         "XSTR VDD VSS TOP TAP RB TRIP1 TRIP0 TRIM3 TRIM2 TRIM1 TRIM0 hot_s hotb_s tap_string\n"
         "VHOTS hot_s VSS 0\nVHOTBS hotb_s VDD 0"),
        ("XCMP VDD VSS PBIAS TAP CTAT HOT HOTB comparator",
         "XCMP VDD VSS PBIAS inp_c CTAT HOT HOTB comparator\nVOS inp_c TAP {vos}"),
        ("XREL VDD VSS PBIAS HOT KICK VDD_OK VDDIO_OK REL RELB release_filter",
         "XREL VDD VSS PBIAS hot_r KICK VDD_OK VDDIO_OK REL RELB release_filter\nVHOTR hot_r VSS 0"),
    ]
    for old, new in edits:
        if old not in text:
            raise SystemExit(f"circuit/ortherm.sp no longer has the line '{old}'")
        text = text.replace(old, new)
    return text, {"xdut.m2": "xdut.pbias", "xdut.inp_c": "xdut.tap", "xdut.hot_s": "0", "xdut.hotb_s": "vdd",
                  "xdut.hot_r": "0"}


def build(folder):
    """Copies of the netlists with leads, and the nodeset lines for their new nodes."""
    os.makedirs(os.path.join(folder, "circuit"), exist_ok=True)
    probes, aliases = [], {}
    for block in BLOCKS + ("comparator", "ortherm"):
        source = os.path.join(ROOT, "build", "extracted", f"{block}.spice") if block in DRAWN else \
            os.path.join(ROOT, "circuit", f"{block}.sp")
        if not os.path.exists(source):
            raise SystemExit(f"{source} is missing: run make extract first")
        text = open(source).read()
        if block in LEADS:
            text, more, names = add_leads(text, block)
            probes += [(block, probe, count) for probe, count in more]
            aliases.update(names)
        elif block == "ortherm":
            text, names = open_loop(text)
            aliases.update(names)
        open(os.path.join(folder, "circuit", f"{block}.sp"), "w").write(text)
    return probes, aliases


def nodeset_aliases(aliases):
    """Project nodeset lines for the new nodes, copied from the nodes they follow."""
    text = open(os.path.join(ROOT, "benches", "ortherm_nodeset.inc")).read()
    lines = []
    for node, alias in aliases.items():
        if alias in ("0", "vdd"):
            lines.append(f".nodeset v({node})={{{'0' if alias == '0' else 'vdd'}}}")
            continue
        match = re.search(rf"^\.nodeset v\({re.escape(alias)}\)=(.*)$", text, re.M)
        if not match:
            raise SystemExit(f"the nodeset has no entry for {alias}")
        lines.append(f".nodeset v({node})={match.group(1)}")
    return "\n".join(lines)


def deck(folder, corner, vdd, temp, nodeset, control, rshunt):
    mos, res, cap, vddio = CORNERS[corner]
    includes = "\n".join(f".include {folder}/circuit/{block}.sp" for block in BLOCKS)
    harness = open(os.path.join(ROOT, "benches", "harness.sp")).read()
    harness = harness.replace(".include circuit/", f".include {folder}/circuit/")
    harness = harness.replace(".include benches/ortherm_nodeset.inc", f".include {nodeset}")
    return f"""ortherm PBIAS load at {corner}, {vdd} V, {temp} C
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temp}
.param vdd={vdd} vddio={vddio} vos=-5m iinj=0
.param trip1=1 trip0=0 trim3=0 trim2=0 trim1=0 trim0=0
.options method=gear reltol=1e-4 trtol=1 cshunt=1e-15 {f"rshunt={rshunt:g}" if rshunt else ""} chgtol=1e-16
{includes}
VDD vdd 0 {{vdd}}
VDDIO vddio 0 {{vddio}}
{harness}
XDUT vdd vddio 0 p_trip1 p_trip0 p_trim3 p_trim2 p_trim1 p_trim0 disable ortherm
.control
set num_threads=1
set filetype=ascii
{control}
.endc
.end
"""


def ngspice(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    open(os.path.join(folder, f"{name}.log"), "w").write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"Transient op|aborted|too small|Error", result.stdout + result.stderr):
        raise SystemExit(f"{name}: ngspice failed or fell back on a transient operating point, see {name}.log")
    return result.stdout


def values(stdout):
    found = {}
    for match in re.finditer(r"^(\S+) = (\S+)$", stdout, re.M):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            pass
    return found


def crossing(path, threshold):
    """Input difference where HOT first rises through threshold."""
    rows = [list(map(float, line.split())) for line in open(path) if line.strip()]
    # columns: vos, hot, vos, inp_c - ctat
    for before, after in zip(rows, rows[1:]):
        if before[1] < threshold <= after[1]:
            share = (threshold - before[1]) / (after[1] - before[1])
            return before[3] + share * (after[3] - before[3])
    raise SystemExit(f"{path}: HOT never crosses {threshold} V")


def run(folder, corner, vdd, temp, probes, aliases, rshunt):
    tag = f"{corner}_{round(vdd * 1000)}mv_{temp:g}c"
    os.makedirs(folder, exist_ok=True)

    # walk up from the -40 C nodeset to the cold state at temp
    start = os.path.join(folder, f"{tag}_start.inc")
    project = open(os.path.join(ROOT, "benches", "ortherm_nodeset.inc")).read()
    open(start, "w").write(project + "\n" + nodeset_aliases(aliases) + "\n")
    raw = f"{tag}_walk.raw"
    ngspice(folder, f"{tag}_walk", deck(folder, corner, vdd, -40, start,
            f"dc temp -40 {temp + SLOPE_SPAN} 0.5\nwrite {raw} all\nwrdata {tag}_walk.dat v(xdut.tap)-v(xdut.ctat)", rshunt))
    point = read_point(os.path.join(folder, raw))
    centre = -interpolate(os.path.join(folder, f"{tag}_walk.dat"), temp)

    # operating points, injection and offset sweep from the walked state
    nodeset = os.path.join(folder, f"{tag}_nodeset.inc")
    open(nodeset, "w").write("\n".join(f".nodeset v({node})={value:.9g}" for node, value in point.items()) + "\n")
    prints = " ".join(f"i({probe})" for _, probe, _ in probes)
    control = f"""op
print v(xdut.pbias) v(xdut.tap) v(xdut.ctat) v(xdut.top) v(xdut.n1) v(xdut.hot) i(v.xdut.vm2) {prints}
print v(xdut.xmir.out_xs1) v(xdut.xcmp.tail) v(xdut.xcmp.out2)
alterparam iinj={INJECTION}
reset
op
print v(xdut.tap) v(xdut.ctat)
alterparam iinj=0
reset
dc v.xdut.vos {centre - VOS_SPAN:.6g} {centre + VOS_SPAN:.6g} {VOS_STEP}
wrdata {tag}_offset.dat v(xdut.hot) v(xdut.inp_c)-v(xdut.ctat)"""
    stdout = ngspice(folder, tag, deck(folder, corner, vdd, temp, nodeset, control, rshunt))
    return tag, stdout


def interpolate(path, temp):
    rows = [list(map(float, line.split())) for line in open(path) if line.strip()]
    for before, after in zip(rows, rows[1:]):
        if before[0] <= temp <= after[0]:
            return before[1] + (temp - before[0]) / (after[0] - before[0]) * (after[1] - before[1])
    raise SystemExit(f"{path}: {temp} C is outside the sweep")


def report(folder, tags, probes, rshunt, temp):
    """Gate currents into PBIAS with the shunt's share removed, offsets and trip equivalents."""
    figures = {}
    for tag in tags:
        ops = open(os.path.join(folder, f"{tag}.out")).read().split("Doing analysis")
        found, injected = values(ops[1]), values(ops[2])
        pbias = found["v(xdut.pbias)"]
        per_node = pbias / rshunt if rshunt else 0.0
        walk = os.path.join(folder, f"{tag}_walk.dat")
        figures[tag] = {
            "pbias": pbias,
            "shunt": per_node,
            "difference": found["v(xdut.tap)"] - found["v(xdut.ctat)"],
            "slope": (interpolate(walk, temp + SLOPE_SPAN) - interpolate(walk, temp - SLOPE_SPAN)) / (2 * SLOPE_SPAN),
            "injection": (injected["v(xdut.tap)"] - injected["v(xdut.ctat)"]
                          - found["v(xdut.tap)"] + found["v(xdut.ctat)"]) / INJECTION,
            "offset": crossing(os.path.join(folder, f"{tag}_offset.dat"), tags[tag] / 2),
            "m2": found["i(v.xdut.vm2)"],
        }
        for block, probe, count in probes:
            # the lead node and one inner gate node of every device carry a shunt each
            raw = found[f"i({probe})"]
            figures[tag][probe] = (-(raw - (count + 1) * per_node), count * per_node)

    low, high = list(tags)[0], list(tags)[-1]
    print(f"| Block | Group | Devices | Into PBIAS, {low} (pA) | Into PBIAS, {high} (pA) | Change (pA) | Shunt share, change (pA) |")
    print("|---|---|---|---|---|---|---|")
    for block, probe, count in probes:
        if "vout_" in probe or probe.endswith("xmir.vdrain_d"):
            continue
        a, shunt_a = figures[low][probe]
        b, shunt_b = figures[high][probe]
        print(f"| {block} | {probe.split('.')[-1][1:]} | {count} | {a * 1e12:.1f} | {b * 1e12:.1f} | {(b - a) * 1e12:+.1f} | "
              f"{-(shunt_b - shunt_a) * 1e12:+.1f} |")
    gates = sum(count for _, probe, count in probes if "vgate" in probe)
    print(f"PBIAS gates: {gates} devices, shunt {figures[low]['shunt'] * 1e12:.2f} pA a node at {low}, "
          f"{figures[high]['shunt'] * 1e12:.2f} pA at {high}")
    for tag in tags:
        figure = figures[tag]
        print(f"{tag}: TAP - CTAT {figure['difference'] * 1e3:+.3f} mV, slope {figure['slope'] * 1e3:.3f} mV/C, "
              f"injection {figure['injection'] * 1e3 * 1e-10:+.3f} mV per 100 pA into PBIAS, "
              f"comparator trips at INP - INN {figure['offset'] * 1e6:+.1f} uV, I(M2) {figure['m2'] * 1e9:.3f} nA")
        found = values(open(os.path.join(folder, f"{tag}.out")).read().split("Doing analysis")[1])
        diode = -found["i(v.xdut.xmir.vdrain_d)"]
        copies = " ".join(f"{name} {found[f'i(v.xdut.xmir.vout_{name})'] / diode:.5f}" for name in ("xn1", "xc", "xs1"))
        print(f"{tag}: diode {diode * 1e9:.3f} nA, copy to diode {copies}")
    slope = (figures[low]["slope"] + figures[high]["slope"]) / 2
    change = figures[high]["difference"] - figures[low]["difference"]
    offset = figures[high]["offset"] - figures[low]["offset"]
    print(f"change {low} to {high}: TAP - CTAT {change * 1e3:+.3f} mV ({-change / slope:+.2f} C of trip), "
          f"comparator offset {offset * 1e6:+.1f} uV ({offset / slope:+.3f} C of trip)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--temp", type=float, default=100)
    parser.add_argument("--vdd", type=float, nargs="+", default=[1.08, 1.32])
    parser.add_argument("--rshunt", type=float, default=1e11, help="0 leaves the shunt out")
    parser.add_argument("--report", action="store_true", help="summarise the runs already in folder")
    arguments = parser.parse_args()
    folder = os.path.abspath(arguments.folder)
    probes, aliases = build(folder)
    tags = {f"{arguments.corner}_{round(vdd * 1000)}mv_{arguments.temp:g}c": vdd for vdd in arguments.vdd}
    if not arguments.report:
        shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice",
                                 ".spiceinit"), folder)
        with open(os.path.join(folder, ".spiceinit"), "a") as handle:
            handle.write("\nset num_threads=1\n")
        for vdd in arguments.vdd:
            tag, stdout = run(folder, arguments.corner, vdd, arguments.temp, probes, aliases, arguments.rshunt)
            print(f"{tag}: done", file=sys.stderr)
            open(os.path.join(folder, f"{tag}.out"), "w").write(stdout)
    report(folder, tags, probes, arguments.rshunt, arguments.temp)


if __name__ == "__main__":
    main()
