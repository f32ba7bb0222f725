# ---------------------------------------------------------------------------
# liberty.py    TX logic launch delay from the kit's Liberty
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Corner to Liberty file. The kit ships no 1.71 V slow file, so the slow
# corner reads ss_100C_1v60, the nearest slow one (lower supply, which is
# pessimistic). The fast corner reads ff_n40C_1v95 for the same reason.
CORNER_LIBS = {
    "tt_025C_1v80": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ss_125C_1v71": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "ff_n40C_1v89": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# ---------------------------------------------------------------------------
# Launch path
# ---------------------------------------------------------------------------

CLOCK_INPUT_SLEW_NS = 0.10   # transistor clk250 edge at the logic's clock pin
CLOCK_STAGES        = 5      # clock-tree levels from the pin to the word flops
CLOCK_STAGE_LOAD_PF = 0.060  # each level: four clkbuf_16 inputs and their wire
FLOP_Q_LOAD_PF      = 0.005  # output buffer input and a short wire
PORT_LOAD_PF        = 0.020  # tx_ser2 d input and the route to it

CLOCK_BUFFER  = "sky130_fd_sc_hd__clkbuf_16"
WORD_FLOP     = "sky130_fd_sc_hd__dfxtp_1"
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_4"


class LibertyError(Exception):
    pass


def lib_path(corner, pdk_root=None):
    if corner not in CORNER_LIBS:
        raise LibertyError(f"no Liberty file is mapped to corner {corner}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LibertyError("PDK_ROOT is not set")
    path = Path(root) / LIB_DIR / CORNER_LIBS[corner]
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    return path


def _block(text, start):
    """Text between the brace that follows start and its match."""
    open_at = text.index("{", start)
    depth = 0
    for i in range(open_at, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1 : i]
    raise LibertyError("unbalanced braces")


def _numbers(block, key):
    match = re.search(key + r'\s*\(\s*"([^)]*)"\s*\)', block)
    if not match:
        raise LibertyError(f"{key} not found")
    return np.array([float(x) for x in match.group(1).split(",")])


def _values(block):
    match = re.search(r"values\s*\((.*?)\)\s*;", block, re.S)
    if not match:
        raise LibertyError("values not found")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    return np.array([[float(x) for x in row.split(",")] for row in rows])


class Table:
    def __init__(self, slews, loads, values):
        if values.shape != (len(slews), len(loads)):
            raise LibertyError("table shape does not match its indices")
        self.slews = slews
        self.loads = loads
        self.values = values

    def __call__(self, slew, load):
        """Bilinear, extrapolating from the end segments as STA does."""
        i = int(np.clip(np.searchsorted(self.slews, slew) - 1, 0, len(self.slews) - 2))
        j = int(np.clip(np.searchsorted(self.loads, load) - 1, 0, len(self.loads) - 2))
        x0, x1 = self.slews[i], self.slews[i + 1]
        y0, y1 = self.loads[j], self.loads[j + 1]
        u = (slew - x0) / (x1 - x0)
        v = (load - y0) / (y1 - y0)
        q = self.values
        return float((1 - u) * (1 - v) * q[i, j] + u * (1 - v) * q[i + 1, j]
                     + (1 - u) * v * q[i, j + 1] + u * v * q[i + 1, j + 1])


class Library:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LibertyError(f"Liberty file {path} is missing")
        self.path = path
        self.text = path.read_text()

    def cell(self, name):
        match = re.search(r'cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)', self.text)
        if not match:
            raise LibertyError(f"cell {name} not in {self.path.name}")
        return _block(self.text, match.end())

    def table(self, cell, pin, related, kind):
        body = self.cell(cell)
        match = re.search(r'pin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)', body)
        if not match:
            raise LibertyError(f"pin {pin} not in {cell}")
        pin_body = _block(body, match.end())
        for timing in re.finditer(r"timing\s*\(\s*\)", pin_body):
            arc = _block(pin_body, timing.end())
            if not re.search(r'related_pin\s*:\s*"?' + re.escape(related) + r'"?\s*;', arc):
                continue
            found = re.search(kind + r'\s*\(\s*"?[\w]*"?\s*\)', arc)
            if not found:
                continue
            table = _block(arc, found.end())
            return Table(_numbers(table, "index_1"), _numbers(table, "index_2"), _values(table))
        raise LibertyError(f"no {kind} arc {related}->{pin} in {cell}")

    def arc(self, cell, pin, related, slew, load, edges=("rise", "fall")):
        """Worst delay and its output transition over the given output edges."""
        worst = None
        for edge in edges:
            delay = self.table(cell, pin, related, f"cell_{edge}")(slew, load)
            out_slew = self.table(cell, pin, related, f"{edge}_transition")(slew, load)
            if worst is None or delay > worst[0]:
                worst = (delay, out_slew)
        return worst


def launch_delay(library):
    """Clock tree, word flop CLK->Q and output buffer, in ns."""
    slew = CLOCK_INPUT_SLEW_NS
    total = 0.0
    for _ in range(CLOCK_STAGES):
        delay, slew = library.arc(CLOCK_BUFFER, "X", "A", slew, CLOCK_STAGE_LOAD_PF, edges=("rise",))
        total += delay
    delay, slew = library.arc(WORD_FLOP, "Q", "CLK", slew, FLOP_Q_LOAD_PF)
    total += delay
    delay, slew = library.arc(OUTPUT_BUFFER, "X", "A", slew, PORT_LOAD_PF)
    return total + delay


def corner_launch_delay(corner, pdk_root=None):
    path = lib_path(corner, pdk_root)
    return launch_delay(Library(path)), path.name


if __name__ == "__main__":
    for name in CORNER_LIBS:
        value, file_name = corner_launch_delay(name)
        print(f"{name:14s} {file_name:36s} launch_delay_ns = {value:.3f}")
