import numpy as np
import pytest

from juris.ngspice import SimulationError
from juris.oxide import excursions, oxide_figures, read_record, worst_figures

VDD = 1.2


def test_triangle_over_vdd():
    # 60 mV peak; over VDD and its 1 mV margin from 1.508 ns to 2.492 ns
    time = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    stress = np.array([1.1, 1.14, 1.26, 1.14, 1.1])
    peak, longest, settled = oxide_figures(time, stress, VDD)
    assert peak == pytest.approx(60)
    assert longest == pytest.approx(1 - 2 / 120)
    assert settled == 1


def test_longest_of_two_spans_in_both_orders():
    time = np.arange(12) * 1e-9
    short = [1.1, 1.3, 1.1]  # about 1 ns over VDD
    long = [1.1, 1.3, 1.3, 1.3, 1.1]  # about 3 ns over VDD
    for first, second in ((short, long), (long, short)):
        stress = np.array(first + [1.0] * (12 - len(short) - len(long)) + second)
        assert oxide_figures(time, stress, VDD)[1] == pytest.approx(2.99)


def test_no_excursion_reads_zero():
    time = np.linspace(0, 1e-8, 11)
    assert oxide_figures(time, np.full(11, 1.0), VDD) == (0.0, 0.0, 1)


def test_level_left_over_vdd_is_unsettled():
    time = np.linspace(0, 1e-8, 11)
    stress = np.where(time > 4.5e-9, 1.25, 1.0)
    peak, longest, settled = oxide_figures(time, stress, VDD)
    assert settled == 0
    assert longest == pytest.approx(5.196)  # crossing at 4.804 ns
    assert excursions(time, stress, VDD)[-1][1] == time[-1]


def test_record_is_read(tmp_path):
    path = tmp_path / "oxide.txt"
    path.write_text(" 0.000000e+00  1.100000e+00\n 1.000000e-09  1.250000e+00\n 2.000000e-09  1.100000e+00\n")
    time, stress = read_record(path)
    assert list(stress) == [1.1, 1.25, 1.1]


@pytest.mark.parametrize("text", ["", "0 1.1\n", "0 1.1 3\n1e-9 1.2 3\n", "0 1.1\n0 1.2\n", "0 nan\n1e-9 1\n", "0 x\n1 2\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "oxide.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_record(tmp_path / "oxide.txt")


def write(path, rows):
    path.write_text("".join(f"{time:.6e} {level:.6e}\n" for time, level in rows))
    return path


def test_worst_is_taken_over_records_in_both_orders(tmp_path):
    early = write(tmp_path / "oxide_a.txt", [(0, 1.1), (1e-9, 1.29), (2e-9, 1.1)])
    late = write(tmp_path / "oxide_b.txt", [(0, 1.1), (1e-9, 1.22), (2e-9, 1.22), (3e-9, 1.22), (4e-9, 1.1)])
    for paths in ([early, late], [late, early]):
        peak, peak_at, longest, longest_at, settled, unsettled = worst_figures(paths, VDD)
        assert (peak_at, longest_at) == ("oxide_a.txt", "oxide_b.txt")
        assert peak == pytest.approx(90)
        assert settled == 1 and unsettled == []


def test_one_unsettled_record_fails_the_set(tmp_path):
    good = write(tmp_path / "oxide_a.txt", [(0, 1.1), (1e-9, 1.1)])
    bad = write(tmp_path / "oxide_b.txt", [(0, 1.1), (1e-9, 1.3)])
    assert worst_figures([good, bad], VDD)[4:] == (0, ["oxide_b.txt"])


def test_no_records_fail():
    with pytest.raises(SimulationError):
        worst_figures([], VDD)


def test_microvolts_over_vdd_count_as_within():
    time = np.linspace(0, 1e-7, 101)
    stress = np.full(101, VDD + 10e-6)
    peak, longest, settled = oxide_figures(time, stress, VDD)
    assert longest == 0.0 and settled == 1
    assert peak == pytest.approx(0.01)
