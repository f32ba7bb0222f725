# ---------------------------------------------------------------------------
# test_logic.py    model channel, reset test and training harness
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases" / "logic"
RUN_LIMIT_S = 600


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

def random_taps(lanes, cursors, lead, seed, noise_uv=700, trim_step_uv=1900):
    """Taps with no physical shape, so an index error shows at once."""
    rng = np.random.default_rng(seed)
    return {
        "corner": "tt_025C_1v80", "trim_bits": 6, "trim_step_uv": trim_step_uv,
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


def prbs9_bits(seed, count):
    """PRBS9, x^9 + x^5 + 1, each bit being state[8] before the shift."""
    state = seed
    bits = np.empty(count, dtype=np.int64)
    for n in range(count):
        bits[n] = (state >> 8) & 1
        state = ((state << 1) | (((state >> 8) ^ (state >> 4)) & 1)) & 0x1FF
    return bits


def reference_values(taps, lane, victim_bits, agg1_bits, agg2_bits, samples):
    """v(m) of the taps file format, bits before the stream idle low."""
    cursors, lead = taps["cursors"], taps["lead"]
    block = taps["lanes"][lane]

    def level(bits, k):
        return 2 * int(bits[k]) - 1 if 0 <= k < len(bits) else -1

    values = np.zeros(len(samples), dtype=np.int64)
    for index, m in enumerate(samples):
        q, r = divmod(int(m), 3)
        total = 0
        for j in range(cursors):
            k = q + lead - j
            total += block["victim"][r][j] * level(victim_bits, k)
            total += block["agg1"][r][j] * level(agg1_bits, k)
            total += block["agg2"][r][j] * level(agg2_bits, k)
        values[index] = total
    return values


# ---------------------------------------------------------------------------
# Model channel
# ---------------------------------------------------------------------------

LANES_SMALL = 3


@pytest.fixture(scope="module")
def channel_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_tb")
    return compile_icarus([LOGIC / "channel_tb.sv", LOGIC / "model_channel.sv"], folder / "channel_tb.vvp",
                          f"-Pchannel_tb.LANES={LANES_SMALL}")


def channel_run(image, folder, text, lane=0, words=120, code=32, extra=()):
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
def test_channel_values_match_formula(channel_image, tmp_path, cursors, lead, lane):
    taps = random_taps(LANES_SMALL, cursors, lead, seed=cursors)
    result = channel_run(channel_image, tmp_path, taps_text(taps), lane=lane)
    assert result.returncode == 0, result.stdout + result.stderr
    words, samples = channel_dump(tmp_path, LANES_SMALL)
    victim = word_stream(words[:, lane])
    seeds = taps["lanes"][lane]["agg_seeds"]
    agg1 = prbs9_bits(seeds[0], len(victim))
    agg2 = prbs9_bits(seeds[1], len(victim))

    m = samples[:, 0].astype(np.int64)
    assert m[0] < 0 and m[-1] > 24 * 100
    expected = reference_values(taps, lane, victim, agg1, agg2, m)
    assert np.array_equal(samples[:, 1].astype(np.int64), expected)


def test_channel_decisions_and_noise(channel_image, tmp_path):
    taps = random_taps(LANES_SMALL, 24, 8, seed=5, noise_uv=20_000, trim_step_uv=1500)
    code = 41
    result = channel_run(channel_image, tmp_path, taps_text(taps), lane=1, words=400, code=code)
    assert result.returncode == 0, result.stdout + result.stderr
    _, samples = channel_dump(tmp_path, LANES_SMALL)
    m, value, noise, decision = samples.T

    # Noise sigma and mean over 9,600 draws
    assert abs(noise.std() / 20_000 - 1) < 0.04
    assert abs(noise.mean()) < 800

    # A higher code lowers the threshold
    offsets = np.array(taps["lanes"][1]["offset_uv"])
    threshold = offsets[m.astype(np.int64) % 12] - (code - 32) * 1500
    margin = value + noise - threshold
    clear = np.abs(margin) > 0.01
    assert np.array_equal(decision[clear], (margin[clear] > 0).astype(float))


def test_channel_trim_direction(channel_image, tmp_path):
    taps = random_taps(LANES_SMALL, 24, 8, seed=9, noise_uv=0)
    for lane in taps["lanes"]:
        lane["victim"] = [[0] * 24] * 3
        lane["agg1"] = [[0] * 24] * 3
        lane["agg2"] = [[0] * 24] * 3
        lane["offset_uv"] = [5_000] * 12
    ones = {}
    for code in (32 - 5, 32 + 5):
        folder = tmp_path / f"code{code}"
        folder.mkdir()
        result = channel_run(channel_image, folder, taps_text(taps), code=code, words=40)
        assert result.returncode == 0, result.stdout + result.stderr
        _, samples = channel_dump(folder, LANES_SMALL)
        ones[code] = samples[:, 3].mean()
    assert ones[27] == 0.0 and ones[37] == 1.0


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
        text = garbled(text, r"^trim_bits 6", "trim_bits 5")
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
    assert values["reset_output_bits"] == 1705
    assert values["reset_unknown_bits"] == 5
    for port in ("rx_data", "sb_req_index", "tx_word", "lane_fail"):
        assert re.search(rf"^{port}: \d+ of \d+ bits unknown", result.stdout, re.M), port


def test_reset_test_of_the_slice_runs(tmp_path):
    image = compile_icarus([*sorted((ROOT / "rtl").glob("toulane_*.sv")), LOGIC / "reset_tb.sv"],
                           tmp_path / "reset.vvp")
    result = run_vvp(image, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["reset_output_bits"] == 1705
    assert "reset_unknown_bits" in values
