# ---------------------------------------------------------------------------
# lane_samples.py    behavioural sample lines for the lane logic
# ---------------------------------------------------------------------------

import numpy as np

SAMPLES_PER_BIT = 3
LINE_SAMPLES = 24


def sample_lines(bits, delay_ui, lines, eye_ui=0.8, rare=1 / 32, sigma_ui=0.01, seed=1):
    """Lines of 24 samples, three per UI, of an NRZ stream.

    Bit n occupies [n + delay + jitter(n), n + 1 + delay + jitter(n + 1)) in
    UI, and sample i is taken at i/3 UI. Edge jitter is Gaussian with
    sigma_ui, clipped to the eye, and a rare edge lands anywhere in the
    closed part of the eye. Bits before the stream and after its end read 0.
    """
    rng = np.random.default_rng(seed)
    count = lines * LINE_SAMPLES
    limit = (1 - eye_ui) / 2
    edges_needed = int(np.ceil(count / SAMPLES_PER_BIT - delay_ui)) + 4
    jitter = np.clip(rng.normal(0, sigma_ui, edges_needed), -limit, limit)
    wide = rng.random(edges_needed) < rare
    jitter[wide] = rng.uniform(-limit, limit, wide.sum())

    def bit(n):
        return int(bits[n]) if 0 <= n < len(bits) else 0

    def jit(n):
        return jitter[n] if 0 <= n < edges_needed else 0.0

    values = np.empty(count, dtype=np.uint8)
    for i in range(count):
        t = i / SAMPLES_PER_BIT - delay_ui
        n = int(np.floor(t))
        if t < n + jit(n):
            n -= 1
        elif t >= n + 1 + jit(n + 1):
            n += 1
        values[i] = bit(n)
    return values.reshape(lines, LINE_SAMPLES)


def hex_lines(lines):
    """One 24-bit hex word per line, bit i = sample d_i."""
    out = []
    for row in lines:
        out.append(f"{sum(int(v) << i for i, v in enumerate(row)):06x}")
    return "\n".join(out) + "\n"
