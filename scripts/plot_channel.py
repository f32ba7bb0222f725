#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_channel.py    makes doc/channel_loss.png, channel loss and crosstalk
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from toulane import channel

OUTPUT = channel.ROOT / "doc" / "channel_loss.png"
WORK = channel.OUTPUT_DIR / "plot"


def db(x):
    return 20 * np.log10(np.abs(x))


def main():
    parameters = channel.load_parameters()
    spice_path = channel.write_spice(parameters, WORK)

    # Network, fine grid
    f = np.linspace(10e6, 8e9, 400)
    trio = channel.trio_network(parameters, f).s
    clock = channel.clock_network(parameters, f).s

    # Ladder, ngspice AC points
    f_trio, column = channel.ladder_column(spice_path, parameters.trio, 1, 0.25e9, 8e9, 32, WORK / "trio")
    f_clock, clock_column = channel.ladder_column(spice_path, parameters.clock, 0, 0.375e9, 7.875e9, 31,
                                                  WORK / "clock")

    curves = [
        ("victim S21", trio[:, 4, 1], f_trio, column[:, 4], "tab:blue", "-"),
        ("clock line S21", clock[:, 1, 0], f_clock, clock_column[:, 1], "tab:green", "--"),
        ("near-end crosstalk", trio[:, 0, 1], f_trio, column[:, 0], "tab:red", "-"),
        ("far-end crosstalk", trio[:, 3, 1], f_trio, column[:, 3], "tab:orange", "-"),
    ]

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for label, network_s, ladder_f, ladder_s, colour, style in curves:
        axes.plot(f / 1e9, db(network_s), style, color=colour, label=f"{label}, network")
        axes.plot(ladder_f / 1e9, db(ladder_s), "o", color=colour, markersize=3.5,
                  markerfacecolor="none", label=f"{label}, ladder")
    loss = db(channel.trio_network(parameters, [1e9]).s[0, 4, 1])
    axes.annotate(f"{loss:.2f} dB at 1 GHz", (1.0, loss), (1.4, -10),
                  arrowprops={"arrowstyle": "->", "color": "0.3"}, fontsize=9)

    axes.set_xlim(0, 8)
    axes.set_ylim(-80, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S| (dB), 50 ohm, pads excluded")
    axes.set_title(f"toulane channel, {parameters.length * 1e3:.0f} mm, victim driven, crosstalk seen on line a",
                   fontsize=10)
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8, ncol=2, loc="lower right")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    print(f"{OUTPUT}: {OUTPUT.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
