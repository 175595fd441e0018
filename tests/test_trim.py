import numpy as np
import pytest

from juris.trim import LSB_MV, MID_SCALE, TRIM_ZERO, majority, trim


class Comparator:
    """A comparator with a known offset, a linear trim and optional noise, all in mV."""

    def __init__(self, offset, step, slope=1, noise=0.0, seed=1):
        self.offset, self.step, self.slope, self.noise = offset, step, slope, noise
        self.random = np.random.default_rng(seed)
        self.asked = 0

    def residue(self, code):
        return self.offset + self.slope * self.step * (code - TRIM_ZERO)

    def __call__(self, code, dac, count):
        self.asked += count
        level = self.residue(code) + (dac - MID_SCALE) * LSB_MV
        return [bool(level + self.noise * self.random.standard_normal() > 0) for _ in range(count)]


PLACES = [0.1, 1.0, 1.7, 1.8, 2.4]
STEPS = [2.0, 2.5, 3.0]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("past", PLACES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("slope", [1, -1])
@pytest.mark.parametrize("codes", [0, 4, 9])
def test_residue_within_one_lsb(step, past, sign, slope, codes):
    comparator = Comparator(sign * (codes * step + past), step, slope)
    result = trim(comparator, slope)
    assert abs(comparator.residue(result.code)) <= LSB_MV


def test_known_code():
    # 7.3 mV with 2.5 mV steps: codes 13 to 16 leave -0.2, 2.3, 4.8 and 7.3 mV
    comparator = Comparator(7.3, 2.5, slope=1)
    assert trim(comparator, 1).code == 13
    comparator = Comparator(7.3, 2.5, slope=-1)
    assert trim(comparator, -1).code == 19


def test_closing_decision_moves_one_code():
    # The search stops on code 17 with -2.0 mV, more than one LSB below zero
    comparator = Comparator(-2.0 - 2.5, 2.5, slope=1)
    assert trim(comparator, 1).code == 18
    comparator = Comparator(-1.5 - 2.5, 2.5, slope=1)
    assert trim(comparator, 1).code == 17


def test_wrong_slope_is_caught_by_the_residue():
    comparator = Comparator(10.0, 2.5, slope=1)
    result = trim(comparator, -1)
    assert abs(comparator.residue(result.code)) > 2.0


def test_noiseless_search_stops_at_the_majority():
    comparator = Comparator(3.3, 2.5)
    result = trim(comparator, 1, search_votes=7, final_votes=31)
    assert result.decisions == comparator.asked == 5 * 4 + 16


@pytest.mark.parametrize("seed", range(40))
def test_residue_with_noise(seed):
    rng = np.random.default_rng(1000 + seed)
    offset = rng.uniform(-30, 30)
    step = rng.uniform(2.0, 3.0)
    comparator = Comparator(offset, step, noise=0.35, seed=seed)
    result = trim(comparator, 1)
    assert abs(comparator.residue(result.code)) <= 2.0


def test_majority_counts_votes():
    stream = iter([True, False, True, True, False, True, False])
    above, asked = majority(lambda code, dac, count: [next(stream) for _ in range(count)], 16, MID_SCALE, 7)
    assert (above, asked) == (True, 6)
    stream = iter([False, True, False, False, True, True, False])
    above, asked = majority(lambda code, dac, count: [next(stream) for _ in range(count)], 16, MID_SCALE, 7)
    assert (above, asked) == (False, 7)


def test_majority_needs_an_odd_count():
    with pytest.raises(ValueError):
        majority(Comparator(0, 2.5), 16, MID_SCALE, 4)


@pytest.mark.parametrize("answer", [[True], [1, 0, 1, 1], ["yes"] * 4, []])
def test_garbled_decisions_fail(answer):
    with pytest.raises(ValueError):
        majority(lambda code, dac, count: answer, 16, MID_SCALE, 7)


def test_slope_must_be_a_sign():
    with pytest.raises(ValueError):
        trim(Comparator(0, 2.5), 2)
