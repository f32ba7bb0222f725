# ---------------------------------------------------------------------------
# test_model.py    statistical model, block figures and taps
# ---------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest
import scipy.special
import scipy.stats

from toulane import blocks, model

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "model"
BLOCKS_TT = CASES / "blocks_tt"
UI = model.UI
TRIM_BITS = 7


# ---------------------------------------------------------------------------
# Synthetic models
# ---------------------------------------------------------------------------

class Stub:
    corner = "tt_025C_1v80"
    trim_bits = TRIM_BITS
    trim_step = 0.96e-3
    offset = -1e-3
    vdd = 1.8


def synthetic(victim, agg1=None, agg2=None, vdd=1.8):
    """Model whose three responses are given as functions of time from the bit start."""
    built = model.Model(blocks=Stub(), ends=None, vdd=vdd)
    built.time = np.arange(model.POINTS) * model.STEP - model.LEAD_UI * UI
    zero = lambda t: np.zeros_like(t)
    for source, shape in ((model.VICTIM, victim), (model.AGGRESSOR1, agg1 or zero),
                          (model.AGGRESSOR2, agg2 or zero)):
        wave = shape(built.time)
        built.pad[source] = wave
        built.gate[source] = wave
        built.decision[source] = wave
    return built


def rectangle(amplitude, start=0.0, width=UI):
    return lambda t: amplitude * ((t >= start) & (t < start + width))


def cursor_at(amplitude, when):
    """A response that is amplitude over the UI centred at when, zero elsewhere."""
    return lambda t: amplitude * (np.abs(t - when) < UI / 2)


# ---------------------------------------------------------------------------
# Pulse response
# ---------------------------------------------------------------------------

def test_rc_pulse_matches_closed_form():
    tau = 80e-12
    f = model.frequencies()
    pulse = model.pulse_response(1 / (1 + 2j * np.pi * f * tau), model.STEP / 100, 0.9)
    t = np.arange(model.POINTS) * model.STEP - model.LEAD_UI * UI
    during = 0.9 * (1 - np.exp(-np.clip(t, 0, None) / tau)) * (t >= 0) * (t < UI)
    after = 0.9 * (1 - np.exp(-UI / tau)) * np.exp(-np.clip(t - UI, 0, None) / tau) * (t >= UI)
    expected = during + after
    # skip the two grid points beside each edge, where the sampled step is ambiguous
    keep = (np.abs(t) > 2 * model.STEP) & (np.abs(t - UI) > 2 * model.STEP)
    assert np.max(np.abs(pulse - expected)[keep]) < 0.01
    assert pulse.sum() * model.STEP == pytest.approx(0.9 * UI, rel=1e-6)


def test_rc_pulse_catches_a_doubled_tau():
    f = model.frequencies()
    short = model.pulse_response(1 / (1 + 2j * np.pi * f * 40e-12), model.STEP / 100, 0.9)
    long = model.pulse_response(1 / (1 + 2j * np.pi * f * 80e-12), model.STEP / 100, 0.9)
    t = np.arange(model.POINTS) * model.STEP - model.LEAD_UI * UI
    at = np.argmin(np.abs(t - 80e-12))
    assert long[at] == pytest.approx(0.9 * (1 - math.exp(-1)), abs=0.01)
    assert short[at] == pytest.approx(0.9 * (1 - math.exp(-2)), abs=0.01)


# ---------------------------------------------------------------------------
# Statistical eye
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("jitter", [5e-12, 10e-12])
def test_jitter_eye_width_matches_erf(jitter):
    built = synthetic(rectangle(0.5))
    eye = model.statistical_eye(built, noise=1e-5, jitter=jitter, residual=0.0)
    # a transition on either side, half the time, moved past the sample by the jitter
    edge = jitter * math.sqrt(2) * scipy.special.erfcinv(4 * model.TARGET_BER)
    expected = (UI - 2 * edge) / UI
    assert eye.width == pytest.approx(expected, abs=2.5 * model.STEP / UI)


