# ----------------------------------------------------------------------
# test_crossings.py: crossings rows and the study's tables
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from pending_rows import rows_under

from auctile import crossings
from auctile.crossings import CrossingsError

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
REPORT = ROOT / "doc" / "crossings.rst"


def crossing_rows(path):
    return rows_under(path, "crossings:")


def in_report(key, report):
    """Whether a row's crossing is named in the report, as a whole name."""
    parts = key.split(":")
    if len(parts) != 3 or not all(parts):
        raise ValueError(f"{key}: not crossings:ROW:CROSSING")
    text = Path(report).read_text()
    return re.search(rf"(?<![\w]){re.escape(parts[2])}(?![\w])", text) is not None


# ----------------------------------------------------------------------
# The project's list
# ----------------------------------------------------------------------

@pytest.mark.parametrize("key", crossing_rows(PENDING))
def test_crossing_row_is_in_the_report(key):
    assert in_report(key, REPORT), f"{key}: its crossing is not in {REPORT.name}"


# ----------------------------------------------------------------------
# The test itself
# ----------------------------------------------------------------------

REPORT_TEXT = """\
============== ======= =========== ======
Crossing       Process period (us) Result
============== ======= =========== ======
ss_hot_rc_high ss      2.61 miss
============== ======= =========== ======
"""


def test_a_named_crossing_passes(tmp_path):
    report = tmp_path / "crossings.rst"
    report.write_text(REPORT_TEXT)
    assert in_report("crossings:period:ss_hot_rc_high", report)


@pytest.mark.parametrize("crossing", ["ss_hot_rc_low", "ss_hot_rc", "ss_hot_rc_high_1v98"])
def test_a_crossing_not_in_the_report_fails(tmp_path, crossing):
    report = tmp_path / "crossings.rst"
    report.write_text(REPORT_TEXT)
    assert not in_report(f"crossings:period:{crossing}", report)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        in_report("crossings:period:ss_hot_rc_high", tmp_path / "crossings.rst")


@pytest.mark.parametrize("key", ["crossings:period", "crossings::ss_hot", "crossings:period:"])
def test_an_unreadable_row_fails(tmp_path, key):
    report = tmp_path / "crossings.rst"
    report.write_text(REPORT_TEXT)
    with pytest.raises(ValueError):
        in_report(key, report)


def test_rows_under_other_keys_are_left_out(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# crossings:period:commented\n"
                       "plan:crossings   not yet\n"
                       "crossings:period:ss_hot_rc_high   2.61 us against 2.4 us\n")
    assert crossing_rows(pending) == ["crossings:period:ss_hot_rc_high"]


# ----------------------------------------------------------------------
# Table writer
# ----------------------------------------------------------------------

CONFIG = """\
kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot_rc_high"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"

[[spec]]
name    = "period"
figure  = "ramp.period_us"
min     = 1.6
max     = 2.4
unit    = "us"
corners = ["ss_hot_rc_high"]

[[spec]]
name    = "loop_powerdown"
figure  = "loop_current.powerdown_na"
max     = 100.0
unit    = "nA"
corners = ["tt"]
"""


def written(tmp_path, values, config=CONFIG):
    (tmp_path / "crossings.toml").write_text(config)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    found, rows = crossings.read_config(tmp_path / "crossings.toml")
    return crossings.results(found, rows, crossings.read_values(tmp_path / "values.csv"))


@pytest.mark.parametrize("period, met", [(2.4, True), (2.401, False), (1.6, True), (1.599, False)])
def test_period_just_inside_and_past_each_limit(tmp_path, period, met):
    found = written(tmp_path, f"period,ss_hot_rc_high,{period},us,layout\nloop_powerdown,tt,50,nA,layout\n")
    assert found[0].met is met
    assert bool(crossings.misses(found)) is not met


def test_a_miss_names_its_row_crossing_and_limit(tmp_path):
    found = written(tmp_path, "period,ss_hot_rc_high,2.61,us,layout\nloop_powerdown,tt,50,nA,layout\n")
    assert crossings.misses(found) == [
        "crossings:period:ss_hot_rc_high      2.61 us against 2.4 us at ss, 125 C, 1.62 V, high R and C"]


