#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_eye.py    eye plot at the sampler input from a lane run
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches/lane"))

import lane  # noqa: E402
from toulane import measure, prbs  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="eye at the sampler input of a lane run")
    parser.add_argument("run", type=Path, help="run folder holding lane.raw")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/eye_typical.png")
    args = parser.parse_args()

    vectors = measure.read_raw(args.run / "lane.raw")
    t = measure.vector(vectors, "time")
    x = measure.vector(vectors, "v(rxpad)") - measure.vector(vectors, "v(vref)")
    pattern = prbs.tx_pattern(lane.TOTAL_BITS, lane.PREAMBLE_BITS)
    t0, fold = lane.fold_bits(t, x, pattern)
    height, width, u, low_one, high_zero = measure.eye(t, x, pattern.bits, t0, lane.UI, fold)

    # traces over two UI around each folded bit
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    span = np.linspace(-lane.UI, lane.UI, 161)
    for n in fold:
        axes.plot(span / lane.UI, 1e3 * np.interp(t0 + n * lane.UI + span, t, x),
                  color="tab:blue", linewidth=0.4, alpha=0.25)
    axes.plot(u / lane.UI, 1e3 * low_one, color="black", linewidth=1.0)
    axes.plot(u / lane.UI, 1e3 * high_zero, color="black", linewidth=1.0)
    axes.set_xlabel("time from bit centre (UI)")
    axes.set_ylabel("v(rxpad) - v(vref) (mV)")
    axes.set_title(f"sampler input, {height * 1e3:.0f} mV, {width:.2f} UI", fontsize=9)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
