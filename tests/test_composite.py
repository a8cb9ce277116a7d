# ----------------------------------------------------------------------
# test_composite.py: composite loading, netlist, placing and routing
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import yaml

import layouts
import loader_cases

from auctile import composite, drawing, loader, netlist, rules, tiler
from auctile.loader import LoadError

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests" / "cases" / "composite"
CELLS  = ROOT / "cells"
SWEEP  = ROOT / "tests" / "cases" / "sweep"
CONFIG = ROOT / "signoff" / "ramp_adc.toml"

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

# Refused by the file alone
REFUSED = {
    "garbled":              "yaml",
    "missing_rows":         "rows",
    "missing_instances":    "instances",
    "device_given":         "device",
    "ring_given":           "ring",
    "instances_empty":      "instances",
    "instances_list":       "instances",
    "instance_upper_name":  "instances.Upper",
    "instance_list":        "instances.upper",
    "instance_unknown_key": "instances.upper.ring",
    "instance_without_nets": "instances.upper.nets",
    "instance_without_cell": "instances.upper.cell",
    "cell_number":          "instances.upper.cell",
    "cell_upper":           "instances.upper.cell",
    "holds_itself":         "instances.upper.cell",
    "nets_empty":           "instances.upper.nets",
    "nets_list":            "instances.upper.nets",
    "net_lower_case":       "instances.upper.nets.INP",
    "net_number":           "instances.upper.nets.INP",
    "net_boolean":          "instances.upper.nets.OUTN",
    "net_name_long":        "instances.upper.nets.TAIL",
    "port_on_no_pin":       "ports",
    "dangling_net":         "instances.upper.nets.TAIL",
    "many_pins":            "instances",
    "rows_empty":           "rows",
    "rows_mapping":         "rows",
    "many_rows":            "rows",
    "row_empty":            "rows.2",
    "row_text":             "rows.1",
    "wide_row":             "rows.1",
    "row_unknown_instance": "rows.1",
    "row_number":           "rows.1",
    "in_two_rows":          "rows.2",
    "twice_in_row":         "rows.1",
    "in_no_row":            "rows",
    "apart_one_group":      "apart.1",
    "apart_text":           "apart",
    "apart_empty":          "apart",
    "apart_empty_group":    "apart.1.2",
    "apart_unknown_net":    "apart.1.2",
    "apart_both":           "apart.1.2",
    "spaced_text":          "spaced",
    "local_text":           "local",
    "local_unknown_net":    "local",
}

# Refused once every cell file is read
LINKED = {
    "unknown_cell":           "instances.upper.cell",
    "nest_substrate_split":   "instances.inner.nets.VSS",
    "missing_port":           "instances.upper.nets",
    "unknown_port":           "instances.upper.nets.BULK",
    "substrate_split":        "instances.second.nets.VSS",
    "crossed_nets":           "rows",
    "apart_shared":           "rows",
    "local_split":            "rows",
    "local_trunk":            "rows",
}

# blocked_pin holds sweep_cap_pair, whose signal sheet had no way out of
# its VSS frame before the strip through the frame's top side.
ACCEPTED = ["two_rows", "one_row", "rows_at_most", "row_at_most", "pins_at_most", "net_name_at_most",
            "single_pin_port", "nets_reordered", "shorted_ports", "blocked_pin", "wells_apart",
            "composite_in_composite", "apart_kept", "spaced_kept", "local_kept"]


def load_with_cells(stem):
    return loader.load_all(CELLS, SWEEP, CASES / f"{stem}.yaml")[stem]


def test_every_case_is_listed():
    loader_cases.listed(CASES, {**REFUSED, **LINKED}, ACCEPTED)


@pytest.mark.parametrize("stem, field", sorted(REFUSED.items()))
def test_case_refused(stem, field):
    loader_cases.refused(CASES, stem, field)


@pytest.mark.parametrize("stem, field", sorted(LINKED.items()))
def test_case_refused_once_every_file_is_read(stem, field):
    path = CASES / f"{stem}.yaml"
    assert loader.load(path).name == stem
    with pytest.raises(LoadError) as caught:
        loader.load_all(CELLS, SWEEP, path)
    assert (caught.value.path, caught.value.field) == (str(path), field)


@pytest.mark.parametrize("stem", sorted(ACCEPTED))
def test_case_accepted(stem):
    loader_cases.accepted(CASES, stem, "composite")
    spec = load_with_cells(stem)
    assert all(instance.spec is not None for instance in spec.instances.values())


def test_limits():
    assert len(loader.load(CASES / "rows_at_most.yaml").rows) == composite.MAX_ROWS
    assert len(loader.load(CASES / "row_at_most.yaml").rows[0]) == composite.MAX_ROW_INSTANCES
    assert len(loader.load(CASES / "pins_at_most.yaml").pins()) == composite.MAX_PINS
    assert max(len(net) for _, _, net in loader.load(CASES / "net_name_at_most.yaml").pins()) \
        == composite.MAX_NET_NAME


