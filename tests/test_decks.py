# ---------------------------------------------------------------------------
# test_decks.py    known answers for the block deck measurements
# ---------------------------------------------------------------------------

import math
import re

import numpy
import pytest

import deckrun
from deckrun import DeckError, cell, standin
from toulane import prbs


def parallel(a, b):
    return a * b / (a + b)


def replace_exact(*changes):
    """Edit for a copy of a deck, each (old, new, times) found exactly."""
    def edit(text):
        for old, new, times in changes:
            if text.count(old) != times:
                raise DeckError(f"deck text {old!r} not found {times} times")
            text = text.replace(old, new)
        return text
    return edit


def replace_once(*pairs):
    return replace_exact(*[(old, new, 1) for old, new in pairs])


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """Run a deck once per set of cells, parameters and edits."""
    runs = {}

    def run(name, cells, params=None, edit=None, key=None):
        if edit is not None and key is None:
            raise DeckError("an edited deck needs its own key")
        index = (name, tuple(map(str, cells)), tuple(sorted((params or {}).items())), key)
        if index not in runs:
            folder = tmp_path_factory.mktemp(name)
            runs[index] = deckrun.run(name, cells, folder, params=params, edit=edit)
        return runs[index]
    return run


# ---------------------------------------------------------------------------
# tx_driver.sp
# ---------------------------------------------------------------------------

PAD_C = 200e-15
LINE_C = 200e-15 + 55e-12 / 50 + 200e-15


def driver(deck, rpu, rpd):
    params = dict(standin_rpu=rpu, standin_rpd=rpd, standin_cin=5e-15, standin_cown=100e-15)
    return deck("tx_driver", [standin("tx_driver")], params)


@pytest.mark.parametrize("rpu, rpd, worse", [
    (60, 45, "pu"),
    (45, 60, "pd"),
    (52, 35, "pd"),
    (35, 52, "pu"),
])
def test_driver_rout(deck, rpu, rpd, worse):
    run = driver(deck, rpu, rpd)
    assert run.figure("rout_pu_ohm") == pytest.approx(rpu, rel=0.02)
    assert run.figure("rout_pd_ohm") == pytest.approx(rpd, rel=0.02)
    expected = rpu if worse == "pu" else rpd
    assert run.figure("rout_ohm") == pytest.approx(expected, rel=0.02)


def test_driver_rout_doubled_resistor(deck):
    run = driver(deck, 120, 45)
    assert run.figure("rout_pu_ohm") == pytest.approx(120, rel=0.02)
    assert run.figure("rout_pu_ohm") != pytest.approx(60, rel=0.1)
    assert run.figure("rout_ohm") == pytest.approx(120, rel=0.02)


@pytest.mark.parametrize("rpu, rpd", [(60, 45), (45, 60)])
def test_driver_edges(deck, rpu, rpd):
    run = driver(deck, rpu, rpd)
    rise = math.log(4) * parallel(rpu, 50) * PAD_C * 1e12
    fall = math.log(4) * parallel(rpd, 50) * PAD_C * 1e12
    assert run.figure("rise_ps") == pytest.approx(rise, rel=0.05)
    assert run.figure("fall_ps") == pytest.approx(fall, rel=0.05)
    assert run.figure("edge_ps") == pytest.approx(max(rise, fall), rel=0.05)


def test_driver_delay(deck):
    # The input edges of the kit inverters differ a little between rise and
    # fall, so the known part is taken from both orders of the two resistors.
    def half_crossing(tau_side, r_on, r_off):
        return tau_side * math.log(1 + (r_on + 50) / (r_off + 50))

    rise = half_crossing(parallel(60, 50) * PAD_C, 60, 45)
    fall = half_crossing(parallel(45, 50) * PAD_C, 45, 60)
    first = driver(deck, 60, 45)
    second = driver(deck, 45, 60)
    skew_first = first.figure("delay_rise_ps") - first.figure("delay_fall_ps")
    skew_second = second.figure("delay_rise_ps") - second.figure("delay_fall_ps")
    assert (skew_first - skew_second) / 2 == pytest.approx((rise - fall) * 1e12, rel=0.25)
    for run in (first, second):
        worse = max(run.figure("delay_rise_ps"), run.figure("delay_fall_ps"))
        assert run.figure("delay_ps") == pytest.approx(worse, abs=0.01)


