# ----------------------------------------------------------------------
# check.py: layout rules of merged cell layouts
# ----------------------------------------------------------------------
# Every rule reads the merged GDS of a cell, never the drawing plan, so a
# layout that was edited or drawn wrong is caught. A ring's strap is traced
# through tap, licon, li, metal and vias only. The dummy rules also follow
# poly and source/drain diffusion, each joined only through licon. The
# ladder rule reads the cell's netlist as well, because lvs merges series
# resistors and does not compare single bodies.

import re
from pathlib import Path

import klayout.db as db

from . import loader
from .rules import LAYERS

GDS_LAYERS = dict(LAYERS, rpm=(86, 20), urpm=(79, 20), polyres=(66, 13))

STACK      = ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
METALS     = ("li", "met1", "met2", "met3", "met4")
IMPLANT_OF = {"ptap": "psdm", "nwell": "nsdm"}

RULES      = ("ring_closed", "ring_implant", "ring_strapped", "strips_strapped", "wells_tied",
              "dummy_ends", "dummy_ring", "mim_dummy_ring", "resistor_bodies", "composite_wiring_only")

# Layers that only a device or a ring may draw, never a composite's wiring
DEVICE_LAYERS = ("diff", "tap", "poly", "capm", "polyres", "rpm", "urpm")

# Ring gaps up to twice this reach (um) are located for the report.
GAP_REACH  = 1.0


class Miss(Exception):
    def __init__(self, rule, what, place):
        self.rule = rule
        self.what = what
        self.place = place
        super().__init__(f"{rule}: {what} at ({place[0]:.3f}, {place[1]:.3f}) um")


class Unable(Exception):
    pass


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def interior(polygon):
    """A point inside a polygon, in database units."""
    if polygon.is_box():
        return polygon.bbox().center()
    pieces = polygon.decompose_trapezoids(db.Polygon.TD_simple)
    piece = min(pieces, key=lambda item: (item.bbox().bottom, item.bbox().left))
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def first(misses):
    """The miss at the lowest (y, x), so the report does not depend on drawing order."""
    return min(misses, key=lambda miss: (round(miss.place[1], 6), round(miss.place[0], 6), miss.what))


# ----------------------------------------------------------------------
# Layout view
# ----------------------------------------------------------------------

class View:
    """Flat regions, labels and nets of one cell of a merged layout."""

    def __init__(self, path, name):
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise Unable(f"cannot read {path} ({' '.join(str(error).split())})")
        if not self.layout.has_cell(name):
            raise Unable(f"{path} holds no cell {name}")
        self.top = self.layout.cell(name)
        self.dbu = self.layout.dbu
        self.graphs = {}

    def index(self, layer):
        return self.layout.layer(*GDS_LAYERS[layer])

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index(layer))).merged()

    def um(self, point):
        return (point.x * self.dbu, point.y * self.dbu)

    def labels(self, text):
        """Every label with this text as (metal, point in dbu)."""
        found = []
        for metal in METALS:
            shapes = self.top.begin_shapes_rec(self.index(f"{metal}_label"))
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                label = shapes.shape().text.transformed(shapes.trans())
                if label.string == text:
                    found.append((metal, db.Point(label.x, label.y)))
                shapes.next()
        return sorted(found, key=lambda item: (item[1].y, item[1].x))

    def extract(self, graph):
        # In the full graph diffusion enters only as source/drain (diff not
        # under poly) and joins through licon, so a gate never shorts its own
        # channel, and poly under a resistor marker is left out, so a body
        # never shorts its own heads. The metal graph leaves poly and
        # diffusion out, so that a strap through a gate or a channel does not
        # count. A via3 on a MIM top plate lands on capm, never on the met3
        # bottom plate beneath it.
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        names = STACK + ("capm",) + (("diff", "poly", "polyres") if graph == "full" else ())
        layers = {name: l2n.make_polygon_layer(self.index(name), name) for name in names}
        layers["via3_plate"] = layers["via3"] & layers["capm"]
        layers["via3_metal"] = layers["via3"] - layers["capm"]
        l2n.register(layers["via3_plate"], "via3_plate")
        l2n.register(layers["via3_metal"], "via3_metal")
        conductors = [name for name in STACK if name != "via3"] + ["capm", "via3_plate", "via3_metal"]
        if graph == "full":
            layers["sd"] = layers["diff"] - layers["poly"]
            layers["head"] = layers["poly"] - layers["polyres"]
            l2n.register(layers["sd"], "sd")
            l2n.register(layers["head"], "head")
            conductors += ["head", "sd"]

        for name in conductors:
            l2n.connect(layers[name])
        for lower, upper in zip(STACK, STACK[1:]):
            if "via3" not in (lower, upper):
                l2n.connect(layers[lower], layers[upper])
        l2n.connect(layers["met3"], layers["via3_metal"])
        l2n.connect(layers["via3_metal"], layers["met4"])
        l2n.connect(layers["capm"], layers["via3_plate"])
        l2n.connect(layers["via3_plate"], layers["met4"])
        if graph == "full":
            l2n.connect(layers["sd"], layers["licon"])
            l2n.connect(layers["head"], layers["licon"])
        for metal in METALS:
            texts = l2n.make_text_layer(self.index(f"{metal}_label"), f"{metal}_label")
            l2n.connect(layers[metal], texts)

        l2n.extract_netlist()
        self.graphs[graph] = (l2n, layers)

    def net(self, layer, point, graph="full"):
        """Identity of the net on a layer at a point, or None."""
        if graph not in self.graphs:
            self.extract(graph)
        l2n, layers = self.graphs[graph]
        if graph == "full" and layer == "poly":
            layer = "head"
        net = l2n.probe_net(layers[layer], point)
        if net is None:
            return None
        return (net.circuit().cell_index, net.cluster_id)


# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------

def bodies(view):
    """Everything that the ring must enclose, as (kind, polygon)."""
    poly = view.region("poly")
    found = [("gate", item) for item in (poly & view.region("diff")).each()]
    found += [("MIM top plate", item) for item in view.region("capm").each()]
    found += [("resistor body", item) for item in (poly & view.region("polyres")).each()]
    return found


# Body that each primitive must hold, and the report of a layout without one
NEEDED = {
    "diffpair":       ("gate", "no gates, the layout has no poly (66/20) over diff (65/20)"),
    "mirror":         ("gate", "no gates, the layout has no poly (66/20) over diff (65/20)"),
    "cap_array":      ("MIM top plate", "no MIM top plates, the layout has no capm (89/44)"),
    "ladder":         ("resistor body", "no resistor bodies, the layout has no poly (66/20) under the resistor marker (66/13)"),
    "inverter_chain": ("gate", "no gates, the layout has no poly (66/20) over diff (65/20)"),
}


def ring_closed(view, primitive="diffpair"):
    tap = view.region("tap")
    if tap.is_empty():
        raise Unable("no guard ring, the layout has no tap (65/44)")
    inside = bodies(view)
    needed, problem = NEEDED[primitive]
    if not any(kind == needed for kind, _ in inside):
        raise Unable(problem)

    # Loop enclosing the most bodies
    best = None
    for polygon in tap.each():
        if polygon.holes() != 1:
            continue
        hole = hole_of(polygon)
        outside = [(kind, item) for kind, item in inside
                   if not (db.Region(item) - hole).is_empty()]
        rank = (len(outside), polygon.bbox().bottom, polygon.bbox().left)
        if best is None or rank < best[0]:
            best = (rank, polygon, outside)
    if best is not None:
        _, loop, outside = best
        if outside:
            raise first([Miss("ring_closed", f"{kind} outside the ring", view.um(interior(item)))
                         for kind, item in outside])
        return loop

    crossed = [polygon for polygon in tap.each() if polygon.holes() > 1]
    if crossed:
        raise first([Miss("ring_closed", f"ring tap has {polygon.holes()} holes, not one",
                          view.um(polygon.bbox().p1)) for polygon in crossed])

    # Gaps are what a closing of the tap adds to it.
    reach = round(GAP_REACH / view.dbu)
    gaps = tap.sized(reach).sized(-reach) - tap
    if not gaps.is_empty():
        raise first([Miss("ring_closed", "gap in the ring tap", view.um(interior(item)))
                     for item in gaps.each()])
    raise Miss("ring_closed", "tap forms no closed ring", view.um(tap.bbox().p1))


