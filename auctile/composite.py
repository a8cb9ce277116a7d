# ----------------------------------------------------------------------
# composite.py: instances of other cells in rows and channels
# ----------------------------------------------------------------------
# Rows are stacked bottom-up with a routing channel below, between and
# above them. Each pin escapes on its own layer straight up or down into
# a channel, changes down to met2 in a landing band next to the row, and
# meets its net's met3 track. Nets whose spans don't overlap share a
# track. A net in more than one channel gets a met2 trunk left of the
# rows. Every port ends in one met3 pin on the top or bottom edge, where
# a composite that holds this one lands on it. The composite draws no
# device and no ring.

from dataclasses import dataclass, field

import klayout.db as db

from . import rules as r
from .drawing import DrawError, Library

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

MAX_ROWS          = 8
MAX_ROW_INSTANCES = 8
MAX_PINS          = 128     # sub-cell ports, so that the cell file stays under 50 KB
MAX_NET_NAME      = 32      # characters, each port is a label in the cell file

TOP_KEYS          = ("cell", "about", "primitive", "ports", "instances", "rows", "apart", "spaced", "local")
OPTIONAL_KEYS     = ("apart", "spaced", "local")
INSTANCE_KEYS     = ("cell", "nets")

# ----------------------------------------------------------------------
# Channel geometry (um)
# ----------------------------------------------------------------------

WIRE          = 0.4     # stubs, met2 verticals and met3 tracks
PITCH         = 0.8     # tracks, trunks and the closest pins of one row
VIA_STEP      = 0.6     # via3 to via2 of a met4 stub's landing
MIN_TRACK     = 1.0     # met3 area of a track that one pin uses
PAD_LENGTH    = 0.8     # met3 of a port's pin on an edge

# Neighbours in a row, and rows across an empty channel, keep the least
# spacing that the rules ask between the nearest shapes of each pair of
# layers. A layer of neither list keeps WIDEST_RULE from every other.
NEIGHBOUR_RULES = (
    ("nwell",   "nwell",   1.27),   # nwell.2a, wells on any nets
    ("difftap", "difftap", 0.27),   # difftap.3
    ("difftap", "nwell",   0.34),   # difftap.9, for taps too
    ("poly",    "poly",    0.21),
    ("npc",     "npc",     0.27),
    ("nsdm",    "nsdm",    0.38),
    ("psdm",    "psdm",    0.38),
    ("li",      "li",      0.17),
    ("met1",    "met1",    0.28),   # m1.3ab, ring straps may be wide
    ("met2",    "met2",    0.28),
    ("met3",    "met3",    0.4),    # m3.3cd, stubs included
    ("met4",    "met4",    0.4),
    ("capm",    "capm",    0.84),
    ("capm",    "met3",    0.5),    # capm.11
    ("plate",   "met3",    1.34),   # capm.2b_a, at Magic's value
    ("rpm",     "rpm",     0.84),   # rpm.2
    ("pin",     "pin",     0.8),    # landings of one side, centre to centre
)
LAYER_CLASSES = {"nwell": "nwell", "diff": "difftap", "tap": "difftap", "poly": "poly", "npc": "npc",
                 "nsdm": "nsdm", "psdm": "psdm", "li": "li", "met1": "met1", "met2": "met2",
                 "met3": "met3", "met4": "met4", "capm": "capm"}
RPM_LAYERS    = ((86, 20), (66, 13))
CUT_LAYERS    = ("licon", "mcon", "via", "via2", "via3")
WIDEST_RULE   = 1.34

# Stubs are cleared by the wide-metal spacing (m3.3cd, m4.5ab), because
# they run beside MIM sheets and straps wider than 3 um.
SPACE         = {"met3": 0.4, "met4": 0.4}
MET2_SPACE    = r.MET2_SPACE
PIN_LAYERS    = ("met3", "met4")
OTHER_LABELS  = ("li", "met1", "met2")

assert PITCH - WIRE >= r.MET3_SPACE and PITCH - WIRE >= SPACE["met3"]
assert WIRE / 2 - r.VIA2 / 2 >= r.MET2_VIA2_END
assert WIRE / 2 - r.VIA3 / 2 >= r.MET3_VIA3_END
assert VIA_STEP - WIRE >= 0


@dataclass
class Instance:
    name: str
    cell: str
    nets: dict                     # sub-cell port -> net of the composite
    spec: object = None            # the sub-cell, set once every file is read


@dataclass
class CompositeSpec:
    name: str
    about: str
    primitive: str
    device: str
    ports: list
    instances: dict
    rows: list                     # instance names, top row first
    apart: tuple = ()              # pairs of net groups that share no channel
    spaced: tuple = ()             # pairs of net groups on no neighbouring tracks
    local: tuple = ()              # nets that stay in one channel, with no trunk
    # A composite has no ring of its own, every instance keeps its own.
    ring: str = ""
    rail: str = ""
    path: str = ""
    substrate: str = ""            # net of the p-tap rings below, once linked

    def pins(self):
        """Every (instance, port, net) in row order."""
        return [(instance, port, net) for instance in self.instances.values()
                for port, net in instance.nets.items()]


