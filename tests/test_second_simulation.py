import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

import pytest

from dipsel.char.ngspice import MODELS, SimulationError, run_deck
from dipsel.tech.layers import pdk_path
from dipsel.views import libparse
from dipsel.views.libparse import LibertyParseError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIBERTY = ROOT / "lib" / "dipsel__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "dipsel__plat_1.spice"
EXTRACT = "signoff extract signoff/dipsel.toml dipsel__plat_1"
FAKE_NGSPICE = str(CASES / "fake_ngspice")
CELL = "dipsel__plat_1"
SECTION = "tt"
DECKS = ("energy", "leakage", "capacitance", "setup", "hold")

NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9
FJ = 1e-15
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1nW"}

STORED_ZERO = "D&!PULSE&!Q"
OTHER_ZERO = "!D&!PULSE&!Q"


class SecondSimulationError(RuntimeError):
    pass


# LIBERTY FIGURES

@dataclass(frozen=True)
class Figures:
    vdd: float                # V
    temperature: float        # C
    ramp_share: float         # slew over the 0 to 100% time of a straight ramp
    slew: float               # s, fastest table slew
    load: float               # F, largest table load
    light_load: float         # F, smallest table load
    rise_energy: float        # J, PULSE to Q rise_power at slew and load
    fall_energy: float        # J, PULSE to Q fall_power at slew and load
    pulse_energy: float       # J, PULSE rise_power at slew
    leakage: dict             # W, by when
    d_capacitance: float      # F
    pulse_capacitance: float  # F
    clock_slew: float         # s, fastest PULSE slew of the constraint tables
    data_slew: float          # s, fastest D slew of the constraint tables
    setup: float              # s, setup_falling rise_constraint
    hold: float               # s, hold_falling rise_constraint


def number(group, key):
    try:
        return float(group.attributes[key])
    except (KeyError, ValueError):
        raise LibertyParseError("%s %s has no number %s" % (group.kind, group.names, key)) from None


def entry(table, first, second=None):
    """One value of a Liberty table at exactly these index values."""
    rows = table.floats("values")
    try:
        i = table.floats("index_1")[0].index(first)
        if second is None:
            return rows[0][i]
        return rows[i][table.floats("index_2")[0].index(second)]
    except (ValueError, IndexError):
        raise LibertyParseError("%s %s has no value at %g, %s" % (table.kind, table.names, first, second)) from None


def only(groups, what):
    if len(groups) != 1:
        raise LibertyParseError("%d groups of %s, expected one" % (len(groups), what))
    return groups[0]


def read_figures(path=LIBERTY):
    library = libparse.parse(path)
    for key, unit in UNITS.items():
        if library.attributes.get(key) != unit:
            raise LibertyParseError("%s: %s is %s, not %s" % (path, key, library.attributes.get(key), unit))
    if library.complex.get("capacitive_load_unit") != ["1", "pf"]:
        raise LibertyParseError("%s: capacitive_load_unit is not 1 pf" % path)
    # the decks place every edge by its midpoint
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall"):
        if number(library, key) != 50:
            raise LibertyParseError("%s: %s is not 50" % (path, key))

    cell = library.one("cell", CELL)
    d, pulse, q = (cell.one("pin", name) for name in ("D", "PULSE", "Q"))
    arc = only([group for group in q.find("internal_power") if group.attributes.get("related_pin") == "PULSE"],
               "Q internal_power related to PULSE")
    rise, fall = arc.one("rise_power"), arc.one("fall_power")
    slews, loads = rise.floats("index_1")[0], rise.floats("index_2")[0]
    slew, load, light_load = min(slews), max(loads), min(loads)

    constraints = {}
    for kind in ("setup_falling", "hold_falling"):
        timing = only([group for group in d.find("timing") if group.attributes.get("timing_type") == kind
                       and group.attributes.get("related_pin") == "PULSE"], "D timing %s" % kind)
        constraints[kind] = timing.one("rise_constraint")
    clock_slew = min(constraints["setup_falling"].floats("index_1")[0])
    data_slew = min(constraints["setup_falling"].floats("index_2")[0])

    return Figures(
        vdd=number(library, "nom_voltage"),
        temperature=number(library, "nom_temperature"),
        ramp_share=(number(library, "slew_upper_threshold_pct_rise")
                    - number(library, "slew_lower_threshold_pct_rise")) / 100,
        slew=slew * NS,
        load=load * PF,
        light_load=light_load * PF,
        rise_energy=entry(rise, slew, load) * PJ,
        fall_energy=entry(fall, slew, load) * PJ,
        pulse_energy=entry(pulse.one("internal_power").one("rise_power"), slew) * PJ,
        leakage={group.attributes.get("when"): number(group, "value") * NW
                 for group in cell.find("leakage_power")},
        d_capacitance=number(d, "rise_capacitance") * PF,
        pulse_capacitance=number(pulse, "rise_capacitance") * PF,
        clock_slew=clock_slew * NS,
        data_slew=data_slew * NS,
        setup=entry(constraints["setup_falling"], clock_slew, data_slew) * NS,
        hold=entry(constraints["hold_falling"], clock_slew, data_slew) * NS,
    )


