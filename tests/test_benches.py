# ----------------------------------------------------------------------
# test_benches.py: bench decks against the cells they stand in for
# ----------------------------------------------------------------------

import re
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
