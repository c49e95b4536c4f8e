# ==============================================================================
# bench_values.py                    Number reading shared by the command benches
# ==============================================================================
import math


def finite(text, where, error):
    """The number in text, or error naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"not a number in {where}: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"not a finite number in {where}: {text!r}")
    return value


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
