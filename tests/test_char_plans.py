import pytest

from dipsel.char import plans
from dipsel.char.benches import NS
from dipsel.char.cells import CONSTRAINT_SLEWS, cell, corners
from dipsel.char.characterise import CharacteriseError, Point, internal_power, main, worst
from dipsel.char.waves import MeasureError, ramp_time

VDD = 1.8
LATCH = cell("dipsel__plat_1")
FLOP = cell("sky130_fd_sc_hd__dfxtp_1")
TIMING = plans.Timing(0.3 * NS)
WAIT = 2 * NS


def edges(wave):
    """50% time, direction and ramp length of every edge of a wave that crosses VDD/2."""
    found = []
    for (start, low), (stop, high) in zip(wave.points, wave.points[1:]):
        if min(low, high) < VDD / 2 <= max(low, high):
            middle = start + (stop - start) * (VDD / 2 - low) / (high - low)
            found.append((middle, high > low, stop - start))
    return found


def all_plans(chosen):
    slew = 0.15 * NS
    built = [plans.clock_arc(chosen, VDD, slew, WAIT), plans.pins(chosen, VDD, slew, WAIT),
             plans.constraints(chosen, VDD, 0.5 * NS, 0.01 * NS, TIMING, [0.2 * NS, 0.1 * NS, 0.05 * NS, -0.1 * NS])[0],
             plans.pulse_widths(chosen, VDD, slew, TIMING, [0.4 * NS] * 4)[0],
             plans.state_walk(chosen, VDD, WAIT)[0]]
    if chosen.kind == "latch":
        built.append(plans.data_arc(chosen, VDD, slew, WAIT))
    return built


# ORDER IN TIME

@pytest.mark.parametrize("chosen", [LATCH, FLOP], ids=lambda chosen: chosen.kind)
def test_events_and_points_are_in_time_order(chosen):
    for plan in all_plans(chosen):
        for event in plan.events:
            assert event.start < event.middle < event.stop
        for before, after in zip(plan.events, plan.events[1:]):
            assert after.start >= before.stop
        for pin, wave in plan.waves.items():
            times = wave.pwl()[::2]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), pin
            assert times[-1] <= plan.now


@pytest.mark.parametrize("chosen", [LATCH, FLOP], ids=lambda chosen: chosen.kind)
def test_measured_arc_edges_take_the_table_slew(chosen):
    slew = 0.5 * NS
    plan = plans.clock_arc(chosen, VDD, slew, WAIT)

    measured = [event for event in plan.events if event.tag in ("up", "down")][-2:]
    assert [event.pin for event in measured] == [chosen.clock, chosen.clock]
    assert all(event.middle - event.start == pytest.approx(ramp_time(slew) / 2) for event in measured)


# SETUP AND HOLD

@pytest.mark.parametrize("chosen", [LATCH, FLOP], ids=lambda chosen: chosen.kind)
@pytest.mark.parametrize("candidates", [(0.12, 0.2, -0.05, 0.08), (-0.3, 1.4, 0.9, -1.1)],
                         ids=["small", "large"])
def test_data_edge_sits_at_setup_or_hold_from_the_closing_edge(chosen, candidates):
    related, constrained = 0.5 * NS, 0.15 * NS
    values = [value * NS for value in candidates]

    plan, tests = plans.constraints(chosen, VDD, related, constrained, TIMING, values)

    closing = chosen.kind == "flop"
    begin = 0.0
    for (kind, rising), value, test in zip(plans.CONSTRAINTS, values, tests):
        def inside(pin, ramp):
            return [edge for edge in edges(plan.waves[pin])
                    if begin < edge[0] < test.stop and edge[2] == pytest.approx(ramp_time(ramp))]

        [(close, direction, _)] = inside(chosen.clock, related)
        [(middle, data_direction, _)] = inside(chosen.data, constrained)

        expected = close - value if kind == "setup" else close + value
        assert middle == pytest.approx(expected, abs=1e-15)
        assert direction == closing
        assert data_direction == rising
        assert middle < test.stop and close < test.check < test.stop
        begin = test.stop

    assert [test.target for test in tests] == [True, False, False, True]


# PULSE WIDTHS

@pytest.mark.parametrize("chosen, count", [(LATCH, 2), (FLOP, 4)], ids=["latch", "flop"])
def test_pulse_width_tests_per_cell(chosen, count):
    plan, tests = plans.pulse_widths(chosen, VDD, 0.15 * NS, TIMING, [0.4 * NS] * 4)

    assert len(tests) == count
    assert [test.target for test in tests] == [True, False, True, False][:count]


