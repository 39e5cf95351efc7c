"""Lock figures of the period-locked mode."""
import numpy as np
import pytest

from funrx import lock
from funrx.measure import MeasureError

NS = 1e-9
T = 500 * NS


def edges(count, start=1000 * NS, period=T):
    return start + period * np.arange(count)


def test_bit_delays_take_the_first_rxc_edge_of_each_period():
    rxd = edges(3)
    rxc = rxd + np.array([230, 250, 255]) * NS
    stray = rxd[1] + 400 * NS
    delays = lock.bit_delays(rxd, np.sort(np.append(rxc, stray)), T)
    assert delays * 1e9 == pytest.approx([230, 250, 255])


def test_bit_without_rxc_edge_is_nan_and_never_locked():
    rxd = edges(4)
    rxc = rxd[[0, 2, 3]] + 250 * NS
    delays = lock.bit_delays(rxd, rxc, T)
    assert np.isnan(delays[1])
    assert lock.lock_bits(delays, T) == 3


def test_lock_bits_counts_from_one_to_the_first_bit_that_stays_in_the_band():
    delays = np.array([320, 290, 270, 262, 255, 251, 250, 250]) * NS
    assert lock.lock_bits(delays, T) == 5
    # an early bit back out of the band after entering it moves the count on
    delays = np.array([320, 255, 270, 255, 250]) * NS
    assert lock.lock_bits(delays, T) == 4
    # a run that starts locked counts one
    assert lock.lock_bits(np.full(6, 249 * NS), T) == 1


def test_lock_bits_scales_with_the_period():
    delays = np.array([250, 230, 210, 201]) * NS
    assert lock.lock_bits(delays, 400 * NS) == 3
    with pytest.raises(MeasureError):
        lock.lock_bits(delays, 600 * NS)


def test_unlocked_or_empty_runs_fail():
    with pytest.raises(MeasureError):
        lock.lock_bits(np.array([250, 250, 280]) * NS, T)
    with pytest.raises(MeasureError):
        lock.lock_bits(np.array([]), T)


def test_locked_delays_start_at_the_lock_bit():
    delays = np.arange(10.0)
    assert list(lock.locked_delays(delays, 8)) == [7.0, 8.0, 9.0]
    with pytest.raises(MeasureError):
        lock.locked_delays(delays, 11)
