# ----------------------------------------------------------------------
# test_check.py: layout checker rules on merged layouts
# ----------------------------------------------------------------------

import copy
import random
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from auctile import check, cli, loader, netlist, tiler
from auctile.check import GDS_LAYERS
from auctile.rules import IMPLANT_ENCLOSE, RING_TAP_WIDTH

import layouts

ROOT   = Path(__file__).resolve().parent.parent
CELLS  = ROOT / "cells"

# Ten nanometres cut, five nanometres kept
CUT    = 0.010
KEEP   = 0.005


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    layouts.drawn(out, CELLS)
    return out / "gds"


# check.run links the whole library on every call, which draws and plans
# each composite. Here a library is linked once for each set of cell
# files, and every call gets its own copy. A load that fails is not kept.
@pytest.fixture(scope="module", autouse=True)
def linked_once():
    linked = {}
    load_all = loader.load_all

    def cached(*folders):
        files = []
        for folder in map(Path, folders):
            if folder.is_file():
                files.append(folder)
            elif folder.is_dir():
                files.extend(sorted(folder.glob("*.yaml"), key=lambda item: item.name))
            else:
                return load_all(*folders)
        key = tuple((str(path), path.read_bytes()) for path in files)
        if key not in linked:
            linked[key] = load_all(*folders)
        return copy.deepcopy(linked[key])

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(loader, "load_all", cached)
        yield


# ----------------------------------------------------------------------
# Layout edits
# ----------------------------------------------------------------------

class Edit:
    """A flattened copy of one merged layout, edited in um and then checked."""

    def __init__(self, source, folder, name):
        self.name = name
        self.folder = folder
        self.layout = db.Layout()
        self.layout.read(str(source / f"{name}.gds"))
        self.top = self.layout.cell(name)
        self.top.flatten(True)
        self.dbu = self.layout.dbu

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*GDS_LAYERS[layer]))

    def region(self, layer):
        return db.Region(self.shapes(layer)).merged()

    def box(self, x0, y0, x1, y1):
        return db.DBox(x0, y0, x1, y1).to_itype(self.dbu)

    def put(self, layer, region, reverse=False):
        pieces = list(region.each())
        if reverse:
            pieces.reverse()
        shapes = self.shapes(layer)
        shapes.clear()
        for piece in pieces:
            shapes.insert(piece)

    def cut(self, layer, *boxes, reverse=False):
        region = self.region(layer)
        for box in boxes:
            region -= db.Region(self.box(*box))
        self.put(layer, region, reverse)

    def add(self, layer, *box):
        self.shapes(layer).insert(self.box(*box))

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.DText(text, db.DTrans(db.DVector(x, y))).to_itype(self.dbu))

    def keep_only(self, layer, *box):
        self.put(layer, self.region(layer) & db.Region(self.box(*box)))

    def bbox(self, layer):
        return self.region(layer).bbox().to_dtype(self.dbu)

    def rows(self):
        """Gate boxes in um, bottom row first, each row sorted by x."""
        diff = self.region("diff")
        gates = self.region("poly") & diff
        found = []
        for row in diff.each():
            own = gates.overlapping(db.Region(row))
            found.append(sorted((item.bbox().to_dtype(self.dbu) for item in own.each()),
                                key=lambda box: box.left))
        return sorted(found, key=lambda boxes: boxes[0].bottom)

    def labels(self, layer):
        return list(self.shapes(layer).each())

    def write(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(self.folder / f"{self.name}.gds"))

    def check(self, capsys):
        self.write()
        code = check.run(CELLS, self.folder, [self.name])
        return code, capsys.readouterr().out.strip()


@pytest.fixture
def edit(built, tmp_path):
    return lambda name: Edit(built, tmp_path / "gds", name)


def ring(layout):
    """Outer and inner edges of the ring's tap in um."""
    outer = layout.bbox("tap")
    inner = outer.enlarged(-RING_TAP_WIDTH, -RING_TAP_WIDTH)
    return outer, inner


def centre(box):
    return f"({box.center().x:.3f}, {box.center().y:.3f})"


def assert_passes(code, out, name):
    assert (code, out) == (0, f"auctile check: {name}: pass")


# ----------------------------------------------------------------------
# Real cells
# ----------------------------------------------------------------------

def test_real_cells_pass(built, capsys):
    assert check.run(CELLS, built, []) == 0
    out = capsys.readouterr().out.splitlines()
    names = sorted(path.stem for path in CELLS.glob("*.yaml"))
    assert len(names) > 3
    assert out == [f"auctile check: {name}: pass" for name in names]


def test_command_line(built, capsys):
    assert cli.main(["check", "pair_n", "--cells", str(CELLS), "--gds", str(built)]) == 0
    assert capsys.readouterr().out.strip() == "auctile check: pair_n: pass"


# ----------------------------------------------------------------------
# Report order
# ----------------------------------------------------------------------

@pytest.mark.parametrize("least, other", [
    (((5.0, 1.0), "gate outside the ring"), ((1.0, 2.0), "gate outside the ring")),
    (((1.0, 2.0), "gate outside the ring"), ((3.0, 2.0), "gate outside the ring")),
    (((2.0, 2.0), "MIM top plate outside the ring"), ((2.0, 2.0), "gate outside the ring")),
], ids=["lower y", "lower x", "same place"])
@pytest.mark.parametrize("reverse", [False, True])
def test_first_takes_the_least_miss(least, other, reverse):
    low = check.Miss("ring_closed", least[1], least[0])
    high = check.Miss("ring_closed", other[1], other[0])
    assert check.first([high, low] if reverse else [low, high]) is low


# ----------------------------------------------------------------------
# ring_closed
# ----------------------------------------------------------------------

def test_gap_across_ring_fails(edit, capsys):
    layout = edit("pair_n")
    outer, inner = ring(layout)
    layout.cut("tap", (5.0, outer.bottom - 0.1, 5.0 + CUT, inner.bottom + 0.1))
    code, out = layout.check(capsys)
    assert code != 0
    assert out == "auctile check: pair_n: ring_closed: gap in the ring tap at (5.005, -1.105) um"


def test_notch_that_keeps_the_loop_passes(edit, capsys):
    layout = edit("pair_n")
    outer, inner = ring(layout)
    layout.cut("tap", (5.0, outer.bottom + KEEP, 5.0 + CUT, inner.bottom + 0.1))
    assert_passes(*layout.check(capsys), "pair_n")


def test_missing_side_fails(edit, capsys):
    layout = edit("pair_n")
    outer, inner = ring(layout)
    layout.cut("tap", (outer.left - 0.1, outer.bottom - 0.1, outer.right + 0.1, inner.bottom))
    code, out = layout.check(capsys)
    assert code != 0
    assert out.startswith("auctile check: pair_n: ring_closed: tap forms no closed ring at")


