# ----------------------------------------------------------------------
# test_cap_array.py: MIM array loading, netlist and drawing
# ----------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import loader_cases

from auctile import cap_array, loader, netlist, tiler

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SWEEP = ROOT / "tests" / "cases" / "sweep"
CASES = ROOT / "tests" / "cases" / "cap_array"
CONFIG = ROOT / "signoff" / "ramp_adc.toml"

CAPM  = (89, 44)
MET3  = (70, 20)
VIA2  = (69, 44)
TAP   = (65, 44)
LABEL = (70, 5)

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

REFUSED = {
    "garbled":             "yaml",
    "mos_device":          "device",
    "top_is_bottom":       "groups.A.top",
    "unknown_net":         "groups.A.bottom",
    "unused_port":         "ports",
    "nwell_ring":          "ring",
    "vdd_rail":            "rail",
    "off_grid":            "unit.w",
    "narrow_width":        "unit.w",
    "short_length":        "unit.l",
    "wide_width":          "unit.w",
    "long_length":         "unit.l",
    "string_width":        "unit.w",
    "nan_width":           "unit.w",
    "unit_fingers":        "unit.fingers",
    "missing_unit":        "unit",
    "source_key":          "source",
    "long_row":            "pattern",
    "tall_map":            "pattern",
    "no_dummies":          "dummies",
    "many_dummies":        "dummies",
    "bool_dummies":        "dummies",
    "many_groups":         "groups",
    "not_common_centroid": "pattern",
    "count_mismatch":      "pattern",
    "no_units":            "groups.A.units",
    "group_name":          "groups.AB",
    "group_drain":         "groups.A.drain",
    "two_bottoms":         "groups.B.bottom",
    "shared_top":          "groups.B.top",
    "top_on_rail":         "groups.A.top",
    "signal_hole":         "pattern",
    "no_tie_side":         "pattern",
}

ACCEPTED = ["width_at_least", "width_at_most", "row_at_most", "rows_at_most", "dummies_at_most",
            "groups_at_most", "map_dummy", "named_abba", "signal_bottom"]


def test_every_case_is_listed():
    loader_cases.listed(CASES, REFUSED, ACCEPTED)


@pytest.mark.parametrize("stem, field", sorted(REFUSED.items()))
def test_case_refused(stem, field):
    loader_cases.refused(CASES, stem, field)


@pytest.mark.parametrize("stem", ACCEPTED)
def test_case_accepted(stem):
    loader_cases.accepted(CASES, stem, "cap_array")


def reason(stem):
    return loader_cases.reason(CASES, stem)


def test_reasons_name_what_is_wrong():
    assert "cap_mim_m3_1" in reason("mos_device")
    assert "short every unit" in reason("top_is_bottom")
    assert "'OUT'" in reason("unused_port")
    assert "group A" in reason("two_bottoms")
    assert "group A" in reason("shared_top")
    assert "VSS" in reason("signal_hole")
    assert "row 4" in reason("no_tie_side")
    assert str(cap_array.MAX_COLUMNS) in reason("long_row")
    assert str(cap_array.MAX_ROWS) in reason("tall_map")


def test_limits():
    assert loader.load(CASES / "width_at_least.yaml").unit.w == cap_array.MIN_SIDE
    assert loader.load(CASES / "width_at_least.yaml").unit.l == cap_array.MIN_SIDE
    assert loader.load(CASES / "width_at_most.yaml").unit.w == cap_array.MAX_SIDE
    assert loader.load(CASES / "width_at_most.yaml").unit.l == cap_array.MAX_SIDE
    assert len(loader.load(CASES / "row_at_most.yaml").pattern[0]) == cap_array.MAX_COLUMNS
    assert len(loader.load(CASES / "rows_at_most.yaml").pattern) == cap_array.MAX_ROWS
    assert loader.load(CASES / "dummies_at_most.yaml").dummies == cap_array.MAX_DUMMIES
    assert len(loader.load(CASES / "groups_at_most.yaml").groups) == cap_array.MAX_GROUPS