# ----------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------

def _instances(check, value, name):
    from .loader import NAME, NET
    check.mapping(value, "instances")
    if not value:
        check.fail("instances", "must hold at least one instance")
    instances = {}
    for key, body in value.items():
        where = f"instances.{key}"
        if not isinstance(key, str) or not NAME.fullmatch(key):
            check.fail(where, "an instance name must be a lower-case name")
        check.mapping(body, where)
        check.keys(body, INSTANCE_KEYS, INSTANCE_KEYS, f"{where}.")
        cell = check.text(body["cell"], f"{where}.cell")
        if not NAME.fullmatch(cell):
            check.fail(f"{where}.cell", f"{cell!r} is not a lower-case cell name")
        if cell == name:
            check.fail(f"{where}.cell", f"{cell!r} is this cell, which cannot hold itself")
        nets = check.mapping(body["nets"], f"{where}.nets")
        if not nets:
            check.fail(f"{where}.nets", "must map every port of the sub-cell")
        for port, net in nets.items():
            place = f"{where}.nets.{port}"
            check.text(port, f"{where}.nets")
            check.text(net, place)
            if not NET.fullmatch(net):
                check.fail(place, f"{net!r} is not an upper-case net name")
            if len(net) > MAX_NET_NAME:
                check.fail(place, f"{net!r} is {len(net)} characters long, at most {MAX_NET_NAME} are drawn")
        instances[key] = Instance(name=key, cell=cell, nets=dict(nets))
    return instances


def _rows(check, value, instances):
    if not isinstance(value, list) or not value:
        check.fail("rows", "must be a non-empty list of rows, top row first")
    if len(value) > MAX_ROWS:
        check.fail("rows", f"holds {len(value)} rows, at most {MAX_ROWS} are drawn")
    placed = {}
    rows = []
    for number, row in enumerate(value, 1):
        where = f"rows.{number}"
        if not isinstance(row, list) or not row:
            check.fail(where, "must be a non-empty list of instance names")
        if len(row) > MAX_ROW_INSTANCES:
            check.fail(where, f"holds {len(row)} instances, at most {MAX_ROW_INSTANCES} are drawn in a row")
        for item in row:
            check.text(item, where)
            if item not in instances:
                check.fail(where, f"{item!r} is not an instance")
            if item in placed:
                check.fail(where, f"{item!r} is already placed in row {placed[item]}")
            placed[item] = number
        rows.append(list(row))
    for item in instances:
        if item not in placed:
            check.fail("rows", f"instance {item!r} is in no row")
    return rows


def load(check, data, common):
    ports = common["ports"]
    instances = _instances(check, data["instances"], common["name"])
    mapped = sum(len(instance.nets) for instance in instances.values())
    if mapped > MAX_PINS:
        check.fail("instances", f"map {mapped} sub-cell ports, at most {MAX_PINS} are drawn")
    rows = _rows(check, data["rows"], instances)

    # Nets by the pins they join
    joined = {}
    for instance in instances.values():
        for port, net in instance.nets.items():
            joined.setdefault(net, []).append((instance.name, port))
    for net in ports:
        if net not in joined:
            check.fail("ports", f"{net!r} is on no instance pin")
    for net, pins in joined.items():
        if net not in ports and len(pins) < 2:
            instance, port = pins[0]
            check.fail(f"instances.{instance}.nets.{port}",
                       f"{net!r} joins no other pin and is not a port, so it would dangle")

    apart = _pairs(check, data["apart"], "apart", joined) if "apart" in data else ()
    spaced = _pairs(check, data["spaced"], "spaced", joined) if "spaced" in data else ()
    local = _nets(check, data["local"], "local", joined) if "local" in data else ()

    # Instances in row order, top row first as written
    order = [item for row in rows for item in row]
    instances = {item: instances[item] for item in order}
    return CompositeSpec(name=common["name"], about=common["about"], primitive=common["primitive"],
                         device=common["device"], ports=ports, instances=instances, rows=rows, apart=apart,
                         spaced=spaced, local=local)


def _nets(check, value, key, joined):
    """A non-empty list of the cell's nets."""
    if not isinstance(value, list) or not value:
        check.fail(key, "must be a non-empty list of nets")
    for net in value:
        check.text(net, key)
        if net not in joined:
            check.fail(key, f"{net!r} is not a net of the cell")
    return tuple(value)


