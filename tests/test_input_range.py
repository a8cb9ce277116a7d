# ----------------------------------------------------------------------
# test_input_range.py: input range figures against hand figures
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from auctile import handcheck
from auctile.handcheck import HandCheckError

CASES   = Path(__file__).resolve().parent / "cases" / "input_range"
FIGURES = ["bottom_v", "top_v", "lag_low_mv", "lag_high_mv", "tap_low_v", "tap_high_v",
           "window_low_v", "window_high_v", "slope_low_v_per_us", "slope_high_v_per_us"]
DELAYS  = ["input_low_1lsb_ns", "input_high_1lsb_ns"]
RUNS    = {"tt_1v62": 1.62, "ss_hot_1v62": 1.62, "ff_cold_1v62": 1.62,
           "tt_1v98": 1.98, "ss_hot_1v98": 1.98, "ff_cold_1v98": 1.98}
TYPICAL = ["tt_1v62", "tt_1v98"]
TAPS    = {"low": 4 / 24, "high": 20 / 24}
VREF    = 1.2      # V, the controller's reference at the ladder's top


def figures(run, names=FIGURES):
    return handcheck.parse_figures((CASES / f"{run}.txt").read_text(), names)


def delay_lsb_mv():
    """The delay bench's LSB, 16 of the 24 ladder units under VREF over 64 codes."""
    return 16 / 24 * VREF / 64 * 1e3


# The ramp's overdrive stays under the delay bench's 1 LSB until CMP
# rises, so the lag is at least that delay times the slope. A first
# stage that only integrates its overdrive would trip sqrt(2 t LSB / s)
# after the crossing, which the lag should stay under. The comparator's
# own offset, under 2 mV at tt, is left out of both bounds.
def lag_bounds(delay_ns, slope_v_per_us, lsb_mv):
    """Least and greatest lag in mV on a ramp, from the delay at 1 LSB."""
    values = (delay_ns, slope_v_per_us, lsb_mv)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise HandCheckError(f"cannot bound a lag from {values!r}")
    return delay_ns * slope_v_per_us, math.sqrt(2 * delay_ns * lsb_mv * slope_v_per_us)


def lag_within(lag_mv, delay_ns, slope_v_per_us, lsb_mv):
    least, greatest = lag_bounds(delay_ns, slope_v_per_us, lsb_mv)
    return least <= lag_mv <= greatest


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("run", RUNS)
def test_each_end_is_the_window_edge_less_the_lag(run):
    found = figures(run)
    assert found["bottom_v"] == pytest.approx(found["window_low_v"] - found["lag_low_mv"] / 1e3, abs=1e-6)
    assert found["top_v"] == pytest.approx(found["window_high_v"] - found["lag_high_mv"] / 1e3, abs=1e-6)


@pytest.mark.parametrize("run", TYPICAL)
@pytest.mark.parametrize("end", TAPS)
def test_tap_against_the_ladder_ratio(run, end):
    found = figures(run)
    assert handcheck.within(found[f"tap_{end}_v"], TAPS[end] * VREF)


@pytest.mark.parametrize("run", TYPICAL)
@pytest.mark.parametrize("end", TAPS)
def test_lag_against_the_delay_times_the_slope(run, end):
    found = figures(run, FIGURES + DELAYS)
    lag, lsb = found[f"lag_{end}_mv"], delay_lsb_mv()
    assert lag < lsb
    assert lag_within(lag, found[f"input_{end}_1lsb_ns"], found[f"slope_{end}_v_per_us"], lsb)


# ----------------------------------------------------------------------
# The checks themselves
# ----------------------------------------------------------------------

@pytest.mark.parametrize("scale, inside", [(0.999, False), (1.001, True)])
def test_lag_just_past_the_least(scale, inside):
    least, _ = lag_bounds(14.3, 0.594, 12.5)
    assert lag_within(least * scale, 14.3, 0.594, 12.5) is inside


@pytest.mark.parametrize("scale, inside", [(0.999, True), (1.001, False)])
def test_lag_just_past_the_greatest(scale, inside):
    _, greatest = lag_bounds(14.3, 0.594, 12.5)
    assert lag_within(greatest * scale, 14.3, 0.594, 12.5) is inside


@pytest.mark.parametrize("delay_ns, slope", [(math.nan, 0.594), (14.3, 0.0), (-14.3, 0.594)])
def test_a_bound_from_a_bad_figure_fails(delay_ns, slope):
    with pytest.raises(HandCheckError):
        lag_bounds(delay_ns, slope, 12.5)


def test_a_missing_figure_fails():
    text = (CASES / "tt_1v62.txt").read_text()
    with pytest.raises(HandCheckError, match="lag_low_mv"):
        handcheck.parse_figures(text.replace("lag_low_mv", "lag_mv"), FIGURES)


@pytest.mark.parametrize("value", ["1.83.4e-01", "failed", "nan"])
def test_a_garbled_figure_fails(value):
    text = (CASES / "tt_1v62.txt").read_text()
    line = next(line for line in text.splitlines() if line.startswith("bottom_v ="))
    with pytest.raises(HandCheckError, match="bottom_v"):
        handcheck.parse_figures(text.replace(line, f"bottom_v = {value}"), FIGURES)


def test_a_missing_run_fails():
    with pytest.raises(FileNotFoundError):
        figures("tt_1v80")
