# =============================================================================
# search.py            HODEC trim code searches
# =============================================================================


class SearchError(RuntimeError):
    """A search that ended at a full code with its error still of the first sign."""


def binary_search(evaluate, bits, rising=True):
    """Code of bits width whose error is nearest zero, for a monotonic error.

    evaluate(code) returns the error. With rising set the error grows with
    the code. Each bit is kept while the error stays below zero, then the code
    found and its neighbour across the zero are compared and the smaller error
    kept, so the residue is half a step and not a whole one.
    """
    sign = 1 if rising else -1
    seen = {}

    def error(code):
        if code not in seen:
            seen[code] = evaluate(code)
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if sign * error(trial) <= 0:
            code = trial

    full = (1 << bits) - 1
    if sign * error(code) > 0:
        raise SearchError(f"the error {error(code):.4g} is already past zero at code 0")
    if sign * error(code) < 0:
        if code == full:
            raise SearchError(f"the error {error(code):.4g} keeps its first sign at the full code {full}")
        if abs(error(code + 1)) < abs(error(code)):
            code += 1
    return code, error(code), dict(sorted(seen.items()))


def signed_search(evaluate, bits):
    """Sign and magnitude of an offset code that cancels a signed error.

    evaluate(sign, code) returns the residual error, which falls as code grows
    when sign is chosen against the error at code 0.
    """
    start = evaluate(0, 0)
    sign = 0 if start > 0 else 1

    def magnitude_error(code):
        value = evaluate(sign, code)
        return -value if sign == 0 else value

    # with sign 0 the error falls from a positive start, so search its negation
    code, error, seen = binary_search(magnitude_error, bits, rising=True)
    residue = -error if sign == 0 else error
    return sign, code, residue, {"start": start, **{code: (-value if sign == 0 else value) for code, value in seen.items()}}
