#!/usr/bin/env python3
"""Figures of the timing and start-up benches from their wrdata files."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx import lock, measure, stimuli  # noqa: E402

NS = 1e-9

# The logic arms after eight zeros, so up to eight opening bits may go unseen or be misread.
# Their rxd pulses are still distorted by the slicer leaving its rest state, and decide nothing,
# so the guard is taken from the ninth bit on.
ARMING_BITS = 8

# Pass-band gain of the amplifier (Rf/Rin), to refer aout to the input
GAIN = 1.5

# Vectors of the timing run's wrdata file, in its order
TIMING_WAVES = ["probe", "rxd", "rxc", "aout", "vref", "rxd_late"]

# rxd_late is rxd delayed in rx_edge by about 5 to 10 ns; each rxd falling edge must show on it within this
LATE_LAG = 50 * NS


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def sample_margin(time, wave, at, bit):
    """Input-referred distance of aout from vref at a sampling edge, positive when on the bit's side."""
    distance = np.interp(at, time, wave["vref"]) - np.interp(at, time, wave["aout"])
    return 1000 * (distance if bit else -distance) / GAIN


def late_lags(rxd_falls, late_falls):
    """Delay from each rxd falling edge to the one rxd_late falling edge that follows it within LATE_LAG.

    A missing, doubled or stray edge on rxd_late raises MeasureError, so the guard is never taken to a
    waveform that does not follow rxd.
    """
    rxd_falls = np.asarray(rxd_falls, dtype=float)
    late_falls = np.asarray(late_falls, dtype=float)
    if not rxd_falls.size:
        raise measure.MeasureError("no rxd falling edges")
    if late_falls.size != rxd_falls.size:
        raise measure.MeasureError(f"{late_falls.size} rxd_late falling edges for {rxd_falls.size} on rxd")
    lags = []
    for fall in rxd_falls:
        late = measure.edges_in(late_falls, fall, fall + LATE_LAG)
        if late.size != 1:
            raise measure.MeasureError(f"{late.size} rxd_late falling edges within {LATE_LAG / NS:.0f} ns "
                                       f"of the rxd falling edge at {fall:g} s")
        lags.append(late[0] - fall)
    return np.array(lags)


def timing(folder, vdd, vcable):
    """Cable-to-rxd and rxd-to-rxc delays on every bit of the timing run."""
    case = stimuli.CASES["timing"]
    time, wave = measure.read_wrdata(Path(folder, "timing.dat"), TIMING_WAVES)
    starts = np.array(stimuli.bit_starts(case["bits"], case["start_ns"])) * NS
    if time[-1] < starts[-1] + stimuli.BIT_NS * NS:
        raise measure.MeasureError(f"run ends at {time[-1]:g} s, before the last bit")

    # Find each bit's edges at mid-level
    amplitude = float(os.environ.get("SIGNOFF_AMP", case["amplitude"]))
    cable_rises = measure.crossings(time, wave["probe"], vcable + amplitude / 2, 1)
    rxd_rises = measure.crossings(time, wave["rxd"], vdd / 2, 1)
    rxd_falls = measure.crossings(time, wave["rxd"], vdd / 2, -1)
    rxc_rises = measure.crossings(time, wave["rxc"], vdd / 2, 1)
    late_falls = measure.crossings(time, wave["rxd_late"], vdd / 2, -1)
    bit = stimuli.BIT_NS * NS
    cable_delays, sample_delays, probe_delays, guards, guards_rxd = [], [], [], [], []
    settling = 0
    margins = []
    for index, start in enumerate(starts):
        cable = measure.edges_in(cable_rises, start, start + bit)
        rxd = measure.edges_in(rxd_rises, start, start + bit)

        # Skip the opening bits that the slicer misses while it leaves its rest state
        if not sample_delays and rxd.size == 0 and index < ARMING_BITS:
            settling += 1
            continue
        if cable.size != 1 or rxd.size != 1:
            raise measure.MeasureError(f"bit {index}: {cable.size} cable and {rxd.size} rxd rising edges")
        rxc = measure.edges_in(rxc_rises, rxd[0], start + bit + 20 * NS)
        if rxc.size != 1:
            raise measure.MeasureError(f"bit {index}: {rxc.size} rxc rising edges after rxd")
        cable_delays.append(rxd[0] - cable[0])
        sample_delays.append(rxc[0] - rxd[0])
        probe_delays.append(rxc[0] - cable[0])
        if index >= ARMING_BITS:
            guards.append(measure.nearest_distance(late_falls, rxc[0]))
            guards_rxd.append(measure.nearest_distance(rxd_falls, rxc[0]))
        if index >= stimuli.PREAMBLE_BITS:
            margins.append(sample_margin(time, wave, rxc[0], case["bits"][index]))

    # Match every rxd falling edge of the judged bits with one on rxd_late
    first = starts[ARMING_BITS]
    lags = late_lags(measure.edges_in(rxd_falls, first, np.inf), measure.edges_in(late_falls, first, np.inf))

    # Print every bit
    for value in sample_delays:
        print(f"sample_delay_ns = {value / NS:.2f}")
    for value in cable_delays:
        print(f"cable_rxd_delay_ns = {value / NS:.2f}")
    for value in guards:
        print(f"guard_ns = {value / NS:.2f}")
    for value in guards_rxd:
        print(f"guard_rxd_ns = {value / NS:.2f}")
    for value in probe_delays:
        print(f"probe_sample_delay_ns = {value / NS:.2f}")
    print(f"first_bits_margin_mv = {min(margins[:8]):.2f}")
    print(f"timing: {len(starts)} bits, {settling} opening bits without an rxd edge, sample delay {min(sample_delays) / NS:.1f} to "
          f"{max(sample_delays) / NS:.1f} ns, cable to rxd {min(cable_delays) / NS:.1f} to "
          f"{max(cable_delays) / NS:.1f} ns, guard at least {min(guards) / NS:.1f} ns to rxd_late and "
          f"{min(guards_rxd) / NS:.1f} ns to rxd, rxd_late falls {min(lags) / NS:.1f} to {max(lags) / NS:.1f} ns "
          f"after rxd, probe edge to rxc {min(probe_delays) / NS:.1f} to {max(probe_delays) / NS:.1f} ns")


