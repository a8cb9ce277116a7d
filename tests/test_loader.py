# ----------------------------------------------------------------------
# test_loader.py: cell file loading and refusals
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

import loader_cases

from auctile import loader, primitives
from auctile.loader import LoadError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "loader"

# ----------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------

REFUSED = {
    "garbled":             "yaml",
    "duplicate_key":       "yaml",
    "not_mapping":         "file",
    "unknown_key":         "unit.width",
    "unknown_top_key":     "notes",
    "missing_field":       "rail",
    "bad_device":          "device",
    "cap_for_mos":         "device",
    "not_common_centroid": "pattern",
    "count_mismatch":      "pattern",
    "two_rows":            "pattern",
    "odd_fingers":         "unit.fingers",
    "ring_mismatch":       "ring",
    "rail_mismatch":       "rail",
    "short_length":        "unit.l",
    "narrow_width":        "unit.w",
    "off_grid":            "unit.w",
    "nan_width":           "unit.w",
    "string_for_number":   "unit.w",
    "bool_for_int":        "dummies",
    "wrong_stem":          "cell",
    "gate_for_diffpair":   "gate",
    "unknown_net":         "groups.A.drain",
    "bad_group_name":      "groups.AA",
    "mirror_without_gate": "gate",
    "mirror_group_gate":   "groups.A.gate",
    "unused_port":         "ports",
    "multi_line_about":    "about",
    "folded_about":        "about",
    "unhashable_key":      "yaml",
    "unhashable_group":    "yaml",
    "wide_width":          "unit.w",
    "long_length":         "unit.l",
    "many_fingers":        "unit.fingers",
    "many_dummies":        "dummies",
    "long_row":            "pattern",
    "tall_map":            "pattern",
    "many_pair_groups":    "groups",
    "drain_is_source":     "groups.A.drain",
    "mirror_source_off_rail": "source",
    "abba_two_odd":        "groups.B.units",
    "interdigitated_pair": "pattern",
    "unknown_pattern_name": "pattern",
    "boolean_port":        "ports",
    "nfet_rail_on_source": "rail",
    "floating_well_mirror": "rail",
    "floating_well_gate":  "groups.B.gate",
    "mirror_gate_on_rail": "gate",
}

ACCEPTED = ["length_at_limit", "width_at_limit", "mirror_with_dummy",
            "width_at_most", "length_at_most", "fingers_at_most", "dummies_at_most",
            "row_at_most", "rows_at_most", "pair_groups_at_most",
            "abba_pair", "abba_pair_four", "abba_odd_centre", "interdigitated_mirror",
            "quoted_port", "floating_well_pair", "floating_well_drain"]


def test_every_case_is_listed():
    loader_cases.listed(CASES, REFUSED, ACCEPTED)


@pytest.mark.parametrize("stem, field", sorted(REFUSED.items()))
def test_case_refused(stem, field):
    loader_cases.refused(CASES, stem, field)


@pytest.mark.parametrize("stem", ACCEPTED)
def test_case_accepted(stem):
    loader_cases.accepted(CASES, stem)


def test_reasons():
    reasons = {}
    for stem in ("bad_device", "cap_for_mos", "not_common_centroid"):
        with pytest.raises(LoadError) as caught:
            loader.load(CASES / f"{stem}.yaml")
        reasons[stem] = caught.value.reason
    for device in ("nfet_01v8", "pfet_01v8", "cap_mim_m3_1", "res_high_po"):
        assert device in reasons["bad_device"]
    assert "MOS" in reasons["cap_for_mos"]
    assert "group A" in reasons["not_common_centroid"]


def test_limits():
    assert loader.load(CASES / "length_at_limit.yaml").unit.l == 0.15
    assert loader.load(CASES / "width_at_limit.yaml").unit.w == 0.42
    assert loader.load(CASES / "width_at_most.yaml").unit.w == loader.MAX_WIDTH
    assert loader.load(CASES / "length_at_most.yaml").unit.l == loader.MAX_LENGTH
    assert loader.load(CASES / "fingers_at_most.yaml").unit.fingers == loader.MAX_FINGERS
    assert loader.load(CASES / "dummies_at_most.yaml").dummies == loader.MAX_DUMMIES
    assert len(loader.load(CASES / "row_at_most.yaml").pattern[0]) == loader.MAX_UNITS
    assert len(loader.load(CASES / "rows_at_most.yaml").pattern) == loader.MAX_UNITS
    assert len(loader.load(CASES / "pair_groups_at_most.yaml").groups) == loader.MAX_PAIR_GROUPS


