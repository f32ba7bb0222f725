# ---------------------------------------------------------------------------
# model.py    statistical model of the slice
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.special

from toulane import channel, measure
from toulane.blocks import aperture, noise_sigma

# grid
UI             = 0.5e-9
SAMPLES_PER_UI = 96
STEP           = UI / SAMPLES_PER_UI
WINDOW_UI      = 48
POINTS         = WINDOW_UI * SAMPLES_PER_UI
LEAD_UI        = 4

# lines and samplers
VICTIM, AGGRESSOR1, AGGRESSOR2 = 1, 0, 2
SAMPLERS       = 12
PHASE_STEP     = UI / 3

# the lane deck's wire loads and bench aggressors
RX_WIRE             = 30e-15
CLOCK_RX_WIRE       = 10e-15
LANE_AGGRESSOR_OHM  = 50.0
LANE_AGGRESSOR_EDGE = 100e-12
LANE_AGGRESSOR_LOAD = 850e-15

# stated assumptions
TX_JITTER      = 5e-12
CLOCK_JITTER   = 5e-12
TARGET_BER     = 1e-12
OFFSET_SIGMA   = 9e-3
OFFSET_SEED    = 17

# taps
CURSORS        = 24
LEAD           = 8
LANES          = 17
SLICE_AGGRESSOR_SEEDS = [(1 + (100 + 74 * n) % 511, 1 + (137 + 74 * n) % 511) for n in range(LANES)]

# interference distribution
VOLT_STEP      = 0.1e-3
SMALL_CURSOR   = 1e-3


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# Sources and loads
# ---------------------------------------------------------------------------

def frequencies(points=POINTS, step=STEP):
    return np.fft.rfftfreq(points, step)


def ramp_spectrum(f, edge):
    """Linear edge of 0-100 % time edge: a step convolved with a box."""
    return np.sinc(f * edge)