def linked_reason(stem):
    with pytest.raises(LoadError) as caught:
        loader.load_all(CELLS, SWEEP, CASES / f"{stem}.yaml")
    return caught.value.reason


def test_refusals_name_what_is_wrong():
    assert "'TAILP'" in loader_cases.reason(CASES, "dangling_net")
    assert "dangle" in loader_cases.reason(CASES, "dangling_net")
    assert "'OUT' is on no instance pin" in loader_cases.reason(CASES, "port_on_no_pin")
    assert "row 1" in loader_cases.reason(CASES, "in_two_rows")
    assert "'lower' is in no row" in loader_cases.reason(CASES, "in_no_row")
    assert "at most 128" in loader_cases.reason(CASES, "many_pins")
    assert "itself" in loader_cases.reason(CASES, "holds_itself")
    assert "'pair_q' is not a described cell" in linked_reason("unknown_cell")
    assert "'VSSX' is not 'VSS'" in linked_reason("nest_substrate_split")
    assert "port 'VDD' of pair_p" in linked_reason("missing_port")
    assert "'BULK' is not a port of pair_p" in linked_reason("unknown_port")
    assert "substrate" in linked_reason("substrate_split")
    assert any(names in linked_reason("crossed_nets") for names in ("nets X and Y", "nets Y and X"))


def test_instances_follow_the_rows_top_first():
    spec = loader.load(CASES / "two_rows.yaml")
    assert spec.rows == [["upper"], ["lower"]]
    assert list(spec.instances) == ["upper", "lower"]
    assert (spec.ring, spec.rail, spec.device) == ("", "", "")


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_instance_lines_follow_the_sub_cell_port_order():
    spec = load_with_cells("nets_reordered")
    assert composite.netlist_lines(spec) == [
        "xupper INP INN DN TAILP DP VDD pair_p",
        "xlower INP INN DN TAILN DP VSS pair_n",
    ]


def test_subckt_of_a_composite():
    text = netlist.subckt(load_with_cells("two_rows"))
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt two_rows INP INN DN DP TAILN TAILP VDD VSS",
        "xupper INP INN DN TAILP DP VDD pair_p",
        "xlower INP INN DN TAILN DP VSS pair_n",
        ".ends two_rows",
    ]
    assert " m=" not in text
    assert "Generated by auctile" in text


def test_a_composite_loaded_alone_has_no_netlist():
    spec = loader.load(CASES / "two_rows.yaml")
    with pytest.raises(drawing.DrawError, match="two_rows: instance upper is not linked to pair_p"):
        composite.netlist_lines(spec)


SWEEP_COMPOSITES = sorted(path.stem for path in SWEEP.glob("sweep_*.yaml")
                          if yaml.safe_load(path.read_text())["primitive"] == "composite")


@pytest.mark.parametrize("name", SWEEP_COMPOSITES)
def test_committed_sweep_netlists_are_current(name):
    spec = loader.load_all(SWEEP)[name]
    assert (ROOT / "netlist" / f"{name}.spice").read_text() == netlist.subckt(spec)


def test_sweep_composites_reach_each_limit():
    specs = loader.load_all(SWEEP)
    assert len(specs["sweep_comp_rows8"].rows) == composite.MAX_ROWS
    assert len(specs["sweep_comp_wide8"].rows[0]) == composite.MAX_ROW_INSTANCES
    pins = specs["sweep_comp_pins128"].pins()
    assert len(pins) == composite.MAX_PINS
    assert max(len(net) for _, _, net in pins) == composite.MAX_NET_NAME


def test_every_sweep_composite_is_signed_off():
    listed = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    assert len(SWEEP_COMPOSITES) >= 14
    assert set(SWEEP_COMPOSITES) <= set(listed)


# ----------------------------------------------------------------------
# Escapes
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep_lib():
    specs = loader.load_all(SWEEP)
    return tiler.draw_all(specs), specs


def test_pins_escape_where_nothing_blocks_them(sweep_lib):
    lib, specs = sweep_lib
    pins, _ = composite.pins_of(lib, specs["sweep_w042"])
    assert sorted(pins) == sorted(specs["sweep_w042"].ports)
    assert all(pin.layer == "met3" and pin.up and pin.down for found in pins.values() for pin in found)
    pins, _ = composite.pins_of(lib, specs["sweep_cap_w2"])
    assert [pin.layer for pin in pins["TOP"]] == ["met4"]


def test_a_signal_sheet_escapes_up_its_strip(sweep_lib):
    # The signal bottom sheet of a MIM array sits inside the met3 frame on
    # VSS, so its label is on the strip through the frame's top side, and
    # the frame's label sits below the sheet.
    lib, specs = sweep_lib
    pins, _ = composite.pins_of(lib, specs["sweep_cap_pair"])
    assert [(pin.up, pin.down) for pin in pins["IN"]] == [(True, False)]
    assert [(pin.up, pin.down) for pin in pins["VSS"]] == [(False, True)]
    signal = [spec for spec in specs.values() if spec.primitive == "cap_array" and spec.bottom != spec.rail]
    assert len(signal) >= 4
    for spec in signal:
        pins, _ = composite.pins_of(lib, spec)
        assert [(pin.layer, pin.up) for pin in pins[spec.bottom]] == [("met3", True)], spec.name