def _pairs(check, value, key, joined):
    """Pairs of net groups, each a list of two non-empty lists of the cell's nets."""
    if not isinstance(value, list) or not value:
        check.fail(key, "must be a list of pairs of net lists")
    pairs = []
    for number, pair in enumerate(value, 1):
        where = f"{key}.{number}"
        if not isinstance(pair, list) or len(pair) != 2:
            check.fail(where, "must be a pair of net lists")
        groups = []
        for side, group in enumerate(pair, 1):
            if not isinstance(group, list) or not group:
                check.fail(f"{where}.{side}", "must be a non-empty list of nets")
            for net in group:
                check.text(net, f"{where}.{side}")
                if net not in joined:
                    check.fail(f"{where}.{side}", f"{net!r} is not a net of the cell")
            groups.append(tuple(group))
        both = sorted(set(groups[0]) & set(groups[1]))
        if both:
            check.fail(f"{where}.2", f"{both[0]!r} is in both groups")
        pairs.append(tuple(groups))
    return tuple(pairs)


def substrate_port(sub):
    """The port of a cell that its p-tap rings tap, or None."""
    if sub.primitive == "composite":
        return sub.substrate or None
    return sub.rail if sub.ring == "ptap" else None


def link_order(cells):
    """Composites, each after the composites that it holds, else in name order.

    A cycle is returned as the path that closes it, so that the loader can
    refuse it against the file of its first cell."""
    order = []
    state = {}

    def visit(name, path):
        if state.get(name) == "done":
            return None
        if state.get(name) == "open":
            return path[path.index(name):] + [name]
        state[name] = "open"
        spec = cells[name]
        for instance in spec.instances.values():
            sub = cells.get(instance.cell)
            if sub is not None and sub.primitive == spec.primitive:
                cycle = visit(instance.cell, path + [name])
                if cycle:
                    return cycle
        state[name] = "done"
        order.append(name)
        return None

    for name in sorted(cells):
        if cells[name].primitive == "composite":
            cycle = visit(name, [])
            if cycle:
                return order, cycle
    return order, None


def link(check, spec, cells):
    """Checks against the sub-cells, once every cell file is read."""
    substrate = None
    for instance in spec.instances.values():
        where = f"instances.{instance.name}"
        if instance.cell not in cells:
            check.fail(f"{where}.cell", f"{instance.cell!r} is not a described cell")
        sub = cells[instance.cell]
        if sub.primitive == spec.primitive and any(item.spec is None for item in sub.instances.values()):
            check.fail(f"{where}.cell", f"{instance.cell!r} is a composite that is not linked yet, "
                                        f"load the cells with load_all")
        for port in instance.nets:
            if port not in sub.ports:
                check.fail(f"{where}.nets.{port}", f"{port!r} is not a port of {sub.name} "
                                                    f"({', '.join(sub.ports)})")
        for port in sub.ports:
            if port not in instance.nets:
                check.fail(f"{where}.nets", f"port {port!r} of {sub.name} is not mapped")

        # Every p-tap ring sits on the one substrate, so their rails are one net.
        rail = substrate_port(sub)
        if rail is not None:
            net = instance.nets[rail]
            if substrate is None:
                substrate = (instance.name, net)
            elif net != substrate[1]:
                check.fail(f"{where}.nets.{rail}",
                           f"{net!r} is not {substrate[1]!r}, the rail of the p-tap rings of "
                           f"{substrate[0]}, and both tap the one substrate")
        instance.nets = {port: instance.nets[port] for port in sub.ports}
        instance.spec = sub
    spec.substrate = substrate[1] if substrate else ""

    # Magic names an unlabelled substrate net node 0, which its resistance
    # extraction cannot write, so the rail must be labelled as a port.
    if spec.substrate and spec.substrate not in spec.ports:
        check.fail("ports", f"{spec.substrate!r}, the rail of the p-tap rings of {substrate[0]}, must be a port, "
                            f"because the substrate is extracted as that net only where it is labelled")

    # A blocked pin or a cycle of tracks is refused here, not when drawn.
    from .loader import form
    lib = scratch(cells)
    for instance in spec.instances.values():
        if not lib.layout.has_cell(instance.cell):
            form(instance.spec.primitive).draw(lib, instance.spec)
    try:
        plan(lib, spec)
    except PlanError as error:
        check.fail(error.field, error.reason)


_SCRATCH = {}


def scratch(cells):
    """One library of sub-cell drawings for every composite of a load."""
    if _SCRATCH.get("cells") is not cells:
        _SCRATCH.clear()
        _SCRATCH.update(cells=cells, lib=Library())
    return _SCRATCH["lib"]


def needs(spec):
    return sorted({instance.cell for instance in spec.instances.values()})


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def netlist_lines(spec):
    lines = []
    for instance in spec.instances.values():
        if instance.spec is None:
            raise DrawError(f"{spec.name}: instance {instance.name} is not linked to {instance.cell}, "
                            f"load the cells with load_all")
        nets = " ".join(instance.nets[port] for port in instance.spec.ports)
        lines.append(f"x{instance.name} {nets} {instance.cell}")
    return lines


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

def dbu(value):
    return int(round(value / r.DBU))


def um(value):
    return round(value * r.DBU, 6)


GRID = dbu(r.GRID)


def on_grid(value):
    return int(round(value / GRID)) * GRID


