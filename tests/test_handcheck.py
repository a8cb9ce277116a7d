# ----------------------------------------------------------------------
# test_handcheck.py: ladder and C_SAW against hand figures
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from auctile import handcheck, loader
from auctile.handcheck import HandCheckError

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@pytest.mark.parametrize("scale, inside", [
    (1.0199, True), (0.9801, True), (1.0201, False), (0.9799, False),
])
def test_tolerance_on_both_sides(scale, inside):
    assert handcheck.within(3330.0 * scale, 3330.0) is inside
    assert handcheck.within(3330.0, 3330.0 / scale) is inside


def test_deviation_has_the_sign_of_the_simulation():
    assert handcheck.deviation(1.05, 1.0) == pytest.approx(0.05)
    assert handcheck.deviation(0.95, 1.0) == pytest.approx(-0.05)


@pytest.mark.parametrize("measured, hand", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_a_figure_that_cannot_be_compared_fails(measured, hand):
    with pytest.raises(HandCheckError):
        handcheck.deviation(measured, hand)


# ----------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------

def test_unit_resistance_by_hand():
    # 0.35 um: width 0.35 - 0.001 - 0.0672 x 0.34 = 0.32615 um
    width = 0.326152
    body = 325.0 * (2.375 + 0.247) / width
    heads = 345.8312 / (width + 0.1558)
    assert handcheck.unit_resistance(0.35, 2.375) == pytest.approx(body + heads, rel=1e-6)
    assert handcheck.unit_resistance(0.35, 2.375) == pytest.approx(3330.0, rel=0.005)


def test_wide_unit_has_no_narrow_width_loss():
    assert handcheck.unit_resistance(1.0, 10.0) == pytest.approx(
        325.0 * 10.247 / 0.999 + 345.8312 / (0.999 + 0.1558), rel=1e-9)


def test_ladder_shares():
    # 0.2, 1.0, 1.05 and 1.1 V under VREF at 1.2 V
    total, shares = handcheck.ladder_hand(24, {"VL": 4, "VH": 20, "VAZ": 21, "VR": 22}, 0.35, 2.375)
    assert total == pytest.approx(24 * handcheck.unit_resistance(0.35, 2.375))
    assert shares == pytest.approx({"VL": 4 / 24, "VH": 20 / 24, "VAZ": 21 / 24, "VR": 22 / 24})
    assert {net: 1.2 * share for net, share in shares.items()} == pytest.approx(
        {"VL": 0.2, "VH": 1.0, "VAZ": 1.05, "VR": 1.1})


def test_mim_capacitance_by_hand():
    # 10 x 10 um: 200 fF of area and 40 um of edge at 0.15 fF/um
    assert handcheck.mim_capacitance(10.0, 10.0) == pytest.approx(206.0e-15, rel=1e-9)
    assert handcheck.mim_capacitance(10.0, 10.0, 16) == pytest.approx(3.296e-12, rel=1e-9)


# ----------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------

def test_figures_are_read():
    text = "Circuit: x\nratio_vl = 1.11111E-01\n\ntotal_l = 1.2e5\n"
    assert handcheck.parse_figures(text, ["ratio_vl", "total_l"]) == {"ratio_vl": 0.111111, "total_l": 1.2e5}


@pytest.mark.parametrize("text, problem", [
    ("ratio_vl = 0.1\n", "printed no total_l"),
    ("ratio_vl = 0.1\ntotal_l = 1e5\ntotal_l = 1e5\n", "printed twice"),
    ("ratio_vl = 0.1\ntotal_l = 1e5x\n", "not a number"),
    ("ratio_vl = nan\ntotal_l = 1e5\n", "not finite"),
    ("", "printed no ratio_vl, total_l"),
])
def test_missing_or_garbled_figures_fail(text, problem):
    with pytest.raises(HandCheckError, match=problem):
        handcheck.parse_figures(text, ["ratio_vl", "total_l"])


def test_a_failing_deck_fails():
    deck = "* broken\nr1 a 0 nomodel_x\n.control\nop\n.endc\n.end\n"
    with pytest.raises(HandCheckError, match="ngspice failed"):
        handcheck.simulate(deck, ["anything"])


def test_a_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(HandCheckError, match="no kit library"):
        handcheck.kit_library()


# ----------------------------------------------------------------------
# Netlister's SPICE in ngspice
# ----------------------------------------------------------------------

ROOT     = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlist"


def varied(tmp_path, cell, old, new):
    """A copy of a cell's netlist with one size changed on every line."""
    text = (NETLISTS / f"{cell}.spice").read_text()
    assert old in text
    path = tmp_path / f"{cell}.spice"
    path.write_text(text.replace(old, new))
    return path


def ladder_figures(netlist):
    spec = loader.load(ROOT / "cells" / "threshold_ladder.yaml")
    deck, names = handcheck.ladder_deck(netlist, spec)
    return spec, handcheck.simulate(deck, names)


@pytest.fixture(scope="module")
def ladder():
    return ladder_figures(NETLISTS / "threshold_ladder.spice")


def test_ladder_totals_against_hand(ladder):
    spec, figures = ladder
    for name, chain in spec.chains.items():
        total, _ = handcheck.ladder_hand(chain.units, chain.taps, spec.unit.w, spec.unit.l)
        assert handcheck.within(figures[f"total_{name.lower()}"], total), (name, figures, total)


def test_ladder_taps_against_hand(ladder):
    spec, figures = ladder
    chain = spec.chains["L"]
    _, shares = handcheck.ladder_hand(chain.units, chain.taps, spec.unit.w, spec.unit.l)
    assert set(shares) == {"VL", "VH", "VR", "VAZ"}
    for net, share in shares.items():
        assert handcheck.within(figures[f"ratio_{net.lower()}"], share), (net, figures[f"ratio_{net.lower()}"], share)


@pytest.mark.parametrize("length, inside", [("2.445", True), ("2.45", False)])
def test_ladder_units_just_inside_and_past_the_tolerance(tmp_path, length, inside):
    # R_B 1.97% and 2.12% above the hand figure at 2.375 um, one grid step apart
    spec, figures = ladder_figures(varied(tmp_path, "threshold_ladder", "l=2.375", f"l={length}"))
    chain = spec.chains["B"]
    total, _ = handcheck.ladder_hand(chain.units, chain.taps, spec.unit.w, spec.unit.l)
    assert handcheck.within(figures["total_b"], total) is inside


def saw_capacitance(netlist):
    spec = loader.load(ROOT / "cells" / "saw_cap.yaml")
    deck, names = handcheck.capacitance_deck(netlist, spec.name, spec.ports, "SAW")
    return spec, handcheck.simulate(deck, names)["capacitance"]


def test_saw_cap_against_hand():
    spec, measured = saw_capacitance(NETLISTS / "saw_cap.spice")
    units = spec.groups["A"].units
    assert units == 13
    hand = handcheck.mim_capacitance(spec.unit.w, spec.unit.l, units)
    assert hand == pytest.approx(2.678e-12, rel=1e-6)
    assert handcheck.within(measured, hand), (measured, hand)


@pytest.mark.parametrize("side, inside", [("10.095", True), ("10.105", False)])
def test_saw_cap_just_inside_and_past_the_tolerance(tmp_path, side, inside):
    # 1.88% and 2.07% more plate area a unit than the hand figure at 10 um
    netlist = varied(tmp_path, "saw_cap", "w=10 l=10", f"w={side} l={side}")
    spec, measured = saw_capacitance(netlist)
    hand = handcheck.mim_capacitance(spec.unit.w, spec.unit.l, spec.groups["A"].units)
    assert handcheck.within(measured, hand) is inside