def ring_implant(view, spec, loop):
    ring = db.Region(loop)
    implant = IMPLANT_OF[spec.ring]
    layer = "{}/{}".format(*GDS_LAYERS[implant])
    misses = [Miss("ring_implant", f"ring tap not covered by {implant} {layer}",
                   view.um(interior(item)))
              for item in (ring - view.region(implant)).each()]
    if spec.ring == "nwell":
        well = view.region("nwell")
        misses += [Miss("ring_implant", "ring tap outside nwell", view.um(interior(item)))
                   for item in (ring - well).each()]
    if misses:
        raise first(misses)
    if spec.ring != "nwell":
        return

    # The well that holds the ring must hold every gate too, so a well split
    # between ring and array leaves the array's well unbiased.
    own = well.interacting(ring)
    gates = view.region("poly") & view.region("diff")
    misses = [Miss("ring_implant", "gate outside the nwell that holds the ring", view.um(interior(item)))
              for item in gates.each() if not (db.Region(item) - own).is_empty()]
    if misses:
        raise first(misses)


def ring_strapped(view, spec, loop):
    point = interior(loop)
    ring = view.net("tap", point, "metal")
    labels = view.labels(spec.rail)
    if ring is None or not labels:
        raise Miss("ring_strapped", f"no {spec.rail} label on the ring net", view.um(point))
    misses = [Miss("ring_strapped", f"ring tap not joined to {spec.rail} through licon, li and metal",
                   view.um(place))
              for metal, place in labels if view.net(metal, place, "metal") != ring]
    if misses:
        raise first(misses)
    return view.net("tap", point)


def supply_nets(view, spec):
    """Metal nets of the well supply's labels, empty for a cell without one."""
    supply = getattr(spec, "supply", "")
    if not supply:
        return supply, set()
    return supply, {view.net(metal, place, "metal") for metal, place in view.labels(supply)} - {None}


def strips_strapped(view, spec, loop):
    # A tap inside the ring that floats in metal still satisfies Magic's
    # latch-up rule and LVS, which see it on the substrate or well node.
    # Inside a p-tap ring, a tap in an nwell belongs to the well supply.
    ring = view.net("tap", interior(loop), "metal")
    inside = view.region("tap").inside(hole_of(loop))
    supply, supplied = supply_nets(view, spec)
    if ring in supplied:
        raise Miss("strips_strapped", f"{supply} shares a net with the ring on {spec.rail}",
                   view.um(interior(loop)))
    well = view.region("nwell") if spec.ring == "ptap" else db.Region()
    misses = []
    for item in inside.each():
        point = interior(item)
        net = view.net("tap", point, "metal")
        if supply and well.interacting(db.Region(item)).count():
            if net not in supplied:
                misses.append(Miss("strips_strapped", f"well tap not joined to {supply} through licon, li and metal",
                                   view.um(point)))
        elif net != ring:
            misses.append(Miss("strips_strapped", f"tap strip not joined to {spec.rail} through licon, li and metal",
                               view.um(point)))
    if misses:
        raise first(misses)


def wells_tied(view, spec, loop):
    # Every nwell inside a p-tap ring that holds a gate needs its own tap
    # on the well supply, or the PMOS bodies float.
    supply, supplied = supply_nets(view, spec)
    if spec.ring != "ptap":
        return
    gates = view.region("poly") & view.region("diff")
    taps = view.region("tap") & view.region("nsdm")
    misses = []
    for well in view.region("nwell").each():
        own = db.Region(well)
        held = gates & own
        if held.is_empty():
            continue
        tied = [item for item in (taps & own).each() if view.net("tap", interior(item), "metal") in supplied]
        if not supply or not tied:
            misses.append(Miss("wells_tied", f"nwell holds gates but no tap joined to {supply or 'a well supply'}",
                               view.um(interior(next(held.each())))))
    if misses:
        raise first(misses)


