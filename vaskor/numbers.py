# ==============================================================================
# vaskor/numbers.py   Checks of single numbers shared by the model's modules
# ==============================================================================
import math


def finite(value, name, error=ValueError):
    """value as a float, or error raised if it is no number or not finite."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise error(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise error(f"{name} is not finite: {value}")
    return value