def test_the_strip_lands_apart_from_the_left_bus(sweep_lib):
    lib, specs = sweep_lib
    for name in ("sweep_cap_pair", "sweep_cap_coupling"):
        spec = specs[name]
        pins, _ = composite.pins_of(lib, spec)
        strip = pins[spec.bottom][0]
        bus = pins[next(iter(spec.groups.values())).top][0]
        assert bus.x - strip.x >= composite.dbu(composite.PITCH), name


def blocked(real, cell, port):
    """pins_of with one port's escapes taken away, as a cell with a blocked pin."""
    def pins_of(lib, sub):
        pins, box = real(lib, sub)
        if sub.name == cell:
            for pin in pins[port]:
                pin.up = pin.down = False
        return pins, box
    return pins_of


def test_a_blocked_pin_is_refused_once_every_file_is_read(monkeypatch):
    monkeypatch.setattr(composite, "pins_of", blocked(composite.pins_of, "sweep_cap_pair", "IN"))
    path = CASES / "blocked_pin.yaml"
    with pytest.raises(LoadError) as caught:
        loader.load_all(CELLS, SWEEP / "sweep_cap_pair.yaml", path)
    assert (caught.value.path, caught.value.field) == (str(path), "instances.caps.nets.IN")
    assert "port IN" in caught.value.reason
    assert "no stub up or down" in caught.value.reason


def test_a_blocked_pin_is_refused_when_drawn(monkeypatch):
    cells = loader.load_all(CELLS, SWEEP)
    spec = loader.load(CASES / "blocked_pin.yaml")
    for instance in spec.instances.values():
        instance.spec = cells[instance.cell]
    monkeypatch.setattr(composite, "pins_of", blocked(composite.pins_of, "sweep_cap_pair", "IN"))
    with pytest.raises(drawing.DrawError, match=r"blocked_pin: instance caps, port IN: the met3 pin"):
        composite.draw(drawing.Library(), spec)


def test_signal_sheets_join_their_gates_from_below(sweep_lib):
    lib, specs = sweep_lib
    spec = specs["sweep_comp_cap_signal"]
    assert {instance.cell for instance in spec.instances.values()} >= {"sweep_cap_pair", "sweep_cap_coupling"}
    layout = composite.plan(lib, spec)
    stubs = {(stub.instance, stub.port): stub for stub in layout.stubs}
    for sheet, gate in ((("coupling", "X"), ("pair", "INP")), (("caps", "IN"), ("pair", "INN"))):
        assert (stubs[sheet].layer, stubs[sheet].channel, stubs[sheet].rising) == ("met3", 1, True)
        assert stubs[sheet].net == stubs[gate].net
        assert (stubs[gate].channel, stubs[gate].rising) == (1, False)


def test_up_is_taken_unless_the_net_already_uses_the_channel_below(sweep_lib):
    lib, specs = sweep_lib
    layout = composite.plan(lib, specs["sweep_comp_two_rows"])
    sides = {(stub.instance, stub.port): (stub.channel, stub.rising) for stub in layout.stubs}
    assert sides[("pair", "OUTN")] == (1, True)
    assert sides[("load", "VBP")] == (1, False)
    assert sides[("load", "VDD")] == (2, True)


def test_landings_closer_than_a_wire_and_a_space_are_refused(sweep_lib, monkeypatch):
    lib, specs = sweep_lib
    spec = specs["sweep_comp_chain"]
    real = composite.pins_of

    def crowded(lib, sub):
        pins, box = real(lib, sub)
        if sub.name == "sweep_w131":
            pins["IOUT"][0].x = pins["VBP"][0].x + composite.dbu(0.75)
        return pins, box

    monkeypatch.setattr(composite, "pins_of", crowded)
    with pytest.raises(composite.PlanError, match=r"landings of bias.VBP \(VBP\) and bias.IOUT \(IB\) "
                                                  r"lie 0.750 um apart") as caught:
        composite.plan(lib, spec)
    assert caught.value.field == "rows.1"


# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

SPEC = type("Spec", (), {"name": "cell"})()


def test_track_order_follows_the_constraint_graph():
    # Overlapping spans without constraints go by their left ends.
    assert composite.order_tracks(SPEC, 1, [("A", 0), ("B", 500), ("A", 3000), ("B", 4000)], []) \
        == [["A"], ["B"]]
    # B rises under A's falling vertical, so B takes the lower track.
    assert composite.order_tracks(SPEC, 1, [("B", 0)], [("A", 100)]) == [["B"], ["A"]]
    # A chain of three: C under B under A
    rising = [("C", 0), ("B", 2000)]
    falling = [("B", 300), ("A", 2200)]
    assert composite.order_tracks(SPEC, 1, rising, falling) == [["C"], ["B"], ["A"]]