def rows(view):
    """Diffusion rows, bottom first, each with its gates sorted by x."""
    gates = view.region("poly") & view.region("diff")
    found = []
    for row in view.region("diff").each():
        own = [(interior(item), item) for item in gates.overlapping(db.Region(row)).each()]
        own.sort(key=lambda pair: (pair[0].x, pair[0].y))
        found.append((row, own))
    found.sort(key=lambda pair: (pair[0].bbox().bottom, pair[0].bbox().left))
    return found


def dummy_ends(view, spec, rail):
    count = spec.dummies * spec.unit.fingers
    misses = []
    for row, gates in rows(view):
        if len(gates) < 2 * count:
            misses.append(Miss("dummy_ends", f"row holds fewer than {2 * count} gates for its end dummies",
                               view.um(row.bbox().p1)))
            continue
        for point, _ in gates[:count] + gates[-count:]:
            if view.net("poly", point) != rail:
                misses.append(Miss("dummy_ends", f"end dummy gate not on {spec.rail}", view.um(point)))
    if misses:
        raise first(misses)


def dummy_ring(view, spec, rail):
    fingers = spec.unit.fingers
    depth = spec.dummies
    found = rows(view)
    expected = len(spec.pattern) + 2 * depth
    if len(found) != expected:
        raise Miss("dummy_ring", f"array has {len(found)} rows, not {expected}",
                   view.um(view.region("diff").bbox().p1))

    units = len(spec.pattern[0]) + 2 * depth
    misses = []
    for number, (row, gates) in enumerate(found):
        if len(gates) != units * fingers:
            misses.append(Miss("dummy_ring", f"row has {len(gates)} gates, not {units * fingers}",
                               view.um(row.bbox().p1)))
            continue
        edge_row = number < depth or number >= expected - depth
        for position in range(units):
            if not (edge_row or position < depth or position >= units - depth):
                continue
            for point, gate in gates[position * fingers:(position + 1) * fingers]:
                box = gate.bbox()
                sides = (db.Point(box.left - 1, point.y), db.Point(box.right + 1, point.y))
                if view.net("poly", point) != rail:
                    misses.append(Miss("dummy_ring", f"ring unit gate not on {spec.rail}", view.um(point)))
                elif any(view.net("sd", side) != rail for side in sides):
                    misses.append(Miss("dummy_ring", f"ring unit source or drain not on {spec.rail}",
                                       view.um(point)))
    if misses:
        raise first(misses)


def grid_of(values, tolerance):
    """Distinct positions among values, each a run of values within the tolerance."""
    levels = []
    for value in sorted(values):
        if not levels or value - levels[-1][-1] > tolerance:
            levels.append([value])
        else:
            levels[-1].append(value)
    return [sum(level) / len(level) for level in levels]


def mim_dummy_ring(view, spec, loop):
    """Every MIM unit of the array present, each ring unit with both plates on the rail."""
    ring = view.net("tap", interior(loop), "metal")
    for port in spec.ports:
        shorted = [place for metal, place in view.labels(port) if view.net(metal, place, "metal") == ring]
        if port != spec.rail and shorted:
            raise Miss("mim_dummy_ring", f"dummy plates on {spec.rail} share a net with {port}", view.um(shorted[0]))
    plates = sorted(view.region("capm").each(), key=lambda item: (item.bbox().center().y, item.bbox().center().x))
    depth = spec.dummies
    rows, columns = len(spec.pattern) + 2 * depth, len(spec.pattern[0]) + 2 * depth
    if len(plates) != rows * columns:
        raise Miss("mim_dummy_ring", f"array has {len(plates)} MIM units, not {columns} x {rows}",
                   view.um(view.region("capm").bbox().p1))

    half = min(min(item.bbox().width(), item.bbox().height()) for item in plates) / 2
    xs = grid_of([item.bbox().center().x for item in plates], half)
    ys = grid_of([item.bbox().center().y for item in plates], half)
    if (len(xs), len(ys)) != (columns, rows):
        raise Miss("mim_dummy_ring", f"MIM units lie on {len(xs)} columns and {len(ys)} rows, "
                                     f"not {columns} x {rows}", view.um(plates[0].bbox().p1))

    size = (round(spec.unit.w / view.dbu), round(spec.unit.l / view.dbu))
    misses = []
    for plate in plates:
        centre = plate.bbox().center()
        column = min(range(columns), key=lambda index: abs(xs[index] - centre.x))
        row = min(range(rows), key=lambda index: abs(ys[index] - centre.y))
        letter = spec.pattern[rows - 1 - row - depth][column - depth] \
            if depth <= row < rows - depth and depth <= column < columns - depth else "."
        if letter != ".":
            continue
        box = plate.bbox()
        point = interior(plate)
        if not plate.is_box() or (box.width(), box.height()) != size:
            misses.append(Miss("mim_dummy_ring", f"dummy unit is {box.width() * view.dbu:g} x "
                                                 f"{box.height() * view.dbu:g} um, not {spec.unit.w:g} x {spec.unit.l:g}",
                               view.um(point)))
        elif view.net("capm", point, "metal") != ring:
            misses.append(Miss("mim_dummy_ring", f"dummy top plate not on {spec.rail}", view.um(point)))
        elif view.net("met3", point, "metal") != ring:
            misses.append(Miss("mim_dummy_ring", f"dummy bottom plate not on {spec.rail}", view.um(point)))
    if misses:
        raise first(misses)


