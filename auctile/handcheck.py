# ----------------------------------------------------------------------
# handcheck.py: ladder and C_SAW against hand figures
# ----------------------------------------------------------------------
# Each figure is simulated in ngspice at tt from the netlister's SPICE and
# compared with a hand calculation from the kit's typical parameters.

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

TOLERANCE    = 0.02

# ----------------------------------------------------------------------
# Kit figures at tt
# ----------------------------------------------------------------------

# res_high_po: sheet resistance of the body, head resistance per um of
# width, and the model's width and length corrections
SHEET_OHMS   = 325.0      # sw_sky130_fd_pr__res_high_po_rs
HEAD_OHM_UM  = 345.8312   # rhead_ps, times sw_poly_head_res = 1
BODY_DW      = -0.001     # rbody_dw with sw_polycd = 0
NARROW_DW    = 0.0672     # width loss per um below 0.69 um
NARROW_BELOW = 0.69
LENGTH_ADDED = 0.247
HEAD_DW      = 0.1558

# cap_mim_m3_1: area capacitance and the growth of each plate edge. The
# model grows both sides by dw, which is a perimeter term of Ca dw / 2.
CAP_AREA     = 2.0e-15    # sw_cap_mim_ca, F/um2
CAP_DW       = 0.15       # sw_cap_mim_dw, um
CAP_EDGE     = CAP_AREA * CAP_DW / 2

KIT_LIBRARY  = Path("sky130A/libs.tech/combined/sky130.lib.spice")
FIGURE       = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class HandCheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------

def unit_resistance(w, l):
    """One res_high_po unit, body over its effective width plus the heads."""
    width = w + BODY_DW - NARROW_DW * max(NARROW_BELOW - w, 0.0)
    body = SHEET_OHMS * (l + LENGTH_ADDED) / width
    heads = HEAD_OHM_UM / (width + HEAD_DW)
    return body + heads


def ladder_hand(units, taps, w, l):
    """Total resistance of a chain and each tap's share of it."""
    total = units * unit_resistance(w, l)
    return total, {net: position / units for net, position in taps.items()}


def mim_capacitance(w, l, units=1):
    """Units of cap_mim_m3_1 from area and perimeter."""
    return units * (CAP_AREA * w * l + CAP_EDGE * 2 * (w + l))


def deviation(measured, hand):
    if not (math.isfinite(measured) and math.isfinite(hand)) or hand == 0:
        raise HandCheckError(f"cannot compare {measured!r} with {hand!r}")
    return measured / hand - 1.0


def within(measured, hand, tolerance=TOLERANCE):
    return abs(deviation(measured, hand)) <= tolerance


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def kit_library():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / KIT_LIBRARY
    if not root or not path.is_file():
        raise HandCheckError(f"no kit library at {path}, set PDK_ROOT")
    return path


def parse_figures(text, names):
    """Figures printed as name = number; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise HandCheckError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise HandCheckError(f"{name} = {value} is not a number")
        if not math.isfinite(found[name]):
            raise HandCheckError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise HandCheckError(f"ngspice printed no {', '.join(missing)}")
    return found


def simulate(deck, names, runs=1):
    """Run one ngspice deck in a folder of its own and read its figures."""
    with tempfile.TemporaryDirectory(prefix="handcheck_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                                text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        tail = " | ".join(output.strip().splitlines()[-5:])
        raise HandCheckError(f"ngspice failed ({result.returncode}): {tail}")
    return parse_figures(output, names)


def ladder_deck(netlist, spec, vdd=1.8, top=1.2):
    """Ladder at tt, any switch on, each chain's top on a source of its own at VREF's level."""
    nodes = " ".join(f"n_{port.lower()}" for port in spec.ports)
    lines = [f"* {spec.name} divider at tt",
             f'.lib "{kit_library()}" tt',
             f'.include "{Path(netlist).resolve()}"',
             f"x1 {nodes} {spec.name}"]
    tops = {chain.top for chain in spec.chains.values()}
    grounded = {chain.bottom for chain in spec.chains.values()} | {"VSS"} \
        | {chain.switch.gate for chain in spec.chains.values() if chain.switch}
    for port in spec.ports:
        if port in tops:
            lines.append(f"v{port.lower()} n_{port.lower()} 0 {top}")
        elif port in grounded:
            lines.append(f"v{port.lower()} n_{port.lower()} 0 0")
        elif port == spec.rail:
            lines.append(f"v{port.lower()} n_{port.lower()} 0 {vdd}")
    if len(tops) != len(spec.chains):
        raise HandCheckError(f"{spec.name}: two chains share a top net, so their currents cannot be told apart")

    lines += [".control", "set num_threads=1", "op"]
    measures = []
    for name, chain in spec.chains.items():
        lines.append(f"let total_{name.lower()} = {top}/(-i(v{chain.top.lower()}))")
        measures.append(f"total_{name.lower()}")
        for net in chain.taps:
            lines.append(f"let ratio_{net.lower()} = v(n_{net.lower()})/{top}")
            measures.append(f"ratio_{net.lower()}")
    lines += [f'echo "{name} = $&{name}"' for name in measures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def capacitance_deck(netlist, cell, ports, top, frequency=1e6):
    """Cell capacitance from one AC point, a unit current into the top plate."""
    nodes = " ".join(f"n_{port.lower()}" for port in ports)
    lines = [f"* {cell} capacitance at tt",
             f'.lib "{kit_library()}" tt',
             f'.include "{Path(netlist).resolve()}"',
             f"x1 {nodes} {cell}",
             f"iprobe 0 n_{top.lower()} dc 0 ac 1"]
    lines += [f"r{port.lower()} n_{port.lower()} 0 1e-3" for port in ports if port != top]
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency:g} {frequency:g}",
              f"let capacitance = 1/(2*pi*{frequency:g}*mag(v(n_{top.lower()})))",
              'echo "capacitance = $&capacitance"', ".endc", ".end"]
    return "\n".join(lines) + "\n", ["capacitance"]