def test_gap_holds_the_rules():
    assert cap_array.GAP - 2 * cap_array.MET3_CAPM_ENC >= cap_array.PLATE_SPACE
    assert cap_array.GAP - cap_array.MET3_CAPM_ENC >= cap_array.UNRELATED_MET3
    assert cap_array.GAP >= cap_array.CAPM_SPACE
    assert cap_array.TRACK_WIDTH + 2 * cap_array.TRACK_CLEAR <= cap_array.GAP + 1e-9


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

@pytest.mark.parametrize("stem", ACCEPTED)
def test_every_dummy_has_one_tie(stem):
    spec = loader.load(CASES / f"{stem}.yaml")
    layout = cap_array.plan(spec)
    dummies = {(column, row) for column, row, letter in layout.sites if not letter}
    assert {(column, row) for column, row, _ in layout.ties} == dummies
    assert len(layout.ties) == len(dummies)


@pytest.mark.parametrize("stem", ACCEPTED)
def test_every_unit_has_a_stub_to_its_own_track(stem):
    spec = loader.load(CASES / f"{stem}.yaml")
    layout = cap_array.plan(spec)
    letters = {(column, row): letter for column, row, letter in layout.sites}
    units = [site for site, letter in letters.items() if letter]
    assert sorted((column, row) for column, row, _ in layout.stubs) == sorted(units)
    for column, row, channel in layout.stubs:
        assert channel in (row, row + 1)
        assert layout.tracks[channel] == letters[(column, row)]


@pytest.mark.parametrize("stem", ACCEPTED)
def test_no_tie_lies_in_the_slot_gap(stem):
    # The slot of a signal sheet takes the column gap left of the map,
    # which is the first group's bus gap and never holds a tie.
    spec = loader.load(CASES / f"{stem}.yaml")
    layout = cap_array.plan(spec)
    gaps = {column if side == "left" else column + 1 for column, _, side in layout.ties if side in ("left", "right")}
    assert spec.dummies not in gaps
    assert layout.buses[next(iter(spec.groups))] == spec.dummies


def test_ring_dummies_tie_outward():
    # The two dummies inside saw_cap's map tie to a side of their own
    spec = loader.load(CELLS / "saw_cap.yaml")
    layout = cap_array.plan(spec)
    inside = 0
    for column, row, side in layout.ties:
        outward = {"left": column == 0, "right": column == layout.columns - 1,
                   "bottom": row == 0, "top": row == layout.rows - 1}
        if not any(outward.values()):
            inside += 1
            continue
        assert outward[side]
    assert inside == 2


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_saw_cap_netlist():
    spec = loader.load(CELLS / "saw_cap.yaml")
    lines = cap_array.netlist_lines(spec)
    units = [line for line in lines if line.startswith("xa")]
    dummies = [line for line in lines if line.startswith("xdummy")]
    assert len(lines) == 35
    assert len(units) == 13 and len(dummies) == 22
    assert all(line.split()[1:] == ["SAW", "VSS", "sky130_fd_pr__cap_mim_m3_1", "w=10", "l=10"] for line in units)
    assert all(line.split()[1:3] == ["VSS", "VSS"] for line in dummies)
    assert len({line.split()[0] for line in lines}) == 35
    assert not any("m=" in line for line in lines)


def test_saw_cap_netlist_is_committed():
    spec = loader.load(CELLS / "saw_cap.yaml")
    assert (ROOT / "netlist" / "saw_cap.spice").read_text() == netlist.subckt(spec)


def test_coupling_pair_netlist():
    spec = loader.load(CASES / "signal_bottom.yaml")
    lines = cap_array.netlist_lines(spec)
    assert sum(line.startswith("xa") and " TA IN " in line for line in lines) == 2
    assert sum(line.startswith("xb") and " TB IN " in line for line in lines) == 2
    assert sum(line.startswith("xdummy") and " VSS VSS " in line for line in lines) == 12


