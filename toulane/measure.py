# ---------------------------------------------------------------------------
# measure.py    lane waveform measurements
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# ngspice raw file
# ---------------------------------------------------------------------------

def read_raw(path):
    """Real transient vectors of an ngspice raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} is missing")
    data = path.read_bytes()
    names, points, count, body, binary = [], None, None, None, None
    offset = 0
    while offset < len(data):
        end = data.find(b"\n", offset)
        if end < 0:
            raise MeasureError(f"{path.name}: header ends early")
        line = data[offset:end].decode("ascii", "replace").strip()
        offset = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path.name}: complex data is not a transient")
        elif key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "variables":
            if count is None:
                raise MeasureError(f"{path.name}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", offset)
                fields = data[offset:end].decode("ascii", "replace").split()
                offset = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path.name}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            body = data[offset:]
            break
    if body is None or not names or points is None:
        raise MeasureError(f"{path.name}: not an ngspice raw file")
    if binary:
        values = np.frombuffer(body, dtype="<f8")
        if values.size < points * count:
            raise MeasureError(f"{path.name}: {values.size} values for {points} points")
        table = values[: points * count].reshape(points, count)
    else:
        fields = body.decode("ascii", "replace").split()
        if len(fields) != points * (count + 1):
            raise MeasureError(f"{path.name}: value count does not match the header")
        try:
            flat = np.array([float(f) for f in fields], dtype=float)
        except ValueError as error:
            raise MeasureError(f"{path.name}: garbled value ({error})") from None
        table = flat.reshape(points, count + 1)[:, 1:]
    vectors = {name: table[:, k].copy() for k, name in enumerate(names)}
    if "time" not in vectors:
        raise MeasureError(f"{path.name}: no time vector")
    if np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path.name}: time runs backwards")
    return vectors


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise MeasureError(f"vector {name} not in the run")
    return vectors[key]


# ---------------------------------------------------------------------------
# Edges and capture
# ---------------------------------------------------------------------------

def crossings(t, v, level, direction=0):
    """Times where v crosses level: +1 rising, -1 falling, 0 both."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def capture(t, signals, edges, level):
    """Logic level of each signal at each edge, one row per edge."""
    if len(edges) == 0:
        raise MeasureError("no capture edges")
    return np.array([[np.interp(e, t, s) > level for s in signals] for e in edges], dtype=np.uint8)


def bus_margins(t, signals, edges, level):
    """Worst setup and hold of a bus around edges[1:-1].

    Setup is the time from a bit's last crossing to the edge and hold the time
    from the edge to its next crossing, both at level. A bit that does not move
    within the period either side counts that whole period.
    """
    if len(edges) < 3:
        raise MeasureError("bus margins need at least three edges")
    setup, hold = np.inf, np.inf
    for s in signals:
        moves = crossings(t, s, level)
        for k in range(1, len(edges) - 1):
            before = moves[(moves > edges[k - 1]) & (moves <= edges[k])]
            after = moves[(moves > edges[k]) & (moves < edges[k + 1])]
            setup = min(setup, edges[k] - before[-1] if len(before) else edges[k] - edges[k - 1])
            hold = min(hold, after[0] - edges[k] if len(after) else edges[k + 1] - edges[k])
    return setup, hold


# ---------------------------------------------------------------------------
# Bit comparison
# ---------------------------------------------------------------------------