@pytest.mark.parametrize("slew", CONSTRAINT_SLEWS)
def test_flop_pulse_widths_at_the_floor_can_be_built(slew):
    plans.pulse_widths(FLOP, VDD, slew * NS, TIMING, [ramp_time(slew * NS)] * 4)


@pytest.mark.parametrize("slew", CONSTRAINT_SLEWS)
def test_latch_pulse_widths_at_the_floor_can_be_built(slew):
    plan, tests = plans.pulse_widths(LATCH, VDD, slew * NS, TIMING, [ramp_time(slew * NS)] * 2)

    assert max(plan.waves["PULSE"].pwl()[1::2]) == pytest.approx(VDD)


# STATIC STATES

@pytest.mark.parametrize("chosen, count", [(LATCH, 6), (FLOP, 8)], ids=["latch", "flop"])
def test_state_count(chosen, count):
    found = plans.states(chosen)

    assert len(found) == count
    assert len({plans.when(state) for state in found}) == count


def test_transparent_latch_has_no_state_where_q_differs_from_d():
    assert {"D": True, "PULSE": True, "Q": False} not in plans.states(LATCH)
    assert {"D": False, "PULSE": True, "Q": True} not in plans.states(LATCH)


def test_when_spelling():
    assert plans.when({"Q": True, "PULSE": False, "D": True}) == "D&!PULSE&Q"
    assert plans.when({"CLK": True, "D": False, "Q": False}) == "CLK&!D&!Q"


def test_state_walk_gives_one_time_per_state():
    plan, times = plans.state_walk(LATCH, VDD, WAIT)

    assert len(times) == len(plans.states(LATCH))
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] < plan.now


# RESULTS

@pytest.mark.parametrize("values", [[0.1, 0.3, 0.2], [0.3, 0.1, 0.2], [0.2, 0.1, 0.3]])
def test_worst_is_the_largest(values):
    assert worst(values) == 0.3
    assert worst(iter(values)) == 0.3


def test_worst_of_nothing_fails():
    with pytest.raises(CharacteriseError, match="no value"):
        worst([])


def test_internal_power_by_hand():
    # 0.1 pJ over 1 ns less 1 nW of leakage (1e-6 pJ) less half of 0.01 pF at 1.8 V (0.0162 pJ)
    # less 0.002 pJ of pin energy leaves 0.081799 pJ.
    arc = {"energy_rise": [[(0.1e-12, 1e-9), (0.2e-12, 1e-9)], [(0.1e-12, 2e-9), (0.2e-12, 1e-9)]],
           "energy_fall": [[(0.05e-12, 1e-9), (0.2e-12, 1e-9)], [(0.1e-12, 1e-9), (0.2e-12, 1e-9)]]}
    loads = [0.01, 0.02]

    rise, fall = internal_power(arc, [0.002, 0.004], [0.001, 0.003], loads, VDD, 1e-9)

    assert rise[0][0] == pytest.approx(0.081799)
    assert rise[0][1] == pytest.approx(0.2 - 1e-6 - 0.0324 - 0.002)
    assert rise[1][0] == pytest.approx(0.1 - 2e-6 - 0.0162 - 0.004)
    assert fall[0][0] == pytest.approx(0.05 - 1e-6 - 0.0162 - 0.001)
    assert fall[1][1] == pytest.approx(0.2 - 1e-6 - 0.0324 - 0.003)


# FAILURES NAME THEIR POINT

def test_failure_names_cell_corner_and_point():
    corner = corners()["ss_100C_1v60"]
    with pytest.raises(CharacteriseError, match=r"^dipsel__plat_1 at ss_100C_1v60, D to Q at slew 0.5 ns: no rising"):
        with Point(LATCH, corner, "D to Q at slew 0.5 ns"):
            raise MeasureError("no rising crossing of 0.8 V between 1 and 2 s")


def test_missing_netlist_fails_before_ngspice_starts(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status = main(["dipsel__plat_1", "tt_025C_1v80", "--netlist", str(tmp_path / "absent.spice"),
                   "--out", str(tmp_path / "out.json")])
    assert status == 1
    assert "netlist %s does not exist" % (tmp_path / "absent.spice") in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    status = main(["dipsel__plat_1", "tt_125C_1v80", "--netlist", str(tmp_path / "absent.spice"),
                   "--out", str(tmp_path / "out.json")])
    assert status == 1
    assert "corner tt_125C_1v80 is not in the specification" in capsys.readouterr().err
