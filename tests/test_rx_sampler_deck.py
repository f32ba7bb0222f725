# ---------------------------------------------------------------------------
# test_rx_sampler_deck.py    threshold search of rx_sampler.sp
# ---------------------------------------------------------------------------

import pytest

import deckrun
from deckrun import DeckError, cell, standin


def search(tmp_path, offset_mv, step_mv, jump_mv=0.0, jump_code=64, dead=0):
    params = dict(standin_offset=offset_mv * 1e-3, standin_step=step_mv * 1e-3, standin_dead=dead,
                  standin_jump=jump_mv * 1e-3, standin_jump_code=jump_code)
    return deckrun.run("rx_sampler", [standin("rx_sampler_jump"), cell("rx_vrefcap")], tmp_path, params)


# Code c decides at offset - step * (c - 32), plus the jump from its code on.
# The search resolves 0.016 mV, and a step is the difference of two
# thresholds.
@pytest.mark.parametrize("offset_mv, step_mv", [(3.0, 2.5), (-4.0, 2.0)])
def test_uniform_trim(tmp_path, offset_mv, step_mv):
    run = search(tmp_path, offset_mv, step_mv)
    assert run.figure("sampler_mid_code_offset_mv") == pytest.approx(offset_mv, abs=0.02)
    assert run.figure("trim_step_mv") == pytest.approx(step_mv, abs=0.04)
    assert run.figure("trim_step_min_mv") == pytest.approx(step_mv, abs=0.04)
    assert run.figure("trim_range_mv") == pytest.approx(31 * step_mv, abs=0.04)
    assert run.figure("trim_reversals") == 0
    assert run.figure("trim_clipped_searches") == 0


# A step 1.5 mV off the previous one leaves the 2 mV window twice, at the
# code of the jump and at the code after it, and both are searched again.
def test_step_off_the_prediction(tmp_path):
    run = search(tmp_path, 3.0, 2.5, jump_mv=1.5, jump_code=40)
    assert run.figure("trim_step_min_mv") == pytest.approx(1.0, abs=0.04)
    assert run.figure("trim_step_mv") == pytest.approx(2.5, abs=0.04)
    assert run.figure("trim_range_mv") == pytest.approx(31 * 2.5 - 1.5, abs=0.04)
    assert run.figure("trim_reversals") == 0
    assert run.figure("trim_clipped_searches") == 0


def test_reversal_is_counted(tmp_path):
    run = search(tmp_path, 3.0, 2.5, jump_mv=3.5, jump_code=40)
    assert run.figure("trim_step_min_mv") == pytest.approx(-1.0, abs=0.04)
    assert run.figure("trim_reversals") == 1
    assert run.figure("trim_clipped_searches") == 0


# A threshold 2.5 mV above the previous one lies outside the wide window too
def test_reversal_beyond_the_window_is_clipped(tmp_path):
    run = search(tmp_path, 3.0, 2.5, jump_mv=5.0, jump_code=40)
    assert run.figure("trim_clipped_searches") == 1
    assert run.figure("trim_range_mv") == 0
    assert run.figure("trim_step_mv") == 1000


# A dead sampler also leaves the decision measures without an edge, so the
# run fails as a whole.
def test_dead_output_clips_every_search(tmp_path):
    run = search(tmp_path, 3.0, 2.5, dead=1)
    assert run.failed
    assert run.figures.get("trim_clipped_searches") == 64
    assert run.figures.get("trim_step_mv") == 1000


def test_missing_sampler_fails(tmp_path):
    run = deckrun.run("rx_sampler", [cell("rx_vrefcap")], tmp_path)
    assert run.failed
    with pytest.raises(DeckError):
        run.figure("trim_step_mv")