def test_noise_eye_height_matches_erf():
    noise = 10e-3
    built = synthetic(rectangle(0.5))
    eye = model.statistical_eye(built, noise=noise, jitter=0.0, residual=0.0)
    margin = noise * math.sqrt(2) * scipy.special.erfcinv(2 * model.TARGET_BER)
    assert eye.height == pytest.approx(2 * (0.5 - margin), abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.08, 0.02), (0.02, 0.08)])
def test_unequal_crosstalk_in_both_orders(first, second):
    built = synthetic(rectangle(0.5), cursor_at(first, UI / 2), cursor_at(second, UI / 2))
    eye = model.statistical_eye(built, noise=1e-5, jitter=0.0, residual=0.0)
    assert eye.height == pytest.approx(2 * (0.5 - first - second), abs=2e-3)
    peak, source = model.worst_crosstalk(built)
    assert peak == pytest.approx(max(first, second))
    assert source == (model.AGGRESSOR1 if first > second else model.AGGRESSOR2)


@pytest.mark.parametrize("side", [-1, 1])
def test_height_is_the_worst_within_a_sixth_of_a_ui(side):
    # A post-cursor that covers only one side of the centre closes the eye there.
    victim = rectangle(0.5)
    lump = lambda t: 0.1 * ((t - UI / 2) * side > UI / 12) * ((t - UI / 2) * side < UI / 2)
    built = synthetic(victim, lump)
    eye = model.statistical_eye(built, noise=1e-5, jitter=0.0, residual=0.0)
    assert eye.height == pytest.approx(2 * (0.5 - 0.1), abs=2e-3)
    assert np.max(eye.heights) == pytest.approx(1.0, abs=2e-3)