# ----------------------------------------------------------------------
# Resistor ladders
# ----------------------------------------------------------------------

RESISTOR   = re.compile(r"sky130_fd_pr__res_(high|xhigh)_po\w*")


def netlist_resistors(path, name):
    """Resistors of one subcircuit as (instance, end, end, w, l), in um."""
    path = Path(path)
    if not path.is_file():
        raise Unable(f"no netlist {path}")
    found = []
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not any(RESISTOR.fullmatch(word) for word in words):
            continue
        model = next(index for index, word in enumerate(words) if RESISTOR.fullmatch(word))
        values = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
        try:
            if model != 4 or not words[0].lower().startswith("x"):
                raise ValueError("not an instance with two ends and a body")
            found.append((words[0], words[1], words[2], float(values["w"]), float(values["l"])))
        except (KeyError, ValueError) as error:
            raise Unable(f"cannot read resistor at {path}:{number} ({error})")
    if not found:
        raise Unable(f"{path} holds no res_high_po in subcircuit {name}")
    return found


def series_paths(edges, ports):
    """Runs of resistors between port nets or open ends, as {(end, end): [counts]}.

    edges are (end, end, tag); a run goes on through every node that is not
    a port and joins exactly two resistors, and a run's tags are kept."""
    touching = {}
    for index, (a, b, _) in enumerate(edges):
        touching.setdefault(a, []).append(index)
        touching.setdefault(b, []).append(index)
    through = lambda node: node not in ports and len(touching[node]) == 2
    seen = set()
    paths = []
    for start in range(len(edges)):
        if start in seen:
            continue
        seen.add(start)
        run = [start]
        ends = []
        for node in edges[start][:2]:
            current, last = node, start
            while through(current):
                step = next(index for index in touching[current] if index != last)
                if step in seen:
                    break
                seen.add(step)
                run.append(step)
                a, b, _ = edges[step]
                current, last = (b if a == current else a), step
            ends.append(current if current in ports else None)
        key = tuple(sorted(ends, key=lambda end: (end is None, end or "")))
        paths.append((key, len(run), [edges[index][2] for index in run]))
    return paths


def layout_resistors(view):
    """Drawn bodies as (end net, end net, polygon, w, l), ends probed on their heads."""
    bodies = (view.region("poly") & view.region("polyres")).merged()
    heads = view.region("poly") - view.region("polyres")
    found = []
    for body in bodies.each():
        own = heads.interacting(db.Region(body).sized(1)).each()
        ends = [item for item in own]
        box = body.bbox()
        if len(ends) != 2:
            raise Miss("resistor_bodies", f"resistor body has {len(ends)} heads, not 2", view.um(interior(body)))
        centres = [item.bbox().center() for item in ends]
        along_y = abs(centres[0].y - centres[1].y) >= abs(centres[0].x - centres[1].x)
        w, l = (box.width(), box.height()) if along_y else (box.height(), box.width())
        nets = [view.net("poly", interior(item)) for item in ends]
        found.append((nets[0], nets[1], body, w * view.dbu, l * view.dbu))
    return found


