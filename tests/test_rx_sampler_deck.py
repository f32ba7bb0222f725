# ---------------------------------------------------------------------------
# test_rx_sampler_deck.py    threshold search and decisions of rx_sampler.sp
# ---------------------------------------------------------------------------

import pytest

import deckrun
from deckrun import DeckError, standin

CODES = 128
SEARCHED = 9
SEARCH_RUNS = SEARCHED
MID = 64
GROUPS = ("low", "mid", "high")
DELAYS_PS = (150, 300, 200, 220, 260, 120)
DRIFT_START = 128e-9


def sampler(folder, offset_mv=3.0, step_mv=1.0, jump_mv=0.0, jump_code=MID, dead=0,
            delays_ps=DELAYS_PS, edit=None, hidden_mv=0.0, hidden_code=MID,
            drift_mv_per_ns=0.0):
    """rx_sampler.sp on the delay stand-in. delays_ps are the pos and neg
    delays of codes below 32, of the codes between and of codes above 96."""
    pos_low, neg_low, pos, neg, pos_high, neg_high = (d * 1e-12 for d in delays_ps)
    params = dict(standin_offset=offset_mv * 1e-3, standin_step=step_mv * 1e-3,
                  standin_jump=jump_mv * 1e-3, standin_jump_code=jump_code, standin_dead=dead,
                  standin_hidden=hidden_mv * 1e-3, standin_hidden_code=hidden_code,
                  standin_drift=drift_mv_per_ns * 1e6, standin_drift_start=DRIFT_START,
                  standin_delay_pos_low=pos_low, standin_delay_neg_low=neg_low,
                  standin_delay_pos=pos, standin_delay_neg=neg,
                  standin_delay_pos_high=pos_high, standin_delay_neg_high=neg_high)
    return deckrun.run("rx_sampler", [standin("rx_sampler_delay")], folder, params, edit)


def trim_figures(offset_mv, step_mv, jump_mv=0.0, jump_code=MID):
    """Figures of the stand-in, whose threshold at code c is offset - step *
    (c - 64), plus the jump from its code on."""
    th = [offset_mv - step_mv * (code - MID) + (jump_mv if code >= jump_code else 0.0)
          for code in range(CODES)]
    steps = [th[code] - th[code + 1] for code in range(CODES - 1)]
    return dict(trim_range_mv=min(th[0] - th[MID], th[MID] - th[CODES - 1]),
                trim_step_mv=max(steps), trim_step_min_mv=min(steps),
                trim_reversals=sum(step <= 0 for step in steps),
                sampler_mid_code_offset_mv=th[MID])


# ---------------------------------------------------------------------------
# Search and decisions with known answers
# ---------------------------------------------------------------------------

# The trim voltage of every code comes from an operating point, and the
# servo ends each search in a 0.1 mV dither, so a threshold is known within
# about 0.05 mV and the stand-in's delays come out within 2 ps. A jump of
# -1.5 mV makes one step 2.5 mV and a jump of +1.5 mV one step of -0.5 mV.
CASES = {
    "uniform": dict(offset_mv=3.0, step_mv=1.0, delays_ps=(150, 300, 200, 220, 260, 120)),
    "negative offset": dict(offset_mv=-4.0, step_mv=0.9, delays_ps=(300, 150, 220, 200, 120, 260)),
    "step off the prediction": dict(offset_mv=3.0, step_mv=1.0, jump_mv=-1.5, jump_code=40,
                                    delays_ps=(120, 140, 330, 180, 150, 170)),
    "reversal": dict(offset_mv=3.0, step_mv=1.0, jump_mv=1.5, jump_code=100,
                     delays_ps=(140, 120, 180, 200, 150, 340)),
}


@pytest.mark.parametrize("case", CASES)
def test_search_and_decisions(tmp_path, case):
    values = CASES[case]
    run = sampler(tmp_path, **values)
    trim = {name: values[name] for name in ("offset_mv", "step_mv", "jump_mv", "jump_code")
            if name in values}
    for name, value in trim_figures(**trim).items():
        assert run.figure(name) == pytest.approx(value, abs=0.04), name
    assert run.figure("trim_clipped_searches") == 0
    assert run.figure("trim_search_runs") == SEARCH_RUNS
    assert run.figure("sampler_settled_errors") == 0
    assert run.figure("sampler_settled_decisions") == 22

    delays = values["delays_ps"]
    for index, group in enumerate(GROUPS):
        pos, neg = delays[2 * index], delays[2 * index + 1]
        assert run.figure(f"sampler_decision_{group}_pos_ps") == pytest.approx(pos, abs=2)
        assert run.figure(f"sampler_decision_{group}_neg_ps") == pytest.approx(neg, abs=2)
        assert run.figure(f"sampler_decision_{group}_ps") == pytest.approx(max(pos, neg), abs=2)
    assert run.figure("sampler_decision_ps") == pytest.approx(max(delays), abs=2)


