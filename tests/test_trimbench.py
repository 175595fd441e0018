import pytest

from juris import ngspice
from juris.trimbench import UNIT_FF, Bench, decisions, group_data, group_side, trim_range


def test_group_side_matches_units():
    # one unit is the 1.5 um square itself; 512 units hold 512 times its capacitance
    assert group_side(1) == pytest.approx(1.5, abs=1e-3)
    side = group_side(512)
    assert 1.5 * side**2 + 0.16 * side == pytest.approx(512 * UNIT_FF, rel=1e-9)


@pytest.mark.parametrize("code, p, n", [
    (512, {"msb": 1, "middle": 0, "lsb": 0, "dummy": 0}, {"msb": 0, "middle": 1, "lsb": 1, "dummy": 1}),
    (513, {"msb": 1, "middle": 0, "lsb": 1, "dummy": 0}, {"msb": 0, "middle": 1, "lsb": 0, "dummy": 1}),
    (511, {"msb": 0, "middle": 1, "lsb": 1, "dummy": 0}, {"msb": 1, "middle": 0, "lsb": 0, "dummy": 1}),
])
def test_group_data_of_both_sides(code, p, n):
    assert {name: group_data(name, code, "p") for name in p} == p
    assert {name: group_data(name, code, "n") for name in n} == n


def test_split_middle_group_fails():
    with pytest.raises(ValueError):
        group_data("middle", 0b1000000010, "p")


def test_decisions_read_both_ways():
    found = {"out_0": 1.19, "ready_0": 1.2, "out_1": 0.01, "ready_1": 1.1}
    assert decisions(found, 2, 1.2) == [True, False]
    found = {"out_0": 0.01, "ready_0": 1.2, "out_1": 1.19, "ready_1": 1.1}
    assert decisions(found, 2, 1.2) == [False, True]


@pytest.mark.parametrize("found", [
    {"out_0": 1.2},
    {"out_0": 1.2, "ready_0": 0.1},
    {"out_0": 0.6, "ready_0": 1.2},
])
def test_missing_or_undecided_step_fails(found):
    with pytest.raises(ngspice.SimulationError):
        decisions(found, 1, 1.2)


class Steps(Bench):
    """A bench whose steps come from a list instead of ngspice."""

    def __init__(self, answers):
        self.answers, self.asked = list(answers), 0

    def compare(self, trim_code, dac_code, inputs_mv):
        self.asked += len(inputs_mv)
        return [self.answers.pop(0) for _ in inputs_mv]


def test_one_step_stands_for_the_batch():
    for answer in (True, False):
        bench = Steps([answer])
        assert bench(16, 513, 16) == [answer] * 16
        assert bench.asked == 1


def test_trim_range_is_the_smaller_move():
    # offsets fall as the code rises: code 0 at +40, code 16 at +2, code 31 at -33 mV
    assert trim_range(40.0, 2.0, -33.0) == pytest.approx(35.0)
    assert trim_range(32.0, 2.0, -33.0) == pytest.approx(30.0)


def test_trim_range_of_a_trim_turning_the_wrong_way_is_negative():
    assert trim_range(-40.0, 0.0, 38.0) == pytest.approx(-40.0)
    assert trim_range(-40.0, 0.0, 38.0, slope=1) == pytest.approx(38.0)
