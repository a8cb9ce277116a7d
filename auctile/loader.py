# ----------------------------------------------------------------------
# loader.py: reads and checks primitive cell files
# ----------------------------------------------------------------------

import copy
import functools
import importlib
import math
import re
from fractions import Fraction
from pathlib import Path

import yaml

from .rules import GRID
from .spec import DEVICES, DUMMY, MOS, MOS_PRIMITIVES, PRIMITIVES, RINGS, CellSpec, Group, Unit

NAME       = re.compile(r"[a-z][a-z0-9_]*")
NET        = re.compile(r"[A-Z][A-Z0-9_]*")
GROUP      = re.compile(r"[A-Z]")

MIN_WIDTH       = 0.42
MAX_WIDTH       = 10.0
MIN_LENGTH      = 0.15
MAX_LENGTH      = 10.0
MAX_FINGERS     = 16
MAX_DUMMIES     = 2
MAX_UNITS       = 16      # units a pattern row, and rows of a mirror map
MAX_PAIR_GROUPS = 4
TOLERANCE       = 1e-9

NAMED           = ("ABBA", "interdigitated")
LINE_BREAKS     = "\n\r\v\f\x1c\x1d\x1e\x85\u2028\u2029"

RING_OF    = {"nfet_01v8": "ptap", "pfet_01v8": "nwell"}
RAIL_OF    = {"nfet_01v8": "VSS",  "pfet_01v8": "VDD"}

# A pfet_01v8 diffpair may sit in a well on any of its port nets, such as
# the top plate of a boosted switch's capacitor.
FLOATING_WELL = ("pfet_01v8", "diffpair")

TOP_KEYS   = ("cell", "about", "primitive", "device", "ports", "unit", "source",
              "gate", "groups", "pattern", "dummies", "ring", "rail")
OPTIONAL_KEYS = ("gate",)
UNIT_KEYS  = ("w", "l", "fingers")
GROUP_KEYS = {"diffpair": ("units", "gate", "drain"), "mirror": ("units", "drain")}


# Primitives beyond the MOS arrays, each a module of this package that
# gives TOP_KEYS, load(check, data, common), netlist_lines(spec) and
# draw(lib, spec), and may give OPTIONAL_KEYS. A module that refers to
# other cells also gives link(check, spec, cells), run once every file
# is read, and needs(spec), the cells to draw before it.
FORMS      = {"cap_array": "cap_array", "ladder": "ladder", "inverter_chain": "chain",
              "composite": "composite"}


def form(primitive):
    """Module that loads, netlists and draws a primitive."""
    if primitive in MOS_PRIMITIVES:
        return importlib.import_module(".primitives", __package__)
    return importlib.import_module(f".{FORMS[primitive]}", __package__)


class LoadError(Exception):
    def __init__(self, path, field, reason):
        self.path = str(path)
        self.field = field
        self.reason = reason
        super().__init__(f"{self.path}: {field}: {reason}")


# ----------------------------------------------------------------------
# Field checks
# ----------------------------------------------------------------------

def _kind(value):
    names = {bool: "a boolean", int: "an integer", float: "a number", str: "a string",
             list: "a list", dict: "a mapping", type(None): "empty"}
    return names.get(type(value), type(value).__name__)


class _Checker:
    def __init__(self, path):
        self.path = path

    def fail(self, field, reason):
        raise LoadError(self.path, field, reason)

    def keys(self, mapping, allowed, required, prefix=""):
        for key in mapping:
            if key not in allowed:
                self.fail(f"{prefix}{key}", "unknown key")
        for key in required:
            if key not in mapping:
                self.fail(f"{prefix}{key}", "missing")

    def mapping(self, value, field):
        if not isinstance(value, dict):
            self.fail(field, f"must be a mapping, not {_kind(value)}")
        return value

    def text(self, value, field):
        # YAML 1.1 reads bare ON, OFF, YES, NO, Y and N as booleans.
        if isinstance(value, bool):
            self.fail(field, f"must be a string, not a boolean ({value}), so quote a name "
                             f"such as ON, OFF, YES, NO, Y or N")
        if not isinstance(value, str):
            self.fail(field, f"must be a string, not {_kind(value)}")
        return value

    def choice(self, value, field, allowed):
        self.text(value, field)
        if value not in allowed:
            self.fail(field, f"{value!r} is not one of {', '.join(allowed)}")
        return value

    def net(self, value, field, ports):
        self.text(value, field)
        if value not in ports:
            self.fail(field, f"{value!r} is not among the ports")
        return value

    def integer(self, value, field, least, most=None):
        # YAML true and false load as bool, which Python counts as int.
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(field, f"must be an integer, not {_kind(value)}")
        if value < least:
            self.fail(field, f"must be at least {least}, not {value}")
        if most is not None and value > most:
            self.fail(field, f"must be at most {most}, not {value}")
        return value

    def length(self, value, field, least, most):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(field, f"must be a number, not {_kind(value)}")
        # A NaN passes every comparison, so it is refused before the limits.
        if not math.isfinite(value):
            self.fail(field, f"must be finite, not {value}")
        if value <= 0 or value < least - TOLERANCE:
            self.fail(field, f"must be at least {least} um, not {value}")
        if value > most + TOLERANCE:
            self.fail(field, f"must be at most {most} um, not {value}")
        steps = value / GRID
        if abs(steps - round(steps)) > 1e-6:
            self.fail(field, f"{value} is off the {GRID} um grid")
        return float(value)