def grid_up(value):
    return -(-value // GRID) * GRID


@dataclass
class Pin:
    layer: str
    x: int                         # dbu in the sub-cell
    y: int
    up: bool                       # a stub up is legal
    down: bool


def pins_of(lib, sub):
    """Each port's labels on met3 or met4, with the escapes that are legal."""
    cell = lib.layout.cell(sub.name)
    box = cell.bbox()
    half = dbu(WIRE) // 2
    found = {}
    for layer in PIN_LAYERS:
        texts = cell.shapes(lib.layers[f"{layer}_label"])
        labels = [(shape.text.string, shape.text.x, shape.text.y) for shape in texts.each()
                  if shape.is_text() and shape.text.string in sub.ports]
        if not labels:
            continue
        metal = db.Region(cell.begin_shapes_rec(lib.layers[layer])).merged()
        grow = dbu(SPACE[layer])
        for port, x, y in sorted(labels, key=lambda item: (item[0], item[2], item[1])):
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            others = metal.not_interacting(probe)
            if (metal & probe).is_empty():
                continue
            x, y = on_grid(x), on_grid(y)
            legal = {}
            for side, (y0, y1) in (("up", (y, box.top + grow)), ("down", (box.bottom - grow, y))):
                stub = db.Box(x - half, y0, x + half, y1).enlarged(grow, grow)
                legal[side] = (others & db.Region(stub)).is_empty()
            found.setdefault(port, []).append(Pin(layer, x, y, legal["up"], legal["down"]))
    return found, box


def label_layers(lib, sub, port):
    cell = lib.layout.cell(sub.name)
    return [layer for layer in OTHER_LABELS
            if any(shape.is_text() and shape.text.string == port
                   for shape in cell.shapes(lib.layers[f"{layer}_label"]).each())]


# ----------------------------------------------------------------------
# Spacing of neighbours
# ----------------------------------------------------------------------

def layer_classes(lib):
    """Spacing class of each drawn layer index of the library."""
    names = {r.LAYERS[name]: name for name in r.LAYERS}
    classes = {}
    for index in lib.layout.layer_indexes():
        info = lib.layout.get_info(index)
        pair = (info.layer, info.datatype)
        name = names.get(pair)
        if name is not None and (name.endswith("_label") or name in CUT_LAYERS):
            continue
        if name in LAYER_CLASSES:
            classes[index] = LAYER_CLASSES[name]
        elif pair in RPM_LAYERS:
            classes[index] = "rpm"
        else:
            classes[index] = f"{pair[0]}/{pair[1]}"
    return classes


def margins_of(lib, sub, pins):
    """Distance from each side of a sub-cell's box to its nearest shape of each class."""
    cell = lib.layout.cell(sub.name)
    box = cell.bbox()
    sides = {side: {} for side in ("left", "right", "bottom", "top")}

    def note(kind, bbox):
        for side, value in (("left", bbox.left - box.left), ("right", box.right - bbox.right),
                            ("bottom", bbox.bottom - box.bottom), ("top", box.top - bbox.top)):
            sides[side][kind] = min(sides[side].get(kind, value), value)

    regions = {}
    for index, kind in layer_classes(lib).items():
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            note(kind, region.bbox())
            regions[kind] = region
    if "met3" in regions and "capm" in regions:
        plates = regions["met3"].interacting(regions["capm"])
        if not plates.is_empty():
            note("plate", plates.bbox())

    # Stubs run on their pin's layer past the box, so they count as metal.
    half = dbu(WIRE) // 2
    for choices in pins.values():
        for pin in choices:
            note(pin.layer, db.Box(pin.x - half, pin.y, pin.x + half, pin.y))
            note("pin", db.Box(pin.x, pin.y, pin.x, pin.y))
    return sides


def rule_gap(near, far):
    """Least gap between two boxes from the margins of their facing sides, on the grid."""
    rules = list(NEIGHBOUR_RULES) + [(kind, kind, WIDEST_RULE) for kind in set(near) | set(far)
                                     if kind not in {item for rule in NEIGHBOUR_RULES for item in rule[:2]}]
    need = 0
    for first, second, space in rules:
        for one, other in ((first, second), (second, first)):
            if one in near and other in far:
                need = max(need, dbu(space) - near[one] - far[other])
    return grid_up(need)


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

@dataclass
class Stub:
    instance: str
    port: str
    net: str
    layer: str
    x: int                         # dbu in the composite
    y: int                         # label
    channel: int
    rising: bool                   # enters its channel from the row below


@dataclass
class Channel:
    number: int
    tracks: list = field(default_factory=list)    # nets of each track, lowest track first
    levels: dict = field(default_factory=dict)     # via3_rise, via2_rise, via2_fall, via3_fall
    track_y: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)      # net -> (left, right) of its met3


@dataclass
class Plan:
    places: dict                   # instance -> (x, y) origin in dbu
    stubs: list
    channels: list
    trunks: dict                   # net -> x in dbu
    pad_y: int = 0                 # via2 of the ports' pins on the top edge
    pad_low_y: int = 0             # and on the bottom edge
    pins_at: dict = field(default_factory=dict)    # port -> (edge, x), x None on a trunk