def test_driver_energy_and_input(deck):
    run = driver(deck, 60, 45)
    assert run.figure("energy_load_pj") == pytest.approx(LINE_C * 1.8**2 / 2 * 1e12, rel=0.03)
    assert run.figure("energy_own_pj") == pytest.approx(100e-15 * 1.8**2 / 2 * 1e12, rel=0.1)
    total = run.figure("energy_load_pj") + run.figure("energy_own_pj")
    assert run.figure("energy_total_pj") == pytest.approx(total, rel=0.01)
    assert run.figure("cin_ff") == pytest.approx(5.0, rel=0.05)
    assert abs(run.figure("crowbar_ma")) < 1e-3


# ---------------------------------------------------------------------------
# tx_clkbuf.sp
# ---------------------------------------------------------------------------

# The stand-in follows a 50 ps linear input ramp across standin_vth, so the
# high time grows by 50 ps x (1 - 2 vth / vdd).
RAMP_PS = 50.0


def clkbuf(deck, vth, cin=1e-18):
    return deck("tx_clkbuf", [standin("tx_clkbuf")], dict(standin_vth=vth, standin_cin=cin))


@pytest.mark.parametrize("vth", [0.36, 1.44, 0.9])
def test_clkbuf_dcd(deck, vth):
    run = clkbuf(deck, vth)
    stretch = RAMP_PS * (1 - 2 * vth / 1.8)
    if stretch:
        assert run.figure("dcd_ps") == pytest.approx(abs(stretch), rel=0.2)
    else:
        assert run.figure("dcd_ps") < 2
    assert run.figure("duty_pct") == pytest.approx(50 + 100 * stretch / 2000, abs=0.2)


@pytest.mark.parametrize("vth", [0.36, 1.44])
def test_clkbuf_delay(deck, vth):
    run = clkbuf(deck, vth)
    skew = run.figure("delay_rise_ps") - run.figure("delay_fall_ps")
    assert skew == pytest.approx(-RAMP_PS * (1 - 2 * vth / 1.8), rel=0.1)
    worse = max(run.figure("delay_rise_ps"), run.figure("delay_fall_ps"))
    assert run.figure("delay_ps") == pytest.approx(worse, abs=0.01)


def test_clkbuf_input_capacitance(deck):
    run = clkbuf(deck, 0.9, cin=5e-15)
    assert run.figure("cin_ff") == pytest.approx(5.0, rel=0.05)


# ---------------------------------------------------------------------------
# tx_clkdiv.sp
# ---------------------------------------------------------------------------

def test_tx_clkdiv_real_cell(deck):
    run = deck("tx_clkdiv", [cell("tx_clkdiv")])
    assert run.figure("clk250_phase_slips") == 0


# Five releases are enough when every release slips.
TX_RELEASES = 5
tx_short = replace_exact((".tran 20p 286n", f".tran 20p {2 + 14.1 * TX_RELEASES:.1f}n", 1),
                         ("vector(20)", f"vector({TX_RELEASES})", 2),
                         ("while idx lt 20", f"while idx lt {TX_RELEASES}", 2))


def test_tx_clkdiv_clocks_swapped(deck):
    run = deck("tx_clkdiv", [standin("tx_clkdiv_swapped")], edit=tx_short, key="short")
    assert run.figure("clk250_phase_slips") == TX_RELEASES
    assert run.figure("clkdiv_delay_ps") > 1000


def test_tx_clkdiv_without_synchroniser(deck):
    run = deck("tx_clkdiv", [standin("tx_clkdiv_nosync")])
    assert run.figure("clk250_phase_slips") > 0


def test_tx_clkdiv_dead_output(deck):
    run = deck("tx_clkdiv", [standin("tx_clkdiv_dead")])
    assert run.figures.get("clk250_phase_slips") != 0
    with pytest.raises(DeckError):
        run.figure("clk250_phase_slips")


# ---------------------------------------------------------------------------
# rx_clkdiv.sp
# ---------------------------------------------------------------------------

# Six releases and no bisection keep each run near 10 CPU s. Every release
# of a one-flop synchroniser starts clk250 one ph9 edge early.
RX_RELEASES = 6
rx_short = replace_once(("while const.k < 20", f"while const.k < {RX_RELEASES}"),
                        ("while const.step < 6", "while const.step < 0"))


def rx_clkdiv(deck, divider):
    return deck("rx_clkdiv", [cell("rx_clkbuf"), divider], edit=rx_short, key="short")


def test_rx_clkdiv_real_cell(deck):
    run = rx_clkdiv(deck, cell("rx_clkdiv"))
    assert run.figure("clkdiv_phase_slips") == 0
    assert run.figure("clkdiv_release_margin_ps") == pytest.approx(50, abs=2)


