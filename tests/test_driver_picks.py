import pytest

from parload.benches import cellwire
from parload.driver.runs import Arc, DriverError, Pick
from parload.driver.stage import MIDDLE, CellDriver, cell_states, fastest, load_index, product_plan, slowest
from parload.kitlib import KitArc, KitCell, KitPin, KitTable
from parload.logic import State

CELL = "nokit__xor2_1"
SLEWS = (0.01e-9, 0.02e-9, 0.05e-9, 0.1e-9, 0.2e-9, 0.5e-9, 1.5e-9)

# xor2 side states: each related pin sees the other low (positive) or high (negative)
STATES = {
    ("A", 0): State((("B", 0),), "positive_unate"),
    ("A", 1): State((("B", 1),), "negative_unate"),
    ("B", 0): State((("A", 0),), "positive_unate"),
    ("B", 1): State((("A", 1),), "negative_unate"),
}


LOADS = (0.5e-15, 1e-15, 2e-15, 5e-15, 10e-15, 20e-15, 50e-15)
LAST = len(SLEWS) - 1


def pick(related, side, edge, slot, delay_ps, transition_ps=None, peak_ua=100.0, load=MIDDLE):
    transition = delay_ps if transition_ps is None else transition_ps
    return Pick(Arc(CELL, "X", related, STATES[(related, side)], edge), SLEWS[slot], LOADS[load], delay_ps * 1e-12,
                transition * 1e-12, peak_ua * 1e-6)


def driver(picks):
    return CellDriver(None, None, None, picks, {"A": SLEWS, "B": SLEWS}, {"A": SLEWS, "B": SLEWS},
                      {"A": LOADS, "B": LOADS})


def both_orders(items):
    return [list(items), list(reversed(items))]


# worst, least and greatest picks

def test_slowest_and_fastest():
    quick = pick("A", 0, "rise", 0, 40.0, transition_ps=80.0, peak_ua=300.0)
    slow = pick("A", 1, "rise", 0, 55.0, transition_ps=70.0, peak_ua=200.0)
    for picks in both_orders([quick, slow]):
        assert slowest(picks) is slow
        assert slowest(picks, "transition_s") is quick
        assert fastest(picks) is quick
    # the EM pick follows the peak current, not the delay
    strong = pick("B", 0, "rise", 0, 60.0, transition_ps=90.0, peak_ua=400.0)
    for picks in both_orders([quick, strong]):
        assert fastest(picks) is strong
        assert slowest(picks) is strong
    with pytest.raises(DriverError, match="slowest"):
        slowest([])
    with pytest.raises(DriverError, match="fastest"):
        fastest([])


def test_picks_at_filters_slew_and_load():
    picks = [pick("A", 0, "rise", MIDDLE, 40.0), pick("A", 0, "rise", MIDDLE, 50.0, load=LAST),
             pick("A", 0, "rise", 0, 30.0)]
    found = driver(picks)
    assert found.picks_at(MIDDLE) == [picks[0]]
    assert found.picks_at(MIDDLE, LAST) == [picks[1]]
    assert found.picks_at(0) == [picks[2]]


# a made-up xor2 at the pick points: at the middle slew and load the slowest edge is A rising
# with B high; A's slowest state differs between the edges, so the slow cases split by edge;
# at the smallest slew into the largest load B with A low has the largest peak current on the
# rising edge and A with B low on the falling edge

def full_picks(overrides):
    """Every related pin, state and edge at the three pick slews and two pick loads, 50 ps and 100 uA unless
    overridden by (related, side, edge, slot, load) -> (delay ps, transition ps, peak uA)."""
    picks = []
    for related in ("A", "B"):
        for side in (0, 1):
            for edge in ("rise", "fall"):
                for slot in (0, MIDDLE, LAST):
                    for load in (MIDDLE, LAST):
                        delay, transition, peak = overrides.get((related, side, edge, slot, load), (50.0, 50.0, 100.0))
                        picks.append(pick(related, side, edge, slot, delay, transition, peak, load))
    return picks


OVERRIDES = {
    ("A", 1, "rise", MIDDLE, MIDDLE): (140.0, 60.0, 100.0),
    ("A", 0, "fall", MIDDLE, MIDDLE): (90.0, 60.0, 100.0),
    ("A", 1, "rise", LAST, MIDDLE): (190.0, 60.0, 100.0),
    ("A", 0, "fall", LAST, MIDDLE): (180.0, 60.0, 100.0),
    # slowest in transition alone, at the largest load
    ("B", 0, "fall", MIDDLE, LAST): (50.0, 400.0, 100.0),
    ("B", 0, "rise", 0, LAST): (20.0, 20.0, 900.0),
    ("A", 0, "fall", 0, LAST): (20.0, 20.0, 800.0),
    # largest peak, but at the middle load, which the EM pick does not read
    ("A", 1, "fall", 0, MIDDLE): (20.0, 20.0, 5000.0),
}


