#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lane.py    lane bench: transient, capture, bit check and eye
# ---------------------------------------------------------------------------

import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from toulane import blocks, channel, liberty, measure, model, prbs, training  # noqa: E402

DECK = ROOT / "benches/lane/lane.sp"
CHANNEL = ROOT / "build/channel/channel.spice"
LEVELS = ["spice/lane_data.spice", "spice/lane_clock.spice", "spice/slice.spice"]
RX_BENCH = ROOT / "benches/lane/lane_rx_tb.sv"

UI = 0.5e-9
TSTOP = 122e-9
TOTAL_BITS = 240
PREAMBLE_BITS = 32
FOLD_SKIP_BITS = 16
ENERGY_BITS = 127
CAPTURE_SKIP_EDGES = 2
AGGRESSOR_START_NS = 8.25
AGGRESSOR_EDGE_NS = 0.1
AGGRESSOR_SEEDS = (0x1FF, 0x0A5)
TRIM_BITS = 7

GROUPS = ["txser", "txdrv", "txclk", "rxclk", "samp", "demux",
          "ckser", "ckdrv", "ckclk", "clkrx", "txdiv", "rxdiv"]


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")


def cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---------------------------------------------------------------------------
# Include files
# ---------------------------------------------------------------------------

def channel_file():
    if not CHANNEL.is_file():
        result = subprocess.run([sys.executable, "-m", "toulane.channel"], cwd=ROOT,
                                capture_output=True, text=True)
        if result.returncode != 0 or not CHANNEL.is_file():
            raise BenchError(f"toulane.channel did not write {CHANNEL}: {result.stderr.strip()}")
    return CHANNEL


def write_setup(run, header, netlist, launch_ns):
    lines = [f".include {header}", f".include {netlist}", f".include {channel_file()}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines.append(f".param launch_ns = {launch_ns:.4f}")
    (run / "lane_setup.spice").write_text("\n".join(lines) + "\n")


def write_trims(run, codes, vdd):
    lines = ["* cal low, trim codes per sampler", "Vcal cals 0 0", "Rcal cals cal 1k"]
    for k, code in enumerate(codes):
        if not 0 <= code <= 2**TRIM_BITS - 1:
            raise BenchError(f"trim code {code} out of range")
        lines.append(f"* sampler {k}, code {code}")
        for b in range(TRIM_BITS):
            level = vdd if (code >> b) & 1 else 0.0
            lines.append(f"Vtrim{k}_{b} trims{k}_{b} 0 {level}")
            lines.append(f"Rtrim{k}_{b} trims{k}_{b} trim{k}_{b} 1k")
    (run / "trims.spice").write_text("\n".join(lines) + "\n")


def write_aggressors(run, vdd):
    """Aggressor sources as a B-source pwl of time.

    A PWL source would set a breakpoint at each of its corners, and ngspice
    cuts the step of the whole lane to a tenth at every breakpoint. A B-source
    pwl extends its last segment past the end, so a flat point closes it.
    """
    lines = ["* aggressor PRBS9 patterns on the victim's UI grid"]
    end_ns = AGGRESSOR_START_NS + (TOTAL_BITS + 1) * UI * 1e9
    for n, seed in enumerate(AGGRESSOR_SEEDS, start=1):
        bits = prbs.prbs9(TOTAL_BITS, seed)
        points = prbs.bits_pwl(bits, UI * 1e9, AGGRESSOR_START_NS, AGGRESSOR_EDGE_NS, 0.0, vdd)
        points.append((end_ns, points[-1][1]))
        pairs = [f"{t:.4f}n, {v:.4g}" for t, v in points]
        lines.append(f"Bagg{n} agg{n}s 0 V = pwl(time,")
        for k in range(0, len(pairs), 8):
            lines.append("+ " + ", ".join(pairs[k:k + 8]) + ("," if k + 8 < len(pairs) else ")"))
    (run / "aggressors.spice").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Receive side
# ---------------------------------------------------------------------------

def fold_bits(t, x, pattern):
    """Centre of sent bit 0 at the sampler input, and the PRBS bits to fold.

    The match of waveform to bits gives a first centre, which then moves to
    the middle between crossings. The height is flat across an open eye, so
    its maximum would land near one edge and cut the width.
    """
    last = int((t[-1] - 10e-9) / UI)
    t0 = measure.bit_phase(t, x, pattern.bits, UI, FOLD_SKIP_BITS, min(last, 200), 0.0, 20e-9, 2e-12)
    centre = measure.eye_centre(t, x, UI, t0 + FOLD_SKIP_BITS * UI, t[-1])
    t0 += (centre - t0 % UI + UI / 2) % UI - UI / 2
    last = int((t[-1] - t0 - UI / 2) / UI)
    fold = [n for n in range(FOLD_SKIP_BITS, last)
            if n < pattern.align_start or n >= pattern.check_start]
    return t0, fold


def run_rtl(run, cycles, pick):
    """RX logic in Icarus on samples.hex with a loaded pick; returns its words and summary."""
    sources = [str(RX_BENCH)] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(run / "lane_rx.vvp")] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(run / "lane_rx.vvp"), f"+samples={run / 'samples.hex'}",
                          f"+cycles={cycles}", f"+pick={pick}"], capture_output=True, text=True, cwd=run)
    (run / "lane_rx.log").write_text(sim.stdout + sim.stderr)
    words, summary = [], {}
    for line in sim.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "word":
            words.append((int(fields[1]), int(fields[2], 16)))
        elif len(fields) == 3 and fields[1] == "=":
            summary[fields[0]] = int(fields[2])
    failed = sim.returncode != 0 or "done" not in sim.stdout.split()
    return words, summary, failed


