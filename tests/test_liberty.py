# ---------------------------------------------------------------------------
# test_liberty.py    Liberty tables and the launch delay
# ---------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from toulane import liberty

CASES = Path(__file__).parent / "cases"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
needs_kit = pytest.mark.skipif(not (Path(PDK) / liberty.LIB_DIR).is_dir(), reason="PDK not installed")


def test_known_table_point():
    library = liberty.Library(CASES / "liberty_small.lib")
    table = library.table("cell_a", "X", "A", "cell_rise")
    assert table(0.1, 0.01) == pytest.approx(0.20)
    assert table(0.5, 0.05) == pytest.approx(0.60)


def test_interpolated_point():
    library = liberty.Library(CASES / "liberty_small.lib")
    table = library.table("cell_a", "X", "A", "cell_rise")
    # halfway on both axes between 0.20, 0.30, 0.40 and 0.60
    assert table(0.3, 0.03) == pytest.approx(0.375)


def test_worst_edge_is_taken_in_either_order():
    library = liberty.Library(CASES / "liberty_small.lib")
    assert library.arc("cell_a", "X", "A", 0.1, 0.01)[0] == pytest.approx(0.25)
    assert library.arc("cell_b", "X", "A", 0.1, 0.01)[0] == pytest.approx(0.25)


def test_missing_cell_fails():
    library = liberty.Library(CASES / "liberty_small.lib")
    with pytest.raises(liberty.LibertyError):
        library.table("cell_c", "X", "A", "cell_rise")


def test_missing_arc_fails():
    library = liberty.Library(CASES / "liberty_small.lib")
    with pytest.raises(liberty.LibertyError):
        library.table("cell_a", "X", "B", "cell_rise")


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError):
        liberty.Library(tmp_path / "absent.lib")


def test_unmapped_corner_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.lib_path("nokit_tt", PDK)


@needs_kit
def test_kit_dfxtp_point():
    # first entry of the dfxtp_1 CLK->Q cell_rise table in the kit's typical file
    library = liberty.Library(liberty.lib_path("tt_025C_1v80", PDK))
    table = library.table("sky130_fd_sc_hd__dfxtp_1", "Q", "CLK", "cell_rise")
    assert table(0.01, 0.0005) == pytest.approx(0.2692208, abs=1e-6)


@needs_kit
def test_kit_launch_delays_order():
    delays = {c: liberty.corner_launch_delay(c, PDK)[0] for c in liberty.CORNER_LIBS}
    assert 0.8 < delays["ff_n40C_1v89"] < delays["tt_025C_1v80"] < delays["ss_125C_1v71"] < 2.6