def test_verticals_a_wire_and_a_space_apart_need_no_order():
    apart = composite.dbu(composite.WIRE + composite.MET2_SPACE)
    long = composite.dbu(5)
    far = long + composite.dbu(2)
    assert composite.order_tracks(SPEC, 1, [("B", apart), ("B", far)], [("A", 0), ("A", long)]) \
        == [["A"], ["B"]]
    assert composite.order_tracks(SPEC, 1, [("B", apart - 5), ("B", far)], [("A", 0), ("A", long)]) \
        == [["B"], ["A"]]


def test_one_net_from_both_sides_needs_no_order():
    assert composite.order_tracks(SPEC, 1, [("A", 0)], [("A", 0)]) == [["A"]]


def spans_apart(gap):
    """Two nets of two pins each whose met3 spans lie gap dbu apart."""
    half = composite.dbu(composite.WIRE) // 2
    first = [("A", 0), ("A", 2000)]
    start = 2000 + half + gap + half
    return first + [("B", start), ("B", start + 2000)]


def test_nets_a_space_apart_share_a_track():
    space = composite.dbu(composite.SPACE["met3"])
    assert composite.order_tracks(SPEC, 1, spans_apart(space), []) == [["A", "B"]]
    assert composite.order_tracks(SPEC, 1, spans_apart(space - 5), []) == [["A"], ["B"]]


def test_a_track_is_shared_in_either_order_of_the_nets():
    space = composite.dbu(composite.SPACE["met3"])
    pins = spans_apart(space)
    swapped = [({"A": "B", "B": "A"}[net], x) for net, x in pins]
    assert composite.order_tracks(SPEC, 1, swapped, []) == [["B", "A"]]
    assert composite.order_tracks(SPEC, 1, list(reversed(pins)), []) == [["A", "B"]]


def test_a_short_net_keeps_the_met3_of_one_pin():
    # One pin's track is MIN_TRACK long, so a pin 0.8 um away overlaps it.
    assert composite.order_tracks(SPEC, 1, [("A", 0), ("B", composite.dbu(0.8))], []) == [["A"], ["B"]]
    assert composite.order_tracks(SPEC, 1, [("A", 0), ("B", composite.dbu(1.4))], []) == [["A"], ["B"]]
    assert composite.order_tracks(SPEC, 1, [("A", 0), ("B", composite.dbu(1.42))], []) == [["A", "B"]]


def test_a_constraint_keeps_nets_off_one_track():
    # B's falling vertical meets A's rising one, so A lies lower even where
    # C could share A's track.
    rising = [("A", 0), ("C", composite.dbu(4))]
    falling = [("B", 100), ("B", composite.dbu(2))]
    assert composite.order_tracks(SPEC, 1, rising, falling) == [["A", "C"], ["B"]]


def test_a_trunk_widens_the_span_of_its_net():
    trunks = {"A": -composite.dbu(3)}
    assert composite.order_tracks(SPEC, 1, [("A", composite.dbu(10)), ("B", 0)], [], trunks=trunks) \
        == [["A"], ["B"]]
    assert composite.order_tracks(SPEC, 1, [("A", composite.dbu(10)), ("B", 0)], []) == [["B", "A"]]


def test_a_cycle_of_two_nets_is_refused():
    with pytest.raises(composite.PlanError, match=r"cell: the channel between rows.1 and rows.2: "
                                                  r"the tracks of nets X and Y cannot be ordered") as caught:
        composite.order_tracks(SPEC, 1, [("X", 0), ("Y", 800)], [("Y", 0), ("X", 800)], 2)
    assert caught.value.field == "rows"


def test_a_cycle_of_three_nets_is_refused():
    rising = [("X", 0), ("Y", 2000), ("Z", 4000)]
    falling = [("Z", 0), ("X", 2000), ("Y", 4000)]
    with pytest.raises(composite.PlanError, match=r"the channel below rows.3: the tracks of nets X, Y and Z cannot be ordered"):
        composite.order_tracks(SPEC, 0, rising, falling, 3)


def test_nets_kept_apart_lie_in_different_channels():
    spec = load_with_cells("apart_kept")
    assert spec.apart == ((("TAILN",), ("TAILP",)),)
    layout = composite.plan(composite.scratch(loader.load_all(CELLS)), spec)
    channels = {net: number for number, channel in enumerate(layout.channels) for net in channel.track_y}
    assert channels["TAILN"] != channels["TAILP"]
    assert "carries DN and DP, which apart keeps out of one channel" in linked_reason("apart_shared")
    assert load_with_cells("two_rows").apart == ()


def test_a_local_net_stays_in_one_channel_without_a_trunk():
    spec = load_with_cells("local_kept")
    assert spec.local == ("MIR",)
    layout = composite.plan(composite.scratch(loader.load_all(CELLS, SWEEP)), spec)
    assert sum("MIR" in channel.track_y for channel in layout.channels) == 1
    assert "MIR" not in layout.trunks
    assert "VSS runs in the channel between rows.2 and rows.3 and the channel above rows.1, and local " \
           "keeps it in one channel" in linked_reason("local_split")
    assert "so its port needs a trunk, which local rules out" in linked_reason("local_trunk")


