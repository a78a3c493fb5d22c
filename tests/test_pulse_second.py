from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import pytest

from dipsel.char.ngspice import MODELS, model_header, run_deck
from dipsel.char.waves import ramp_time
from dipsel.pulse import bench
from dipsel.tech.layers import pdk_path
from dipsel.views import libparse

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELL = "dipsel__pgen_1"
EXTRACTED = ROOT / "build" / "extracted" / "dipsel__pgen_1.spice"
LIBERTY = ROOT / "lib" / "dipsel__tt_025C_1v80.lib"
EXTRACT = "signoff extract signoff/dipsel.toml dipsel__pgen_1"
PORTS = ["CLK", "VGND", "VNB", "VPB", "VPWR", "PULSE"]
NAMES = ["width", "rise_delay", "fall_delay", "peak"]

CORNER, SECTION, TEMPERATURE, VDD = "tt_025C_1v80", "tt", 25, 1.8
SLEW, LOAD = 0.04, 0.01  # ns and pF, a grid point of the arc tables
AGREE = 0.05             # share of the reference value

NS = 1e-9
PF = 1e-12
PJ = 1e-12


def netlist():
    if not EXTRACTED.is_file():
        pytest.fail("%s does not exist; run %s" % (EXTRACTED, EXTRACT))
    return EXTRACTED


def agrees(measured, reference):
    return abs(measured - reference) <= AGREE * abs(reference)


def second_deck(path):
    return Template((CASES / "second_pulse.sp").read_text()).substitute(
        models=pdk_path(MODELS), section=SECTION, temperature=TEMPERATURE, netlist=path, vdd=VDD,
        clock_ramp="%.6g" % ramp_time(SLEW * NS), load="%.6g" % (LOAD * PF))


def bench_run(path, folder):
    """Width and arcs by the pulse bench's own deck and measurement, into the same lumped load."""
    header = folder / "header.spice"
    header.write_text("* %s\n%s\n" % (CORNER, "\n".join(model_header(SECTION, TEMPERATURE))))
    setting = bench.Setting(CORNER, SECTION, VDD, TEMPERATURE, folder, header, path)
    case = bench.arc_case(SLEW * NS, LOAD * PF, VDD)
    text = bench.deck("Pulse bench run for the second simulation", setting, bench.read_subcircuit(path, CELL),
                      None, [case])
    waves = bench.simulate(folder / "arc", text, bench.vectors([case]), "ngspice")
    time, clock, pulse = waves["time"], waves["v(clk_arc)"], waves["v(pulse_arc)"]
    return (bench.measure_pulse(time, pulse, VDD, case.start, case.stop),
            bench.arc_values(time, clock, pulse, VDD, case.start, case.stop))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    path = netlist()
    with ThreadPoolExecutor(2) as pool:
        yield {"netlist": path,
               "second": pool.submit(run_deck, second_deck(path), tmp_path_factory.mktemp("second"), NAMES),
               "bench": pool.submit(bench_run, path, tmp_path_factory.mktemp("bench"))}


# CHECKS

def test_netlist_ports_in_the_order_of_the_deck():
    assert bench.read_subcircuit(netlist(), CELL).ports == PORTS


def test_width_against_the_bench(runs):
    path = runs["netlist"]
    second = runs["second"].result()
    pulse, arcs = runs["bench"].result()

    assert second["peak"] > 0.9 * VDD, second
    assert agrees(pulse.width, second["width"]), \
        "%s: the bench measures %.4g ns, the deck %.4g ns" % (path, pulse.width / NS, second["width"] / NS)
    assert agrees(arcs["cell_rise"], second["rise_delay"]), (arcs, second)
    assert agrees(arcs["cell_fall"], second["fall_delay"]), (arcs, second)


def test_width_against_the_liberty(runs):
    second = runs["second"].result()
    arcs = bench.read_liberty(LIBERTY, CELL, VDD, TEMPERATURE, SLEW, LOAD).arcs
    width = arcs["cell_fall"] - arcs["cell_rise"]

    assert agrees(second["width"], width), \
        "the deck measures %.4g ns, cell_fall minus cell_rise at %g ns and %g pF is %.4g ns" % (
            second["width"] / NS, SLEW, LOAD, width / NS)


