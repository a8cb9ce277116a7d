# ----------------------------------------------------------------------
# test_ladder.py: ladder loading, netlist and drawing
# ----------------------------------------------------------------------

from collections import deque
from pathlib import Path

import klayout.db as db
import pytest

import loader_cases

from auctile import ladder, loader, netlist, tiler
from auctile.drawing import DrawError
from auctile.loader import LoadError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ladder"
SWEEP = ROOT / "tests" / "cases" / "sweep"
CELL  = ROOT / "cells" / "threshold_ladder.yaml"

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

REFUSED = {
    "garbled":                  "yaml",
    "not_mapping":              "file",
    "top_level_switch":         "switch",
    "missing_chains":           "chains",
    "wrong_device":             "device",
    "unknown_unit_key":         "unit.fingers",
    "width_below":              "unit.w",
    "width_above":              "unit.w",
    "width_between":            "unit.w",
    "width_off_grid":           "unit.w",
    "width_string":             "unit.w",
    "length_below":             "unit.l",
    "length_above":             "unit.l",
    "length_nan":               "unit.l",
    "units_above":              "chains.A.units",
    "units_zero":               "chains.A.units",
    "units_boolean":            "chains.A.units",
    "chains_above":             "chains",
    "chains_empty":             "chains",
    "chains_list":              "chains",
    "chain_name":               "chains.AB",
    "chain_unknown_key":        "chains.A.middle",
    "chain_missing_key":        "chains.A.bottom",
    "chain_shorted":            "chains.A.bottom",
    "chain_unknown_net":        "chains.A.top",
    "taps_above":               "chains.A.taps",
    "tap_at_bottom":            "chains.A.taps.T",
    "tap_at_top":               "chains.A.taps.T",
    "tap_position_repeated":    "chains.A.taps.U",
    "tap_unknown_net":          "chains.A.taps",
    "tap_on_end":               "chains.A.taps.TOP",
    "tap_in_two_chains":        "chains.B.taps.T",
    "tap_on_other_end":         "chains.A.taps.T",
    "tap_one_unit":             "chains.A.taps.T",
    "tap_boolean":              "chains.A.taps",
    "taps_list":                "chains.A.taps",
    "dummies_zero":             "dummies",
    "dummies_above":            "dummies",
    "ring_unknown":             "ring",
    "rail_mismatch":            "rail",
    "switch_in_ptap":           "chains.A.switch",
    "switch_top_off_rail":      "chains.A.top",
    "switch_gate_on_node":      "chains.A.switch.gate",
    "switch_gate_on_other_end": "chains.A.switch.gate",
    "switch_width_below":       "chains.A.switch.w",
    "switch_width_above":       "chains.A.switch.w",
    "switch_length_below":      "chains.A.switch.l",
    "switch_length_minimum":    "chains.A.switch.l",
    "switch_length_above":      "chains.A.switch.l",
    "switch_fingers_odd":       "chains.A.switch.fingers",
    "switch_fingers_above":     "chains.A.switch.fingers",
    "switch_fingers_zero":      "chains.A.switch.fingers",
    "switch_missing_key":       "chains.A.switch.fingers",
    "two_switches":             "chains.B.switch",
    "unused_port":              "ports",
}

ACCEPTED = ["switched", "unswitched", "width_at_least", "width_at_most", "width_of_kit",
            "length_at_least", "length_at_most", "units_at_least", "units_at_most",
            "chains_at_most", "taps_at_most", "taps_at_ends", "dummies_at_most", "quoted_tap",
            "switch_width_at_least", "switch_width_at_most", "switch_length_at_least",
            "switch_length_at_most", "switch_fingers_at_most", "largest"]


def load_case(stem):
    return loader.load(CASES / f"{stem}.yaml")


def test_every_case_is_listed():
    loader_cases.listed(CASES, REFUSED, ACCEPTED)


@pytest.mark.parametrize("stem, field", sorted(REFUSED.items()))
def test_case_refused(stem, field):
    loader_cases.refused(CASES, stem, field)


@pytest.mark.parametrize("stem", ACCEPTED)
def test_case_accepted(stem):
    loader_cases.accepted(CASES, stem, "ladder")


def test_limits():
    assert load_case("width_at_least").unit.w == ladder.KIT_WIDTHS[0]
    assert load_case("width_at_most").unit.w == ladder.KIT_WIDTHS[-1]
    assert load_case("length_at_least").unit.l == ladder.MIN_LENGTH
    assert load_case("length_at_most").unit.l == ladder.MAX_LENGTH
    assert load_case("units_at_least").chains["A"].units == 1
    assert load_case("units_at_most").chains["A"].units == ladder.MAX_CHAIN_UNITS
    assert len(load_case("chains_at_most").chains) == ladder.MAX_CHAINS
    assert len(load_case("taps_at_most").chains["A"].taps) == ladder.MAX_TAPS
    assert load_case("taps_at_ends").chains["A"].taps == {"LOW": 1, "HIGH": 5}
    assert load_case("dummies_at_most").dummies == ladder.MAX_DUMMIES
    switch = lambda stem: load_case(stem).chains["A"].switch
    assert switch("switch_width_at_least").w == ladder.MIN_SWITCH_WIDTH
    assert switch("switch_width_at_most").w == ladder.MAX_SWITCH_WIDTH
    assert switch("switch_length_at_least").l == ladder.MIN_SWITCH_LENGTH
    assert switch("switch_length_at_most").l == ladder.MAX_SWITCH_LENGTH
    assert switch("switch_fingers_at_most").fingers == ladder.MAX_SWITCH_FINGERS


