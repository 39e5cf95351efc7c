#!/usr/bin/env python3
"""Period-locked mode of the real-number model against the transistors."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
from funrx import lock, measure  # noqa: E402
from funrx.bench import ROOT, BenchError, run_deck  # noqa: E402
from model_delay import BIT, NS, deck_amplitude, largest, read_model_log, read_pattern, run_model  # noqa: E402

PATTERN = ROOT / "tests/cases/lock_frame_bits.spice"
DECK = ROOT / "benches/model_lock.sp"
WAVES = ["probe", "rxd", "rxc", "rxd_late"]


def bit_numbers(sources, rxd_rises):
    """Index of the source bit that holds each rxd rising edge, within one bit after the bit's source edge.

    An rxd edge outside every bit, or a second one in a bit, raises MeasureError.
    """
    sources = np.sort(np.asarray(sources, dtype=float))
    rxd_rises = np.asarray(rxd_rises, dtype=float)
    if not sources.size or not rxd_rises.size:
        raise measure.MeasureError("no source or no rxd rising edges")
    numbers = np.searchsorted(sources, rxd_rises, side="right") - 1
    outside = (numbers < 0) | (rxd_rises >= sources[np.maximum(numbers, 0)] + BIT)
    if np.any(outside):
        raise measure.MeasureError(f"rxd rising edges outside every bit at {rxd_rises[outside] / NS} ns")
    repeated = numbers[1:][np.diff(numbers) == 0]
    if repeated.size:
        raise measure.MeasureError(f"more than one rxd rising edge in bits {repeated.tolist()}")
    return numbers


def lock_run(sources, rxd_rises, rxc_rises):
    """Lock bit (counted in rxd edges from the first), the source bit of every rxd edge, and every edge's delay."""
    numbers = bit_numbers(sources, rxd_rises)
    delays = lock.bit_delays(rxd_rises, rxc_rises, BIT)
    return lock.lock_bits(delays, BIT), numbers, delays


def compare(model, transistors, bits):
    """Figures of the comparison of two lock runs over a pattern of the given number of bits.

    The delays are compared bit by bit from the later of the two lock bits to the last bit of the pattern,
    and each run must hold a locked edge in every one of those bits.
    """
    runs = {"model": model, "transistors": transistors}
    from_bit = max(numbers[first - 1] for first, numbers, _ in runs.values())
    delays = {}
    for name, (first, numbers, values) in runs.items():
        by_bit = dict(zip(numbers[first - 1:].tolist(), lock.locked_delays(values, first)))
        missing = [bit for bit in range(from_bit, bits) if bit not in by_bit]
        if missing:
            raise measure.MeasureError(f"{name}: no locked rxd edge in bits {missing}")
        delays[name] = np.array([by_bit[bit] for bit in range(from_bit, bits)])
    if not delays["model"].size:
        raise measure.MeasureError("no bit after the lock to compare")
    return {
        "lock_bits_error": model[0] - transistors[0],
        "lock_delay_error_ns": largest(delays["model"] - delays["transistors"]) / NS,
        "model_lock_bits": model[0],
        "spice_lock_bits": transistors[0],
        "model_locked_delay_ns": float(np.mean(delays["model"])) / NS,
        "spice_locked_delay_ns": float(np.mean(delays["transistors"])) / NS,
        "compared_from_bit": int(from_bit),
        "bits": int(delays["model"].size),
    }


def write_delays(path, model, transistors):
    """Delay of every rxd edge of both runs by source bit, in ns, for plots; a bit without an edge is empty."""
    columns = []
    for _, numbers, delays in (model, transistors):
        columns.append({bit: delay for bit, delay in zip(numbers.tolist(), delays)})
    last = max(max(column) for column in columns)
    lines = ["bit,model_delay_ns,transistor_delay_ns"]
    for bit in range(last + 1):
        cells = [f"{column[bit] / NS:.4f}" if bit in column and np.isfinite(column[bit]) else "" for column in columns]
        lines.append(f"{bit},{cells[0]},{cells[1]}")
    Path(path).write_text("\n".join(lines) + "\n")


def spice_edges(folder, vdd):
    """rxd and rxc rising edges of the run on transistors, and its last time point."""
    time, wave = measure.read_wrdata(Path(folder, "model_lock.dat"), WAVES)
    return measure.crossings(time, wave["rxd"], vdd / 2, 1), measure.crossings(time, wave["rxc"], vdd / 2, 1), time[-1]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model_lock: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER are needed "
              f"({error})", file=sys.stderr)
        return 1
    params = folder / "model.params"

    try:
        bits, start_ns, spice_sources = read_pattern(PATTERN)
        amplitude = deck_amplitude(DECK)

        # Run the transistors beside the block runs, two simulations at most
        with ThreadPoolExecutor(max_workers=1) as pool:
            transistors = pool.submit(run_deck, "model_lock", folder, header, netlist)
            values = model_params.generate(params, simulations=1, lock=True)
            print(f"model_lock: model parameters at {corner} in {params.name}")
            for name in model_params.NAMES + model_params.LOCK_NAMES:
                print(f"{name} = {values[name]:.6g}")
            log = run_model(folder, params, bits, start_ns, amplitude, track=True)
            transistors.result()

        # Lock of each run, counted from its own first rxd edge
        events = read_model_log(log)
        model_sources = events["source", "rise"]
        rxd_rises, rxc_rises, stop = spice_edges(folder, vdd)
        if stop < spice_sources[-1] + BIT:
            raise measure.MeasureError(f"the run on transistors ends at {stop:g} s, before the end of the last bit")
        if model_sources.size != spice_sources.size:
            raise measure.MeasureError(f"the model sent {model_sources.size} bits, the deck {spice_sources.size}")
        try:
            model = lock_run(model_sources, events["rxd", "rise"], events["rxc", "rise"])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"model: {error}") from None
        try:
            spice = lock_run(spice_sources, rxd_rises, rxc_rises)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"transistors: {error}") from None
        write_delays(folder / "model_lock.csv", model, spice)
        figures = compare(model, spice, len(bits))
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model_lock: {error}", file=sys.stderr)
        return 1

    print(f"model_lock: locked at rxd edge {figures['model_lock_bits']} in the model and {figures['spice_lock_bits']} "
          f"on transistors; {figures['bits']} bits compared from bit {figures['compared_from_bit']}, locked delay "
          f"{figures['model_locked_delay_ns']:.2f} and {figures['spice_locked_delay_ns']:.2f} ns")
    for name in ("lock_bits_error", "model_lock_bits", "spice_lock_bits", "compared_from_bit", "bits"):
        print(f"{name} = {figures[name]}")
    for name in ("lock_delay_error_ns", "model_locked_delay_ns", "spice_locked_delay_ns"):
        print(f"{name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
