import math
import numbers

BITS = 4
FIXED, STEP = 0.696, 0.038  # bank capacitance at code 0 and per code, over its nominal value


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


def check_falling(found):
    """Fail unless f0 falls at every step between the codes of a dict of code to f0."""
    codes = sorted(found)
    if any(found[low] <= found[high] for low, high in zip(codes, codes[1:])):
        listed = ", ".join(f"{code}: {found[code] / 1e6:.4f} MHz" for code in codes)
        raise ValueError(f"f0 does not fall with the trim code ({listed})")


def nearest(measure, target=5e6, first=2**(BITS - 1)):
    """The code whose f0 is nearest the target, from as few codes as the bank allows.

    measure takes a list of codes and returns their f0 as a dict. f0 must fall at every code
    step, as the bank adds one LSB of capacitance per step. Then the two codes that straddle
    the target hold the nearest one, and the answer is the one that search() gives over every
    code. Returns (code, f0, found) with found the dict of every code measured.
    """
    count = 2**BITS
    found = {}

    def take(codes):
        wanted = sorted({code for code in codes if 0 <= code < count} - set(found))
        if not wanted:
            raise ValueError(f"trim search has no code left to measure after {sorted(found)}")
        measured = measure(wanted)
        for code in wanted:
            f0 = float(measured[code])
            if not math.isfinite(f0):
                raise ValueError(f"trim code {code} gave f0 = {f0}")
            found[code] = f0

    # First guess from one code, with f0 inversely proportional to the bank's capacitance
    take([first])
    scale = found[first] * (FIXED + STEP * first)
    guess = min(range(count), key=lambda code: abs(scale / (FIXED + STEP * code) - target))
    take([guess - 1, guess, guess + 1])

    # Close in until two adjacent codes straddle the target
    while True:
        check_falling(found)
        codes = sorted(found)
        above = [code for code in codes if found[code] >= target]
        below = [code for code in codes if found[code] < target]
        if not below:
            if codes[-1] == count - 1:
                return codes[-1], found[codes[-1]], found
            take([codes[-1] + 1])
        elif not above:
            if codes[0] == 0:
                return 0, found[0], found
            take([codes[0] - 1])
        elif below[0] - above[-1] > 1:
            take([above[-1] + 1, below[0] - 1])
        else:
            low, high = above[-1], below[0]
            code = low if found[low] - target <= target - found[high] else high
            return code, found[code], found


def code_bits(code):
    """Levels of trim3..trim0 (MSB first) as 0 or 1."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 2**BITS:
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {2**BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in reversed(range(BITS))]