# ----------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------

def _ports(check, value):
    if not isinstance(value, list) or not value:
        check.fail("ports", "must be a non-empty list of net names")
    for net in value:
        check.text(net, "ports")
        if not NET.fullmatch(net):
            check.fail("ports", f"{net!r} is not an upper-case net name")
    for net in value:
        if value.count(net) > 1:
            check.fail("ports", f"{net!r} is listed twice")
    return list(value)


def _unit(check, value):
    check.mapping(value, "unit")
    check.keys(value, UNIT_KEYS, UNIT_KEYS, "unit.")
    w = check.length(value["w"], "unit.w", MIN_WIDTH, MAX_WIDTH)
    l = check.length(value["l"], "unit.l", MIN_LENGTH, MAX_LENGTH)
    fingers = check.integer(value["fingers"], "unit.fingers", 2, MAX_FINGERS)
    if fingers % 2:
        check.fail("unit.fingers", f"must be even, not {fingers}")
    return Unit(w=w, l=l, fingers=fingers)


def _groups(check, value, primitive, ports, source, gate):
    check.mapping(value, "groups")
    if not value:
        check.fail("groups", "must hold at least one group")
    if primitive == "diffpair" and len(value) > MAX_PAIR_GROUPS:
        check.fail("groups", f"a diffpair holds at most {MAX_PAIR_GROUPS} groups, not {len(value)}")
    keys = GROUP_KEYS[primitive]
    groups = {}
    for name, body in value.items():
        where = f"groups.{name}"
        if not isinstance(name, str) or not GROUP.fullmatch(name):
            check.fail(where, "a group name must be one upper-case letter")
        check.mapping(body, where)
        check.keys(body, keys, keys, f"{where}.")
        units = check.integer(body["units"], f"{where}.units", 1)
        drain = check.net(body["drain"], f"{where}.drain", ports)
        if drain == source:
            check.fail(f"{where}.drain", f"{drain!r} is the source, which would short every unit")
        if primitive == "diffpair":
            gate = check.net(body["gate"], f"{where}.gate", ports)
        groups[name] = Group(name=name, units=units, drain=drain, gate=gate)
    return groups


def _gates_off_rail(check, groups, primitive, rail):
    # The end dummies' gates sit on the rail, and so does the body, so a
    # unit gated by the rail never turns on and the layout checker could
    # not tell it from a dummy.
    for name, group in groups.items():
        if group.gate == rail:
            field = "gate" if primitive == "mirror" else f"groups.{name}.gate"
            check.fail(field, f"{rail!r} is the rail, which holds the body and the dummy gates, "
                              f"so the unit would never turn on")


def _abba(halves):
    """Left half of an ABBA row, groups in passes forward and back."""
    left = []
    remaining = dict(halves)
    order = list(halves)
    while any(remaining.values()):
        for name in order:
            if remaining[name]:
                left.append(name)
                remaining[name] -= 1
        order.reverse()
    return "".join(left)


def _interdigitated(halves):
    """Left half of an interdigitated row, each group spread evenly."""
    places = []
    for index, (name, count) in enumerate(halves.items()):
        places += [(Fraction(2 * unit + 1, 2 * count), index, name) for unit in range(count)]
    return "".join(name for _, _, name in sorted(places))