def test_spaced_nets_run_on_no_neighbouring_tracks():
    spec = load_with_cells("spaced_kept")
    layout = composite.plan(composite.scratch(loader.load_all(CELLS)), spec)
    channel = next(item for item in layout.channels if "DN" in item.track_y)
    gap = abs(channel.track_y["DN"] - channel.track_y["DP"])
    assert gap >= 2 * composite.dbu(composite.PITCH)


SPACED = ((("A",), ("B",)),)


def test_a_spaced_net_waits_for_a_later_track():
    pins = [("A", 0), ("A", 3000), ("C", 1000), ("C", 4000), ("B", 500), ("B", 2500)]
    assert composite.order_tracks(SPEC, 1, pins, []) == [["A"], ["B"], ["C"]]
    assert composite.order_tracks(SPEC, 1, pins, [], spaced=SPACED) == [["A"], ["C"], ["B"]]


def test_a_track_is_left_empty_between_spaced_nets():
    pins = [("A", 0), ("A", 3000), ("B", 500), ("B", 2500)]
    assert composite.order_tracks(SPEC, 1, pins, [], spaced=SPACED) == [["A"], [], ["B"]]
    swapped = [({"A": "B", "B": "A"}[net], x) for net, x in pins]
    assert composite.order_tracks(SPEC, 1, swapped, [], spaced=SPACED) == [["B"], [], ["A"]]


def test_spaced_nets_that_do_not_overlap_may_be_neighbours():
    pins = [("A", 0), ("A", 1000), ("C", 500), ("C", 6000), ("B", 4000), ("B", 5000)]
    assert composite.order_tracks(SPEC, 1, pins, [], spaced=SPACED) == [["A", "B"], ["C"]]


def test_trunks_of_a_pair_keep_a_slot_between_them():
    assert composite.trunk_order(["A", "B", "C"], SPACED) == ["A", "C", "B"]
    assert composite.trunk_order(["B", "A", "C"], SPACED) == ["B", "C", "A"]
    assert composite.trunk_order(["A", "B"], SPACED) == ["A", None, "B"]
    assert composite.trunk_order(["A", "B"], ()) == ["A", "B"]


def test_the_input_comparator_keeps_its_floating_nodes_apart():
    spec = loader.load_all(CELLS)["input_comparator"]
    floating, swinging = spec.apart[0]
    assert set(floating) == {"X", "REF"}
    assert {"O1", "O2", "CMP", "P2", "N1", "N3"} <= set(swinging)
    kicked, clocks = spec.spaced[0]
    assert {"O1", "O2", "VAZ", "IREF"} <= set(kicked) and {"P2", "N1", "N3", "PHI2", "CMP"} <= set(clocks)
    assert set(spec.local) == {"O1", "O2"}


def test_only_p_tap_rails_must_agree():
    spec = load_with_cells("wells_apart")
    rails = {instance.nets[instance.spec.rail] for instance in spec.instances.values()}
    assert {instance.spec.ring for instance in spec.instances.values()} == {"nwell"}
    assert rails == {"VDD", "BOOT"}
    assert spec.substrate == ""
    assert "substrate" in linked_reason("substrate_split")


# ----------------------------------------------------------------------
# Nesting
# ----------------------------------------------------------------------

def test_a_composite_reports_its_p_tap_rail():
    specs = loader.load_all(SWEEP)
    assert specs["sweep_comp_two_rows"].substrate == "VSS"
    assert specs["sweep_nest_deep"].substrate == "VSS"
    assert composite.substrate_port(specs["sweep_nest_two"]) == "VSS"
    assert composite.substrate_port(specs["sweep_w042"]) == "VSS"
    assert composite.substrate_port(specs["sweep_w131"]) is None


def test_a_parent_that_sorts_first_links_after_its_sub_composite():
    assert "sweep_a_nest" < "sweep_comp_row"
    specs = loader.load_all(SWEEP)
    order, cycle = composite.link_order(specs)
    assert cycle is None
    assert order.index("sweep_a_nest") > order.index("sweep_comp_row")
    assert order.index("sweep_nest_deep") > order.index("sweep_nest_two") > order.index("sweep_comp_two_rows")
    assert specs["sweep_a_nest"].instances["pairs"].spec is specs["sweep_comp_row"]
    draw = tiler.draw_order(specs)
    assert draw.index("sweep_a_nest") > draw.index("sweep_comp_row")


def folder_refusal(folder):
    """The file, field and reason of the refusal of a case folder loaded with the design's cells."""
    with pytest.raises(LoadError) as caught:
        loader.load_all(CELLS, CASES / folder)
    return caught.value.path, caught.value.field, caught.value.reason