@pytest.mark.parametrize("reverse", [False, True])
def test_two_gaps_report_the_lowest(edit, capsys, reverse):
    # The lower gap is on the right side, so a sort by x first would pick the other.
    layout = edit("pair_n")
    outer, inner = ring(layout)
    low = (inner.right - 0.1, 2.0, outer.right + 0.1, 2.0 + CUT)
    high = (outer.left - 0.1, 5.0, inner.left + 0.1, 5.0 + CUT)
    boxes = (high, low) if reverse else (low, high)
    layout.cut("tap", *boxes, reverse=reverse)
    code, out = layout.check(capsys)
    x = (inner.right + outer.right) / 2
    assert code != 0
    assert out == f"auctile check: pair_n: ring_closed: gap in the ring tap at ({x:.3f}, 2.005) um"


def tap_finger(layout, top):
    """A tap and psdm strip from the ring's bottom up to y = top, under the first gate."""
    _, inner = ring(layout)
    gate = layout.rows()[0][0]
    layout.add("tap", gate.left, inner.bottom, gate.right, top)
    layout.add("psdm", gate.left, inner.bottom, gate.right, top)
    return gate


def test_gate_touching_the_hole_edge_passes(edit, capsys):
    layout = edit("pair_n")
    gate = layout.rows()[0][0]
    tap_finger(layout, gate.bottom)
    assert_passes(*layout.check(capsys), "pair_n")


def test_gate_just_outside_the_hole_fails(edit, capsys):
    layout = edit("pair_n")
    gate = layout.rows()[0][0]
    tap_finger(layout, gate.bottom + KEEP)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: pair_n: ring_closed: gate outside the ring at {centre(gate)} um"


@pytest.mark.parametrize("offset", [0.0, KEEP])
def test_mim_plate_at_the_hole_edge(edit, capsys, offset):
    layout = edit("pair_n")
    _, inner = ring(layout)
    plate = db.DBox(inner.left + 1.0, inner.top - 0.5 + offset, inner.left + 1.5, inner.top + offset)
    layout.add("capm", plate.left, plate.bottom, plate.right, plate.top)
    code, out = layout.check(capsys)
    if offset == 0:
        assert_passes(code, out, "pair_n")
    else:
        assert code != 0
        assert out == f"auctile check: pair_n: ring_closed: MIM top plate outside the ring at {centre(plate)} um"


def test_resistor_body_must_be_inside(edit, capsys):
    layout = edit("pair_n")
    outer, _ = ring(layout)
    layout.add("poly", 1.0, outer.top + 1.0, 3.0, outer.top + 1.35)
    layout.add("polyres", 1.5, outer.top + 0.9, 2.5, outer.top + 1.45)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == (f"auctile check: pair_n: ring_closed: resistor body outside the ring "
                   f"at (2.000, {outer.top + 1.175:.3f}) um")


def tap_loop(layout, x, y, size=1.5):
    """A square one-hole tap loop under psdm, lower left corner at (x, y)."""
    width = RING_TAP_WIDTH
    sides = ((x, y, x + size, y + width), (x, y + size - width, x + size, y + size),
             (x, y, x + width, y + size), (x + size - width, y, x + size, y + size))
    for side in sides:
        layout.add("tap", *side)
    grow = IMPLANT_ENCLOSE
    layout.add("psdm", x - grow, y - grow, x + size + grow, y + size + grow)


@pytest.mark.parametrize("corner", ["below left", "above right"])
def test_empty_tap_loop_beside_the_ring_passes(edit, capsys, corner):
    # Merged loops come out by position, not drawing order, so the empty loop
    # is placed once ahead of the ring and once behind it.
    layout = edit("pair_n")
    outer, _ = ring(layout)
    if corner == "below left":
        tap_loop(layout, outer.left - 3.0, outer.bottom - 3.0)
    else:
        tap_loop(layout, outer.right + 1.5, outer.top + 1.5)
    assert_passes(*layout.check(capsys), "pair_n")

    view = check.View(layout.folder / "pair_n.gds", "pair_n")
    real = outer.to_itype(layout.dbu)
    loops = [item.bbox() for item in view.region("tap").each()]
    assert loops.index(real) == (1 if corner == "below left" else 0)
    assert check.ring_closed(view).bbox() == real


# ----------------------------------------------------------------------
# ring_implant
# ----------------------------------------------------------------------

def test_implant_slot_fails(edit, capsys):
    layout = edit("pair_n")
    outer, inner = ring(layout)
    layout.cut("psdm", (5.0, outer.bottom - 0.5, 5.0 + CUT, inner.bottom + 0.2))
    code, out = layout.check(capsys)
    assert code != 0
    assert out == "auctile check: pair_n: ring_implant: ring tap not covered by psdm 94/20 at (5.005, -1.105) um"


@pytest.mark.parametrize("name, implant", [("pair_n", "psdm"), ("pair_p", "nsdm")])
def test_implant_at_the_tap_edge(edit, capsys, name, implant):
    layout = edit(name)
    outer, _ = ring(layout)
    layout.cut(implant, (outer.left - 1, outer.bottom - 1, outer.right + 1, outer.bottom))
    assert_passes(*layout.check(capsys), name)

    layout.cut(implant, (outer.left - 1, outer.bottom - 1, outer.right + 1, outer.bottom + KEEP))
    code, out = layout.check(capsys)
    assert code != 0
    assert f"{name}: ring_implant: ring tap not covered by {implant}" in out


def test_nwell_at_the_tap_edge(edit, capsys):
    layout = edit("pair_p")
    outer, _ = ring(layout)
    layout.keep_only("nwell", outer.left, outer.bottom, outer.right, outer.top)
    assert_passes(*layout.check(capsys), "pair_p")

    layout.keep_only("nwell", outer.left + KEEP, outer.bottom, outer.right, outer.top)
    code, out = layout.check(capsys)
    assert code != 0
    assert "pair_p: ring_implant: ring tap outside nwell" in out


def test_gate_outside_nwell_fails(edit, capsys):
    layout = edit("pair_p")
    gate = layout.rows()[0][5]
    layout.cut("nwell", (gate.left, gate.bottom, gate.right, gate.bottom + 0.1))
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: pair_p: ring_implant: gate outside the nwell that holds the ring at {centre(gate)} um"


def cut_nwell_slot(layout, bridge):
    """Cut a 0.4 um nwell slot all round just inside the ring, less a bridge at x = 5 um."""
    _, inner = ring(layout)
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    slot = 0.4
    layout.cut("nwell",
               (left, bottom, 5.0, bottom + slot), (5.0 + bridge, bottom, right, bottom + slot),
               (left, top - slot, right, top),
               (left, bottom, left + slot, top),
               (right - slot, bottom, right, top))


def test_nwell_slot_inside_the_ring_fails(edit, capsys):
    layout = edit("pair_p")
    cut_nwell_slot(layout, 0.0)
    gate = layout.rows()[0][0]
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: pair_p: ring_implant: gate outside the nwell that holds the ring at {centre(gate)} um"


def test_nwell_slot_bridged_by_a_sliver_passes(edit, capsys):
    layout = edit("pair_p")
    cut_nwell_slot(layout, KEEP)
    assert_passes(*layout.check(capsys), "pair_p")


# ----------------------------------------------------------------------
# ring_strapped
# ----------------------------------------------------------------------

def ring_vias(layout):
    vias = layout.region("via").interacting(layout.region("tap"))
    return sorted((item.bbox().to_dtype(layout.dbu) for item in vias.each()), key=lambda box: box.bottom)


