# ----------------------------------------------------------------------
# sizing.py: gm/ID lookup, pair widths, mismatch and C_SAW
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from . import handcheck
from .rules import snap

TABLES       = Path(__file__).resolve().parent / "tables"
DEVICES      = ("nfet_01v8", "pfet_01v8")
COLUMNS      = ("l_um", "vgs_v", "id_per_w_a_um", "gm_id_per_v", "gds_id_per_v", "cgg_per_w_f_um")
POSITIVE     = ("l_um", "id_per_w_a_um", "gm_id_per_v", "gds_id_per_v", "cgg_per_w_f_um")
TOLERANCE    = 1e-9

GM_TOLERANCE = 0.15     # table gm against ngspice
SIGMA_FACTOR = 1.5      # Pelgrom sigma against a Monte Carlo


class SizingError(Exception):
    pass


class Operating(NamedTuple):
    id_per_w: float     # A/um
    gds_id: float       # 1/V
    cgg_per_w: float    # F/um


@dataclass(frozen=True)
class Point:
    vgs: float
    id_per_w: float
    gm_id: float
    gds_id: float
    cgg_per_w: float


@dataclass(frozen=True)
class Table:
    path: Path
    curves: dict        # L in um to its points, in file order

    def curve(self, l):
        for length, points in self.curves.items():
            if abs(length - l) <= TOLERANCE:
                return points
        held = ", ".join(f"{length:g}" for length in self.curves)
        raise SizingError(f"L = {l:g} um is not in {self.path}, which holds L = {held} um")


# ----------------------------------------------------------------------
# Table file
# ----------------------------------------------------------------------

def read_table(path):
    """A gm/ID table, each L a run of rows whose gm/ID falls or rises throughout."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: cannot read the table ({getattr(error, 'strerror', None) or error})")

    header = None
    curves = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            missing = [name for name in COLUMNS if name not in fields]
            if missing:
                raise SizingError(f"{path}:{number}: no column {', '.join(missing)} in the header")
            if len(set(fields)) != len(fields):
                raise SizingError(f"{path}:{number}: a column is named twice in the header")
            header = fields
            continue
        if len(fields) != len(header):
            raise SizingError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        row = {}
        for name in COLUMNS:
            text_value = fields[header.index(name)]
            try:
                value = float(text_value)
            except ValueError:
                raise SizingError(f"{path}:{number}: {name} {text_value!r} is not a number")
            if not math.isfinite(value) or (name in POSITIVE and value <= 0):
                raise SizingError(f"{path}:{number}: {name} {text_value!r} must be finite"
                                  + (" and positive" if name in POSITIVE else ""))
            row[name] = value
        point = Point(row["vgs_v"], row["id_per_w_a_um"], row["gm_id_per_v"], row["gds_id_per_v"],
                      row["cgg_per_w_f_um"])
        curves.setdefault(row["l_um"], []).append((number, point))

    if header is None:
        raise SizingError(f"{path}: no header line")
    if not curves:
        raise SizingError(f"{path}: no rows under the header")
    for length, rows in curves.items():
        check_curve(path, length, rows)
    return Table(path, {length: tuple(point for _, point in rows) for length, rows in curves.items()})


def check_curve(path, length, rows):
    """gm/ID strictly monotonic within one L, with ID/W moving the other way."""
    if len(rows) < 2:
        raise SizingError(f"{path}:{rows[0][0]}: L = {length:g} um has one row, and two are needed")
    direction = math.copysign(1.0, rows[1][1].gm_id - rows[0][1].gm_id)
    for (_, before), (number, point) in zip(rows, rows[1:]):
        if (point.gm_id - before.gm_id) * direction <= 0:
            raise SizingError(f"{path}:{number}: gm/ID {point.gm_id:g} /V is not monotonic "
                              f"within L = {length:g} um")
        if (point.id_per_w - before.id_per_w) * direction >= 0:
            raise SizingError(f"{path}:{number}: ID/W {point.id_per_w:g} A/um does not move against "
                              f"gm/ID within L = {length:g} um")


def table(device, folder=TABLES):
    if device not in DEVICES:
        raise SizingError(f"no gm/ID table for {device}, only for {', '.join(DEVICES)}")
    return read_table(Path(folder) / f"gmid_{device}.csv")


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

def between(first, second, fraction):
    return first + (second - first) * fraction


def bracket(values, value):
    """Segment of a monotonic column holding a value, and the value's place in it, or None."""
    for index, (first, second) in enumerate(zip(values, values[1:])):
        if min(first, second) <= value <= max(first, second):
            return index, (value - first) / (second - first)
    return None


