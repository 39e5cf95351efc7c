"""Bit patterns and PWL sources for the funrx benches."""
from pathlib import Path

BIT_NS = 500.0
EDGE_NS = 5.0
HIGH_NS = {0: 125.0, 1: 375.0}

PREAMBLE_BITS = 32
DECODE_WORD = 0xA5C30F967E18D24B
TIMING_WORD = 0xD2A61F0C
RUN_BITS = 32


def word_bits(word, width):
    """Return the bits of a word, most significant first."""
    return [(word >> (width - 1 - i)) & 1 for i in range(width)]


def prbs5(count, seed=0b11111):
    """PRBS-5 (x^5 + x^3 + 1): each bit is the XOR of the bits three and five before it."""
    bits = [(seed >> (4 - i)) & 1 for i in range(5)]
    while len(bits) < count:
        bits.append(bits[-3] ^ bits[-5])
    return bits[:count]


def frame_bits(payload):
    """Preamble of zeros, the start bit, then the payload."""
    return [0] * PREAMBLE_BITS + [1] + list(payload)


def pwl_points(bits, amplitude, start_ns):
    """Corner points of the modulation: every bit rises at its start and stays high 125 or 375 ns.

    A bit of None is an idle bit period with the line low.
    """
    points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        if bit is None:
            continue
        t = start_ns + index * BIT_NS
        fall = t + HIGH_NS[bit]
        points += [(t, 0.0), (t + EDGE_NS, amplitude), (fall, amplitude), (fall + EDGE_NS, 0.0)]
    return points


def bit_text(bits):
    return "".join("-" if b is None else str(b) for b in bits)


def bit_starts(bits, start_ns):
    return [start_ns + index * BIT_NS for index in range(len(bits))]


def write_source(path, name, bits, amplitude, start_ns, note):
    """Write a two-terminal subcircuit holding the PWL modulation at 1 V; the bench scales it."""
    points = pwl_points(bits, 1.0, start_ns)
    lines = [f"* {note}",
             "* Written by python/write_stimuli.py; do not edit",
             f"* {len(bits)} bits at 1 V from {start_ns:.0f} ns (the bench scales them to "
             f"{amplitude * 1000:.0f} mVpp): " + bit_text(bits),
             f".subckt {name} out base",
             "v1 out base pwl("]
    for t, v in points:
        lines.append(f"+ {t:.1f}n {v:.4f}")
    lines += ["+ )", f".ends {name}", ""]
    Path(path).write_text("\n".join(lines))
    return points


LOCK_WORD = 0x3A6C9E51B2D4870F
LOCK_GAP_BITS = 40

IDLE_WORD = 0x9D0D9D0D9D0D9D0D
IDLE_ARM_BITS = 12
IDLE_GAP_BITS = 40

CASES = {
    "decode": dict(bits=frame_bits(word_bits(DECODE_WORD, 64)), amplitude=0.5, start_ns=1000.0,
                   note="Frame for the decode bench: 32 zeros, start bit, 64-bit word with 32 ones"),
    "testmode": dict(bits=[0] * PREAMBLE_BITS + prbs5(62), amplitude=0.2, start_ns=1000.0,
                     note="Tester run: 32 zeros and 62 bits of PRBS-5"),
    "timing": dict(bits=[0] * PREAMBLE_BITS + word_bits(TIMING_WORD, 32) + [1] * RUN_BITS + [0] * RUN_BITS,
                   amplitude=0.2, start_ns=1000.0,
                   note="Timing run: 32 zeros, 32 mixed bits, a run of 32 ones and a run of 32 zeros"),
    "startup": dict(bits=[0] * 80 + [1], amplitude=0.2, start_ns=10000.0,
                    note="Start-up run: zeros from 10 us and a one at 50 us"),
    "startup_en": dict(bits=[0] * 100 + [1], amplitude=0.2, start_ns=15000.0,
                       note="Enable after the ramps: zeros from 15 us and a one at 65 us"),
    "lock": dict(bits=frame_bits(word_bits(LOCK_WORD, 64)) + [None] * LOCK_GAP_BITS
                 + frame_bits(word_bits(LOCK_WORD, 64)), amplitude=0.2, start_ns=1500.0,
                 note="Period-locked mode: a frame from 0.5 us after en, an idle gap of 20 us, a second frame"),
    "lock_frame": dict(bits=frame_bits(word_bits(LOCK_WORD >> 32, 32)), amplitude=0.2, start_ns=2000.0,
                       note="Period-locked mode from a settled front end: 32 zeros, start bit, 32 mixed bits"),
    "idle_frame": dict(bits=[0] * IDLE_ARM_BITS + [None] * IDLE_GAP_BITS + frame_bits(word_bits(IDLE_WORD, 64)) + [0],
                       amplitude=0.2, start_ns=1000.0,
                       note="Frame after an idle line: 12 zeros that arm the framing, 20 us idle, a frame, one zero"),
}
