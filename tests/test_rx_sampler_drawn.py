# ---------------------------------------------------------------------------
# test_rx_sampler_drawn.py    decision time of rx_sampler_drawn.sp
# ---------------------------------------------------------------------------

import pytest

import deckrun
from deckrun import DeckError, standin


def drawn(tmp_path, pos_ps=200.0, neg_ps=200.0, offset_mv=0.0, dead=0, edit=None):
    """The delay stand-in at code 64, with delays far from the timed ones
    at the other codes, so a wrong code shows."""
    params = dict(standin_delay_pos=pos_ps * 1e-12, standin_delay_neg=neg_ps * 1e-12,
                  standin_delay_pos_low=50e-12, standin_delay_neg_low=50e-12,
                  standin_delay_pos_high=50e-12, standin_delay_neg_high=50e-12,
                  standin_offset=offset_mv * 1e-3, standin_step=1e-3,
                  standin_jump=0, standin_hidden=0, standin_hidden_code=64, standin_drift=0,
                  standin_drift_start=0,
                  standin_jump_code=64, standin_dead=dead)
    return deckrun.run("rx_sampler_drawn", [standin("rx_sampler_delay")], tmp_path, params, edit)


# The stand-in's delays come out within 1 ps
@pytest.mark.parametrize("pos_ps, neg_ps", [(150.0, 260.0), (260.0, 150.0)])
def test_worse_polarity(tmp_path, pos_ps, neg_ps):
    run = drawn(tmp_path, pos_ps, neg_ps)
    assert run.figure("decision_pos_ps") == pytest.approx(pos_ps, abs=3)
    assert run.figure("decision_neg_ps") == pytest.approx(neg_ps, abs=3)
    assert run.figure("decision_10mv_ps") == pytest.approx(max(pos_ps, neg_ps), abs=3)


# The search resolves 0.012 mV
@pytest.mark.parametrize("offset_mv", [6.0, -17.0, 41.0])
def test_threshold_found(tmp_path, offset_mv):
    run = drawn(tmp_path, 180.0, 120.0, offset_mv=offset_mv)
    assert run.figure("decision_threshold_mv") == pytest.approx(offset_mv, abs=0.02)
    assert run.figure("decision_10mv_ps") == pytest.approx(180.0, abs=3)


# The threshold window runs from -200 to +200 mV
@pytest.mark.parametrize("offset_mv", [205.0, -205.0])
def test_threshold_outside_window_fails(tmp_path, offset_mv):
    run = drawn(tmp_path, offset_mv=offset_mv)
    assert run.failed
    assert "clipped" in run.output
    assert "decision_10mv_ps" not in run.figures


# A polarity that takes longer than the clock period never gets timed
@pytest.mark.parametrize("pos_ps, neg_ps", [(4000.0, 200.0), (200.0, 4000.0)])
def test_decision_never_made_fails(tmp_path, pos_ps, neg_ps):
    run = drawn(tmp_path, pos_ps, neg_ps)
    assert run.failed
    assert "error: decision at clock edge" in run.output
    assert "decision_10mv_ps" not in run.figures


def test_dead_output_fails(tmp_path):
    run = drawn(tmp_path, dead=1)
    assert run.failed
    assert "decision_10mv_ps" not in run.figures


# q and qb swapped at the sampler turn every decision over
def test_swapped_outputs_fail(tmp_path):
    run = drawn(tmp_path, edit=deckrun.swap_sampler_outputs)
    assert run.failed
    assert "decision_10mv_ps" not in run.figures


def test_missing_sampler_fails(tmp_path):
    run = deckrun.run("rx_sampler_drawn", [], tmp_path)
    assert run.failed
    with pytest.raises(DeckError):
        run.figure("decision_10mv_ps")


# The timed decisions see 10 mV either side of the threshold, read from the
# stand-in's held input difference late in each evaluation
def test_overdrive_of_timed_decisions(tmp_path):
    probes = ("meas tran overdrive_pos find v(xdut.held) at=4.8n\n"
              "meas tran overdrive_neg find v(xdut.held) at=6.8n\n")

    def probe(text):
        anchor = "\nlet failed = 0\n"
        if text.count(anchor) != 1:
            raise DeckError("decision measures not found")
        return text.replace(anchor, "\n" + probes + anchor)
    run = drawn(tmp_path, 150.0, 260.0, offset_mv=4.0, edit=probe)
    assert run.figure("overdrive_pos") == pytest.approx(0.010, abs=0.0001)
    assert run.figure("overdrive_neg") == pytest.approx(-0.010, abs=0.0001)
