# =============================================================================
# test_model_bench.py : decks and headers that the model benches write
# =============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model as bench  # noqa: E402

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1
.temp 27
"""


def test_sampler_deck_is_cut_to_32_holds():
    deck = bench.sampler_deck()
    original = (ROOT / "bench" / "sampler_sfdr.sp").read_text()
    assert deck.splitlines()[0] == original.splitlines()[0]
    assert re.search(r"^\.param stop\s+= 6\.85u$", deck, re.MULTILINE)
    assert re.findall(r"^\.options reltol=\S+$", deck, re.MULTILINE) == \
        re.findall(r"^\.options reltol=\S+$", original, re.MULTILINE)
    assert "wrdata held.txt v(sample) v(xcore.topp) v(xcore.topn)" in deck
    assert "nodes.txt" not in deck


def test_mismatch_header_sets_switch_and_seed():
    text = bench.mismatch_header(HEADER, 1003)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=1003" in text
    assert ".param MC_PR_SWITCH=0" in text


@pytest.mark.parametrize("header", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    HEADER.replace(".option seed=1\n", "")])
def test_header_without_its_lines_fails(header):
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(header, 1001)


def test_kit_cells_need_the_kit_folder():
    assert bench.kit_cells(HEADER, "r1 a b 1k\n") == ""
    with pytest.raises(bench.BenchError):
        bench.kit_cells("* no kit\n", "x1 a 0 0 v v y sky130_fd_sc_hd__buf_2\n")
    with pytest.raises(bench.BenchError):
        bench.kit_cells(HEADER, "x1 a 0 0 v v y sky130_fd_sc_hd__buf_2\n")


def test_parameter_file_lists_every_name_once():
    text = bench.model_parameters([1e-3] * 9, 1.2, 0.0, 0.0, 0.0, None, None, 1)
    names = [line.split()[0] for line in text.splitlines()]
    assert len(names) == len(set(names)) == 9 + 2 * 16 + 13


def test_plate_difference_inverts_plate_charge():
    difference = np.linspace(-1.3, 1.3, 27)
    for top_load in (0.0, -1.4e-3, 2e-3):
        charge = bench.plate_charge(difference, top_load)
        assert np.allclose(bench.plate_difference(charge, top_load), difference, atol=1e-12)