def startup(folder, vdd, name):
    """first_bit_ok: the closing one gives exactly one rxc edge 165 to 335 ns after rxd, with rxd high there."""
    case = stimuli.CASES[name]
    time, wave = measure.read_wrdata(Path(folder, f"{name}.dat"), ["rxd", "rxc", "aout"])
    start = stimuli.bit_starts(case["bits"], case["start_ns"])[-1] * NS
    bit = stimuli.BIT_NS * NS
    if time[-1] < start + bit:
        raise measure.MeasureError(f"run ends at {time[-1]:g} s, before the end of the bit at {start:g} s")

    # Judge the bit at 50 us
    rxd = measure.edges_in(measure.crossings(time, wave["rxd"], vdd / 2, 1), start, start + bit)
    rxc = measure.edges_in(measure.crossings(time, wave["rxc"], vdd / 2, 1), start, start + bit)
    ok = 0
    if rxd.size == 1 and rxc.size == 1:
        delay = rxc[0] - rxd[0]
        level = np.interp(rxc[0], time, wave["rxd"])
        ok = int(165 * NS <= delay <= 335 * NS and level > vdd / 2)
        print(f"startup: rxd edge at {rxd[0] / 1e-6:.3f} us, rxc {delay / NS:.1f} ns later, rxd {level:.2f} V there")
    else:
        print(f"startup: {rxd.size} rxd and {rxc.size} rxc rising edges in the bit at {start / 1e-6:.1f} us")
    print(f"first_bit_ok = {ok}")

    # Report when aout last left a rail
    railed = (wave["aout"] < 0.1) | (wave["aout"] > vdd - 0.1)
    last = time[np.nonzero(railed)[0][-1]] if railed.any() else 0.0
    print(f"aout_off_rail_us = {last / 1e-6:.2f}")


def frames(bits, start_ns):
    """Start and end times in seconds of each run of bits between idle (None) bits."""
    runs = []
    for index, bit in enumerate(bits):
        t = (start_ns + index * stimuli.BIT_NS) * NS
        if bit is None:
            continue
        if runs and abs(runs[-1][1] - t) < 1e-12:
            runs[-1][1] = t + stimuli.BIT_NS * NS
            runs[-1][2].append(bit)
        else:
            runs.append([t, t + stimuli.BIT_NS * NS, [bit]])
    return runs


def sampled_bits(time, rxc_rises, late, source_starts, vdd):
    """rxd_late at the first rxc rising edge within each source bit; -1 where the bit has no rxc edge."""
    bit = stimuli.BIT_NS * NS
    values = []
    for start in source_starts:
        edges = measure.edges_in(rxc_rises, start, start + bit)
        values.append(int(np.interp(edges[0], time, late) > vdd / 2) if edges.size else -1)
    return np.array(values)


# The locked delay is judged from this rxd edge of each frame on, the budget's point, whatever lock_bits
# reads, so that the band that defines lock_bits does not also pass the delay row.
LOCKED_FROM = 25


