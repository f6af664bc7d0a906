"""Trim code to pins"""

UNTRIMMED_CODE = 8
CODES = 16
BITS = 4


class CalibrationError(ValueError):
    pass


def pins(code):
    """The level of trim0 to trim3 for a code: pin k carries bit k, so a set pin shorts its 2**k segment."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise CalibrationError(f"trim code {code!r} is not a whole number from 0 to {CODES - 1}")
    return tuple(code >> bit & 1 for bit in range(BITS))