def outside(what, value, ends, unit, source, l):
    low, high = sorted(ends)
    return SizingError(f"{what} = {value:g} {unit} is outside {low:g} to {high:g} {unit} "
                       f"for L = {l:g} um in {source.path}")


def _around(device, l, folder, what, unit, field, value, log=False):
    """Rows of a length's curve around a value of one field, and the fraction between them."""
    source = table(device, folder)
    points = source.curve(l)
    place = None
    if not log:
        place = bracket([getattr(point, field) for point in points], value)
    elif value > 0 and math.isfinite(value):
        place = bracket([math.log(getattr(point, field)) for point in points], math.log(value))
    if place is None:
        raise outside(what, value, (getattr(points[0], field), getattr(points[-1], field)), unit, source, l)
    index, fraction = place
    return points[index], points[index + 1], fraction


def lookup(device, l, gm_id, folder=TABLES):
    """ID/W, gds/ID and Cgg/W at a gm/ID, log-linear in ID/W and linear in the others."""
    first, second, fraction = _around(device, l, folder, "gm/ID", "/V", "gm_id", gm_id)
    return Operating(math.exp(between(math.log(first.id_per_w), math.log(second.id_per_w), fraction)),
                     between(first.gds_id, second.gds_id, fraction),
                     between(first.cgg_per_w, second.cgg_per_w, fraction))


def gm_id_at(device, l, id_per_w, folder=TABLES):
    """gm/ID at a current density in A/um, the inverse of lookup."""
    first, second, fraction = _around(device, l, folder, "ID/W", "A/um", "id_per_w", id_per_w, log=True)
    return between(first.gm_id, second.gm_id, fraction)


def vgs_at(device, l, id_per_w, folder=TABLES):
    """|VGS| in V at a current density in A/um, log-linear in ID/W."""
    first, second, fraction = _around(device, l, folder, "ID/W", "A/um", "id_per_w", id_per_w, log=True)
    return between(first.vgs, second.vgs, fraction)


def density_at(device, l, vgs, folder=TABLES):
    """Current density in A/um at |VGS| in V, the inverse of vgs_at."""
    first, second, fraction = _around(device, l, folder, "|VGS|", "V", "vgs", vgs)
    return math.exp(between(math.log(first.id_per_w), math.log(second.id_per_w), fraction))


# bias_mirror's unit: two fingers of 1.5/1 um pfet_01v8 at 1 uA
BIAS_UNIT = (1.5, 1.0, 2, 1e-6)


def bias_unit_current(w, l, fingers, folder=TABLES):
    """Current of a pfet_01v8 unit on VBP, at the gate voltage of bias_mirror's unit."""
    unit_w, unit_l, unit_fingers, unit_current = BIAS_UNIT
    vsg = vgs_at("pfet_01v8", unit_l, unit_current / (unit_w * unit_fingers), folder)
    return density_at("pfet_01v8", l, vsg, folder) * w * fingers


# ----------------------------------------------------------------------
# Pair sizing
# ----------------------------------------------------------------------

def pair_width(device, l, gm_id, drain_current, folder=TABLES):
    """Width of one side in um for a drain current in A, on the 5 nm grid."""
    if not (math.isfinite(drain_current) and drain_current > 0):
        raise SizingError(f"drain current {drain_current:g} A must be positive")
    width = snap(drain_current / lookup(device, l, gm_id, folder).id_per_w)
    if width <= 0:
        raise SizingError(f"{drain_current:g} A at gm/ID {gm_id:g} /V rounds to no width")
    return width


def intrinsic_gain(device, l, gm_id, folder=TABLES):
    return gm_id / lookup(device, l, gm_id, folder).gds_id


# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------

