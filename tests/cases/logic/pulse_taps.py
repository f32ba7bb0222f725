# ---------------------------------------------------------------------------
# pulse_taps.py    stand-in taps files of a smooth pulse
# ---------------------------------------------------------------------------

"""Taps files for the logic benches, written from an assumed pulse shape.

They stand in for the model's own files. The victim is an NRZ bit of
+-750 mV with error-function edges and a short tail, each aggressor couples
its edges with a peak near 90 mV, and the samplers carry Gaussian offsets of
9 mV sigma. A lane of zero skew has its bit centres on the pick-0 sample.
Run as a script to rewrite pulse_tt.txt beside it.
"""

import math
import sys
from pathlib import Path

import numpy as np

CURSORS = 24
LEAD = 8
SAMPLERS = 12
LANES = 17
TRIM_BITS = 7
AMPLITUDE_UV = 750_000
EDGE_UI = 0.3
TAIL = 0.05
COUPLING = 0.12
CENTRE_UI = -5 / 6


def pulse(tau):
    """Half the victim's swing times the response to one bit starting at 0."""
    body = 0.5 * (math.erf(tau / EDGE_UI) - math.erf((tau - 1) / EDGE_UI))
    tail = TAIL * math.exp(-(tau - 1) / 1.5) if tau > 1 else 0.0
    return AMPLITUDE_UV * (body + tail)


def crosstalk(tau, sign):
    edges = math.exp(-(tau / EDGE_UI) ** 2) - math.exp(-((tau - 1) / EDGE_UI) ** 2)
    return sign * COUPLING * AMPLITUDE_UV * edges


def lane_taps(skew_ui):
    """Cursor j of residue r meets bit q + lead - j of the sample at q + r/3."""
    shift = LEAD + skew_ui + CENTRE_UI
    victim, agg1, agg2 = [], [], []
    for r in range(3):
        times = [r / 3 + j - shift for j in range(CURSORS)]
        victim.append([round(pulse(t)) for t in times])
        agg1.append([round(crosstalk(t, 1)) for t in times])
        agg2.append([round(crosstalk(t, -1)) for t in times])
    return victim, agg1, agg2


def taps_text(skews_ui, corner="tt_025C_1v80", trim_step_uv=960, noise_uv=700, seed=1):
    rng = np.random.default_rng(seed)
    lines = [
        "# stand-in taps of an assumed pulse, written by tests/cases/logic/pulse_taps.py",
        f"corner {corner}",
        f"trim_bits {TRIM_BITS}",
        f"trim_step_uv {trim_step_uv}",
        f"noise_uv {noise_uv}",
        f"cursors {CURSORS}",
        f"lead {LEAD}",
        f"lanes {len(skews_ui)}",
    ]
    for lane, skew in enumerate(skews_ui):
        seeds = rng.integers(1, 512, 2)
        offsets = np.clip(np.round(rng.normal(0, 9000, SAMPLERS)), -40_000, 40_000).astype(int)
        lines.append(f"lane {lane} skew_fs {round(skew * 500_000)} agg_seeds {seeds[0]} {seeds[1]}")
        lines.append("offset_uv " + " ".join(map(str, offsets)))
        for name, rows in zip(("victim", "agg1", "agg2"), lane_taps(skew)):
            for r, row in enumerate(rows):
                lines.append(f"{name} {r} " + " ".join(map(str, row)))
    lines.append("end")
    return "\n".join(lines) + "\n"


def spread_skews(first_ui, last_ui, lanes=LANES):
    return [first_ui + (last_ui - first_ui) * lane / (lanes - 1) for lane in range(lanes)]


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "pulse_tt.txt").write_text(taps_text(spread_skews(-2.0, 2.0)))