def test_a_cycle_of_composites_is_refused():
    path, field, reason = folder_refusal("cycle")
    assert (path, field) == (str(CASES / "cycle" / "cycle_first.yaml"), "instances.second.cell")
    assert "cycle_first -> cycle_second -> cycle_first" in reason


def test_a_substrate_net_that_is_no_port_is_refused():
    path, field, reason = folder_refusal("inner_substrate")
    assert (path, field) == (str(CASES / "inner_substrate" / "inner_inner.yaml"), "ports")
    assert "'GND', the rail of the p-tap rings of left, must be a port" in reason


def test_a_sub_composite_lands_on_its_edge_pins(sweep_lib):
    lib, specs = sweep_lib
    spec = specs["sweep_nest_two"]
    pins, box = composite.pins_of(lib, specs["sweep_comp_two_rows"])
    assert sorted(pins) == sorted(specs["sweep_comp_two_rows"].ports)
    for port, found in pins.items():
        assert len(found) == 1, port
        pin = found[0]
        assert pin.layer == "met3"
        assert (pin.up and box.top - pin.y < composite.dbu(composite.PAD_LENGTH)) or \
               (pin.down and pin.y - box.bottom < composite.dbu(composite.PAD_LENGTH)), port
    layout = composite.plan(lib, spec)
    assert {stub.instance for stub in layout.stubs} == {"amplifier", "chain"}


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("composite")
    lib, specs, names = layouts.drawn(folder, SWEEP, lambda name, spec: spec.primitive == "composite")
    return folder, lib, specs, names


def region(lib, cell, layer, recursive=True):
    index = lib.layers[layer]
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes).merged()


def test_sub_cells_are_drawn_before_the_composite():
    specs = loader.load_all(CELLS, CASES / "one_row.yaml")
    order = tiler.draw_order(specs)
    assert order.index("one_row") > max(order.index("pair_n"), order.index("pair_p"))
    assert "one_row" < "pair_n"


def test_a_composite_drawn_alone_draws_its_sub_cells():
    lib = tiler.draw_all({"two_rows": load_with_cells("two_rows")})
    assert lib.layout.has_cell("pair_n") and lib.layout.has_cell("pair_p")
    assert len(list(lib.layout.cell("two_rows").each_inst())) >= 2


def test_composite_files_are_small_and_merged_whole(built):
    folder, _, _, names = built
    assert tiler.oversized(folder / "cells") == []
    for name in names:
        assert tiler.check_file(folder / "gds" / f"{name}.gds") == []


def test_rows_are_bottom_aligned_with_the_gap(built):
    _, lib, specs, _ = built
    top = lib.layout.cell("sweep_comp_wide8")
    boxes = sorted((instance.bbox() for instance in top.each_inst()
                    if lib.layout.cell(instance.cell_index).name in specs), key=lambda box: box.left)
    assert len(boxes) == 8
    assert len({box.bottom for box in boxes}) == 1

    # Each gap is the rules' least for its pair of neighbours.
    spec = specs["sweep_comp_wide8"]
    cells = [spec.instances[name].cell for name in spec.rows[0]]
    margins = {cell: composite.margins_of(lib, specs[cell], composite.pins_of(lib, specs[cell])[0])
               for cell in cells}
    gaps = [right.left - left.right for left, right in zip(boxes, boxes[1:])]
    assert gaps == [composite.rule_gap(margins[left]["right"], margins[right]["left"])
                    for left, right in zip(cells, cells[1:])]
    # A ring's tap lies 0.125 um inside its implant, so a p-tap ring keeps
    # the 0.34 um of a tap from the next n-well, and two p-tap rings the
    # 0.38 um between their implants.
    assert set(gaps) == {composite.dbu(0.34) - composite.dbu(rules.IMPLANT_ENCLOSE), composite.dbu(0.38)}


def test_the_gap_follows_the_nearest_shapes_of_each_layer():
    nwell = {"nwell": 0}
    assert composite.rule_gap(nwell, nwell) == composite.dbu(1.27)
    assert composite.rule_gap({"nwell": 500}, {"nwell": 770}) == 0
    assert composite.rule_gap({"nwell": 500}, {"nwell": 765}) == 5
    # A tap against a well asks 0.34 um, in either order.
    assert composite.rule_gap({"difftap": 125}, nwell) == composite.dbu(0.34) - 125
    assert composite.rule_gap(nwell, {"difftap": 125}) == composite.dbu(0.34) - 125
    # A MIM bottom plate keeps 1.34 um from other met3 on either side.
    assert composite.rule_gap({"plate": 1000, "met3": 1000}, {"met3": 0}) == composite.dbu(0.34)
    assert composite.rule_gap({"met3": 0}, {"plate": 1000, "met3": 1000}) == composite.dbu(0.34)
    # A layer of no rule keeps the widest spacing from itself.
    assert composite.rule_gap({"81/4": 0}, {"81/4": 0}) == composite.dbu(composite.WIDEST_RULE)
    assert composite.rule_gap({}, {}) == 0


