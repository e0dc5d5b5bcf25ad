import re

import pytest

from agate_ladder.readers import ReaderError
from agate_ladder.spines import paths, readers
from tests.test_spine_paths import CORNER, SPINES, made_up_libraries

CONDITION = "tt_025C_1v80"


@pytest.fixture()
def libraries(tmp_path):
    return made_up_libraries(tmp_path / "lib")


@pytest.fixture()
def written(libraries, tmp_path):
    return paths.write_sdf(SPINES, CORNER, paths.liberty_paths(libraries, CORNER), tmp_path / f"spine_top__{CONDITION}.sdf")


def test_opensta_reads_the_sdf_and_annotates_every_cell_arc(libraries, written):
    annotated, _ = readers.read_sdf(written, libraries)
    assert annotated == 6
    assert readers.main([str(written), "--lib", str(libraries)]) == 0


def test_an_sdf_that_leaves_an_arc_out_fails(libraries, written):
    text = written.read_text()
    written.write_text(re.sub(r'  \(CELL\n    \(CELLTYPE "agate_inv_4"\)\n    \(INSTANCE load_1\).*?\n  \)\n', "", text,
                              flags=re.S))
    assert written.read_text() != text
    with pytest.raises(ReaderError, match="5 of 6 cell arcs annotated"):
        readers.read_sdf(written, libraries)


@pytest.mark.parametrize("text", ["", "(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (CELL\n", "(DELAYFILE (CELL (CELLTYPE \"x\")))\n"])
def test_a_garbled_sdf_fails(libraries, written, text):
    written.write_text(text)
    with pytest.raises(ReaderError):
        readers.read_sdf(written, libraries)


def test_a_missing_sdf_or_library_or_a_badly_named_sdf_fails(libraries, written, tmp_path):
    with pytest.raises(ReaderError, match="not found"):
        readers.read_sdf(tmp_path / f"spine_top__{CONDITION}_none.sdf", libraries)
    renamed = written.rename(tmp_path / "top.sdf")
    with pytest.raises(ReaderError, match="not named"):
        readers.read_sdf(renamed, libraries)
    (libraries / f"agate_spines__{CONDITION}.lib").unlink()
    with pytest.raises(ReaderError, match="not found"):
        readers.read_sdf(written, libraries)
    assert readers.main([str(renamed), "--lib", str(libraries)]) == 1


def test_yosys_keeps_the_macros_and_maps_the_rest_onto_the_drivers(libraries):
    used, _ = readers.map_with_yosys(libraries, CONDITION)
    assert used == {"agate_buf_2": 2, "agate_inv_4": 2, SPINES[0].name: 1, SPINES[1].name: 1}


def test_yosys_refuses_a_design_with_a_cell_that_is_not_ours(libraries, tmp_path):
    design = tmp_path / "spine_top.v"
    design.write_text(paths.SPINE_TOP.read_text().replace("agate_inv_4 load_1", "sky130_fd_sc_hd__inv_4 load_1"))
    with pytest.raises(ReaderError):
        readers.map_with_yosys(libraries, CONDITION, design)


def test_yosys_needs_the_spines_library(libraries):
    (libraries / f"agate_spines__{CONDITION}.lib").unlink()
    with pytest.raises(ReaderError, match="not found"):
        readers.map_with_yosys(libraries, CONDITION)
