import ctypes
import math
import os
import re
import subprocess
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_short, c_void_p
from pathlib import Path

import numpy

from dipsel.tech.layers import LayerMapError, pdk_path

LIBRARY = "libngspice.so.0"
MODELS = "libs.tech/combined/sky130.lib.spice"

# Any line that matches fails the command that printed it.
PROBLEM = re.compile(r"error|warning|fatal|singular|too small|failed|not positive|could not find|"
                     r"aborted|no convergence|timestep", re.I)

# BSIM4's parameter check prints this for some kit bins at ss on every transient. It is a
# note about a model parameter, not a convergence or binning failure, so it alone is let through.
HARMLESS = (
    re.compile(r"^Warning: Eta0 = -?[0-9.eE+-]+ is negative\.$"),
)


# libngspice copies each command into a 1024-byte buffer with strncpy, so a longer command is cut
# without a terminating zero and runs with whatever follows it in memory. Such a command is refused.
COMMAND_LIMIT = 1023

# The wall-clock limit only stops a hung batch run; reaching it fails the run.
BATCH_TIMEOUT = 600
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


class VectorInfo(Structure):
    _fields_ = [
        ("v_name", c_char_p),
        ("v_type", c_int),
        ("v_flags", c_short),
        ("v_realdata", POINTER(c_double)),
        ("v_compdata", c_void_p),
        ("v_length", c_int),
    ]


SEND_CHAR = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
SEND_STAT = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
CONTROLLED_EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
BACKGROUND = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)


def problems(lines):
    """Lines of ngspice output that must fail a run."""
    found = []
    for line in lines:
        text = re.sub(r"^(stdout|stderr)\s?", "", line).strip()
        if PROBLEM.search(text) and not any(pattern.match(text) for pattern in HARMLESS):
            found.append(text)
    return found


def model_header(process, temperature):
    try:
        models = pdk_path(MODELS)
    except LayerMapError as error:
        raise SimulationError(str(error)) from None
    if not models.is_file():
        raise SimulationError("model library %s does not exist" % models)
    return [".lib %s %s" % (models, process), ".temp %g" % temperature]


class Session:
    """One libngspice instance in this process: one circuit loaded at a time, commands run in the
    foreground, and every printed problem raised as a SimulationError."""

    def __init__(self, library=LIBRARY):
        os.environ["OMP_NUM_THREADS"] = "1"
        try:
            self.library = ctypes.CDLL(library)
        except OSError as error:
            raise SimulationError("cannot load %s: %s" % (library, error)) from None
        self.library.ngSpice_Command.argtypes = [c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [c_char_p]
        self.library.ngGet_Vec_Info.restype = POINTER(VectorInfo)
        self.library.ngSpice_Circ.argtypes = [POINTER(c_char_p)]
        self.output = []
        self.exited = None

        # the callbacks must live as long as the library holds them
        self.callbacks = (SEND_CHAR(self._char), SEND_STAT(self._stat),
                          CONTROLLED_EXIT(self._exit), BACKGROUND(self._background))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                  None, None, self.callbacks[3], None)
        self.command("set ngbehavior=hsa")
        self.command("set num_threads=1")

    def _char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _background(self, running, ident, user):
        return 0

    def _check(self, what, start):
        found = problems(self.output[start:])
        if self.exited is not None:
            found.append("ngspice asked to exit with status %d" % self.exited)
        if found:
            raise SimulationError("%s: %s" % (what, "; ".join(dict.fromkeys(found))))

    def load(self, lines):
        start = len(self.output)
        encoded = [line.encode() for line in lines] + [None]
        array = (c_char_p * len(encoded))(*encoded)
        if self.library.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the circuit")
        self._check("loading the circuit", start)
        if not any("circuit" in line.lower() for line in self.output[start:]):
            raise SimulationError("ngspice printed nothing about the circuit it loaded")

    def command(self, text):
        if len(text.encode()) > COMMAND_LIMIT:
            raise SimulationError("a command of %d characters is longer than ngspice's %d: '%s...'"
                                  % (len(text.encode()), COMMAND_LIMIT, text[:60]))
        start = len(self.output)
        if self.library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError("ngspice refused '%s'" % text)
        self._check("'%s'" % text, start)

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError("ngspice has no vector %s" % name)
        info = pointer.contents
        if not info.v_realdata or info.v_length < 2:
            raise SimulationError("vector %s holds no real data" % name)
        # the library reuses one struct for every call, so copy at once
        return numpy.ctypeslib.as_array(info.v_realdata, (info.v_length,)).copy()

    def transient(self, stop, names, step_max=5e-12):
        self.command("tran %g %g 0 %g" % (step_max / 5, stop, step_max))
        waves = {"time": self.vector("time")}
        for name in names:
            waves[name] = self.vector(name)
        self.command("destroy all")
        return waves



def run_deck(text, folder, names, program="ngspice"):
    """Run a deck in ngspice's batch mode in folder and return the values it prints as "name = number"
    for each of names. Any problem line, a non-zero exit, or a value that is missing, printed twice
    or not a finite number fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    where = folder / "deck.sp"
    try:
        done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=BATCH_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError("ngspice in %s did not finish within %d s" % (folder, BATCH_TIMEOUT)) from None
    except OSError as error:
        raise SimulationError("ngspice could not be started: %s" % error) from None
    (folder / "deck.out").write_text(done.stdout)

    found = problems(done.stdout.splitlines())
    if done.returncode != 0:
        found.append("ngspice exited with status %d" % done.returncode)
    if found:
        raise SimulationError("%s: %s" % (where, "; ".join(dict.fromkeys(found))))

    values = {}
    for line in done.stdout.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in values:
            raise SimulationError("%s printed %s twice" % (where, name))
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise SimulationError("%s printed '%s', which is no number" % (where, line.strip())) from None
        if not math.isfinite(values[name]):
            raise SimulationError("%s printed '%s'" % (where, line.strip()))
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("%s printed no value for %s" % (where, ", ".join(missing)))
    return values


def batch(lines, folder, names, program="ngspice"):
    """An operating point of the deck in lines, in a batch ngspice of its own, with names printed after it."""
    deck = lines[:-1] if lines and lines[-1].lower() == ".end" else list(lines)
    deck += [".control", "op"] + ["print %s" % name for name in names] + [".endc", ".end"]
    return run_deck("\n".join(deck) + "\n", folder, names, program)