# DECKS AND RUNS

def netlist(path=NETLIST):
    path = Path(path)
    if not path.is_file():
        raise SecondSimulationError("%s does not exist, so there is no cell to simulate; run %s"
                                    % (path, EXTRACT))
    return path


def deck(name, figures, netlist_path=NETLIST):
    models = pdk_path(MODELS)
    if not models.is_file():
        raise SecondSimulationError("model library %s does not exist" % models)
    values = {
        "models": models,
        "section": SECTION,
        "netlist": netlist(netlist_path),
        "temperature": "%g" % figures.temperature,
        "vdd": "%g" % figures.vdd,
        "ramp": "%.6g" % (figures.slew / figures.ramp_share),
        "load": "%.6g" % figures.load,
        "light_load": "%.6g" % figures.light_load,
        "clock_ramp": "%.6g" % (figures.clock_slew / figures.ramp_share),
        "data_ramp": "%.6g" % (figures.data_slew / figures.ramp_share),
        "setup": "%.6g" % figures.setup,
        "hold": "%.6g" % figures.hold,
    }
    return Template((CASES / ("second_%s.sp" % name)).read_text()).substitute(values)


def wanted(text):
    """Names the deck prints: every .meas result and every vector of a print line."""
    names = []
    for line in text.lower().splitlines():
        words = line.split()
        if len(words) > 2 and words[0] == ".meas":
            names.append(words[2])
        elif words and words[0] == "print":
            names += words[1:]
    return names


def simulate(text, folder, program="ngspice"):
    try:
        return run_deck(text, folder, wanted(text), program)
    except SimulationError as error:
        raise SecondSimulationError(str(error)) from None


def run(name, folder):
    return simulate(deck(name, read_figures()), folder)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Loading the kit's models takes most of each run, so every deck starts at once, each in a
    # folder and a single-threaded ngspice of its own. A test waits only for its own deck.
    with ThreadPoolExecutor(len(DECKS)) as pool:
        yield {name: pool.submit(run, name, tmp_path_factory.mktemp(name)) for name in DECKS}


# CHECKS

def supplied(measures, vdd):
    """Energy from VPWR and VPB over the rising and the falling Q window."""
    return tuple(-vdd * (measures["vpwr_%s" % edge] + measures["vpb_%s" % edge]) for edge in ("rise", "fall"))


def energy_limits(figures):
    """Expected supply energy and allowed error of the rising and the falling Q event."""
    half = figures.load * figures.vdd ** 2 / 2
    rise = figures.rise_energy + figures.pulse_energy + half
    fall = figures.fall_energy + figures.pulse_energy + half
    return rise, 0.03 * abs(rise), fall, max(0.03 * abs(fall), 2 * FJ)


