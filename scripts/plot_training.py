#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_training.py    training trace of one lane
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from toulane import training  # noqa: E402

STATES = ["IDLE", "CAL", "LOCK", "ALIGN", "CHECK", "REPAIR", "CHECK 2", "ACTIVE", "FAILED"]


def trace(taps, lane, workdir):
    binary = training.build(workdir)
    result = subprocess.run([str(binary), f"+taps={taps}", f"+trace_lane={lane}", "+check_words=64"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "train_tb done" not in result.stdout:
        raise SystemExit(f"training run failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    rows = [tuple(map(int, m)) for m in re.findall(r"^trace (\d+) (\d+) (-?\d+)$", result.stdout, re.M)]
    if not rows:
        raise SystemExit("the run printed no trace")
    return rows, training.parse_output(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="plot the training state and pick of one lane")
    parser.add_argument("taps", type=Path)
    parser.add_argument("--lane", type=int, required=True)
    parser.add_argument("--workdir", type=Path, required=True)
    parser.add_argument("--centre-ui", type=float, default=0.0,
                        help="skew the sweep is centred on, given by the model bench as natural_skew_ui")
    parser.add_argument("--out", type=Path, default=Path("doc/training_trace.png"))
    arguments = parser.parse_args()

    rows, outcome = trace(arguments.taps, arguments.lane, arguments.workdir)
    skew = training.read_skews(arguments.taps)[arguments.lane] - arguments.centre_ui
    words = [w for w, _, _ in rows]

    figure, (state_axis, pick_axis) = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True)
    state_axis.step(words, [s for _, s, _ in rows], where="post", color="tab:blue")
    state_axis.set_yticks(range(len(STATES)))
    state_axis.set_yticklabels(STATES, fontsize=7)
    state_axis.set_ylim(-0.5, len(STATES) - 0.5)
    state_axis.grid(alpha=0.3)
    state_axis.set_title(f"{arguments.taps.name}, lane {arguments.lane}, static skew {skew:+.3f} UI, "
                         f"ACTIVE after {outcome.train_words} word clocks", fontsize=8)

    pick_axis.step(words, [p for _, _, p in rows], where="post", color="tab:red")
    pick_axis.set_yticks(range(-2, 3))
    pick_axis.set_ylim(-2.5, 2.5)
    pick_axis.set_ylabel("pick", fontsize=8)
    pick_axis.set_xlabel("word clocks from train_start", fontsize=8)
    pick_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    print(f"train_word_clocks = {outcome.train_words}")
    print(f"trace_words = {len(rows)}")


if __name__ == "__main__":
    main()
