# ---------------------------------------------------------------------------
# blocks.py    block simulations that set the model
# ---------------------------------------------------------------------------

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.stats

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
DECK_NAMES = ("driver", "sampler_ac", "sampler", "clock")
TRIM_SOURCES = 8
STEP_EDGE = 20e-12
APERTURE_SHARES = (0.2, 0.5, 0.8)
THRESHOLD_WINDOW_MV = 200
STEP_WINDOW_PS = (250, 950)

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)(?:\s+(-?\d+))?\s*=\s*(\S*)\s*$")
ERROR = re.compile(r"\berror\b|could not find|unknown subckt|no such vector|"
                   r"undefined|fatal|aborted|out of interval", re.IGNORECASE)


class BlockError(Exception):
    pass


# ---------------------------------------------------------------------------
# Deck output
# ---------------------------------------------------------------------------

def parse_figures(text, required, source="deck"):
    """name = number lines of a deck log; name INDEX = number goes under (name, INDEX).

    Every required name must be present with a finite value, so an empty,
    garbled or failed measure stops the bench.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, index, value = match.groups()
        key = name if index is None else (name, int(index))
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        figures[key] = number
    for key in required:
        if key not in figures:
            raise BlockError(f"{source}: figure {key} was not printed")
        if not math.isfinite(figures[key]):
            raise BlockError(f"{source}: figure {key} is not a number")
    return figures


def read_table(path, columns):
    """wrdata table with a header line; every row must hold finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BlockError(f"{path.name} holds no data")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise BlockError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from None
        if len(row) != columns or not all(math.isfinite(x) for x in row):
            raise BlockError(f"{path.name} line {number} does not hold {columns} finite numbers")
        rows.append(row)
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise BlockError(f"{path.name}: frequencies do not rise")
    return table


def trim_width(netlist_text):
    """Number of trim ports of rx_sampler, from its .subckt line."""
    text = re.sub(r"\n\+", " ", netlist_text)
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == "rx_sampler":
            ports = [p for p in fields[2:] if "=" not in p]
            trims = [p for p in ports if re.fullmatch(r"trim\d+", p)]
            if not trims or trims != [f"trim{k}" for k in range(len(trims))]:
                raise BlockError(f"rx_sampler trim ports are not trim0..trimN: {trims}")
            expected = ["inp", "vref", "clk", "cal"] + trims + ["q", "qb", "vdd", "vss"]
            if ports != expected:
                raise BlockError(f"rx_sampler ports changed: {' '.join(ports)}")
            return len(trims)
    raise BlockError("the netlist holds no rx_sampler subcircuit")


# ---------------------------------------------------------------------------
# Generated includes
# ---------------------------------------------------------------------------

def sampler_line(name, inp, vref, clk, cal, trims, q, qb):
    return f"{name} {inp} {vref} {clk} {cal} {' '.join(trims)} {q} {qb} vdd 0 rx_sampler"


def mid_trims(bits):
    """Trim nets of the mid code, the top bit high."""
    return ["0"] * (bits - 1) + ["vdd"]


def write_includes(run, header, netlist, bits, pad_edge):
    run = Path(run)
    if not 1 <= bits <= TRIM_SOURCES:
        raise BlockError(f"the sampler decks drive {TRIM_SOURCES} trim bits, the sampler has {bits}")
    header_text = Path(header).read_text()
    if re.search(r"\bklu\b", header_text, re.IGNORECASE):
        raise BlockError("the corner header selects KLU, which breaks .noise")
    (run / "model_setup.spice").write_text(f".include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n")

    mid = 1 << (bits - 1)
    low, high = mid - mid // 2, mid + mid // 2
    lines = [f".param code_low = {low}", f".param code_mid = {mid}", f".param code_high = {high}",
             ".csparam code_low = {code_low}", ".csparam code_mid = {code_mid}",
             ".csparam code_high = {code_high}"]
    lines += [f"Vt{b} t{b} 0 0" for b in range(TRIM_SOURCES)]
    lines.append(sampler_line("Xdut", "inp", "vref", "ck", "cal", [f"t{b}" for b in range(bits)], "q", "qb"))
    (run / "sampler_dut.spice").write_text("\n".join(lines) + "\n")

    small = sampler_line("Xsmall", "inp2", "vref2", "ck2", "0", mid_trims(bits), "q2", "qb2")
    (run / "sampler_small.spice").write_text(small + "\n")

    loads = [f".param pad_edge = {pad_edge * 1e12:.2f}p",
             sampler_line("Xload", "vref", "vref", "pck", "low", mid_trims(bits), "q", "qb")]
    (run / "clock_loads.spice").write_text("\n".join(loads) + "\n")
    return low, mid, high