# Read in libs.tech/combined/continuous: sw_mm_vth0_sky130_fd_pr__{n,p}fet_01v8
# (models_global.spice) times AGAUSS(0,1.0,1)/sqrt(l*w*mult) in delvto
# (models_fet.spice), the nfet's through swx_vth and so times delvto's geometry
# factor. Only vth0 varies, as the deltox and mulu0 lines are commented out.
VT_MATCHING = {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3}      # V um


def vt_scale(device, w, l):
    """Geometry factor of the nfet's delvto, which also scales its mismatch term."""
    if device == "pfet_01v8":
        return 1.0
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def sigma_vt(device, w, l, instances=1):
    """sigma(VT) in V of a device made of repeated instances, each w by l um."""
    if device not in VT_MATCHING:
        raise SizingError(f"no mismatch figures for {device}, only for {', '.join(VT_MATCHING)}")
    if not (w > 0 and l > 0 and math.isfinite(w * l)):
        raise SizingError(f"W {w!r} and L {l!r} must be positive")
    if not (isinstance(instances, int) and instances >= 1):
        raise SizingError(f"instances {instances!r} must be a whole number of 1 or more")
    return VT_MATCHING[device] * vt_scale(device, w, l) / math.sqrt(w * l * instances)


def offset_sigma(device, w, l, instances=1):
    """Input offset sigma in V of a pair, threshold mismatch only."""
    return math.sqrt(2) * sigma_vt(device, w, l, instances)


# Read in the same files: sw_mm_sky130_fd_pr__res_high_po times
# AGAUSS(0,1.0,1)/sqrt(w*l*mult) scales rsh, so it is a relative sigma.
RES_MATCHING = 2.060e-2     # um


def resistor_sigma(w, l, units=1):
    """Relative sigma of a chain of equal res_high_po units in series."""
    if not (w > 0 and l > 0 and math.isfinite(w * l)):
        raise SizingError(f"W {w!r} and L {l!r} must be positive")
    if not (isinstance(units, int) and units >= 1):
        raise SizingError(f"units {units!r} must be a whole number of 1 or more")
    return RES_MATCHING / math.sqrt(w * l * units)


# ----------------------------------------------------------------------
# Ramp capacitor
# ----------------------------------------------------------------------