class PlanError(DrawError):
    """A conflict of the channel plan, with the field of the description behind it."""

    def __init__(self, cell, field, reason):
        self.field = field
        self.reason = reason
        super().__init__(f"{cell}: {reason}")


def channel_name(channel, rows):
    """A channel in the row numbers of the description, top row first."""
    if channel == 0:
        return f"the channel below rows.{rows}"
    if channel == rows:
        return "the channel above rows.1"
    return f"the channel between rows.{rows - channel} and rows.{rows - channel + 1}"


def _escape(spec, instance, port, pins, row, used):
    """Side and pin of one port: the channel its net already uses, else up, else down."""
    choices = pins.get(port, [])
    up, down = row + 1, row
    net = instance.nets[port]
    options = [(channel in used.get(net, ()), side == "up", side, pin)
               for pin in choices
               for side, channel, legal in (("up", up, pin.up), ("down", down, pin.down)) if legal]
    if not options:
        if not choices:
            return None, None
        layer = choices[0].layer
        raise PlanError(spec.name, f"instances.{instance.name}.nets.{port}",
                        f"instance {instance.name}, port {port}: the {layer} pin of {instance.cell} at "
                        f"({um(choices[0].x):.3f}, {um(choices[0].y):.3f}) um in {instance.cell} has no stub "
                        f"up or down clear of its other {layer} shapes")
    options.sort(key=lambda item: (not item[0], not item[1]))
    _, _, side, pin = options[0]
    return side, pin


