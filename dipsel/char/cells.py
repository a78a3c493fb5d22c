import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "dipsel.limits.toml"

# GRIDS, IN NS AND PF
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.0025, 0.01, 0.04, 0.16)  # drive 1; a cell of drive N takes N times these
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    """A sequential cell as the characteriser sees it. For a latch, clock is the enable."""
    name: str
    kind: str
    data: str
    clock: str
    output: str
    drive: int = 1

    @property
    def loads(self):
        return tuple(load * self.drive for load in LOADS)

    @property
    def inputs(self):
        return (self.data, self.clock)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


CELLS = {cell.name: cell for cell in (
    Cell("dipsel__plat_1", "latch", data="D", clock="PULSE", output="Q"),
    Cell("sky130_fd_sc_hd__dlxtp_1", "latch", data="D", clock="GATE", output="Q"),
    Cell("sky130_fd_sc_hd__dfxtp_1", "flop", data="D", clock="CLK", output="Q"),
)}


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
