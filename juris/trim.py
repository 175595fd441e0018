from dataclasses import dataclass

LSB_MV = 1800.0 / 1024
TRIM_BITS = 5
TRIM_ZERO = 1 << (TRIM_BITS - 1)
TRIM_CODES = 1 << TRIM_BITS
MID_SCALE = 512


@dataclass
class Result:
    code: int
    decisions: int


def majority(decide, trim_code, dac_code, votes):
    """Majority of an odd number of decisions, asked for in batches that stop once it is reached."""
    if votes < 1 or votes % 2 == 0:
        raise ValueError(f"a majority needs an odd number of votes, not {votes}")
    need = votes // 2 + 1
    high = low = asked = 0
    while high < need and low < need:
        batch = need - max(high, low)
        answers = list(decide(trim_code, dac_code, batch))
        if len(answers) != batch or any(not isinstance(answer, bool) for answer in answers):
            raise ValueError(f"expected {batch} decisions as booleans, got {answers!r}")
        high += sum(answers)
        low += batch - sum(answers)
        asked += batch
    return high >= need, asked


def trim(decide, slope, search_votes=7, final_votes=31):
    """Trim code for a comparator whose inputs are shorted.

    The offset is the differential input at which the decision at mid-scale flips.
    decide(trim_code, dac_code, count) returns count decisions, each True when the
    comparator sees the top plates of P above N, which is when the input lies below
    the level of dac_code. slope is +1 when raising the trim code raises the offset,
    -1 when it lowers it, as on the macro.
    """
    if slope not in (1, -1):
        raise ValueError(f"slope is +1 or -1, not {slope!r}")

    # Work on a code that raises the offset, whatever the circuit's polarity.
    def to_trim(rising):
        return rising if slope > 0 else TRIM_CODES - 1 - rising

    total = 0

    # BINARY SEARCH ON THE SIGN AT MID-SCALE
    # Ends on the highest rising code whose offset is not above zero, the lowest
    # TRIM code on the macro at which shorted inputs convert at or above mid-scale.
    # The residue lies between one step below zero and zero.
    rising = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = rising | (1 << bit)
        above, asked = majority(decide, to_trim(trial), MID_SCALE, search_votes)
        total += asked
        if not above:
            rising = trial

    # CLOSING DECISION ONE LSB ABOVE MID-SCALE
    # Code 513 moves only the unit capacitor, so no carry error enters. A residue
    # more than one LSB below zero, where shorted inputs convert at 513 or more,
    # takes the next rising code, one TRIM code lower on the macro.
    above, asked = majority(decide, to_trim(rising), MID_SCALE + 1, final_votes)
    total += asked
    if not above and rising < TRIM_CODES - 1:
        rising += 1
    return Result(to_trim(rising), total)