def test_ring_without_its_via_fails(edit, capsys):
    layout = edit("pair_n")
    vias = ring_vias(layout)
    assert len(vias) == 1
    layout.cut("via", *[(box.left, box.bottom, box.right, box.top) for box in vias])
    code, out = layout.check(capsys)
    assert code != 0
    assert out == "auctile check: pair_n: ring_strapped: ring tap not joined to VSS through licon, li and metal at (20.425, 1.350) um"


def test_mirror_ring_held_by_one_via_passes(edit, capsys):
    layout = edit("bias_mirror")
    vias = ring_vias(layout)
    assert len(vias) > 1
    layout.cut("via", *[(box.left, box.bottom, box.right, box.top) for box in vias[:-1]])
    assert_passes(*layout.check(capsys), "bias_mirror")

    box = vias[-1]
    layout.cut("via", (box.left, box.bottom, box.right, box.top))
    code, out = layout.check(capsys)
    assert code != 0
    assert "bias_mirror: ring_strapped: ring tap not joined to VDD through licon, li and metal" in out


def test_rail_label_renamed_fails(edit, capsys):
    layout = edit("pair_n")
    for shape in layout.labels("met3_label"):
        if shape.text_string == "VSS":
            shape.text_string = "VSX"
    code, out = layout.check(capsys)
    assert code != 0
    assert "pair_n: ring_strapped: no VSS label on the ring net" in out


def test_rail_label_moved_to_another_spine_fails(edit, capsys):
    layout = edit("pair_n")
    labels = {shape.text_string: shape for shape in layout.labels("met3_label")}
    tail = labels["TAIL"].text_trans
    labels["VSS"].text_trans = db.Trans(tail.disp.x, tail.disp.y + 100)
    code, out = layout.check(capsys)
    assert code != 0
    x, y = tail.disp.x * layout.dbu, tail.disp.y * layout.dbu + 0.1
    assert out == f"auctile check: pair_n: ring_strapped: ring tap not joined to VSS through licon, li and metal at ({x:.3f}, {y:.3f}) um"


def rail_label(layout, rail):
    """Place of the rail's met3 label in um."""
    label = next(shape for shape in layout.labels("met3_label") if shape.text_string == rail)
    return label.text_trans.disp.x * layout.dbu, label.text_trans.disp.y * layout.dbu


def unstrapped(rail, place):
    return (f"ring_strapped: ring tap not joined to {rail} through licon, li and metal "
            f"at ({place[0]:.3f}, {place[1]:.3f}) um")


