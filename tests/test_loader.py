# ----------------------------------------------------------------------
# test_loader.py: cell file loading and refusals
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from auctile import loader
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
}

ACCEPTED = ["length_at_limit", "width_at_limit", "mirror_with_dummy"]


def test_every_case_is_listed():
    stems = {path.stem for path in CASES.glob("*.yaml")}
    assert stems == set(REFUSED) | set(ACCEPTED)


@pytest.mark.parametrize("stem, field", sorted(REFUSED.items()))
def test_case_refused(stem, field):
    path = CASES / f"{stem}.yaml"
    with pytest.raises(LoadError) as caught:
        loader.load(path)
    error = caught.value
    assert error.field == field
    assert error.path == str(path)
    assert str(error) == f"{path}: {field}: {error.reason}"


@pytest.mark.parametrize("stem", ACCEPTED)
def test_case_accepted(stem):
    spec = loader.load(CASES / f"{stem}.yaml")
    assert spec.name == stem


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
    assert spec.unit.w == 2.0 and spec.unit.l == 0.5 and spec.unit.fingers == 2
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
    assert sum(group.units for group in spec.groups.values()) == 25
    assert len(spec.pattern) == 5


def test_load_all():
    cells = loader.load_all(CELLS)
    assert list(cells) == ["bias_mirror", "pair_n", "pair_p"]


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