def energy_faults(rise, fall, figures):
    full = figures.load * figures.vdd ** 2
    expected_rise, rise_limit, expected_fall, fall_limit = energy_limits(figures)
    faults = []
    if abs(rise - expected_rise) > rise_limit:
        faults.append("Liberty: Q rising took %.5g pJ, the Liberty gives %.5g pJ" % (rise / PJ, expected_rise / PJ))
    if not 0 < rise - full < 0.25 * full:
        faults.append("hand calculation: Q rising took %.5g pJ, not C V2 = %.5g pJ plus less than a quarter"
                      % (rise / PJ, full / PJ))
    if abs(fall - expected_fall) > fall_limit:
        faults.append("Liberty: Q falling took %.5g pJ, the Liberty gives %.5g pJ" % (fall / PJ, expected_fall / PJ))
    if not fall < 0.25 * full:
        faults.append("hand calculation: Q falling took %.5g pJ, not less than a quarter of C V2 = %.5g pJ"
                      % (fall / PJ, full / PJ))
    return faults


def leakage_faults(power, figures):
    if STORED_ZERO not in figures.leakage:
        return ["the Liberty has no leakage_power when %s" % STORED_ZERO]
    expected = figures.leakage[STORED_ZERO]
    if abs(power - expected) > 0.05 * expected:
        return ["%s leaks %.5g nW, the Liberty gives %.5g nW" % (STORED_ZERO, power / NW, expected / NW)]
    return []


def capacitance_faults(d, pulse, figures):
    faults = []
    if abs(d - figures.d_capacitance) > 0.05 * figures.d_capacitance:
        faults.append("D takes %.5g pF, the Liberty gives %.5g pF" % (d / PF, figures.d_capacitance / PF))
    # The Liberty keeps the largest charge over every side state, and a PULSE edge that writes the
    # latch also moves S and Q, so a quiet edge with D low comes out at or a little below it.
    if not 0.8 * figures.pulse_capacitance <= pulse <= figures.pulse_capacitance:
        faults.append("PULSE takes %.5g pF, not between 0.8 and 1.0 of the Liberty's %.5g pF"
                      % (pulse / PF, figures.pulse_capacitance / PF))
    return faults


# ENERGY

def test_pulse_to_q_energy_against_liberty_and_hand_calculation(runs):
    figures = read_figures()
    measures = runs["energy"].result()
    vdd = figures.vdd

    assert measures["q_rise_start"] < 0.1 * vdd and measures["q_rise_end"] > 0.99 * vdd, measures
    assert measures["q_fall_start"] > 0.9 * vdd and measures["q_fall_end"] < 0.01 * vdd, measures
    assert energy_faults(*supplied(measures, vdd), figures) == []


@pytest.mark.parametrize("fault", ["rise and fall swapped", "full C V2 taken off"])
def test_energy_check_fails_on_a_wrong_liberty(runs, fault):
    figures = read_figures()
    half = figures.load * figures.vdd ** 2 / 2
    if fault == "rise and fall swapped":
        wrong = replace(figures, rise_energy=figures.fall_energy, fall_energy=figures.rise_energy)
    else:
        wrong = replace(figures, rise_energy=figures.rise_energy - half, fall_energy=figures.fall_energy - half)

    assert energy_faults(*supplied(runs["energy"].result(), figures.vdd), wrong)


@pytest.mark.parametrize("edge, share, found", [
    ("rise", 0.97, []),
    ("rise", 1.03, ["Liberty: Q rising"]),
    ("fall", 0.97, []),
    ("fall", 1.03, ["Liberty: Q falling"]),
])
def test_energy_just_past_the_liberty_limit(edge, share, found):
    figures = read_figures()
    rise, rise_limit, fall, fall_limit = energy_limits(figures)
    if edge == "rise":
        rise += share * rise_limit
    else:
        fall += share * fall_limit

    faults = energy_faults(rise, fall, figures)

    assert [item.split(" took")[0] for item in faults] == found, faults


