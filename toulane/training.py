# ---------------------------------------------------------------------------
# training.py    slice RTL trained on model taps files
# ---------------------------------------------------------------------------

"""The slice RTL trained on taps files of the model, in Verilator.

Every taps file holds seventeen lanes, each with its own static skew. The
slice (toulane_top) is looped back through the model channel, trained from
train_start, and then carries PRBS7 user words on its sixteen data lanes.

train_word_clocks is counted in 8 ns word clocks from the tx_clk250 edge
that raises train_start to the first word clock with the slice in ACTIVE.
The slice enters ACTIVE only when every lane is calibrated, locked, aligned
and checked, so this is the time of its slowest lane. A run that never
reaches ACTIVE counts the whole limit, and every user bit of it is counted in
error.
"""

import argparse
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from toulane import model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    *sorted((ROOT / "rtl").glob("toulane_*.sv")),
    ROOT / "benches" / "logic" / "model_channel.sv",
    ROOT / "benches" / "logic" / "slice_loopback.sv",
    ROOT / "benches" / "model" / "train_tb.sv",
]
TOP = "train_tb"
LANES = 17
DATA_LANES = 16
SAMPLERS = 12
UI_FS = 500_000

LIMIT_WORDS = 4000
SETTLE_WORDS = 16
CHECK_WORDS = 400


class TrainingError(RuntimeError):
    """A build or run that cannot give figures."""


# ---------------------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------------------

def build(workdir):
    """Verilates the training bench once into workdir and returns the binary."""
    verilator = shutil.which("verilator")
    if verilator is None:
        raise TrainingError("verilator is not installed")
    for source in SOURCES:
        if not source.exists():
            raise TrainingError(f"missing source {source}")
    folder = Path(workdir) / TOP
    folder.mkdir(parents=True, exist_ok=True)
    command = [
        verilator, "--binary", "--timing", "-j", "1", "--build-jobs", "1",
        "--unroll-count", "8", "--timescale", "1ns/1ps",
        "-Wno-fatal", "-Wno-lint", "-Wno-style",
        "--top-module", TOP, "-Mdir", str(folder), *map(str, SOURCES),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    binary = folder / f"V{TOP}"
    if result.returncode != 0 or not binary.exists():
        raise TrainingError(f"verilator failed:\n{result.stdout[-4000:]}{result.stderr[-4000:]}")
    return binary


def run(binary, taps_path, limit_words=LIMIT_WORDS, settle_words=SETTLE_WORDS, check_words=CHECK_WORDS):
    taps_path = Path(taps_path)
    if not taps_path.exists():
        raise TrainingError(f"missing taps file {taps_path}")
    command = [str(binary), f"+taps={taps_path}", f"+limit_words={limit_words}",
               f"+settle_words={settle_words}", f"+check_words={check_words}"]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise TrainingError(f"{taps_path.name}: bench exited with {result.returncode}:\n{text[-4000:]}")
    outcome = parse_output(text)
    outcome.skews_ui = read_skews(taps_path)
    outcome.limit_words = limit_words
    outcome.check_words = check_words
    outcome.name = taps_path.name
    return outcome


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------

@dataclass
class Outcome:
    train_words: int
    active: bool
    failed: bool
    fail_state: int
    lane_fail: int
    words_checked: int
    bit_errors: int
    lane_errors: list
    trim: list
    picks: list
    skews_ui: list = field(default_factory=list)
    limit_words: int = LIMIT_WORDS
    check_words: int = CHECK_WORDS
    name: str = ""


FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)


def parse_output(text):
    """Reads one bench run. Anything missing or doubled is an error."""
    if not re.search(r"^train_tb done$", text, re.M):
        raise TrainingError(f"bench printed no summary:\n{text[-4000:]}")
    figures = {}
    for name, value in FIGURE.findall(text):
        if name in figures:
            raise TrainingError(f"figure {name} printed twice")
        figures[name] = int(value)
    needed = ("train_words", "train_active", "train_failed", "fail_state", "lane_fail",
              "words_checked", "bit_errors")
    for name in needed:
        if name not in figures:
            raise TrainingError(f"bench printed no {name}")

    lane_errors = [None] * DATA_LANES
    for lane, errors in re.findall(r"^lane (\d+) errors (\d+)$", text, re.M):
        lane_errors[int(lane)] = int(errors)
    if None in lane_errors:
        raise TrainingError("bench printed errors for only some lanes")

    trim = [None] * LANES
    for lane, codes in re.findall(r"^trim (\d+)((?: \d+)+)$", text, re.M):
        values = [int(c) for c in codes.split()]
        if len(values) != SAMPLERS:
            raise TrainingError(f"lane {lane} has {len(values)} trim codes")
        trim[int(lane)] = values
    if None in trim:
        raise TrainingError("bench printed trim codes for only some lanes")

    picks = [None] * LANES
    for lane, pick in re.findall(r"^pick (\d+) (-?\d+) status [0-9a-f]{8}$", text, re.M):
        picks[int(lane)] = int(pick)
    if None in picks:
        raise TrainingError("bench read the picks of only some lanes")

    return Outcome(
        train_words=figures["train_words"],
        active=figures["train_active"] == 1,
        failed=figures["train_failed"] == 1,
        fail_state=figures["fail_state"],
        lane_fail=figures["lane_fail"],
        words_checked=figures["words_checked"],
        bit_errors=figures["bit_errors"],
        lane_errors=lane_errors,
        trim=trim,
        picks=picks,
    )


