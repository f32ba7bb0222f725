# ---------------------------------------------------------------------------
# test_logic.py    model channel, reset test and training harness
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from toulane import model

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"
RUN_LIMIT_S = 600
TRIM_BITS = 7
MID_CODE = 1 << (TRIM_BITS - 1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def compile_icarus(sources, out, *options):
    result = subprocess.run([tool("iverilog"), "-g2012", *options, "-o", str(out), *map(str, sources)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def run_vvp(image, *args, cwd=None):
    return subprocess.run([tool("vvp"), "-n", str(image), *map(str, args)], capture_output=True,
                          text=True, timeout=RUN_LIMIT_S, cwd=cwd)


# ---------------------------------------------------------------------------
# Taps files and the reference sample values
# ---------------------------------------------------------------------------

def random_taps(lanes, cursors, lead, seed, noise_uv=700, trim_step_uv=960):
    """Taps with no physical shape, so an index error shows at once."""
    rng = np.random.default_rng(seed)
    return {
        "corner": "tt_025C_1v80", "trim_bits": TRIM_BITS, "trim_step_uv": trim_step_uv,
        "noise_uv": noise_uv, "cursors": cursors, "lead": lead,
        "lanes": [{
            "skew_fs": int(rng.integers(-1_000_000, 1_000_000)),
            "agg_seeds": [int(s) for s in rng.integers(1, 512, 2)],
            "offset_uv": [int(v) for v in rng.integers(-40_000, 40_000, 12)],
            "victim": rng.integers(-400_000, 400_000, (3, cursors)).tolist(),
            "agg1": rng.integers(-60_000, 60_000, (3, cursors)).tolist(),
            "agg2": rng.integers(-60_000, 60_000, (3, cursors)).tolist(),
        } for _ in range(lanes)],
    }


def taps_text(taps):
    lines = ["# test taps, random values"]
    for key in ("corner", "trim_bits", "trim_step_uv", "noise_uv", "cursors", "lead"):
        lines.append(f"{key} {taps[key]}")
    lines.append(f"lanes {len(taps['lanes'])}")
    for index, lane in enumerate(taps["lanes"]):
        lines.append(f"lane {index} skew_fs {lane['skew_fs']} agg_seeds {lane['agg_seeds'][0]} {lane['agg_seeds'][1]}")
        lines.append("offset_uv " + " ".join(map(str, lane["offset_uv"])))
        for source in ("victim", "agg1", "agg2"):
            for r in range(3):
                lines.append(f"{source} {r} " + " ".join(map(str, lane[source][r])))
    lines.append("end")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Model channel
# ---------------------------------------------------------------------------

LANES_SMALL = 3


@pytest.fixture(scope="module")
def channel_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_tb")
    return compile_icarus([LOGIC / "channel_tb.sv", LOGIC / "model_channel.sv"], folder / "channel_tb.vvp",
                          f"-Pchannel_tb.LANES={LANES_SMALL}")


def channel_run(image, folder, text, lane=0, words=120, code=MID_CODE, extra=()):
    taps_path = folder / "taps.txt"
    taps_path.write_text(text)
    result = run_vvp(image, f"+taps={taps_path}", f"+tx_dump={folder / 'tx.txt'}",
                     f"+channel_dump={folder / 'samples.txt'}", f"+dump_lane={lane}", f"+words={words}",
                     f"+code={code}", *extra, cwd=folder)
    return result


def channel_dump(folder, lanes):
    tx = np.loadtxt(folder / "tx.txt", dtype=np.int64, ndmin=2)
    words = tx[:, 1:1 + lanes]
    samples = np.loadtxt(folder / "samples.txt", ndmin=2)
    return words, samples


def word_stream(words):
    return np.array([(int(w) >> i) & 1 for w in words for i in range(8)], dtype=np.int64)


@pytest.mark.parametrize("cursors, lead, lane", [(24, 8, 1), (13, 5, 2), (40, 16, 0)])
def test_channel_values_match_model(channel_image, tmp_path, cursors, lead, lane):
    text = taps_text(random_taps(LANES_SMALL, cursors, lead, seed=cursors))
    result = channel_run(channel_image, tmp_path, text, lane=lane)
    assert result.returncode == 0, result.stdout + result.stderr
    taps = model.read_taps(tmp_path / "taps.txt")
    words, samples = channel_dump(tmp_path, LANES_SMALL)
    victim = word_stream(words[:, lane])
    seeds = taps["lanes"][lane]["agg_seeds"]
    expected = model.sample_values(taps, lane, victim, model.aggressor_bits(seeds[0], len(victim)),
                                   model.aggressor_bits(seeds[1], len(victim)))

    # The channel starts its dump before bit 0, the model at sample 0
    m = samples[:, 0].astype(np.int64)
    assert m[0] < 0 and m[-1] > 24 * 100
    start = int(np.argmax(m == 0))
    count = min(len(m) - start, len(expected))
    assert count > 24 * 100
    assert np.array_equal(samples[start:start + count, 1].astype(np.int64), expected[:count])

    # Before bit 0 every line idles low
    residue = int(m[0]) % 3
    idle = -sum(int(np.sum(taps["lanes"][lane][name][residue])) for name in ("victim", "agg1", "agg2"))
    assert samples[0, 1] == idle


def test_channel_decisions_and_noise(channel_image, tmp_path):
    taps = random_taps(LANES_SMALL, 24, 8, seed=5, noise_uv=20_000, trim_step_uv=1500)
    code = MID_CODE + 9
    result = channel_run(channel_image, tmp_path, taps_text(taps), lane=1, words=400, code=code)
    assert result.returncode == 0, result.stdout + result.stderr
    _, samples = channel_dump(tmp_path, LANES_SMALL)
    m, value, noise, decision = samples.T

    # Noise sigma and mean over 9,600 draws
    assert abs(noise.std() / 20_000 - 1) < 0.04
    assert abs(noise.mean()) < 800

    # A higher code lowers the threshold
    offsets = np.array(taps["lanes"][1]["offset_uv"])
    threshold = offsets[m.astype(np.int64) % 12] - (code - MID_CODE) * 1500
    margin = value + noise - threshold
    clear = np.abs(margin) > 0.01
    assert np.array_equal(decision[clear], (margin[clear] > 0).astype(float))


def test_channel_trim_direction(channel_image, tmp_path):
    taps = random_taps(LANES_SMALL, 24, 8, seed=9, noise_uv=0)
    for lane in taps["lanes"]:
        lane["victim"] = [[0] * 24] * 3
        lane["agg1"] = [[0] * 24] * 3
        lane["agg2"] = [[0] * 24] * 3
        lane["offset_uv"] = [2_000] * 12
    ones = {}
    for code in (MID_CODE - 5, MID_CODE + 5):
        folder = tmp_path / f"code{code}"
        folder.mkdir()
        result = channel_run(channel_image, folder, taps_text(taps), code=code, words=40)
        assert result.returncode == 0, result.stdout + result.stderr
        _, samples = channel_dump(folder, LANES_SMALL)
        ones[code] = samples[:, 3].mean()
    assert ones[MID_CODE - 5] == 0.0 and ones[MID_CODE + 5] == 1.0


def test_channel_trim_settles_with_the_dac(channel_image, tmp_path):
    """A code step of 40 at 1 mV a step moves the trim voltage from -20 to
    +20 mV with a 9 ns time constant, 0.359 of the rest every 4 ns line. The
    trim reaches -5.6, 3.6, 9.5, 13.2, 15.7 and 17.2 mV on the lines after
    the step, so samplers with these offsets flip one line apart."""
    taps = random_taps(LANES_SMALL, 24, 8, seed=9, noise_uv=0, trim_step_uv=1000)
    offsets = [-10_000, 0, 6_000, 11_000, 14_500, 16_500] * 2
    for lane in taps["lanes"]:
        lane["victim"] = [[0] * 24] * 3
        lane["agg1"] = [[0] * 24] * 3
        lane["agg2"] = [[0] * 24] * 3
        lane["offset_uv"] = offsets
    result = channel_run(channel_image, tmp_path, taps_text(taps), words=60, code=MID_CODE - 20,
                         extra=(f"+code_after={MID_CODE + 20}", "+code_word=30"))
    assert result.returncode == 0, result.stdout + result.stderr
    _, samples = channel_dump(tmp_path, LANES_SMALL)
    m = samples[:, 0].astype(np.int64)
    decision = samples[:, 3]
    first = []
    for k in range(12):
        ones = m[(m % 24 % 12 == k) & (decision == 1)]
        assert len(ones) > 0, k
        first.append(int(ones.min()) // 24)
        assert np.all(decision[(m % 24 % 12 == k) & (m // 24 >= first[-1])] == 1), k
    assert [line - first[0] for line in first] == [0, 1, 2, 3, 4, 5] * 2


def garbled(text, pattern, replacement, count=1):
    changed = re.sub(pattern, replacement, text, count=count, flags=re.M)
    assert changed != text
    return changed


@pytest.mark.parametrize("fault", [
    "missing", "truncated", "no_end", "not_integer", "short_taps", "lane_count", "trim_bits",
    "residue_order", "lane_order", "zero_seed", "unknown_header", "empty",
])
def test_channel_rejects_bad_taps(channel_image, tmp_path, fault):
    text = taps_text(random_taps(LANES_SMALL, 24, 8, seed=3))
    lines = text.splitlines(keepends=True)
    if fault == "truncated":
        text = "".join(lines[: len(lines) // 2])
    elif fault == "no_end":
        text = "".join(lines[:-1])
    elif fault == "not_integer":
        text = garbled(text, r"^(victim 1 \S+) (\S+)", r"\1 12.5")
    elif fault == "short_taps":
        text = garbled(text, r"^(agg2 2 .*) \S+$", r"\1")
    elif fault == "lane_count":
        text = garbled(text, r"^lanes \d+", "lanes 17")
    elif fault == "trim_bits":
        text = garbled(text, rf"^trim_bits {TRIM_BITS}", f"trim_bits {TRIM_BITS - 1}")
    elif fault == "residue_order":
        text = garbled(text, r"^agg1 1 ", "agg1 2 ")
    elif fault == "lane_order":
        text = garbled(text, r"^lane 1 ", "lane 2 ")
    elif fault == "zero_seed":
        text = garbled(text, r"agg_seeds \d+", "agg_seeds 0")
    elif fault == "unknown_header":
        text = garbled(text, r"^lead", "leed")
    elif fault == "empty":
        text = "# nothing\n"
    if fault == "missing":
        taps_path = tmp_path / "absent.txt"
        result = run_vvp(channel_image, f"+taps={taps_path}", f"+tx_dump={tmp_path / 'tx.txt'}", cwd=tmp_path)
    else:
        result = channel_run(channel_image, tmp_path, text)
    assert result.returncode != 0, result.stdout
    assert "channel error" in result.stdout
    assert "channel_tb done" not in result.stdout


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def figures(text):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (-?\d+)$", text, re.M)}


def test_reset_test_finds_unknown_bits(tmp_path):
    image = compile_icarus([CASES / "reset_unknown_top.sv", LOGIC / "reset_tb.sv"], tmp_path / "reset.vvp")
    result = run_vvp(image, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["reset_output_bits"] == 1909
    assert values["reset_unknown_bits"] == 5
    for port in ("rx_data", "sb_req_index", "tx_word", "lane_fail"):
        assert re.search(rf"^{port}: \d+ of \d+ bits unknown", result.stdout, re.M), port


def test_reset_test_of_the_slice_runs(tmp_path):
    image = compile_icarus([*sorted((ROOT / "rtl").glob("toulane_*.sv")), LOGIC / "reset_tb.sv"],
                           tmp_path / "reset.vvp")
    result = run_vvp(image, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["reset_output_bits"] == 1909
    assert "reset_unknown_bits" in values


# ---------------------------------------------------------------------------
# Training harness
# ---------------------------------------------------------------------------

from toulane import training  # noqa: E402

PULSE_TAPS = CASES / "pulse_tt.txt"


def outcome(words=300, active=True, errors=0, lane_errors=None, lane_fail=0, skews=None):
    lane_errors = lane_errors or [0] * 16
    return training.Outcome(
        train_words=words, active=active, failed=not active, fail_state=0 if active else 4,
        lane_fail=lane_fail, words_checked=400 if active else 0, bit_errors=errors,
        lane_errors=lane_errors, trim=[[MID_CODE] * 12] * 17, picks=[0] * 17,
        skews_ui=skews or [0.0] * 17, limit_words=4000, check_words=400)


@pytest.mark.parametrize("points, reach", [
    ([(s / 4, True) for s in range(-8, 9)], 2.0),
    ([(s / 4, s != -6) for s in range(-8, 9)], 1.25),
    ([(s / 4, s != 3) for s in range(-8, 9)], 0.5),
    ([(s / 4, s not in (-6, 3)) for s in range(-8, 9)], 0.5),
    ([(s / 4, s != 0) for s in range(-8, 9)], 0.0),
    ([(-0.1, True), (0.2, True), (-1.3, True), (1.6, False), (0.9, True)], 0.9),
    ([(0.3, True), (0.6, True)], 0.0),
])
def test_skew_reach_known_answers(points, reach):
    assert training.skew_reach(points) == pytest.approx(reach)
    assert training.skew_reach(points[::-1]) == pytest.approx(reach)
    mirrored = [(-s, ok) for s, ok in points]
    assert training.skew_reach(mirrored) == pytest.approx(reach)


def test_skew_reach_without_points_fails():
    with pytest.raises(training.TrainingError):
        training.skew_reach([])


def test_figures_take_the_worst_time_and_sum_errors():
    skews = [s / 8 for s in range(-8, 9)]
    slow, fast = outcome(words=700, errors=3, skews=skews), outcome(words=300, errors=2, skews=skews)
    for runs in ([slow, fast], [fast, slow]):
        values = training.figures(runs)
        assert values["train_word_clocks"] == 700
        assert values["train_bit_errors"] == 5
        assert values["train_bits_checked"] == 2 * 400 * 16 * 16


def test_figures_count_an_untrained_run_in_full():
    skews = [s / 8 for s in range(-8, 9)]
    values = training.figures([outcome(words=900, active=False, skews=skews), outcome(skews=skews)])
    assert values["train_word_clocks"] == 4000
    assert values["train_bit_errors"] == 400 * 16 * 16
    assert values["skew_reach_ui"] == 0.0
    assert values["train_runs_active"] == 1


def test_figures_mark_a_lane_with_errors():
    skews = [s / 8 - 0.5 for s in range(-8, 9)]
    errors = [0] * 16
    errors[12] = 1
    values = training.figures([outcome(errors=1, lane_errors=errors, skews=skews)])
    assert values["skew_reach_ui"] == pytest.approx(0.375)
    assert values["train_skew_points_clean"] == 16
    flagged = training.figures([outcome(lane_fail=1 << 4, skews=skews)])
    assert flagged["skew_reach_ui"] == pytest.approx(0.375)


def bench_text(**changes):
    lines = ["train_words = 286", "train_active = 1", "train_failed = 0", "fail_state = 0",
             "lane_fail = 0", "words_checked = 400", "bit_errors = 0"]
    lines += [f"lane {lane} errors 0" for lane in range(16)]
    lines += [f"pick {lane} 0 status 00006048" for lane in range(17)]
    lines += [f"trim {lane} " + " ".join([str(MID_CODE)] * 12) for lane in range(17)]
    lines.append("train_tb done")
    text = "\n".join(lines) + "\n"
    for old, new in changes.items():
        text = text.replace(old.replace("_", " ") if " " in old else old, new)
    return text


def test_parse_output_reads_a_whole_run():
    parsed = training.parse_output(bench_text())
    assert parsed.train_words == 286 and parsed.active and parsed.trim[16] == [MID_CODE] * 12


@pytest.mark.parametrize("damage", [
    ("train_tb done\n", ""),
    ("bit_errors = 0\n", ""),
    ("lane 7 errors 0\n", ""),
    ("pick 3 0 status 00006048\n", "pick 3 unread\n"),
    ("trim 5 " + " ".join([str(MID_CODE)] * 12), "trim 5 " + " ".join([str(MID_CODE)] * 11)),
    ("train_words = 286\n", "train_words = 286\ntrain_words = 290\n"),
])
def test_parse_output_rejects_damage(damage):
    text = bench_text()
    assert damage[0] in text
    with pytest.raises(training.TrainingError):
        training.parse_output(text.replace(damage[0], damage[1], 1))


def test_read_skews_of_the_pulse_taps(tmp_path):
    assert training.read_skews(PULSE_TAPS) == pytest.approx([s / 4 - 2 for s in range(17)])
    lines = PULSE_TAPS.read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(training.TrainingError):
        training.read_skews(short)


def test_logic_bench_taps_come_from_the_model():
    path = CASES / "model_tt.taps"
    assert "generated by toulane.model" in path.read_text().splitlines()[0]
    taps = model.read_taps(path)
    assert taps["corner"] == "tt_025C_1v80" and taps["trim_bits"] == TRIM_BITS
    skews = training.read_skews(path)
    assert max(skews) - min(skews) == pytest.approx(4.0, abs=1e-5)


def test_pulse_taps_file_matches_its_generator(tmp_path):
    result = subprocess.run([str(ROOT / "build" / "venv" / "bin" / "python"), str(CASES / "pulse_taps.py"),
                             str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "pulse_tt.txt").read_text() == PULSE_TAPS.read_text()


def test_training_finds_codes_and_picks(tmp_path):
    """Codes within one step and three noise sigma of the offsets, because
    the search settles on either side of the balance, and picks within a third
    of a UI of the eye centre, which sits 3 skew samples after pick 0."""
    binary = training.build(tmp_path)
    result = training.run(binary, PULSE_TAPS)
    assert result.active, result
    taps = model.read_taps(PULSE_TAPS)
    step = taps["trim_step_uv"]
    tolerance = 1 + 3 * taps["noise_uv"] / step
    for lane in range(17):
        ideal = MID_CODE + np.array(taps["lanes"][lane]["offset_uv"]) / step
        assert np.all(np.abs(np.array(result.trim[lane]) - ideal) <= tolerance), lane
        centre = 3 * result.skews_ui[lane]
        distance = min(abs(result.picks[lane] - centre - 3 * k) for k in range(-3, 4))
        assert distance <= 1.0, (lane, result.picks[lane], centre)

    values = training.figures([result])
    assert values["train_bit_errors"] == 0 and values["skew_reach_ui"] == 2.0


def test_training_without_taps_fails(tmp_path):
    with pytest.raises(training.TrainingError):
        training.run(tmp_path / "no_binary", tmp_path / "absent.txt")


# ---------------------------------------------------------------------------
# Logic bench script
# ---------------------------------------------------------------------------

import importlib.util  # noqa: E402


@pytest.fixture(scope="module")
def logic_script():
    spec = importlib.util.spec_from_file_location("logic_bench", LOGIC / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_script_rejects_a_doubled_figure(logic_script):
    with pytest.raises(logic_script.BenchError):
        logic_script.figures("failures = 0\nfailures = 1\n")


def test_logic_script_fails_without_taps(logic_script, tmp_path):
    with pytest.raises(logic_script.BenchError, match="missing taps"):
        logic_script.slice_bench(tmp_path, tmp_path / "absent.txt")


def test_logic_script_fails_on_rtl_that_does_not_compile(logic_script, tmp_path, monkeypatch):
    broken = tmp_path / "toulane_top.sv"
    broken.write_text("module toulane_top (input logic a;\nendmodule\n")
    monkeypatch.setattr(logic_script, "RTL", [broken])
    with pytest.raises(logic_script.BenchError, match="does not compile"):
        logic_script.reset_test(tmp_path)


def test_logic_script_reads_the_reset_test_of_the_stand_in(logic_script, tmp_path, monkeypatch):
    monkeypatch.setattr(logic_script, "RTL", [CASES / "reset_unknown_top.sv"])
    values = logic_script.reset_test(tmp_path)
    assert values == {"reset_output_bits": 1909, "reset_unknown_bits": 5}
