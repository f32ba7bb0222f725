# ---------------------------------------------------------------------------
# test_channel.py    channel network, ladder and parameter file
# ---------------------------------------------------------------------------

import dataclasses

from toulane import channel

import numpy as np
import pytest


def db(x):
    return 20 * np.log10(np.abs(x))


@pytest.fixture(scope="module")
def parameters():
    return channel.load_parameters()


@pytest.fixture(scope="module")
def spice_path(parameters, tmp_path_factory):
    return channel.write_spice(parameters, tmp_path_factory.mktemp("ladder"))


# ---------------------------------------------------------------------------
# Channel figures
# ---------------------------------------------------------------------------

def test_victim_loss_at_1ghz(parameters):
    s = channel.trio_network(parameters, [1e9]).s
    assert db(s[0, 4, 1]) == pytest.approx(-4.0, abs=0.2)


def test_near_end_coefficient(parameters):
    inductance, capacitance = parameters.trio.inductance, parameters.trio.capacitance
    for i, j in ((1, 0), (1, 2)):
        coefficient = (inductance[i, j] / inductance[i, i] - capacitance[i, j] / capacitance[i, i]) / 4
        assert coefficient == pytest.approx(0.1, abs=0.01)


def test_pads_known_answer(parameters):
    f = np.array([1e9, 4e9])
    through = np.broadcast_to(np.eye(2, dtype=complex), (2, 2, 2))
    s = channel.chain_to_s(channel.with_pads(parameters, parameters.clock, f, through))
    admittance = 2j * np.pi * f * 2 * parameters.pad_capacitance
    assert s[:, 1, 0] == pytest.approx(2 / (2 + admittance * 50))


def test_network_is_reciprocal_and_symmetric(parameters):
    s = channel.trio_network(parameters, np.array([0.5e9, 3e9])).s
    assert np.allclose(s, np.swapaxes(s, 1, 2), atol=1e-9)
    assert np.allclose(s[:, :3, :3], s[:, 3:, 3:], atol=1e-9)
    assert np.allclose(s[:, 0, 1], s[:, 2, 1], atol=1e-9)


# ---------------------------------------------------------------------------
# Known answers for the network code
# ---------------------------------------------------------------------------

def test_series_resistor_known_answer():
    resistor = 30.0
    chain = np.array([[[1, resistor], [0, 1]]], dtype=complex)
    s = channel.chain_to_s(chain)[0]
    assert s[1, 0] == pytest.approx(2 * 50 / (100 + resistor))
    assert s[0, 0] == pytest.approx(resistor / (100 + resistor))


def test_asymmetric_two_port_ports_not_swapped():
    # Shunt 20 mS at port 1, then 30 ohm in series to port 2.
    shunt = np.array([[[1, 0], [0.02, 1]]], dtype=complex)
    series = np.array([[[1, 30], [0, 1]]], dtype=complex)
    s = channel.chain_to_s(shunt @ series)[0]
    port1 = 1 / (0.02 + 1 / 80)
    port2 = 30 + 1 / (0.02 + 1 / 50)
    assert s[0, 0] == pytest.approx((port1 - 50) / (port1 + 50))
    assert s[1, 1] == pytest.approx((port2 - 50) / (port2 + 50))
    assert s[0, 1] == pytest.approx(s[1, 0])


def test_matched_lossless_line_delay(parameters):
    lines = channel.LineSet("test", ("x",), np.array([[250e-9]]), np.array([[100e-12]]),
                            np.array([1e-9]), np.array([0.0]))
    lossless = dataclasses.replace(parameters, loss_tangent=1e-12)
    f = np.array([1e9, 2e9])
    s = channel.chain_to_s(channel.line_chain(lossless, lines, f, length=0.01))
    delay = 0.01 * np.sqrt(250e-9 * 100e-12)
    assert np.abs(s[:, 1, 0]) == pytest.approx(1, abs=1e-6)
    assert np.abs(s[:, 0, 0]) == pytest.approx(0, abs=1e-6)
    assert np.angle(s[:, 1, 0] * np.exp(2j * np.pi * f * delay)) == pytest.approx(0, abs=1e-5)


def test_far_end_transfer_divider():
    chain = np.array([[[1, 20], [0, 1]]], dtype=complex)
    h = channel.far_end_transfer(chain, 30.0, 1 / 50)
    assert h[0, 0, 0] == pytest.approx(50 / 100)


