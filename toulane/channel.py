# ---------------------------------------------------------------------------
# channel.py    coupled RLGC channel and its SPICE ladder
# ---------------------------------------------------------------------------

import argparse
import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg
import scipy.optimize
import skrf

ROOT = Path(__file__).resolve().parent.parent
PARAMETER_FILE = ROOT / "channel" / "rlgc.toml"
OUTPUT_DIR = ROOT / "build" / "channel"
SPICE_FILE = "channel.spice"
Z_REFERENCE = 50.0
SKIN_REFERENCE_HZ = 1.0e9


class ChannelParameterError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class LineSet:
    name: str
    conductors: tuple
    inductance: np.ndarray       # H/m
    capacitance: np.ndarray      # F/m, Maxwell matrix
    resistance_dc: np.ndarray    # ohm/m
    resistance_skin: np.ndarray  # ohm/m at SKIN_REFERENCE_HZ

    @property
    def size(self):
        return len(self.conductors)


@dataclass(frozen=True)
class ChannelParameters:
    source: Path
    length: float                # m
    pad_capacitance: float       # F
    loss_tangent: float
    reference_frequency: float   # Hz
    debye_band: tuple            # Hz
    trio: LineSet
    clock: LineSet
    edge_time: float             # s
    skin_branches: int
    dielectric_branches: int
    fit_band: tuple              # Hz


def _fail(path, where, message):
    raise ChannelParameterError(f"{path}: {where.lstrip('.')}: {message}")


