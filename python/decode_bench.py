#!/usr/bin/env python3
"""Decode bench with the logic's supply current."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx import measure, stimuli  # noqa: E402
from funrx.bench import FAILURES, BenchError, figure, kit_cells, run_deck  # noqa: E402,F401

NS = 1e-9
US = 1e-6

# Length of the window of the logic's current
WINDOW = 10 * US

INPUTS = ["rxc", "rxd_late", "rst_n", "en", "tm"]
OUTPUTS = ["valid", "pass", "err0", "err1", "err2", "err3"] + [f"cfg{i}" for i in range(64)]


def edges(time, values, vdd):
    """Every full swing of a logic waveform as (start, stop, level before, level after).

    Each crossing of vdd/2 is stretched from its 10% and 90% crossings to a rail-to-rail ramp of the
    same slope. A crossing without both of them (a runt) raises MeasureError.
    """
    result = []
    low, high = 0.1 * vdd, 0.9 * vdd
    for direction in (1, -1):
        for middle in measure.crossings(time, values, vdd / 2, direction):
            before = measure.crossings(time, values, low if direction == 1 else high, direction)
            after = measure.crossings(time, values, high if direction == 1 else low, direction)
            before, after = before[before <= middle], after[after >= middle]
            if not before.size or not after.size:
                raise measure.MeasureError(f"runt edge at {middle:g} s")
            start, stop = before[-1], after[0]
            spread = (stop - start) / 8
            levels = (0.0, vdd) if direction == 1 else (vdd, 0.0)
            result.append((start - spread, stop + spread) + levels)
    return sorted(result)


def pwl_points(time, values, vdd, stop):
    """PWL corners of a logic waveform up to stop: its rails between the ramps of its edges."""
    first = vdd if values[0] > vdd / 2 else 0.0
    points = [(0.0, first)]
    for start, end, before, after in edges(time, values, vdd):
        if end > stop:
            break
        points += [(max(start, points[-1][0] + 1e-12), before), (end, after)]
    points.append((max(stop, points[-1][0] + 1e-12), points[-1][1]))
    return points


def transitions(time, values, vdd):
    """Times at which a bridged logic output moves between low, unknown (about vdd/2) and high."""
    levels = np.where(values < 0.3 * vdd, 0, np.where(values > 0.7 * vdd, 2, 1))
    return time[1:][np.diff(levels) != 0]


def state_mismatches(log, grid, outputs, at, vdd):
    """Outputs of the transistor-level run that disagree at its end with the co-simulation at the same time.

    Outputs that the co-simulation holds unknown there are skipped. A missing output raises BenchError.
    """
    state = {name: float(value) for name, value in re.findall(r"^state (\w+) (\S+)$", log, re.MULTILINE)}
    wrong = []
    for name in OUTPUTS:
        if name not in state:
            raise BenchError(f"the current run printed no state for {name}")
        expected = np.interp(at, grid, outputs[name])
        if 0.3 * vdd <= expected <= 0.7 * vdd:
            continue
        if (state[name] > vdd / 2) != (expected > vdd / 2):
            wrong.append(name)
    return wrong


def busiest_window(events, first, last, length, step):
    """Start of the window of the given length, on a grid of step from first, that holds the most events.

    The window must end by last. Ties go to the earliest window.
    """
    events = np.sort(np.asarray(events, dtype=float))
    starts = np.arange(first, last - length + step / 2, step)
    if not starts.size:
        raise measure.MeasureError("no window fits between first and last")
    counts = [np.count_nonzero((events >= start) & (events < start + length)) for start in starts]
    best = int(np.argmax(counts))
    return float(starts[best]), int(counts[best])


def write_inputs(path, time, waves, vdd, start, stop):
    """PWL sources of the logic's inputs and the window's parameters."""
    lines = [f".param window_start={start:.12g} window_stop={stop:.12g}"]
    for name in INPUTS:
        points = pwl_points(time, waves[name], vdd, stop)
        lines.append(f"v{name} {name} 0 pwl(")
        lines += [f"+ {t:.12g} {v:.6g}" for t, v in points]
        lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"decode_bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD are needed ({error})",
              file=sys.stderr)
        return 1

    try:
        # Run the frame with the logic in Icarus
        log = run_deck("decode", folder, header, netlist)
        bit_errors = figure(log, "bit_errors")
        analog = figure(log, "idd_analog_ua")
        print(f"decode_bench: {bit_errors:.0f} bit errors; analog blocks on transistors draw {analog:.1f} uA "
              "over the frame (logic in Icarus)")

        # Find the busiest 10 us of the frame from the logic's own transitions
        time, waves = measure.read_wrdata(folder / "decode_inputs.dat", INPUTS)
        grid, outputs = measure.read_wrdata(folder / "decode_outputs.dat", OUTPUTS)
        events = [transitions(grid, outputs[name], vdd) for name in OUTPUTS]
        events += [measure.crossings(time, waves[name], vdd / 2, direction)
                   for name in INPUTS for direction in (1, -1)]
        case = stimuli.CASES["decode"]
        first = case["start_ns"] * NS
        last = first + len(case["bits"]) * stimuli.BIT_NS * NS
        start, count = busiest_window(np.concatenate(events), first, last, WINDOW, stimuli.BIT_NS * NS)
        stop = start + WINDOW
        print(f"decode_bench: busiest window {start / US:.1f} to {stop / US:.1f} us, {count} logic transitions")

        # Run the logic on kit cells from the same waveforms up to the window's end
        write_inputs(folder / "logic_inputs.spice", time, waves, vdd, start, stop)
        log = run_deck("logic_current", folder, header, netlist)
        logic = figure(log, "idd_logic_ua")
        wrong = state_mismatches(log, grid, outputs, stop, vdd)
        if wrong:
            raise BenchError(f"the logic on kit cells ends the window in another state than in Icarus: {' '.join(wrong)}")
        print(f"decode_bench: logic on kit cells draws {logic:.1f} uA over the window and ends it in the state "
              "that Icarus gave")
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"decode_bench: {error}", file=sys.stderr)
        return 1

    print(f"bit_errors = {bit_errors:.0f}")
    print(f"idd_analog_ua = {analog:.3f}")
    print(f"idd_logic_ua = {logic:.3f}")
    print(f"idd_ua = {analog + logic:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