def lock_run(folder, vdd):
    """lock_bits after en and after the gap, the delay of every bit from the 25th edge of each frame, and the bit
    errors of the second frame."""
    case = stimuli.CASES["lock"]
    time, wave = measure.read_wrdata(Path(folder, "lock.dat"), ["probe", "rxd", "rxc", "rxd_late"])
    runs = frames(case["bits"], case["start_ns"])
    if len(runs) != 2:
        raise measure.MeasureError(f"the lock case holds {len(runs)} frames, not two")
    if time[-1] < runs[-1][1]:
        raise measure.MeasureError(f"run ends at {time[-1]:g} s, before the second frame ends at {runs[-1][1]:g} s")
    period = stimuli.BIT_NS * NS
    rxd_rises = measure.crossings(time, wave["rxd"], vdd / 2, 1)
    rxc_rises = measure.crossings(time, wave["rxc"], vdd / 2, 1)

    # Count lock from the first rxd edge of each frame
    for (start, stop, bits), label in zip(runs, ("after en", "after the gap")):
        edges = measure.edges_in(rxd_rises, start, stop)
        if not edges.size:
            raise measure.MeasureError(f"no rxd edge in the frame {label}")
        delays = lock.bit_delays(edges, rxc_rises, period)
        first = lock.lock_bits(delays, period)
        locked = lock.locked_delays(delays, LOCKED_FROM)
        print(f"lock: frame {label}: first rxd edge at {edges[0] / 1e-6:.2f} us, {edges.size} edges, "
              f"within 10 ns of T/2 from edge {first}, delays from edge {LOCKED_FROM} "
              f"{np.nanmin(locked) / NS:.1f} to {np.nanmax(locked) / NS:.1f} ns")
        print(f"lock_bits = {first}")
        for delay in locked:
            print(f"lock_delay_ns = {delay / NS:.3f}")

    # Decode the start bit and data of the second frame at the rxc edges
    start, stop, bits = runs[1]
    starts = [start + index * period for index in range(len(bits))]
    taken = stimuli.PREAMBLE_BITS
    got = sampled_bits(time, rxc_rises, wave["rxd_late"], starts[taken:], vdd)
    errors = int(np.sum(got != np.array(bits[taken:])))
    print(f"lock: second frame, {len(bits) - taken} bits from the start bit, {errors} wrong or missing")
    print(f"frame_bit_errors = {errors}")


def stray_clocks(rxd_rises, rxc_rises, window):
    """rxc rising edges with no rxd rising edge within window before them, and rxd edges followed by two.

    rxc edges before the first rxd edge are left out, because the timer's latches may take either state
    at the operating point and run the ramp down once before the first bit.
    """
    rxd_rises = np.asarray(rxd_rises, dtype=float)
    if not rxd_rises.size:
        raise measure.MeasureError("no rxd rising edge")
    orphans = 0
    for edge in np.asarray(rxc_rises)[np.asarray(rxc_rises) > rxd_rises[0]]:
        if not measure.edges_in(rxd_rises, edge - window, edge).size:
            orphans += 1
    doubles = 0
    for index, edge in enumerate(rxd_rises):
        stop = rxd_rises[index + 1] if index + 1 < rxd_rises.size else np.inf
        if measure.edges_in(rxc_rises, edge, stop).size > 1:
            doubles += 1
    return orphans, doubles


def testmode_run(folder, vdd):
    """rxc edges that no rxd edge explains, over the whole tester run."""
    time, wave = measure.read_wrdata(Path(folder, "testmode.dat"), ["rxc", "rxd_late"])
    rxd_rises = measure.crossings(time, wave["rxd_late"], vdd / 2, 1)
    rxc_rises = measure.crossings(time, wave["rxc"], vdd / 2, 1)
    if not rxc_rises.size:
        raise measure.MeasureError("no rxc edge in the tester run")
    orphans, doubles = stray_clocks(rxd_rises, rxc_rises, 0.9 * stimuli.BIT_NS * NS)
    print(f"testmode: {rxd_rises.size} rxd_late and {rxc_rises.size} rxc rising edges")
    print(f"rxc_without_rxd = {orphans}")
    print(f"rxc_doubled = {doubles}")


POSTS = ("timing", "startup", "startup_en", "lock", "testmode")


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        raise SystemExit(f"usage: post.py {'|'.join(POSTS)} (in the run folder's environment)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "timing":
            timing(folder, setting("vdd"), setting("vcable"))
        elif argv[1] == "lock":
            lock_run(folder, setting("vdd"))
        elif argv[1] == "testmode":
            testmode_run(folder, setting("vdd"))
        else:
            startup(folder, setting("vdd"), argv[1])
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
