# ----------------------------------------------------------------------
# test_tiler.py: cell file sizes and merged layouts
# ----------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from auctile import loader, tiler


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiler")
    specs = loader.load_all("cells")
    lib = tiler.draw_all(specs)
    tiler.write_cells(lib, folder / "cells")
    for name in specs:
        tiler.merge(name, folder / "cells", folder / "gds" / f"{name}.gds")
    return folder, specs


# ----------------------------------------------------------------------
# Cell files
# ----------------------------------------------------------------------

def test_every_cell_file_is_under_the_limit(built):
    folder, _ = built
    assert list((folder / "cells").glob("*.gds"))
    assert tiler.oversized(folder / "cells") == []


def test_a_file_just_over_the_limit_is_found(tmp_path):
    (tmp_path / "big.gds").write_bytes(b"\0" * (tiler.LIMIT_BYTES + 1))
    (tmp_path / "edge.gds").write_bytes(b"\0" * tiler.LIMIT_BYTES)
    assert tiler.oversized(tmp_path) == [("big.gds", tiler.LIMIT_BYTES + 1)]


def test_cell_files_leave_sub_cells_undefined(built):
    folder, _ = built
    assert tiler.children_of(folder / "cells" / "pair_n.gds")


# ----------------------------------------------------------------------
# Merged layouts
# ----------------------------------------------------------------------

def test_merged_layouts_define_every_reference(built):
    folder, specs = built
    for name in specs:
        assert tiler.check_file(folder / "gds" / f"{name}.gds") == []


def test_merged_layout_keeps_every_device(built):
    folder, _ = built
    layout = db.Layout()
    layout.read(str(folder / "gds" / "pair_n.gds"))
    top = layout.cell("pair_n")
    gates = db.Region(top.begin_shapes_rec(layout.layer(66, 20))) & db.Region(top.begin_shapes_rec(layout.layer(65, 20)))
    assert gates.count() == 12


def test_merge_fails_on_a_missing_cell_file(built, tmp_path):
    folder, _ = built
    copy = tmp_path / "cells"
    shutil.copytree(folder / "cells", copy)
    (copy / "pair_n_unit.gds").unlink()
    with pytest.raises(tiler.MergeError, match="pair_n_unit"):
        tiler.merge("pair_n", copy, tmp_path / "pair_n.gds")


def test_an_undefined_reference_is_found(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    child.ghost_cell = True
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(tmp_path / "top.gds"))
    assert tiler.check_file(tmp_path / "top.gds") == ["child"]


def test_a_garbled_cell_file_fails(built, tmp_path):
    folder, _ = built
    copy = tmp_path / "cells"
    shutil.copytree(folder / "cells", copy)
    (copy / "pair_n_ring.gds").write_bytes(b"not a layout")
    with pytest.raises(tiler.MergeError, match="pair_n_ring"):
        tiler.merge("pair_n", copy, tmp_path / "pair_n.gds")