def test_trapezoid_width_and_area():
    t = np.arange(0, 2e-9, 1e-13)
    pulse = channel.trapezoid(t, 500e-12, 30e-12, delay=100e-12)
    above = t[pulse >= 0.5]
    assert above[-1] - above[0] == pytest.approx(500e-12, abs=2e-13)
    assert above[0] == pytest.approx(115e-12, abs=2e-13)
    assert np.sum(pulse) * 1e-13 == pytest.approx(500e-12, rel=1e-3)


def test_filtered_response_delays_forward():
    signal = np.zeros(64)
    signal[5] = 1.0
    f = np.fft.rfftfreq(64, 1.0)
    delayed = channel.filtered_response(np.exp(-2j * np.pi * f * 3), signal)
    assert np.argmax(delayed) == 8
    with pytest.raises(ValueError):
        channel.filtered_response(np.ones(10), signal)


def test_section_count_takes_longer_line(parameters):
    def expected(delay):
        return int(np.ceil(10 * delay / parameters.edge_time))

    trio_delay = channel.line_delay(parameters, parameters.trio)
    clock_delay = channel.line_delay(parameters, parameters.clock)
    assert trio_delay != clock_delay
    assert channel.section_count(parameters) == expected(max(trio_delay, clock_delay))

    long_clock = dataclasses.replace(parameters.clock, inductance=parameters.clock.inductance * 4)
    long_trio = dataclasses.replace(parameters.trio, inductance=parameters.trio.inductance * 4)
    assert channel.section_count(dataclasses.replace(parameters, clock=long_clock)) == expected(2 * clock_delay)
    assert channel.section_count(dataclasses.replace(parameters, trio=long_trio)) == expected(2 * trio_delay)


# ---------------------------------------------------------------------------
# Ladder fits
# ---------------------------------------------------------------------------

def test_skin_fit_follows_sqrt_f(parameters):
    fit = channel.fit_skin(parameters)
    f = np.logspace(7, 10, 31)
    error = np.abs(fit.shape(f) / channel.skin_shape(f) - 1)
    assert np.max(error) < 0.05


def test_dielectric_fit_holds_loss_tangent(parameters):
    fit = channel.fit_dielectric(parameters)
    f = np.logspace(7, 10, 31)
    ratio = fit.ratio(f)
    target = channel.permittivity_ratio(parameters, f)
    assert np.max(np.abs(ratio.real / target.real - 1)) < 0.005
    assert np.max(np.abs(-ratio.imag / ratio.real / parameters.loss_tangent - 1)) < 0.15


def test_python_ladder_tracks_network(parameters):
    f = np.linspace(0.1e9, 8e9, 40)
    ladder = channel.chain_to_s(channel.ladder_chain(parameters, parameters.trio, f))
    exact = channel.trio_network(parameters, f).s
    assert np.max(np.abs(db(ladder[:, 4, 1]) - db(exact[:, 4, 1]))) < 0.15


# ---------------------------------------------------------------------------
# Ladder in ngspice against the network
# ---------------------------------------------------------------------------

def test_ladder_ac_matches_network(parameters, spice_path, tmp_path):
    f, column = channel.ladder_column(spice_path, parameters.trio, 1, 0.1e9, 4e9, 40, tmp_path)
    exact = channel.trio_network(parameters, f).s[:, :, 1]
    assert np.max(np.abs(db(column[:, 4]) - db(exact[:, 4]))) < 0.3
    assert np.max(np.abs(column[:, [0, 3]] - exact[:, [0, 3]])) < 0.01


def test_padded_ladder_ac_matches_network(parameters, spice_path, tmp_path):
    f, column = channel.ladder_column(spice_path, parameters.trio, 1, 0.1e9, 4e9, 40, tmp_path, pads=True)
    exact = channel.trio_network(parameters, f, pads=True).s[:, :, 1]
    bare = channel.trio_network(parameters, f).s[:, :, 1]
    assert np.max(np.abs(db(column[:, 4]) - db(exact[:, 4]))) < 0.3
    assert np.max(np.abs(db(column[:, 4]) - db(bare[:, 4]))) > 0.5


def test_clock_ladder_ac_matches_network(parameters, spice_path, tmp_path):
    f, column = channel.ladder_column(spice_path, parameters.clock, 0, 0.1e9, 4e9, 40, tmp_path)
    exact = channel.clock_network(parameters, f).s[:, :, 0]
    assert np.max(np.abs(db(column[:, 1]) - db(exact[:, 1]))) < 0.3


