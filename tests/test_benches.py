# ----------------------------------------------------------------------
# test_benches.py: bench decks against the cells they stand in for
# ----------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from auctile import loader

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
UNIT    = 1e-6      # A, one unit of bias_mirror

# The offset bench feeds the comparators from ideal sources in place of
# bias_mirror's outputs, to save the mirror's devices in its 200 runs.
SOURCES = {"ITR": "A", "ITL": "B", "ITH": "C", "ITI": "D"}
SCALE   = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def source_currents(text):
    """Ideal current sources from VDD into a node, by node, in A."""
    currents = {}
    for line in text.splitlines():
        if not re.match(r"^i\w*\s+VDD\s", line):
            continue
        match = re.match(r"^i\w*\s+VDD\s+(\w+)\s+([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)\s*$", line)
        if not match:
            raise ValueError(f"cannot read the source {line!r}")
        node, value, unit = match.groups()
        if node in currents:
            raise ValueError(f"{node} is fed twice")
        currents[node] = float(value) * SCALE.get(unit, 1.0)
    return currents


def test_offset_bench_feeds_what_bias_mirror_gives():
    mirror = loader.load(ROOT / "cells" / "bias_mirror.yaml")
    currents = source_currents((BENCHES / "offset.sp").read_text())
    assert set(currents) == set(SOURCES)
    for node, group in SOURCES.items():
        assert currents[node] == pytest.approx(mirror.groups[group].units * UNIT), node


def test_a_source_off_by_a_unit_is_seen():
    text = (BENCHES / "offset.sp").read_text().replace("ITL 6u", "ITL 5u")
    mirror = loader.load(ROOT / "cells" / "bias_mirror.yaml")
    assert source_currents(text)["ITL"] != pytest.approx(mirror.groups["B"].units * UNIT)


@pytest.mark.parametrize("text", ["itl VDD ITL 6u\nitx VDD ITL 2u\n", "itl VDD ITL {6*unit}\n",
                                  "itl VDD ITL 6 uA\n"])
def test_a_node_fed_twice_or_unread_fails(text):
    with pytest.raises(ValueError):
        source_currents(text)


def test_sources_read_with_their_prefix():
    assert source_currents("ia VDD A 4u\nib VDD B 250n\nic VDD C 1e-6\nvdd VDD 0 1.8\n") == \
        {"A": pytest.approx(4e-6), "B": pytest.approx(250e-9), "C": pytest.approx(1e-6)}


# ----------------------------------------------------------------------
# Levels against the ladder's taps
# ----------------------------------------------------------------------

VREF     = 1.2      # V, the controller's reference at the ladder's top
EXPONENT = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3}


def worked_out(expression, value, known):
    """An expression of a deck in V or s, with the deck's own names in it."""
    expression = expression.strip().strip("{}")
    expression = re.sub(r"(\d)([fpnum])\b", lambda match: f"{match[1]}e{EXPONENT[match[2]]}", expression)
    names = {word: value(word) for word in re.findall(r"[A-Za-z_]\w*", expression) if word in known}
    return eval(expression, {"__builtins__": {}}, names)


def evaluator(text, pattern):
    """Values of a deck's assignments by name, each worked out from the others."""
    raw = dict(re.findall(pattern, text, re.M))

    def value(name):
        return worked_out(raw[name], value, raw)
    return value


