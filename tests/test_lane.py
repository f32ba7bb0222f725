# ---------------------------------------------------------------------------
# test_lane.py    lane bench sources and inputs
# ---------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from toulane import blocks, measure, prbs

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lane" / "lane.sp"
VDD = 1.8


@pytest.fixture(scope="module")
def lane():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_deck(folder, lines, stop_ns, step_ps):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    control = [".control", "set num_threads=1", "set filetype=binary",
               f"tran {step_ps}p {stop_ns}n 0 {step_ps}p", "write out.raw", "quit", ".endc", ".end"]
    (folder / "run.sp").write_text("\n".join(["lane source check"] + lines + control) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_raw(folder / "out.raw")


# ---------------------------------------------------------------------------
# Aggressors
# ---------------------------------------------------------------------------

def test_aggressors_carry_their_own_bits(lane, tmp_path):
    lane.write_aggressors(tmp_path, VDD)
    stop_ns = lane.AGGRESSOR_START_NS + lane.TOTAL_BITS * lane.UI * 1e9
    vectors = run_deck(tmp_path, [".include aggressors.spice", "Rload1 agg1s 0 1k", "Rload2 agg2s 0 1k"],
                       stop_ns, 10)
    t = vectors["time"]
    centres = (lane.AGGRESSOR_START_NS + lane.AGGRESSOR_EDGE_NS + (np.arange(lane.TOTAL_BITS) + 0.5)
               * lane.UI * 1e9) * 1e-9
    inside = centres < t[-1]
    assert inside.sum() > lane.TOTAL_BITS - 2
    for n, seed in enumerate(lane.AGGRESSOR_SEEDS, start=1):
        bits = prbs.prbs9(lane.TOTAL_BITS, seed)[inside]
        levels = np.interp(centres[inside], t, vectors[f"v(agg{n}s)"])
        assert np.allclose(levels, VDD * bits, atol=1e-6), f"aggressor {n}"


def test_aggressor_edge_is_centred_on_its_ramp(lane, tmp_path):
    lane.write_aggressors(tmp_path, VDD)
    vectors = run_deck(tmp_path, [".include aggressors.spice", "Rload1 agg1s 0 1k", "Rload2 agg2s 0 1k"],
                       40, 1)
    bits = prbs.prbs9(lane.TOTAL_BITS, lane.AGGRESSOR_SEEDS[0])
    first = int(np.argmax(bits != bits[0]))
    expected = (lane.AGGRESSOR_START_NS + first * lane.UI * 1e9 + lane.AGGRESSOR_EDGE_NS / 2) * 1e-9
    found = measure.crossings(vectors["time"], vectors["v(agg1s)"], VDD / 2)[0]
    assert found == pytest.approx(expected, abs=1e-12)


# ---------------------------------------------------------------------------
# TX phases
# ---------------------------------------------------------------------------

def clock_lines():
    text = DECK.read_text()
    lines = [line for line in text.splitlines() if re.match(r"(\.func phase|Bck\d+)\b", line)]
    assert len(lines) == 5, "the deck's phase function and four phase sources"
    return lines


@pytest.mark.parametrize("name, delay_ns", [("ck0", 0.25), ("ck90", 0.75), ("ck180", 1.25), ("ck270", 1.75)])
def test_phases_follow_their_pulse(tmp_path, name, delay_ns):
    reference = f"Vref {name}_ref 0 PULSE(0 {VDD} {delay_ns}n 50p 50p 0.95n 2n)"
    lines = [f".param vdd={VDD}"] + clock_lines() + [reference]
    vectors = run_deck(tmp_path, lines, 9, 5)
    error = vectors[f"v({name}s)"] - vectors[f"v({name}_ref)"]
    assert np.max(np.abs(error)) < 1e-6
    rises = measure.crossings(vectors["time"], vectors[f"v({name}s)"], VDD / 2, +1)
    assert rises[0] == pytest.approx((delay_ns + 0.025) * 1e-9, abs=1e-13)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bad", [-1, 128])
def test_trim_code_out_of_range_fails(lane, tmp_path, bad):
    with pytest.raises(lane.BenchError):
        lane.write_trims(tmp_path, [64] * 11 + [bad], VDD)


def test_trim_sources_carry_every_bit(lane, tmp_path):
    codes = [64, 127, 0, 1] + [64] * 8
    lane.write_trims(tmp_path, codes, VDD)
    levels = {}
    for line in (tmp_path / "trims.spice").read_text().splitlines():
        match = re.match(r"Vtrim(\d+)_(\d+) trims\d+_\d+ 0 (\S+)$", line)
        if match:
            levels[int(match.group(1)), int(match.group(2))] = float(match.group(3))
    assert len(levels) == 12 * lane.TRIM_BITS
    for k, code in enumerate(codes):
        for b in range(lane.TRIM_BITS):
            assert levels[k, b] == (VDD if (code >> b) & 1 else 0.0), (k, b)


def joined(text):
    return re.sub(r"\n\+", " ", text)


def test_lane_levels_wire_every_trim_port(lane):
    assert blocks.trim_width((ROOT / "spice" / "rx_sampler.spice").read_text()) == lane.TRIM_BITS
    text = joined((ROOT / "spice" / "lane_data.spice").read_text())
    ports = re.search(r"^\.subckt lane_data (.*)$", text, re.M).group(1).split()
    samplers = re.findall(r"^Xsmp(\d+) (.*) rx_sampler$", text, re.M)
    assert len(samplers) == 12
    for k, line in samplers:
        trims = [f"trim{k}_{b}" for b in range(lane.TRIM_BITS)]
        assert line.split()[4:4 + lane.TRIM_BITS] == trims, k
        assert all(t in ports for t in trims), k
    deck = joined(DECK.read_text())
    instance = re.search(r"^Xdata (.*) lane_data$", deck, re.M).group(1).split()
    assert len(instance) == len(ports)
    assert [p for p in instance if p.startswith("trim")] == [p for p in ports if p.startswith("trim")]


def test_bench_outside_signoff_fails(lane, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(lane.BenchError, match="SIGNOFF_DIR"):
        lane.main()
