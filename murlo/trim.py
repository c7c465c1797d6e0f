"""Production trim: pick the divider code from one reading at code 1000.

The loop holds FB at VREF plus the amplifier's offset whatever the code,
so VOUT(code) = VOUT(1000) * ratio(1000) / ratio(code), where ratio is the
share of the string below the selected tap.
"""

import math

TOTAL_UNITS = 216
MEASURED_CODE = 8
TARGET = 1.2
CODES = range(16)

# Untrimmed readings outside this window point at a broken part, not a trim.
READING_WINDOW = (1.05, 1.35)


class TrimError(ValueError):
    pass


def units_below(code):
    if code not in CODES:
        raise TrimError(f"code {code!r} is not 0 to 15")
    return 116 - code


def tap_ratio(code):
    return units_below(code) / TOTAL_UNITS


def predicted_vout(reading, code, measured_code=MEASURED_CODE):
    return reading * tap_ratio(measured_code) / tap_ratio(code)


def pick_code(reading, target=TARGET, measured_code=MEASURED_CODE):
    """Code whose predicted output lies nearest the target."""
    try:
        reading = float(reading)
    except (TypeError, ValueError):
        raise TrimError(f"reading {reading!r} is not a number") from None
    if not math.isfinite(reading):
        raise TrimError(f"reading {reading} is not finite")
    low, high = READING_WINDOW
    if not low <= reading <= high:
        raise TrimError(f"reading {reading:.4f} V is outside {low} to {high} V")

    outputs = {code: predicted_vout(reading, code, measured_code) for code in CODES}
    best = min(CODES, key=lambda code: abs(outputs[code] - target))

    # Past either end of the range the nearest code is more than half a step off.
    low_end = outputs[0] - (outputs[1] - outputs[0]) / 2
    high_end = outputs[15] + (outputs[15] - outputs[14]) / 2
    if not low_end <= target <= high_end:
        raise TrimError(f"reading {reading:.4f} V is beyond the trim range")
    return best


def reading_window(target=TARGET, measured_code=MEASURED_CODE):
    """Readings at the measured code that the trim can bring to within half a step of target.

    A reading r predicts r k(code) at each code, so the range's ends are target/b and target/a,
    where a and b are the end codes' factors stretched by half a step.
    """
    factors = [predicted_vout(1.0, code, measured_code) for code in CODES]
    low_factor = factors[0] - (factors[1] - factors[0]) / 2
    high_factor = factors[15] + (factors[15] - factors[14]) / 2
    return target / high_factor, target / low_factor


def code_bits(code):
    units_below(code)
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