def main():
    started = cpu_seconds()
    run = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))
    for path in (header, netlist, DECK, RX_BENCH):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")

    # the lane levels wire TRIM_BITS trim ports to every sampler
    width = blocks.trim_width(Path(netlist).read_text())
    if width != TRIM_BITS:
        raise BenchError(f"rx_sampler has {width} trim ports, the lane wires {TRIM_BITS}")

    # launch delay and pattern
    launch_ns, lib_name = liberty.corner_launch_delay(corner)
    pattern = prbs.tx_pattern(TOTAL_BITS, PREAMBLE_BITS)
    (run / "words.state").write_text(prbs.state_file(pattern.words()))
    write_setup(run, header, netlist, launch_ns)

    # pick and trim codes the RTL finds on the model of this corner
    taps, built = lane_taps(run, header, netlist, corner, vdd)
    blocks_done = cpu_seconds()
    trained = training.train_lane(str(taps), str(run / "training"))
    if not trained["active"] or not trained["clean"]:
        raise BenchError(f"the RTL did not train the lane on the model: {trained}")
    pick, codes = int(trained["pick"]), [int(code) for code in trained["trim"]]
    if len(codes) != 12:
        raise BenchError(f"training returned {len(codes)} trim codes")
    write_trims(run, codes, vdd)
    write_aggressors(run, vdd)
    shutil.copy(DECK, run / "lane.sp")
    training_done = cpu_seconds()

    # transient
    raw = run / "lane.raw"
    if raw.exists():
        raw.unlink()
    with open(run / "lane.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "lane.log").read_text(errors="replace")
    if (result.returncode != 0 or "lane_run_done = 1" not in text or "aborted" in text
            or not raw.is_file()):
        raise BenchError(f"ngspice failed (exit {result.returncode}), see {run / 'lane.log'}")
    transient_done = cpu_seconds()
    figures, (t0, fold) = measure_run(run, pattern, vdd, pick)

    # model eye on the same bits, like for like at the sampler input
    found = dict(figures)
    model_height, model_width, _ = model.lane_eye(built, pattern.bits, fold, t0)
    gate_height, _, _ = model.lane_eye(built, pattern.bits, fold, t0, kind="gate")
    figures += [("model_eye_height_mv", model_height * 1e3), ("model_eye_width_ui", model_width),
                ("model_eye_error_pct", abs(model_height * 1e3 - found["eye_height_mv"])
                 / found["eye_height_mv"] * 100),
                ("model_gate_eye_height_mv", gate_height * 1e3),
                ("model_gate_eye_error_pct", abs(gate_height * 1e3 - found["gate_eye_height_mv"])
                 / found["gate_eye_height_mv"] * 100)]

    # report
    figure("launch_delay_ns", launch_ns)
    print(f"# launch delay from {lib_name}")
    figure("model_pick", pick)
    figure("model_train_word_clocks", int(trained["train_word_clocks"]))
    print("# trim codes found on the model: " + " ".join(str(code) for code in codes))
    figure("trim_code_min", min(codes))
    figure("trim_code_max", max(codes))
    for name, value in figures:
        figure(name, value)
    finished = cpu_seconds()
    figure("lane_blocks_cpu_s", blocks_done - started)
    figure("lane_training_cpu_s", training_done - blocks_done)
    figure("lane_transient_cpu_s", transient_done - training_done)
    figure("lane_measure_cpu_s", finished - transient_done)
    figure("lane_cpu_s", finished - started)


def check_rtl(run, pattern, edges, t0, cycles, pick):
    """RX logic on the captured samples, then an own comparison of its words.

    A word's latency runs from the start of its first bit's UI at the RX pad
    (half a UI before that bit's eye centre) to the rx clk250 edge that loads
    the word into the aligner's output register.
    """
    words, summary, failed = run_rtl(run, cycles, pick)
    out = [(f"rtl_{key}", value) for key, value in summary.items()]
    if failed or "align_cycle" not in summary:
        print(f"# RX logic failed, see {run / 'lane_rx.log'}")
        return out + [("rtl_failed", 1), ("bits_compared", 0)]
    aligned = [(cycle, word) for cycle, word in words if cycle >= summary["align_cycle"]]
    if len(aligned) < 4:
        return out + [("rtl_failed", 1), ("bits_compared", 0)]
    stream = np.concatenate([prbs.word_bits(word) for _, word in aligned])
    offset, errors, compared = measure.align(stream, pattern.bits, 0)
    out += [("bit_errors", errors), ("bits_compared", compared)]

    # latency of every aligned word whose bits were all sent
    arrivals, loads = [], []
    for k, (cycle, _) in enumerate(aligned):
        first = offset + 16 * k
        if first < 0 or first + 16 > len(pattern.bits) or cycle >= len(edges):
            continue
        arrivals.append(t0 + (first + np.arange(16) - 0.5) * UI)
        loads.append(edges[cycle])
    latency = measure.word_latency(arrivals, loads)
    out.append(("latency_ns", float(latency.max()) * 1e9))
    return out


def measure_run(run, pattern, vdd, pick):
    vectors = measure.read_raw(run / "lane.raw")
    t = measure.vector(vectors, "time")
    if t[-1] < TSTOP * 0.999:
        raise BenchError(f"transient ended at {t[-1]:.3e} s")
    half = vdd / 2
    out = [("bits_simulated", int(round(t[-1] / UI)))]

    # capture on rx clk250
    clock = measure.vector(vectors, "v(rclk250)")
    bus = [measure.vector(vectors, f"v(dout{i})") for i in range(24)]
    edges = measure.crossings(t, clock, half, +1)[CAPTURE_SKIP_EDGES:]
    if len(edges) < 20:
        raise BenchError(f"only {len(edges)} rx clk250 edges after start-up")
    words = measure.capture(t, bus, edges, half)
    setup, hold = measure.bus_margins(t, bus, edges, half)
    out += [("dbus_setup_margin_ns", setup * 1e9), ("dbus_hold_margin_ns", hold * 1e9)]
    with open(run / "samples.hex", "w") as f:
        for row in words:
            f.write(f"{int(sum(int(b) << i for i, b in enumerate(row))):06x}\n")

    # eye at the sampler input about vref, and each bit's centre there
    x = measure.vector(vectors, "v(rxpad)") - measure.vector(vectors, "v(vref)")
    t0, fold = fold_bits(t, x, pattern)
    height, width, *_ = measure.eye(t, x, pattern.bits, t0, UI, fold)
    out += [("eye_height_mv", height * 1e3), ("eye_width_ui", width)]
    out.append(("rx_bit0_centre_ns", t0 * 1e9))

    # eye where sampler 0 decides, behind its series calibration gate
    gate = measure.vector(vectors, "v(xdata.xsmp0.gp)") - measure.vector(vectors, "v(xdata.xsmp0.gn)")
    gate_t0, gate_fold = fold_bits(t, gate, pattern)
    gate_height, gate_width, *_ = measure.eye(t, gate, pattern.bits, gate_t0, UI, gate_fold)
    out += [("gate_eye_height_mv", gate_height * 1e3), ("gate_eye_width_ui", gate_width),
            ("gate_delay_ps", (gate_t0 - t0) * 1e12)]

    # received bits from the RX logic
    out += check_rtl(run, pattern, edges, t0, len(words), pick)

    # energy over one PRBS7 period of the checked part, at the RX pad's timing
    start = t0 + (pattern.check_start - 0.5) * UI
    stop = start + ENERGY_BITS * UI
    total = 0.0
    for group in GROUPS:
        joules = measure.supply_energy(t, measure.vector(vectors, f"i(v{group})"), vdd, start, stop)
        total += joules
        out.append((f"energy_{group}_pj_per_bit", joules / ENERGY_BITS * 1e12))
    out.append(("energy_pj_per_bit", total / ENERGY_BITS * 1e12))

    # vref over the PRBS part
    out.append(("vref_ripple_mv", measure.ripple(t, measure.vector(vectors, "v(vref)"),
                                                 t0 + FOLD_SKIP_BITS * UI, t[-1]) * 1e3))

    # receive pad over the whole PRBS run, from the start of bit 0
    peak, trough = measure.extremes(t, measure.vector(vectors, "v(rxpad)"), t0 - UI / 2, t[-1])
    out += [("pad_peak_v", peak), ("pad_trough_v", trough)]
    return out, (t0, fold)


# ---------------------------------------------------------------------------
# Model mode
# ---------------------------------------------------------------------------

def model_blocks(run, header, netlist, corner, vdd):
    """Block simulations at the run's corner, in run/blocks."""
    parameters = channel.load_parameters()
    return blocks.simulate(run / "blocks", header, netlist, corner, vdd,
                           lambda driver: model.clock_pad_edge(driver, parameters))


def lane_taps(run, header, netlist, corner, vdd, victim_start=None):
    """Taps file of the transistor lane alone, and the model built with the deck's aggressors.

    The transistor lane has neither noise nor jitter, so its taps carry the
    decision noise alone, which keeps the trim search from wandering. The
    model serves model.lane_eye once the transient has placed bit 0.
    """
    found = model_blocks(run, header, netlist, corner, vdd)
    built = model.build(found, model.lane_ends(found))
    path = model.write_lane_taps(run / "lane.taps", built, built.noise, victim_start)
    return path, built


def main_model():
    started = cpu_seconds()
    run = Path(env("SIGNOFF_DIR"))
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    vdd = float(env("SIGNOFF_VDD"))

    # blocks
    found = model_blocks(run, header, netlist, corner, vdd)
    for name, value in blocks.figures(found):
        figure(name, value)
    figure("model_blocks_cpu_s", cpu_seconds() - started)

    # statistical eye at the decision, with the stated noise and jitter
    built = model.build(found)
    eye = model.statistical_eye(built)
    pick = model.nominal_pick(built, eye)
    ber = model.ber_at(eye, pick)
    noise = model.folded_noise(built, eye)
    crosstalk, _ = model.worst_crosstalk(built)
    figure("source_edge_ps", model.source_edge(found) * 1e12)
    figure("clock_pad_edge_ps", built.clock_pad_edge * 1e12)
    figure("clock_pad_delay_ps", built.clock_pad_crossing * 1e12)
    figure("natural_skew_ui", built.natural_skew / model.UI)
    figure("pulse_peak_mv", float(np.max(built.decision[model.VICTIM])) * 1e3)
    figure("crosstalk_peak_mv", float(crosstalk) * 1e3)
    figure("decision_noise_uv", built.noise * 1e6)
    figure("folded_noise_uv", noise * 1e6)
    figure("jitter_ps", built.jitter * 1e12)
    figure("stat_eye_height_mv", eye.height * 1e3)
    figure("stat_eye_width_ui", eye.width)
    figure("stat_eye_centre_ps", eye.centre * 1e12)
    figure("nominal_pick_ps", pick * 1e12)
    figure("nominal_pick_margin_ps", model.pick_margin(eye, pick) * 1e12)
    figure("ber_estimate_log10", math.log10(max(ber, model.BER_FLOOR)))
    print(f"# BER estimate at the nominal pick, {model.TX_JITTER * 1e12:.0f} ps rms TX and "
          f"{model.CLOCK_JITTER * 1e12:.0f} ps rms clock jitter, "
          f"{built.noise * 1e6:.0f} uV rms decision noise, half a trim step of residual offset")
    if ber < model.BER_FLOOR:
        print(f"# the estimate is below {model.BER_FLOOR:g}, which is printed as its floor")

    # RTL trained on the skew sweep
    paths = model.write_sweep(run / "sweep", built, noise)
    figure("sweep_files", len(paths))
    try:
        result = training.sweep([str(p) for p in paths], str(run / "training"))
    except Exception as error:
        raise BenchError(f"the training sweep failed: {error}") from None
    for name in ("train_word_clocks", "train_bit_errors", "skew_reach_ui"):
        if name not in result:
            raise BenchError(f"the training sweep returned no {name}")
    for name, value in result.items():
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            figure(name, float(value) if isinstance(value, float) else int(value))

    figure("model_cpu_s", cpu_seconds() - started)


if __name__ == "__main__":
    mode = sys.argv[1] if len(sys.argv) > 1 else "lane"
    try:
        if mode == "model":
            main_model()
        elif mode == "lane":
            main()
        else:
            raise BenchError(f"unknown mode {mode}, expected lane or model")
    except (BenchError, blocks.BlockError, model.ModelError, training.TrainingError,
            measure.MeasureError, liberty.LibertyError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
