from pathlib import Path

import numpy as np
import pytest

from juris import memoryprobe, ngspice, trimbench
from juris.memory import (HALF_WIDTH_MV, HISTORIES, Point, Search, SearchError, bracket, calibrate, forcing_inputs, guess,
                          memory, read_record, write_record)

CASES = Path(__file__).parent / "cases"
VDD = 1.2
GRID = np.arange(0.0, 10.0, 0.05)


class Comparator:
    """Readings of a comparator with a known trip point, in mV at the input.

    The latch grows from the input's distance to the trip point with a 0.3 ns time constant
    after 1 ns, on top of a clock kick that does not grow, and clips at the rails. The
    integrators ramp from the input, offset by integrator_mv, which they share with no latch
    memory.
    """

    def __init__(self, trip, integrator_mv=0.0, kick=-8e-3, flattens_mv=None):
        self.trip, self.integrator_mv, self.kick, self.asked = trip, integrator_mv, kick, []
        self.flattens_mv = flattens_mv

    def __call__(self, input_mv):
        self.asked.append(input_mv)
        distance = input_mv - self.trip
        if self.flattens_mv:
            distance = self.flattens_mv * np.tanh(distance / self.flattens_mv)
        grown = 1e-3 * distance * np.exp(np.maximum(GRID - 1.0, 0.0) / 0.3)
        latch = np.clip(grown + self.kick * (GRID > 0.2), -VDD, VDD)
        integrators = np.clip(2e-3 * (distance + self.integrator_mv) * GRID, -VDD, VDD)
        return Point(input_mv, bool(distance < 0), latch, integrators)


def search(comparator, start, slopes=None):
    found = Search(start, slopes or {}, VDD)
    while not found.done:
        found.add(comparator(found.next_input()))
    return found


@pytest.mark.parametrize("trip", [8.23, -31.0, 0.01, 45.0])
def test_trip_point_from_no_slopes(trip):
    found = search(Comparator(trip), 0.0)
    middle, below, above = found.trip()
    assert below <= trip <= above
    assert above - below <= 2 * HALF_WIDTH_MV + 1e-9
    # the latch between the bracket's points reads the trip point far inside the bracket
    assert middle == pytest.approx(trip, abs=0.01)


def test_latch_memory_found_in_three_steps():
    # The integrators see none of the 0.46 mV shift, which the latch carries.
    first = search(Comparator(8.23), 0.0)
    shifted = Comparator(7.77, integrator_mv=0.46)
    found = search(shifted, first.trip()[0], calibrate(first.points, first.trip()[0], VDD))
    assert found.trip()[0] == pytest.approx(7.77, abs=HALF_WIDTH_MV)
    assert len(shifted.asked) == 3


def test_far_shift_is_reached_in_few_steps():
    first = search(Comparator(5.2), 0.0)
    moved = Comparator(-31.5)
    found = search(moved, first.trip()[0], calibrate(first.points, first.trip()[0], VDD))
    assert found.trip()[0] == pytest.approx(-31.5, abs=HALF_WIDTH_MV)
    assert len(moved.asked) <= 5


def test_flattened_readings_reach_a_far_trip_point():
    # A full-scale history at slow moved the trip point by 170 mV, where every reading is
    # far from proportional.
    first = search(Comparator(5.3), 0.0)
    moved = Comparator(-166.0, flattens_mv=20.0)
    found = search(moved, first.trip()[0], calibrate(first.points, first.trip()[0], VDD))
    assert found.trip()[0] == pytest.approx(-166.0, abs=HALF_WIDTH_MV)
    assert len(moved.asked) <= 12


def point(input_mv, high):
    return Point(input_mv, high, np.zeros_like(GRID), np.zeros_like(GRID))


def test_bracket_in_either_order():
    for points in ([point(1.0, True), point(1.05, False)], [point(1.05, False), point(1.0, True)]):
        below, above = bracket(points)
        assert (below.input_mv, above.input_mv) == (1.0, 1.05)