def source_edge(blocks):
    """0-100 % ramp of the driver's open-circuit source.

    The ramp is found so that the source behind the driver's impedance gives
    the measured 20-80 % pad edge into 50 ohm and 200 fF.
    """
    f = frequencies()
    load = 1.0 / (1.0 / 50.0 + 2j * np.pi * f * 200e-15)
    divider = load / (load + blocks.driver_impedance(f))
    step = np.zeros(POINTS)
    step[POINTS // 4: 3 * POINTS // 4] = 1.0
    t = np.arange(POINTS) * STEP

    def pad_edge(edge):
        wave = np.fft.irfft(np.fft.rfft(step) * divider * ramp_spectrum(f, edge), POINTS)
        low, high = wave[POINTS // 4 - 40], wave[POINTS // 2 - 1]
        rising = wave[POINTS // 4 - 40: POINTS // 2]
        times = t[POINTS // 4 - 40: POINTS // 2]
        t20 = np.interp(low + 0.2 * (high - low), rising, times)
        t80 = np.interp(low + 0.8 * (high - low), rising, times)
        return t80 - t20

    target = blocks.driver_pad_edge
    low, high = 1e-12, 300e-12
    if pad_edge(low) > target:
        return low
    for _ in range(40):
        middle = 0.5 * (low + high)
        if pad_edge(middle) > target:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


@dataclass(frozen=True)
class Ends:
    """Near-end source impedance and edge, and far-end load, of the three lines."""
    source_impedance: list   # callables of f, per line
    edges: tuple             # s, 0-100 %, per line
    loads: list              # callables of f, per line


def receiver_load(blocks):
    return lambda f: SAMPLERS * blocks.sampler_load(f) + 2j * np.pi * np.asarray(f) * RX_WIRE


def slice_ends(blocks):
    """Every line is a lane of the slice: the driver at the near end, the receiver at the far end."""
    edge = source_edge(blocks)
    return Ends([blocks.driver_impedance] * 3, (edge,) * 3, [receiver_load(blocks)] * 3)


def lane_ends(blocks):
    """The lane deck's aggressors: 50 ohm sources with 100 ps edges into 850 fF."""
    edge = source_edge(blocks)

    def bench_source(f):
        return np.full(np.shape(f), LANE_AGGRESSOR_OHM, dtype=complex)

    def bench_load(f):
        return 2j * np.pi * np.asarray(f) * LANE_AGGRESSOR_LOAD

    return Ends([bench_source, blocks.driver_impedance, bench_source],
                (LANE_AGGRESSOR_EDGE, edge, LANE_AGGRESSOR_EDGE),
                [bench_load, receiver_load(blocks), bench_load])


def series_chain(impedance):
    count, n = impedance.shape
    chain = np.zeros((count, 2 * n, 2 * n), dtype=complex)
    chain[:, :n, :n] = np.eye(n)
    chain[:, n:, n:] = np.eye(n)
    chain[:, :n, n:] = impedance[:, :, None] * np.eye(n)
    return chain


def far_transfer(parameters, lines, ends, f):
    """Far-end voltages per volt of each open-circuit source, H[f, far, source]."""
    chain = channel.with_pads(parameters, lines, f, channel.line_chain(parameters, lines, f))
    impedance = np.stack([z(f) for z in ends.source_impedance], axis=1)
    load = np.stack([y(f) for y in ends.loads], axis=1)
    return channel.far_end_transfer(series_chain(impedance) @ chain, 0.0, load)


# ---------------------------------------------------------------------------
# Responses
# ---------------------------------------------------------------------------

def nrz_spectrum(levels, edge):
    """DFT of a circular NRZ wave on the model grid, each level one UI long.

    The spectrum is the continuous one of ideal bits with linear edges, so
    an edge between grid points is not moved onto one.
    """
    levels = np.asarray(levels, dtype=float)
    points = len(levels) * SAMPLES_PER_UI
    f = np.fft.rfftfreq(points, STEP)
    starts = np.exp(-2j * np.pi * np.outer(f, np.arange(len(levels)) * UI)) @ levels
    bit = UI * np.sinc(f * UI) * np.exp(-1j * np.pi * f * UI)
    return starts * bit * ramp_spectrum(f, edge) / STEP, f


def pulse_response(transfer, edge, amplitude):
    """Response to one bit of the given amplitude, starting LEAD_UI into the window."""
    bit = np.zeros(WINDOW_UI)
    bit[LEAD_UI] = amplitude
    spectrum, _ = nrz_spectrum(bit, edge)
    return np.fft.irfft(transfer * spectrum, POINTS)


def aperture_spectrum(f, centre, sigma):
    """Decision at clock time t weighs the gate voltage around t + centre."""
    return np.exp(2j * np.pi * f * centre) * np.exp(-2 * (np.pi * f * sigma)**2)


@dataclass
class Model:
    blocks: object
    ends: Ends
    vdd: float
    pad: dict = field(default_factory=dict)        # V per +1 bit, at the victim pad
    gate: dict = field(default_factory=dict)       # at the comparator's gate
    decision: dict = field(default_factory=dict)   # as the decision sees it against clock time
    time: np.ndarray = None                        # s from the source's bit start
    aperture_centre: float = 0.0
    aperture_sigma: float = 0.0
    noise: float = 0.0
    clock_pad_crossing: float = 0.0
    clock_pad_edge: float = 0.0

    # -----------------------------------------------------------------------
    # Pulses
    # -----------------------------------------------------------------------

    def at(self, kind, source, times):
        """Response of one +1 bit of a source at times from its bit start."""
        wave = getattr(self, kind)[source]
        return np.interp(times, self.time, wave, left=wave[0], right=wave[-1])

    @property
    def sample_time(self):
        """Clock time of sampler 0 after the start of the bit that the forwarded clock rises on."""
        blocks = self.blocks
        return self.clock_pad_crossing + blocks.phase_delay + blocks.clkbuf_delay

    @property
    def natural_skew(self):
        """Sample 0's clock time from the start of victim bit 0, within 0 to 4 UI.

        The forwarded clock rises at the start of every bit 4j+2, and sample
        12j + k is taken on phase k, k UI/3 after it.
        """
        return (2 * UI + self.sample_time) % (4 * UI)

    @property
    def jitter(self):
        return math.hypot(TX_JITTER, CLOCK_JITTER)


def build(blocks, ends=None, parameters=None):
    """Pulse and crosstalk responses at the victim's sampler input, and the clock timing."""
    parameters = parameters or channel.load_parameters()
    ends = ends or slice_ends(blocks)
    centre, sigma, _ = aperture(blocks)
    model = Model(blocks=blocks, ends=ends, vdd=blocks.vdd, aperture_centre=centre, aperture_sigma=sigma,
                  noise=noise_sigma(blocks, sigma))

    f = frequencies()
    transfer = far_transfer(parameters, parameters.trio, ends, f)
    model.time = np.arange(POINTS) * STEP - LEAD_UI * UI
    gate = blocks.gate_transfer(f)
    look = aperture_spectrum(f, centre, sigma)
    for source in (VICTIM, AGGRESSOR1, AGGRESSOR2):
        pad = transfer[:, VICTIM, source]
        edge, amplitude = ends.edges[source], blocks.vdd / 2
        model.pad[source] = pulse_response(pad, edge, amplitude)
        model.gate[source] = pulse_response(pad * gate, edge, amplitude)
        model.decision[source] = pulse_response(pad * gate * look, edge, amplitude)

    # forwarded clock, 0011 through the clock line into rx_clkrx
    clock_ends = Ends([blocks.driver_impedance], (ends.edges[VICTIM],),
                      [lambda f: 2j * np.pi * np.asarray(f) * (blocks.clkrx_cin + CLOCK_RX_WIRE)])
    clock_transfer = far_transfer(parameters, parameters.clock, clock_ends, f)[:, 0, 0]
    levels = np.tile([0.0, 0.0, 1.0, 1.0], WINDOW_UI // 4) * blocks.vdd
    spectrum, _ = nrz_spectrum(levels, ends.edges[VICTIM])
    wave = np.fft.irfft(clock_transfer * spectrum, POINTS)
    model.clock_pad_crossing, model.clock_pad_edge = rising_edge(wave, blocks.vdd, 2 + 4 * (WINDOW_UI // 8))
    return model


def rising_edge(wave, vdd, bit):
    """50 % crossing after the start of a bit, and the 20-80 % time of that edge."""
    t = np.arange(len(wave)) * STEP
    start = bit * SAMPLES_PER_UI
    segment = slice(start - SAMPLES_PER_UI // 4, start + 2 * SAMPLES_PER_UI)
    rising, times = wave[segment], t[segment]
    if np.any(np.diff(rising[(rising > 0.1 * vdd) & (rising < 0.9 * vdd)]) <= 0):
        raise ModelError("the forwarded clock's edge at the pad is not monotonic")
    cross = [np.interp(level * vdd, rising, times) for level in (0.2, 0.5, 0.8)]
    return cross[1] - start * STEP, cross[2] - cross[0]


def clock_pad_edge(blocks, parameters=None):
    """20-80 % edge of the forwarded clock at the pad, before the clock deck has run."""
    parameters = parameters or channel.load_parameters()
    f = frequencies()
    edge = source_edge(blocks)
    ends = Ends([blocks.driver_impedance], (edge,), [lambda f: 2j * np.pi * np.asarray(f) * CLOCK_RX_WIRE])
    transfer = far_transfer(parameters, parameters.clock, ends, f)[:, 0, 0]
    spectrum, _ = nrz_spectrum(np.tile([0.0, 0.0, 1.0, 1.0], WINDOW_UI // 4) * blocks.vdd, edge)
    return rising_edge(np.fft.irfft(transfer * spectrum, POINTS), blocks.vdd, 2 + 4 * (WINDOW_UI // 8))[1]


# ---------------------------------------------------------------------------
# Statistical eye
# ---------------------------------------------------------------------------

def cursors(model, phase, kind="decision"):
    """Main cursor and the other cursors at one clock phase from the bit start."""
    reach = np.arange(-LEAD_UI + 1, WINDOW_UI - LEAD_UI - 4)
    victim = model.at(kind, VICTIM, phase - reach * UI)
    main = float(victim[reach == 0][0])
    others = [victim[reach != 0]]
    for source in (AGGRESSOR1, AGGRESSOR2):
        others.append(model.at(kind, source, phase - reach * UI))
    return main, np.concatenate(others)


def interference_tails(others, noise, below, above):
    """P(X < below) and P(X > above) for X the sum of +-c over the cursors plus Gaussian noise.

    Cursors under SMALL_CURSOR go into the Gaussian with their variance, so
    the discrete convolution stays short. Both tails are summed from erfc,
    so neither loses its small values to a difference from one.
    """
    large = others[np.abs(others) >= SMALL_CURSOR]
    sigma = math.sqrt(noise**2 + float(np.sum(others[np.abs(others) < SMALL_CURSOR]**2)))
    span = float(np.sum(np.abs(large)))
    bins = int(math.ceil(span / VOLT_STEP)) + len(large) + 1
    pdf = np.zeros(2 * bins + 1)
    pdf[bins] = 1.0
    for c in large:
        shift = c / VOLT_STEP
        low = int(math.floor(shift))
        share = shift - low
        moved = np.zeros_like(pdf)
        for offset, weight in ((low, 1 - share), (low + 1, share)):
            if weight > 0:
                moved += weight * 0.5 * (np.roll(pdf, offset) + np.roll(pdf, -offset))
        pdf = moved
    levels = (np.arange(2 * bins + 1) - bins) * VOLT_STEP
    keep = pdf > 1e-300
    scale = sigma * math.sqrt(2)
    lower = np.zeros(len(below))
    upper = np.zeros(len(above))
    for level, weight in zip(levels[keep], pdf[keep]):
        lower += weight * 0.5 * scipy.special.erfc((level - below) / scale)
        upper += weight * 0.5 * scipy.special.erfc((above - level) / scale)
    return lower, upper


@dataclass
class Eye:
    phases: np.ndarray       # s, clock time from the bit start
    levels: np.ndarray       # V, threshold against vref
    ber: np.ndarray          # [phase, level], with jitter
    height: float            # V at TARGET_BER, worst within UI/6 of the centre, less one trim step
    width: float             # UI at TARGET_BER, at a threshold half a trim step either side
    centre: float            # s
    heights: np.ndarray      # V per phase, before the worst is taken
    residual: float          # V, half a trim step


def statistical_eye(model, kind="decision", noise=None, jitter=None, residual=None, phases=None):
    noise = model.noise if noise is None else noise
    jitter = model.jitter if jitter is None else jitter
    residual = model.blocks.trim_step / 2 if residual is None else residual
    if phases is None:
        # The eye of one bit is not periodic in phase, so the UI read is
        # centred between the half-height points of the pulse, and its ends
        # fall in the crossings.
        wave = getattr(model, kind)[VICTIM]
        above = np.nonzero(wave >= 0.5 * np.max(wave))[0]
        middle = 0.5 * (model.time[above[0]] + model.time[above[-1]])
        phases = middle + (np.arange(SAMPLES_PER_UI) - SAMPLES_PER_UI // 2) * STEP
    levels = np.arange(-1.0, 1.0 + 1e-9, 1e-3) * model.vdd / 2

    # BER per phase and threshold, with the phase carried past both ends of
    # the UI, so that a sample the jitter moves into a neighbouring bit is
    # still judged against its own bit
    span = int(math.ceil(10 * jitter / STEP)) if jitter > 0 else 0
    reach = np.concatenate([phases[0] + np.arange(-span, 0) * STEP, phases,
                            phases[-1] + np.arange(1, span + 1) * STEP])
    spread = np.empty((len(reach), len(levels)))
    for i, phase in enumerate(reach):
        main, others = cursors(model, phase, kind)
        ones_low, zeros_high = interference_tails(others, noise, levels - main, levels + main)
        spread[i] = 0.5 * (ones_low + zeros_high)
    if span:
        offsets = np.arange(-span, span + 1)
        weights = np.exp(-0.5 * (offsets * STEP / jitter)**2)
        weights /= weights.sum()
        ber = sum(w * spread[span + k: span + k + len(phases)] for k, w in zip(offsets, weights))
    else:
        ber = spread
    return read_eye(phases, levels, ber, residual)


def open_span(mask, start):
    """Indices of the run of True in a circular mask that holds start, or None."""
    if not mask[start]:
        return None
    n = len(mask)
    if mask.all():
        return np.arange(n)
    low = start
    while mask[(low - 1) % n]:
        low -= 1
    high = start
    while mask[(high + 1) % n]:
        high += 1
    return np.arange(low, high + 1) % n


def read_eye(phases, levels, ber, residual):
    """Height, width and centre from a BER map over one UI of phase."""
    step = phases[1] - phases[0]
    zero = int(np.argmin(np.abs(levels)))
    near = [int(np.argmin(np.abs(levels - r))) for r in (-residual, residual)]
    best = int(np.argmin(ber[:, zero]))

    # width at a threshold half a trim step either side, centre from vref
    width = UI
    for index in near:
        span = open_span(ber[:, index] < TARGET_BER, best)
        width = min(width, 0.0 if span is None else len(span) * step)
    span = open_span(ber[:, zero] < TARGET_BER, best)
    if span is None:
        centre = phases[best]
    else:
        unwrapped = phases[span[0]] + np.arange(len(span)) * step
        centre = float(np.mean(unwrapped)) % UI

    # height at each phase: margin to the worse side of the shifted threshold
    heights = np.zeros(len(phases))
    for i in range(len(phases)):
        run = open_span(ber[i] < TARGET_BER, zero) if ber[i, zero] < TARGET_BER else None
        if run is None or run[0] > run[-1]:
            continue
        top, bottom = levels[run[-1]], levels[run[0]]
        heights[i] = max(0.0, 2 * (min(top, -bottom) - residual))
    distance = np.abs((phases - centre + UI / 2) % UI - UI / 2)
    window = distance <= UI / 6 + 1e-15
    return Eye(phases, levels, ber, float(heights[window].min()), width / UI, centre, heights, residual)


def ber_at(eye, phase):
    """BER estimate at a phase, at the worse of the two shifted thresholds."""
    i = int(np.argmin(np.abs((eye.phases - phase + UI / 2) % UI - UI / 2)))
    near = [int(np.argmin(np.abs(eye.levels - r))) for r in (-eye.residual, eye.residual)]
    return float(max(eye.ber[i, k] for k in near))


BER_FLOOR = 1e-30


def pick_margin(eye, phase):
    """Time from a phase to the nearer phase whose BER reaches TARGET_BER, at the worse threshold."""
    near = [int(np.argmin(np.abs(eye.levels - r))) for r in (-eye.residual, eye.residual)]
    closed = np.maximum(eye.ber[:, near[0]], eye.ber[:, near[1]]) >= TARGET_BER
    if not closed.any():
        return UI / 2
    distance = np.abs((eye.phases - phase + UI / 2) % UI - UI / 2)
    return float(np.min(distance[closed]))


def worst_crosstalk(model, kind="decision"):
    """Largest crosstalk excursion and the aggressor that makes it."""
    peaks = {source: float(np.max(np.abs(getattr(model, kind)[source]))) for source in (AGGRESSOR1, AGGRESSOR2)}
    source = max(peaks, key=peaks.get)
    return peaks[source], source


def nominal_pick(model, eye):
    """Clock phase of the natural sample nearest the eye centre."""
    phases = (model.natural_skew + np.arange(3) * PHASE_STEP) % UI
    distance = np.abs((phases - eye.centre + UI / 2) % UI - UI / 2)
    return float(phases[int(np.argmin(distance))])


def folded_noise(model, eye):
    """Decision noise with the jitter folded in through the waveform's slope.

    The slope is the rms over random data at the worst phase within UI/6 of
    the centre, where a settled pick can sit. Near a crossing the slope is far
    steeper, so the fold keeps jitter out of the picked samples only.
    """
    phases = eye.centre + np.linspace(-UI / 6, UI / 6, 33)
    slopes = []
    for phase in phases:
        main_before, before = cursors(model, phase - STEP / 2)
        main_after, after = cursors(model, phase + STEP / 2)
        slopes.append(math.sqrt((main_after - main_before)**2 + float(np.sum((after - before)**2))) / STEP)
    return math.hypot(model.noise, max(slopes) * model.jitter)


# ---------------------------------------------------------------------------
# Deterministic eye
# ---------------------------------------------------------------------------

def waveform(model, bits, agg1_bits, agg2_bits, kind="pad", aggressor_lag=0.0, idle=16, tail=40):
    """Victim voltage against vref for given bit streams, bit 0 starting at t = 0.

    Every line idles low before its bit 0 and after its last bit. The
    aggressors' bit k starts aggressor_lag after the victim's bit k, to the
    nearest grid step.
    """
    count = len(bits)
    total = idle + count + tail
    wave = np.zeros(total * SAMPLES_PER_UI)
    responses = getattr(model, kind)
    for source, stream, lag in ((VICTIM, bits, 0.0), (AGGRESSOR1, agg1_bits, aggressor_lag),
                                (AGGRESSOR2, agg2_bits, aggressor_lag)):
        stream = np.asarray(stream)
        if len(stream) < count:
            raise ModelError("an aggressor stream is shorter than the victim's")
        signs = np.full(total, -1.0)
        signs[idle: idle + count] = 2.0 * stream[:count] - 1.0
        pulse = responses[source]
        shift = int(round(lag / STEP)) - LEAD_UI * SAMPLES_PER_UI
        for k in range(total):
            first = k * SAMPLES_PER_UI + shift
            lo, hi = max(first, 0), min(first + POINTS, len(wave))
            if lo < hi:
                wave[lo:hi] += signs[k] * pulse[lo - first: hi - first]
    t = (np.arange(len(wave)) - idle * SAMPLES_PER_UI) * STEP
    return t, wave


def deterministic_eye(bits, agg1_bits, agg2_bits, model, fold, aggressor_lag=0.0, skip=16, kind="pad"):
    """Eye height and width of the model's waveform (pad or gate) on the given bits.

    The fold follows the lane bench: the bit phase from the match of the
    waveform to the bits, moved to the middle between crossings, then the
    inner eye over the folded bits through toulane.measure.eye.
    """
    t, x = waveform(model, bits, agg1_bits, agg2_bits, kind, aggressor_lag)
    last = min(len(bits) - 1, 200)
    t0 = measure.bit_phase(t, x, bits, UI, skip, last, 0.0, 2e-9, 2e-12)
    centre = measure.eye_centre(t, x, UI, t0 + skip * UI, t0 + (len(bits) - 2) * UI)
    t0 += (centre - t0 % UI + UI / 2) % UI - UI / 2
    height, width, *_ = measure.eye(t, x, bits, t0, UI, fold)
    return height, width, t0


# ---------------------------------------------------------------------------
# Taps file
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class LaneSpec:
    skew: float          # s, clock time of sample 0 from the start of victim bit 0
    offsets: tuple       # V, untrimmed threshold of samplers 0..11
    seeds: tuple         # PRBS9 seeds of the two aggressors


def aggressor_bits(seed, count):
    """PRBS9 x^9 + x^5 + 1, each bit state[8] before the shift."""
    if not 0 < seed < 512:
        raise ModelError(f"aggressor seed {seed} is not a non-zero 9-bit state")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        bits[n] = (state >> 8) & 1
        feedback = ((state >> 8) ^ (state >> 4)) & 1
        state = ((state << 1) | feedback) & 0x1FF
    return bits


def seed_for(bits):
    """Seed whose aggressor_bits start with the given nine bits."""
    state = 0
    for bit in bits[:9]:
        state = (state << 1) | int(bit)
    if state == 0 or len(bits) < 9:
        raise ModelError("nine bits that are not all zero are needed")
    return state


def sampler_offsets(model, lanes=LANES, sigma=OFFSET_SIGMA, seed=OFFSET_SEED):
    """Untrimmed offsets: the nominal sampler's own plus a fixed-seed Gaussian draw."""
    rng = np.random.default_rng(seed)
    return model.blocks.offset + sigma * rng.standard_normal((lanes, SAMPLERS))


def lane_taps(model, skew, aggressor_lag=0.0):
    """victim, agg1 and agg2 taps in V, [residue][cursor], for one skew."""
    taps = {}
    for name, source, lag in (("victim", VICTIM, 0.0), ("agg1", AGGRESSOR1, aggressor_lag),
                              ("agg2", AGGRESSOR2, aggressor_lag)):
        rows = []
        for residue in range(3):
            times = skew + residue * PHASE_STEP + (np.arange(CURSORS) - LEAD) * UI - lag
            rows.append(model.at("decision", source, times))
        taps[name] = np.array(rows)
    return taps


def truncation(model, skew, aggressor_lag=0.0):
    """Largest pulse value outside the taps' reach, V."""
    worst = 0.0
    for source, lag in ((VICTIM, 0.0), (AGGRESSOR1, aggressor_lag), (AGGRESSOR2, aggressor_lag)):
        for residue in range(3):
            first = skew + residue * PHASE_STEP - LEAD * UI - lag
            last = first + (CURSORS - 1) * UI
            wave = model.decision[source]
            outside = (model.time < first - UI / 2) | (model.time > last + UI / 2)
            worst = max(worst, float(np.max(np.abs(wave[outside]))))
    return worst


def write_taps(path, model, lanes, noise, aggressor_lag=0.0, comment=None):
    """Taps file of the model interface: integers, voltages in uV at the sampler input."""
    blocks = model.blocks
    lines = [f"# {comment}"] if comment else []
    lines += [f"corner {blocks.corner}", f"trim_bits {blocks.trim_bits}",
              f"trim_step_uv {round(blocks.trim_step * 1e6)}", f"noise_uv {round(noise * 1e6)}",
              f"cursors {CURSORS}", f"lead {LEAD}", f"lanes {len(lanes)}"]
    for index, lane in enumerate(lanes):
        if len(lane.offsets) != SAMPLERS:
            raise ModelError(f"lane {index} has {len(lane.offsets)} offsets, not {SAMPLERS}")
        if not all(isinstance(seed, (int, np.integer)) and 0 < seed < 512 for seed in lane.seeds):
            raise ModelError(f"lane {index} aggressor seeds {lane.seeds} are not non-zero 9-bit states")
        if truncation(model, lane.skew, aggressor_lag) > 1e-3:
            raise ModelError(f"lane {index}: skew {lane.skew:.3e} s puts more than 1 mV outside the taps")
        lines.append(f"lane {index} skew_fs {round(lane.skew * 1e15)} agg_seeds {lane.seeds[0]} {lane.seeds[1]}")
        lines.append("offset_uv " + " ".join(str(round(o * 1e6)) for o in lane.offsets))
        for name, rows in lane_taps(model, lane.skew, aggressor_lag).items():
            for residue, row in enumerate(rows):
                lines.append(f"{name} {residue} " + " ".join(str(round(v * 1e6)) for v in row))
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


HEADER_KEYS = ("corner", "trim_bits", "trim_step_uv", "noise_uv", "cursors", "lead", "lanes")


def read_taps(path):
    """Parse a taps file into a dict whose "lanes" is a list of lane dicts.

    Anything missing, extra, out of order or not an integer raises ModelError.
    """
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    items = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    taps = {}
    position = 0

    def take(key, count=None):
        nonlocal position
        if position >= len(items) or items[position][0] != key:
            found = items[position][0] if position < len(items) else "the end"
            raise ModelError(f"{path.name}: expected {key}, found {found}")
        fields = items[position][1:]
        position += 1
        if count is not None and len(fields) != count:
            raise ModelError(f"{path.name}: {key} holds {len(fields)} values, not {count}")
        return fields

    def integers(fields, key):
        try:
            return [int(x) for x in fields]
        except ValueError:
            raise ModelError(f"{path.name}: {key} holds a value that is not an integer") from None

    taps["corner"] = take("corner", 1)[0]
    for key in HEADER_KEYS[1:]:
        taps[key] = integers(take(key, 1), key)[0]
    count = taps.pop("lanes")
    taps["lanes"] = []
    for index in range(count):
        fields = take("lane", 6)
        if fields[0] != str(index) or fields[1] != "skew_fs" or fields[3] != "agg_seeds":
            raise ModelError(f"{path.name}: lane {index} header is garbled")
        lane = {"skew_fs": integers([fields[2]], "skew_fs")[0],
                "agg_seeds": tuple(integers(fields[4:6], "agg_seeds")),
                "offset_uv": integers(take("offset_uv", SAMPLERS), "offset_uv")}
        for name in ("victim", "agg1", "agg2"):
            rows = []
            for residue in range(3):
                fields = take(name, taps["cursors"] + 1)
                if fields[0] != str(residue):
                    raise ModelError(f"{path.name}: lane {index} {name} rows out of order")
                rows.append(integers(fields[1:], name))
            lane[name] = np.array(rows, dtype=np.int64)
        taps["lanes"].append(lane)
    take("end", 0)
    if position != len(items):
        raise ModelError(f"{path.name}: text after end")
    return taps


def sample_values(taps, lane, victim_bits, agg1_bits, agg2_bits):
    """v(m) in uV for every sample m whose bits are all given.

    Sample m uses bits up to m div 3 + lead, so 3 (N - lead) samples come
    from N bits. Bits before bit 0 are 0 on every line.
    """
    block = taps["lanes"][lane]
    cursors_count, lead = taps["cursors"], taps["lead"]
    count = min(len(victim_bits), len(agg1_bits), len(agg2_bits))
    samples = 3 * max(count - lead, 0)
    padded = {}
    for name, bits in (("victim", victim_bits), ("agg1", agg1_bits), ("agg2", agg2_bits)):
        signs = 2 * np.asarray(bits[:count], dtype=np.int64) - 1
        padded[name] = np.concatenate([np.full(cursors_count, -1, dtype=np.int64), signs])
    values = np.zeros(samples, dtype=np.int64)
    for m in range(samples):
        q, r = divmod(m, 3)
        newest = q + lead + cursors_count
        for name in ("victim", "agg1", "agg2"):
            bits = padded[name][newest - cursors_count + 1: newest + 1][::-1]
            values[m] += int(np.dot(block[name][r], bits))
    return values


def write_values(path, taps, streams):
    """Analog value of the 48 samples of every word, per lane: lane, word, then 48 values in uV.

    streams maps a lane to its victim bits; its aggressors follow its seeds.
    """
    lines = ["# lane word v0 .. v47 in uV at the sampler input"]
    for lane, bits in streams.items():
        seeds = taps["lanes"][lane]["agg_seeds"]
        values = sample_values(taps, lane, bits, aggressor_bits(seeds[0], len(bits)),
                               aggressor_bits(seeds[1], len(bits)))
        for word in range(len(values) // 48):
            row = values[48 * word: 48 * word + 48]
            lines.append(f"{lane} {word} " + " ".join(str(int(v)) for v in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ---------------------------------------------------------------------------
# Skew sweep
# ---------------------------------------------------------------------------

def sweep_skews(model, steps_per_ui=48, reach_ui=2):
    """Static skews from -reach to +reach UI about the natural sampling position."""
    count = 2 * reach_ui * steps_per_ui + 1
    return model.natural_skew + (np.arange(count) - reach_ui * steps_per_ui) * UI / steps_per_ui


def write_sweep(folder, model, noise, skews=None):
    """Taps files of seventeen lanes each, covering every skew once.

    The last file's spare lanes repeat skews from the start of the sweep.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    skews = sweep_skews(model) if skews is None else np.asarray(skews)
    offsets = sampler_offsets(model)
    files = int(math.ceil(len(skews) / LANES))
    paths = []
    for n in range(files):
        chosen = [skews[(n * LANES + k) % len(skews)] for k in range(LANES)]
        lanes = [LaneSpec(skew, tuple(offsets[k]), SLICE_AGGRESSOR_SEEDS[k]) for k, skew in enumerate(chosen)]
        comment = (f"skew sweep file {n}, generated by toulane.model from the block simulations "
                   f"at {model.blocks.corner}")
        paths.append(write_taps(folder / f"sweep_{n:02d}.taps", model, lanes, noise, comment=comment))
    return paths


# ---------------------------------------------------------------------------
# The transistor lane's own taps
# ---------------------------------------------------------------------------

LANE_AGGRESSOR_SEEDS = (0x1FF, 0x0A5)
LANE_AGGRESSOR_START = 8.25e-9 + LANE_AGGRESSOR_EDGE / 2
LANE_AGGRESSOR_PERIOD = 511


def lane_aggressors(victim_start):
    """Interface seeds and fractional lag that reproduce the lane deck's aggressors.

    The deck starts aggressor bit n at LANE_AGGRESSOR_START + n UI from a
    PRBS9 whose bits are the LFSR feedback (toulane.prbs). victim_start is the
    source time of victim bit 0 in the deck. The whole UIs of the lag become
    a rotation of the periodic sequence, the rest stays in the taps.
    """
    from toulane import prbs
    lag = LANE_AGGRESSOR_START - victim_start
    whole = math.floor(lag / UI)
    fraction = lag - whole * UI
    seeds = []
    for seed in LANE_AGGRESSOR_SEEDS:
        sequence = prbs.prbs9(LANE_AGGRESSOR_PERIOD, seed)
        start = (-whole) % LANE_AGGRESSOR_PERIOD
        seeds.append(seed_for(np.roll(sequence, -start)[:9]))
    return tuple(seeds), fraction


def write_lane_taps(path, model, noise, victim_start=None, lanes=LANES):
    """Taps of the transistor lane: its natural skew and the nominal sampler's offset.

    Every one of the lanes carries the same lane. Without victim_start the
    aggressors keep the deck's seeds on the victim's bit grid, which matches
    the deck's patterns only in their statistics.
    """
    if victim_start is None:
        seeds, lag = LANE_AGGRESSOR_SEEDS, 0.0
        note = "aggressors on the victim's grid with the lane deck's seeds"
    else:
        seeds, lag = lane_aggressors(victim_start)
        note = f"aggressors as in the lane deck, victim bit 0 at {victim_start * 1e9:.4f} ns"
    offsets = (model.blocks.offset,) * SAMPLERS
    spec = [LaneSpec(model.natural_skew, offsets, seeds)] * lanes
    comment = f"transistor lane at {model.blocks.corner}, natural skew, {note}"
    return write_taps(path, model, spec, noise, aggressor_lag=lag, comment=comment)


def lane_streams(victim_start, count):
    """The lane deck's two aggressor streams on the victim's bit grid, and their fractional lag."""
    seeds, lag = lane_aggressors(victim_start)
    return aggressor_bits(seeds[0], count), aggressor_bits(seeds[1], count), lag


def lane_eye(model, bits, fold, bit0_centre, kind="pad"):
    """Deterministic eye of the model on the lane deck's bits, aggressors included.

    bit0_centre is the transistor lane's centre of victim bit 0 at the
    sampler input. The model's own centre of bit 0 at the pad after its
    source start gives the victim's source start in the deck, and with it
    the place of the deck's aggressor bits on the victim's grid. kind "gate"
    folds the waveform behind the series gate instead.
    """
    quiet = np.zeros(len(bits), dtype=np.uint8)
    _, _, centre = deterministic_eye(bits, quiet, quiet, model, fold)
    agg1, agg2, lag = lane_streams(bit0_centre - centre, len(bits))
    height, width, _ = deterministic_eye(bits, agg1, agg2, model, fold, aggressor_lag=lag, kind=kind)
    return height, width, bit0_centre - centre