def test_rx_clkdiv_one_synchroniser_flop(deck):
    run = rx_clkdiv(deck, standin("rx_clkdiv_onestage"))
    assert run.figure("clkdiv_phase_slips") == RX_RELEASES


def test_rx_clkdiv_dead_output(deck):
    run = rx_clkdiv(deck, standin("rx_clkdiv_dead"))
    assert run.figures.get("clkdiv_phase_slips") != 0
    assert run.figures.get("clkdiv_delay_ps") != 0


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_cell_file(deck):
    run = deck("tx_clkbuf", [deckrun.STANDINS / "absent.spice"], dict(standin_vth=0.9, standin_cin=1e-18))
    assert run.failed
    assert "dcd_ps" not in run.figures
    with pytest.raises(DeckError):
        run.figure("dcd_ps")


def test_cell_file_without_the_cell(deck):
    run = deck("tx_clkbuf", [standin("tx_driver")],
               dict(standin_rpu=50, standin_rpd=50, standin_cin=1e-18, standin_cown=1e-18))
    assert run.failed
    with pytest.raises(DeckError):
        run.figure("dcd_ps")


@pytest.mark.parametrize("old, new", [
    ("PULSE(0 {vdd} 0.5n", "PULSE(0 {vdd 0.5n"),
    ("let dcd_ps = abs(hout - hin)*1e12", "let dcd_ps = abs(hout - hin*1e12"),
    ("meas tran hout trig v(out)", "meas tran hout trig v(otu)"),
], ids=["netlist", "expression", "node"])
def test_garbled_deck_line(deck, old, new):
    run = deck("tx_clkbuf", [standin("tx_clkbuf")], dict(standin_vth=0.36, standin_cin=1e-18),
               edit=replace_once((old, new)), key=new)
    assert run.failed
    assert run.figures.get("dcd_ps") is None
    with pytest.raises(DeckError):
        run.figure("dcd_ps")


def test_parse_known_lines():
    figures, errors = deckrun.parse(
        "rout_ohm = 4.9311447817e+01\n"
        "df                  =  2.1e-10 targ=  3.7e-09 trig=  3.5e-09\n"
        "clk250_phase_slips = 0.000000e+00\n"
        "rise_ps = 3.4e\n"
        "Error: measure  tc1  when(WHEN) : out of interval\n")
    assert figures == {"rout_ohm": pytest.approx(49.311447817), "clk250_phase_slips": 0.0}
    assert errors == ["Error: measure  tc1  when(WHEN) : out of interval"]


# ---------------------------------------------------------------------------
# sampler.sp
# ---------------------------------------------------------------------------

def ideal_sampler(deck, offset_mv, step_mv, jump_mv=0.0, jump_code=64, dead=0):
    params = dict(standin_offset=offset_mv * 1e-3, standin_step=step_mv * 1e-3,
                  standin_jump=jump_mv * 1e-3, standin_jump_code=jump_code, standin_dead=dead)
    return deck("sampler", [standin("rx_sampler_ideal"), cell("rx_vrefcap")], params)


def ideal_threshold(code, offset_mv, step_mv, jump_mv=0.0, jump_code=64):
    return offset_mv - step_mv * (code - 64) + (jump_mv if code >= jump_code else 0.0)


# The search keeps the highest code whose threshold is still at or above
# vref, so the residual lies between 0 and one step. The found code and
# code 64 are resolved to 0.07 mV, and the steps beside the found code
# come from operating points of the trim voltage.
@pytest.mark.parametrize("offset_mv, step_mv, code, residual_mv", [
    (21.4, 1.0, 85, 0.4),
    (-13.7, 1.0, 50, 0.3),
    (21.4, 2.0, 74, 1.4),
    (-13.7, 0.9, 48, 0.7),
])
def test_sampler_trim_search(deck, offset_mv, step_mv, code, residual_mv):
    run = ideal_sampler(deck, offset_mv, step_mv)
    assert run.figure("trim_code") == code
    assert run.figure("offset_untrimmed_mv") == pytest.approx(offset_mv, abs=0.05)
    assert run.figure("offset_trimmed_signed_mv") == pytest.approx(residual_mv, abs=0.05)
    assert run.figure("offset_trimmed_mv") == pytest.approx(residual_mv, abs=0.05)
    assert run.figure("trim_code_at_limit") == 0
    assert run.figure("offset_search_clipped") == 0
    assert run.figure("trim_step_below_mv") == pytest.approx(step_mv, abs=0.05)
    assert run.figure("trim_step_above_mv") == pytest.approx(step_mv, abs=0.05)
    assert run.figure("trim_step_final_mv") == pytest.approx(step_mv, abs=0.05)