def align(received, sent, first_sent):
    """Place received bits against sent ones and count errors from first_sent on.

    The offset (sent index of received bit 0) maximises matches less errors
    over the overlap, which must cover half the received bits. Both PRBS7
    parts are phases of one sequence, so an offset that overlaps only a
    shorter stretch of the wrong part can match without error; counting
    matches makes the whole overlap win. Returns offset, errors and bits
    compared.
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    least = max(64, len(received) // 2)
    best = None
    for offset in range(-len(received) + 1, len(sent)):
        lo, hi = max(offset, 0), min(len(sent), offset + len(received))
        if hi - lo < least:
            continue
        errors = np.count_nonzero(received[lo - offset : hi - offset] != sent[lo:hi])
        score = (hi - lo) - 2 * errors
        if best is None or score > best[1]:
            best = (offset, score)
    if best is None:
        raise MeasureError("received and sent bits do not overlap")
    offset = best[0]
    lo, hi = max(first_sent, offset, 0), min(len(sent), offset + len(received))
    if hi <= lo:
        raise MeasureError("no received bit lies after the first compared one")
    errors = int(np.count_nonzero(received[lo - offset : hi - offset] != sent[lo:hi]))
    return offset, errors, hi - lo


# ---------------------------------------------------------------------------
# Eye at the sampler input
# ---------------------------------------------------------------------------

def bit_phase(t, x, bits, ui, first, last, t_min, t_max, step):
    """Centre time of bit 0 that best matches x (sign about zero) to bits.

    The match is flat across an open eye, so the middle of the span within
    2 % of the best score is taken, not its first point.
    """
    index = np.arange(first, last)
    sign = 2.0 * np.asarray(bits, dtype=float)[index] - 1.0
    starts = np.arange(t_min, t_max, step)
    scores = np.full(len(starts), -np.inf)
    for k, t0 in enumerate(starts):
        centres = t0 + index * ui
        if centres[0] >= t[0] and centres[-1] <= t[-1]:
            scores[k] = np.dot(np.interp(centres, t, x), sign)
    if not np.isfinite(scores).any():
        raise MeasureError("no bit phase fits inside the waveform")
    best = int(np.argmax(scores))
    if scores[best] <= 0:
        raise MeasureError("the waveform does not follow the bits at any phase")
    near = scores >= scores[best] - 0.02 * abs(scores[best])
    lo = hi = best
    while lo > 0 and near[lo - 1]:
        lo -= 1
    while hi < len(near) - 1 and near[hi + 1]:
        hi += 1
    return 0.5 * (starts[lo] + starts[hi])


def eye_centre(t, x, ui, t_min, t_max):
    """Phase of the eye centre within one UI, half a UI from the mean crossing.

    Crossings of x through zero are folded at one UI and averaged on the
    circle, so a crossing cluster that straddles the fold is not split.
    """
    times = crossings(t, x, 0.0)
    times = times[(times >= t_min) & (times <= t_max)]
    if len(times) < 8:
        raise MeasureError("too few crossings to place the eye centre")
    angle = 2 * np.pi * (times % ui) / ui
    mean = np.arctan2(np.sin(angle).mean(), np.cos(angle).mean())
    return float((mean / (2 * np.pi) * ui + ui / 2) % ui)


def eye(t, x, bits, t0, ui, index, points=100):
    """Height and width of the eye of x about zero, folded at one UI.

    Bit n is centred at t0 + n*ui. Height is the largest gap between the
    lowest one and the highest zero over the UI; width is the share of the UI
    where every one is above zero and every zero below it.
    """
    bits = np.asarray(bits, dtype=np.uint8)
    index = np.asarray(index)
    ones, zeros = index[bits[index] == 1], index[bits[index] == 0]
    if len(ones) < 8 or len(zeros) < 8:
        raise MeasureError("too few ones or zeros to fold an eye")
    u = (np.arange(points) / points - 0.5) * ui
    low_one = np.array([np.interp(t0 + ones * ui + s, t, x).min() for s in u])
    high_zero = np.array([np.interp(t0 + zeros * ui + s, t, x).max() for s in u])
    height = float(np.max(low_one - high_zero))
    width = float(np.mean((low_one > 0) & (high_zero < 0)))
    return height, width, u, low_one, high_zero


# ---------------------------------------------------------------------------
# Supply energy and ripple
# ---------------------------------------------------------------------------

def window(t, y, t_start, t_stop):
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError(f"window {t_start:.3e}..{t_stop:.3e} s is outside the run")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate([[t_start], t[inside], [t_stop]])
    yw = np.concatenate([[np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]])
    return tw, yw


def supply_energy(t, current, volts, t_start, t_stop):
    """Energy a supply delivers over the window, in joules.

    ngspice gives a source's current into its positive node, so a supply that
    delivers power shows a negative current.
    """
    tw, iw = window(t, current, t_start, t_stop)
    return -volts * float(np.trapezoid(iw, tw))


def ripple(t, v, t_start, t_stop):
    _, vw = window(t, v, t_start, t_stop)
    return float(vw.max() - vw.min())


def extremes(t, v, t_start, t_stop):
    """Highest and lowest value in the window, in that order."""
    _, vw = window(t, v, t_start, t_stop)
    return float(vw.max()), float(vw.min())


# ---------------------------------------------------------------------------
# Latency
# ---------------------------------------------------------------------------

def word_latency(arrivals, word_edges):
    """Worst latency of each word: the edge its word leaves the output
    register less the arrival of its earliest bit at the pad."""
    arrivals = np.asarray(arrivals, dtype=float)
    word_edges = np.asarray(word_edges, dtype=float)
    if arrivals.shape[0] != word_edges.shape[0] or arrivals.ndim != 2:
        raise MeasureError("one row of bit arrivals is needed per word")
    if np.any(~np.isfinite(arrivals)) or np.any(~np.isfinite(word_edges)):
        raise MeasureError("a bit arrival or word edge is missing")
    latency = word_edges - arrivals.min(axis=1)
    if np.any(latency <= 0):
        raise MeasureError("a word leaves before its bits arrive")
    return latency