def resistor_bodies(view, spec, netlist):
    """Every body with the netlist's W and L, and the netlist's unit count between taps."""
    drawn = layout_resistors(view)
    listed = netlist_resistors(netlist, spec.name)

    # Body sizes
    sizes = sorted((round(w, 3), round(l, 3)) for _, _, _, w, l in listed)
    misses = []
    for a, b, body, w, l in drawn:
        if (round(w, 3), round(l, 3)) not in sizes:
            misses.append(Miss("resistor_bodies", f"resistor body is {w:g} x {l:g} um, the netlist has "
                                                  f"{' or '.join(sorted({f'{x:g} x {y:g}' for x, y in sizes}))}",
                               view.um(interior(body))))
    if misses:
        raise first(misses)
    if len(drawn) != len(listed):
        raise Miss("resistor_bodies", f"layout has {len(drawn)} resistor bodies, the netlist {len(listed)}",
                   view.um(interior(drawn[0][2])) if drawn else (0.0, 0.0))
    counts = {}
    for _, _, body, w, l in drawn:
        counts.setdefault((round(w, 3), round(l, 3)), []).append(body)
    for size in sorted(counts):
        if len(counts[size]) != sizes.count(size):
            place = min((view.um(interior(body)) for body in counts[size]), key=lambda item: (item[1], item[0]))
            raise Miss("resistor_bodies", f"{len(counts[size])} bodies of {size[0]:g} x {size[1]:g} um drawn, "
                                          f"the netlist has {sizes.count(size)}", place)

    # Port names of drawn nets
    names = {}
    for port in spec.ports:
        for metal, place in view.labels(port):
            net = view.net(metal, place)
            if net is None:
                continue
            if names.setdefault(net, port) != port:
                raise Miss("resistor_bodies", f"taps {names[net]} and {port} are on one net", view.um(place))

    ports = set(spec.ports)
    # An open end is None, which sorts after every port name.
    order = lambda item: (tuple((end is None, end or "") for end in item[0]), item[1])
    expected = sorted(((key, count) for key, count, _ in
                       series_paths([(a, b, name) for name, a, b, _, _ in listed], ports)), key=order)
    found = series_paths([(names.get(a, a), names.get(b, b), body) for a, b, body, _, _ in drawn], ports)
    wanted = list(expected)
    for key, count, run in found:
        if (key, count) in wanted:
            wanted.remove((key, count))
            continue
        ends = " to ".join(end or "an open end" for end in key)
        listed_counts = [str(other) for other_key, other in expected if other_key == key]
        has = f"the netlist has {' or '.join(listed_counts)}" if listed_counts else "the netlist has no such run"
        place = min((view.um(interior(body)) for body in run), key=lambda item: (item[1], item[0]))
        misses.append(Miss("resistor_bodies", f"{count} units from {ends}, {has}", place))
    if misses:
        raise first(misses)


# ----------------------------------------------------------------------
# Composites
# ----------------------------------------------------------------------

def composite_wiring_only(view, spec, known):
    """Own shapes of a composite are wiring, and every cell it holds is a checked cell."""
    # The ring and dummy rules belong to the instance cells, which are
    # checked on their own, so they do not run on a composite's merged view.
    held = {}
    for instance in spec.instances.values():
        held[instance.cell] = held.get(instance.cell, 0) + 1
    found = {}
    places = {}
    for instance in view.top.each_inst():
        name = view.layout.cell(instance.cell_index).name
        if name in held:
            found[name] = found.get(name, 0) + instance.size()
            places.setdefault(name, view.um(instance.bbox().p1))
    misses = []
    for name, count in sorted(held.items()):
        place = places.get(name, view.um(view.top.bbox().p1))
        if name not in known:
            misses.append(Miss("composite_wiring_only", f"instance cell {name} is not a checked cell", place))
        elif found.get(name, 0) != count:
            misses.append(Miss("composite_wiring_only", f"layout holds {found.get(name, 0)} instances of {name}, "
                                                        f"the description {count}", place))

    # Own shapes, those of helper cells such as vias included
    skip = [view.layout.cell(name).cell_index() for name in held if view.layout.has_cell(name)]
    for layer in DEVICE_LAYERS:
        shapes = view.top.begin_shapes_rec(view.index(layer))
        shapes.unselect_cells(skip)
        region = db.Region(shapes).merged()
        layer_name = "{}/{}".format(*GDS_LAYERS[layer])
        misses += [Miss("composite_wiring_only", f"{layer} ({layer_name}) among the composite's own shapes",
                        view.um(interior(item))) for item in region.each()]
    if misses:
        raise first(misses)