@pytest.mark.parametrize("offset", [-2.0, 2.0], ids=["below", "above"])
def test_rail_label_on_a_floating_island_fails(edit, capsys, offset):
    layout = edit("pair_n")
    outer, _ = ring(layout)
    x, y = outer.right + 1.0, rail_label(layout, "VSS")[1] + offset
    layout.add("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    layout.label("met3_label", "VSS", x, y)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: pair_n: {unstrapped('VSS', (x, y))}"


def full_nets(layout, rail):
    """Nets of the ring tap and of the rail label, traced through poly and diffusion too."""
    view = check.View(layout.folder / f"{layout.name}.gds", layout.name)
    loop = check.ring_closed(view)
    place = db.DPoint(*rail_label(layout, rail)).to_itype(layout.dbu)
    return view.net("tap", check.interior(loop)), view.net("met3", place)


def test_ring_joined_through_poly_only_fails(edit, capsys):
    # A poly strip below the row runs from a licon on the ring's li to the
    # first end dummy's gate.
    layout = edit("pair_n")
    layout.cut("via", *[(box.left, box.bottom, box.right, box.top) for box in ring_vias(layout)])
    _, inner = ring(layout)
    gate = layout.rows()[0][0]
    y = gate.bottom - 0.4
    layout.add("poly", inner.left - 0.35, y, gate.left + 0.2, y + 0.25)
    layout.add("licon", inner.left - 0.29, y + 0.04, inner.left - 0.12, y + 0.21)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: pair_n: {unstrapped('VSS', rail_label(layout, 'VSS'))}"

    ring_net, rail_net = full_nets(layout, "VSS")
    assert ring_net == rail_net


def test_ring_joined_through_diffusion_only_fails(edit, capsys):
    # A diff strip runs from a licon on the ring's li into the first column
    # of the bottom dummy row, which is on VDD.
    layout = edit("bias_mirror")
    layout.cut("via", *[(box.left, box.bottom, box.right, box.top) for box in ring_vias(layout)])
    _, inner = ring(layout)
    gate = layout.rows()[0][0]
    y = gate.bottom + 0.5
    layout.add("diff", inner.left - 0.35, y, gate.left - 0.2, y + 0.5)
    layout.add("licon", inner.left - 0.29, y + 0.165, inner.left - 0.12, y + 0.335)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: bias_mirror: {unstrapped('VDD', rail_label(layout, 'VDD'))}"

    ring_net, rail_net = full_nets(layout, "VDD")
    assert ring_net == rail_net


# ----------------------------------------------------------------------
# strips_strapped
# ----------------------------------------------------------------------

def strips(layout):
    """Tap strips inside the ring as boxes in um, bottom first."""
    pieces = [item for item in layout.region("tap").each() if item.holes() == 0]
    return sorted((item.bbox().to_dtype(layout.dbu) for item in pieces), key=lambda box: box.bottom)


def cut_strip_li(layout, strip, sides):
    """Cut a strip's li between the ring and the strip's tap, at the given ends."""
    _, inner = ring(layout)
    cuts = {"left": (inner.left + 0.05, inner.left + 0.15), "right": (inner.right - 0.15, inner.right - 0.05)}
    layout.cut("li", *[(cuts[side][0], strip.bottom - 0.1, cuts[side][1], strip.top + 0.1) for side in sides])


def test_mirror_has_a_strip_between_every_row(edit):
    layout = edit("bias_mirror")
    assert len(strips(layout)) == len(layout.rows()) - 1


@pytest.mark.parametrize("side", ["left", "right"])
def test_strip_held_at_one_end_passes(edit, capsys, side):
    layout = edit("bias_mirror")
    cut_strip_li(layout, strips(layout)[2], [side])
    assert_passes(*layout.check(capsys), "bias_mirror")


def test_floating_strip_fails(edit, capsys):
    layout = edit("bias_mirror")
    strip = strips(layout)[2]
    cut_strip_li(layout, strip, ["left", "right"])
    code, out = layout.check(capsys)
    assert code != 0
    assert out == (f"auctile check: bias_mirror: strips_strapped: tap strip not joined to VDD "
                   f"through licon, li and metal at {centre(strip)} um")


@pytest.mark.parametrize("pair", [(1, 4), (4, 1)])
def test_two_floating_strips_report_the_lowest(edit, capsys, pair):
    layout = edit("bias_mirror")
    found = strips(layout)
    for index in pair:
        cut_strip_li(layout, found[index], ["left", "right"])
    code, out = layout.check(capsys)
    assert code != 0
    assert out.endswith(f"at {centre(found[1])} um")


# ----------------------------------------------------------------------
# dummy_ends
# ----------------------------------------------------------------------

def cut_gate(layout, gate, keep=0.0):
    """Cut a gate's poly just below the diffusion, off its gate contact."""
    layout.cut("poly", (gate.left - 0.05, gate.bottom - 0.10, gate.right - keep, gate.bottom - 0.10 + CUT))


def test_end_dummy_cut_from_its_contact_fails(edit, capsys):
    layout = edit("pair_n")
    gate = layout.rows()[0][0]
    cut_gate(layout, gate)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: pair_n: dummy_ends: end dummy gate not on VSS at {centre(gate)} um"


def test_end_dummy_held_by_a_sliver_passes(edit, capsys):
    layout = edit("pair_n")
    cut_gate(layout, layout.rows()[0][0], keep=KEEP)
    assert_passes(*layout.check(capsys), "pair_n")


def test_end_dummy_on_a_signal_fails(edit, capsys):
    # The last dummy's first gate is cut from its own contact and bridged,
    # below the diffusion, to the gate of unit A beside it.
    layout = edit("pair_p")
    gates = layout.rows()[0]
    cut_gate(layout, gates[-2])
    layout.add("poly", gates[-3].left, gates[-2].bottom - 0.08, gates[-2].right, gates[-2].bottom - 0.02)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: pair_p: dummy_ends: end dummy gate not on VDD at {centre(gates[-2])} um"


@pytest.mark.parametrize("reverse", [False, True])
def test_two_dummy_misses_report_the_lowest(edit, capsys, reverse):
    layout = edit("bias_mirror")
    rows = layout.rows()
    low, high = rows[2][-1], rows[4][0]
    for gate in ((high, low) if reverse else (low, high)):
        cut_gate(layout, gate)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: bias_mirror: dummy_ends: end dummy gate not on VDD at {centre(low)} um"


def test_short_row_fails(edit, capsys):
    layout = edit("pair_n")
    _, inner = ring(layout)
    x, y = inner.left + 0.5, inner.top - 1.0
    layout.add("diff", x, y, x + 1.0, y + 0.5)
    layout.add("poly", x + 0.4, y - 0.2, x + 0.6, y + 0.7)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == (f"auctile check: pair_n: dummy_ends: row holds fewer than 4 gates for its end dummies "
                   f"at ({x:.3f}, {y:.3f}) um")


def test_ring_gap_comes_before_dummy_misses(edit, capsys):
    layout = edit("pair_n")
    cut_gate(layout, layout.rows()[0][0])
    outer, inner = ring(layout)
    layout.cut("tap", (5.0, outer.bottom - 0.1, 5.0 + CUT, inner.bottom + 0.1))
    code, out = layout.check(capsys)
    assert code != 0
    assert "pair_n: ring_closed: gap in the ring tap" in out


# ----------------------------------------------------------------------
# dummy_ring
# ----------------------------------------------------------------------

def test_ring_unit_without_poly_fails(edit, capsys):
    layout = edit("bias_mirror")
    row = layout.rows()[0]
    first, last = row[6], row[7]
    layout.cut("poly", (first.left - 0.05, first.bottom - 1.0, last.right + 0.05, first.top + 0.5))
    diff = layout.bbox("diff")
    code, out = layout.check(capsys)
    assert code != 0
    assert out == (f"auctile check: bias_mirror: dummy_ring: row has 12 gates, not 14 "
                   f"at ({diff.left:.3f}, {row[0].bottom:.3f}) um")


def test_extra_gate_in_a_row_fails(edit, capsys):
    layout = edit("bias_mirror")
    row = layout.rows()[3]
    gate = row[6]
    layout.add("poly", gate.right + 0.01, gate.bottom - 0.05, gate.right + 0.04, gate.top + 0.05)
    code, out = layout.check(capsys)
    assert code != 0
    assert "bias_mirror: dummy_ring: row has 15 gates, not 14" in out


def test_missing_dummy_row_fails(edit, capsys):
    layout = edit("bias_mirror")
    top = layout.rows()[-1][0]
    diff = layout.bbox("diff")
    layout.cut("diff", (diff.left - 1, top.bottom - 0.1, diff.right + 1, top.top + 0.1))
    code, out = layout.check(capsys)
    assert code != 0
    assert out.startswith("auctile check: bias_mirror: dummy_ring: array has 6 rows, not 7 at")


def test_ring_unit_column_off_the_rail_fails(edit, capsys):
    # Cutting the met1 strip above the row floats the drain column of unit 3.
    layout = edit("bias_mirror")
    row = layout.rows()[0]
    x = (row[6].right + row[7].left) / 2
    layout.cut("met1", (x - 0.2, row[6].top + 0.2, x + 0.2, row[6].top + 0.2 + CUT))
    code, out = layout.check(capsys)
    assert code != 0
    assert out == (f"auctile check: bias_mirror: dummy_ring: ring unit source or drain not on VDD "
                   f"at {centre(row[6])} um")


def float_column(layout, row, number):
    """Cut the met1 strip of a source/drain column (0 at the left end) just above its row."""
    gates = layout.rows()[row]
    half = (gates[1].left - gates[0].right) / 2
    columns = [gates[0].left - half]
    columns += [(left.right + right.left) / 2 for left, right in zip(gates, gates[1:])]
    columns += [gates[-1].right + half]
    x, y = columns[number], gates[0].top + 0.2
    layout.cut("met1", (x - 0.2, y, x + 0.2, y + CUT))


@pytest.mark.parametrize("row", [0, -1], ids=["bottom", "top"])
def test_ring_unit_gate_off_the_rail_in_each_dummy_row(edit, capsys, row):
    layout = edit("bias_mirror")
    gate = layout.rows()[row][6]
    cut_gate(layout, gate)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: bias_mirror: dummy_ring: ring unit gate not on VDD at {centre(gate)} um"


def assert_column_miss(layout, capsys, row, column, gate):
    """Float one column of a row and expect the miss at the given gate."""
    float_column(layout, row, column)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == (f"auctile check: bias_mirror: dummy_ring: ring unit source or drain not on VDD "
                   f"at {centre(layout.rows()[row][gate])} um")


@pytest.mark.parametrize("column, gate", [(1, 0), (-2, -2)], ids=["left", "right"])
def test_ring_unit_column_off_the_rail_in_each_dummy_column(edit, capsys, column, gate):
    # dummy_ends already checks the gates of every end dummy, so the dummy
    # columns are broken at the drain between their two fingers instead.
    assert_column_miss(edit("bias_mirror"), capsys, 3, column, gate)


@pytest.mark.parametrize("column, gate", [(0, 0), (-1, -1)], ids=["first", "last"])
def test_row_end_column_off_the_rail_fails(edit, capsys, column, gate):
    # The end columns of a row lie on one side of one gate only.
    assert_column_miss(edit("bias_mirror"), capsys, 0, column, gate)


# ----------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------

def test_missing_layout(tmp_path, capsys):
    assert check.run(CELLS, tmp_path, ["pair_n"]) != 0
    assert f"auctile check: pair_n: no layout {tmp_path / 'pair_n.gds'}" in capsys.readouterr().out


def test_garbled_layout(tmp_path, capsys):
    (tmp_path / "pair_n.gds").write_bytes(random.Random(7).randbytes(4096))
    assert check.run(CELLS, tmp_path, ["pair_n"]) != 0
    assert "auctile check: pair_n: cannot read" in capsys.readouterr().out


def test_missing_cells_folder(built, tmp_path, capsys):
    folder = tmp_path / "nowhere"
    assert check.run(folder, built, []) != 0
    assert str(folder) in capsys.readouterr().out


def test_garbled_cell_file(built, tmp_path, capsys):
    shutil.copy(ROOT / "tests" / "cases" / "loader" / "garbled.yaml", tmp_path / "pair_n.yaml")
    assert check.run(tmp_path, built, []) != 0
    assert "pair_n.yaml: yaml:" in capsys.readouterr().out


def test_empty_cells_folder(built, tmp_path, capsys):
    assert check.run(tmp_path, built, []) != 0
    assert "no cell files" in capsys.readouterr().out


def test_missing_cell_file(built, capsys):
    assert check.run(CELLS, built, ["pair_q", "pair_n"]) != 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("auctile check: pair_q: no cell file")
    assert out[1] == "auctile check: pair_n: pass"


def test_cell_absent_from_its_layout(edit, capsys):
    layout = edit("pair_n")
    layout.top.name = "pair_x"
    code, out = layout.check(capsys)
    assert code != 0
    assert "auctile check: pair_n:" in out and "holds no cell pair_n" in out


@pytest.mark.parametrize("layer, problem", [("poly", "no gates"), ("tap", "no guard ring")])
def test_layout_without_gates_or_ring(edit, capsys, layer, problem):
    layout = edit("pair_n")
    layout.shapes(layer).clear()
    code, out = layout.check(capsys)
    assert code != 0
    assert out.startswith(f"auctile check: pair_n: {problem}")


def test_exception_fails_the_cell(built, capsys, monkeypatch):
    def broken(*arguments):
        raise ValueError("broken rule")
    monkeypatch.setattr(check, "ring_implant", broken)
    assert check.run(CELLS, built, ["pair_n"]) != 0
    assert capsys.readouterr().out.strip() == "auctile check: pair_n: cannot check (ValueError: broken rule)"


# ----------------------------------------------------------------------
# Ladder runs and netlists
# ----------------------------------------------------------------------

CHAIN = [("VSS", "a", 1), ("a", "b", 2), ("b", "VL", 3), ("VL", "c", 4), ("c", "VDD", 5)]
PORTS = {"VSS", "VL", "VDD"}


def runs(edges, ports=PORTS):
    return sorted((key, count) for key, count, _ in check.series_paths(edges, ports))


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_series_runs_stop_at_ports(order):
    edges = CHAIN if order == "given" else CHAIN[::-1]
    assert runs(edges) == [(("VDD", "VL"), 2), (("VL", "VSS"), 3)]


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_a_tap_one_unit_up_changes_both_runs(order):
    moved = [("VSS", "a", 1), ("a", "b", 2), ("b", "x", 3), ("x", "VL", 4), ("VL", "VDD", 5)]
    edges = moved if order == "given" else moved[::-1]
    assert runs(edges) == [(("VDD", "VL"), 1), (("VL", "VSS"), 4)]


def test_open_ends_and_dummies_are_runs_of_their_own():
    edges = [("VSS", "a", 1), ("a", "top", 2), ("VDD", "VDD", 3), ("VDD", "VDD", 4)]
    assert runs(edges) == [(("VDD", "VDD"), 1), (("VDD", "VDD"), 1), (("VSS", None), 2)]


def test_a_junction_of_three_ends_each_run():
    edges = [("VSS", "j", 1), ("j", "VL", 2), ("j", "a", 3), ("a", "VDD", 4)]
    assert runs(edges) == [(("VDD", None), 2), (("VL", None), 1), (("VSS", None), 1)]


def test_runs_keep_their_tags():
    found = {key: sorted(tags) for key, _, tags in check.series_paths(CHAIN, PORTS)}
    assert found == {("VL", "VSS"): [1, 2, 3], ("VDD", "VL"): [4, 5]}


LADDER_NETLIST = """\
* ladder
.subckt other A B
xo A B B sky130_fd_pr__res_high_po w=1 l=1
.ends other
.subckt lad VDD VL VSS
xl1 n1 VSS VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl2 VL n1 VDD sky130_fd_pr__res_high_po w=0.35 l=2.375
xl3 VDD VL VDD sky130_fd_pr__res_high_po_0p35 w=0.35 l=2.375
xm1 VL VL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends lad
"""


def test_netlist_resistors_of_one_subcircuit(tmp_path):
    path = tmp_path / "lad.spice"
    path.write_text(LADDER_NETLIST)
    assert check.netlist_resistors(path, "lad") == [
        ("xl1", "n1", "VSS", 0.35, 2.375), ("xl2", "VL", "n1", 0.35, 2.375), ("xl3", "VDD", "VL", 0.35, 2.375)]


@pytest.mark.parametrize("text, problem", [
    (None, "no netlist"),
    (LADDER_NETLIST.replace("l=2.375\nxl2", "l=2.3x5\nxl2"), "cannot read resistor"),
    (LADDER_NETLIST.replace("w=0.35 l=2.375\nxl2", "l=2.375\nxl2"), "cannot read resistor"),
    (LADDER_NETLIST.replace("xl1 n1 VSS VDD", "xl1 n1 VSS"), "cannot read resistor"),
    (LADDER_NETLIST.replace(".subckt lad", ".subckt lad_old"), "holds no res_high_po"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, problem):
    path = tmp_path / "lad.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.Unable, match=problem):
        check.netlist_resistors(path, "lad")


# ----------------------------------------------------------------------
# MIM dummy ring
# ----------------------------------------------------------------------

def missed(layout, capsys):
    """The checker's report on an edited layout, which must fail."""
    code, out = layout.check(capsys)
    assert code != 0
    return out


def plates(layout):
    """MIM top plates in um, bottom row first, each row by x."""
    found = [item.bbox().to_dtype(layout.dbu) for item in layout.region("capm").each()]
    return sorted(found, key=lambda box: (round(box.bottom, 3), box.left))


def tie_of(layout, plate):
    """The via3 outside every plate that ties this dummy's met4 to the rail."""
    near = db.Region(plate.enlarged(1.0, 1.0).to_itype(layout.dbu))
    ties = (layout.region("via3") - layout.region("capm")) & near
    return [item.bbox().to_dtype(layout.dbu) for item in ties.each()]


def test_saw_cap_passes(edit, capsys):
    layout = edit("saw_cap")
    assert len(plates(layout)) == 35
    code, out = layout.check(capsys)
    assert (code, out) == (0, "auctile check: saw_cap: pass")


@pytest.mark.parametrize("which", ["first", "last"])
def test_missing_ring_unit_fails(edit, capsys, which):
    layout = edit("saw_cap")
    plate = plates(layout)[0 if which == "first" else -1]
    layout.cut("capm", (plate.left, plate.bottom, plate.right, plate.top))
    assert missed(layout, capsys).startswith("auctile check: saw_cap: mim_dummy_ring: array has 34 MIM units, not 7 x 5")


def test_whole_dummy_ring_missing_fails(edit, capsys):
    layout = edit("saw_cap")
    inner = plates(layout)[8]
    for plate in plates(layout):
        if not (inner.left <= plate.left < inner.left + 57 and inner.bottom <= plate.bottom < inner.bottom + 34):
            layout.cut("capm", (plate.left, plate.bottom, plate.right, plate.top))
    assert "mim_dummy_ring: array has 15 MIM units, not 7 x 5" in missed(layout, capsys)


def test_dummy_top_plate_off_the_rail_fails(edit, capsys):
    layout = edit("saw_cap")
    plate = plates(layout)[0]
    for tie in tie_of(layout, plate):
        layout.cut("via3", (tie.left, tie.bottom, tie.right, tie.top))
    assert missed(layout, capsys).startswith("auctile check: saw_cap: mim_dummy_ring: dummy top plate not on VSS")


def test_dummy_bottom_plate_off_the_rail_fails(edit, capsys):
    # A slot in the met3 sheet just outside the plate leaves the tie, which
    # lands farther out, on the rail.
    layout = edit("saw_cap")
    plate = plates(layout)[0]
    inner, outer = plate.enlarged(0.03, 0.03), plate.enlarged(0.12, 0.12)
    region = layout.region("met3") - (db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu)))
    layout.put("met3", region)
    assert missed(layout, capsys).startswith("auctile check: saw_cap: mim_dummy_ring: dummy bottom plate not on VSS")


def test_dummy_on_the_signal_net_fails(edit, capsys):
    # The dummy's met4 joined to the next unit's plate puts SAW on the rail.
    layout = edit("saw_cap")
    first, second = plates(layout)[1], plates(layout)[7]
    layout.add("met4", first.left + 4.0, first.top, first.left + 6.0, second.bottom)
    assert missed(layout, capsys).startswith("auctile check: saw_cap: mim_dummy_ring: dummy plates on VSS share a net with SAW")


def test_dummy_of_another_size_fails(edit, capsys):
    layout = edit("saw_cap")
    plate = plates(layout)[0]
    layout.cut("capm", (plate.left, plate.bottom, plate.left + 0.5, plate.top))
    assert missed(layout, capsys).startswith("auctile check: saw_cap: mim_dummy_ring: dummy unit is 9.5 x 10 um, not 10 x 10")


def test_units_on_another_grid_fail(built):
    # 35 plates that the description would put on 5 columns and 7 rows
    spec = loader.load(CELLS / "saw_cap.yaml")
    spec.pattern = ["A" * 3] * 5
    with pytest.raises(check.Miss, match="MIM units lie on 7 columns and 5 rows, not 5 x 7"):
        check.check_cell(spec, built / "saw_cap.gds")


@pytest.mark.parametrize("values, levels", [
    ([0, 1, 10, 11, 20], [0.5, 10.5, 20]),
    ([20, 11, 10, 1, 0], [0.5, 10.5, 20]),
    ([0, 3, 6, 9], [0, 3, 6, 9]),
])
def test_grid_positions_group_within_the_tolerance(values, levels):
    assert check.grid_of(values, 2) == pytest.approx(levels)


# ----------------------------------------------------------------------
# Resistor bodies and taps
# ----------------------------------------------------------------------

LADDER = ROOT / "netlist" / "threshold_ladder.spice"


def resistor_bodies(layout):
    """Bodies in um, left to right, then bottom to top."""
    found = layout.region("poly") & layout.region("polyres")
    return sorted((item.bbox().to_dtype(layout.dbu) for item in found.each()),
                  key=lambda box: (round(box.bottom, 3), box.left))


def renamed(tmp_path, *pairs):
    """A copy of the ladder's netlist with nodes renamed line by line."""
    text = LADDER.read_text()
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "threshold_ladder.spice"
    path.write_text(text)
    return path


def test_threshold_ladder_passes(edit, capsys):
    layout = edit("threshold_ladder")
    assert len(resistor_bodies(layout)) == 24 + 12 + 4
    code, out = layout.check(capsys)
    assert (code, out) == (0, "auctile check: threshold_ladder: pass")


@pytest.mark.parametrize("shift, message", [
    (+1, "16 units from VH to VL, the netlist has no such run"),
    (-1, "16 units from VH to VL, the netlist has 15"),
])
def test_tap_of_the_netlist_moved_either_way_fails(built, tmp_path, shift, message):
    # The netlist's VH one unit up or down against the drawn ladder
    # VAZ sits one unit above VH, so the upward move swaps the two taps
    if shift > 0:
        path = renamed(tmp_path, ("xl20 l19 VH", "xl20 l19 VAZ"), ("xl21 VH VAZ", "xl21 VAZ VH"),
                       ("xl22 VAZ VR", "xl22 VH VR"))
    else:
        path = renamed(tmp_path, ("xl19 l18 l19", "xl19 l18 VH"), ("xl20 l19 VH", "xl20 VH l20"),
                       ("xl21 VH VAZ", "xl21 l20 VAZ"))
    spec = loader.load(CELLS / "threshold_ladder.yaml")
    with pytest.raises(check.Miss, match=message):
        check.check_cell(spec, built / "threshold_ladder.gds", path)


def test_netlist_with_another_unit_length_fails(built, tmp_path):
    path = renamed(tmp_path, ("xl7 l6 l7 VDD sky130_fd_pr__res_high_po w=0.35 l=2.375",
                              "xl7 l6 l7 VDD sky130_fd_pr__res_high_po w=0.35 l=2.4"))
    spec = loader.load(CELLS / "threshold_ladder.yaml")
    with pytest.raises(check.Miss, match="40 bodies of 0.35 x 2.375 um drawn, the netlist has 39"):
        check.check_cell(spec, built / "threshold_ladder.gds", path)


def test_netlist_missing_a_dummy_fails(built, tmp_path):
    text = LADDER.read_text().splitlines()
    dummy = next(line for line in text if line.startswith("xdummy"))
    path = tmp_path / "threshold_ladder.spice"
    path.write_text("\n".join(line for line in text if line != dummy) + "\n")
    spec = loader.load(CELLS / "threshold_ladder.yaml")
    with pytest.raises(check.Miss, match="layout has 40 resistor bodies, the netlist 39"):
        check.check_cell(spec, built / "threshold_ladder.gds", path)


@pytest.mark.parametrize("which", ["first", "last"])
def test_shorter_body_fails(edit, capsys, which):
    layout = edit("threshold_ladder")
    body = resistor_bodies(layout)[0 if which == "first" else -1]
    layout.cut("polyres", (body.left - 0.1, body.top - 0.2, body.right + 0.1, body.top))
    assert missed(layout, capsys).startswith("auctile check: threshold_ladder: resistor_bodies: resistor body is "
                          "0.35 x 2.175 um, the netlist has 0.35 x 2.375")


def test_body_with_one_head_fails(edit, capsys):
    layout = edit("threshold_ladder")
    body = resistor_bodies(layout)[5]
    layout.cut("poly", (body.left - 0.1, body.top, body.right + 0.1, body.top + 5.0))
    assert "resistor_bodies: resistor body has 1 heads, not 2" in missed(layout, capsys)


def test_taps_on_one_net_fail(edit, capsys):
    layout = edit("threshold_ladder")
    labels = {item.text.string: item.text.to_dtype(layout.dbu) for item in layout.labels("met3_label")}
    high, reset = labels["VH"], labels["VR"]
    layout.add("met3", min(high.x, reset.x) - 0.2, high.y - 0.2, max(high.x, reset.x) + 0.2, high.y + 0.2)
    layout.add("met3", reset.x - 0.2, min(high.y, reset.y) - 0.2, reset.x + 0.2, max(high.y, reset.y) + 0.2)
    assert "resistor_bodies: taps VR and VH are on one net" in missed(layout, capsys)


def test_missing_netlist_fails(built, tmp_path):
    spec = loader.load(CELLS / "threshold_ladder.yaml")
    with pytest.raises(check.Unable, match="no netlist"):
        check.check_cell(spec, built / "threshold_ladder.gds", tmp_path / "threshold_ladder.spice")


# ----------------------------------------------------------------------
# Well taps of a p-tap cell
# ----------------------------------------------------------------------

def well_taps(layout):
    """Tap under nsdm inside the nwell, in um."""
    found = layout.region("tap") & layout.region("nsdm") & layout.region("nwell")
    return [item.bbox().to_dtype(layout.dbu) for item in found.each()]


def test_reset_delay_passes(edit, capsys):
    layout = edit("reset_delay")
    assert well_taps(layout)
    code, out = layout.check(capsys)
    assert (code, out) == (0, "auctile check: reset_delay: pass")


def test_well_tap_off_the_supply_fails(edit, capsys):
    layout = edit("reset_delay")
    for tap in well_taps(layout):
        layout.cut("licon", (tap.left, tap.bottom, tap.right, tap.top))
    assert missed(layout, capsys).startswith("auctile check: reset_delay: strips_strapped: well tap not joined to VDD "
                          "through licon, li and metal")


def test_well_supply_on_the_ring_net_fails(edit, capsys):
    # The strip's li carried over to the ring puts the well on VSS.
    layout = edit("reset_delay")
    tap = well_taps(layout)[0]
    outer, _ = ring(layout)
    layout.cut("licon", (tap.left, tap.bottom, tap.right, tap.top))
    layout.add("licon", tap.left + 0.2, tap.bottom + 0.12, tap.left + 0.37, tap.bottom + 0.29)
    layout.add("li", outer.left, tap.bottom + 0.12, tap.left + 0.37, tap.bottom + 0.29)
    layout.add("licon", outer.left + 0.12, tap.bottom + 0.12, outer.left + 0.29, tap.bottom + 0.29)
    assert missed(layout, capsys).startswith("auctile check: reset_delay: strips_strapped: VDD shares a net with the ring on VSS")


def test_nwell_without_a_tap_fails(edit, capsys):
    layout = edit("reset_delay")
    for tap in well_taps(layout):
        layout.cut("tap", (tap.left, tap.bottom, tap.right, tap.top))
    assert missed(layout, capsys).startswith("auctile check: reset_delay: wells_tied: nwell holds gates but no tap joined to VDD")


def test_cell_without_its_supply_label_fails(edit, capsys):
    layout = edit("reset_delay")
    for layer in ("met3_label", "met2_label", "met1_label", "li_label"):
        kept = [item.text for item in layout.labels(layer) if item.text.string != "VDD"]
        layout.shapes(layer).clear()
        for text in kept:
            layout.shapes(layer).insert(text)
    assert "well tap not joined to VDD" in missed(layout, capsys)


def test_tap_named_before_the_open_end_of_a_switched_chain(tmp_path, capsys):
    # The run from the top tap to the switch's drain ends open, and an open
    # end once failed to sort against a port name.
    spec = loader.load(ROOT / "tests" / "cases" / "sweep" / "sweep_lad_tap_low.yaml")
    lib = tiler.draw_all({spec.name: spec})
    tiler.write_cells(lib, tmp_path / "cells")
    tiler.merge(spec.name, tmp_path / "cells", tmp_path / "gds" / f"{spec.name}.gds")
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / f"{spec.name}.spice").write_text(netlist.subckt(spec))
    check.check_cell(spec, tmp_path / "gds" / f"{spec.name}.gds", tmp_path / "netlist" / f"{spec.name}.spice")


