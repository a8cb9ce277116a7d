# ----------------------------------------------------------------------
# composite.py: instances of other cells in rows and channels
# ----------------------------------------------------------------------
# Rows are stacked bottom-up with a routing channel below, between and
# above them. Each pin escapes on its own layer straight up or down into
# a channel, changes down to met2 in a landing band next to the row, and
# meets its net's met3 track. A net in more than one channel also gets a
# met2 trunk left of every row. The composite draws no device and no ring.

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

TOP_KEYS          = ("cell", "about", "primitive", "ports", "instances", "rows")
INSTANCE_KEYS     = ("cell", "nets")

# ----------------------------------------------------------------------
# Channel geometry (um)
# ----------------------------------------------------------------------

WIRE          = 0.4     # stubs, met2 verticals and met3 tracks
PITCH         = 0.8     # tracks, trunks and the closest pins of one row
INSTANCE_GAP  = 2.0     # bounding boxes in a row, n-wells keep their 1.27 um
ROW_GAP       = 2.0     # rows across an empty channel
EDGE_CLEAR    = 0.5     # row bounding box to the nearest landing pad
VIA_STEP      = 0.6     # via3 to via2 of a met4 stub's landing
TRUNK_CLEAR   = 1.0     # leftmost instance to the first trunk
MIN_TRACK     = 1.0     # met3 area of a track that one pin uses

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
    # A composite has no ring of its own, every instance keeps its own.
    ring: str = ""
    rail: str = ""
    path: str = ""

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

    # Instances in row order, top row first as written
    order = [item for row in rows for item in row]
    instances = {item: instances[item] for item in order}
    return CompositeSpec(name=common["name"], about=common["about"], primitive=common["primitive"],
                         device=common["device"], ports=ports, instances=instances, rows=rows)


def link(check, spec, cells):
    """Checks against the sub-cells, once every cell file is read."""
    substrate = None
    for instance in spec.instances.values():
        where = f"instances.{instance.name}"
        if instance.cell not in cells:
            check.fail(f"{where}.cell", f"{instance.cell!r} is not a described cell")
        sub = cells[instance.cell]
        if sub.primitive == spec.primitive:
            check.fail(f"{where}.cell", f"{instance.cell!r} is a composite, and a composite "
                                        f"holds primitive cells only")
        for port in instance.nets:
            if port not in sub.ports:
                check.fail(f"{where}.nets.{port}", f"{port!r} is not a port of {sub.name} "
                                                    f"({', '.join(sub.ports)})")
        for port in sub.ports:
            if port not in instance.nets:
                check.fail(f"{where}.nets", f"port {port!r} of {sub.name} is not mapped")

        # Every p-tap ring sits on the one substrate, so their rails are one net.
        if sub.ring == "ptap":
            net = instance.nets[sub.rail]
            if substrate is None:
                substrate = (instance.name, net)
            elif net != substrate[1]:
                check.fail(f"{where}.nets.{sub.rail}",
                           f"{net!r} is not {substrate[1]!r}, the rail of the p-tap ring of "
                           f"{substrate[0]}, and both rings tap the one substrate")
        instance.nets = {port: instance.nets[port] for port in sub.ports}
        instance.spec = sub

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
    tracks: list = field(default_factory=list)    # nets, lowest first
    levels: dict = field(default_factory=dict)     # via3_rise, via2_rise, via2_fall, via3_fall
    track_y: dict = field(default_factory=dict)


@dataclass
class Plan:
    places: dict                   # instance -> (x, y) origin in dbu
    stubs: list
    channels: list
    trunks: dict                   # net -> x in dbu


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


