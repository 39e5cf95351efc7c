#!/usr/bin/env python3
"""Figures of the timing and start-up benches from their wrdata files."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx import measure, stimuli  # noqa: E402

NS = 1e-9


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise measure.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def timing(folder, vdd, vcable):
    """Cable-to-rxd and rxd-to-rxc delays on every bit of the timing run."""
    case = stimuli.CASES["timing"]
    time, wave = measure.read_wrdata(Path(folder, "timing.dat"), ["probe", "rxd", "rxc"])
    starts = np.array(stimuli.bit_starts(case["bits"], case["start_ns"])) * NS
    if time[-1] < starts[-1] + stimuli.BIT_NS * NS:
        raise measure.MeasureError(f"run ends at {time[-1]:g} s, before the last bit")

    # Find each bit's edges at mid-level
    cable_rises = measure.crossings(time, wave["probe"], vcable + case["amplitude"] / 2, 1)
    rxd_rises = measure.crossings(time, wave["rxd"], vdd / 2, 1)
    rxc_rises = measure.crossings(time, wave["rxc"], vdd / 2, 1)
    bit = stimuli.BIT_NS * NS
    cable_delays, sample_delays = [], []
    for index, start in enumerate(starts):
        cable = measure.edges_in(cable_rises, start, start + bit)
        rxd = measure.edges_in(rxd_rises, start, start + bit)
        if cable.size != 1 or rxd.size != 1:
            raise measure.MeasureError(f"bit {index}: {cable.size} cable and {rxd.size} rxd rising edges")
        rxc = measure.edges_in(rxc_rises, rxd[0], start + bit + 20 * NS)
        if rxc.size != 1:
            raise measure.MeasureError(f"bit {index}: {rxc.size} rxc rising edges after rxd")
        cable_delays.append(rxd[0] - cable[0])
        sample_delays.append(rxc[0] - rxd[0])

    # Print every bit
    for value in sample_delays:
        print(f"sample_delay_ns = {value / NS:.2f}")
    for value in cable_delays:
        print(f"cable_rxd_delay_ns = {value / NS:.2f}")
    print(f"timing: {len(starts)} bits, sample delay {min(sample_delays) / NS:.1f} to "
          f"{max(sample_delays) / NS:.1f} ns, cable to rxd {min(cable_delays) / NS:.1f} to "
          f"{max(cable_delays) / NS:.1f} ns")


def startup(folder, vdd):
    """first_bit_ok: the one sent at 50 us gives exactly one rxc edge 165 to 335 ns after rxd, rxd high there."""
    case = stimuli.CASES["startup"]
    time, wave = measure.read_wrdata(Path(folder, "startup.dat"), ["rxd", "rxc", "aout"])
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


def main(argv):
    if len(argv) != 2 or argv[1] not in ("timing", "startup"):
        raise SystemExit("usage: post.py timing|startup (in the run folder's environment)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "timing":
            timing(folder, setting("vdd"), setting("vcable"))
        else:
            startup(folder, setting("vdd"))
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
