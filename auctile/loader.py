# ----------------------------------------------------------------------
# loader.py: reads and checks primitive cell files
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import yaml

from .rules import GRID
from .spec import DEVICES, DUMMY, MOS, PRIMITIVES, RINGS, CellSpec, Group, Unit

NAME       = re.compile(r"[a-z][a-z0-9_]*")
NET        = re.compile(r"[A-Z][A-Z0-9_]*")
GROUP      = re.compile(r"[A-Z]")

MIN_WIDTH  = 0.42
MIN_LENGTH = 0.15
TOLERANCE  = 1e-9

RING_OF    = {"nfet_01v8": "ptap", "pfet_01v8": "nwell"}
RAIL_OF    = {"nfet_01v8": "VSS",  "pfet_01v8": "VDD"}

TOP_KEYS   = ("cell", "about", "primitive", "device", "ports", "unit", "source",
              "gate", "groups", "pattern", "dummies", "ring", "rail")
UNIT_KEYS  = ("w", "l", "fingers")
GROUP_KEYS = {"diffpair": ("units", "gate", "drain"), "mirror": ("units", "drain")}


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

    def integer(self, value, field, least):
        # YAML true and false load as bool, which Python counts as int.
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(field, f"must be an integer, not {_kind(value)}")
        if value < least:
            self.fail(field, f"must be at least {least}, not {value}")
        return value

    def length(self, value, field, least):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(field, f"must be a number, not {_kind(value)}")
        # A NaN passes every comparison, so it is refused before the limits.
        if not math.isfinite(value):
            self.fail(field, f"must be finite, not {value}")
        if value <= 0 or value < least - TOLERANCE:
            self.fail(field, f"must be at least {least} um, not {value}")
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


def _unit(check, value, device):
    check.mapping(value, "unit")
    check.keys(value, UNIT_KEYS, UNIT_KEYS, "unit.")
    least = MIN_WIDTH if device in MOS else 0
    w = check.length(value["w"], "unit.w", least)
    l = check.length(value["l"], "unit.l", MIN_LENGTH)
    fingers = check.integer(value["fingers"], "unit.fingers", 2)
    if fingers % 2:
        check.fail("unit.fingers", f"must be even, not {fingers}")
    return Unit(w=w, l=l, fingers=fingers)


def _groups(check, value, primitive, ports, gate):
    check.mapping(value, "groups")
    if not value:
        check.fail("groups", "must hold at least one group")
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
        if primitive == "diffpair":
            gate = check.net(body["gate"], f"{where}.gate", ports)
        groups[name] = Group(name=name, units=units, drain=drain, gate=gate)
    return groups


def _pattern(check, value, primitive, groups):
    if not isinstance(value, list) or not value:
        check.fail("pattern", "must be a non-empty list of rows")
    rows = [check.text(row, "pattern") for row in value]
    if primitive == "diffpair" and len(rows) != 1:
        check.fail("pattern", f"a diffpair takes exactly one row, not {len(rows)}")
    width = len(rows[0])
    if width == 0:
        check.fail("pattern", "rows must not be empty")
    for row in rows:
        if len(row) != width:
            check.fail("pattern", f"row {row!r} is {len(row)} long, the first row is {width}")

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

def _cell(check, data, stem):
    common = tuple(key for key in TOP_KEYS if key != "gate")
    check.keys(data, TOP_KEYS, common)

    name = check.text(data["cell"], "cell")
    if not NAME.fullmatch(name):
        check.fail("cell", f"{name!r} is not a lower-case cell name")
    if name != stem:
        check.fail("cell", f"{name!r} does not match the file name {stem!r}")
    about = check.text(data["about"], "about")
    if not about.strip():
        check.fail("about", "must not be empty")
    primitive = check.choice(data["primitive"], "primitive", PRIMITIVES)
    device = check.choice(data["device"], "device", DEVICES)
    if device not in MOS:
        check.fail("device", f"{device} is not a MOS device, "
                             f"a {primitive} needs one of {', '.join(MOS)}")

    ports = _ports(check, data["ports"])
    unit = _unit(check, data["unit"], device)
    source = check.net(data["source"], "source", ports)

    # Common gate of a mirror
    gate = ""
    if primitive == "mirror":
        if "gate" not in data:
            check.fail("gate", "missing, a mirror needs its common gate net")
        gate = check.net(data["gate"], "gate", ports)
    elif "gate" in data:
        check.fail("gate", "unknown key, a diffpair gives the gate of each group")

    groups = _groups(check, data["groups"], primitive, ports, gate)
    pattern = _pattern(check, data["pattern"], primitive, groups)
    dummies = check.integer(data["dummies"], "dummies", 1)

    ring = check.choice(data["ring"], "ring", RINGS)
    if ring != RING_OF[device]:
        check.fail("ring", f"{device} takes a {RING_OF[device]} ring, not {ring}")
    rail = check.net(data["rail"], "rail", ports)
    if rail != RAIL_OF[device]:
        check.fail("rail", f"{device} takes the {RAIL_OF[device]} rail, not {rail}")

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
            if key in seen:
                raise yaml.constructor.ConstructorError(
                    None, None, f"key {key!r} given twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep)


def load(path):
    check = _Checker(str(path))
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        check.fail("file", f"cannot be read ({error})")
    try:
        data = yaml.load(text, Loader=_UniqueKeys)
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


def load_all(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise LoadError(folder, "folder", "is not a folder")
    cells = {}
    origin = {}
    for path in sorted(folder.glob("*.yaml"), key=lambda item: item.name):
        spec = load(path)
        if spec.name in cells:
            raise LoadError(path, "cell", f"{spec.name!r} is also defined in {origin[spec.name]}")
        cells[spec.name] = spec
        origin[spec.name] = path
    return cells
