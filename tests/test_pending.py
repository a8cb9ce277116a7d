# ----------------------------------------------------------------------
# test_pending.py: plan rows name only what is not built
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from pending_rows import rows_under

from auctile import check, spec

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIG = ROOT / "signoff" / "ramp_adc.toml"


def configured(name):
    return re.search(rf'^name\s*=\s*"{re.escape(name)}"', CONFIG.read_text(), re.M) is not None


# Each kind of plan row and the test that the part it names is built.
BUILT = {
    "cell":      lambda name: (ROOT / "cells" / f"{name}.yaml").exists(),
    "primitive": lambda name: name in spec.PRIMITIVES,
    "check":     lambda name: name in check.RULES,
    "bench":     lambda name: (ROOT / "benches" / f"{name}.sp").exists() or configured(name),
    "fault":     lambda name: (ROOT / "tests" / "faults" / f"{name}.patch").exists() or configured(name),
    "view":      lambda name: any((ROOT / folder).exists() for folder in VIEWS[name]),
    "case":      lambda name: configured(name),
}

VIEWS = {
    "lef":       ["lef/ramp_adc.lef"],
    "symbol":    ["symbol/ramp_adc.sym"],
    "verilog":   ["verilog/ramp_adc.v"],
    "datasheet": ["doc/datasheet.rst"],
}

SINGLE = {
    "sizing":        lambda: (ROOT / "auctile" / "sizing.py").exists(),
    "counting_loop": lambda: (ROOT / "auctile" / "counting.py").exists(),
    "peer_netlist":  lambda: (ROOT / "benches" / "peer").exists(),
    "crossings":     lambda: (ROOT / "doc" / "crossings.rst").exists(),
    "mc":            lambda: re.search(r"^mc:", (ROOT / "Makefile").read_text(), re.M) is not None,
}


def plan_rows(path):
    return rows_under(path, "plan:")


def built(key):
    """Whether a plan row names a part that exists; refuses a key it can't read."""
    parts = key.split(":")
    if len(parts) == 2 and parts[1] in SINGLE:
        return SINGLE[parts[1]]()
    if len(parts) == 3 and parts[1] in BUILT and parts[2]:
        if parts[1] == "view" and parts[2] not in VIEWS:
            raise ValueError(f"{key}: no such view")
        return BUILT[parts[1]](parts[2])
    raise ValueError(f"{key}: not a plan row that this test can read")


# ----------------------------------------------------------------------
# The project's list
# ----------------------------------------------------------------------

def test_pending_has_plan_rows():
    assert plan_rows(PENDING)


@pytest.mark.parametrize("key", plan_rows(PENDING))
def test_plan_row_names_something_not_built(key):
    assert not built(key), f"{key} is built, so its plan row must go"


# ----------------------------------------------------------------------
# The test itself
# ----------------------------------------------------------------------

def test_a_built_cell_is_caught():
    assert built("plan:cell:pair_n")
    assert built("plan:primitive:mirror")


def test_an_unreadable_row_fails():
    for key in ("plan:cell", "plan:nothing:pair_n", "plan:view:poster", "plan:cell:"):
        with pytest.raises(ValueError):
            built(key)


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plan_rows(tmp_path / "pending")
