# ---------------------------------------------------------------------------
# prbs.py    PRBS bit streams and the TX word pattern
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

ALIGN_WORD = 0x0F35
LOCK_SEED = 0x7F
CHECK_SEED = 0x55
UI_NS = 0.5


def prbs(order, taps, seed, count):
    """Fibonacci LFSR; each output bit is the feedback bit."""
    if seed <= 0 or seed >= (1 << order):
        raise ValueError(f"seed {seed:#x} is not a non-zero {order}-bit state")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        feedback = 0
        for tap in taps:
            feedback ^= (state >> (tap - 1)) & 1
        state = ((state << 1) | feedback) & ((1 << order) - 1)
        bits[n] = feedback
    return bits


def prbs7(count, seed=LOCK_SEED):
    return prbs(7, (7, 6), seed, count)


def prbs9(count, seed):
    return prbs(9, (9, 5), seed, count)


def word_bits(word, width=16):
    """Bits of a word in transmit order, bit 0 first."""
    return np.array([(word >> i) & 1 for i in range(width)], dtype=np.uint8)


def rotations(word, width=16):
    mask = (1 << width) - 1
    return [((word >> r) | (word << (width - r))) & mask for r in range(width)]


# ---------------------------------------------------------------------------
# TX pattern
# ---------------------------------------------------------------------------

@dataclass
class Pattern:
    bits: np.ndarray      # every bit sent, in order
    lock_bits: int        # PRBS7 for the pick's lock
    align_bits: int       # alignment words
    check_bits: int       # PRBS7 for the checker, to the end

    @property
    def align_start(self):
        return self.lock_bits

    @property
    def check_start(self):
        return self.lock_bits + self.align_bits

    def words(self, width=8):
        """TX words, d0 of each word sent first."""
        count = len(self.bits) // width
        chunks = self.bits[: count * width].reshape(count, width)
        return [int(sum(int(b) << i for i, b in enumerate(row))) for row in chunks]


def tx_pattern(total_bits, lock_bits=176, align_repeats=3):
    if lock_bits % 8 or total_bits % 8:
        raise ValueError("sections must be whole 8-bit TX words")
    align = np.tile(word_bits(ALIGN_WORD), align_repeats)
    check_bits = total_bits - lock_bits - len(align)
    if check_bits < 144:
        raise ValueError(f"only {check_bits} checker bits fit in {total_bits}")
    bits = np.concatenate([prbs7(lock_bits, LOCK_SEED), align, prbs7(check_bits, CHECK_SEED)])
    return Pattern(bits, lock_bits, len(align), check_bits)


def state_file(words, width=8):
    """XSPICE d_state table stepping through the words, one per clock."""
    lines = ["* TX words, one state per clk250 cycle, d0 first"]
    for index, word in enumerate(words):
        outputs = " ".join(f"{(word >> i) & 1}s" for i in range(width))
        following = min(index + 1, len(words) - 1)
        lines.append(f"{index} {outputs} 0 -> {following}")
        lines.append(f"{' ' * len(str(index))} {' ' * len(outputs)} 1 -> {following}")
    return "\n".join(lines) + "\n"


def bits_pwl(bits, ui_ns, start_ns, edge_ns, low, high):
    """PWL points for an NRZ stream with linear edges."""
    points = [(0.0, low if bits[0] == 0 else high)]
    level = points[0][1]
    for n, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            t = start_ns + n * ui_ns
            points.append((t, level))
            points.append((t + edge_ns, target))
            level = target
    return points