def composite_tree(view, spec, known, specs, path):
    """The wiring rule on a composite and on every composite below it."""
    composite_wiring_only(view, spec, known)
    for name in sorted({instance.cell for instance in spec.instances.values()}):
        sub = specs.get(name)
        if sub is None:
            raise Unable(f"cannot follow {spec.name} into {name}, whose description did not load")
        if sub.primitive != "composite":
            continue
        try:
            composite_tree(View(path, name), sub, known, specs, path)
        except Miss as miss:
            raise Miss(miss.rule, f"in {name}, {miss.what}", miss.place)


def check_cell(spec, path, netlist=None, known=(), specs=None):
    """Run every rule on one cell; raises Miss or Unable."""
    path = Path(path)
    if not path.is_file():
        raise Unable(f"no layout {path}")
    view = View(path, spec.name)
    if spec.primitive == "composite":
        composite_tree(view, spec, known, specs if specs is not None else {}, path)
        return
    loop = ring_closed(view, spec.primitive)
    ring_implant(view, spec, loop)
    rail = ring_strapped(view, spec, loop)
    strips_strapped(view, spec, loop)
    wells_tied(view, spec, loop)
    if spec.primitive in ("diffpair", "mirror"):
        dummy_ends(view, spec, rail)
    if spec.primitive == "mirror":
        dummy_ring(view, spec, rail)
    if spec.primitive == "cap_array":
        mim_dummy_ring(view, spec, loop)
    if spec.primitive == "ladder":
        resistor_bodies(view, spec, netlist if netlist is not None else Path("netlist") / f"{spec.name}.spice")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def described(cells_folders, names):
    """Cell descriptions to check and the lines of those that cannot load."""
    if isinstance(cells_folders, (str, Path)):
        cells_folders = [cells_folders]
    folders = [Path(folder) for folder in cells_folders]
    problems = []
    if not names:
        try:
            specs = loader.load_all(*folders)
        except loader.LoadError as error:
            return {}, [str(error)]
        if not specs:
            problems.append(f"{', '.join(map(str, folders))}: no cell files")
        return specs, problems

    specs = {}
    for name in dict.fromkeys(names):
        paths = [folder / f"{name}.yaml" for folder in folders if (folder / f"{name}.yaml").is_file()]
        if not paths:
            problems.append(f"{name}: no cell file {folders[0] / f'{name}.yaml'}")
            continue
        try:
            specs[name] = loader.load(paths[0])
        except loader.LoadError as error:
            problems.append(f"{name}: {error}")
    return specs, problems


def described_names(cells_folders):
    """Stems of every cell file of the folders."""
    if isinstance(cells_folders, (str, Path)):
        cells_folders = [cells_folders]
    return {path.stem for folder in map(Path, cells_folders) for path in folder.glob("*.yaml")}


def run(cells_folders, gds_folder, names, netlist_folder="netlist"):
    specs, problems = described(cells_folders, names)
    for problem in problems:
        print(f"auctile check: {problem}")
    failed = len(problems)
    known = described_names(cells_folders)

    # Every description, so that a composite's check can follow its
    # hierarchy, else what loaded
    folders = [cells_folders] if isinstance(cells_folders, (str, Path)) else cells_folders
    try:
        library = loader.load_all(*map(Path, folders))
    except loader.LoadError:
        library = specs

    for name, spec in specs.items():
        try:
            check_cell(spec, Path(gds_folder) / f"{name}.gds", Path(netlist_folder) / f"{name}.spice", known,
                       library)
            result = "pass"
        except Miss as miss:
            result = str(miss)
        except Unable as error:
            result = str(error)
        except Exception as error:
            result = f"cannot check ({type(error).__name__}: {' '.join(str(error).split())})"
        if result != "pass":
            failed += 1
        print(f"auctile check: {name}: {result}")
    return 1 if failed else 0