# ----------------------------------------------------------------------
# Composites
# ----------------------------------------------------------------------

SWEEP = ROOT / "tests" / "cases" / "sweep"
COMPOSITE = "sweep_comp_two_rows"


def built_alone(tmp_path_factory, cell):
    """Merged layouts of one sweep cell and every cell below it."""
    out = tmp_path_factory.mktemp(cell)
    layouts.drawn(out, SWEEP, lambda name, spec: name == cell)
    return out / "gds"


@pytest.fixture(scope="session")
def composite_built(tmp_path_factory):
    return built_alone(tmp_path_factory, COMPOSITE)


def composite_layout(source):
    layout = db.Layout()
    layout.read(str(source / f"{COMPOSITE}.gds"))
    return layout, layout.cell(COMPOSITE)


def check_composite(layout, folder, capsys, cell=COMPOSITE):
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{cell}.gds"))
    code = check.run([CELLS, SWEEP], folder, [cell])
    return code, capsys.readouterr().out.strip()


def test_composite_passes(composite_built, tmp_path, capsys):
    layout, _ = composite_layout(composite_built)
    assert check_composite(layout, tmp_path, capsys) == (0, f"auctile check: {COMPOSITE}: pass")


@pytest.mark.parametrize("where", ["top", "via"])
def test_stray_poly_in_the_composite_fails(composite_built, tmp_path, capsys, where):
    layout, top = composite_layout(composite_built)
    cell = top if where == "top" else layout.cell(f"{COMPOSITE}_via2")
    cell.shapes(layout.layer(*GDS_LAYERS["poly"])).insert(db.DBox(-5.0, -5.0, -4.0, -4.0).to_itype(layout.dbu))
    code, out = check_composite(layout, tmp_path, capsys)
    assert code == 1
    assert f"{COMPOSITE}: composite_wiring_only: poly (66/20) among the composite's own shapes" in out