def test_refusals_name_what_is_wrong():
    reasons = {}
    for stem in ("width_between", "switch_in_ptap", "switch_top_off_rail", "tap_boolean",
                 "two_switches", "tap_in_two_chains"):
        with pytest.raises(LoadError) as caught:
            load_case(stem)
        reasons[stem] = caught.value.reason
    assert "0.35, 0.69, 1.41, 2.85, 5.73" in reasons["width_between"]
    assert "nwell" in reasons["switch_in_ptap"]
    assert "VDD" in reasons["switch_top_off_rail"]
    assert "quote" in reasons["tap_boolean"]
    assert "at most 1 switch" in reasons["two_switches"]
    assert "chain A" in reasons["tap_in_two_chains"]


def test_missing_file(tmp_path):
    with pytest.raises(LoadError) as caught:
        loader.load(tmp_path / "absent.yaml")
    assert caught.value.field == "file"


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def devices(spec):
    """Device lines of a cell's subcircuit as lists of fields."""
    lines = netlist.subckt(spec).splitlines()
    body = lines[lines.index(f".subckt {spec.name} {' '.join(spec.ports)}") + 1:-1]
    return [line.split() for line in body]


def units_between(edges, start):
    """Number of units from a net to every net it reaches."""
    neighbours = {}
    for a, b in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    count = {start: 0}
    queue = deque([start])
    while queue:
        net = queue.popleft()
        for other in neighbours.get(net, []):
            if other not in count:
                count[other] = count[net] + 1
                queue.append(other)
    return count


def test_threshold_ladder_netlist():
    spec = loader.load(CELL)
    lines = devices(spec)
    resistors = [fields for fields in lines if fields[4] == "sky130_fd_pr__res_high_po"]
    switch = [fields for fields in lines if fields[5:6] == ["sky130_fd_pr__pfet_01v8"]]
    assert len(lines) == len(resistors) + len(switch)
    assert all(fields[5:] == ["w=0.35", "l=2.375"] for fields in resistors)
    assert not any(field.startswith("m=") for fields in lines for field in fields)

    # Units and dummies
    dummies = [fields for fields in resistors if fields[0].startswith("xdummy_")]
    units = [fields for fields in resistors if not fields[0].startswith("xdummy_")]
    assert (len(units), len(dummies)) == (36, 4)
    assert all(fields[1:4] == ["VDD"] * 3 for fields in dummies)
    assert all(fields[3] == "VDD" for fields in units)

    # Taps counted from VSS along each chain
    ladder_units = [fields for fields in units if fields[0].startswith("xl")]
    reference = [fields for fields in units if fields[0].startswith("xb")]
    along = units_between([(fields[1], fields[2]) for fields in ladder_units], "VSS")
    assert {net: along[net] for net in ("VL", "VH", "VAZ", "VR")} == {"VL": 4, "VH": 20, "VAZ": 21, "VR": 22}
    top = max(along, key=along.get)
    assert (top, along[top]) == ("LT", 24)
    assert units_between([(fields[1], fields[2]) for fields in reference], "VSS")["RB"] == 12
    internal = set(along) - set(spec.ports)
    assert internal and all(net == net.lower() for net in internal)

    # The power-down switch is ladder_switch, on VREF
    assert switch == []


def test_netlist_of_a_ptap_ladder_takes_vss_for_the_body():
    spec = loader.load(SWEEP / "sweep_lad_short.yaml")
    lines = devices(spec)
    assert len(lines) == 4 + 2
    assert {fields[3] for fields in lines} == {"VSS"}
    along = units_between([(fields[1], fields[2]) for fields in lines if "dummy" not in fields[0]], "VSS")
    assert (along["T1"], along["T3"], along["TOP"]) == (1, 3, 4)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