def params(text):
    return evaluator(text, r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$")


def lets(text):
    return evaluator(text, r"^let\s+(\w+)\s*=\s*(.+?)\s*$")


def taps():
    chain = loader.load(ROOT / "cells" / "threshold_ladder.yaml").chains["L"]
    assert chain.top == "LT"
    return {name: VREF * position / chain.units for name, position in chain.taps.items()}


def pwl_levels(text, source):
    """The levels of a PWL source, in V, without its times."""
    value = params(text)
    known = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(.+?)\s*$", text, re.M))
    body = re.search(rf"(?ms)^{source}\s+\S+\s+\S+\s+pwl\((.*?)\)$", text)[1]
    words = re.findall(r"\{[^}]*\}|[^\s+{}]+", body)
    return [worked_out(word, value, known) for word in words[1::2]]


def lowest_vdd():
    limits = tomllib.loads((ROOT / "signoff" / "ramp_adc.limits.toml").read_text())
    return min(corner["vdd"] for corner in limits["corner"])


def ports(cell):
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", (ROOT / "netlist" / f"{cell}.spice").read_text())[1].split()


@pytest.mark.parametrize("deck", ["offset.sp", "current.sp"])
def test_ladder_hangs_from_vref_through_its_switch(deck):
    text = (BENCHES / deck).read_text()
    assert re.search(r"(?m)^vref VREF VSS (\S+)$", text)[1] == f"{VREF:g}"
    assert re.search(r"(?m)^xladder (.*) threshold_ladder$", text)[1].split() == ports("threshold_ladder")
    switch = dict(zip(ports("ladder_switch"), re.search(r"(?m)^xswitch (.*) ladder_switch$", text)[1].split()))
    assert switch == {"PD": "VSS", "LT": "LT", "VREF": "VREF"}


def test_offset_levels_sit_on_the_taps():
    value, tap = params((BENCHES / "offset.sp").read_text()), taps()
    assert value("low") == pytest.approx(tap["VL"])
    assert value("middle") == pytest.approx((tap["VL"] + tap["VH"]) / 2)
    assert value("high") == pytest.approx(tap["VH"])
    assert value("top") == pytest.approx(tap["VR"])


def test_offset_measures_follow_the_ramp():
    # The control section repeats the sources' times, which must agree
    text = (BENCHES / "offset.sp").read_text()
    for name in ("slope", "creep", "second", "third", "last"):
        assert lets(text)(name) == pytest.approx(params(text)(name), rel=1e-9), name


def test_offset_ramp_creeps_through_each_tap():
    text, tap = (BENCHES / "offset.sp").read_text(), taps()
    levels, near = pwl_levels(text, "vramp"), params(text)("near")
    creeps = [(start, end) for start, end in zip(levels, levels[1:]) if 0 < end - start <= 2 * near + 1e-9]
    for name in ("VL", "VH", "VR"):
        assert any(start < tap[name] < end for start, end in creeps), name


def test_delay_thresholds_and_lsb_follow_the_ladder():
    value, tap = params((BENCHES / "delay.sp").read_text()), taps()
    assert value("vref") == pytest.approx(VREF)
    for param, name in (("tap_l", "VL"), ("tap_h", "VH"), ("tap_az", "VAZ"), ("tap_r", "VR")):
        assert value(param) == pytest.approx(tap[name]), param
    assert value("lsb") == pytest.approx((tap["VH"] - tap["VL"]) / 64)
    assert (value("in_l"), value("in_m"), value("in_h")) == pytest.approx((0.2, 0.6, 1.0))


@pytest.mark.parametrize("source", ["vpl", "vph", "vpr", "vsl", "vsm", "vsh"])
def test_delay_steps_stay_under_the_lowest_vdd(source):
    assert max(pwl_levels((BENCHES / "delay.sp").read_text(), source)) < lowest_vdd()


def test_delay_high_input_stops_at_the_ramp_top():
    text = (BENCHES / "delay.sp").read_text()
    assert max(pwl_levels(text, "vsh")) == pytest.approx(taps()["VR"])


def test_current_ramp_and_input_follow_the_ladder():
    text, tap = (BENCHES / "current.sp").read_text(), taps()
    assert params(text)("top") == pytest.approx(tap["VR"])
    assert max(pwl_levels(text, "vramp")) > tap["VR"]
    assert float(re.search(r"(?m)^vin VIN VSS (\S+)$", text)[1]) == pytest.approx((tap["VL"] + tap["VH"]) / 2)