def test_missing_instance_of_the_composite_fails(composite_built, tmp_path, capsys):
    layout, top = composite_layout(composite_built)
    for instance in list(top.each_inst()):
        if layout.cell(instance.cell_index).name == "sweep_w042":
            instance.delete()
    code, out = check_composite(layout, tmp_path, capsys)
    assert code == 1
    assert "composite_wiring_only: layout holds 0 instances of sweep_w042, the description 1" in out


def test_composite_of_an_unchecked_cell_fails(composite_built):
    spec = loader.load(SWEEP / f"{COMPOSITE}.yaml")
    with pytest.raises(check.Miss, match="instance cell sweep_w042 is not a checked cell"):
        check.check_cell(spec, composite_built / f"{COMPOSITE}.gds", known={"sweep_w131"})


def test_missing_merged_composite_fails(tmp_path, capsys):
    code = check.run([CELLS, SWEEP], tmp_path, [COMPOSITE])
    out = capsys.readouterr().out.strip()
    assert code == 1
    assert out == f"auctile check: {COMPOSITE}: no layout {tmp_path / f'{COMPOSITE}.gds'}"


def test_garbled_merged_composite_fails(tmp_path, capsys):
    (tmp_path / f"{COMPOSITE}.gds").write_bytes(b"not a layout")
    code = check.run([CELLS, SWEEP], tmp_path, [COMPOSITE])
    out = capsys.readouterr().out.strip()
    assert code == 1
    assert out.startswith(f"auctile check: {COMPOSITE}: cannot read {tmp_path / f'{COMPOSITE}.gds'}")