GDS = {"poly": (66, 20), "polyres": (66, 13), "rpm": (86, 20), "psdm": (94, 20), "npc": (95, 20),
       "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
       "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "met3_label": (70, 5)}
STACK = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


def merged(tmp_path, specs):
    lib = tiler.draw_all(specs)
    tiler.write_cells(lib, tmp_path / "cells")
    for name in specs:
        tiler.merge(name, tmp_path / "cells", tmp_path / "gds" / f"{name}.gds")
    return tmp_path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    specs = loader.load_all(SWEEP)
    specs = {name: spec for name, spec in specs.items() if spec.primitive == "ladder"}
    specs["threshold_ladder"] = loader.load(CELL)
    return merged(tmp_path_factory.mktemp("ladder"), specs), specs


class Layout:
    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.cell(name)

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*GDS[name]))).merged()

    def nets(self):
        """Net of every head and the port of every labelled net, traced through the metal stack."""
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        heads = self.region("poly") - self.region("polyres")
        layers = {"heads": l2n.make_polygon_layer(self.layout.layer(*GDS["poly"]), "poly")}
        layers["heads"] = layers["heads"] - l2n.make_polygon_layer(self.layout.layer(*GDS["polyres"]), "polyres")
        l2n.register(layers["heads"], "heads")
        for name in STACK:
            layers[name] = l2n.make_polygon_layer(self.layout.layer(*GDS[name]), name)
        chain = ("heads",) + STACK
        for name in chain:
            l2n.connect(layers[name])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(layers[lower], layers[upper])
        labels = l2n.make_text_layer(self.layout.layer(*GDS["met3_label"]), "labels")
        l2n.connect(layers["met3"], labels)
        l2n.extract_netlist()

        # Unlabelled nets are named per cell, so they are keyed by cell too
        def net_at(polygon):
            net = l2n.probe_net(layers["heads"], polygon.bbox().center())
            if net is None:
                return None
            name = net.expanded_name()
            return f"{net.circuit().name}/{name}" if name.startswith("$") else name

        return heads, net_at


def bodies(layout):
    return sorted((item.bbox() for item in (layout.region("poly") & layout.region("polyres")).each()),
                  key=lambda box: (box.bottom, box.left))


def test_threshold_ladder_bodies_are_counted_and_measured(drawn):
    folder, specs = drawn
    layout = Layout(folder / "gds" / "threshold_ladder.gds", "threshold_ladder")
    dbu = layout.layout.dbu
    found = bodies(layout)
    assert len(found) == 40
    assert {(round(box.width() * dbu, 3), round(box.height() * dbu, 3)) for box in found} == {(0.35, 2.375)}

    # Every head is at least Magic's 2.08 um past its body, under rpm, psdm and npc
    heads = layout.region("poly") - layout.region("polyres")
    resistor_heads = heads.interacting(layout.region("polyres"))
    assert resistor_heads.count() == 80
    assert all(round(item.bbox().height() * dbu, 3) >= ladder.HEAD for item in resistor_heads.each())
    poly = layout.region("poly").interacting(layout.region("polyres"))
    for layer in ("rpm", "psdm", "npc"):
        assert (poly - layout.region(layer)).is_empty()


@pytest.mark.parametrize("name", ["threshold_ladder", "sweep_lad_short", "sweep_lad_chain64",
                                  "sweep_lad_switch", "sweep_lad_w573"])
def test_drawn_units_between_nets_match_the_netlist(drawn, name):
    folder, specs = drawn
    spec = specs[name]
    layout = Layout(folder / "gds" / f"{name}.gds", name)
    heads, net_at = layout.nets()
    dbu = layout.layout.dbu

    # One edge for each drawn body between the nets of its two heads
    edges = []
    for body in (layout.region("poly") & layout.region("polyres")).each():
        ends = [net_at(item) for item in heads.interacting(db.Region(body)).each()]
        assert len(ends) == 2
        edges.append(tuple(ends))
        box = body.bbox()
        assert (round(box.width() * dbu, 3), round(box.height() * dbu, 3)) == (spec.unit.w, spec.unit.l)

    # The same counts along each chain as the netlist's
    schematic = [(fields[1], fields[2]) for fields in devices(spec)
                 if fields[4] == spec.model and not fields[0].startswith("xdummy_")]
    assert len(edges) == len(ladder.resistors(spec))
    drawn_rail = [pair for pair in edges if pair[0] == pair[1]]
    assert len(drawn_rail) == 2 * spec.dummies * len(spec.chains)
    for chain in spec.chains.values():
        ports = [net for net in (chain.bottom, *chain.taps, chain.top) if net in spec.ports]
        expected = units_between(schematic, chain.bottom)
        measured = units_between([pair for pair in edges if pair[0] != pair[1]], chain.bottom)
        for net in ports:
            if chain.switch and net == chain.top:
                continue
            assert measured[net] == expected[net], (chain.name, net)


def test_cell_files_stay_under_the_limit(drawn):
    folder, _ = drawn
    assert list((folder / "cells").glob("threshold_ladder*.gds"))
    assert tiler.oversized(folder / "cells") == []


def test_largest_description_draws_under_the_file_limit(tmp_path):
    folder = merged(tmp_path, {"largest": load_case("largest")})
    assert tiler.oversized(folder / "cells") == []
    assert tiler.check_file(folder / "gds" / "largest.gds") == []
    assert len(bodies(Layout(folder / "gds" / "largest.gds", "largest"))) == 4 * (64 + 4)


def test_switch_out_of_latchup_reach_is_not_drawn(tmp_path):
    # Only a description past the loader's limit can reach this.
    spec = load_case("switch_width_at_most")
    spec.chains["A"].switch.w = 13.0
    with pytest.raises(DrawError, match="switch_width_at_most: the switch's diffusion lies"):
        tiler.draw_all({spec.name: spec})
