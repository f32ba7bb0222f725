# ---------------------------------------------------------------------------
# test_measure.py    lane waveform measurements
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from toulane import measure, prbs

CASES = Path(__file__).parent / "cases"
UI = 0.5e-9


def write_binary_raw(path, names, table):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + table.astype("<f8").tobytes())


def nrz(bits, t0, ui, high, low, jitter=0.0, edge=2e-12, weak=0.0, step=1e-12):
    """Bit n centred at t0 + n*ui; every edge moves by +jitter or -jitter in
    turn, and a bit right after a change is weaker by `weak`."""
    levels = []
    for n, b in enumerate(bits):
        level = high if b else low
        if n and bits[n - 1] != b:
            level += -weak if b else weak
        levels.append(level)
    points_t, points_v = [t0 - ui], [levels[0]]
    sign = 1.0
    for n in range(1, len(bits)):
        boundary = t0 + (n - 0.5) * ui
        if levels[n] != levels[n - 1]:
            if bits[n] != bits[n - 1]:
                boundary += sign * jitter
                sign = -sign
            points_t += [boundary - edge / 2, boundary + edge / 2]
            points_v += [levels[n - 1], levels[n]]
    points_t.append(t0 + len(bits) * ui)
    points_v.append(levels[-1])
    t = np.arange(0.0, t0 + len(bits) * ui, step)
    return t, np.interp(t, points_t, points_v)


# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

def test_binary_raw_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, -2e-3], [1e-9, 1.5, -1e-3], [2e-9, 0.2, 0.0]])
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)", "i(vdd)"], table)
    vectors = measure.read_raw(tmp_path / "a.raw")
    assert vectors["v(a)"].tolist() == [1.0, 1.5, 0.2]
    assert vectors["i(vdd)"][0] == pytest.approx(-2e-3)


def test_ascii_raw_case():
    vectors = measure.read_raw(CASES / "lane_small_ascii_raw.txt")
    assert vectors["time"].tolist() == [0.0, 1e-9, 2e-9]
    assert vectors["v(rxpad)"].tolist() == [0.1, 1.7, 0.9]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")