def test_refusals_name_what_is_wrong():
    reasons = {}
    for stem in ("unused_port", "multi_line_about", "unhashable_key", "unhashable_group", "abba_two_odd",
                 "boolean_port"):
        with pytest.raises(LoadError) as caught:
            loader.load(CASES / f"{stem}.yaml")
        reasons[stem] = caught.value.reason
    assert "'ID'" in reasons["unused_port"]
    assert "one line" in reasons["multi_line_about"]
    assert reasons["unhashable_key"] == "a list cannot be a key at line 7, column 1"
    assert reasons["unhashable_group"] == "a list cannot be a key at line 15, column 5"
    assert "group B" in reasons["abba_two_odd"] and "group A" in reasons["abba_two_odd"]
    assert "quote" in reasons["boolean_port"]


# ----------------------------------------------------------------------
# Floating wells
# ----------------------------------------------------------------------

def test_floating_well_is_every_body():
    spec = loader.load(CASES / "floating_well_pair.yaml")
    assert (spec.ring, spec.rail, spec.source) == ("nwell", "TOP", "TOP")
    fingers = primitives.devices(spec)
    assert {body for *_, body in fingers} == {"TOP"}
    dummies = [finger for finger in fingers if finger[0].startswith("xdummy")]
    assert len(dummies) == 4
    assert {(drain, gate, source) for _, drain, gate, source, _ in dummies} == {("TOP", "TOP", "TOP")}
    assert all(line.split()[4] == "TOP" for line in primitives.netlist_lines(spec))


def test_well_on_a_drain_keeps_the_dummies_on_the_source():
    spec = loader.load(CASES / "floating_well_drain.yaml")
    dummies = [finger for finger in primitives.devices(spec) if finger[0].startswith("xdummy")]
    assert {finger[1:] for finger in dummies} == {("VDD", "TOP", "VDD", "TOP")}


def test_floating_well_refusals():
    assert loader_cases.reason(CASES, "rail_mismatch") == "nfet_01v8 takes the VSS rail, not VDD"
    assert loader_cases.reason(CASES, "nfet_rail_on_source") == "nfet_01v8 takes the VSS rail, not TAIL"
    assert loader_cases.reason(CASES, "floating_well_mirror") == (
        "a pfet_01v8 mirror takes the VDD rail, not TOP (a well on another net is drawn for a diffpair only)")
    for stem, rail in (("floating_well_gate", "TOP"), ("mirror_gate_on_rail", "VDD")):
        assert loader_cases.reason(CASES, stem) == (
            f"{rail!r} is the rail, which holds the body and the dummy gates, so the unit would never turn on")


# ----------------------------------------------------------------------
# Named patterns
# ----------------------------------------------------------------------

@pytest.mark.parametrize("stem, rows", [
    ("abba_pair",             ["ABBA"]),
    ("abba_pair_four",        ["ABBAABBA"]),
    ("abba_odd_centre",       ["AARAA"]),
    ("interdigitated_mirror", ["ARAAAARA"]),
])
def test_named_pattern_rows(stem, rows):
    assert loader.load(CASES / f"{stem}.yaml").pattern == rows


def test_named_and_explicit_pattern_load_alike():
    named = loader.load(CASES / "abba_pair.yaml")
    explicit = loader.load(CASES / "width_at_limit.yaml")
    assert named.pattern == explicit.pattern == ["ABBA"]


def halves(**counts):
    return dict(counts)


def test_abba_passes_run_forward_and_back():
    assert loader._abba(halves(A=3, B=3)) == "ABBAAB"
    assert loader._abba(halves(A=1, B=3)) == "ABBB"
    assert loader._abba(halves(B=3, A=1)) == "BABB"