def run_deck(run, name):
    run = Path(run)
    deck = DECKS / f"{name}.sp"
    if not deck.is_file():
        raise BlockError(f"{deck} is missing")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BlockError(f"{name}.sp failed (exit {result.returncode}): {'; '.join(errors[:3])}")
    return log


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Driver:
    vdd: float
    driver_frequency: np.ndarray    # Hz
    driver_admittance: np.ndarray   # S, mean of pull-up and pull-down at mid-rail
    driver_pad_edge: float          # s, 20-80 into 50 ohm and 200 fF, mean of both edges

    @property
    def driver_resistance(self):
        return 1.0 / self.driver_admittance[0].real

    def driver_impedance(self, f):
        return 1.0 / interpolate(self.driver_frequency, self.driver_admittance, f)


@dataclass(frozen=True)
class Blocks(Driver):
    corner: str
    trim_bits: int
    sampler_frequency: np.ndarray   # Hz
    sampler_admittance: np.ndarray  # S at inp, mean of precharge and evaluate
    sampler_gate: np.ndarray        # v(gp)/v(inp) in precharge
    noise_frequency: np.ndarray     # Hz
    noise_density: np.ndarray       # V/sqrt(Hz) across the comparator's gates, clock low
    thresholds: tuple               # ((code, V), ...) low, mid, high
    step_lags: tuple                # s, inp step time against the clock for APERTURE_SHARES
    clkrx_delay: float              # s, pad to rx_clkrx output, rising
    phase_delay: float              # s, pad to the phase buffer input
    clkbuf_delay: float             # s, phase buffer input to output
    clkrx_cin: float                # F

    @property
    def mid_code(self):
        return 1 << (self.trim_bits - 1)

    @property
    def offset(self):
        """Threshold at the mid code, V at inp against vref."""
        return self.thresholds[1][1]

    @property
    def trim_step(self):
        (low, v_low), _, (high, v_high) = self.thresholds
        return (v_low - v_high) / (high - low)

    @property
    def gate_tau(self):
        """Time constant of the series gate pole, fitted over 0.3 to 3 GHz."""
        band = (self.sampler_frequency >= 0.3e9) & (self.sampler_frequency <= 3e9)
        omega = 2 * np.pi * self.sampler_frequency[band]
        return float(np.median((1 / self.sampler_gate[band] - 1).imag / omega))

    def sampler_load(self, f):
        return interpolate(self.sampler_frequency, self.sampler_admittance, f, zero_dc=True)

    def gate_transfer(self, f):
        return interpolate(self.sampler_frequency, self.sampler_gate, f)


def interpolate(frequency, values, f, zero_dc=False):
    """Complex values on log frequency, held flat outside the table.

    A capacitive admittance goes to zero at DC rather than to its first point.
    """
    f = np.asarray(f, dtype=float)
    x = np.log10(np.maximum(f, frequency[0]))
    out = np.interp(x, np.log10(frequency), values.real) + 1j * np.interp(x, np.log10(frequency), values.imag)
    if zero_dc:
        below = f < frequency[0]
        out[below] = values[0] * f[below] / frequency[0]
    return out


