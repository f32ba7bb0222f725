# ---------------------------------------------------------------------------
# deckrun.py    block decks in plain ngspice with chosen cells
# ---------------------------------------------------------------------------

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "blocks"
CELLS = ROOT / "spice"
STANDINS = Path(__file__).resolve().parent / "cases" / "decks"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# Typical corner, written as the single includes so that the 12 s of the
# kit's .lib call is avoided.
TT_INCLUDES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
TT_PARAMS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
             "process_mc_factor=1", "mismatch_factor=1"]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"\berror\b|could not find|unknown subckt|no such vector|"
                   r"undefined|not found|fatal|aborted", re.IGNORECASE)


class DeckError(AssertionError):
    pass


@dataclass
class DeckRun:
    returncode: int
    output: str
    figures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    @property
    def failed(self):
        return self.returncode != 0 or bool(self.errors) or not self.figures

    def figure(self, name):
        """One printed figure of a clean run, or DeckError."""
        if self.failed:
            raise DeckError(f"deck failed (exit {self.returncode}): "
                            + "; ".join(self.errors[:5]))
        if name not in self.figures:
            raise DeckError(f"figure {name} was not printed")
        return self.figures[name]


def parse(output):
    figures, errors = {}, []
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif ERROR.search(line):
            errors.append(line.strip())
    return figures, errors


def header(vdd=1.8, temp=25):
    lines = [f".param {p}" for p in TT_PARAMS]
    lines += [f".include {COMBINED / name}" for name in TT_INCLUDES]
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return lines


def assemble(deck_text, cells, params=None, edit=None):
    """Title line of the deck, the corner header, global parameters for the
    stand-ins, the cell files, then the rest of the deck."""
    text = deck_text.replace("$ROOT", str(ROOT))
    if edit:
        text = edit(text)
    title, _, body = text.partition("\n")
    lines = [title] + header()
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += [f".include {Path(cell)}" for cell in cells]
    return "\n".join(lines) + "\n" + body


def run(deck, cells, folder, params=None, edit=None, timeout=600):
    """Run benches/blocks/<deck>.sp with the given cell files in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = (DECKS / f"{deck}.sp").read_text()
    (folder / "run.sp").write_text(assemble(source, cells, params, edit))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise DeckError(f"{deck} ran past {timeout} s") from exc
    output = done.stdout + "\n" + done.stderr
    (folder / "run.log").write_text(output)
    figures, errors = parse(output)
    return DeckRun(done.returncode, output, figures, errors)


def cell(name):
    return CELLS / f"{name}.spice"


def standin(name):
    return STANDINS / f"{name}.spice"


def swap_sampler_outputs(text):
    """Deck edit that connects the sampler's q and qb the wrong way round."""
    old = "t6 q qb vdd 0 rx_sampler"
    if text.count(old) != 1:
        raise DeckError("sampler instance not found")
    return text.replace(old, "t6 qb q vdd 0 rx_sampler")