def test_residual_offset_takes_one_trim_step_from_the_height():
    built = synthetic(rectangle(0.5))
    eye = model.statistical_eye(built, noise=1e-5, jitter=0.0, residual=5e-3)
    assert eye.height == pytest.approx(1.0 - 10e-3, abs=2e-3)


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def copy_case(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(BLOCKS_TT, folder)
    return folder


def read_case(folder):
    return blocks.read_blocks(folder, "tt_025C_1v80", 1.8, 5, (8, 16, 24))


def test_block_case_reads_known_figures(tmp_path):
    found = read_case(copy_case(tmp_path))
    assert found.offset == pytest.approx(-2.29492e-3)
    assert found.trim_step == pytest.approx((40.3809 + 42.2363) / 16 * 1e-3)
    assert found.clkrx_delay == pytest.approx(128.852e-12)
    assert found.driver_pad_edge == pytest.approx(0.5 * (34.3557 + 34.9834) * 1e-12)
    assert 40 < found.driver_resistance < 70


@pytest.mark.parametrize("name, line", [
    ("sampler.log", "sampler_threshold_mv 16"),
    ("sampler.log", "sampler_step_ps 1"),
    ("clock.log", "clkbuf_delay_ps"),
    ("driver.log", "driver_pad_fall_ps"),
    ("sampler_ac.log", "sampler_small_done"),
])
def test_missing_block_figure_fails(tmp_path, name, line):
    folder = copy_case(tmp_path)
    path = folder / name
    path.write_text("".join(x + "\n" for x in path.read_text().splitlines() if not x.startswith(line)))
    with pytest.raises(blocks.BlockError):
        read_case(folder)


@pytest.mark.parametrize("name, value", [
    ("clock.log", "clkbuf_delay_ps = "),
    ("clock.log", "clkbuf_delay_ps = nan"),
    ("sampler.log", "sampler_step_ps 1 = x12"),
])
def test_garbled_block_figure_fails(tmp_path, name, value):
    folder = copy_case(tmp_path)
    path = folder / name
    key = value.split("=")[0].strip()
    lines = [value if x.startswith(key + " ") else x for x in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError):
        read_case(folder)


@pytest.mark.parametrize("name", ["driver_ac.txt", "sampler_ac_low.txt", "sampler_noise.txt"])
def test_garbled_or_missing_table_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    lines = (folder / name).read_text().splitlines()
    lines[5] = lines[5].split()[0] + " nan"
    (folder / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError):
        read_case(folder)
    (folder / name).unlink()
    with pytest.raises(blocks.BlockError):
        read_case(folder)


def test_trim_width_follows_the_subcircuit():
    five = ".subckt rx_sampler inp vref clk cal trim0 trim1 trim2 trim3 trim4 q qb vdd vss\n"
    six = ".subckt rx_sampler inp vref clk cal trim0 trim1 trim2\n+ trim3 trim4 trim5 q qb vdd vss\n"
    assert blocks.trim_width(five) == 5
    assert blocks.trim_width(six) == 6
    assert blocks.trim_width((ROOT / "spice" / "rx_sampler.spice").read_text()) == TRIM_BITS
    with pytest.raises(blocks.BlockError):
        blocks.trim_width(".subckt rx_sampler inp vref clk cal trim0 trim2 q qb vdd vss\n")
    with pytest.raises(blocks.BlockError):
        blocks.trim_width(".subckt tx_driver in pad vdd vss\n")


# ---------------------------------------------------------------------------
# Sampler deck of the model on stand-in cells
# ---------------------------------------------------------------------------

STANDIN_CELLS = """
.subckt rx_clkbuf in out vdd vss
Rbuf in out 1
Cbuf out vss 1f
.ends
.subckt rx_vrefcap top bottom
Cref top bottom 100p
.ends
"""


def standin_sampler(q, qb):
    trims = " ".join(f"trim{b}" for b in range(TRIM_BITS))
    code = " + ".join(f"{1 << b}*(v(trim{b}) > 0.9)" for b in range(TRIM_BITS))
    return (f".subckt rx_sampler inp vref clk cal {trims} q qb vdd vss\n"
            f"Bcode code vss V = {code}\n"
            f"Bq q vss V = {q}\n"
            f"Bqb qb vss V = {qb}\n"
            ".ends\n")


def run_sampler_deck(folder, sampler):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    header, netlist = folder / "header.spice", folder / "netlist.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(STANDIN_CELLS + sampler)
    bits = blocks.trim_width(netlist.read_text())
    codes = blocks.write_includes(folder, header, netlist, bits, 0.0)
    return codes, blocks.run_deck(folder, "sampler")


def test_sampler_deck_finds_the_threshold_of_each_code(tmp_path):
    # 3 mV at the mid code, 1 mV lower for every code above it
    threshold = "0.003 - (v(code) - 64)*0.001"
    sampler = standin_sampler(f"v(inp, vref) > {threshold} ? v(vdd) : 0",
                              f"v(inp, vref) > {threshold} ? 0 : v(vdd)")
    codes, log = run_sampler_deck(tmp_path, sampler)
    assert codes == (32, 64, 96)
    found = blocks.parse_figures(log, [("sampler_threshold_mv", c) for c in codes] + ["sampler_deck_done"])
    for code in codes:
        assert found[("sampler_threshold_mv", code)] == pytest.approx(3 - (code - 64), abs=0.1)


def test_sampler_deck_fails_on_an_unsettled_decision(tmp_path):
    sampler = standin_sampler("v(vdd)/2", "v(vdd)/2")
    with pytest.raises(blocks.BlockError, match="sampler.sp failed"):
        run_sampler_deck(tmp_path, sampler)
    log = (tmp_path / "sampler.log").read_text()
    assert "sampler_deck_done" not in log


def test_includes_of_a_seven_bit_sampler(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text(STANDIN_CELLS + standin_sampler("0", "v(vdd)"))
    assert blocks.write_includes(tmp_path, header, netlist, TRIM_BITS, 20e-12) == (32, 64, 96)
    dut = [line.split() for line in (tmp_path / "sampler_dut.spice").read_text().splitlines()]
    xdut = next(fields for fields in dut if fields[0] == "Xdut")
    assert xdut[5:5 + TRIM_BITS] == [f"t{b}" for b in range(TRIM_BITS)]
    assert xdut[5 + TRIM_BITS:] == ["q", "qb", "vdd", "0", "rx_sampler"]
    small = (tmp_path / "sampler_small.spice").read_text().split()
    assert small[5:5 + TRIM_BITS] == ["0"] * (TRIM_BITS - 1) + ["vdd"]
    with pytest.raises(blocks.BlockError):
        blocks.write_includes(tmp_path, header, netlist, blocks.TRIM_SOURCES + 1, 20e-12)


def test_aperture_fit_recovers_a_known_window():
    found = read_case(BLOCKS_TT)
    tau, centre, sigma = found.gate_tau, 60e-12, 15e-12
    # shares of U - E, U Gaussian and E exponential, with the step edge added back
    total = math.sqrt(sigma**2 + blocks.STEP_EDGE**2 / 12)
    draws = scipy.stats.norm(centre, total).rvs(400000, random_state=1) - \
        scipy.stats.expon(scale=tau).rvs(400000, random_state=2)
    lags = tuple(np.quantile(draws, 1 - np.array(blocks.APERTURE_SHARES)))
    fitted = blocks.Blocks(**{**found.__dict__, "step_lags": lags})
    got_centre, got_sigma, misfit = blocks.aperture(fitted)
    assert got_centre == pytest.approx(centre, abs=1.5e-12)
    assert got_sigma == pytest.approx(sigma, abs=1.5e-12)


def test_noise_sigma_of_a_white_density():
    found = read_case(BLOCKS_TT)
    f = np.logspace(6, 11, 2001)
    density = np.full(len(f), 10e-9)
    white = blocks.Blocks(**{**found.__dict__, "noise_frequency": f, "noise_density": density})
    sigma = 20e-12
    expected = 10e-9 * math.sqrt(1 / (4 * math.sqrt(math.pi) * sigma))
    assert blocks.noise_sigma(white, sigma) == pytest.approx(expected, rel=0.02)


# ---------------------------------------------------------------------------
# Taps file
# ---------------------------------------------------------------------------

def tiny_model():
    # Victim: 600 mV for one UI then a 100 mV post-cursor; aggressors: small
    # opposite lumps, so a swapped source or sign shows.
    victim = lambda t: 0.6 * ((t >= 0) & (t < UI)) + 0.1 * ((t >= UI) & (t < 2 * UI))
    agg1 = lambda t: 0.03 * ((t >= 0) & (t < UI))
    agg2 = lambda t: -0.02 * ((t >= UI) & (t < 2 * UI))
    return synthetic(victim, agg1, agg2)


def direct_values(built, skew, victim, agg1, agg2, samples):
    """v(m) by superposing every bit's response at sample m's time."""
    values = []
    for m in range(samples):
        t = skew + m * UI / 3
        total = 0.0
        for source, bits in ((model.VICTIM, victim), (model.AGGRESSOR1, agg1), (model.AGGRESSOR2, agg2)):
            bits = np.asarray(bits, dtype=int)
            n = np.arange(-model.CURSORS, len(bits))
            signs = np.where(n >= 0, 2 * bits[np.clip(n, 0, None)] - 1, -1)
            total += float(np.sum(signs * built.at("decision", source, t - n * UI)))
        values.append(total * 1e6)
    return np.array(values)


def test_taps_round_trip(tmp_path):
    built = tiny_model()
    skew = UI / 6
    lane = model.LaneSpec(skew, tuple(np.arange(12) * 1e-3 - 5e-3), (0x1FF, 0x0A5))
    path = model.write_taps(tmp_path / "tiny.taps", built, [lane, lane], 700e-6)
    taps = model.read_taps(path)
    assert taps["trim_step_uv"] == 960 and taps["noise_uv"] == 700 and len(taps["lanes"]) == 2
    assert taps["lanes"][1]["offset_uv"] == [-5000 + 1000 * k for k in range(12)]

    # residue 0 sits UI/6 into its bit: cursor LEAD is the main one
    victim = taps["lanes"][0]["victim"]
    assert victim[0][model.LEAD] == 600000 and victim[0][model.LEAD + 1] == 100000
    assert taps["lanes"][0]["agg1"][0][model.LEAD] == 30000
    assert taps["lanes"][0]["agg2"][0][model.LEAD + 1] == -20000

    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 60)
    agg1, agg2 = model.aggressor_bits(0x1FF, 60), model.aggressor_bits(0x0A5, 60)
    values = model.sample_values(taps, 0, bits, agg1, agg2)
    assert len(values) == 3 * (60 - model.LEAD)
    expected = direct_values(built, skew, bits, agg1, agg2, len(values))
    assert np.max(np.abs(values - expected)) <= 1


def test_single_one_lands_on_its_own_samples(tmp_path):
    built = synthetic(rectangle(0.5))
    lane = model.LaneSpec(UI / 6, (0.0,) * 12, (1, 2))
    taps = model.read_taps(model.write_taps(tmp_path / "one.taps", built, [lane], 0.0))
    bits = np.zeros(40, dtype=int)
    bits[10] = 1
    values = model.sample_values(taps, 0, bits, np.zeros(40, int), np.zeros(40, int))
    ones = np.nonzero(values > 0)[0]
    assert list(ones) == [30, 31, 32]
    assert values[30] == 500000 and values[29] == -500000


def test_aggressor_bits_follow_the_seed():
    bits = model.aggressor_bits(0x1FF, 20)
    assert list(bits[:9]) == [1] * 9
    assert list(bits[9:14]) == [0, 0, 0, 0, 0]
    assert list(model.aggressor_bits(model.seed_for(bits[3:12]), 8)) == list(bits[3:11])
    with pytest.raises(model.ModelError):
        model.aggressor_bits(0, 4)


@pytest.mark.parametrize("old, new", [
    ("lead 8", "lead x"),
    ("cursors 24", "cursors 23"),
    ("lanes 1", "lanes 2"),
    ("\nend", "\n"),
    ("agg1 1 ", "agg1 2 "),
])
def test_garbled_taps_file_fails(tmp_path, old, new):
    built = synthetic(rectangle(0.5))
    lane = model.LaneSpec(UI / 6, (0.0,) * 12, (1, 2))
    path = model.write_taps(tmp_path / "bad.taps", built, [lane], 0.0)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(model.ModelError):
        model.read_taps(path)


def test_missing_taps_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_taps(tmp_path / "none.taps")


def test_write_values_gives_48_samples_a_word(tmp_path):
    built = tiny_model()
    lane = model.LaneSpec(UI / 6, (0.0,) * 12, (0x1FF, 0x0A5))
    taps = model.read_taps(model.write_taps(tmp_path / "w.taps", built, [lane], 0.0))
    bits = np.random.default_rng(4).integers(0, 2, 16 * 5 + model.LEAD)
    path = model.write_values(tmp_path / "values.txt", taps, {0: bits})
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(rows) == 5 and all(len(r) == 50 for r in rows)
    values = model.sample_values(taps, 0, bits, model.aggressor_bits(0x1FF, len(bits)),
                                 model.aggressor_bits(0x0A5, len(bits)))
    assert [int(x) for x in rows[2][2:]] == list(values[96:144])


# ---------------------------------------------------------------------------
# Deterministic eye
# ---------------------------------------------------------------------------

def test_deterministic_eye_of_a_clean_pulse():
    # A pulse with a 100 ps linear rise and fall: the eye is full height and
    # the width is the UI less one edge.
    edge = 100e-12
    shape = lambda t: 0.5 * (np.clip((t + edge / 2) / edge, 0, 1) - np.clip((t - UI + edge / 2) / edge, 0, 1))
    built = synthetic(shape)
    bits = model.aggressor_bits(0x0A5, 200)
    fold = np.arange(16, 180)
    height, width, _ = model.deterministic_eye(bits, bits, bits, built, fold)
    assert height == pytest.approx(1.0, abs=0.01)
    assert width == pytest.approx(1.0 - 0.0, abs=0.03)


@pytest.mark.parametrize("whole", [3, -2])
def test_lane_aggressors_land_on_the_victim_grid(whole):
    from toulane import prbs
    victim_start = model.LANE_AGGRESSOR_START - (whole + 0.1) * UI
    agg1, agg2, lag = model.lane_streams(victim_start, 40)
    assert lag == pytest.approx(0.1 * UI)
    for stream, seed in ((agg1, 0x1FF), (agg2, 0x0A5)):
        deck = prbs.prbs9(600, seed)
        expected = [deck[(k - whole) % 511] for k in range(40)]
        assert list(stream) == expected


def test_slice_seeds_are_distinct_nine_bit_states(tmp_path):
    seeds = [s for pair in model.SLICE_AGGRESSOR_SEEDS for s in pair]
    assert all(0 < s < 512 for s in seeds) and len(set(seeds)) == len(seeds)
    built = synthetic(rectangle(0.5))
    with pytest.raises(model.ModelError):
        model.write_taps(tmp_path / "bad.taps", built, [model.LaneSpec(0.0, (0.0,) * 12, (1, 512))], 0.0)


@pytest.mark.parametrize("key, value", [
    ("sampler_threshold_mv 24", "-199.95"),
    ("sampler_step_at_ps 0", "949.3"),
    ("sampler_step_at_ps 2", "250.7"),
])
def test_search_at_its_window_edge_fails(tmp_path, key, value):
    folder = copy_case(tmp_path)
    path = folder / "sampler.log"
    lines = [f"{key} = {value}" if x.startswith(key + " ") else x for x in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(blocks.BlockError):
        read_case(folder)


def test_pick_margin_of_a_clean_eye():
    built = synthetic(rectangle(0.5))
    eye = model.statistical_eye(built, noise=1e-5, jitter=5e-12, residual=0.0)
    edge = 5e-12 * math.sqrt(2) * scipy.special.erfcinv(4 * model.TARGET_BER)
    for offset in (-UI / 6, UI / 6):
        phase = eye.centre + offset
        assert model.pick_margin(eye, phase) == pytest.approx(UI / 2 - UI / 6 - edge, abs=1.5 * model.STEP)


# ---------------------------------------------------------------------------
# Driver, channel and clock timing
# ---------------------------------------------------------------------------

def flat_driver(ohm, pad_edge):
    f = np.logspace(7, 11, 41)
    return blocks.Driver(vdd=1.8, driver_frequency=f, driver_admittance=np.full(len(f), 1 / ohm, dtype=complex),
                         driver_pad_edge=pad_edge)


@pytest.mark.parametrize("pad_edge", [30e-12, 60e-12])
def test_source_edge_reproduces_the_pad_edge(pad_edge):
    # 50 ohm into 50 ohm and 200 fF: a 5 ps pole behind the ramp, whose 20-80 % is 0.6 of it
    edge = model.source_edge(flat_driver(50.0, pad_edge))
    assert 0.6 * edge < pad_edge < 0.6 * edge + 6e-12


def test_channel_passes_dc_and_no_crosstalk_at_dc():
    parameters = model.channel.load_parameters()
    source = lambda f: np.full(np.shape(f), 50.0, dtype=complex)
    load = lambda f: 2j * np.pi * np.asarray(f) * 1e-12
    ends = model.Ends([source] * 3, (50e-12,) * 3, [load] * 3)
    transfer = model.far_transfer(parameters, parameters.trio, ends, np.array([0.0, 1e9]))
    assert np.allclose(transfer[0], np.eye(3), atol=1e-9)
    assert 0.3 < abs(transfer[1, 1, 1]) < 1.5
    assert abs(transfer[1, 1, 0]) < 0.3 * abs(transfer[1, 1, 1])


@pytest.mark.parametrize("crossing, expected_ui", [(100e-12, 2.4), (-150e-12, 1.9), (1.2e-9, 0.6)])
def test_natural_skew_follows_the_clock_path(crossing, expected_ui):
    class Clock:
        phase_delay = 50e-12
        clkbuf_delay = 50e-12
    built = model.Model(blocks=Clock(), ends=None, vdd=1.8, clock_pad_crossing=crossing)
    assert built.natural_skew == pytest.approx(expected_ui * UI, abs=1e-15)