def order_tracks(spec, channel, rising, falling, rows=1):
    """Track order of a channel from its vertical constraint graph, lowest first.

    rising and falling hold (net, x) of the met2 verticals that enter from
    the row below and from the row above. A rising and a falling vertical
    of two nets closer than a wire and a space need the rising net's track
    lower, because their verticals would otherwise overlap."""
    nets = sorted({net for net, _ in rising} | {net for net, _ in falling},
                  key=lambda net: (min([x for other, x in rising + falling if other == net]), net))
    reach = dbu(WIRE + MET2_SPACE)
    below = {net: set() for net in nets}
    where = {}
    for low, x_low in rising:
        for high, x_high in falling:
            if low != high and abs(x_low - x_high) < reach:
                below[high].add(low)
                where.setdefault((low, high), min(x_low, x_high))
    order = []
    waiting = list(nets)
    while waiting:
        ready = [net for net in waiting if below[net] <= set(order)]
        if not ready:
            cycle = find_cycle(below, waiting)
            places = ", ".join(f"{um(where[(low, high)]):.3f}"
                               for high, low in zip(cycle, cycle[1:] + cycle[:1]))
            names = ", ".join(cycle[:-1]) + f" and {cycle[-1]}"
            raise PlanError(spec.name, "rows",
                            f"{channel_name(channel, rows)}: the tracks of nets {names} cannot be ordered, "
                            f"each must lie above the next one's where their verticals meet "
                            f"(x = {places} um), and the router draws no doglegs")
        order.append(ready[0])
        waiting.remove(ready[0])
    return order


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
    for instance in spec.instances.values():
        if instance.cell not in pins:
            pins[instance.cell], boxes[instance.cell] = pins_of(lib, instance.spec)

    # Places along x, each row from x = 0
    gap = dbu(INSTANCE_GAP)
    offsets_x = {}
    for row in rows:
        x = 0
        for name in row:
            box = boxes[spec.instances[name].cell]
            offsets_x[name] = x - box.left
            x += box.width() + gap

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

    # Tracks
    channels = []
    for channel in range(len(rows) + 1):
        rising = [(stub.net, stub.x) for stub in stubs if stub.channel == channel and stub.rising]
        falling = [(stub.net, stub.x) for stub in stubs if stub.channel == channel and not stub.rising]
        channels.append(Channel(channel, order_tracks(spec, channel, rising, falling, len(rows))))

    # Trunks, the first next to the rows
    spread = [net for net in sorted(used, key=lambda net: (min(used[net]), net)) if len(used[net]) > 1]
    trunks = {net: -(dbu(TRUNK_CLEAR) + dbu(WIRE) // 2 + index * dbu(PITCH))
              for index, net in enumerate(spread)}

    # Heights, bottom channel first
    wire, step, pitch = dbu(WIRE), dbu(VIA_STEP), dbu(PITCH)
    band = dbu(EDGE_CLEAR) + wire // 2
    places = {}
    y = 0
    for number, channel in enumerate(channels):
        entering = [stub for stub in stubs if stub.channel == number]
        if not channel.tracks:
            y += 0 if number in (0, len(rows)) else dbu(ROW_GAP)
        else:
            level = y
            if any(stub.rising for stub in entering):
                channel.levels["via3_rise"] = level + band
                channel.levels["via2_rise"] = level + band + step
                level = channel.levels["via2_rise"]
            else:
                level -= pitch - band
            for index, net in enumerate(channel.tracks):
                channel.track_y[net] = level + (index + 1) * pitch
            level += len(channel.tracks) * pitch
            if any(not stub.rising for stub in entering):
                channel.levels["via2_fall"] = level + pitch
                channel.levels["via3_fall"] = level + pitch + step
                level = channel.levels["via3_fall"] + band
            else:
                level += wire // 2 + band
            y = max(level, y + dbu(ROW_GAP))
        if number < len(rows):
            row = rows[number]
            for name in row:
                box = boxes[spec.instances[name].cell]
                places[name] = (offsets_x[name], y - box.bottom)
            y += max(boxes[spec.instances[name].cell].height() for name in row)

    for stub in stubs:
        stub.y += places[stub.instance][1]
    return Plan(places=places, stubs=stubs, channels=channels, trunks=trunks)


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
        land3 = channel.levels[f"via3_{side}"]
        track = channel.track_y[stub.net]
        end = land3 if stub.layer == "met4" else land2
        toward = half if stub.rising else -half
        box(lib, cell, stub.layer, stub.x - half, stub.y, stub.x + half, end + toward)
        if stub.layer == "met4":
            lib.place(cell, via3, um(stub.x), um(land3))
            box(lib, cell, "met3", stub.x - half, land3 - toward, stub.x + half, land2 + toward)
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

    # Tracks, trunks and port labels
    labelled = set()
    for channel in layout.channels:
        for net in channel.tracks:
            xs = reach[(channel.number, net)]
            if net in layout.trunks:
                xs = xs + [layout.trunks[net]]
                lib.place(cell, via2, um(layout.trunks[net]), um(channel.track_y[net]))
            low, high = min(xs) - half, max(xs) + half
            short = dbu(MIN_TRACK) - (high - low)
            if short > 0:
                low -= on_grid(short // 2 + GRID)
                high += on_grid(short // 2 + GRID)
            y = channel.track_y[net]
            box(lib, cell, "met3", low, y - half, high, y + half)
            if net in spec.ports and net not in labelled:
                lib.label(cell, "met3", net, um(on_grid((low + high) // 2)), um(y))
                labelled.add(net)
    for net, x in layout.trunks.items():
        levels = [channel.track_y[net] for channel in layout.channels if net in channel.track_y]
        box(lib, cell, "met2", x - half, min(levels) - half, x + half, max(levels) + half)
    return cell