def _named(check, name, primitive, groups):
    """One common-centroid row: a left half, an odd group's centre unit, the mirror image."""
    if name not in NAMED:
        check.fail("pattern", f"{name!r} is not a named pattern ({', '.join(NAMED)}) or a list of rows")
    if name == "interdigitated" and primitive != "mirror":
        check.fail("pattern", "interdigitated is for mirror arrays, a diffpair takes ABBA or an explicit map")
    odd = [group.name for group in groups.values() if group.units % 2]
    if len(odd) > 1:
        group = groups[odd[1]]
        check.fail(f"groups.{group.name}.units",
                   f"group {group.name} has an odd count ({group.units}), and the centre of the "
                   f"{name} row is taken by group {odd[0]}, so the row cannot be common-centroid")
    halves = {group.name: group.units // 2 for group in groups.values()}
    left = _abba(halves) if name == "ABBA" else _interdigitated(halves)
    return [left + "".join(odd) + left[::-1]]


def _pattern(check, value, primitive, groups):
    if isinstance(value, str):
        value = _named(check, value, primitive, groups)
    if not isinstance(value, list) or not value:
        check.fail("pattern", "must be a named pattern or a non-empty list of rows")
    rows = [check.text(row, "pattern") for row in value]
    if primitive == "diffpair" and len(rows) != 1:
        check.fail("pattern", f"a diffpair takes exactly one row, not {len(rows)}")
    if len(rows) > MAX_UNITS:
        check.fail("pattern", f"holds {len(rows)} rows, at most {MAX_UNITS} are drawn")
    width = len(rows[0])
    if width == 0:
        check.fail("pattern", "rows must not be empty")
    for row in rows:
        if len(row) != width:
            check.fail("pattern", f"row {row!r} is {len(row)} long, the first row is {width}")
    if width > MAX_UNITS:
        check.fail("pattern", f"rows of {width} units, at most {MAX_UNITS} are drawn")

    # Unit positions by group
    places = {name: [] for name in groups}
    for y, row in enumerate(rows):
        for x, letter in enumerate(row):
            if letter == DUMMY:
                continue
            if letter not in groups:
                check.fail("pattern", f"{letter!r} in row {row!r} is not a group")
            places[letter].append((x, y))

    for name, group in groups.items():
        count = len(places[name])
        if count != group.units:
            check.fail("pattern", f"group {name} has {count} units in the pattern "
                                  f"but declares {group.units}")

    # Common centroid
    centre = ((width - 1) / 2, (len(rows) - 1) / 2)
    for name, spots in places.items():
        x = sum(spot[0] for spot in spots) / len(spots)
        y = sum(spot[1] for spot in spots) / len(spots)
        if abs(x - centre[0]) > TOLERANCE or abs(y - centre[1]) > TOLERANCE:
            check.fail("pattern", f"group {name} is not common-centroid, its centroid "
                                  f"({x:g}, {y:g}) is off the array centre "
                                  f"({centre[0]:g}, {centre[1]:g})")
    return rows


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def _common(check, data, stem):
    """Fields that every primitive shares, checked before its own."""
    if "primitive" not in data:
        check.fail("primitive", "missing")
    primitive = check.choice(data["primitive"], "primitive", PRIMITIVES)
    if primitive in MOS_PRIMITIVES:
        keys, optional = TOP_KEYS, OPTIONAL_KEYS
    else:
        keys, optional = form(primitive).TOP_KEYS, getattr(form(primitive), "OPTIONAL_KEYS", ())
    required = tuple(key for key in keys if key not in optional)
    check.keys(data, keys, required)

    name = check.text(data["cell"], "cell")
    if not NAME.fullmatch(name):
        check.fail("cell", f"{name!r} is not a lower-case cell name")
    if name != stem:
        check.fail("cell", f"{name!r} does not match the file name {stem!r}")
    about = check.text(data["about"], "about")
    if not about.strip():
        check.fail("about", "must not be empty")
    # The text becomes a SPICE comment, where a second line would be live.
    if any(mark in about for mark in LINE_BREAKS):
        check.fail("about", "must be one line, it goes into the netlist as a comment")
    # A primitive of more than one device, such as an inverter chain, names
    # its devices in its own fields and leaves device out of TOP_KEYS.
    device = check.choice(data["device"], "device", DEVICES) if "device" in keys else ""
    ports = _ports(check, data["ports"])
    return dict(name=name, about=about, primitive=primitive, device=device, ports=ports)


def _cell(check, data, stem):
    common = _common(check, data, stem)
    if common["primitive"] not in MOS_PRIMITIVES:
        return form(common["primitive"]).load(check, data, common)
    return _mos_cell(check, data, common)


def _mos_cell(check, data, common):
    name, about, primitive, device, ports = (common[key] for key in
                                             ("name", "about", "primitive", "device", "ports"))
    if device not in MOS:
        check.fail("device", f"{device} is not a MOS device, "
                             f"a {primitive} needs one of {', '.join(MOS)}")

    unit = _unit(check, data["unit"])
    source = check.net(data["source"], "source", ports)

    # Common gate of a mirror
    gate = ""
    if primitive == "mirror":
        if "gate" not in data:
            check.fail("gate", "missing, a mirror needs its common gate net")
        gate = check.net(data["gate"], "gate", ports)
    elif "gate" in data:
        check.fail("gate", "unknown key, a diffpair gives the gate of each group")

    groups = _groups(check, data["groups"], primitive, ports, source, gate)
    pattern = _pattern(check, data["pattern"], primitive, groups)
    dummies = check.integer(data["dummies"], "dummies", 1, MAX_DUMMIES)

    ring = check.choice(data["ring"], "ring", RINGS)
    if ring != RING_OF[device]:
        check.fail("ring", f"{device} takes a {RING_OF[device]} ring, not {ring}")
    rail = check.net(data["rail"], "rail", ports)
    if device == "nfet_01v8" and rail != RAIL_OF[device]:
        check.fail("rail", f"{device} takes the {RAIL_OF[device]} rail, not {rail}")
    if (device, primitive) != FLOATING_WELL and rail != RAIL_OF[device]:
        check.fail("rail", f"a {device} {primitive} takes the {RAIL_OF[device]} rail, not {rail} "
                           f"(a well on another net is drawn for a diffpair only)")
    _gates_off_rail(check, groups, primitive, rail)

    # Ring units share their outer columns with the source, so a mirror's
    # dummy ring sits on the rail only when the source is the rail.
    if primitive == "mirror" and source != rail:
        check.fail("source", f"a mirror's source must be its rail {rail}, not {source}")

    # Every port needs a drawn net to carry its label.
    used = {source, rail, gate} | {group.drain for group in groups.values()} \
        | {group.gate for group in groups.values()}
    for net in ports:
        if net not in used:
            check.fail("ports", f"{net!r} is not the source, the rail, a gate or a drain of any group")

    return CellSpec(name=name, about=about, primitive=primitive, device=device,
                    ports=ports, unit=unit, source=source, groups=groups,
                    pattern=pattern, dummies=dummies, ring=ring, rail=rail,
                    gate=gate)


class _UniqueKeys(yaml.SafeLoader):
    """Safe loader that refuses a key given twice, which PyYAML keeps silently."""

    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            try:
                hash(key)
            except TypeError:
                raise yaml.constructor.ConstructorError(
                    None, None, f"a {_kind(key).split()[-1]} cannot be a key", key_node.start_mark)
            if key in seen:
                raise yaml.constructor.ConstructorError(
                    None, None, f"key {key!r} given twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


# A check or a drawing loads the whole library again for each cell, so
# parsed files are kept by their text. Each load gets its own copy, so
# no two specs share a parsed mapping.
@functools.lru_cache(maxsize=4096)
def _parsed(text):
    return yaml.load(text, Loader=_UniqueKeys)


def load(path):
    check = _Checker(str(path))
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        check.fail("file", f"cannot be read ({error})")
    try:
        data = copy.deepcopy(_parsed(text))
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        if mark is None:
            check.fail("yaml", " ".join(str(error).split()))
        check.fail("yaml", f"{error.problem or error.context} at line {mark.line + 1}, column {mark.column + 1}")
    if not isinstance(data, dict):
        check.fail("file", f"top level must be a mapping, not {_kind(data)}")

    spec = _cell(check, data, path.stem)
    spec.path = check.path
    return spec


def load_all(*folders):
    """Every cell file of the folders, or a single cell file, a name defined only once among them."""
    cells = {}
    origin = {}
    for folder in map(Path, folders):
        if folder.is_file() and folder.suffix == ".yaml":
            paths = [folder]
        elif folder.is_dir():
            paths = sorted(folder.glob("*.yaml"), key=lambda item: item.name)
        else:
            raise LoadError(folder, "folder", "is neither a folder nor a cell file")
        for path in paths:
            spec = load(path)
            if spec.name in cells:
                raise LoadError(path, "cell", f"{spec.name!r} is also defined in {origin[spec.name]}")
            cells[spec.name] = spec
            origin[spec.name] = path

    # Checks across files, each composite after the composites it holds
    from . import composite
    nested, cycle = composite.link_order(cells)
    if cycle:
        first = cells[cycle[0]]
        held = next(name for name, instance in first.instances.items() if instance.cell == cycle[1])
        _Checker(first.path).fail(f"instances.{held}.cell",
                                  f"{cycle[1]!r} holds {cycle[0]!r} in turn ({' -> '.join(cycle)})")
    rest = [name for name in cells if name not in nested and cells[name].primitive not in MOS_PRIMITIVES]
    for name in rest + nested:
        spec = cells[name]
        link = getattr(form(spec.primitive), "link", None)
        if link is not None:
            link(_Checker(spec.path), spec, cells)
    return cells
