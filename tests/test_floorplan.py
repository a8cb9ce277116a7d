# ----------------------------------------------------------------------
# test_floorplan.py: row search of composites
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from auctile import composite, floorplan, loader

ROOT  = Path(__file__).resolve().parent.parent
SWEEP = ROOT / "tests" / "cases" / "sweep"
CELL  = "sweep_comp_three_rows"


@pytest.fixture(scope="module")
def sweep():
    specs = loader.load_all(SWEEP)
    return composite.scratch(specs), specs


def test_the_area_is_the_drawn_box(sweep):
    lib, specs = sweep
    spec = specs[CELL]
    box = composite.extent(lib, spec, composite.plan(lib, spec))
    assert floorplan.area_of(lib, spec, spec.rows) == pytest.approx(box.width() * box.height() * 1e-6)


def test_one_seed_gives_one_answer(sweep):
    lib, specs = sweep
    first = floorplan.search(lib, specs[CELL], 40, 5)
    assert floorplan.search(lib, specs[CELL], 40, 5) == first


def test_the_search_never_ends_above_its_start(sweep):
    lib, specs = sweep
    spec = specs[CELL]
    start = floorplan.area_of(lib, spec, spec.rows)
    rows, area = floorplan.search(lib, spec, 60, 1)
    assert area <= start
    assert area == pytest.approx(floorplan.area_of(lib, spec, rows))
    assert sorted(name for row in rows for name in row) == sorted(spec.instances)
    assert len(rows) <= composite.MAX_ROWS and max(map(len, rows)) <= composite.MAX_ROW_INSTANCES


def test_rows_the_router_refuses_have_no_area(sweep, monkeypatch):
    lib, specs = sweep

    def refuse(lib, spec):
        raise composite.PlanError(spec.name, "rows", "refused")

    monkeypatch.setattr(composite, "plan", refuse)
    assert floorplan.area_of(lib, specs[CELL], specs[CELL].rows) is None
    with pytest.raises(composite.PlanError, match="cannot be routed"):
        floorplan.search(lib, specs[CELL], 5, 1)


@pytest.mark.parametrize("arguments", [["sweep_w042"], ["no_such_cell"]])
def test_a_cell_that_is_no_composite_fails(arguments, capsys):
    assert floorplan.main(arguments + ["--folder", str(SWEEP), "--steps", "1"]) == 1
    assert "is not a described composite" in capsys.readouterr().err


def test_no_steps_fails():
    with pytest.raises(SystemExit):
        floorplan.main([CELL, "--folder", str(SWEEP), "--steps", "0"])