def test_cellwire_cases():
    for picks in both_orders(full_picks(OVERRIDES)):
        found = {case.name: case for case in cellwire.cases(driver(picks))}
        assert set(found) == {"slow_rise", "slow_fall", "slow_last_rise", "slow_last_fall", "em_rise", "em_fall"}
        assert (found["slow_rise"].related_pin, found["slow_rise"].state, found["slow_rise"].slot,
                found["slow_rise"].edges) == ("A", STATES[("A", 1)], MIDDLE, ("rise",))
        assert (found["slow_fall"].state, found["slow_fall"].edges) == (STATES[("A", 0)], ("fall",))
        assert found["slow_last_rise"].slot == LAST
        assert (found["em_rise"].related_pin, found["em_rise"].state, found["em_rise"].slot) == ("B", STATES[("B", 0)], 0)
        assert (found["em_fall"].related_pin, found["em_fall"].state) == ("A", STATES[("A", 0)])


def test_cellwire_case_of_one_state_judges_both_edges():
    overrides = {("A", 1, "rise", MIDDLE, MIDDLE): (140.0, 60.0, 100.0), ("A", 1, "fall", MIDDLE, MIDDLE): (90.0, 60.0, 100.0)}
    slow = [case for case in cellwire.cases(driver(full_picks(overrides))) if case.name.startswith("slow")][0]
    assert (slow.name, slow.related_pin, slow.state, slow.edges) == ("slow", "A", STATES[("A", 1)], ("rise", "fall"))
    assert cellwire.judged(slow) == ("delay_rise", "delay_fall", "slew_rise", "slew_fall", "rms", "peak")


def test_product_plan():
    every = list(range(len(SLEWS)))
    for picks in both_orders(full_picks(OVERRIDES)):
        plan = dict(product_plan(driver(picks)))
        # the slowest states in delay, and B with A low, slowest in transition alone
        assert plan[Arc(CELL, "X", "A", STATES[("A", 1)], "rise")] == every
        assert plan[Arc(CELL, "X", "A", STATES[("A", 0)], "fall")] == every
        assert plan[Arc(CELL, "X", "B", STATES[("B", 0)], "fall")] == every
        # the fastest of each edge at the smallest slew into the largest load
        assert plan[Arc(CELL, "X", "B", STATES[("B", 0)], "rise")][0] == 0
        assert Arc(CELL, "X", "A", STATES[("A", 1)], "fall") not in plan or \
            plan[Arc(CELL, "X", "A", STATES[("A", 1)], "fall")] == every


# the figures of one comparison

def test_error_pct_by_hand():
    reference = {name: 100.0 for name in cellwire.FIGURES}
    solver = {**reference, "delay_rise": 105.0, "slew_fall": 92.0}
    reference["peak"], solver["peak"] = 2e-3, 1.99e-3
    errors = cellwire.error_pct(solver, reference)
    assert errors["delay_rise"] == pytest.approx(5.0)
    assert errors["slew_fall"] == pytest.approx(-8.0)
    assert errors["peak"] == pytest.approx(-0.5)
    assert errors["rms"] == 0.0
    with pytest.raises(KeyError):
        cellwire.error_pct({"delay_rise": 1.0}, reference)


def test_worst_takes_the_largest_magnitude():
    for errors in both_orders([("delay_rise", 3.0), ("slew_fall", -7.5), ("rms", 7.4)]):
        assert cellwire.worst(dict(errors)) == ("slew_fall", -7.5)
    for errors in both_orders([("delay_rise", -3.0), ("peak", 3.1)]):
        assert cellwire.worst(dict(errors)) == ("peak", 3.1)
    with pytest.raises(cellwire.CellwireError):
        cellwire.worst({})


# kit cells read into states and loads

def kit_table(loads):
    return KitTable(("input_net_transition", "total_output_net_capacitance"), (0.01, 1.5), loads,
                    ((1.0, 2.0), (3.0, 4.0)))


def kit_cell(function="(A&!B) | (!A&B)", when_a=("(!B)", "(B)"), loads_b=(0.001, 0.1)):
    pins = {name: KitPin(name, direction, None, None, None, None, None, None)
            for name, direction in (("A", "input"), ("B", "input"))}
    pins["X"] = KitPin("X", "output", function, None, None, None, None, None)
    arcs = [KitArc("X", "A", "positive_unate", "combinational", when,
                   {"cell_rise": kit_table((0.001, 0.1)), "cell_fall": kit_table((0.001, 0.1))}) for when in when_a]
    arcs.append(KitArc("X", "B", "non_unate", "combinational", None,
                       {"cell_rise": kit_table((0.001, 0.1)), "cell_fall": kit_table(loads_b)}))
    return KitCell(CELL, 1.0, pins, tuple(arcs))


def test_cell_states():
    states = cell_states(kit_cell(), "X")
    assert states == {"A": [STATES[("A", 0)], STATES[("A", 1)]], "B": [STATES[("B", 0)], STATES[("B", 1)]]}
    # the kit's when does not narrow the states that the function allows
    assert cell_states(kit_cell(when_a=("(B)",)), "X")["A"] == [STATES[("A", 0)], STATES[("A", 1)]]
    with pytest.raises(DriverError, match="names no state"):
        cell_states(kit_cell(when_a=("(B&!B)",)), "X")
    with pytest.raises(DriverError, match="no function"):
        cell_states(kit_cell(function=None), "X")


def test_load_index():
    assert load_index(kit_cell(), "X", "A") == (0.001, 0.1)
    with pytest.raises(DriverError, match="2 load indexes"):
        load_index(kit_cell(loads_b=(0.001, 0.2)), "X", "B")