def c_saw(i_saw, period, swing, load):
    """Drawn C_SAW in F for the ramp current, period and swing, less the load on vsaw."""
    for name, value in (("i_saw", i_saw), ("period", period), ("swing", swing)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{name} {value!r} must be positive")
    if not (math.isfinite(load) and load >= 0):
        raise SizingError(f"load {load!r} must be zero or more")
    total = i_saw * period / swing
    if load >= total:
        raise SizingError(f"load {load:g} F leaves nothing of {total:g} F to draw")
    return total - load


# ----------------------------------------------------------------------
# Comparator pairs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Side:
    cell: str           # the cell that draws the pair
    device: str
    unit_width: float   # um, one instance
    length: float       # um
    instances: int      # a side
    current: float      # A a side

    @property
    def width(self):
        return self.unit_width * self.instances

    @property
    def gm_id(self):
        return gm_id_at(self.device, self.length, self.current / self.width)

    @property
    def gm(self):
        return self.gm_id * self.current

    @property
    def gds(self):
        return lookup(self.device, self.length, self.gm_id).gds_id * self.current

    @property
    def cgg(self):
        return lookup(self.device, self.length, self.gm_id).cgg_per_w * self.width

    @property
    def sigma(self):
        return offset_sigma(self.device, self.unit_width, self.length, self.instances)


# Bias of the threshold comparators. comparator_p's first tail is ITL,
# six bias_mirror units, and its own unit U on VBP, one unit of
# cmp_p_mirror. That current returns through the loads into the diode D,
# which the second tail mirrors. comparator_n's IREF, two bias_mirror
# units, feeds the diode R, which both tails mirror.
ITL          = 6e-6
IREF_N       = 2e-6
OWN_UNIT_P   = (2.0, 1.0, 2)            # w, l and fingers of cmp_p_mirror
TAIL2_P      = 2 / 3                    # cmp_p_bias V over D
TAIL_N       = 4 / 2                    # cmp_n_bias T over R
TAIL2_N      = 5 / 2                    # cmp_n_bias V over R


def own_unit():
    return bias_unit_current(*OWN_UNIT_P)


def tails():
    """First and second tail currents in A of comparator_p and comparator_n."""
    first_p = ITL + own_unit()
    return {"comparator_p": (first_p, TAIL2_P * first_p),
            "comparator_n": (TAIL_N * IREF_N, TAIL2_N * IREF_N)}


# Pairs and loads as drawn, with the currents of the bias that they get
_TAILS = tails()
PAIRS = {
    "input_comparator, first stage":  Side("in_pair",  "nfet_01v8", 2.0, 0.5, 4, 6e-6),
    "input_comparator, second stage": Side("in_pair2", "nfet_01v8", 1.0, 0.5, 4, 3e-6),
    "comparator_p":                   Side("pair_p",   "pfet_01v8", 6.0, 1.0, 4, _TAILS["comparator_p"][0] / 2),
    "comparator_n":                   Side("pair_n",   "nfet_01v8", 4.0, 1.0, 4, _TAILS["comparator_n"][0] / 2),
}
FIRST_LOAD   = Side("in_load",  "pfet_01v8", 1.0, 0.25, 4, 6e-6)
SECOND_LOAD  = Side("in_load2", "pfet_01v8", 1.0, 0.5,  4, 3e-6)


def pair_for(device, l, gm_id, sigma_target, unit_width):
    """Instances a side and drain current that meet an offset sigma at a gm/ID."""
    if not (math.isfinite(sigma_target) and sigma_target > 0):
        raise SizingError(f"offset sigma target {sigma_target!r} must be positive")
    instances = 1
    while offset_sigma(device, unit_width, l, instances) > sigma_target:
        instances += 1
        if instances > 64:
            raise SizingError(f"{device} of {unit_width:g} x {l:g} um needs over 64 instances a side "
                              f"for an offset sigma of {sigma_target * 1e3:g} mV")
    id_per_w = lookup(device, l, gm_id).id_per_w
    return instances, id_per_w * unit_width * instances


def current_for_delay(device, l, gm_id, load, swing, overdrive, delay):
    """Drain current a side that moves a node by a swing within a delay at an overdrive."""
    for name, value in (("load", load), ("swing", swing), ("overdrive", overdrive), ("delay", delay)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"{name} {value!r} must be positive")
    lookup(device, l, gm_id)
    return load * swing / (delay * overdrive) / gm_id


# First stage of input_comparator against the delay row: 20.6 ns at 1 LSB
# (12.5 mV, 16 of the 24 ladder units under VREF over 64 codes, at every
# VDD). The bench steps from 1 LSB below to 1 LSB above, and the output
# must cross its balance, the stage's gain times 1 LSB away. The output
# node carries 33 fF of wiring in Magic's extraction of the cell at
# revision 62fb125, and the second pair's gate and the drains on it. The
# threshold comparators' first stages are resistor loaded and are not
# sized here for delay.
DELAY        = 20.6e-9
LSB          = 16 / 24 * 1.2 / 64
FIRST_NODES  = {
    "input_comparator": ("input_comparator, first stage", 55e-15),
}


def delay_currents():
    """Least drain current a side of each first stage for the delay row, in A."""
    result = {}
    for name, (pair, load) in FIRST_NODES.items():
        side = PAIRS[pair]
        gain, ratio = first_stage_gain(), coupling_ratio()
        result[name] = current_for_delay(side.device, side.length, side.gm_id, load,
                                         gain * ratio * LSB, 2 * ratio * LSB, DELAY)
    return result


# ----------------------------------------------------------------------
# Offset of the threshold comparators
# ----------------------------------------------------------------------

# Each first stage is a pair into two res_high_po loads joined at a
# common node, and the second stage a pair with a PMOS mirror. The common
# node carries no difference, so the input offset is the first pair's,
# the loads' relative mismatch times the pair's current over its gm, and
# the second stage's offset (its pair and its mirror) over the first
# stage's gain gm R.
@dataclass(frozen=True)
class Threshold:
    pair: Side
    load: str           # ladder cell of the loads
    load_w: float       # um
    load_l: float       # um
    load_units: int     # a side
    pair2: Side
    mirror: Side

    @property
    def resistance(self):
        return self.load_units * handcheck.unit_resistance(self.load_w, self.load_l)

    @property
    def gain(self):
        return self.pair.gm * self.resistance

    def resistor_offset(self):
        relative = math.sqrt(2) * resistor_sigma(self.load_w, self.load_l, self.load_units)
        return relative * self.pair.current / self.pair.gm

    def second_stage_sigma(self):
        mirror = self.mirror.sigma * self.mirror.gm / self.pair2.gm
        return math.hypot(self.pair2.sigma, mirror)

    def contributions(self):
        """Input-referred offset sigmas in V, by part."""
        return {"first pair": self.pair.sigma, "loads": self.resistor_offset(),
                "second stage": self.second_stage_sigma() / self.gain}

    def sigma(self):
        return math.sqrt(sum(value ** 2 for value in self.contributions().values()))


def _threshold(name, load, load_l, units, pair2, pair2_size, mirror, mirror_size):
    """A threshold comparator as drawn, its second stage at the tail that its bias gives."""
    second = _TAILS[name][1] / 2
    # two units of two fingers a side in the second pair and the mirror
    return Threshold(PAIRS[name], load, 0.35, load_l, units,
                     Side(pair2, "nfet_01v8", *pair2_size, 4, second),
                     Side(mirror, "pfet_01v8", *mirror_size, 4, second))


THRESHOLDS = {
    "comparator_p": _threshold("comparator_p", "cmp_p_load", 12.0, 8, "cmp_p_pair2", (1.5, 0.25),
                               "cmp_p_mirror", (2.0, 1.0)),
    "comparator_n": _threshold("comparator_n", "cmp_n_load", 12.0, 12, "cmp_n_pair2", (2.0, 0.25),
                               "cmp_n_mirror", (2.0, 0.5)),
}


# ----------------------------------------------------------------------
# Auto-zero residual of input_comparator
# ----------------------------------------------------------------------

# The first stage's offset and the charge of the PHI1 switches are held
# on REF, so what is left is the second stage's offset over the gain from
# VIN to O1. That gain is the first stage's, referred through the
# coupling ratio, and divided by the Miller factor of the capacitance
# from O1 back onto X: the wiring between them and the X side's
# gate-drain overlap.
COUPLING_SIDE  = 4.0         # um, unit of in_coupling
COUPLING_UNITS = 1
X_WIRING       = 19.31e-15   # F, wiring on X to every net but O1, Magic's extraction at 62fb125
O1_WIRING      = 2.53e-15    # F, wiring from O1 to X in the same extraction
OVERLAP        = 0.246e-15   # F/um, gate-drain overlap of nfet_01v8 at L = 0.5 um, ngspice op at tt


def coupling_capacitance():
    return handcheck.mim_capacitance(COUPLING_SIDE, COUPLING_SIDE, COUPLING_UNITS)


def saw_loads():
    """Capacitance on vsaw other than C_SAW's units, by source, in F."""
    coupling = coupling_capacitance()
    return {
        "saw_loop wiring": SAW_WIRING,
        "comparator_n inputs, two": 2 * PAIRS["comparator_n"].cgg,
        "comparator_p input": PAIRS["comparator_p"].cgg,
        "input_comparator coupling": coupling * (1 - coupling_ratio()),
    }


def loop_loads():
    """The loads of saw_loads that saw_loop itself holds, in F."""
    return {"saw_loop wiring": SAW_WIRING, "reset comparator input": PAIRS["comparator_n"].cgg}


def saw_units(loads):
    """C_SAW in units of saw_cap's MIM unit, to the nearest unit."""
    unit = handcheck.mim_capacitance(SAW_UNIT, SAW_UNIT)
    return round(c_saw(I_SAW, PERIOD, SWING, sum(loads.values())) / unit)


def loop_hand(units, loads):
    """Period in s and slope in V/s of saw_loop's ramp at 1.8 V and 27 C."""
    if units < 1:
        raise SizingError(f"units {units!r} must be 1 or more")
    unit = handcheck.unit_resistance(LADDER_UNIT_W, LADDER_UNIT_L)
    i_ref = VREF * TAP_L / LADDER_UNITS / (RB_UNITS * unit)
    i_saw = i_ref * SAW_SHARE
    total = units * handcheck.mim_capacitance(SAW_UNIT, SAW_UNIT) + sum(loads.values())
    slope = i_saw / total
    return VREF * TAP_R / LADDER_UNITS / slope + T_RESET, slope


def x_capacitance():
    """Every capacitance on X, the coupling capacitor's included, in F."""
    return coupling_capacitance() + PAIRS["input_comparator, first stage"].cgg + X_WIRING + O1_WIRING


def miller_capacitance():
    return O1_WIRING + OVERLAP * PAIRS["input_comparator, first stage"].width


def coupling_ratio():
    return coupling_capacitance() / x_capacitance()


def first_stage_gain():
    pair = PAIRS["input_comparator, first stage"]
    return pair.gm / (pair.gds + FIRST_LOAD.gds)


def input_gain():
    """Gain from VIN to O1 near the trip point."""
    gain = first_stage_gain()
    return gain * coupling_ratio() / (1 + gain * miller_capacitance() / x_capacitance())


def second_stage_sigma():
    """Input offset sigma of the second stage, its pair and its PMOS mirror."""
    pair = PAIRS["input_comparator, second stage"]
    mirror = SECOND_LOAD.sigma * SECOND_LOAD.gm / pair.gm
    return math.hypot(pair.sigma, mirror)


def residual_sigma():
    """Offset sigma of input_comparator at its input after auto-zero."""
    return second_stage_sigma() / input_gain()


# ----------------------------------------------------------------------
# Checks against simulation
# ----------------------------------------------------------------------

def agrees(predicted, simulated, tolerance=GM_TOLERANCE):
    """Prediction within a fraction of the simulated figure."""
    return abs(handcheck.deviation(predicted, simulated)) <= tolerance


def within_factor(hand, simulated, factor=SIGMA_FACTOR):
    if not (math.isfinite(hand) and math.isfinite(simulated) and hand > 0 and simulated > 0):
        raise SizingError(f"cannot compare {hand!r} with {simulated!r}")
    return 1 / factor <= hand / simulated <= factor


# ----------------------------------------------------------------------
# Example for the datasheet
# ----------------------------------------------------------------------

PAIR_DEVICE    = "nfet_01v8"
PAIR_LENGTH    = 0.5        # um
PAIR_CURRENT   = 6e-6       # A a side
PAIR_WIDTH     = 8.0        # um a side
PAIR_INSTANCES = 4

I_SAW          = 2e-6
PERIOD         = 1.78e-6
SWING          = 1.08
SAW_LOAD       = 0.1e-12
SAW_WIRING     = 240e-15    # F, wiring on vsaw in Magic's C extraction of saw_loop, 2026-12-22
SAW_UNIT       = 10.0       # um, side of saw_cap's MIM unit

VREF           = 1.2        # V, the controller's reference at the ladder's top
LADDER_UNITS   = 24
TAP_L          = 4
TAP_R          = 22
RB_UNITS       = 12
LADDER_UNIT_W  = 0.35       # um
LADDER_UNIT_L  = 2.375      # um
SAW_SHARE      = 2 / 5      # saw_mirror's units over bias_mirror's reference units
T_RESET        = 60e-9      # reset pulse and comparator delay, the least the plan allows


def example():
    """Sections of name, value and unit rows for the input comparator's pair and C_SAW."""
    gm_id = gm_id_at(PAIR_DEVICE, PAIR_LENGTH, PAIR_CURRENT / PAIR_WIDTH)
    point = lookup(PAIR_DEVICE, PAIR_LENGTH, gm_id)
    unit_width = PAIR_WIDTH / PAIR_INSTANCES
    pair = [
        ("L", f"{PAIR_LENGTH:g}", "um"),
        ("ID a side", f"{PAIR_CURRENT * 1e6:g}", "uA"),
        ("W a side", f"{PAIR_WIDTH:g}", f"um, {PAIR_INSTANCES} instances of {unit_width:g} um"),
        ("ID/W", f"{PAIR_CURRENT / PAIR_WIDTH * 1e6:.3g}", "uA/um"),
        ("gm/ID", f"{gm_id:.3g}", "/V"),
        ("gm", f"{gm_id * PAIR_CURRENT * 1e6:.3g}", "uS"),
        ("gm/gds", f"{intrinsic_gain(PAIR_DEVICE, PAIR_LENGTH, gm_id):.3g}", ""),
        ("Cgg a side", f"{point.cgg_per_w * PAIR_WIDTH * 1e15:.3g}", "fF"),
        ("W a side from gm/ID", f"{pair_width(PAIR_DEVICE, PAIR_LENGTH, gm_id, PAIR_CURRENT):g}", "um"),
        ("sigma(VT) a side", f"{sigma_vt(PAIR_DEVICE, unit_width, PAIR_LENGTH, PAIR_INSTANCES) * 1e3:.3g}",
         "mV"),
        ("Offset sigma", f"{offset_sigma(PAIR_DEVICE, unit_width, PAIR_LENGTH, PAIR_INSTANCES) * 1e3:.3g}",
         "mV, threshold term only"),
    ]
    ramp = [
        ("I_SAW", f"{I_SAW * 1e6:g}", "uA"),
        ("T", f"{PERIOD * 1e6:g}", "us"),
        ("dV", f"{SWING:g}", "V"),
        ("Load on vsaw", f"{SAW_LOAD * 1e12:g}", "pF"),
        ("C_SAW drawn", f"{c_saw(I_SAW, PERIOD, SWING, SAW_LOAD) * 1e12:.4g}", "pF"),
    ]
    loads = saw_loads()
    ramp += [(name, f"{value * 1e15:.3g}", "fF") for name, value in loads.items()]
    ramp += [("C_SAW with these loads", f"{c_saw(I_SAW, PERIOD, SWING, sum(loads.values())) * 1e12:.4g}", "pF"),
             ("C_SAW units of 10 x 10 um", f"{saw_units(loads)}", "")]
    period, slope = loop_hand(saw_units(loads), loop_loads())
    ramp += [("saw_loop period", f"{period * 1e6:.3g}", "us, its own loads only"),
             ("saw_loop slope", f"{slope * 1e-6:.3g}", "V/us")]
    pairs = []
    for name, side in PAIRS.items():
        pairs.append((name, f"{side.width:g}/{side.length:g}",
                      f"um, {side.current * 1e6:.3g} uA, gm/ID {side.gm_id:.3g}, gm {side.gm * 1e6:.3g} uS, "
                      f"gm/gds {side.gm / side.gds:.3g}, sigma {side.sigma * 1e3:.3g} mV"))
    residual = [
        ("Coupling ratio k", f"{coupling_ratio():.3g}", ""),
        ("Miller capacitance O1 to X", f"{miller_capacitance() * 1e15:.3g}", "fF"),
        ("Gain from VIN to O1", f"{input_gain():.3g}", ""),
        ("First stage gain", f"{first_stage_gain():.3g}", ""),
        ("Second stage sigma", f"{second_stage_sigma() * 1e3:.3g}", "mV"),
        ("Offset sigma at VIN", f"{residual_sigma() * 1e3:.3g}", "mV"),
    ]
    delays = [(name, f"{current * 1e6:.3g}", f"uA a side, {PAIRS[FIRST_NODES[name][0]].current * 1e6:g} uA drawn")
              for name, current in delay_currents().items()]
    thresholds = []
    for name, threshold in THRESHOLDS.items():
        first, second = _TAILS[name]
        thresholds += [
            (f"{name} tails", f"{first * 1e6:.3g}", f"and {second * 1e6:.3g} uA"),
            (f"{name} load", f"{threshold.resistance / 1e3:.4g}", f"kOhm a side, gain {threshold.gain:.3g}"),
            (f"{name} second pair and mirror", f"{threshold.second_stage_sigma() * 1e3:.3g}", "mV at their input"),
        ]
        thresholds += [(f"{name} {part}", f"{value * 1e3:.3g}", "mV at the input")
                       for part, value in threshold.contributions().items()]
        thresholds += [(f"{name} offset sigma", f"{threshold.sigma() * 1e3:.3g}", "mV")]
    return [(f"Input comparator pair, {PAIR_DEVICE} at tt, 27 C", pair), ("C_SAW", ramp),
            ("Comparator pairs, W/L a side", pairs), ("Input comparator after auto-zero", residual),
            ("First stage for 20.6 ns at 1 LSB", delays), ("Threshold comparators", thresholds)]


def main():
    try:
        sections = example()
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for title, rows in sections:
        print(title)
        for name, value, unit in rows:
            print(f"  {name:<36}{value:>8}  {unit}".rstrip())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