def aperture(blocks):
    """Centre and sigma of the comparator's own aperture behind the gate.

    The decision weighs the input over s with the density of U - E, where U
    is the comparator's Gaussian aperture and E the exponential delay of the
    gate pole. The step times put the shares of that density at 20, 50 and
    80 %. The 20 ps step edge is taken out in quadrature.
    """
    tau = blocks.gate_tau
    lags = np.array(blocks.step_lags)
    cumulative = 1.0 - np.array(APERTURE_SHARES)

    def percentiles(centre, sigma):
        k = tau / sigma
        return -scipy.stats.exponnorm.ppf(1.0 - cumulative, k, loc=-centre, scale=sigma)

    def residual(x):
        return (percentiles(x[0] * 1e-12, x[1] * 1e-12) - lags) * 1e12

    fit = scipy.optimize.least_squares(residual, [lags[1] * 1e12 + tau * 0.7e12, 10.0],
                                       bounds=([-1e4, 0.5], [1e4, 500.0]))
    centre, sigma = fit.x[0] * 1e-12, fit.x[1] * 1e-12
    sigma = math.sqrt(max(sigma**2 - STEP_EDGE**2 / 12, (0.5e-12)**2))
    return centre, sigma, float(np.max(np.abs(fit.fun))) * 1e-12


def noise_sigma(blocks, aperture_sigma):
    """Sigma of one decision: the gate noise density through the Gaussian aperture."""
    f = blocks.noise_frequency
    weight = np.exp(-(2 * np.pi * f * aperture_sigma)**2)
    return float(np.sqrt(np.trapezoid(blocks.noise_density**2 * weight, f)))


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def read_driver(run, vdd):
    run = Path(run)
    figures = parse_figures((run / "driver.log").read_text(),
                            ["driver_pad_rise_ps", "driver_pad_fall_ps", "driver_deck_done"], "driver.sp")
    table = read_table(run / "driver_ac.txt", 5)
    return Driver(vdd=vdd, driver_frequency=table[:, 0],
                  driver_admittance=0.5 * ((table[:, 1] + 1j * table[:, 2]) + (table[:, 3] + 1j * table[:, 4])),
                  driver_pad_edge=0.5e-12 * (figures["driver_pad_rise_ps"] + figures["driver_pad_fall_ps"]))


def read_blocks(run, corner, vdd, bits, codes):
    run = Path(run)
    driver = read_driver(run, vdd)

    parse_figures((run / "sampler_ac.log").read_text(), ["sampler_small_done"], "sampler_ac.sp")
    low = read_table(run / "sampler_ac_low.txt", 5)
    high = read_table(run / "sampler_ac_high.txt", 5)
    if not np.array_equal(low[:, 0], high[:, 0]):
        raise BlockError("the two sampler AC tables have different frequencies")
    noise = read_table(run / "sampler_noise.txt", 2)

    shares = range(len(APERTURE_SHARES))
    required = [("sampler_threshold_mv", c) for c in codes]
    required += [("sampler_step_ps", k) for k in shares] + [("sampler_step_at_ps", k) for k in shares]
    sampler = parse_figures((run / "sampler.log").read_text(), required + ["sampler_deck_done"], "sampler.sp")

    # A search that ends at the edge of its window found nothing.
    for code in codes:
        if abs(sampler[("sampler_threshold_mv", code)]) > THRESHOLD_WINDOW_MV - 1:
            raise BlockError(f"the threshold of code {code} lies outside the search window")
    for k in shares:
        if not STEP_WINDOW_PS[0] + 2 < sampler[("sampler_step_at_ps", k)] < STEP_WINDOW_PS[1] - 2:
            raise BlockError(f"the aperture search for share {APERTURE_SHARES[k]} ended at its window's edge")

    clock = parse_figures((run / "clock.log").read_text(),
                          ["clkrx_delay_ps", "phase_delay_ps", "clkbuf_delay_ps", "clkrx_cin_ff",
                           "clock_deck_done"], "clock.sp")

    return Blocks(
        vdd=vdd,
        driver_frequency=driver.driver_frequency,
        driver_admittance=driver.driver_admittance,
        driver_pad_edge=driver.driver_pad_edge,
        corner=corner,
        trim_bits=bits,
        sampler_frequency=low[:, 0],
        sampler_admittance=0.5 * ((low[:, 1] + 1j * low[:, 2]) + (high[:, 1] + 1j * high[:, 2])),
        sampler_gate=low[:, 3] + 1j * low[:, 4],
        noise_frequency=noise[:, 0],
        noise_density=noise[:, 1],
        thresholds=tuple((c, sampler[("sampler_threshold_mv", c)] * 1e-3) for c in codes),
        step_lags=tuple(sampler[("sampler_step_ps", k)] * 1e-12 for k in range(len(APERTURE_SHARES))),
        clkrx_delay=clock["clkrx_delay_ps"] * 1e-12,
        phase_delay=clock["phase_delay_ps"] * 1e-12,
        clkbuf_delay=clock["clkbuf_delay_ps"] * 1e-12,
        clkrx_cin=clock["clkrx_cin_ff"] * 1e-15,
    )