def test_coupling_array_netlist():
    spec = loader.load(SWEEP / "sweep_cap_coupling.yaml")
    lines = cap_array.netlist_lines(spec)
    assert [line.split()[:3] for line in lines if not line.startswith("xdummy")] == [
        ["xc1", "CIN", "X"], ["xp1", "VAZ", "X"], ["xc2", "CIN", "X"]]
    assert all(line.endswith("w=3 l=3") for line in lines)
    assert (ROOT / "netlist" / "sweep_cap_coupling.spice").read_text() == netlist.subckt(spec)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cap_array")
    specs = {name: spec for name, spec in loader.load_all(CELLS, SWEEP).items() if spec.primitive == "cap_array"}
    specs["signal_bottom"] = loader.load(CASES / "signal_bottom.yaml")
    lib = tiler.draw_all(specs)
    tiler.write_cells(lib, folder / "cells")
    for name in specs:
        tiler.merge(name, folder / "cells", folder / "gds" / f"{name}.gds")
    return folder, specs


def region(path, name, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged(), layout.dbu


def test_saw_cap_units_and_dummies_on_capm(built):
    folder, _ = built
    plates, dbu = region(folder / "gds" / "saw_cap.gds", "saw_cap", CAPM)
    assert plates.count() == 35
    sizes = {(round(item.bbox().width() * dbu, 3), round(item.bbox().height() * dbu, 3)) for item in plates.each()}
    assert sizes == {(10.0, 10.0)}
    xs = sorted({item.bbox().left for item in plates.each()})
    ys = sorted({item.bbox().bottom for item in plates.each()})
    assert (len(xs), len(ys)) == (7, 5)
    pitch = round((10.0 + cap_array.GAP) / dbu)
    assert {b - a for a, b in zip(xs, xs[1:])} == {pitch}
    assert {b - a for a, b in zip(ys, ys[1:])} == {pitch}


def test_saw_cap_plates_are_held_by_the_ring(built):
    folder, _ = built
    plates, _ = region(folder / "gds" / "saw_cap.gds", "saw_cap", CAPM)
    tap, _ = region(folder / "gds" / "saw_cap.gds", "saw_cap", TAP)
    loops = [item for item in tap.each() if item.holes() == 1]
    assert len(loops) == 1
    hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
    assert (plates - hole).is_empty()


def test_sweep_cells_draw_their_whole_grid(built):
    folder, specs = built
    for name, spec in specs.items():
        plates, dbu = region(folder / "gds" / f"{name}.gds", name, CAPM)
        depth = spec.dummies
        expected = (len(spec.pattern) + 2 * depth) * (len(spec.pattern[0]) + 2 * depth)
        assert plates.count() == expected, name
        for item in plates.each():
            assert (item.bbox().width(), item.bbox().height()) == (round(spec.unit.w / dbu), round(spec.unit.l / dbu))


def test_every_vertex_is_on_the_grid(built):
    folder, specs = built
    assert any(round(spec.unit.w / 0.005) % 2 for spec in specs.values())
    for name in specs:
        layout = db.Layout()
        layout.read(str(folder / "gds" / f"{name}.gds"))
        top = layout.cell(name)
        for index in layout.layer_indexes():
            shapes = db.Region(top.begin_shapes_rec(index))
            assert shapes.grid_check(5, 5).is_empty(), (name, layout.get_info(index).to_s())


def signal_cells(specs):
    names = sorted(name for name, spec in specs.items() if spec.bottom != spec.rail)
    assert len(names) >= 4
    return names


def labels(path, name):
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.cell(name).begin_shapes_rec(layout.layer(*LABEL))
    found = {}
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found[text.string] = db.Point(text.x, text.y)
        shapes.next()
    return found


def nets(folder, name, spec):
    """Met3 of the bottom net and of the rail, the capm plates and the dbu."""
    path = folder / "gds" / f"{name}.gds"
    metal, dbu = region(path, name, MET3)
    points = labels(path, name)
    def holding(net):
        point = points[net]
        return metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    plates, _ = region(path, name, CAPM)
    return holding(spec.bottom), holding(spec.rail), plates, dbu


def test_signal_sheet_keeps_clear_of_the_rail_frame(built):
    folder, specs = built
    for name in signal_cells(specs):
        metal, dbu = region(folder / "gds" / f"{name}.gds", name, MET3)
        assert metal.count() == 2, name
        assert metal.isolated_check(round(cap_array.PLATE_SPACE / dbu)).is_empty(), name


def test_signal_sheet_leaves_through_the_top_of_the_frame(built):
    folder, specs = built
    for name in signal_cells(specs):
        sheet, frame, _, _ = nets(folder, name, specs[name])
        assert sheet.count() == 1 and frame.count() == 1, name
        box = (sheet + frame).bbox()
        assert sheet.bbox().top == box.top, name

        # The frame is one C-shaped piece, open at the strip.
        assert next(frame.each()).holes() == 0, name
        assert frame.bbox() == box, name


def test_slot_widens_only_the_gap_left_of_the_map(built):
    folder, specs = built
    for name, spec in specs.items():
        plates, dbu = region(folder / "gds" / f"{name}.gds", name, CAPM)
        width = round(spec.unit.w / dbu)
        xs = sorted({item.bbox().left for item in plates.each()})
        gaps = [right - left - width for left, right in zip(xs, xs[1:])]
        expected = [round(cap_array.GAP / dbu)] * len(gaps)
        if spec.bottom != spec.rail:
            expected[spec.dummies - 1] = round(cap_array.SLOT_GAP / dbu)
        assert gaps == expected, name


def test_signal_net_keeps_clear_of_the_dummy_plates(built):
    # Magic's capm.11 measures a plate to any met3 edge of another net,
    # through the rail's own met3 between them.
    folder, specs = built
    for name in signal_cells(specs):
        sheet, _, plates, dbu = nets(folder, name, specs[name])
        dummies = plates.not_interacting(sheet)
        assert dummies.count() > 0
        assert sheet.separation_check(dummies, round(cap_array.UNRELATED_MET3 / dbu)).is_empty(), name


def test_frame_covers_every_dummy_plate(built):
    folder, specs = built
    for name in signal_cells(specs):
        sheet, frame, plates, dbu = nets(folder, name, specs[name])
        dummies = plates.not_interacting(sheet)
        assert (dummies.sized(round(cap_array.MET3_CAPM_ENC / dbu)) - frame).is_empty(), name


def test_no_via2_under_the_signal_net(built):
    folder, specs = built
    for name in signal_cells(specs):
        sheet, frame, _, _ = nets(folder, name, specs[name])
        cuts, _ = region(folder / "gds" / f"{name}.gds", name, VIA2)
        assert (cuts & sheet).is_empty(), name
        assert not (cuts & frame).is_empty(), name


def test_signal_label_sits_on_the_strip_above_the_sheet(built):
    folder, specs = built
    for name in signal_cells(specs):
        spec = specs[name]
        sheet, _, plates, dbu = nets(folder, name, spec)
        point = labels(folder / "gds" / f"{name}.gds", name)[spec.bottom]
        units = plates.interacting(sheet)
        assert point.y > units.bbox().top, name
        assert point.x < units.bbox().left - round(cap_array.UNRELATED_MET3 / dbu), name


def test_every_signal_sweep_cell_is_signed_off():
    listed = tomllib.loads(CONFIG.read_text())["library"]["cells"]
    specs = loader.load_all(SWEEP)
    signal = [name for name, spec in specs.items() if spec.primitive == "cap_array" and spec.bottom != spec.rail]
    assert {"sweep_cap_pair", "sweep_cap_coupling"} <= set(signal)
    assert set(signal) <= set(listed)
    depths = {specs[name].dummies for name in signal}
    sides = {side for name in signal for side in (specs[name].unit.w, specs[name].unit.l)}
    assert depths == {1, cap_array.MAX_DUMMIES}
    assert {cap_array.MIN_SIDE, cap_array.MAX_SIDE} <= sides


def test_every_cell_file_is_under_the_limit(built):
    folder, _ = built
    assert list((folder / "cells").glob("*.gds"))
    assert tiler.oversized(folder / "cells") == []
