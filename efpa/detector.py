"""Detector decision point"""

import math

# drain-to-tap ratio of the compensated divider (3 resistor units to 1)
RATIO = 4.0


def comp_state(level, vdrv):
    """COMP as a bool. A level between 20% and 80% of the supply is no decision and raises."""
    if isinstance(level, bool) or not (isinstance(level, (int, float)) and math.isfinite(level)):
        raise ValueError(f"COMP level {level!r} is not a number")
    if not (isinstance(vdrv, (int, float)) and math.isfinite(vdrv) and vdrv > 0):
        raise ValueError(f"supply {vdrv!r} is not a positive number")
    if level > 0.8 * vdrv:
        return True
    if level < 0.2 * vdrv:
        return False
    raise ValueError(f"COMP at {level:.3f} V is neither low nor high for a {vdrv:.2f} V supply")


def decision_point(pairs):
    """Drain voltage where COMP turns high, from (turn-on voltage, COMP high) pairs in any order.

    The answer is the midpoint between the highest low and the lowest high trial. Raises when
    the pairs are empty or not numbers, when COMP never changes, or when a low trial lies above
    a high one.
    """
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no trials")
    lows, highs = [], []
    for pair in pairs:
        try:
            voltage, high = pair
        except (TypeError, ValueError):
            raise ValueError(f"trial {pair!r} is not a (voltage, state) pair") from None
        if isinstance(voltage, bool) or not (isinstance(voltage, (int, float)) and math.isfinite(voltage)):
            raise ValueError(f"turn-on voltage {voltage!r} is not a number")
        if not isinstance(high, bool):
            raise ValueError(f"COMP state {high!r} is not a bool")
        (highs if high else lows).append(voltage)
    if not lows or not highs:
        raise ValueError(f"COMP never changes: {len(lows)} low and {len(highs)} high trials")
    below, above = max(lows), min(highs)
    if below >= above:
        raise ValueError(f"COMP is low at {below:.4f} V but high at {above:.4f} V")
    return (below + above) / 2


def trials(figures, count, vdrv):
    """(drain voltage at turn-on, COMP high) for each strobe, from the testbench figures.

    A trial whose drain or COMP figure is missing raises, never counts as zero.
    """
    found = []
    for index in range(count):
        try:
            drain, level = figures[f"vdrain{index}"], figures[f"comp{index}"]
        except KeyError as missing:
            raise ValueError(f"trial {index} has no figure {missing}") from None
        found.append((drain, comp_state(level, vdrv)))
    return found