def test_interdigitated_spreads_each_group():
    assert loader._interdigitated(halves(R=1, A=3)) == "ARAA"
    assert loader._interdigitated(halves(A=3, R=1)) == "AARA"
    assert loader._interdigitated(halves(A=2, B=2, C=1)) == "ABCAB"


@pytest.mark.parametrize("counts", [
    {"A": 2, "B": 2}, {"A": 4, "B": 4}, {"A": 2, "B": 6}, {"A": 6, "B": 2},
    {"R": 3, "S": 2, "A": 4, "B": 2, "C": 4}, {"A": 1, "B": 8},
])
@pytest.mark.parametrize("name", ["ABBA", "interdigitated"])
def test_named_rows_are_common_centroid(tmp_path, counts, name):
    lines = ["cell: named", "about: named pattern", "primitive: mirror", "device: pfet_01v8",
             f"ports: [VBP, {', '.join(f'O{group}' for group in counts)}, VDD]",
             "unit: {w: 1.5, l: 1.0, fingers: 2}", "source: VDD", "gate: VBP", "groups:"]
    lines += [f"  {group}: {{units: {units}, drain: O{group}}}" for group, units in counts.items()]
    lines += [f"pattern: {name}", "dummies: 1", "ring: nwell", "rail: VDD"]
    path = tmp_path / "named.yaml"
    path.write_text("\n".join(lines) + "\n")
    row, = loader.load(path).pattern
    assert row == row[::-1]
    assert {group: row.count(group) for group in counts} == counts


def test_dummy_in_pattern():
    spec = loader.load(CASES / "mirror_with_dummy.yaml")
    assert spec.pattern == ["RAR", "A.A", "RAR"]
    assert spec.groups["A"].gate == "VBP"


def test_missing_file(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(LoadError) as caught:
        loader.load(path)
    assert caught.value.field == "file"
    assert caught.value.path == str(path)


# ----------------------------------------------------------------------
# Real cells
# ----------------------------------------------------------------------

def test_pair_n():
    spec = loader.load(CELLS / "pair_n.yaml")
    assert spec.name == "pair_n"
    assert spec.path == str(CELLS / "pair_n.yaml")
    assert spec.device == "nfet_01v8"
    assert spec.unit.w == 4.0 and spec.unit.l == 1.0 and spec.unit.fingers == 2
    assert spec.groups["A"].gate == "INP" and spec.groups["A"].drain == "OUTN"
    assert spec.groups["B"].gate == "INN" and spec.groups["B"].drain == "OUTP"
    assert spec.pattern == ["ABBA"]
    assert spec.gate == ""
    assert (spec.ring, spec.rail) == ("ptap", "VSS")


def test_pair_p():
    spec = loader.load(str(CELLS / "pair_p.yaml"))
    assert spec.model == "sky130_fd_pr__pfet_01v8"
    assert (spec.ring, spec.rail) == ("nwell", "VDD")


def test_bias_mirror():
    spec = loader.load(CELLS / "bias_mirror.yaml")
    assert spec.primitive == "mirror"
    assert spec.gate == "VBP"
    assert {group.gate for group in spec.groups.values()} == {"VBP"}
    assert sum(group.units for group in spec.groups.values()) == 23
    assert len(spec.pattern) == 5
    assert "".join(spec.pattern).count(".") == 2


def test_load_all():
    cells = loader.load_all(CELLS)
    assert list(cells) == sorted(path.stem for path in CELLS.glob("*.yaml"))
    assert {"pair_n", "pair_p", "bias_mirror", "saw_cap", "threshold_ladder"} <= set(cells)


def test_load_all_refuses_repeated_name(tmp_path, monkeypatch):
    # Two files cannot share a stem, so the repeat is forced through load.
    for stem in ("first", "second"):
        (tmp_path / f"{stem}.yaml").write_text("")
    spec = loader.load(CELLS / "pair_n.yaml")
    monkeypatch.setattr(loader, "load", lambda path: spec)
    with pytest.raises(LoadError) as caught:
        loader.load_all(tmp_path)
    assert caught.value.field == "cell"
    assert caught.value.path == str(tmp_path / "second.yaml")