def test_crossed_decisions_fail():
    # OUTP high above a low decision: a swapped sign or a garbled step
    with pytest.raises(SearchError):
        bracket([point(1.0, False), point(1.05, True)])


def test_swapped_sign_never_closes():
    comparator = Comparator(3.0)

    def swapped(input_mv):
        found = comparator(input_mv)
        return Point(found.input_mv, not found.high, -found.latch, -found.integrators)

    with pytest.raises(SearchError):
        search(swapped, 0.0)


def test_undecided_step_fails():
    found = Search(0.0, {}, VDD)
    with pytest.raises(SearchError):
        found.add(Point(0.0, 1, np.zeros_like(GRID), np.zeros_like(GRID)))
    with pytest.raises(SearchError):
        found.add(Point(0.0, True, np.full_like(GRID, np.nan), np.zeros_like(GRID)))


def test_unfinished_search_has_no_trip_point():
    found = Search(0.0, {}, VDD)
    found.add(point(0.0, True))
    with pytest.raises(SearchError):
        found.trip()


TRIPS = {(16, "+40"): 8.231, (16, "-40"): 7.769, (16, "late"): 7.95, (16, "+850"): 8.60, (16, "-850"): 8.55,
         (0, "+40"): 46.0, (0, "-40"): 45.2, (31, "+40"): -30.0, (31, "-40"): -30.3}


def test_memory_is_the_widest_code():
    # code 0 spreads 0.8 mV, code 16 0.831 mV, code 31 0.3 mV
    assert memory(TRIPS) == (pytest.approx(0.831), 16)
    wider = TRIPS | {(0, "-40"): 47.0}
    assert memory(wider) == (pytest.approx(1.0), 0)


def test_memory_in_both_orders():
    swapped = TRIPS | {(16, "+40"): 7.769, (16, "-40"): 8.231}
    assert memory(swapped) == memory(TRIPS)
    assert memory(dict(reversed(list(TRIPS.items())))) == memory(TRIPS)


@pytest.mark.parametrize("change", [
    {(16, "late"): None},
    {(16, "late"): float("nan")},
    {(16, "+400"): 8.0},
])
def test_missing_or_garbled_trip_fails(change):
    trips = dict(TRIPS)
    for key, value in change.items():
        if value is None:
            del trips[key]
        else:
            trips[key] = value
    with pytest.raises(ValueError):
        memory(trips)


def test_record_round_trip(tmp_path):
    rows = [(code, history, trip, trip - 0.025, trip + 0.025, 3) for (code, history), trip in TRIPS.items()]
    write_record(tmp_path / "trips.txt", rows)
    assert read_record(tmp_path / "trips.txt") == pytest.approx(TRIPS, abs=1e-4)


def test_record_of_a_run_reads_its_memory():
    trips = read_record(CASES / "memory_trips_tt.txt")
    assert set(trips) == set(HISTORIES)
    spread, code = memory(trips)
    assert spread == pytest.approx(max(trips[16, h] for h in ("+40", "-40", "late", "+850", "-850"))
                                   - min(trips[16, h] for h in ("+40", "-40", "late", "+850", "-850")))
    assert code == 16


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:1] + lines[2:],                               # a history missing
    lambda lines: lines + [lines[1]],                                  # a history repeated
    lambda lines: lines[1:],                                           # no heading
    lambda lines: lines[:1] + [lines[1].replace(" ", " x", 1)] + lines[2:],  # a garbled code
    lambda lines: lines[:1] + [" ".join(lines[1].split()[:5])] + lines[2:],  # a short line
])
def test_garbled_record_fails(tmp_path, edit):
    lines = (CASES / "memory_trips_tt.txt").read_text().splitlines()
    path = tmp_path / "trips.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ValueError):
        memory(read_record(path))


