# ----------------------------------------------------------------------
# gmid.py: gm/ID sweeps of the kit's MOS devices
# ----------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from . import handcheck, sizing
from .handcheck import HandCheckError

# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

LENGTHS     = (0.15, 0.25, 0.5, 1.0, 2.0)
WIDTH       = 5.0
VDS         = 0.6
VGS_FIRST   = 0.2
VGS_LAST    = 1.2
VGS_STEP    = 0.025
CORNER      = "tt"
TEMPERATURE = 27
FREQUENCY   = 1e6       # Cgg from the gate's AC current, well inside the quasi-static range

# The gate of a servoed device is driven by the error of its drain voltage,
# so the forced drain current flows at |VDS| = 0.6 V within VGS / SERVO_GAIN.
SERVO_GAIN  = 1e5

COMMAND     = "python -m auctile.gmid --out auctile/tables"
SIGN        = {"nfet_01v8": 1, "pfet_01v8": -1}


def vgs_points():
    count = round((VGS_LAST - VGS_FIRST) / VGS_STEP)
    return [round(VGS_FIRST + step * VGS_STEP, 6) for step in range(count + 1)]


def model(device, name):
    """Operating-point parameter of the MOS inside one of the kit's subcircuits."""
    return f"@m.{name}.msky130_fd_pr__{device}"


def header(device, corner=CORNER):
    return [f"* {device} at {corner}, {TEMPERATURE} C",
            f'.lib "{handcheck.kit_library()}" {corner}',
            f".temp {TEMPERATURE}"]


def sweep_deck(device):
    """One device a length, each gate stepped with an op and a one-point AC at every step."""
    sign = SIGN[device]
    lines = header(device)
    for index, length in enumerate(LENGTHS):
        lines += [f"vd{index} d{index} 0 {sign * VDS:g}",
                  f"vg{index} g{index} 0 dc {sign * VGS_FIRST:g} ac 1",
                  f"x{index} d{index} g{index} 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g} nf=1"]

    lines += [".control", "set num_threads=1"]
    names = []
    for step, vgs in enumerate(vgs_points()):
        lines += [f"alter vg{index} dc = {sign * vgs:g}" for index in range(len(LENGTHS))]
        lines.append("op")
        for index in range(len(LENGTHS)):
            for quantity, value in (("id", f"{-sign}*i(vd{index})"),
                                    ("gm", f"{model(device, f'x{index}')}[gm]"),
                                    ("gds", f"{model(device, f'x{index}')}[gds]")):
                name = f"{quantity}_{index}_{step}"
                lines += [f"let {name} = {value}", f'echo "{name} = $&{name}"']
                names.append(name)
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for index in range(len(LENGTHS)):
            name = f"cgg_{index}_{step}"
            lines += [f"let {name} = -imag(i(vg{index}))/(2*pi*{FREQUENCY:g})",
                      f'echo "{name} = $&{name}"']
            names.append(name)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def sweep_rows(device, figures):
    """Table rows of each L from a sweep's figures, each quantity positive."""
    curves = {}
    for index, length in enumerate(LENGTHS):
        rows = curves.setdefault(length, [])
        for step, vgs in enumerate(vgs_points()):
            values = {quantity: figures[f"{quantity}_{index}_{step}"]
                      for quantity in ("id", "gm", "gds", "cgg")}
            for quantity, value in values.items():
                if value <= 0:
                    raise HandCheckError(f"{device} L {length:g} VGS {vgs:g}: {quantity} = {value:g}")
            rows.append((length, vgs, values["id"] / WIDTH, values["gm"] / values["id"],
                         values["gds"] / values["id"], values["cgg"] / WIDTH))
    return curves


def falling_run(rows):
    """Longest run of rows in which gm/ID falls and ID/W rises, the later one of equals.

    Leakage flattens gm/ID at the lowest VGS, and the pfet model has a shallow
    bump in gm/ID at some lengths, so a full sweep is not single-valued in gm/ID.
    """
    best = (0, 1)
    start = 0
    for index in range(1, len(rows) + 1):
        if index < len(rows) and rows[index][3] < rows[index - 1][3] and rows[index][2] > rows[index - 1][2]:
            continue
        if index - start >= best[1] - best[0]:
            best = (start, index)
        start = index
    return rows[best[0]:best[1]]


# ----------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------

def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-(\S+)", result.stdout + result.stderr)
    if not match:
        raise HandCheckError("ngspice -v printed no version")
    return f"ngspice-{match.group(1)}"


