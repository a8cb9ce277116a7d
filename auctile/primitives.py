# ----------------------------------------------------------------------
# primitives.py: diffpair and mirror arrays, plan and drawing
# ----------------------------------------------------------------------

from . import contacts, mos, ring
from . import rules as r
from .spec import DUMMY

ROW_GAP = 0.6
RING_CLEAR = 0.9
SPINE_CLEAR = 0.6


def device_of(spec):
    return mos.Device(spec.name, spec.device, spec.unit.w, spec.unit.l, spec.unit.fingers)


def plan(spec):
    """Rows of units, bottom row first, with end dummies and dummy rows."""
    dummy = mos.Unit("dummy", spec.rail, spec.source, dummy=True)
    pad = [dummy] * spec.dummies
    body = []
    for text in reversed(spec.pattern):
        units = []
        for letter in text:
            if letter == DUMMY:
                units.append(dummy)
                continue
            group = spec.groups[letter]
            units.append(mos.Unit(letter, group.gate, group.drain))
        body.append(pad + units + pad)
    if spec.primitive == "mirror":
        full = [dummy] * len(body[0])
        body = [full] * spec.dummies + body + [full] * spec.dummies

    rows = []
    for units in body:
        top = [spec.source] + sorted({unit.drain for unit in units if unit.drain != spec.source})
        bottom = sorted({unit.gate for unit in units}, key=lambda net: (net != spec.rail, net))
        rows.append(mos.Row(units, spec.source, top, bottom))
    top_slots = max(len(row.top) for row in rows)
    bottom_slots = max(len(row.bottom) for row in rows)
    for row in rows:
        row.top_slots = top_slots
        row.bottom_slots = bottom_slots
    return rows


def spine_nets(spec, rows):
    """Nets that the rows carry, in port order, each given a met3 spine."""
    used = set()
    for row in rows:
        used.update(row.top)
        used.update(row.bottom)
    return [net for net in spec.ports if net in used]


def draw(lib, spec):
    """Draw a primitive cell; returns the cell."""
    device = device_of(spec)
    rows = plan(spec)
    cell, _ = lib.cell(spec.name, spec.name)

    heights = [mos.row_extent(row, device) for row in rows]
    width = mos.row_width(rows[0], device)
    offsets = []
    y = 0.0
    for bottom, top in heights:
        offsets.append(r.snap(y - bottom))
        y = r.snap(y + (top - bottom) + ROW_GAP)
    array_top = y - ROW_GAP

    nets = spine_nets(spec, rows)
    spine_x = {net: r.snap(width + mos.SD / 2 + SPINE_CLEAR + index * r.SPINE_PITCH + r.SPINE_WIDTH / 2)
               for index, net in enumerate(nets)}
    right = max(spine_x.values(), default=width) + r.SPINE_WIDTH / 2
    left = -mos.SD / 2

    inner = (r.snap(left - RING_CLEAR), r.snap(-RING_CLEAR), r.snap(right + RING_CLEAR), r.snap(array_top + RING_CLEAR))
    ring_centre_x = inner[0] - ring.WIDTH / 2

    spans = {}
    for net in nets:
        spans[net] = (left - 0.3, spine_x[net] + r.VIA2 / 2 + r.MET2_VIA2_END)
    spans[spec.rail] = (ring_centre_x - 0.2, spans[spec.rail][1])

    via1 = contacts.via1(lib)
    via2 = contacts.via2(lib)
    reach = {net: [] for net in nets}
    for row, y0 in zip(rows, offsets):
        mos.draw_row(lib, spec.name, cell, row, device, y0, spans)
        for side, tracks in (("top", row.top), ("bottom", row.bottom)):
            for net in tracks:
                ty = y0 + mos.track_y(row, device, net, side)
                if net == spec.rail:
                    lib.place(cell, via1, ring_centre_x, ty)
                lib.place(cell, via2, spine_x[net], ty)
                reach[net].append(ty)

    for net in nets:
        low, high = min(reach[net]), max(reach[net])
        if high - low < 0.8:
            middle = (low + high) / 2
            low, high = middle - 0.4, middle + 0.4
        x = spine_x[net]
        lib.box(cell, "met3", x - r.SPINE_WIDTH / 2, low - 0.2, x + r.SPINE_WIDTH / 2, high + 0.2)
        lib.label(cell, "met3", net, x, (low + high) / 2)

    outline = ring.ring_cell(lib, spec.name, spec.ring if spec.ring == "ptap" else "ntap",
                             inner[2] - inner[0], inner[3] - inner[1])
    lib.place(cell, outline, inner[0], inner[1])
    if spec.ring == "nwell":
        grow = ring.WIDTH + r.NWELL_ENCLOSE
        lib.box(cell, "nwell", inner[0] - grow, inner[1] - grow, inner[2] + grow, inner[3] + grow)
    return cell


def devices(spec):
    """Every finger as (name, drain, gate, source, body), in drawing order."""
    device = device_of(spec)
    body = spec.rail
    counts = {}
    result = []
    for row in plan(spec):
        seen = {}
        for position, finger, drain, gate, source in mos.fingers(row, device):
            unit = row.units[position]
            key = (id(row), position)
            if key not in seen:
                counts[unit.group] = counts.get(unit.group, 0) + 1
                seen[key] = counts[unit.group]
            prefix = "dummy" if unit.dummy else unit.group.lower()
            name = f"x{prefix}{seen[key]}_{finger + 1}"
            result.append((name, drain, gate, source, body))
    return result
