import math
import numbers

BITS = 4


def search(measure, codes=range(16), target=5e6):
    """Sweep the trim codes and pick the one whose f0 is nearest the target.

    Returns (code, f0, results) with results the list of (code, f0) in sweep order.
    Ties go to the lower code.
    """
    results = []
    for code in codes:
        f0 = float(measure(code))
        if not math.isfinite(f0):
            raise ValueError(f"trim code {code} gave f0 = {f0}")
        results.append((code, f0))
    if not results:
        raise ValueError("no trim codes to search")
    code, f0 = min(results, key=lambda result: (abs(result[1] - target), result[0]))
    return code, f0, results


def code_bits(code):
    """Levels of trim3..trim0 (MSB first) as 0 or 1."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 2**BITS:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {2**BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in reversed(range(BITS))]