@pytest.mark.parametrize("edge, share, fault", [
    ("rise", 1.0 + 0.25 * 0.99, False),
    ("rise", 1.0 + 0.25 * 1.01, True),
    ("rise", 0.99, True),
    ("fall", 0.25 * 0.99, False),
    ("fall", 0.25 * 1.01, True),
])
def test_energy_just_past_the_hand_calculation(edge, share, fault):
    figures = read_figures()
    full = figures.load * figures.vdd ** 2
    rise, _, fall, _ = energy_limits(figures)
    if edge == "rise":
        rise = share * full
    else:
        fall = share * full

    faults = energy_faults(rise, fall, figures)

    named = "hand calculation: Q %s" % ("rising" if edge == "rise" else "falling")
    assert any(item.startswith(named) for item in faults) == fault, faults


# LEAKAGE

def test_leakage_of_a_stored_zero_with_d_high(runs):
    figures = read_figures()
    measures = runs["leakage"].result()
    vdd = figures.vdd

    assert measures["v(q)"] < 0.1 * vdd and measures["v(xdut.s)"] > 0.9 * vdd, measures
    power = -vdd * (measures["i(vvpwr)"] + measures["i(vvpb)"] + measures["i(vd)"])
    assert leakage_faults(power, figures) == []

    # a when with D swapped must move the figure by more than 20%
    stored, other = figures.leakage[STORED_ZERO], figures.leakage[OTHER_ZERO]
    assert abs(stored - other) > 0.2 * stored, (stored / NW, other / NW)


@pytest.mark.parametrize("share, fault", [(0.97, False), (1.03, True), (-0.97, False), (-1.03, True)])
def test_leakage_just_past_the_limit(share, fault):
    figures = read_figures()
    expected = figures.leakage[STORED_ZERO]

    assert bool(leakage_faults(expected * (1 + 0.05 * share), figures)) == fault


def test_liberty_without_the_leakage_state_fails():
    figures = read_figures()
    leakage = {when: value for when, value in figures.leakage.items() if when != STORED_ZERO}

    assert leakage_faults(figures.leakage[STORED_ZERO], replace(figures, leakage=leakage))


# PIN CAPACITANCE

def test_rising_pin_charge_against_liberty(runs):
    figures = read_figures()
    measures = runs["capacitance"].result()
    vdd = figures.vdd

    assert measures["q_highest"] < 0.1 * vdd, measures
    d = -measures["d_charge"] / vdd
    pulse = -measures["pulse_charge"] / vdd
    assert capacitance_faults(d, pulse, figures) == []


@pytest.mark.parametrize("d_share, pulse_share, fault", [
    (1.0 + 0.05 * 0.97, 0.9, None),
    (1.0 + 0.05 * 1.03, 0.9, "D"),
    (1.0 - 0.05 * 1.03, 0.9, "D"),
    (1.0, 0.8 * 1.01, None),
    (1.0, 0.8 * 0.99, "PULSE"),
    (1.0, 1.0, None),
    (1.0, 1.01, "PULSE"),
])
def test_pin_capacitance_just_past_the_limit(d_share, pulse_share, fault):
    figures = read_figures()

    faults = capacitance_faults(d_share * figures.d_capacitance, pulse_share * figures.pulse_capacitance, figures)

    assert [item.split()[0] for item in faults] == ([] if fault is None else [fault]), faults


# SETUP AND HOLD

def test_setup_of_a_rising_d(runs):
    figures = read_figures()
    measures = runs["setup"].result()
    vdd = figures.vdd

    assert measures["early_old"] < 0.1 * vdd and measures["late_old"] < 0.1 * vdd, measures
    assert measures["early_lowest"] > 0.9 * vdd, \
        "D 10 ps before the setup of %.4g ns was not captured: %s" % (figures.setup / NS, measures)
    assert measures["late_lowest"] <= 0.9 * vdd, \
        "D 15 ps after the setup of %.4g ns was still captured: %s" % (figures.setup / NS, measures)


