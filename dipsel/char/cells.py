import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dipsel.limits.toml"

# GRIDS, IN NS AND PF
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.0025, 0.01, 0.04, 0.16)  # drive 1; a cell of drive N takes N times these
PULSE_LOADS = (0.0005, 0.0025, 0.01, 0.02, 0.03)  # a pulse generator's own, the last being its max_capacitance
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    """A clocked cell as the characteriser sees it. For a latch, clock is the enable; a pulse
    generator has no data pin."""
    name: str
    kind: str
    data: str | None
    clock: str
    output: str
    drive: int = 1

    @property
    def loads(self):
        grid = PULSE_LOADS if self.kind == "pulse" else LOADS
        return tuple(load * self.drive for load in grid)

    @property
    def inputs(self):
        return tuple(pin for pin in (self.data, self.clock) if pin is not None)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


CELLS = {cell.name: cell for cell in (
    Cell("dipsel__plat_1", "latch", data="D", clock="PULSE", output="Q"),
    Cell("dipsel__dplat_1", "latch", data="D", clock="PULSE", output="Q"),
    Cell("sky130_fd_sc_hd__dlxtp_1", "latch", data="D", clock="GATE", output="Q"),
    Cell("sky130_fd_sc_hd__dfxtp_1", "flop", data="D", clock="CLK", output="Q"),
    Cell("dipsel__pgen_1", "pulse", data=None, clock="CLK", output="PULSE"),
)}

# RATED LOAD OF A PULSE GENERATOR
# The minimum CLK phases are found with these latches and the wire on PULSE. Each latch has its data
# pin at VGND and RATED_OUTPUT on its output. The write margin is taken against every latch kind in
# RATED_LATCHES, and the slowest binds.
RATED_LOAD_CELL = "dipsel__dplat_1"
RATED_LATCHES = ("dipsel__plat_1", "dipsel__dplat_1")
RATED_LOAD_COUNT = 4
RATED_WIRE = 0.01       # pF, lumped at PULSE
RATED_OUTPUT = 0.001    # pF


def corners(path=LIMITS):
    """The specification's corners, read from the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise CellError("limits file %s does not exist" % path)
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError("limits file %s cannot be read: %s" % (path, error)) from None
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CellError("limits file %s has a corner without name, process, vdd or temp: %r (%s)"
                            % (path, entry, error)) from None
        found[corner.name] = corner
    if not found:
        raise CellError("limits file %s names no corner" % path)
    return found


def cell(name):
    try:
        return CELLS[name]
    except KeyError:
        raise CellError("no characterisation entry for cell %s" % name) from None
