import pytest

from juris import ngspice
from juris.convert import POSITIONS, code_errors, differential, ideal_code, read_codes


def test_ideal_code_known_points():
    assert ideal_code(0.0) == 512
    assert ideal_code(-1e-6) == 511
    assert ideal_code(0.45) == 768
    assert ideal_code(0.9) == 1023
    assert ideal_code(-0.9) == 0
    assert ideal_code(differential(700.5)) == 700
    assert ideal_code(differential(3.5)) == 3


def test_positions_span_full_scale():
    codes = sorted(ideal_code(differential(position)) for position in POSITIONS)
    assert codes[0] < 8 and codes[-1] > 1015 and {511, 512} <= set(codes)


def test_worst_error_in_both_orders():
    inputs = [differential(100.5), differential(900.5)]
    assert code_errors([101, 898], inputs) == ([1, -2], -2)
    assert code_errors([898, 101], inputs[::-1]) == ([-2, 1], -2)
    assert code_errors([103, 899], inputs) == ([3, -1], 3)


@pytest.mark.parametrize("codes", [[100], [100, None], [100, 1024], [100, -1], [], [100.0, 900]])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        code_errors(codes, [differential(100.5), differential(900.5)])


def bits(code, conversion=0):
    return {f"code_{conversion}_{bit}": float(code >> bit & 1) for bit in range(10)}


def test_read_codes_keeps_bit_order():
    found = bits(0b1000000001) | bits(0b0000000110, 1)
    assert read_codes(found, 2) == [513, 6]


def test_missing_bit_fails():
    found = bits(700)
    del found["code_0_9"]
    with pytest.raises(ngspice.SimulationError):
        read_codes(found, 1)


def test_undecided_level_fails():
    found = bits(700) | {"code_0_3": 0.5}
    with pytest.raises(ngspice.SimulationError):
        read_codes(found, 1)