def kit_version():
    info = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/.config/nodeinfo.json"
    try:
        return "open_pdks " + json.loads(info.read_text())["build"]["open_pdks"]
    except (OSError, KeyError, ValueError):
        return "open_pdks version not recorded"


def table_text(device, curves, simulator, kit):
    kept = {length: falling_run(rows) for length, rows in curves.items()}
    lines = [f"# gmid_{device}.csv: gm/ID table of sky130_fd_pr__{device}",
             f"# Generated by {COMMAND}, do not edit.",
             f"# {simulator}, sky130A combined model library ({kit}), corner {CORNER}, {TEMPERATURE} C",
             f"# W {WIDTH:g} um, nf 1, body at source, |VDS| {VDS:g} V, |VGS| {VGS_FIRST:g} to {VGS_LAST:g} V "
             f"in {VGS_STEP * 1e3:g} mV steps",
             f"# Cgg from the gate current at {FREQUENCY / 1e6:g} MHz AC, drain, source and body at AC ground",
             "# Each L keeps its longest run of rows with gm/ID falling as |VGS| rises:"]
    for length, rows in kept.items():
        lines.append(f"#   L {length:g} um, |VGS| {rows[0][1]:.3f} to {rows[-1][1]:.3f} V")
    lines.append(",".join(sizing.COLUMNS))
    for rows in kept.values():
        for length, vgs, id_per_w, gm_id, gds_id, cgg_per_w in rows:
            lines.append(f"{length:g},{vgs:.3f},{id_per_w:.6e},{gm_id:.6g},{gds_id:.6g},{cgg_per_w:.6e}")
    return "\n".join(lines) + "\n"


def generate(device, folder):
    deck, names = sweep_deck(device)
    curves = sweep_rows(device, handcheck.simulate(deck, names))
    path = Path(folder) / f"gmid_{device}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(table_text(device, curves, ngspice_version(), kit_version()))
    table = sizing.read_table(path)
    return path, sum(len(points) for points in table.curves.values())


# ----------------------------------------------------------------------
# Servoed operating points
# ----------------------------------------------------------------------

def servo_side(device, tag, w, l, instances, drain_current):
    """Repeated instances of one side with the drain current forced at |VDS| = 0.6 V."""
    sign = SIGN[device]
    lines = [f"i{tag} 0 d{tag} {sign * drain_current:g}",
             f"e{tag} g{tag} 0 d{tag} ref {SERVO_GAIN:g}"]
    lines += [f"x{tag}_{unit} d{tag} g{tag} 0 0 sky130_fd_pr__{device} w={w:g} l={l:g} nf=1"
              for unit in range(instances)]
    return lines


def gm_deck(device, w, l, instances, drain_current):
    """gm, |VGS| and |VDS| of one side at tt, the gm summed over its instances."""
    sign = SIGN[device]
    lines = header(device)
    lines.append(f"vref ref 0 {sign * VDS:g}")
    lines += servo_side(device, "a", w, l, instances, drain_current)
    total = " + ".join(f"{model(device, f'xa_{unit}')}[gm]" for unit in range(instances))
    lines += [".control", "set num_threads=1", "op",
              f"let gm = {total}",
              f"let vgs = {sign}*v(ga)",
              f"let vds = {sign}*v(da)",
              'echo "gm = $&gm"', 'echo "vgs = $&vgs"', 'echo "vds = $&vds"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n", ["gm", "vgs", "vds"]


def mismatch_deck(device, w, l, instances, drain_current, samples, seed):
    """Gate voltage difference of sampled pairs at equal drain currents, one op with the kit's mismatch."""
    sign = SIGN[device]
    lines = header(device, f"{CORNER}_mm")
    lines += [f".option seed={seed}", f"vref ref 0 {sign * VDS:g}"]
    for sample in range(samples):
        lines += servo_side(device, f"a{sample}", w, l, instances, drain_current)
        lines += servo_side(device, f"b{sample}", w, l, instances, drain_current)
    lines += [".control", "set num_threads=1", "op"]
    names = []
    for sample in range(samples):
        name = f"offset_{sample}"
        lines += [f"let {name} = {sign}*(v(ga{sample}) - v(gb{sample}))", f'echo "{name} = $&{name}"']
        names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m auctile.gmid", description="write the gm/ID tables")
    parser.add_argument("--out", default=str(sizing.TABLES), help="folder of the tables")
    parser.add_argument("--device", choices=sizing.DEVICES, action="append", help="one device only")
    arguments = parser.parse_args(argv)
    try:
        for device in arguments.device or sizing.DEVICES:
            path, count = generate(device, arguments.out)
            print(f"gmid: {path}, {count} points")
    except (HandCheckError, sizing.SizingError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