def _table(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        _fail(path, f"[{key}]", "table is missing")
    return value


def _number(table, key, path, where, low=None, high=None):
    if key not in table:
        _fail(path, f"{where}.{key}", "missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, f"{where}.{key}", f"expected a number, found {value!r}")
    value = float(value)
    if not math.isfinite(value):
        _fail(path, f"{where}.{key}", f"expected a finite number, found {value!r}")
    if low is not None and value <= low:
        _fail(path, f"{where}.{key}", f"must be above {low:g}, found {value:g}")
    if high is not None and value >= high:
        _fail(path, f"{where}.{key}", f"must be below {high:g}, found {value:g}")
    return value


def _array(table, key, path, where, shape):
    if key not in table:
        _fail(path, f"{where}.{key}", "missing")
    try:
        value = np.array(table[key], dtype=float)
    except (TypeError, ValueError):
        _fail(path, f"{where}.{key}", f"expected numbers, found {table[key]!r}")
    if value.shape != shape:
        _fail(path, f"{where}.{key}", f"expected shape {shape}, found {value.shape}")
    if not np.all(np.isfinite(value)):
        _fail(path, f"{where}.{key}", "holds a value that is not finite")
    return value


def _band(table, key, path, where):
    band = _array(table, key, path, where, (2,))
    if not 0 < band[0] < band[1]:
        _fail(path, f"{where}.{key}", f"expected 0 < low < high, found {band.tolist()}")
    return tuple(band)


def _line_set(data, name, path):
    table = _table(data, name, path)
    where = f"[{name}]"
    conductors = table.get("conductors")
    if (not isinstance(conductors, list) or not conductors
            or not all(isinstance(c, str) and c.isidentifier() for c in conductors)
            or len(set(conductors)) != len(conductors)):
        _fail(path, f"{where}.conductors", f"expected distinct names, found {conductors!r}")
    n = len(conductors)

    inductance = _array(table, "inductance_nh_per_mm", path, where, (n, n)) * 1e-6
    capacitance = _array(table, "capacitance_pf_per_mm", path, where, (n, n)) * 1e-9
    resistance_dc = _array(table, "resistance_dc_ohm_per_mm", path, where, (n,)) * 1e3
    resistance_skin = _array(table, "resistance_skin_1ghz_ohm_per_mm", path, where, (n,)) * 1e3

    # Physical checks
    for label, matrix in (("inductance_nh_per_mm", inductance),
                          ("capacitance_pf_per_mm", capacitance)):
        if not np.allclose(matrix, matrix.T, rtol=1e-9, atol=0):
            _fail(path, f"{where}.{label}", "matrix is not symmetric")
        if np.min(np.linalg.eigvalsh(matrix)) <= 0:
            _fail(path, f"{where}.{label}", "matrix is not positive definite")
    off_diagonal = capacitance - np.diag(np.diag(capacitance))
    if np.any(off_diagonal > 0):
        _fail(path, f"{where}.capacitance_pf_per_mm", "mutual terms of a Maxwell matrix must be negative or zero")
    if np.any(capacitance.sum(axis=1) <= 0):
        _fail(path, f"{where}.capacitance_pf_per_mm", "a conductor has no capacitance to ground")
    if np.any(resistance_dc <= 0) or np.any(resistance_skin < 0):
        _fail(path, f"{where}.resistance", "resistance must be positive")

    return LineSet(name, tuple(conductors), inductance, capacitance, resistance_dc, resistance_skin)


def load_parameters(path=PARAMETER_FILE):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"channel parameter file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ChannelParameterError(f"{path}: not valid TOML: {error}") from None

    dielectric = _table(data, "dielectric", path)
    ladder = _table(data, "ladder", path)
    trio = _line_set(data, "trio", path)
    clock = _line_set(data, "clock", path)
    if trio.size != 3:
        _fail(path, "[trio].conductors", "the trio must hold exactly three conductors")
    if clock.size != 1:
        _fail(path, "[clock].conductors", "the clock must hold exactly one conductor")

    reference = _number(dielectric, "reference_ghz", path, "[dielectric]", low=0) * 1e9
    band = _band(dielectric, "band_hz", path, "[dielectric]")
    if not band[0] < reference < band[1]:
        _fail(path, "[dielectric].reference_ghz", "must lie inside band_hz")
    fit_band = _band(ladder, "fit_band_hz", path, "[ladder]")

    branches = {}
    for key in ("skin_branches", "dielectric_branches"):
        value = ladder.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= 20:
            _fail(path, f"[ladder].{key}", f"expected a whole number from 1 to 20, found {value!r}")
        branches[key] = value

    return ChannelParameters(
        source=path,
        length=_number(data, "length_mm", path, "", low=0) * 1e-3,
        pad_capacitance=_number(data, "pad_capacitance_ff", path, "", low=0) * 1e-15,
        loss_tangent=_number(dielectric, "loss_tangent", path, "[dielectric]", low=0, high=0.2),
        reference_frequency=reference,
        debye_band=band,
        trio=trio,
        clock=clock,
        edge_time=_number(ladder, "edge_ps", path, "[ladder]", low=0) * 1e-12,
        fit_band=fit_band,
        **branches,
    )


# ---------------------------------------------------------------------------
# Per-unit-length impedance and admittance
# ---------------------------------------------------------------------------

def skin_shape(f):
    """(1 + j) sqrt(f / 1 GHz): resistance and internal reactance rise together."""
    return (1 + 1j) * np.sqrt(np.asarray(f, dtype=float) / SKIN_REFERENCE_HZ)


def permittivity_ratio(parameters, f):
    """Wideband Debye permittivity over its real part at the reference frequency."""
    f_low, f_high = parameters.debye_band

    def shape(x):
        return np.log10((f_high + 1j * x) / (f_low + 1j * x))

    at_reference = shape(parameters.reference_frequency)
    slope = parameters.loss_tangent / -at_reference.imag
    eps_infinity = 1.0 - slope * at_reference.real
    return eps_infinity + slope * shape(np.asarray(f, dtype=float))


def series_impedance(parameters, lines, f):
    """Z(f) per metre, one matrix per frequency."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    internal = lines.resistance_dc + lines.resistance_skin * skin_shape(f)[:, None]
    z = 1j * omega[:, None, None] * lines.inductance
    z[:, np.arange(lines.size), np.arange(lines.size)] += internal
    return z


def shunt_admittance(parameters, lines, f):
    """Y(f) per metre: j omega C with the dispersive, lossy permittivity."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    ratio = permittivity_ratio(parameters, f)
    return 1j * (omega * ratio)[:, None, None] * lines.capacitance


# ---------------------------------------------------------------------------
# Chain (ABCD) matrices
# ---------------------------------------------------------------------------

def line_chain(parameters, lines, f, length=None):
    """ABCD of the bare line from d/dz [V; I] = -[[0, Z], [Y, 0]] [V; I]."""
    length = parameters.length if length is None else length
    z = series_impedance(parameters, lines, f)
    y = shunt_admittance(parameters, lines, f)
    n = lines.size
    system = np.zeros((len(z), 2 * n, 2 * n), dtype=complex)
    system[:, :n, n:] = z
    system[:, n:, :n] = y
    return scipy.linalg.expm(system * length)


def shunt_chain(admittance):
    """ABCD of a shunt admittance matrix per frequency."""
    admittance = np.asarray(admittance)
    count, n, _ = admittance.shape
    chain = np.zeros((count, 2 * n, 2 * n), dtype=complex)
    chain[:, :n, :n] = np.eye(n)
    chain[:, n:, n:] = np.eye(n)
    chain[:, n:, :n] = admittance
    return chain


def pad_chain(parameters, lines, f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    pad = 2j * np.pi * f * parameters.pad_capacitance
    return shunt_chain(pad[:, None, None] * np.eye(lines.size))


def with_pads(parameters, lines, f, chain):
    pad = pad_chain(parameters, lines, f)
    return pad @ chain @ pad


def chain_to_s(chain, z0=Z_REFERENCE):
    """S of a 2N-port, ports 1..N at the near end and N+1..2N at the far end."""
    count, size, _ = chain.shape
    n = size // 2
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    inverse = np.linalg.inv(chain)
    ar, br = inverse[:, :n, :n], -inverse[:, :n, n:]
    cr, dr = -inverse[:, n:, :n], inverse[:, n:, n:]

    forward = np.linalg.inv(a + b / z0 + c * z0 + d)
    reverse = np.linalg.inv(ar + br / z0 + cr * z0 + dr)
    s = np.empty_like(chain)
    s[:, :n, :n] = (a + b / z0 - c * z0 - d) @ forward
    s[:, n:, :n] = 2 * forward
    s[:, n:, n:] = (ar + br / z0 - cr * z0 - dr) @ reverse
    s[:, :n, n:] = 2 * reverse
    return s


def network(parameters, lines, f, pads=False, chain=None):
    """scikit-rf network of a line set in the 50 ohm reference."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if chain is None:
        chain = line_chain(parameters, lines, f)
    if pads:
        chain = with_pads(parameters, lines, f, chain)
    ports = [f"{c}_near" for c in lines.conductors] + [f"{c}_far" for c in lines.conductors]
    return skrf.Network(
        frequency=skrf.Frequency.from_f(f, unit="Hz"),
        s=chain_to_s(chain),
        z0=Z_REFERENCE,
        name=f"toulane_{lines.name}",
        port_names=ports,
    )


def trio_network(parameters, f, pads=False):
    return network(parameters, parameters.trio, f, pads)


def clock_network(parameters, f, pads=False):
    return network(parameters, parameters.clock, f, pads)


# ---------------------------------------------------------------------------
# Terminated responses
# ---------------------------------------------------------------------------

def far_end_transfer(chain, source_ohm, load_admittance):
    """Far-end voltages per volt of each near-end Thevenin source.

    With V1 = A V2 + B I2, I1 = C V2 + D I2, I2 = Yl V2 and V1 = Vs - Rs I1,
    (A + B Yl + Rs (C + D Yl)) V2 = Vs. Returns H with V2 = H Vs. The load
    admittance broadcasts to (frequencies, conductors).
    """
    count, size, _ = chain.shape
    n = size // 2
    a, b = chain[:, :n, :n], chain[:, :n, n:]
    c, d = chain[:, n:, :n], chain[:, n:, n:]
    source = np.diag(np.broadcast_to(np.asarray(source_ohm, dtype=float), (n,)))
    load = np.broadcast_to(np.asarray(load_admittance, dtype=complex), (count, n))
    load_matrix = load[:, :, None] * np.eye(n)
    return np.linalg.inv(a + b @ load_matrix + source @ (c + d @ load_matrix))


def trapezoid(t, width, edge, delay=0.0, amplitude=1.0):
    """Pulse with linear edges and width between 50 % points."""
    t = np.asarray(t, dtype=float) - delay
    rise = np.clip(t / edge, 0, 1)
    fall = np.clip((t - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def filtered_response(transfer, signal):
    """Time response of a sampled signal through transfer, given at rfft bins."""
    spectrum = np.fft.rfft(signal)
    if transfer.shape != spectrum.shape:
        raise ValueError(f"transfer has {transfer.shape} bins, signal needs {spectrum.shape}")
    return np.fft.irfft(transfer * spectrum, len(signal))


# ---------------------------------------------------------------------------
# Ladder fits
# ---------------------------------------------------------------------------

def _fit_frequencies(parameters, count=200):
    return np.logspace(np.log10(parameters.fit_band[0]), np.log10(parameters.fit_band[1]), count)


def _corner_frequencies(parameters, count, overhang):
    low, high = np.log10(parameters.fit_band)
    return np.logspace(low - overhang, high + overhang, count)


@dataclass(frozen=True)
class SkinFit:
    corners: np.ndarray   # Hz
    weights: np.ndarray   # share of the 1 GHz skin resistance

    def shape(self, f):
        x = 1j * np.asarray(f, dtype=float)[:, None] / self.corners
        return (self.weights * x / (1 + x)).sum(axis=1)


@dataclass(frozen=True)
class DielectricFit:
    corners: np.ndarray       # Hz
    weights: np.ndarray       # share of the reference capacitance
    high_frequency: float     # share left at infinite frequency

    def ratio(self, f):
        x = 1j * np.asarray(f, dtype=float)[:, None] / self.corners
        return self.high_frequency + (self.weights / (1 + x)).sum(axis=1)


def fit_skin(parameters):
    """Series R parallel L branches against (1 + j) sqrt(f), weighted by magnitude."""
    f = _fit_frequencies(parameters)
    # Corners reach half a decade past the band, where sqrt(f) still bends.
    corners = _corner_frequencies(parameters, parameters.skin_branches, 0.5)
    target = skin_shape(f)
    x = 1j * f[:, None] / corners
    basis = x / (1 + x) / np.abs(target)[:, None]
    system = np.vstack([basis.real, basis.imag])
    goal = np.concatenate([(target / np.abs(target)).real, (target / np.abs(target)).imag])
    weights, _ = scipy.optimize.nnls(system, goal)
    return SkinFit(corners, weights)


def fit_dielectric(parameters):
    """Series R-C branches against the wideband Debye permittivity.

    The imaginary part is weighted by 1/tan(delta) because it carries the
    loss and is only tan(delta) times the real part.
    """
    f = _fit_frequencies(parameters)
    corners = _corner_frequencies(parameters, parameters.dielectric_branches, 0.0)
    target = permittivity_ratio(parameters, f)
    scale = 1.0 / parameters.loss_tangent
    basis = np.hstack([np.ones((len(f), 1)), 1 / (1 + 1j * f[:, None] / corners)])
    system = np.vstack([basis.real, basis.imag * scale])
    goal = np.concatenate([target.real, target.imag * scale])
    solution, _ = scipy.optimize.nnls(system, goal)
    return DielectricFit(corners, solution[1:], solution[0])


# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------

def line_delay(parameters, lines):
    """Longest modal delay of the line set at the reference frequency."""
    speeds = np.linalg.eigvals(lines.inductance @ lines.capacitance)
    return parameters.length * math.sqrt(np.max(speeds.real))


def section_count(parameters):
    """Each section is at most a tenth of the edge long in delay."""
    delay = max(line_delay(parameters, parameters.trio), line_delay(parameters, parameters.clock))
    return max(4, math.ceil(10 * delay / parameters.edge_time))


def ladder_chain(parameters, lines, f, sections=None):
    """ABCD of the lumped pi ladder that the SPICE file holds."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    sections = section_count(parameters) if sections is None else sections
    skin = fit_skin(parameters)
    dielectric = fit_dielectric(parameters)
    step = parameters.length / sections
    omega = 2 * np.pi * f
    n = lines.size

    internal = lines.resistance_dc + lines.resistance_skin * skin.shape(f)[:, None]
    z = 1j * omega[:, None, None] * lines.inductance
    z[:, np.arange(n), np.arange(n)] += internal
    y = 1j * (omega * dielectric.ratio(f))[:, None, None] * lines.capacitance

    half_shunt = shunt_chain(y * step / 2)
    series = np.zeros((len(f), 2 * n, 2 * n), dtype=complex)
    series[:, :n, :n] = np.eye(n)
    series[:, n:, n:] = np.eye(n)
    series[:, :n, n:] = z * step
    section = half_shunt @ series @ half_shunt
    return np.linalg.matrix_power(section, sections)


# ---------------------------------------------------------------------------
# SPICE writer
# ---------------------------------------------------------------------------

def _value(x):
    return f"{x:.6g}"


def _rule(title=None):
    line = "* " + "-" * 75
    return [line, f"* {title}", line] if title else [line]


def _ladder_lines(parameters, lines, ports, sections, skin, dielectric):
    n = lines.size
    names = lines.conductors
    step = parameters.length / sections
    out = []

    def node(i, k):
        if k == 0:
            return ports[i]
        if k == sections:
            return ports[n + i]
        return f"{names[i]}{k}"

    # Shunt capacitors, each with its dielectric branches
    def capacitor(label, first, second, value):
        out.append(f"C{label} {first} {second} {_value(value * dielectric.high_frequency)}")
        for m, (weight, corner) in enumerate(zip(dielectric.weights, dielectric.corners), 1):
            if weight <= 0:
                continue
            branch_c = value * weight
            branch_r = 1 / (2 * np.pi * corner * branch_c)
            inner = f"{label}_d{m}"
            out.append(f"Rd{label}_{m} {first} {inner} {_value(branch_r)}")
            out.append(f"Cd{label}_{m} {inner} {second} {_value(branch_c)}")

    ground = lines.capacitance.sum(axis=1)
    for k in range(sections + 1):
        share = step / 2 if k in (0, sections) else step
        out.append(f"* node {k}")
        for i in range(n):
            capacitor(f"{names[i]}{k}", node(i, k), "gnd", ground[i] * share)
        for i in range(n):
            for j in range(i + 1, n):
                mutual = -lines.capacitance[i, j]
                if mutual > 0:
                    capacitor(f"{names[i]}{names[j]}{k}", node(i, k), node(j, k), mutual * share)

        if k == sections:
            break

        # Series path of section k+1
        out.append(f"* section {k + 1}")
        for i in range(n):
            label = f"{names[i]}{k + 1}"
            previous = node(i, k)
            current = f"{label}_r"
            out.append(f"R{label} {previous} {current} {_value(lines.resistance_dc[i] * step)}")
            for m, (weight, corner) in enumerate(zip(skin.weights, skin.corners), 1):
                if weight <= 0:
                    continue
                resistance = lines.resistance_skin[i] * weight * step
                inductance = resistance / (2 * np.pi * corner)
                following = f"{label}_s{m}"
                out.append(f"Rs{label}_{m} {current} {following} {_value(resistance)}")
                out.append(f"Ls{label}_{m} {current} {following} {_value(inductance)}")
                current = following
            out.append(f"L{label} {current} {node(i, k + 1)} {_value(lines.inductance[i, i] * step)}")
        for i in range(n):
            for j in range(i + 1, n):
                mutual = lines.inductance[i, j]
                if mutual != 0:
                    coupling = mutual / math.sqrt(lines.inductance[i, i] * lines.inductance[j, j])
                    out.append(f"K{names[i]}{names[j]}{k + 1} L{names[i]}{k + 1} "
                               f"L{names[j]}{k + 1} {_value(coupling)}")
    return out


def spice_text(parameters, sections=None):
    sections = section_count(parameters) if sections is None else sections
    skin = fit_skin(parameters)
    dielectric = fit_dielectric(parameters)
    trio, clock = parameters.trio, parameters.clock
    trio_ports = [f"{c}_near" for c in trio.conductors] + [f"{c}_far" for c in trio.conductors]
    out = _rule()
    out += [
        f"* {SPICE_FILE}    generated RLGC ladder of the package channel",
        *_rule()[0:1],
        f"* Generated by toulane.channel (python3 -m toulane.channel) from",
        f"* {parameters.source.relative_to(ROOT) if parameters.source.is_relative_to(ROOT) else parameters.source}."
        " Edit the parameter file, not this one.",
        f"* {sections} pi sections of {parameters.length / sections * 1e6:.0f} um, with "
        f"{int(np.count_nonzero(skin.weights))} skin branches in each series arm",
        f"* and {int(np.count_nonzero(dielectric.weights))} dielectric branches on each capacitor.",
        "",
    ]

    out += _rule("Coupled trio, bare trace")
    out.append(f".subckt toulane_channel3 {' '.join(trio_ports)} gnd")
    out += _ladder_lines(parameters, trio, trio_ports, sections, skin, dielectric)
    out += [".ends toulane_channel3", ""]

    out += _rule("Clock line, bare trace")
    out.append(".subckt toulane_channel1 near far gnd")
    out += _ladder_lines(parameters, clock, ["near", "far"], sections, skin, dielectric)
    out += [".ends toulane_channel1", ""]

    out += _rule("Pad and ESD capacitance")
    out += [
        ".subckt toulane_pad pad gnd",
        f"Cpad pad gnd {_value(parameters.pad_capacitance)}",
        ".ends toulane_pad",
        "",
    ]

    out += _rule("Trace with pads at both ends")
    out.append(f".subckt toulane_channel3_pads {' '.join(trio_ports)} gnd")
    out += [f"Xpad_{port} {port} gnd toulane_pad" for port in trio_ports]
    out.append(f"Xtrace {' '.join(trio_ports)} gnd toulane_channel3")
    out += [".ends toulane_channel3_pads", ""]
    out += [
        ".subckt toulane_channel1_pads near far gnd",
        "Xpad_near near gnd toulane_pad",
        "Xpad_far far gnd toulane_pad",
        "Xtrace near far gnd toulane_channel1",
        ".ends toulane_channel1_pads",
        "",
    ]
    return "\n".join(out)


def write_spice(parameters, directory=OUTPUT_DIR, sections=None):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / SPICE_FILE
    path.write_text(spice_text(parameters, sections))
    return path


# ---------------------------------------------------------------------------
# Ladder in ngspice
# ---------------------------------------------------------------------------

def run_ngspice(deck, folder):
    """Run one batch deck in folder; a failed run raises with the log's tail."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        tail = "\n".join(log.splitlines()[-20:])
        raise RuntimeError(f"ngspice failed in {folder}:\n{tail}")
    return log


def _read_columns(path, count):
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape[1] != count:
        raise RuntimeError(f"{path}: expected {count} columns, found {table.shape[1]}")
    return table


def ladder_column(spice_path, lines, drive, start, stop, points, folder, pads=False):
    """One column of the ladder's S matrix from an ngspice AC run, 50 ohm at every port."""
    if lines.size == 3:
        subcircuit = "toulane_channel3"
        ports = [f"{c}_near" for c in lines.conductors] + [f"{c}_far" for c in lines.conductors]
    else:
        subcircuit = "toulane_channel1"
        ports = ["near", "far"]
    if pads:
        subcircuit += "_pads"
    if drive not in range(len(ports)):
        raise ValueError(f"drive port {drive} does not exist")

    deck = [f"{subcircuit} ac response", f".include {Path(spice_path).resolve()}"]
    deck.append("Vsource source 0 dc 0 ac 1")
    for k, port in enumerate(ports):
        deck.append(f"R{port} {'source' if k == drive else '0'} {port} {_value(Z_REFERENCE)}")
    deck.append(f"Xchannel {' '.join(ports)} 0 {subcircuit}")
    deck += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"ac lin {points} {_value(start)} {_value(stop)}"]
    vectors = []
    for port in ports:
        deck += [f"let {port}_re = real(v({port}))", f"let {port}_im = imag(v({port}))"]
        vectors += [f"{port}_re", f"{port}_im"]
    deck += [f"wrdata ac.txt {' '.join(vectors)}", ".endc", ".end", ""]
    run_ngspice("\n".join(deck), folder)

    table = _read_columns(Path(folder) / "ac.txt", 1 + 2 * len(ports))
    voltage = table[:, 1::2] + 1j * table[:, 2::2]
    column = 2 * voltage
    column[:, drive] -= 1
    return table[:, 0], column


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m toulane.channel",
                                     description="Write the channel ladder for ngspice.")
    parser.add_argument("--parameters", default=PARAMETER_FILE, type=Path)
    parser.add_argument("--output", default=OUTPUT_DIR, type=Path)
    arguments = parser.parse_args(argv)
    try:
        parameters = load_parameters(arguments.parameters)
    except (FileNotFoundError, ChannelParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = write_spice(parameters, arguments.output)
    s21 = trio_network(parameters, [1e9]).s[0, 4, 1]
    print(f"{path}: {section_count(parameters)} sections, "
          f"victim |S21| at 1 GHz = {20 * np.log10(abs(s21)):.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
