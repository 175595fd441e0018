import math

import numpy as np
import pytest

from juris.spectrum import CONVERSIONS, CYCLES, figures, read_record

LSB_PEAK = 480.0  # amplitude in codes, a little below full scale


def sine(cycles=CYCLES, count=CONVERSIONS, amplitude=LSB_PEAK, phase=0.1):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


def quantised(wave):
    return np.clip(np.floor(512 + wave), 0, 1023).astype(int)


def write(tmp_path, words):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{word}\n" for word in words))
    return path


def test_quantised_sine_reads_its_own_sndr():
    wave = sine()
    codes = quantised(wave)
    error = codes - 512 - wave
    known = 10 * math.log10((LSB_PEAK ** 2 / 2) / np.var(error))
    sndr, sfdr = figures(codes, CYCLES)
    assert sndr == pytest.approx(known, abs=0.1)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 + 20 * math.log10(LSB_PEAK / 512), abs=0.3)
    assert sfdr > sndr + 10


@pytest.mark.parametrize("spur_bin", [CYCLES - 5, CYCLES + 2, 6, 700])
def test_spur_reads_as_sfdr_either_side_of_the_carrier(spur_bin):
    wave = sine() + LSB_PEAK * 10 ** (-75 / 20) * np.sin(2 * np.pi * spur_bin * np.arange(CONVERSIONS) / CONVERSIONS)
    sndr, sfdr = figures(wave, CYCLES)
    assert sfdr == pytest.approx(75.0, abs=0.01)
    assert sndr == pytest.approx(75.0, abs=0.01)


def test_largest_of_two_spurs_is_taken():
    count = np.arange(CONVERSIONS)
    wave = (sine() + LSB_PEAK * 10 ** (-80 / 20) * np.sin(2 * np.pi * (CYCLES - 9) * count / CONVERSIONS)
            + LSB_PEAK * 10 ** (-70 / 20) * np.sin(2 * np.pi * (CYCLES + 9) * count / CONVERSIONS))
    sndr, sfdr = figures(wave, CYCLES)
    assert sfdr == pytest.approx(70.0, abs=0.01)
    assert sndr == pytest.approx(-10 * math.log10(10 ** -7 + 10 ** -8), abs=0.01)


def test_harmonics_fold_away_from_carrier_and_dc():
    for order in range(2, 10):
        folded = order * CYCLES % CONVERSIONS
        folded = min(folded, CONVERSIONS - folded)
        assert abs(folded - CYCLES) >= 6 and folded >= 6


def test_record_reads_back(tmp_path):
    codes = list(quantised(sine()))
    assert read_record(write(tmp_path, codes)) == codes


@pytest.mark.parametrize("words", [
    [],
    [512] * (CONVERSIONS - 1),
    [512] * (CONVERSIONS + 1),
    [512] * (CONVERSIONS - 1) + [1024],
    [512] * (CONVERSIONS - 1) + [-3],
    [512] * (CONVERSIONS - 1) + ["x"],
    [512] * (CONVERSIONS - 1) + ["511.5"],
])
def test_garbled_record_fails(tmp_path, words):
    with pytest.raises(ValueError):
        read_record(write(tmp_path, words))


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_record(tmp_path / "none.txt")


@pytest.mark.parametrize("cycles, record", [
    (CYCLES, quantised(sine(cycles=CYCLES + 0.3))),   # tone between bins
    (1024, quantised(sine(cycles=CYCLES))),           # shares a factor with the record
    (CYCLES, quantised(sine(cycles=CYCLES - 40))),    # carrier bin empty
    (CYCLES, np.full(CONVERSIONS, 512)),              # no tone at all
    (CYCLES, quantised(sine())[:100]),                # too short for its carrier
    (1100, quantised(sine())),                        # carrier above Nyquist
])
def test_non_coherent_or_missing_carrier_fails(cycles, record):
    with pytest.raises(ValueError):
        figures(record, cycles)
