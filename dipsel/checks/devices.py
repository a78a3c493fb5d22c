import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from dipsel.tech.layers import LayerMapError, pdk_path

CELLS = Path(__file__).resolve().parents[2] / "cells"
MODELS = "libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
DEVICE = re.compile(r"sky130_fd_pr__\w+", re.I)
MOSFET = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")
RESULT = re.compile(r"^i\(vdev(\d+)\)\s*=\s*(\S+)\s*$")
INSTANCE = re.compile(r"\bxdev(\d+)\b")
PROBLEM_STARTS = ("Fatal", "Error", "error:")
NO_MODEL = "could not find a valid modelname"

# A device biased fully on that draws less than this has a broken model bin, not a weak device.
MIN_ON_CURRENT = 1e-7

# The wall-clock limit only stops a hung run; reaching it fails every size at that corner.
TIMEOUT = 600


class DeviceCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    voltage: float
    temperature: float


CORNERS = (
    Corner("tt", "tt", 1.8, 25),
    Corner("ss", "ss", 1.6, 100),
    Corner("ff", "ff", 1.95, -40),
)


@dataclass
class Result:
    where: str
    current: float | None = None
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return self.current is not None and not self.problems


# CDL READING

def logical_lines(path):
    """(line number, text) with '+' continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise DeviceCheckError("%s:%d: continuation line with nothing before it" % (path, number))
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))
    return joined


def read_device(text, where):
    """(model, w, l) of a kit MOSFET instance line, or None for a line naming no kit device."""
    if not DEVICE.search(text):
        return None

    words = re.sub(r"\s*=\s*", "=", text).split()
    nodes = [word for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    if not words[0].upper().startswith("X") or len(nodes) != 6 or not DEVICE.fullmatch(nodes[-1]):
        raise DeviceCheckError("%s: '%s' is not 'X<name> d g s b sky130_fd_pr__<device> w=<um> l=<um>'"
                               % (where, text))
    model = nodes[-1].lower()
    if not MOSFET.match(model):
        raise DeviceCheckError("%s: %s is not a MOSFET that this check can bias" % (where, model))

    size = [model]
    for key in ("w", "l"):
        if key not in values:
            raise DeviceCheckError("%s: %s instance has no %s" % (where, model, key))
        try:
            value = float(values[key])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise DeviceCheckError("%s: %s=%s is not a length in um" % (where, key, values[key]))
        size.append(round(value, 6))
    return tuple(size)


def read_sizes(paths):
    """{(model, w, l): first place it is used} over all CDL files."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise DeviceCheckError("no CDL file to check")
    sizes = {}
    for path in paths:
        if not path.is_file():
            raise DeviceCheckError("CDL file %s does not exist" % path)
        for number, text in logical_lines(path):
            where = "%s:%d" % (path, number)
            size = read_device(text, where)
            if size:
                sizes.setdefault(size, where)
    if not sizes:
        raise DeviceCheckError("no sky130_fd_pr device in %s" % ", ".join(str(path) for path in paths))
    return sizes


# DECK

def deck(sizes, corner, models):
    lines = [
        "* dipsel device bins, corner %s" % corner.name,
        ".lib %s %s" % (models, corner.process),
        ".temp %g" % corner.temperature,
        "vdd vdd 0 %g" % corner.voltage,
    ]

    # Each device is fully on, with its supply-side terminal fed through a 0 V probe.
    for index, (model, width, length) in enumerate(sizes, 1):
        lines.append("vdev%d vdd feed%d 0" % (index, index))
        if MOSFET.match(model).group(1) == "n":
            terminals = "feed%d vdd 0 0" % index
        else:
            terminals = "0 0 feed%d vdd" % index
        lines.append("xdev%d %s %s w=%g l=%g" % (index, terminals, model, width, length))

    lines += [".control", "set num_threads=1", "op"]
    lines += ["print i(vdev%d)" % index for index in range(1, len(sizes) + 1)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUN

def run_corner(sizes, corner, models, ngspice, timeout):
    """ngspice output for one corner, plus any problem that belongs to the whole run."""
    with tempfile.TemporaryDirectory(prefix="dipsel_devices_%s_" % corner.name) as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck(sizes, corner, models))
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            done = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, errors="replace",
                                  timeout=timeout)
        except subprocess.TimeoutExpired:
            return "", "ngspice did not finish within %d s" % timeout
        except OSError as error:
            return "", "ngspice could not be started: %s" % error
    if done.returncode != 0:
        return done.stdout, "ngspice exited with status %d" % done.returncode
    return done.stdout, None


