#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_bathtub.py    model bathtub at the decision from a model run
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

from toulane import blocks, model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="bathtub of the model's statistical eye")
    parser.add_argument("run", type=Path, help="blocks folder of a model bench run")
    parser.add_argument("--corner", default="ss_125C_1v71")
    parser.add_argument("--vdd", type=float, default=1.71)
    parser.add_argument("--out", type=Path, default=ROOT / "doc/bathtub.png")
    args = parser.parse_args()

    found = blocks.read_folder(args.run, args.corner, args.vdd)
    built = model.build(found)
    eye = model.statistical_eye(built)
    pick = model.nominal_pick(built, eye)

    # worse of the two thresholds half a trim step from vref, over two UI
    near = [int(np.argmin(np.abs(eye.levels - r))) for r in (-eye.residual, eye.residual)]
    ber = np.maximum(eye.ber[:, near[0]], eye.ber[:, near[1]])
    phase = ((eye.phases - eye.centre + model.UI / 2) % model.UI - model.UI / 2) / model.UI
    order = np.argsort(phase)
    phase, ber = phase[order], np.maximum(ber[order], 1e-20)

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogy(phase, ber, color="tab:blue", linewidth=1.2)
    axes.axhline(model.TARGET_BER, color="black", linewidth=0.8, linestyle="--")
    axes.axvspan(-1 / 6, 1 / 6, color="tab:green", alpha=0.12)
    offset = ((pick - eye.centre + model.UI / 2) % model.UI - model.UI / 2) / model.UI
    for k in (-1, 0, 1):
        axes.axvline(offset + k / 3, color="tab:red", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("clock phase from the eye centre (UI)")
    axes.set_ylabel("BER estimate")
    axes.set_title(f"model, {found.corner}: {eye.width:.2f} UI, {eye.height * 1e3:.0f} mV at 1e-12, "
                   f"{built.jitter * 1e12:.1f} ps rms jitter", fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