def test_known_cases_cover_both_orders():
    for index, group in enumerate(GROUPS):
        pairs = [case["delays_ps"][2 * index:2 * index + 2] for case in CASES.values()]
        assert any(pos > neg for pos, neg in pairs) and any(neg > pos for pos, neg in pairs), group
    worst = {GROUPS[case["delays_ps"].index(max(case["delays_ps"])) // 2] for case in CASES.values()}
    assert worst == set(GROUPS)
    assert trim_figures(3.0, 1.0, 1.5, 100)["trim_reversals"] == 1


# A step of the comparator's own offset does not show on gn, so the servo
# starts 5 mV off and still settles within its run. The searched
# thresholds carry the step into the range. Between searched codes it is
# spread over the sixteen steps, which is the deck's resolution for such
# a step.
def test_offset_step_off_the_prediction(tmp_path):
    run = sampler(tmp_path, 3.0, 1.0, hidden_mv=5.0, hidden_code=120)
    assert run.figure("trim_search_runs") == SEARCH_RUNS
    assert run.figure("trim_clipped_searches") == 0
    assert run.figure("trim_range_mv") == pytest.approx(58.0, abs=0.04)
    assert run.figure("trim_step_mv") == pytest.approx(1.0, abs=0.04)
    assert run.figure("trim_step_min_mv") == pytest.approx(1.0 - 5.0 / 15, abs=0.04)
    assert run.figure("trim_offset_spread_mv") == pytest.approx(5.0, abs=0.04)


# A threshold that starts to walk up by 0.5 mV/ns once the servo is frozen
# has moved 19 to 29 mV by decisions 20 to 30 of the run, so every settled
# decision above the threshold goes low and every one below it stays low.
def test_settled_drift_counted(tmp_path):
    run = sampler(tmp_path, 3.0, 1.0, drift_mv_per_ns=0.5)
    assert run.figure("sampler_settled_errors") == 11
    assert run.figure("sampler_settled_decisions") == 22


# A 55 mV step is beyond what one servo run reaches, so that code is run
# again from where the first run ended, and the step then shows in the
# range of the codes above the middle.
def test_large_offset_step_run_again(tmp_path):
    run = sampler(tmp_path, 3.0, 1.0, hidden_mv=55.0, hidden_code=120)
    assert run.figure("trim_search_runs") == SEARCH_RUNS + 1
    assert run.figure("trim_clipped_searches") == 0
    assert run.figure("trim_range_mv") == pytest.approx(8.0, abs=0.04)
    assert run.figure("trim_reversals") == 15


# ---------------------------------------------------------------------------
# Decisions that are not made
# ---------------------------------------------------------------------------

# A polarity that never decides within the clock period leaves its code
# and the worst decision without figures, so their rows fail, whatever the
# other decisions read. A late qb leaves the servo's searches as they
# were, so the trim range still stands there. A late q is the servo's own
# input, so the range at code 127 is not a known answer.
@pytest.mark.parametrize("delays_ps, group, message, trim_range", [
    ((150, 300, 200, 4000, 260, 120), "mid", "clock edge 62, code 64, not timed", 63.0),
    ((150, 300, 200, 220, 4000, 120), "high", "clock edge 62, code 127, not timed", None),
], ids=["neg at mid code", "pos at high code"])
def test_decision_never_made_fails(tmp_path, delays_ps, group, message, trim_range):
    run = sampler(tmp_path, delays_ps=delays_ps)
    assert f"missed: decision at {message}" in run.output
    if trim_range is not None:
        assert run.figures["trim_range_mv"] == pytest.approx(trim_range, abs=0.04)
    assert "sampler_decision_ps" not in run.figures
    assert not any(name.startswith(f"sampler_decision_{group}") for name in run.figures)
    for index, other in enumerate(GROUPS):
        if other != group:
            expected = max(delays_ps[2 * index:2 * index + 2])
            assert run.figures[f"sampler_decision_{other}_ps"] == pytest.approx(expected, abs=2)
    with pytest.raises(DeckError):
        run.figure("sampler_decision_ps")


# A dead sampler also leaves the decision measures without an edge, so the
# run fails as a whole.
def test_dead_output_clips_every_search(tmp_path):
    run = sampler(tmp_path, dead=1)
    assert run.failed
    assert run.figures.get("trim_clipped_searches") == SEARCHED
    assert run.figures.get("trim_search_runs") == 2 * SEARCHED
    assert run.figures.get("trim_step_mv") == 1000
    assert not any(name.startswith("sampler_decision") for name in run.figures)


# q and qb swapped at the sampler turn every decision over
def test_swapped_outputs_fail(tmp_path):
    run = sampler(tmp_path, edit=deckrun.swap_sampler_outputs)
    assert run.failed
    assert run.figures.get("trim_clipped_searches", 0) > 0
    assert "sampler_decision_ps" not in run.figures


# A trim voltage far outside the DAC's range, as a false operating point
# gives, fails the run
def test_trim_voltage_out_of_range_fails(tmp_path):
    run = sampler(tmp_path, 3.0, 1.0, jump_mv=500.0, jump_code=100)
    assert run.failed
    assert "trim voltage at code 100 out of range" in run.output


def test_missing_sampler_fails(tmp_path):
    run = deckrun.run("rx_sampler", [], tmp_path)
    assert run.failed
    with pytest.raises(DeckError):
        run.figure("trim_step_mv")