def test_ladder_matches_python_ladder(parameters, spice_path, tmp_path):
    f, column = channel.ladder_column(spice_path, parameters.trio, 0, 0.5e9, 8e9, 16, tmp_path)
    ladder = channel.chain_to_s(channel.ladder_chain(parameters, parameters.trio, f))[:, :, 0]
    assert np.max(np.abs(column - ladder)) < 1e-4


def test_pulse_response_matches_inverse_fft(parameters, spice_path, tmp_path):
    step, count = 1e-12, 8192
    width, edge, delay = 500e-12, 30e-12, 100e-12
    deck = f"""pulse response of the bare victim
.include {spice_path}
Vsource source 0 pulse(0 1 {delay} {edge} {edge} {width - edge} 100n)
Rsource source v_near 50
Ra_near a_near 0 50
Rb_near b_near 0 50
Ra_far a_far 0 50
Rv_far v_far 0 50
Rb_far b_far 0 50
Xchannel a_near v_near b_near a_far v_far b_far 0 toulane_channel3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 3n 0 1p
linearize v(v_far)
wrdata pulse.txt v(v_far)
.endc
.end
"""
    channel.run_ngspice(deck, tmp_path)
    table = np.loadtxt(tmp_path / "pulse.txt", skiprows=1)
    spice_time, spice_far = table[:, 0], table[:, 1]

    t = np.arange(count) * step
    f = np.fft.rfftfreq(count, step)
    chain = channel.line_chain(parameters, parameters.trio, f)
    transfer = channel.far_end_transfer(chain, 50.0, 1 / 50)[:, 1, 1]
    source = channel.trapezoid(t, width, edge, delay)
    expected = channel.filtered_response(transfer, source)
    expected = np.interp(spice_time, t, expected)

    peak = np.max(expected)
    assert peak > 0.3
    assert np.max(spice_far) == pytest.approx(peak, rel=0.03)
    assert np.sqrt(np.mean((spice_far - expected) ** 2)) < 0.02 * peak


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def test_generated_file_header(spice_path):
    text = spice_path.read_text()
    assert "Generated by toulane.channel" in text.splitlines()[3]
    assert ".subckt toulane_channel3 a_near v_near b_near a_far v_far b_far gnd" in text
    assert ".subckt toulane_channel1 near far gnd" in text
    for word in ("ltra", "txl", "cpl"):
        assert f" {word}" not in text.lower()


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        channel.load_parameters(tmp_path / "absent.toml")


def test_command_reports_missing_file(tmp_path, capsys):
    assert channel.main(["--parameters", str(tmp_path / "absent.toml"), "--output", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / channel.SPICE_FILE).exists()


GARBLED = [
    ("length_mm          = 8.0", "length_mm          = \"eight\"", "length_mm"),
    ("length_mm          = 8.0", "length_mm          = -8.0", "length_mm"),
    ("loss_tangent  = 0.015", "loss_tangent  = nan", "loss_tangent"),
    ("[ 0.312,   0.075,   0.019 ],", "[ 0.312,   0.075,   0.119 ],", "not symmetric"),
    ("[ 0.312,   0.075,   0.019 ],", "[ 0.312,   0.075 ],", "inductance_nh_per_mm"),
    ("[-0.0165,  0.1030, -0.0165]", "[ 0.0165,  0.1030,  0.0165]", "not symmetric|negative"),
    ("skin_branches       = 5", "skin_branches       = 5.5", "skin_branches"),
    ("resistance_dc_ohm_per_mm        = [  6.00,    6.00,    6.00  ]", "", "resistance_dc_ohm_per_mm"),
    ("[ladder]", "[ladder", "not valid TOML"),
]


@pytest.mark.parametrize("original, garbled, message", GARBLED)
def test_garbled_file_fails(tmp_path, original, garbled, message):
    text = channel.PARAMETER_FILE.read_text()
    assert original in text
    path = tmp_path / "rlgc.toml"
    path.write_text(text.replace(original, garbled, 1))
    with pytest.raises(channel.ChannelParameterError, match=message):
        channel.load_parameters(path)


def test_garbled_case_file_fails():
    path = channel.ROOT / "tests" / "cases" / "channel_positive_mutual.toml"
    with pytest.raises(channel.ChannelParameterError, match="must be negative"):
        channel.load_parameters(path)