@pytest.mark.parametrize("values", [[-0.6, 0.2], [0.2, -0.6]])
def test_worst_of_two_values_in_either_order(values):
    row = crossings.Row("dnl", "ramp.dnl_lsb", -0.5, 0.5, "LSB", ["tt"])
    result = crossings.Result(row, crossings.Crossing("tt", "tt", 27, 1.8, "typical"), values)
    assert (result.met, result.worst, result.limit) == (False, -0.6, -0.5)


def test_a_lone_maximum_is_the_limit(tmp_path):
    found = written(tmp_path, "period,ss_hot_rc_high,2.0,us,layout\nloop_powerdown,tt,120,nA,layout\n")
    assert found[1].limit == 100.0 and found[1].row.least == -math.inf
    assert crossings.misses(found)[0].startswith("crossings:loop_powerdown:tt ")


def test_tables_list_every_crossing(tmp_path):
    found = written(tmp_path, "period,ss_hot_rc_high,2.61,us,layout\nloop_powerdown,tt,50,nA,layout\n")
    text = crossings.tables(found, "make crossings", "abc1234", "2026-12-22")
    assert "abc1234" in text and "``make crossings``" in text
    assert re.search(r"^ss_hot_rc_high +ss +125 C +1.62 V +high +2.61 miss$", text, re.M)
    assert re.search(r"^tt +tt +27 C +1.80 V +typical +50.00 pass$", text, re.M)


VOLTS = CONFIG + """
[[spec]]
name    = "input_range_top"
figure  = "input_range.top_v"
min     = 0.9875
unit    = "V"
corners = ["ss_hot_rc_high"]
"""


@pytest.mark.parametrize("top, shown", [(0.98688, "0.9869 miss"), (0.98752, "0.9875 pass")])
def test_levels_in_volts_show_tenths_of_a_millivolt(tmp_path, top, shown):
    found = written(tmp_path, "period,ss_hot_rc_high,2.0,us,layout\nloop_powerdown,tt,50,nA,layout\n"
                              f"input_range_top,ss_hot_rc_high,{top},V,layout\n", VOLTS)
    text = crossings.tables(found, "make crossings", "abc1234", "2026-12-23")
    # The period in us beside the level in V, the two rows sharing their crossings
    assert re.search(rf"^ss_hot_rc_high +ss +125 C +1.62 V +high +2.00 pass +{shown}$", text, re.M)


def test_a_miss_in_volts_names_its_figure_to_a_tenth_of_a_millivolt(tmp_path):
    found = written(tmp_path, "period,ss_hot_rc_high,2.0,us,layout\nloop_powerdown,tt,50,nA,layout\n"
                              "input_range_top,ss_hot_rc_high,0.98688,V,layout\n", VOLTS)
    assert crossings.misses(found) == [
        "crossings:input_range_top:ss_hot_rc_high 0.9869 V against 0.9875 V at ss, 125 C, 1.62 V, high R and C"]


def test_a_missing_value_fails(tmp_path):
    with pytest.raises(CrossingsError, match="no value of loop_powerdown at tt"):
        written(tmp_path, "period,ss_hot_rc_high,2.0,us,layout\n")


@pytest.mark.parametrize("value", ["2.0.1", "nan"])
def test_a_garbled_value_fails(tmp_path, value):
    with pytest.raises(CrossingsError):
        written(tmp_path, f"period,ss_hot_rc_high,{value},us,layout\nloop_powerdown,tt,50,nA,layout\n")


def test_a_row_at_an_unknown_corner_fails(tmp_path):
    with pytest.raises(CrossingsError, match="no such corner ff_hot"):
        written(tmp_path, "", CONFIG.replace('corners = ["tt"]', 'corners = ["ff_hot"]'))


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(CrossingsError, match="cannot be read"):
        crossings.read_values(tmp_path / "values.csv")
