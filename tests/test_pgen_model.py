import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dipsel.char.cells import RATED_LOAD_CELL, RATED_LOAD_COUNT, RATED_WIRE
from dipsel.char.ngspice import model_header
from dipsel.char.waves import DELAY_LEVEL, MeasureError, Wave, crossing
from dipsel.pulse import bench

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "verilog" / "dipsel__pgen_1.v"
EXTRACTED = ROOT / "build" / "extracted"

NS = 1e-9
PS = 1e-12
FF = 1e-15
SLEW = 0.01 * NS          # CLK edges, the first slew of the min_pulse_width tables
LEAD = 1.0 * NS           # CLK low before the first rising edge
TAIL = 3.0 * NS           # CLK high after the last rising edge

CORNERS = {"tt_025C_1v80": ("tt", 1.8, 25), "ss_100C_1v60": ("ss", 1.6, 100)}

# High and low CLK phases in ps. At tt the low phases of 600 to 800 ps and 560 ps are legal and shorter
# than the model's pulse width. At ss the phases sit at the Liberty's minima, rounded up to 1 ps.
TT_PHASES = [(2000, 2000), (2000, 600), (2000, 700), (2000, 800), (900, 2000), (880, 560), (2000, 2000)]


def minima(corner):
    """Shortest high and low CLK phases at the first CLK slew of the committed Liberty, in ps."""
    process, vdd, temperature = CORNERS[corner]
    found = bench.read_liberty(ROOT / "lib" / ("dipsel__%s.lib" % corner), "dipsel__pgen_1", vdd, temperature,
                               0.04, 0.01)
    return found.high[0] / PS, found.low[0] / PS


def phases(corner):
    high, low = minima(corner)
    if corner == "tt_025C_1v80":
        chosen = TT_PHASES
    else:
        high, low = math.ceil(high), math.ceil(low)
        chosen = [(3000, 3000), (3000, low), (3000, low + 2), (high, 3000), (high, low), (3000, 3000)]
    short = [pair for pair in chosen if pair[0] < high or pair[1] < low]
    if short:
        pytest.fail("phases %s are under the %s Liberty's minima of %.1f and %.1f ps" % (short, corner, high, low))
    return chosen


def rising_edges(sequence):
    """50% times of the rising CLK edges, in s: one before each pair of phases and one after the last."""
    edges = [LEAD]
    for high, low in sequence:
        edges.append(edges[-1] + (high + low) * PS)
    return edges


# TRANSISTORS

def spice_pulses(folder, corner, sequence):
    """Whether the extracted pgen_1, into four extracted dplat_1 and 10 fF, takes PULSE through VPWR/2 after
    each rising CLK edge and before the next."""
    process, vdd, temperature = CORNERS[corner]
    netlists = [EXTRACTED / "dipsel__pgen_1.spice", EXTRACTED / ("%s.spice" % RATED_LOAD_CELL)]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        pytest.fail("%s missing; run make extract" % ", ".join(missing))
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("\n".join(model_header(process, temperature)) + "\n")
    setting = bench.Setting(corner, process, vdd, temperature, folder, header, netlists[0])

    edges = rising_edges(sequence)
    clock = Wave(vdd)
    for rising, (high, low) in zip(edges, sequence + [(None, None)]):
        clock.edge(rising, SLEW, True)
        if high is not None:
            clock.edge(rising + high * PS, SLEW, False)
    stop = edges[-1] + TAIL
    case = bench.Case("sequence", "CLK phases of the model test", clock, 0.0, stop, None)
    rated = bench.RatedLoad(bench.find_subcircuit(RATED_LOAD_CELL, netlists[1:]), "PULSE", RATED_LOAD_COUNT,
                            RATED_WIRE * 1e-12)
    cell = bench.read_subcircuit(netlists[0], "dipsel__pgen_1")
    text = bench.deck("CLK phases of pgen_1 at %s" % corner, setting, cell, rated, [case])
    waves = bench.simulate(folder, text, bench.vectors([case]), "ngspice")

    made = []
    for rising, following in zip(edges, edges[1:] + [stop]):
        try:
            crossing(waves["time"], waves["v(pulse_sequence)"], DELAY_LEVEL * vdd, True, rising, following)
            made.append(True)
        except MeasureError:
            made.append(False)
    return made


# MODEL

TESTBENCH = """`timescale 1ns / 1ps
module bench;
    reg CLK = 0;
    wire PULSE;
    dipsel__pgen_1 dut (PULSE, CLK);
    initial begin
        $monitor("%%0t %%b", $realtime, PULSE);
%s
        #%.3f $finish;
    end
endmodule
"""


def model_changes(folder, sequence):
    """(time in s, level) of each change of PULSE in Icarus, with the specify delays of the committed model."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog is not installed, so the model cannot be simulated")
    steps = ["        #%.3f CLK = 1;" % (LEAD / NS)]
    for high, low in sequence:
        steps += ["        #%.3f CLK = 0;" % (high / 1000), "        #%.3f CLK = 1;" % (low / 1000)]
    (folder / "bench.v").write_text(TESTBENCH % ("\n".join(steps), TAIL / NS))
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(folder / "bench.vvp"), str(folder / "bench.v"),
                    str(MODEL)], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], check=True, capture_output=True, text=True)
    changes = []
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\d+) ([01xz])", line.strip())
        if match:
            changes.append((int(match.group(1)) * PS, match.group(2)))
    return changes


def model_pulses(changes, edges, stop):
    """Whether PULSE rises after each rising CLK edge and before the next."""
    return [any(level == "1" and rising < time < following for time, level in changes)
            for rising, following in zip(edges, edges[1:] + [stop])]


def specify_delays():
    match = re.search(r"\(posedge CLK => \(PULSE : CLK\)\) = \(([0-9.]+), ([0-9.]+)\);", MODEL.read_text())
    if not match:
        pytest.fail("%s has no specify path from CLK to PULSE" % MODEL)
    return float(match.group(1)) * NS, float(match.group(2)) * NS


# COMPARISON

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_model_pulses_on_every_edge_that_the_transistors_pulse_on(corner, tmp_path):
    sequence = phases(corner)
    edges = rising_edges(sequence)

    spice = spice_pulses(tmp_path / "spice", corner, sequence)
    model = model_pulses(model_changes(tmp_path, sequence), edges, edges[-1] + TAIL)

    assert all(spice), "ngspice made no pulse after edges %s" % [index for index, made in enumerate(spice)
                                                                  if not made]
    assert [index for index, (one, other) in enumerate(zip(spice, model)) if one != other] == []


def test_model_edges_sit_at_the_specify_delays_after_every_legal_phase(tmp_path):
    sequence = phases("tt_025C_1v80")
    edges = rising_edges(sequence)
    rise, fall = specify_delays()

    # before the first rising edge PULSE only settles from x to 0
    changes = [(time, level) for time, level in model_changes(tmp_path, sequence) if time > LEAD]

    expected = [(round((edge + delay) / PS), level) for edge in edges for delay, level in ((rise, "1"), (fall, "0"))]
    assert [(round(time / PS), level) for time, level in changes] == expected
