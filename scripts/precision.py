"""Figures of a signoff run, rounded to the digits that their benches repeat."""

import math
from decimal import ROUND_CEILING, ROUND_FLOOR, ROUND_HALF_UP, Decimal, InvalidOperation

# Significant digits by unit: the digits in which two extractions of the same layout agreed, less
# one. Figures that no extraction moved keep their bench's step (V) or, for delays, the digits of
# the contention delay.
DIGITS = {
    "ps": 3,
    "ns": 3,
    "uA": 3,
    "nA": 2,
    "pA": 2,
    "V": 4,
    "mV": 4,
    "% of VDD": 4,
    "% of VDDH": 4,
    "P/N": 5,
    "ratio": 5,
}

# Where the digits come from, written into every file of recorded figures
EVIDENCE = (
    "the benches of the signoff 1.6c runs of hasp (report written 2026-12-20 09:53 UTC) and hasp_stress (09:57 UTC), "
    "rerun on the second extraction of the same layouts that signoff extract wrote into build/extracted, moved "
    "lsup_1_seq_ivddh_settled_pa at slow_1p08V_3p00V_m40C from 0.0100472 to 0.0100641 pA, lsdn_2_input_ivdd_na at "
    "typ_1p20V_3p30V_25C from 0.0566089 to 0.0566153 nA, lsup_1_flip_ns at ss_1p08V_3p60V_125C from 346.537 to "
    "346.559 ns, lsup_1_seq_ivddh_peak_ua at typ_1p20V_3p30V_25C from 39.5092 to 39.5088 uA and the error figures "
    "in their sixth digit; every other figure stayed the same, and so did every figure whose cell and bench were "
    "unchanged between the recorded runs of each configuration since 2026-12-20 00:38 UTC"
)


class PrecisionError(Exception):
    pass


def digits(unit):
    if unit not in DIGITS:
        raise PrecisionError(f"no precision is set for the unit {unit!r}")
    return DIGITS[unit]


def rounding(value, minimum=None, maximum=None):
    """The rounding that never carries a figure across a limit: up under a max, down over a min.

    Between two limits the figure is rounded towards the nearer one, and a figure without a limit
    to the nearest digit.
    """
    # A tie goes away from zero, so that 346.5, which the contention bench printed for 346.537,
    # rounds as 346.537 and the 346.6 of another extraction do
    if minimum is None and maximum is None:
        return ROUND_HALF_UP
    if minimum is None:
        return ROUND_CEILING
    if maximum is None:
        return ROUND_FLOOR
    return ROUND_CEILING if 2 * value > Decimal(str(minimum)) + Decimal(str(maximum)) else ROUND_FLOOR


def rounded(value, unit, minimum=None, maximum=None):
    """Text of a figure (a number or the text a bench printed) to the significant digits of its unit."""
    try:
        number = Decimal(value if isinstance(value, str) else repr(float(value)))
    except (InvalidOperation, TypeError, ValueError):
        raise PrecisionError(f"{value!r} is not a number") from None
    if not number.is_finite():
        raise PrecisionError(f"{value!r} is not a number")
    places = digits(unit)
    if number == 0:
        return "0"

    # Significant digits keep every figure away from zero, so no sign is lost
    quantum = Decimal(1).scaleb(number.adjusted() - places + 1)
    result = number.quantize(quantum, rounding=rounding(number, minimum, maximum))
    text = f"{float(result):g}"
    if Decimal(text) != result or math.copysign(1, float(text)) != math.copysign(1, float(number)):
        raise PrecisionError(f"{value!r} rounded to {result} does not print as itself ({text})")
    return text


def describe(units):
    """The precision of the given units, in words."""
    listed = ", ".join(f"{unit} to {digits(unit)}" for unit in dict.fromkeys(units))
    return (f"significant digits by unit: {listed}; a figure with only a max is rounded up, one with only a min down, "
            "one with both towards the nearer limit and one without a limit to the nearest digit, so that no figure "
            "crosses its limit")