def read_output(output, count):
    """Currents by instance number, problems by instance number (0 for the whole run)."""
    lines = output.splitlines()
    currents = {}
    problems = {}
    for number, line in enumerate(lines):
        match = RESULT.match(line.strip())
        if match:
            try:
                currents[int(match.group(1))] = float(match.group(2))
            except ValueError:
                pass

        text = line.strip()
        if NO_MODEL not in text and not text.startswith(PROBLEM_STARTS):
            continue

        # ngspice names the failing instance on the line before or after the message.
        context = " ".join(lines[max(number - 1, 0):number + 2]).lower()
        owners = {int(found) for found in INSTANCE.findall(context) if 1 <= int(found) <= count} or {0}
        for owner in owners:
            problems.setdefault(owner, []).append(text)
    return currents, problems


def check_corner(sizes, corner, models, ngspice, timeout):
    output, failure = run_corner(list(sizes), corner, models, ngspice, timeout)
    currents, problems = read_output(output, len(sizes))
    if failure:
        problems.setdefault(0, []).append(failure)

    results = {}
    for index, ((model, width, length), where) in enumerate(sizes.items(), 1):
        result = Result(where)
        result.problems = problems.get(index, []) + problems.get(0, [])
        current = currents.get(index)
        if current is None or not math.isfinite(current):
            result.problems.append("no drain current in the ngspice output")
        elif current < MIN_ON_CURRENT:
            result.problems.append("on-current %.3g A is below %.0e A" % (current, MIN_ON_CURRENT))
        else:
            result.current = current
        results[(model, width, length, corner.name)] = result
    return results


def check(paths=None, corners=CORNERS, ngspice="ngspice", timeout=TIMEOUT):
    """{(model, w, l, corner): Result} for every device size that the CDL files use."""
    if paths is None:
        paths = sorted(CELLS.glob("*.cdl"))
    sizes = read_sizes(paths)
    try:
        models = pdk_path(MODELS)
    except LayerMapError as error:
        raise DeviceCheckError(str(error)) from None
    if not models.is_file():
        raise DeviceCheckError("model library %s does not exist" % models)

    program = shutil.which(ngspice)
    if program is None:
        return {(model, width, length, corner.name): Result(where, problems=["%s is not on PATH" % ngspice])
                for (model, width, length), where in sizes.items() for corner in corners}

    # One ngspice process per corner, all at once.
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = [pool.submit(check_corner, sizes, corner, models, program, timeout) for corner in corners]
        report = {}
        for job in jobs:
            report.update(job.result())
    return report


# REPORT

def report_text(report):
    lines = ["%-30s %7s %7s %-6s %11s  %s" % ("model", "w", "l", "corner", "current", "result")]
    for (model, width, length, corner), result in sorted(report.items()):
        current = "%.3e" % result.current if result.current is not None else "-"
        verdict = "pass" if result.passed else "FAIL " + "; ".join(result.problems)
        lines.append("%-30s %7.3f %7.3f %-6s %11s  %s" % (model, width, length, corner, current, verdict))
    failed = sum(not result.passed for result in report.values())
    lines.append("%d of %d device checks failed" % (failed, len(report)))
    return "\n".join(lines)


def main(arguments=None):
    paths = sys.argv[1:] if arguments is None else arguments
    try:
        report = check(paths or None)
    except DeviceCheckError as error:
        print("device check: %s" % error, file=sys.stderr)
        return 2
    print(report_text(report))
    return 0 if all(result.passed for result in report.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