# One step of 3.5 mV beside the found code, above it or below it, among
# steps of 1 mV
@pytest.mark.parametrize("offset_mv, jump_code, code, below_mv, above_mv", [
    (21.4, 86, 85, 1.0, 3.5),
    (23.9, 85, 85, 3.5, 1.0),
])
def test_sampler_step_beside_found_code(deck, offset_mv, jump_code, code, below_mv, above_mv):
    run = ideal_sampler(deck, offset_mv, 1.0, jump_mv=-2.5, jump_code=jump_code)
    residual = ideal_threshold(code, offset_mv, 1.0, -2.5, jump_code)
    assert 0 <= residual < 1.0
    assert run.figure("trim_code") == code
    assert run.figure("offset_trimmed_mv") == pytest.approx(residual, abs=0.05)
    assert run.figure("trim_step_below_mv") == pytest.approx(below_mv, abs=0.05)
    assert run.figure("trim_step_above_mv") == pytest.approx(above_mv, abs=0.05)
    assert run.figure("trim_step_final_mv") == pytest.approx(3.5, abs=0.05)


# A step of 8 mV beside the found code is read in full
def test_sampler_large_step_beside_found_code(deck):
    run = ideal_sampler(deck, 21.4, 1.0, jump_mv=-7.0, jump_code=86)
    assert run.figure("trim_code") == 85
    assert run.figure("trim_step_above_mv") == pytest.approx(8.0, abs=0.1)
    assert run.figure("trim_step_final_mv") == pytest.approx(8.0, abs=0.1)


# At the ends of the code range only one neighbour exists
@pytest.mark.parametrize("offset_mv, code, residual_mv, side", [
    (80.4, 127, 80.4 - 63, "below"),
    (-80.4, 0, -80.4 + 64, "above"),
])
def test_sampler_offset_beyond_trim(deck, offset_mv, code, residual_mv, side):
    run = ideal_sampler(deck, offset_mv, 1.0)
    assert run.figure("trim_code") == code
    assert run.figure("trim_code_at_limit") == 1
    assert run.figure("offset_trimmed_mv") == pytest.approx(abs(residual_mv), abs=0.05)
    other = "above" if side == "below" else "below"
    assert run.figure(f"trim_step_{side}_mv") == pytest.approx(1.0, abs=0.05)
    assert f"trim_step_{other}_mv" not in run.figures
    assert run.figure("trim_step_final_mv") == pytest.approx(1.0, abs=0.05)


def test_sampler_dead_output_fails(deck):
    run = ideal_sampler(deck, 0.0, 1.0, dead=1)
    assert run.figure("offset_search_clipped") == 2
    assert run.figure("offset_trimmed_mv") == 1000
    assert run.figure("trim_step_final_mv") == 1000


def test_sampler_garbled_deck_line(deck):
    old = "let offset_trimmed_mv = abs(offsets[0])"
    run = deck("sampler", [standin("rx_sampler_ideal"), cell("rx_vrefcap")],
               dict(standin_offset=0.0214, standin_step=0.001, standin_jump=0,
                    standin_jump_code=64, standin_dead=0),
               edit=replace_once((old, old[:-1])), key="garbled")
    assert run.failed
    with pytest.raises(DeckError):
        run.figure("offset_trimmed_mv")


# ---------------------------------------------------------------------------
# rx_sampler_cal.sp
# ---------------------------------------------------------------------------

# With cal high every copy compares vref with its threshold, so all four
# find the code that the mismatch bench finds, whatever their inputs.
@pytest.mark.parametrize("offset_mv, step_mv, code, at_limit", [
    (21.4, 1.0, 85, 0),
    (-13.7, 0.9, 48, 0),
    (80.4, 1.0, 127, 4),
    (-80.4, 1.0, 0, 4),
])
def test_cal_codes(deck, offset_mv, step_mv, code, at_limit):
    params = dict(standin_offset=offset_mv * 1e-3, standin_step=step_mv * 1e-3,
                  standin_jump=0, standin_jump_code=64, standin_dead=0)
    run = deck("rx_sampler_cal", [standin("rx_sampler_ideal")], params)
    for name in ("cal_code_ref", "cal_code_inp_low", "cal_code_inp_high", "cal_code_inp_prbs"):
        assert run.figure(name) == code
    assert run.figure("cal_code_spread") == 0
    assert run.figure("cal_codes_at_limit") == at_limit
    assert run.figure("cal_vref_shift_mv") == pytest.approx(0, abs=0.01)