def test_trip_outside_its_bracket_fails(tmp_path):
    lines = (CASES / "memory_trips_tt.txt").read_text().splitlines()
    words = lines[1].split()
    words[2] = f"{float(words[4]) + 0.1:.4f}"
    path = tmp_path / "trips.txt"
    path.write_text("\n".join([lines[0], " ".join(words), *lines[2:]]) + "\n")
    with pytest.raises(ValueError):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError):
        read_record(tmp_path / "trips.txt")


def test_forcing_inputs():
    assert [forcing_inputs(history, 7.9) for history in ("+40", "-40", "+850", "-850", "late")] == \
        [[40.0], [-40.0], [850.0], [-850.0], [40.0, 7.9]]
    with pytest.raises(ValueError):
        forcing_inputs("+400", 7.9)


def test_guesses_follow_the_found_trip_points():
    trips = {(16, "+40"): 8.0, (16, "-40"): 7.0, (16, "+850"): 9.5}
    assert guess(16, "+40", {}) == 0.0
    assert guess(16, "late", trips) == 7.0
    assert guess(16, "-850", trips) == 5.5
    # raising the code lowers the offset, about 2.5 mV a code
    assert guess(0, "+40", trips) == pytest.approx(48.0)
    assert guess(31, "+40", trips) == pytest.approx(-29.5)
    assert guess(31, "-40", trips | {(31, "+40"): -30.0}) == pytest.approx(-31.0)
    # once code 0 is found, code 31 follows its mean step of 2.75 mV
    assert guess(31, "+40", trips | {(0, "+40"): 52.0}) == pytest.approx(8.0 - 15 * 2.75)


PROBES = [
    ("nodes 8.0", {"kind": "nodes", "input_mv": 8.0}),
    ("reset -40 7.77 midp=0.867 midn=0.871",
     {"kind": "reset", "history": "-40", "guess_mv": 7.77, "forced": {"midp": 0.867, "midn": 0.871}}),
    ("track +850 8.6 topp=vcm topn=vcm",
     {"kind": "track", "history": "+850", "guess_mv": 8.6, "forced": {"topp": "vcm", "topn": "vcm"}}),
]


@pytest.mark.parametrize("text, probe", PROBES)
def test_probe_is_read(text, probe):
    assert memoryprobe.parse(text) == probe


@pytest.mark.parametrize("text", ["nodes", "nodes x", "reset -40 7.77", "reset +400 7.77 midp=0.8",
                                  "track -40 7.7 topp", "track -40 7.7 topp=0.4 topp=0.5", "hold -40 7.7 topp=vcm",
                                  "reset -40 7.77 midp=high"])
def test_garbled_probe_fails(text):
    with pytest.raises(ValueError):
        memoryprobe.parse(text)


def test_forcing_lines_name_the_nets():
    lines = memoryprobe.forcing_lines("reset", {"midp": 0.867, "midn": 0.871}, 0.45)
    assert "sforce0 xcmp.midp force0 gate 0 forcing" in lines
    assert "vforce1 force1 0 0.871000" in lines
    lines = memoryprobe.forcing_lines("track", {"topp": "vcm"}, 0.45)
    assert "sforce0 topp force0 gate 0 forcing" in lines
    assert "vforce0 force0 0 0.450000" in lines


def test_hold_instant_is_where_pt_falls():
    step = trimbench.STEP_CYCLES * trimbench.PERIOD
    times = np.linspace(1000.0, 1000.0 + step, int(step * 100) + 1)
    falls = 1000.0 + trimbench.TRACK * trimbench.PERIOD + 0.4
    pt = np.where(times < falls, 1.2, 0.0)
    hold, fire = memoryprobe.instants(times, pt, 1000.0, 1.2)
    assert hold == pytest.approx(falls, abs=0.01)
    assert fire == pytest.approx(1000.0 + trimbench.FIRE * trimbench.PERIOD)
    with pytest.raises(ngspice.SimulationError):
        memoryprobe.instants(times, np.full_like(times, 1.2), 1000.0, 1.2)