def test_hold_of_a_rising_d(runs):
    figures = read_figures()
    measures = runs["hold"].result()
    vdd = figures.vdd

    assert measures["late_old"] < 0.1 * vdd and measures["early_old"] < 0.1 * vdd, measures
    assert measures["late_highest"] < 0.5 * vdd, \
        "D 10 ps after the hold of %.4g ns upset Q: %s" % (figures.hold / NS, measures)
    assert measures["early_highest"] > 0.5 * vdd, \
        "D 15 ps before the hold of %.4g ns left Q alone: %s" % (figures.hold / NS, measures)


# MISSING AND GARBLED INPUTS

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(LibertyParseError, match="does not exist"):
        read_figures(tmp_path / "dipsel__tt_025C_1v80.lib")


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit"),
    ("timing_type : setup_falling", "timing_type : setup_rising", "setup_falling"),
    ("index_2 (\"0.0005, 0.0025", "index_2 (\"0.0005, 0.0O25", "index_2"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    # a header attribute is garbled where it stands, a table inside this cell's group
    header = text[:text.index("cell (")]
    start = 0 if old in header else text.index('cell ("%s")' % CELL)
    assert old in text[start:]
    path = tmp_path / LIBERTY.name
    path.write_text(text[:start] + text[start:].replace(old, new, 1))

    with pytest.raises(LibertyParseError, match=re.escape(message)):
        read_figures(path)


def test_truncated_liberty_fails(tmp_path):
    text = LIBERTY.read_text()
    path = tmp_path / LIBERTY.name
    path.write_text(text[:len(text) // 2])

    with pytest.raises(LibertyParseError):
        read_figures(path)


def test_missing_netlist_names_the_extract_command(tmp_path):
    with pytest.raises(SecondSimulationError, match=re.escape(EXTRACT)):
        deck("energy", read_figures(), tmp_path / NETLIST.name)


ETA0 = "Warning: Eta0 = -0.0261666 is negative."
BOTH = "first = 1.5e-12 from= 1e-09 to= 1e-08\nsecond = 0.25"
SMALL_DECK = "Two measures\n.meas tran first integ i(v1) from=1n to=10n\n.meas tran second find v(q) at=2n\n.end\n"


@pytest.mark.parametrize("output, status, message", [
    (BOTH, 0, None),
    (ETA0 + "\n" + BOTH, 0, None),
    ("Error: measure  second  find(AT) : out of interval\n"
     " .meas tran second find v(q) at= 3.6e-09 failed!\nfirst = 1.5e-12", 0, "out of interval"),
    ("Warning: vv1: no DC value, transient time 0 value used\n" + BOTH, 0, "no DC value"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09\n" + BOTH, 0, "Timestep too small"),
    ("first = 1.5e-12", 0, "no value for second"),
    ("first = 1.5e-12\nsecond = 0.2S", 0, "no number"),
    ("first = 1.5e-12\nsecond = nan", 0, "second = nan"),
    (BOTH + "\nsecond = 0.25", 0, "twice"),
    ("", 0, "no value for first, second"),
    (BOTH, 1, "status 1"),
], ids=["clean", "eta0 note", "failed measure", "warning", "timestep", "missing measure", "garbled number",
        "not a number", "printed twice", "no output", "exit status"])
def test_ngspice_output_is_judged(tmp_path, monkeypatch, output, status, message):
    monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", output)
    monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))

    if message is None:
        assert simulate(SMALL_DECK, tmp_path, FAKE_NGSPICE) == {"first": 1.5e-12, "second": 0.25}
    else:
        with pytest.raises(SecondSimulationError, match=re.escape(message)):
            simulate(SMALL_DECK, tmp_path, FAKE_NGSPICE)
    assert (tmp_path / ".spiceinit").read_text() == "set ngbehavior=hsa\nset num_threads=1\n"