@pytest.mark.parametrize("measured, found", [
    (1.0499, True),
    (1.0501, False),
    (0.9501, True),
    (0.9499, False),
    (2.0, False),
    (0.5, False),
    (-1.0, False),   # rise and fall delays swapped
])
def test_agreement_just_inside_and_outside_the_limit(measured, found):
    assert agrees(measured * 0.6 * NS, 0.6 * NS) is found


# CLK CHARGE AND ENERGY
# The pulse generator's pins and power are not simulated again by signoff, which judges the cell through
# the pulse bench, so a second deck checks them at the first slew and the last load.
POWER_SLEW, POWER_LOAD = 0.01, 0.03
POWER_NAMES = ["vpwr_rise", "vpb_rise", "clk_rise", "vpwr_fall", "vpb_fall", "clk_fall", "peak", "after"]
POWER_AGREE = 0.05


def power_deck(path):
    return Template((CASES / "second_pulse_power.sp").read_text()).substitute(
        models=pdk_path(MODELS), section=SECTION, temperature=TEMPERATURE, netlist=path, vdd=VDD,
        clock_ramp="%.6g" % ramp_time(POWER_SLEW * NS), load="%.6g" % (POWER_LOAD * PF))


def liberty_power(path=LIBERTY):
    """CLK capacitances and the energy of a rising and a falling CLK edge from the Liberty, in F and J."""
    library = libparse.parse(path)
    cell = library.one("cell", CELL)
    clock, pulse = cell.one("pin", "CLK"), cell.one("pin", "PULSE")
    clock_power = clock.one("internal_power")
    [pulse_power] = [group for group in pulse.find("internal_power") if group.attributes.get("related_pin") == "CLK"]

    def at(table, two):
        values = table.floats("values")
        slews = table.floats("index_1")[0]
        row = slews.index(POWER_SLEW)
        if not two:
            return values[0][row]
        column = table.floats("index_2")[0].index(POWER_LOAD)
        return values[row][column]

    rising = (at(pulse_power.one("rise_power"), True) + at(pulse_power.one("fall_power"), True)
              + at(clock_power.one("rise_power"), False)) * PJ
    falling = at(clock_power.one("fall_power"), False) * PJ
    return (float(clock.attributes["rise_capacitance"]) * PF, float(clock.attributes["fall_capacitance"]) * PF,
            rising, falling)


def power_faults(measures, figures, vdd=VDD, load=POWER_LOAD * PF):
    """Differences over POWER_AGREE between the deck and the Liberty. A source's current is positive into
    its plus node, so the charge it gives is the negative integral. The rising window's supply energy less
    the load's C V2 is the Liberty's energy of one pulse, and leakage over a window is below 1e-19 J."""
    rise_capacitance, fall_capacitance, rising, falling = figures
    found = {
        "CLK rise capacitance": (-measures["clk_rise"] / vdd, rise_capacitance),
        "CLK fall capacitance": (measures["clk_fall"] / vdd, fall_capacitance),
        "energy of a pulse": (-vdd * (measures["vpwr_rise"] + measures["vpb_rise"]) - load * vdd ** 2, rising),
        "energy of a falling CLK": (-vdd * (measures["vpwr_fall"] + measures["vpb_fall"]), falling),
    }
    return ["%s: the deck gives %.4g, the Liberty %.4g" % (name, deck_value, table_value)
            for name, (deck_value, table_value) in found.items() if not agrees(deck_value, table_value)]


@pytest.fixture(scope="module")
def power(tmp_path_factory):
    return run_deck(power_deck(netlist()), tmp_path_factory.mktemp("power"), POWER_NAMES)


def test_clock_charge_and_energy_against_the_liberty(power):
    assert power["peak"] > 0.9 * VDD and power["after"] < 0.1 * VDD, power
    assert power_faults(power, liberty_power()) == []


@pytest.mark.parametrize("index, factor, name", [
    (0, 2.0, "CLK rise capacitance"), (1, 0.5, "CLK fall capacitance"),
    (2, 2.0, "energy of a pulse"), (3, 0.5, "energy of a falling CLK"),
])
def test_power_check_catches_a_factor_of_two(power, index, factor, name):
    figures = list(liberty_power())
    figures[index] *= factor
    assert [fault.split(":")[0] for fault in power_faults(power, figures)] == [name]


def test_power_check_catches_the_load_left_in(power):
    figures = list(liberty_power())
    figures[2] += POWER_LOAD * PF * VDD ** 2
    assert [fault.split(":")[0] for fault in power_faults(power, figures)] == ["energy of a pulse"]