def read_folder(run, corner, vdd):
    """Figures of an earlier run, with the trim width and codes from its includes."""
    run = Path(run)
    path = run / "sampler_dut.spice"
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    codes, bits = {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == ".param" and fields[1].startswith("code_"):
            codes[fields[1]] = int(fields[3])
        elif fields and fields[0] == "Xdut":
            bits = sum(1 for f in fields if re.fullmatch(r"t\d+", f))
    if bits is None or set(codes) != {"code_low", "code_mid", "code_high"}:
        raise BlockError(f"{path} does not name the sampler and its codes")
    return read_blocks(run, corner, vdd, bits, (codes["code_low"], codes["code_mid"], codes["code_high"]))


def simulate(run, header, netlist, corner, vdd, pad_edge_of):
    """Run the four decks in run and read their figures.

    The clock deck's pad edge comes from pad_edge_of(driver), once the
    driver deck has run.
    """
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BlockError(f"{path} is missing")
    bits = trim_width(Path(netlist).read_text())
    write_includes(run, header, netlist, bits, 0.0)
    run_deck(run, "driver")
    edge = pad_edge_of(read_driver(run, vdd))
    codes = write_includes(run, header, netlist, bits, edge)
    for name in DECK_NAMES[1:]:
        run_deck(run, name)
    return read_blocks(run, corner, vdd, bits, codes)


def figures(blocks):
    """Block figures as (name, value) in print units."""
    centre, sigma, misfit = aperture(blocks)
    return [
        ("trim_bits", blocks.trim_bits),
        ("driver_rout_ohm", blocks.driver_resistance),
        ("driver_cout_ff", float(blocks.driver_admittance[np.searchsorted(blocks.driver_frequency, 1e9)].imag
                                 / (2 * np.pi * 1e9) * 1e15)),
        ("driver_pad_edge_ps", blocks.driver_pad_edge * 1e12),
        ("sampler_cin_ff", float(blocks.sampler_admittance[0].imag / (2 * np.pi * blocks.sampler_frequency[0]) * 1e15)),
        ("sampler_gate_tau_ps", blocks.gate_tau * 1e12),
        ("sampler_aperture_centre_ps", centre * 1e12),
        ("sampler_aperture_sigma_ps", sigma * 1e12),
        ("sampler_aperture_misfit_ps", misfit * 1e12),
        ("sampler_noise_uv", noise_sigma(blocks, sigma) * 1e6),
        ("sampler_offset_mv", blocks.offset * 1e3),
        ("sampler_trim_step_mv", blocks.trim_step * 1e3),
        ("clkrx_delay_ps", blocks.clkrx_delay * 1e12),
        ("clock_phase_delay_ps", blocks.phase_delay * 1e12),
        ("clkbuf_delay_ps", blocks.clkbuf_delay * 1e12),
        ("clkrx_cin_ff", blocks.clkrx_cin * 1e15),
    ]
