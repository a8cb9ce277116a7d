# ----------------------------------------------------------------------
# test_draw.py: random composite descriptions
# ----------------------------------------------------------------------

from pathlib import Path

import pytest

from auctile import draw, loader

ROOT  = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
SWEEP = ROOT / "tests" / "cases" / "sweep"


@pytest.fixture(scope="module")
def specs():
    return loader.load_all(CELLS, SWEEP)


def texts(folder):
    return {path.name: path.read_text() for path in sorted(Path(folder).glob("*.yaml"))}


# ----------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("nested", [False, True])
def test_same_seed_same_files(specs, tmp_path, nested):
    for folder in ("first", "second"):
        draw.write(draw.draw(2214, 4, nested, specs), 2214, tmp_path / folder)
    first = texts(tmp_path / "first")
    assert len(first) == (14 if nested else 4)
    assert first == texts(tmp_path / "second")


def test_two_seeds_differ(specs, tmp_path):
    for seed in (2214, 2215):
        draw.write(draw.draw(seed, 4, False, specs), seed, tmp_path / str(seed))
    first = list(texts(tmp_path / "2214").values())
    second = list(texts(tmp_path / "2215").values())
    assert all(one.replace("2214", "") != other.replace("2215", "") for one, other in zip(first, second))


# ----------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------

def test_small_sample_loads(specs, tmp_path):
    drafts = draw.draw(2214, 4, False, specs)
    draw.write(drafts, 2214, tmp_path)
    cells = loader.load_all(CELLS, SWEEP, tmp_path)
    for name in drafts:
        assert cells[name].primitive == "composite"
        assert cells[name].path == str(tmp_path / f"{name}.yaml")


# ----------------------------------------------------------------------
# Rules of a draw, over many seeds
# ----------------------------------------------------------------------

def test_drafts_keep_the_composite_rules(specs):
    pool = draw.parts(specs)
    for seed in range(40):
        for name, item in draw.draw(seed, 3, True, specs).items():
            assert draw.MIN_INSTANCES <= len(item.instances) <= draw.MAX_INSTANCES
            assert 1 <= len(item.rows) <= draw.MAX_ROWS
            assert sorted(member for row in item.rows for member in row) == sorted(item.instances)
            pins = {}
            for member, (cell, nets) in item.instances.items():
                assert cell not in draw.LARGE
                assert len(set(nets.values())) == len(nets)
                part = pool[cell] if cell in pool else None
                if part is not None and part.substrate:
                    assert nets[part.substrate] == draw.SUBSTRATE
                for net in nets.values():
                    pins[net] = pins.get(net, 0) + 1
            assert set(item.ports) <= set(pins)
            assert all(count > 1 for net, count in pins.items() if net not in item.ports)


def test_held_composites_expose_the_substrate(specs):
    drafts = draw.draw(2214, 2, True, specs)
    held = {inner for item in drafts.values() for inner in item.holds}
    assert len(held) == 6
    for name in held:
        assert draw.SUBSTRATE in drafts[name].ports or not drafts[name].substrate
    for item in drafts.values():
        for cell, nets in item.instances.values():
            if cell in held and drafts[cell].substrate:
                assert nets[draw.SUBSTRATE] == draw.SUBSTRATE

    # One holder sorts before the composite it holds
    assert any(inner > name for name, item in drafts.items() for inner in item.holds)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["--seed", "1", "--count", "-3"],
    ["--seed", "1", "--count", "0"],
    ["--seed", "1", "--count", "many"],
    ["--seed", "-1", "--count", "2"],
    ["--seed", "1", "--count", "2", "--jobs", "9"],
    ["--count", "2"],
])
def test_garbled_arguments_fail(tmp_path, arguments, capsys):
    with pytest.raises(SystemExit) as caught:
        draw.main(arguments + ["--out", str(tmp_path)])
    assert caught.value.code == 2
    assert "auctile.draw: error" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