def read_skews(taps_path):
    """Skew of every lane in UI, from a taps file."""
    try:
        taps = model.read_taps(taps_path)
    except model.ModelError as error:
        raise TrainingError(str(error)) from None
    if len(taps["lanes"]) != LANES:
        raise TrainingError(f"{taps_path}: {len(taps['lanes'])} lanes, not {LANES}")
    return [lane["skew_fs"] / UI_FS for lane in taps["lanes"]]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def lane_clean(outcome, lane):
    """A lane is error-free when the slice is ACTIVE, the lane is not flagged
    and, for a data lane, none of its checked bits is wrong. The spare carries
    no user data, so only its training counts."""
    if not outcome.active or outcome.words_checked == 0:
        return False
    if (outcome.lane_fail >> lane) & 1:
        return False
    return lane >= DATA_LANES or outcome.lane_errors[lane] == 0


def skew_reach(points):
    """Smaller magnitude of the two ends of the error-free skew range that
    contains zero. points are (skew_ui, clean) pairs. A failing skew bounds
    the range, so the end is the last clean skew before it, and with no
    clean skew at zero or on either side the reach is zero."""
    if not points:
        raise TrainingError("no skew points")
    ordered = sorted(points)
    below = [(s, ok) for s, ok in ordered if s <= 0][::-1]
    above = [(s, ok) for s, ok in ordered if s >= 0]

    def end(side):
        last = None
        for skew, ok in side:
            if not ok:
                break
            last = skew
        return last

    low, high = end(below), end(above)
    if low is None or high is None:
        return 0.0
    return min(abs(low), abs(high))


def figures(outcomes, centre_ui=None):
    """Figures over runs. Skews are taken from centre_ui, by default the
    middle of the swept range, because the model sweeps about the lane's
    natural sampling position."""
    if not outcomes:
        raise TrainingError("no runs")
    skews = [s for outcome in outcomes for s in outcome.skews_ui]
    if centre_ui is None:
        centre_ui = (min(skews) + max(skews)) / 2
    points = []
    words = []
    errors = 0
    bits = 0
    for outcome in outcomes:
        words.append(outcome.train_words if outcome.active else outcome.limit_words)
        if outcome.active:
            errors += outcome.bit_errors
            bits += outcome.words_checked * 16 * DATA_LANES
        else:
            errors += outcome.check_words * 16 * DATA_LANES
        for lane, skew in enumerate(outcome.skews_ui):
            points.append((skew - centre_ui, lane_clean(outcome, lane)))
    return {
        "train_word_clocks": max(words),
        "train_bit_errors": errors,
        "skew_reach_ui": skew_reach(points),
        "train_runs": len(outcomes),
        "train_runs_active": sum(o.active for o in outcomes),
        "train_bits_checked": bits,
        "train_skew_points": len(points),
        "train_skew_points_clean": sum(ok for _, ok in points),
    }


# ---------------------------------------------------------------------------
# Entry points
# ---------------------------------------------------------------------------

def sweep(taps_paths, workdir, centre_ui=None):
    """Trains the slice on every taps file and returns the figures."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    binary = build(workdir)
    return figures([run(binary, path) for path in taps_paths], centre_ui)


def train_lane(taps_path, workdir, lane=0):
    """Pick and trim codes the slice found for one lane, and its training outcome."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    outcome = run(build(workdir), taps_path)
    if not 0 <= lane < LANES:
        raise TrainingError(f"no lane {lane}")
    return {
        "lane": lane,
        "active": outcome.active,
        "train_word_clocks": outcome.train_words,
        "pick": outcome.picks[lane],
        "trim": outcome.trim[lane],
        "clean": lane_clean(outcome, lane),
    }


def main():
    parser = argparse.ArgumentParser(description="train the slice RTL on taps files")
    parser.add_argument("taps", nargs="+", type=Path)
    parser.add_argument("--workdir", type=Path, required=True)
    arguments = parser.parse_args()
    for name, value in sweep(arguments.taps, arguments.workdir).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
