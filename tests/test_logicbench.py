import pytest

from juris.logicbench import BenchError, summary

CLEAN = "SUMMARY checks=2976 failures=0 codes=22\nbench.sv:333: $finish called at 8718750000 (1fs)\n"


def test_clean_bench():
    assert summary(CLEAN, "failures") == (0, 2976)


def test_failures_are_counted():
    log = ("FAIL 488.281 ns: dp 0000000000 dn 1111111111 in the low phase of cycle 1, not the mid-scale preset\n"
           "FAIL 507.812 ns: dp moved to 1000000000 before the first decision was stored\n"
           "SUMMARY checks=3009 failures=2 codes=22\n")
    assert summary(log, "failures") == (2, 3009)


def test_reset_unknowns_are_counted():
    log = "UNKNOWN 5.100 ns, reset asserted, clock unknown: code bit 3 is x\nSUMMARY checks=2871 unknowns=1\n"
    assert summary(log, "unknowns") == (1, 2871)


@pytest.mark.parametrize("log", [
    "",
    "bench.sv:333: $finish called at 8718750000 (1fs)\n",
    "SUMMARY checks=2976 failures=\n",
    "SUMMARY checks=2976 failures=none codes=22\n",
    "SUMMARY checks=2976 failures=-1 codes=22\n",
    "SUMMARY checks=2976 failures=0 codes=22 trailing\n",
    "SUMMARY checks=2976 unknowns=0\n",
    "SUMMARY checks=0 failures=0 codes=0\n",
    CLEAN + CLEAN,
    "SUMMARY checks=3 failures=4 codes=0\n" + "FAIL 1.000 ns: x\n" * 4,
])
def test_garbled_or_missing_summary_fails(log):
    with pytest.raises(BenchError):
        summary(log, "failures")


def test_summary_must_agree_with_reported_failures():
    with pytest.raises(BenchError):
        summary("FAIL 1.000 ns: sample is 1 in the high phase of cycle 15\n" + CLEAN, "failures")
    with pytest.raises(BenchError):
        summary("SUMMARY checks=2976 failures=1 codes=22\n", "failures")
