"""Search of the tuning code that puts the corner nearest its target."""

from dataclasses import dataclass, field

CODE_BITS = 5
LAST_CODE = (1 << CODE_BITS) - 1


@dataclass
class Trim:
    code: int
    corner_hz: float
    tried: dict = field(default_factory=dict)

    @property
    def at_range_end(self):
        return self.code in (0, LAST_CODE)


def search(corner_of_code, target_hz):
    """Successive approximation on the code, then a check of its two neighbours.

    corner_of_code(code) returns the corner in Hz; a higher code gives a
    higher corner. The nearest code is returned even at a range end, so the
    caller can report it.
    """
    tried = {}

    def corner(code):
        if code not in tried:
            tried[code] = float(corner_of_code(code))
        return tried[code]

    # approximate from the top bit down
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        if corner(trial) <= target_hz:
            code = trial

    # check the neighbours, since the steps need not be monotonic
    candidates = [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour <= LAST_CODE]
    best = min(candidates, key=lambda candidate: (abs(corner(candidate) - target_hz), candidate))
    return Trim(best, tried[best], dict(tried))
