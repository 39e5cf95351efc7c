"""Lock figures of the period-locked mode."""
import numpy as np

from .measure import MeasureError

# a bit is locked while its delay is within this much of half the period
LOCK_TOLERANCE = 10e-9


def bit_delays(rxd_rises, rxc_rises, period):
    """Delay from each rxd rising edge to the first rxc rising edge within the same period.

    A bit with no rxc edge in its period gets NaN, so it can never count as locked.
    """
    rxd_rises = np.asarray(rxd_rises, dtype=float)
    rxc_rises = np.asarray(rxc_rises, dtype=float)
    delays = np.full(rxd_rises.size, np.nan)
    for index, edge in enumerate(rxd_rises):
        later = rxc_rises[(rxc_rises > edge) & (rxc_rises < edge + period)]
        if later.size:
            delays[index] = later[0] - edge
    return delays


def lock_bits(delays, period, tolerance=LOCK_TOLERANCE):
    """Number of the first bit, counted from 1, from which every delay stays within period/2 +- tolerance.

    A run whose last bit is still out of the band has not locked and raises MeasureError.
    """
    delays = np.asarray(delays, dtype=float)
    if not delays.size:
        raise MeasureError("no bits to lock on")
    inside = np.abs(delays - period / 2) <= tolerance
    if not inside[-1]:
        raise MeasureError(f"not locked at the last of {delays.size} bits (delay {delays[-1] * 1e9:.1f} ns)")
    outside = np.nonzero(~inside)[0]
    return int(outside[-1] + 2) if outside.size else 1


def locked_delays(delays, first_bit):
    """Delays from bit first_bit (counted from 1) to the end."""
    delays = np.asarray(delays, dtype=float)
    if first_bit < 1 or first_bit > delays.size:
        raise MeasureError(f"bit {first_bit} is outside the {delays.size} bits")
    return delays[first_bit - 1:]