def test_truncated_raw_fails(tmp_path):
    table = np.array([[0.0, 1.0], [1e-9, 1.5]])
    write_binary_raw(tmp_path / "a.raw", ["time", "v(a)"], table)
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "a.raw").write_bytes(data[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "a.raw").write_text("ngspice run log\nno data here\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "a.raw")


def test_missing_vector_fails():
    with pytest.raises(measure.MeasureError):
        measure.vector({"time": np.zeros(2)}, "v(vref)")


# ---------------------------------------------------------------------------
# Edges, capture and bus margins
# ---------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.5, +1).tolist() == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.5, -1).tolist() == pytest.approx([2.75])
    assert len(measure.crossings(t, v, 0.5)) == 2


def test_capture_levels():
    t = np.linspace(0, 10, 11)
    assert measure.capture(t, [t, 10 - t], [2.0, 8.0], 5.0).tolist() == [[0, 1], [1, 0]]


def bus_case(setup_ns, hold_ns):
    t = np.arange(0, 40e-9, 1e-12)
    edges = np.arange(4e-9, 40e-9, 4e-9)
    late = np.zeros_like(t)
    early = np.zeros_like(t)
    for k, e in enumerate(edges):
        late[t >= e - setup_ns * 1e-9] = k % 2
        early[t >= e + hold_ns * 1e-9] = (k + 1) % 2
    return t, late, early, edges


def test_bus_margins_known_setup_and_hold():
    t, late, early, edges = bus_case(1.5, 0.7)
    setup, hold = measure.bus_margins(t, [late, early], edges, 0.5)
    assert setup == pytest.approx(1.5e-9, abs=2e-12)
    assert hold == pytest.approx(0.7e-9, abs=2e-12)


def test_bus_margins_either_order():
    t, late, early, edges = bus_case(1.2, 2.1)
    assert measure.bus_margins(t, [late, early], edges, 0.5) == measure.bus_margins(t, [early, late], edges, 0.5)
    setup, hold = measure.bus_margins(t, [early, late], edges, 0.5)
    assert setup == pytest.approx(1.2e-9, abs=2e-12)
    assert hold == pytest.approx(2.1e-9, abs=2e-12)


def test_bus_margins_need_edges():
    with pytest.raises(measure.MeasureError):
        measure.bus_margins(np.arange(3.0), [np.zeros(3)], [1.0], 0.5)


# ---------------------------------------------------------------------------
# Bit comparison
# ---------------------------------------------------------------------------

def test_align_finds_offset_and_errors():
    sent = prbs.tx_pattern(400).bits
    received = sent[37:330].copy()
    received[200] ^= 1
    received[250] ^= 1
    offset, errors, compared = measure.align(received, sent, 176)
    assert offset == 37 and errors == 2
    assert compared == 330 - 176


def test_align_ignores_errors_before_first_bit():
    sent = prbs.tx_pattern(400).bits
    received = sent[10:300].copy()
    received[5] ^= 1
    assert measure.align(received, sent, 176)[1] == 0


# ---------------------------------------------------------------------------
# Eye
# ---------------------------------------------------------------------------

def test_eye_known_height_and_width():
    bits = prbs.prbs7(160)
    t0 = 3.37e-9
    t, x = nrz(bits, t0, UI, 0.30, -0.30, jitter=0.1 * UI, weak=0.05)
    found = measure.bit_phase(t, x, bits, UI, 8, 150, 0.0, 6e-9, 2e-12)
    assert found == pytest.approx(t0, abs=10e-12)
    height, width, *_ = measure.eye(t, x, bits, found, UI, range(8, 150))
    assert height == pytest.approx(0.50, abs=0.005)
    assert width == pytest.approx(0.80, abs=0.02)


def test_eye_inverted_bits_close_it():
    bits = prbs.prbs7(160)
    t, x = nrz(bits, 3.37e-9, UI, 0.30, -0.30)
    height, width, *_ = measure.eye(t, -x, bits, 3.37e-9, UI, range(8, 150))
    assert height < 0 and width == 0


def test_bit_phase_without_signal_fails():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.bit_phase(t, np.zeros_like(t), prbs.prbs7(80), UI, 8, 60, 0.0, 5e-9, 5e-12)


def test_eye_needs_both_levels():
    t = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.eye(t, np.ones_like(t), np.ones(80, dtype=np.uint8), 1e-9, UI, range(8, 60))


# ---------------------------------------------------------------------------
# Energy, ripple and latency
# ---------------------------------------------------------------------------

def test_supply_energy_known_value_and_sign():
    t = np.linspace(0, 20e-9, 2001)
    current = np.where(t < 10e-9, -1e-3, -3e-3)
    assert measure.supply_energy(t, current, 1.8, 5e-9, 15e-9) == pytest.approx(1.8 * (5e-12 + 15e-12), rel=1e-3)
    assert measure.supply_energy(t, -current, 1.8, 0, 10e-9) == pytest.approx(-18e-12, rel=1e-3)


def test_supply_energy_outside_run_fails():
    t = np.linspace(0, 20e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.supply_energy(t, np.zeros_like(t), 1.8, 15e-9, 25e-9)


def test_ripple_peak_to_peak():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.9 + 2e-3 * np.sin(2 * np.pi * t / 2e-9)
    assert measure.ripple(t, v, 1e-9, 9e-9) == pytest.approx(4e-3, rel=1e-3)


def test_extremes_peak_and_trough():
    t = np.linspace(0, 10e-9, 10001)
    swing = np.where(t < 5e-9, 1.1, 0.5)
    v = 0.9 + swing * np.sin(2 * np.pi * t / 4e-9)
    assert measure.extremes(t, v, 0.5e-9, 9e-9) == pytest.approx((2.0, -0.2), abs=1e-5)
    assert measure.extremes(t, v, 5.2e-9, 9e-9) == pytest.approx((1.4, 0.4), abs=1e-5)


def test_extremes_below_zero_and_outside_run():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 3e-9), -0.23, 1.0)
    assert measure.extremes(t, v, 0, 10e-9) == pytest.approx((1.0, -0.23))
    with pytest.raises(measure.MeasureError):
        measure.extremes(t, v, 1e-9, 11e-9)


def test_word_latency_takes_earliest_bit_either_order():
    edges = [40e-9, 48e-9]
    first = measure.word_latency([[2e-9, 3e-9], [10e-9, 12e-9]], edges)
    second = measure.word_latency([[3e-9, 2e-9], [12e-9, 10e-9]], edges)
    assert first.tolist() == pytest.approx([38e-9, 38e-9])
    assert second.tolist() == pytest.approx(first.tolist())


def test_word_latency_missing_arrival_fails():
    with pytest.raises(measure.MeasureError):
        measure.word_latency([[np.nan, 1e-9]], [10e-9])


def test_align_prefers_whole_overlap_to_prbs_alias():
    pattern = prbs.tx_pattern(400)
    received = pattern.bits[192:352].copy()
    received[100] ^= 1
    received[140] ^= 1
    offset, errors, compared = measure.align(received, pattern.bits, 0)
    assert offset == 192 and errors == 2 and compared == 160


# ---------------------------------------------------------------------------
# Eye centre
# ---------------------------------------------------------------------------

def square_wave(ui, phase, cycles=40, jitter=0.0, step=1e-12):
    """Alternating bits with crossings at phase mod ui, 20 ps edges."""
    t = np.arange(0.0, cycles * ui, step)
    edges = phase + ui * np.arange(cycles)
    edges += jitter * np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        sign = 1.0 if k % 2 == 0 else -1.0
        level += sign * np.clip((t - edge) / 20e-12, -0.5, 0.5)
    return t, level


@pytest.mark.parametrize("phase, centre", [(100e-12, 350e-12), (450e-12, 200e-12), (5e-12, 255e-12)])
def test_eye_centre_half_ui_from_crossings(phase, centre):
    ui = 500e-12
    t, x = square_wave(ui, phase)
    assert measure.eye_centre(t, x, ui, 1e-9, t[-1]) == pytest.approx(centre, abs=2e-12)


def test_eye_centre_straddling_jitter_not_split():
    ui = 500e-12
    t, x = square_wave(ui, 0.0, jitter=30e-12)
    found = measure.eye_centre(t, x, ui, 1e-9, t[-1])
    assert abs(found - 250e-12) < 3e-12


def test_eye_centre_without_crossings_fails():
    t = np.linspace(0.0, 10e-9, 1000)
    with pytest.raises(measure.MeasureError):
        measure.eye_centre(t, np.ones_like(t), 500e-12, 0.0, 10e-9)