NESTED = "sweep_nest_deep"


@pytest.fixture(scope="session")
def nested_built(tmp_path_factory):
    return built_alone(tmp_path_factory, NESTED)


def check_nested(layout, folder, capsys):
    return check_composite(layout, folder, capsys, NESTED)


def test_nested_composite_passes(nested_built, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(nested_built / f"{NESTED}.gds"))
    assert check_nested(layout, tmp_path, capsys) == (0, f"auctile check: {NESTED}: pass")


def test_missing_instance_two_levels_down_fails(nested_built, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(nested_built / f"{NESTED}.gds"))
    inner = layout.cell(COMPOSITE)
    for instance in list(inner.each_inst()):
        if layout.cell(instance.cell_index).name == "sweep_w042":
            instance.delete()
    code, out = check_nested(layout, tmp_path, capsys)
    assert code == 1
    assert (f"{NESTED}: composite_wiring_only: in sweep_nest_two, in {COMPOSITE}, "
            f"layout holds 0 instances of sweep_w042, the description 1") in out


def test_stray_poly_in_a_sub_composite_fails(nested_built, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(nested_built / f"{NESTED}.gds"))
    inner = layout.cell("sweep_nest_two")
    inner.shapes(layout.layer(*GDS_LAYERS["poly"])).insert(db.DBox(-5.0, -5.0, -4.0, -4.0).to_itype(layout.dbu))
    code, out = check_nested(layout, tmp_path, capsys)
    assert code == 1
    assert f"{NESTED}: composite_wiring_only: in sweep_nest_two, poly (66/20) among the composite's own shapes" in out


