import numpy as np
import pytest

from juris.linearity import dnl_inl, dnl_ok, read_codes

HITS = 64


def ramp_codes(widths, hits=HITS, overrange=2):
    """Codes of a noiseless ramp through a quantiser whose inner codes 1 to 1022 have the given widths in LSB."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])  # transitions 1 to 1023 at edges
    inputs = np.arange(-overrange * hits, (len(widths) + overrange) * hits) / hits + 0.5 / hits
    return np.searchsorted(edges, inputs, side="right")


def ideal_widths():
    return np.ones(1022)


def test_ideal_ramp_has_no_dnl():
    dnl, inl = dnl_inl(ramp_codes(ideal_widths()))
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9


def test_missing_and_wide_codes():
    widths = ideal_widths()
    widths[299], widths[300] = 0.0, 2.0  # code 300 missing, 301 twice as wide
    widths[599], widths[600] = 1.5, 0.5  # code 600 wide, 601 narrow
    dnl, _ = dnl_inl(ramp_codes(widths))
    assert dnl[299] == pytest.approx(-1.0)
    assert dnl[300] == pytest.approx(1.0)
    assert dnl[599] == pytest.approx(0.5)
    assert dnl[600] == pytest.approx(-0.5)
    others = np.delete(dnl, [299, 300, 599, 600])
    assert np.abs(others).max() < 1e-9


@pytest.mark.parametrize("wide, expected, within", [(1.4, 0.4, True), (1.6, 0.6, False), (0.4, 0.6, False)])
def test_a_code_on_either_side_of_the_limit(wide, expected, within):
    widths = ideal_widths()
    widths[700], widths[701] = wide, 2 - wide
    dnl, _ = dnl_inl(ramp_codes(widths))
    assert np.abs(dnl).max() == pytest.approx(expected, abs=1 / HITS)
    assert dnl_ok(dnl) == within


def test_inl_of_a_bow():
    widths = ideal_widths() + 0.2 * np.sin(np.linspace(0, 2 * np.pi, 1022))
    dnl, inl = dnl_inl(ramp_codes(widths, hits=256))
    assert np.abs(dnl).max() == pytest.approx(0.2, abs=0.01)
    assert np.abs(inl).max() == pytest.approx(0.2 * 1022 / np.pi, rel=0.02)


def test_a_ramp_that_misses_an_end_fails():
    codes = ramp_codes(ideal_widths())
    with pytest.raises(ValueError, match="both ends"):
        dnl_inl(codes[codes < 1023])


def test_too_few_hits_fail():
    with pytest.raises(ValueError, match="too few"):
        dnl_inl(ramp_codes(ideal_widths(), hits=2))


@pytest.mark.parametrize("text", ["", "12\n13\nxyz\n", "12\n1024\n", "12\n-1\n", "3.5\n"])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_codes(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        read_codes(tmp_path / "codes.txt")