# ---------------------------------------------------------------------------
# rx_sampler_hold.sp
# ---------------------------------------------------------------------------

HOLD_DECK = deckrun.DECKS / "rx_sampler_hold.sp"


def hold_source():
    """The data moves as (start ns, end ns, rising), the clock's rising 50 %
    points and its high time from 50 % to 50 %, all in ns."""
    text = HOLD_DECK.read_text()
    start = text.index("PWL(")
    table = text[start + 4:text.index(")", start)]
    words = table.replace("+", " ").replace("{vdd}", "1").split()
    points = [(float(words[i].rstrip("n")), int(words[i + 1])) for i in range(0, len(words), 2)]
    moves = [(t0, t1, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]
    clock = re.search(r"PULSE\(0 \{vdd\} ([\d.]+)n (\d+)p (\d+)p ([\d.]+)n ([\d.]+)n\)", text)
    delay, rise, fall, width, period = (float(x) for x in clock.groups())
    stop = float(re.search(r"^tran 5p ([\d.]+)n", text, re.M).group(1))
    edges = [delay + rise / 2000 + period * k for k in range(int(stop // period) + 1)]
    low = delay + rise / 1000 + width + fall / 2000
    return moves, edges, low - edges[0]


def test_hold_moves_only_in_precharge():
    moves, edges, high = hold_source()
    assert len(moves) == 20
    late = {True: 0, False: 0}
    for t0, t1, rising in moves:
        edge = max(e for e in edges if e <= t0)
        assert t0 >= edge + high and t1 < edge + 2.0, (t0, t1)
        if edge + 2.0 - t1 < 0.5:
            late[rising] += 1
    assert late[True] == 5 and late[False] == 5
    assert [rising for _, _, rising in moves] == [k % 2 == 0 for k in range(20)]


def hold(deck, pos_ps, neg_ps):
    params = dict(standin_offset=0, standin_step=1e-3, standin_jump=0, standin_jump_code=64,
                  standin_hidden=0, standin_hidden_code=64, standin_drift=0,
                  standin_drift_start=0,
                  standin_dead=0,
                  standin_delay_pos=pos_ps * 1e-12, standin_delay_neg=neg_ps * 1e-12,
                  standin_delay_pos_low=5e-9, standin_delay_neg_low=5e-9,
                  standin_delay_pos_high=5e-9, standin_delay_neg_high=5e-9)
    return deck("rx_sampler_hold", [standin("rx_sampler_delay")], params)


# The stand-in holds q from its decision to the next one. With q 1.5 ns
# late every decision after the first changes q inside its window, and
# the last one, checked only up to 1.08 ns after its edge, still reads the
# old level.
@pytest.mark.parametrize("pos_ps, changes, wrong", [
    (150, 0, 0),
    (500, 0, 0),
    (1500, 19, 1),
])
def test_hold_counts(deck, pos_ps, changes, wrong):
    run = hold(deck, pos_ps, 150)
    assert run.figure("sampler_hold_changes") == changes
    assert run.figure("sampler_hold_wrong") == wrong
    assert run.figure("sampler_hold_flips") == changes + wrong
    assert run.figure("sampler_hold_decisions") == 21


def test_hold_garbled_measure(deck):
    old = "meas tran q_high max v(q)"
    params = dict(standin_offset=0, standin_step=1e-3, standin_jump=0, standin_jump_code=64,
                  standin_hidden=0, standin_hidden_code=64, standin_drift=0,
                  standin_drift_start=0,
                  standin_dead=0,
                  standin_delay_pos=150e-12, standin_delay_neg=150e-12,
                  standin_delay_pos_low=5e-9, standin_delay_neg_low=5e-9,
                  standin_delay_pos_high=5e-9, standin_delay_neg_high=5e-9)
    run = deck("rx_sampler_hold", [standin("rx_sampler_delay")], params,
               edit=replace_once((old, old.replace("v(q)", "v(qx)"))), key="garbled")
    assert run.failed
    assert "hold measure failed at decision 0" in run.output
    assert run.figures.get("sampler_hold_flips", 0) >= 100


# ---------------------------------------------------------------------------
# rx_sampler_ripple.sp
# ---------------------------------------------------------------------------

OPEN = 1e15
RIPPLE_DECK = deckrun.DECKS / "rx_sampler_ripple.sp"


def ripple_source():
    """The deck's PRBS table as (ns, level) points, and its window in ns."""
    text = RIPPLE_DECK.read_text()
    table = text[text.index("pwl(") + 4:text.index(")", text.index("pwl("))]
    words = table.replace("+", " ").replace("{vdd}", "1").split()
    points = [(float(words[i].rstrip("n")), int(words[i + 1])) for i in range(0, len(words), 2)]
    start = float(re.search(r"let span = time ge ([\d.]+)n", text).group(1))
    stop = float(re.search(r"^tran 5p ([\d.]+)n", text, re.M).group(1))
    return points, start, stop


def high_fraction(points, start, stop, step=1e-4):
    """Time fraction of the source at vdd over the window, edges included."""
    times = [t for t, _ in points]
    levels = [v for _, v in points]
    count = round((stop - start) / step)
    samples = [start + (n + 0.5) * step for n in range(count)]
    return sum(numpy.interp(samples, times, levels)) / count


def coupled_vref(source, rcouple, rup, rdown, vdd=1.8):
    """Static vref under twelve coupled stand-ins, with the deck's 500 ohm
    from mid-rail and 51 ohm from the source."""
    g = 12 / rcouple
    a11 = 1 / 500 + g + 12 / rup + 12 / rdown
    a22 = 1 / 51 + g
    b1 = vdd / 2 / 500 + 12 * vdd / rup
    b2 = source / 51
    return (b1 * a22 + g * b2) / (a11 * a22 - g * g)


# The deck's vref capacitor is cut to 10 fF, so that vref settles within
# every bit and reaches its divider value.
SMALL_VREF_CAP = ("cref     vrefr 0     5.8p", "cref     vrefr 0     10f")


def coupled_sampler(deck, rcouple, rup, rdown, edit=None, key="small cap"):
    params = dict(standin_rcouple=rcouple, standin_rup=rup, standin_rdown=rdown)
    changes = [SMALL_VREF_CAP] + ([edit] if edit else [])
    return deck("rx_sampler_ripple", [standin("rx_sampler_coupled")], params,
                edit=replace_once(*changes), key=key)


# About 1 mV either way from the coupling, and 2 mV on one side when a pull
# to a rail is added, so a peak-to-peak reading or a one-sided maximum is
# off by a factor of 2.
@pytest.mark.parametrize("rup, rdown", [
    (OPEN, OPEN),
    (OPEN, 5.4e6),
    (5.4e6, OPEN),
], ids=["coupled", "pulled low", "pulled high"])
def test_ripple_known_divider(deck, rup, rdown):
    rcouple = 5.4e6
    high = coupled_vref(1.8, rcouple, rup, rdown) - 0.9
    low = coupled_vref(0.0, rcouple, rup, rdown) - 0.9
    points, start, stop = ripple_source()
    mean = low + (high - low) * high_fraction(points, start, stop)
    run = coupled_sampler(deck, rcouple, rup, rdown)
    assert run.figure("vref_ripple_mv") == pytest.approx(1e3 * max(abs(high), abs(low)), abs=0.01)
    assert run.figure("vref_startup_mv") == pytest.approx(1e3 * max(abs(high), abs(low)), abs=0.01)
    assert run.figure("vref_mean_shift_mv") == pytest.approx(1e3 * mean, abs=0.01)


def test_ripple_pattern_is_prbs7():
    points, start, stop = ripple_source()
    count = round((stop - 0.2) / 0.5)
    bits = [[v for t, v in points if t <= 0.45 + 0.5 * k][-1] for k in range(count)]
    stream = prbs.prbs7(127 + count).tolist()
    assert bits == stream[90:90 + count]
    assert points[0][1] == 0

    # the window holds the longest runs
    first = math.ceil((start - 0.2) / 0.5)
    inside = "".join(map(str, bits[first:]))
    assert "1111111" in inside and "000000" in inside


def test_ripple_garbled_deck_line(deck):
    old = "let vref_ripple_mv = 1000*vecmax(abs(v(vrefr) - vh)*span)"
    run = coupled_sampler(deck, 5.4e6, OPEN, OPEN,
                          edit=(old, old.replace("vrefr", "vrefx")), key="garbled")
    assert run.failed
    with pytest.raises(DeckError):
        run.figure("vref_ripple_mv")