def test_a_gap_is_rounded_up_to_the_grid():
    assert composite.rule_gap({"li": 1}, {"li": 0}) == composite.dbu(0.17)
    assert composite.rule_gap({"li": 0}, {"li": 2}) == composite.dbu(0.17)


def test_the_composite_draws_no_device(built):
    _, lib, specs, names = built
    for name in names:
        top = lib.layout.cell(name)
        skip = [lib.layout.cell(instance.cell).cell_index() for instance in specs[name].instances.values()]
        for layer in ("diff", "tap", "poly", "capm", "nwell", "nsdm", "psdm"):
            shapes = top.begin_shapes_rec(lib.layers[layer])
            shapes.unselect_cells(skip)
            assert db.Region(shapes).is_empty(), (name, layer)


def test_wells_on_different_nets_keep_their_spacing(built):
    # nwell.2a asks 1.27 um between wells, which the instance gap keeps.
    _, lib, specs, _ = built
    spec = specs["sweep_comp_well"]
    rails = {name: instance.nets[instance.spec.rail] for name, instance in spec.instances.items()
             if instance.spec.ring == "nwell"}
    assert rails == {"boost": "TOP", "ppair": "VDD"}
    wells = region(lib, lib.layout.cell("sweep_comp_well"), "nwell")
    assert wells.count() == 2
    assert wells.space_check(composite.dbu(1.27)).is_empty()
    assert not wells.space_check(composite.dbu(1.27) + 1).is_empty()


def test_every_port_is_labelled_once_on_a_pin_at_an_edge(built):
    _, lib, specs, names = built
    for name in names:
        top = lib.layout.cell(name)
        texts = [shape.text for shape in top.shapes(lib.layers["met3_label"]).each()]
        labels = {text.string: text for text in texts}
        assert len(texts) == len(labels), name
        assert sorted(labels) == sorted(specs[name].ports), name
        met3 = region(lib, top, "met3", recursive=False)
        box = top.bbox()
        reach = composite.dbu(composite.PAD_LENGTH)
        for text in labels.values():
            point = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            assert not met3.interacting(point).is_empty(), (name, text.string)
            assert box.top - text.y < reach or text.y - box.bottom < reach, (name, text.string)


def test_a_channel_without_met4_has_no_via3_step(built):
    _, lib, specs, _ = built
    for name, expected in (("sweep_comp_cap", {"via3_rise", "via3_fall"}), ("sweep_comp_two_rows", set())):
        layout = composite.plan(lib, specs[name])
        steps = {level for channel in layout.channels for level in channel.levels if level.startswith("via3")}
        assert steps == expected, name
    layout = composite.plan(lib, specs["sweep_comp_two_rows"])
    channel = layout.channels[1]
    half = composite.dbu(composite.WIRE) // 2
    row_bottom = layout.places["load"][1] + lib.layout.cell("sweep_w131").bbox().bottom
    assert channel.levels["via2_fall"] + half <= row_bottom


def test_landings_keep_the_rules_from_the_row():
    cell = type("Cell", (), {"cell": "short"})()
    tall = type("Cell", (), {"cell": "tall"})()
    spec = type("Spec", (), {"instances": {"short": cell, "tall": tall}})()
    boxes = {"short": db.Box(0, 0, 1000, 1000), "tall": db.Box(0, 0, 1000, 3000)}
    margins = {"short": {"top": {"met3": 100, "met2": 0}, "bottom": {"met3": 100}},
               "tall": {"top": {"met2": 200}, "bottom": {"met2": 200}}}
    pads = {"met2": 0, "met3": 0}
    # The short cell's metal lies 2 um below the row's top, so the tall
    # one's met2 sets the clearance.
    assert composite.edge_clear(spec, ["short", "tall"], boxes, margins, "top", pads) == composite.dbu(0.28) - 200
    assert composite.edge_clear(spec, ["tall", "short"], boxes, margins, "top", pads) == composite.dbu(0.28) - 200
    # Rows are bottom-aligned, so the short cell's met3 sets it below.
    assert composite.edge_clear(spec, ["short", "tall"], boxes, margins, "bottom", pads) == composite.dbu(0.4) - 100
    assert composite.edge_clear(spec, None, boxes, margins, "bottom", pads) == 0


def test_nested_layouts_merge_whole_and_hold_every_level(built):
    folder, lib, specs, names = built
    assert {"sweep_nest_two", "sweep_nest_deep", "sweep_a_nest", "sweep_nest_cap"} <= set(names)
    merged = db.Layout()
    merged.read(str(folder / "gds" / "sweep_nest_deep.gds"))
    held = {cell.name for cell in merged.each_cell()}
    assert {"sweep_nest_deep", "sweep_nest_two", "sweep_comp_two_rows", "sweep_comp_chain",
            "sweep_w042", "sweep_w131", "sweep_chain_bare"} <= held


