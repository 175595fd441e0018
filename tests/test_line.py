import numpy as np
import pytest

from juris.line import minimax_line


def test_straight_line_has_no_deviation():
    x = np.linspace(-0.9, 0.9, 9)
    offset, slope, deviation = minimax_line(x, 0.002 - 0.98 * x)
    assert offset == pytest.approx(0.002, abs=1e-9)
    assert slope == pytest.approx(-0.98, abs=1e-9)
    assert deviation == pytest.approx(0, abs=1e-9)


def test_cubic_bow_against_chebyshev():
    # x^3 on [-1, 1] is best matched by 3x/4, with a worst deviation of 1/4
    x = np.linspace(-1, 1, 41)
    offset, slope, deviation = minimax_line(x, 2e-3 * x**3)
    assert slope == pytest.approx(1.5e-3, rel=1e-6)
    assert deviation == pytest.approx(0.5e-3, rel=1e-6)


def test_bend_of_either_sign():
    x = np.linspace(-1, 1, 9)
    up = minimax_line(x, 0.3 * x + 1e-3 * x**2)[2]
    down = minimax_line(x, 0.3 * x - 1e-3 * x**2)[2]
    assert up == pytest.approx(0.5e-3, rel=1e-6) and down == pytest.approx(0.5e-3, rel=1e-6)


def test_order_of_points_does_not_matter():
    x = np.array([-0.8, 0.1, 0.5, -0.2, 0.9])
    y = 0.5 * x + np.array([1e-4, -3e-4, 2e-4, 0, -1e-4])
    assert minimax_line(x, y)[2] == pytest.approx(minimax_line(x[::-1], y[::-1])[2])


@pytest.mark.parametrize("x, y", [([0, 1], [0, 1]), ([0, 1, 2], [0, 1]), ([1, 1, 1], [0, 1, 2]), ([0, 1, 2], [0, np.nan, 2])])
def test_bad_points_fail(x, y):
    with pytest.raises(ValueError):
        minimax_line(x, y)