def test_a_sub_composite_without_its_description_cannot_be_checked(nested_built):
    specs = loader.load_all(SWEEP)
    known = {path.stem for path in SWEEP.glob("*.yaml")}
    with pytest.raises(check.Unable, match=f"cannot follow {NESTED} into sweep_nest_two"):
        check.check_cell(specs[NESTED], nested_built / f"{NESTED}.gds", known=known, specs={})


# ----------------------------------------------------------------------
# Floating wells
# ----------------------------------------------------------------------

WELLS = ("sweep_well_boost", "sweep_well_w042", "sweep_well_l10", "sweep_well_apart")


class SweepEdit(Edit):
    def check(self, capsys):
        self.write()
        code = check.run(SWEEP, self.folder, [self.name])
        return code, capsys.readouterr().out.strip()


@pytest.fixture(scope="session")
def wells_built(tmp_path_factory):
    out = tmp_path_factory.mktemp("wells")
    layouts.drawn(out, SWEEP, lambda name, spec: name in WELLS)
    return out / "gds"


@pytest.fixture
def well_edit(wells_built, tmp_path):
    return lambda name: SweepEdit(wells_built, tmp_path / "gds", name)


def spine_track(layout, net):
    """The met2 track of a net that ends under its met3 spine, in um."""
    x, y = rail_label(layout, net)
    spine = next(item.bbox().to_dtype(layout.dbu) for item in layout.region("met3").each()
                 if item.bbox().to_dtype(layout.dbu).contains(db.DPoint(x, y)))
    tracks = [item.bbox().to_dtype(layout.dbu) for item in layout.region("met2").each()]
    return next(box for box in tracks if spine.left <= box.right <= spine.right
                and spine.bottom <= box.center().y <= spine.top)


@pytest.mark.parametrize("name", WELLS)
def test_floating_well_cells_pass(well_edit, capsys, name):
    assert_passes(*well_edit(name).check(capsys), name)


def test_floating_ring_strapped_to_a_drain_fails(well_edit, capsys):
    # The ring's vias move from the TOP tracks to the VDD drain track, as a
    # tiler that tied every n-well to VDD would draw it.
    layout = well_edit("sweep_well_boost")
    vias = ring_vias(layout)
    assert len(vias) == 2
    layout.cut("via", *[(box.left, box.bottom, box.right, box.top) for box in vias])
    track = spine_track(layout, "VDD")
    y = track.center().y
    layout.add("met2", vias[0].left - 0.1, track.bottom, track.left, track.top)
    layout.add("via", vias[0].left, y - 0.075, vias[0].right, y + 0.075)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: sweep_well_boost: {unstrapped('TOP', rail_label(layout, 'TOP'))}"

    view = check.View(layout.folder / "sweep_well_boost.gds", "sweep_well_boost")
    loop = check.ring_closed(view)
    vdd = db.DPoint(*rail_label(layout, "VDD")).to_itype(layout.dbu)
    assert view.net("tap", check.interior(loop), "metal") == view.net("met3", vdd, "metal")


# Listed miss: ring_strapped asks that every label of the rail reach the
# ring, not that no other port does, so the checker passes a ring joined
# to VDD as well. This edit was not run through LVS.
@pytest.mark.xfail(strict=True, reason="listed miss: a floating ring also joined to VDD passes ring_strapped")
def test_floating_ring_also_strapped_to_a_drain_fails(well_edit, capsys):
    layout = well_edit("sweep_well_boost")
    vias = ring_vias(layout)
    assert len(vias) == 2
    track = spine_track(layout, "VDD")
    y = track.center().y
    layout.add("met2", vias[0].left - 0.1, track.bottom, track.left, track.top)
    layout.add("via", vias[0].left, y - 0.075, vias[0].right, y + 0.075)

    code, out = layout.check(capsys)

    # the edit does join the ring to VDD
    view = check.View(layout.folder / "sweep_well_boost.gds", "sweep_well_boost")
    loop = check.ring_closed(view)
    vdd = db.DPoint(*rail_label(layout, "VDD")).to_itype(layout.dbu)
    assert view.net("tap", check.interior(loop), "metal") == view.net("met3", vdd, "metal")
    assert code != 0


@pytest.mark.parametrize("kept", [0, 1], ids=["gate track", "drain track"])
def test_well_on_a_drain_is_held_by_either_track(well_edit, capsys, kept):
    layout = well_edit("sweep_well_l10")
    vias = ring_vias(layout)
    assert len(vias) == 2
    cut = vias[1 - kept]
    layout.cut("via", (cut.left, cut.bottom, cut.right, cut.top))
    assert_passes(*layout.check(capsys), "sweep_well_l10")

    box = vias[kept]
    layout.cut("via", (box.left, box.bottom, box.right, box.top))
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: sweep_well_l10: {unstrapped('BOOT', rail_label(layout, 'BOOT'))}"


def test_floating_end_dummy_cut_from_its_contact_fails(well_edit, capsys):
    layout = well_edit("sweep_well_boost")
    gate = layout.rows()[0][-1]
    cut_gate(layout, gate)
    code, out = layout.check(capsys)
    assert code != 0
    assert out == f"auctile check: sweep_well_boost: dummy_ends: end dummy gate not on TOP at {centre(gate)} um"