def net_spans(rising, falling, trunks=None):
    """Left and right end of each net's met3 track, with the met3 that one pin needs."""
    half = dbu(WIRE) // 2
    trunks = trunks or {}
    spans = {}
    for net, x in rising + falling:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in trunks:
            low, high = min(low, trunks[net]), max(high, trunks[net])
        low, high = low - half, high + half
        short = dbu(MIN_TRACK) - (high - low)
        if short > 0:
            low -= on_grid(short // 2 + GRID)
            high += on_grid(short // 2 + GRID)
        spans[net] = (low, high)
    return spans


def order_tracks(spec, channel, rising, falling, rows=1, trunks=None, spaced=()):
    """Tracks of a channel, lowest first, each a list of nets.

    rising and falling hold (net, x) of the met2 verticals that enter from
    the row below and from the row above. A rising and a falling vertical
    of two nets closer than a wire and a space need the rising net's track
    lower, because their verticals would otherwise overlap. Within that
    order, nets whose met3 spans keep a space apart share a track, filled
    from the left edge. A net of a spaced pair of groups waits for a later
    track where it would run beside a net of the other group, and a track
    left empty that way stays as a spacer."""
    spans = net_spans(rising, falling, trunks)
    nets = sorted(spans, key=lambda net: (spans[net][0], net))
    reach = dbu(WIRE + MET2_SPACE)
    below = {net: set() for net in nets}
    where = {}
    for low, x_low in rising:
        for high, x_high in falling:
            if low != high and abs(x_low - x_high) < reach:
                below[high].add(low)
                where.setdefault((low, high), min(x_low, x_high))
    space = dbu(SPACE["met3"])
    tracks = []
    placed = set()
    waiting = list(nets)
    while waiting:
        ready = [net for net in waiting if below[net] <= placed]
        if not ready:
            cycle = find_cycle(below, waiting)
            places = ", ".join(f"{um(where[(low, high)]):.3f}"
                               for high, low in zip(cycle, cycle[1:] + cycle[:1]))
            names = ", ".join(cycle[:-1]) + f" and {cycle[-1]}"
            raise PlanError(spec.name, "rows",
                            f"{channel_name(channel, rows)}: the tracks of nets {names} cannot be ordered, "
                            f"each must lie above the next one's where their verticals meet "
                            f"(x = {places} um), and the router draws no doglegs")
        track = []
        below_track = tracks[-1] if tracks else []
        for net in ready:
            if any(beside(net, other, spans, spaced) for other in below_track):
                continue
            if not track or spans[net][0] - spans[track[-1]][1] >= space:
                track.append(net)
        tracks.append(track)
        placed.update(track)
        waiting = [net for net in waiting if net not in placed]
    return tracks


def trunk_order(nets, pairs):
    """Trunks from the rows outward, a slot left empty between two nets of a pair."""
    def paired(net, other):
        return any((net in first and other in second) or (net in second and other in first)
                   for first, second in pairs)

    slots = []
    waiting = list(nets)
    while waiting:
        previous = slots[-1] if slots else None
        pick = next((net for net in waiting if previous is None or not paired(net, previous)), None)
        slots.append(pick)
        if pick is not None:
            waiting.remove(pick)
    return slots


def beside(net, other, spans, spaced):
    """Two nets of a spaced pair whose spans overlap along the channel."""
    if spans[net][0] >= spans[other][1] or spans[other][0] >= spans[net][1]:
        return False
    return any((net in first and other in second) or (net in second and other in first)
               for first, second in spaced)


def find_cycle(below, nets):
    """Nets of one cycle of the constraint graph, each needing the next one below it."""
    net = nets[0]
    path = []
    while net not in path:
        path.append(net)
        net = sorted(other for other in below[net] if other in nets)[0]
    return path[path.index(net):]


def plan(lib, spec):
    rows = list(reversed(spec.rows))
    pins = {}
    boxes = {}
    margins = {}
    for instance in spec.instances.values():
        if instance.cell not in pins:
            pins[instance.cell], boxes[instance.cell] = pins_of(lib, instance.spec)
            margins[instance.cell] = margins_of(lib, instance.spec, pins[instance.cell])

    # Places along x, each row from x = 0
    offsets_x = {}
    for row in rows:
        x = 0
        for left, right in zip([None] + row, row):
            if left is not None:
                x += rule_gap(margins[spec.instances[left].cell]["right"],
                              margins[spec.instances[right].cell]["left"])
            box = boxes[spec.instances[right].cell]
            offsets_x[right] = x - box.left
            x += box.width()

    # Escapes, bottom row first
    used = {}
    stubs = []
    for number, row in enumerate(rows):
        for name in row:
            instance = spec.instances[name]
            for port in instance.spec.ports:
                side, pin = _escape(spec, instance, port, pins[instance.cell], number, used)
                if pin is None:
                    others = label_layers(lib, instance.spec, port)
                    reason = f"is labelled on {', '.join(others)} only" if others else "has no label"
                    raise PlanError(spec.name, f"instances.{name}.nets.{port}",
                                    f"instance {name}, port {port}: {instance.cell} {reason}, "
                                    f"and pins escape on met3 or met4")
                net = instance.nets[port]
                channel = number + 1 if side == "up" else number
                used.setdefault(net, set()).add(channel)
                stubs.append(Stub(name, port, net, pin.layer, offsets_x[name] + pin.x, pin.y,
                                  channel, side == "up"))

    # Landings of one side keep a wire and a space apart
    reach = dbu(WIRE + SPACE["met3"])
    for channel in range(len(rows) + 1):
        for rising in (True, False):
            side = sorted((stub for stub in stubs if stub.channel == channel and stub.rising == rising),
                          key=lambda stub: stub.x)
            for left, right in zip(side, side[1:]):
                if left.net != right.net and right.x - left.x < reach:
                    row = len(rows) - channel + (1 if rising else 0)
                    raise PlanError(spec.name, f"rows.{row}",
                                    f"{channel_name(channel, len(rows))}: the landings of "
                                    f"{left.instance}.{left.port} ({left.net}) and {right.instance}.{right.port} "
                                    f"({right.net}) lie {um(right.x - left.x):.3f} um apart at "
                                    f"x = {um(left.x):.3f} um, less than {um(reach):.3f} um")

    # Port pins. A port in the channel above the top row or below the
    # bottom row leaves at the x of one of its own landings, which other
    # nets' landings keep a wire and a space from, so its vertical meets
    # no other. Any other port goes up its trunk.
    pins_at = {}
    for net in spec.ports:
        top = sorted(stub.x for stub in stubs if stub.channel == len(rows) and stub.net == net)
        bottom = sorted(stub.x for stub in stubs if stub.channel == 0 and stub.net == net)
        pins_at[net] = ("top", top[0]) if top else ("bottom", bottom[0]) if bottom else ("trunk", None)

    # Local nets, a port among them in the channel of its edge pin
    for net in spec.local:
        names = " and ".join(channel_name(channel, len(rows)) for channel in sorted(used[net]))
        if len(used[net]) > 1:
            raise PlanError(spec.name, "rows", f"{net} runs in {names}, and local keeps it in one channel")
        if pins_at.get(net, ("",))[0] == "trunk":
            raise PlanError(spec.name, "rows", f"{net} runs in {names}, so its port needs a trunk, "
                                               f"which local rules out")

    # Trunks, the first next to the rows: nets of several channels and ports
    spread = [net for net in sorted(used, key=lambda net: (min(used[net]), net))
              if len(used[net]) > 1 or pins_at.get(net, ("",))[0] == "trunk"]
    first = [spec.instances[row[0]].cell for row in rows]
    clear = max(rule_gap(side_of(margins[cell], "left"), {"met2": 0, "met3": 0}) for cell in first)
    trunks = {net: -(clear + dbu(WIRE) // 2 + index * dbu(PITCH))
              for index, net in enumerate(trunk_order(spread, spec.apart + spec.spaced)) if net}

    # Tracks
    channels = []
    for channel in range(len(rows) + 1):
        rising = [(stub.net, stub.x) for stub in stubs if stub.channel == channel and stub.rising]
        falling = [(stub.net, stub.x) for stub in stubs if stub.channel == channel and not stub.rising]
        nets = {net for net, _ in rising + falling}
        here = {net: x for net, x in trunks.items() if net in nets}
        item = Channel(channel, order_tracks(spec, channel, rising, falling, len(rows), here, spec.spaced))
        item.spans = net_spans(rising, falling, here)
        channels.append(item)

    # Nets kept apart
    for channel in channels:
        nets = {net for track in channel.tracks for net in track}
        for pair in spec.apart:
            near = [sorted(nets & set(group)) for group in pair]
            if near[0] and near[1]:
                raise PlanError(spec.name, "rows",
                                f"{channel_name(channel.number, len(rows))} carries {near[0][0]} and "
                                f"{near[1][0]}, which apart keeps out of one channel")

    # Heights, bottom channel first
    wire, step, pitch = dbu(WIRE), dbu(VIA_STEP), dbu(PITCH)
    places = {}
    y = 0
    below_row = None
    for number, channel in enumerate(channels):
        entering = [stub for stub in stubs if stub.channel == number]
        above_row = rows[number] if number < len(rows) else None
        apart = 0
        if below_row is not None and above_row is not None:
            apart = row_gap(spec, below_row, above_row, boxes, margins)
        if not channel.tracks:
            y += apart
        else:
            level = y
            rising = [stub for stub in entering if stub.rising]
            falling = [stub for stub in entering if not stub.rising]
            band = wire // 2 + edge_clear(spec, below_row, boxes, margins, "top", pad_layers(rising))
            if rising:
                if any(stub.layer == "met4" for stub in rising):
                    channel.levels["via3_rise"] = level + band
                    channel.levels["via2_rise"] = level + band + step
                else:
                    channel.levels["via2_rise"] = level + band
                level = channel.levels["via2_rise"]
            else:
                level -= pitch - band
            for index, nets in enumerate(channel.tracks):
                for net in nets:
                    channel.track_y[net] = level + (index + 1) * pitch
            level += len(channel.tracks) * pitch
            band = wire // 2 + edge_clear(spec, above_row, boxes, margins, "bottom", pad_layers(falling))
            if falling:
                channel.levels["via2_fall"] = level + pitch
                level = channel.levels["via2_fall"]
                if any(stub.layer == "met4" for stub in falling):
                    channel.levels["via3_fall"] = level + step
                    level = channel.levels["via3_fall"]
                level += band
            else:
                level += wire // 2 + band
            y = max(level, y + apart)
        if above_row is not None:
            for name in above_row:
                box = boxes[spec.instances[name].cell]
                places[name] = (offsets_x[name], y - box.bottom)
            y += max(boxes[spec.instances[name].cell].height() for name in above_row)
            below_row = above_row

    for stub in stubs:
        stub.y += places[stub.instance][1]

    # Pins of the ports above every track, and below the bottom channel's
    tops = [channel.track_y[net] for channel in channels for net in channel.track_y]
    pad_y = y - dbu(PAD_LENGTH) + wire // 2
    if tops:
        pad_y = max(pad_y, max(tops) + pitch)
    lows = list(channels[0].track_y.values())
    pad_low_y = min(lows) - pitch if lows else 0
    return Plan(places=places, stubs=stubs, channels=channels, trunks=trunks, pad_y=pad_y,
                pad_low_y=pad_low_y, pins_at=pins_at)


def side_of(margins, side):
    return {kind: value for kind, value in margins[side].items() if kind != "pin"}


def pad_layers(stubs):
    """Metals of the landings of one side of a channel, or of its nearest track."""
    if not stubs:
        return {"met3": 0}
    layers = {"met2": 0, "met3": 0}
    if any(stub.layer == "met4" for stub in stubs):
        layers["met4"] = 0
    return layers


def edge_clear(spec, row, boxes, margins, side, layers):
    """Least distance from a row's edge to the landings or tracks beside it."""
    if row is None:
        return 0
    height = max(boxes[spec.instances[name].cell].height() for name in row)
    need = 0
    for name in row:
        cell = spec.instances[name].cell
        slack = height - boxes[cell].height() if side == "top" else 0
        near = {kind: value + slack for kind, value in side_of(margins[cell], side).items()}
        need = max(need, rule_gap(near, layers))
    return need


def row_gap(spec, lower, upper, boxes, margins):
    """Least gap between two rows across an empty channel."""
    height = max(boxes[spec.instances[name].cell].height() for name in lower)
    need = 0
    for low in lower:
        cell = spec.instances[low].cell
        slack = height - boxes[cell].height()
        near = {kind: value + slack for kind, value in side_of(margins[cell], "top").items()}
        for high in upper:
            need = max(need, rule_gap(near, side_of(margins[spec.instances[high].cell], "bottom")))
    return need


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def via_cell(lib, owner, cut, lower, upper):
    """A cut with a wire-wide pad on each metal."""
    cell, new = lib.cell(f"{owner}_{cut}", owner)
    if new:
        size = r.VIA2 if cut == "via2" else r.VIA3
        lib.centred(cell, cut, 0, 0, size, size)
        lib.centred(cell, lower, 0, 0, WIRE, WIRE)
        lib.centred(cell, upper, 0, 0, WIRE, WIRE)
    return cell


def box(lib, cell, layer, x0, y0, x1, y1):
    lib.box(cell, layer, um(x0), um(y0), um(x1), um(y1))


def draw(lib, spec):
    from .loader import form
    for instance in spec.instances.values():
        if instance.spec is None:
            raise DrawError(f"{spec.name}: instance {instance.name} is not linked to {instance.cell}, "
                            f"load the cells with load_all")
        if not lib.layout.has_cell(instance.cell):
            form(instance.spec.primitive).draw(lib, instance.spec)

    layout = plan(lib, spec)
    cell, _ = lib.cell(spec.name, spec.name)
    for name, (x, y) in layout.places.items():
        child = lib.layout.cell(spec.instances[name].cell)
        lib.place(cell, child, um(x), um(y))

    via2 = via_cell(lib, spec.name, "via2", "met2", "met3")
    via3 = via_cell(lib, spec.name, "via3", "met3", "met4")
    half = dbu(WIRE) // 2
    reach = {}

    # Stubs and landings
    for stub in layout.stubs:
        channel = layout.channels[stub.channel]
        side = "rise" if stub.rising else "fall"
        land2 = channel.levels[f"via2_{side}"]
        track = channel.track_y[stub.net]
        toward = half if stub.rising else -half
        if stub.layer == "met4":
            land3 = channel.levels[f"via3_{side}"]
            box(lib, cell, "met4", stub.x - half, stub.y, stub.x + half, land3 + toward)
            lib.place(cell, via3, um(stub.x), um(land3))
            box(lib, cell, "met3", stub.x - half, land3 - toward, stub.x + half, land2 + toward)
        else:
            box(lib, cell, "met3", stub.x - half, stub.y, stub.x + half, land2 + toward)
        lib.place(cell, via2, um(stub.x), um(land2))
        box(lib, cell, "met2", stub.x - half, land2 - toward, stub.x + half, track + toward)
        reach.setdefault((stub.channel, stub.net), []).append(stub.x)

    # Verticals of one net that meet on a track from both sides may lie
    # closer than a via and its space, or than a wire and its space, so
    # they share a via and are bridged in met2.
    apart = dbu(r.VIA2 + r.VIA2_SPACE)
    close = dbu(WIRE + MET2_SPACE)
    for (number, net), xs in reach.items():
        y = layout.channels[number].track_y[net]
        previous = placed = None
        for x in sorted(xs):
            if previous is not None and x - previous < close:
                box(lib, cell, "met2", previous, y - half, x, y + half)
            if placed is None or x - placed >= apart:
                lib.place(cell, via2, um(x), um(y))
                placed = x
            previous = x

    # Tracks and trunks
    for channel in layout.channels:
        for net, (low, high) in channel.spans.items():
            y = channel.track_y[net]
            if net in layout.trunks:
                lib.place(cell, via2, um(layout.trunks[net]), um(y))
            box(lib, cell, "met3", low, y - half, high, y + half)
    for net, x in layout.trunks.items():
        levels = [channel.track_y[net] for channel in layout.channels if net in channel.track_y]
        if layout.pins_at.get(net, ("",))[0] == "trunk":
            levels.append(layout.pad_y)
        box(lib, cell, "met2", x - half, min(levels) - half, x + half, max(levels) + half)

    # Port pins on the top and bottom edges
    for net in spec.ports:
        edge, x = layout.pins_at[net]
        if edge == "bottom":
            y, track = layout.pad_low_y, layout.channels[0].track_y[net]
            outward = -1
        else:
            y = layout.pad_y
            track = layout.channels[-1].track_y[net] if edge == "top" else None
            outward = 1
        if x is None:
            x = layout.trunks[net]
        else:
            box(lib, cell, "met2", x - half, track, x + half, y)
        lib.place(cell, via2, um(x), um(y))
        box(lib, cell, "met3", x - half, y - outward * half, x + half, y - outward * half + outward * dbu(PAD_LENGTH))
        lib.label(cell, "met3", net, um(x), um(y))
    return cell


def extent(lib, spec, layout):
    """Box of the composite as draw() will draw it, in dbu."""
    half = dbu(WIRE) // 2
    found = db.Box()
    for name, (x, y) in layout.places.items():
        found += lib.layout.cell(spec.instances[name].cell).bbox().moved(x, y)
    for channel in layout.channels:
        for net, (low, high) in channel.spans.items():
            found += db.Box(low, channel.track_y[net] - half, high, channel.track_y[net] + half)
        for level in channel.levels.values():
            found += db.Box(found.left, level - half, found.left, level + half)
    for net, (edge, x) in layout.pins_at.items():
        x = layout.trunks[net] if x is None else x
        if edge == "bottom":
            found += db.Box(x - half, layout.pad_low_y + half - dbu(PAD_LENGTH), x + half, layout.pad_low_y)
        else:
            found += db.Box(x - half, layout.pad_y, x + half, layout.pad_y - half + dbu(PAD_LENGTH))
    return found
