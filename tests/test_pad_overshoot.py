# ---------------------------------------------------------------------------
# test_pad_overshoot.py    known answers for the pad overshoot deck
# ---------------------------------------------------------------------------

import pytest

import deckrun
from deckrun import DeckError, standin

VDD = 1.8
Z0 = 50.0
CHANNEL = f".include {deckrun.ROOT}/build/channel/channel.spice"
LOADS = ["Cvfar vfar 0 850f", "Cafar afar 0 850f", "Cbfar bfar 0 850f"]


def far_step(resistance):
    """First far-end level of a 0 to VDD step through resistance into an open line."""
    return 2 * VDD * Z0 / (Z0 + resistance)


def lossless(include):
    """Stand-in channel in place of the ladder, and the far ends left open."""
    def edit(text):
        for old in [CHANNEL] + LOADS:
            if text.count(old) != 1:
                raise DeckError(f"deck text {old!r} not found once")
        text = text.replace(CHANNEL, f".include {include}")
        for old in LOADS:
            text = text.replace(old, "")
        return text
    return edit


def run(tmp_path, resistance, kick=1e-18, include=None):
    edit = lossless(include or standin("channel_lossless"))
    return deckrun.run("pad_overshoot", [standin("tx_driver_thevenin")], tmp_path,
                       params=dict(standin_rout=resistance, standin_ckick=kick), edit=edit)


# ---------------------------------------------------------------------------
# Own edges on uncoupled lines
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("resistance", [25.0, 100.0 / 3, 50.0])
def test_own_edges(tmp_path, resistance):
    result = run(tmp_path, resistance)
    over = far_step(resistance) - VDD
    assert result.figure("pad_peak_v") == pytest.approx(VDD + over, abs=0.015)
    assert result.figure("pad_trough_v") == pytest.approx(-over, abs=0.015)
    assert result.figure("pad_own_overshoot_mv") == pytest.approx(over * 1e3, abs=15)
    assert result.figure("pad_own_undershoot_mv") == pytest.approx(over * 1e3, abs=15)


def test_overshoot_not_halved(tmp_path):
    result = run(tmp_path, 25.0)
    assert result.figure("pad_own_overshoot_mv") == pytest.approx(600, rel=0.03)
    assert result.figure("pad_own_overshoot_mv") != pytest.approx(300, rel=0.3)


def test_kick_found_in_the_other_window(tmp_path):
    """A matched source has no overshoot after its edges, so the kick ahead
    of the fall sets the overshoot and the kick ahead of the rise the
    undershoot, the opposite windows to those of a low resistance. The
    windows left over read under 60 mV each."""
    result = run(tmp_path, 50.0, kick=10e-15)
    assert result.figure("pad_own_overshoot_mv") > 120
    assert result.figure("pad_own_undershoot_mv") > 120


def test_no_crosstalk_without_coupling(tmp_path):
    result = run(tmp_path, 25.0)
    assert abs(result.figure("pad_crosstalk_high_mv")) < 5
    assert abs(result.figure("pad_crosstalk_low_mv")) < 5


# ---------------------------------------------------------------------------
# Missing input
# ---------------------------------------------------------------------------

def test_missing_channel_fails(tmp_path):
    result = run(tmp_path, 50.0, include=tmp_path / "nochannel.spice")
    assert result.failed
    with pytest.raises(DeckError):
        result.figure("pad_peak_v")