def test_a_net_in_two_channels_gets_a_trunk(built):
    _, lib, specs, _ = built
    spec = specs["sweep_comp_three_rows"]
    layout = composite.plan(lib, spec)
    used = sorted(channel.number for channel in layout.channels if "VSS" in channel.track_y)
    assert used == [1, 3]
    assert "VSS" in layout.trunks
    x = layout.trunks["VSS"]
    assert x < 0

    # The trunk's met2 spans both tracks, and each track reaches it.
    top = lib.layout.cell(spec.name)
    met2 = region(lib, top, "met2")
    met3 = region(lib, top, "met3", recursive=False)
    via2 = region(lib, top, "via2")
    levels = [layout.channels[number].track_y["VSS"] for number in used]
    trunk = met2.interacting(db.Region(db.Box(x - 1, levels[0] - 1, x + 1, levels[0] + 1)))
    assert trunk.count() == 1
    assert trunk.bbox().bottom < levels[0] and trunk.bbox().top > levels[1]
    for level in levels:
        spot = db.Region(db.Box(x - 1, level - 1, x + 1, level + 1))
        assert not met3.interacting(spot).is_empty()
        assert not via2.interacting(spot).is_empty()


def test_a_net_in_three_channels_gets_one_trunk(built):
    _, lib, specs, _ = built
    layout = composite.plan(lib, specs["sweep_comp_rows8"])
    channels = {net: [channel.number for channel in layout.channels if net in channel.track_y]
                for net in ("INP", "VSS", "VDD")}
    assert channels == {"INP": [1, 3, 5, 7], "VSS": [1, 3, 5, 7], "VDD": [2, 4, 6, 8]}
    assert set(layout.trunks) >= {"INP", "VSS", "VDD"}
    assert len(set(layout.trunks.values())) == len(layout.trunks)


def test_a_signal_sheet_stub_meets_its_strip_clear_of_the_frame(built):
    _, lib, specs, _ = built
    spec = specs["sweep_comp_cap_signal"]
    layout = composite.plan(lib, spec)
    top = lib.layout.cell(spec.name)
    metal = region(lib, top, "met3")
    space = composite.dbu(composite.SPACE["met3"])
    for instance, port in (("coupling", "X"), ("caps", "IN")):
        stub = next(item for item in layout.stubs if (item.instance, item.port) == (instance, port))
        landing = layout.channels[stub.channel].levels["via2_rise"]

        # One met3 piece from the strip's label to the via2 landing
        joined = metal.interacting(db.Region(db.Box(stub.x - 1, stub.y - 1, stub.x + 1, stub.y + 1)))
        assert joined.count() == 1
        assert joined.interacting(db.Region(db.Box(stub.x - 1, landing - 1, stub.x + 1, landing + 1))).count() == 1
        assert joined.separation_check(metal.not_interacting(joined), space).is_empty()


def test_met4_pins_land_from_both_sides(built):
    _, lib, specs, _ = built
    layout = composite.plan(lib, specs["sweep_comp_cap"])
    met4 = {(stub.instance, stub.rising) for stub in layout.stubs if stub.layer == "met4"}
    assert met4 == {("input", True), ("output", False)}


def test_largest_composite_stays_under_the_file_limit(tmp_path):
    # Worst case per pin: MIM arrays with a met4 pin each, every top net a
    # port of the longest name on every second row, so in three channels
    # with a trunk.
    rows = composite.MAX_PINS // 2 // composite.MAX_ROW_INSTANCES
    instances = {}
    for row in range(rows):
        for column in range(composite.MAX_ROW_INSTANCES):
            net = f"T{(row % 2) * 100 + column:0{composite.MAX_NET_NAME - 1}d}"
            instances[f"c{row}_{column}"] = {"cell": "sweep_cap_w2", "nets": {"TOP": net, "VSS": "VSS"}}
    ports = sorted({body["nets"]["TOP"] for body in instances.values()}) + ["VSS"]
    names = list(instances)
    text = {"cell": "largest", "about": "Largest composite", "primitive": "composite", "ports": ports,
            "instances": instances,
            "rows": [names[start:start + composite.MAX_ROW_INSTANCES]
                     for start in range(0, len(names), composite.MAX_ROW_INSTANCES)]}
    (tmp_path / "largest.yaml").write_text(yaml.safe_dump(text, sort_keys=False))
    specs = loader.load_all(SWEEP, tmp_path / "largest.yaml")
    assert len(specs["largest"].pins()) == composite.MAX_PINS
    lib = tiler.draw_all({name: specs[name] for name in ("largest", "sweep_cap_w2")})
    tiler.write_cells(lib, tmp_path / "cells")
    assert (tmp_path / "cells" / "largest.gds").stat().st_size > tiler.LIMIT_BYTES // 2
    assert tiler.oversized(tmp_path / "cells") == []


def test_every_vertex_is_on_the_grid(built):
    _, lib, _, names = built
    step = round(rules.GRID / rules.DBU)
    for name in names:
        top = lib.layout.cell(name)
        for index in lib.layout.layer_indexes():
            assert db.Region(top.shapes(index)).grid_check(step, step).is_empty(), name
