#!/usr/bin/env python3
"""Parameters of the real-number model from block runs."""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx.bench import BenchError, figure, run_deck  # noqa: E402

# Parameters in the order of the file
NAMES = ["vdd_v", "cable_gain", "cable_delay_s", "cable_tau_s", "coupling_tau_s", "amp_gain", "amp_bw_hz",
         "amp_slew_vps", "amp_rest_v", "slicer_rise_v", "slicer_fall_v", "slicer_delay_rise_s", "slicer_delay_fall_s",
         "edge_delay_s", "edge_width_s", "timer_clear_s", "timer_start_s", "timer_discharge_s", "timer_compare_s",
         "line_idle_s", "noise_rms_v"]

# Loop parameters, from the lock block run, for runs in track mode
LOCK_NAMES = ["lock_gain", "lock_offset_s", "timeout_ratio"]

# Values that the lock block run prints under each name: (fewest, most)
LOCK_COUNTS = {"lock_k": (2, 2), "lock_offset_ns": (1, 1), "lock_delay_ns": (1, None), "timeout_ns": (1, 1)}

# Figures taken as the block runs print them
PRINTED = {
    "model_cable": ["cable_gain", "coupling_tau_s"],
    "model_amp": ["amp_gain", "amp_bw_hz", "amp_slew_vps", "amp_rest_v", "noise_rms_v"],
    "model_slicer": ["slicer_rise_v", "slicer_fall_v", "slicer_delay_rise_s", "slicer_delay_fall_s"],
    "model_timer": ["edge_delay_s", "edge_width_s", "timer_clear_s", "timer_compare_s", "line_idle_s"],
}

# The slicer's ramps take aout's slopes from the cable run
SLOPES = ("aout_rise_vps", "aout_fall_vps")

# Parameters that may take either sign
SIGNED = ("amp_rest_v", "slicer_rise_v", "slicer_fall_v", "timer_start_s")

# A poly resistor whose noise is off by more than this share fails the amplifier run
POLY_NOISE_TOLERANCE = 0.1

DECKS = ("model_cable", "model_amp", "model_slicer", "model_timer")

SIMULATIONS = 2


def finite(log, name):
    value = figure(log, name)
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def write_slopes(folder, log):
    """The slicer run's include file, with aout's slopes from the cable run's log."""
    values = {name: finite(log, name) for name in SLOPES}
    for name, value in values.items():
        if value <= 0:
            raise BenchError(f"{name} is {value:g}, not a slope")
    text = ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())
    Path(folder, "model_slopes.spice").write_text(text + "\n")


def run_blocks(folder, header, netlist, simulations=SIMULATIONS, lock=False):
    """Run the block decks, and lock_block too if lock is set, at most the given number at once; return their
    logs by deck."""
    with ThreadPoolExecutor(max_workers=simulations) as pool:
        cable = pool.submit(run_deck, "model_cable", folder, header, netlist)
        names = ("model_timer", "model_amp") + (("lock_block",) if lock else ())
        others = {name: pool.submit(run_deck, name, folder, header, netlist) for name in names}
        logs = {"model_cable": cable.result()}
        write_slopes(folder, logs["model_cable"])
        slicer = pool.submit(run_deck, "model_slicer", folder, header, netlist)
        logs.update({name: future.result() for name, future in others.items()})
        logs["model_slicer"] = slicer.result()
    return logs


def dead_time_fit(step, t20, t50, t80):
    """Dead time and time constant of a first-order section with the same 20% to 80% time and 50% point.

    A first-order step takes tau * ln 4 from 20% to 80% and reaches 50% at dead time + tau * ln 2.
    """
    if not step < t20 < t50 < t80:
        raise BenchError(f"the probe's step points are out of order: {step:g}, {t20:g}, {t50:g}, {t80:g} s")
    tau = (t80 - t20) / math.log(4)
    return t50 - step - math.log(2) * tau, tau


def ramp_split(top, vref, upper, lower, upper_at, lower_at, cross_at):
    """Slope, ideal discharge time (top - vref) / slope, and fixed start of the timer's ramp.

    upper_at, lower_at and cross_at are the times at which the ramp passes upper, lower and vref,
    from the fall of the reset pulse, so that cross_at = start + discharge.
    """
    if not top > upper > lower > vref or not upper_at < lower_at:
        raise BenchError(f"the ramp's levels or times are out of order: {top:g}, {upper:g}, {lower:g}, {vref:g} V, "
                         f"{upper_at:g}, {lower_at:g} s")
    slope = (upper - lower) / (lower_at - upper_at)
    discharge = (top - vref) / slope
    return slope, discharge, cross_at - discharge


def parameters(logs, vdd):
    """Every parameter of the model from the block runs' logs; a missing or odd figure raises BenchError."""
    missing = [deck for deck in DECKS if deck not in logs]
    if missing:
        raise BenchError(f"no log of {' '.join(missing)}")
    ratio = finite(logs["model_amp"], "poly_noise_ratio")
    if abs(ratio - 1) > POLY_NOISE_TOLERANCE:
        raise BenchError(f"a poly resistor makes {ratio:.3f} times its thermal noise power, "
                         "so .noise cannot be trusted")
    values = {"vdd_v": vdd}
    for deck, names in PRINTED.items():
        values.update((name, finite(logs[deck], name)) for name in names)

    # Fit the cable's step
    cable = logs["model_cable"]
    values["cable_delay_s"], values["cable_tau_s"] = dead_time_fit(
        *(finite(cable, name) for name in ("source_step_s", "probe_t20_s", "probe_t50_s", "probe_t80_s")))

    # Split the timer's ramp
    timer = logs["model_timer"]
    _, values["timer_discharge_s"], values["timer_start_s"] = ramp_split(
        *(finite(timer, f"ramp_{name}") for name in ("top_v", "vref_v", "upper_v", "lower_v", "upper_s", "lower_s",
                                                      "cross_s")))

    for name in NAMES:
        if name not in SIGNED and values[name] <= 0:
            raise BenchError(f"{name} is {values[name]:g}, not a positive figure")
    if values["slicer_rise_v"] >= values["slicer_fall_v"]:
        raise BenchError(f"the slicer's trip points are not in order: rise {values['slicer_rise_v']:g} V, "
                         f"fall {values['slicer_fall_v']:g} V")
    return values


def printed_values(log, name, fewest, most):
    """Every value that a run printed as 'name = value'; a count outside fewest to most, or a value that is not a
    finite number, raises BenchError."""
    texts = re.findall(rf"^{name} = (.*)$", log, re.MULTILINE)
    if len(texts) < fewest or (most is not None and len(texts) > most):
        raise BenchError(f"{len(texts)} values of {name} in the log")
    values = []
    for text in texts:
        try:
            value = float(text.strip())
        except ValueError:
            raise BenchError(f"cannot read '{name} = {text}'") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
        values.append(value)
    return values


def lock_parameters(log):
    """Loop gain, offset and timeout ratio from the lock block run's log.

    K is the mean of the two period steps, and the timeout is taken as a multiple of the delay at the run's
    lock, because the timeout ramp runs on a share of the timer's own current.
    """
    figures = {name: printed_values(log, name, *counts) for name, counts in LOCK_COUNTS.items()}
    for value in figures["lock_k"]:
        if not 0 < value < 2:
            raise BenchError(f"lock_k is {value:g}, outside the stable range 0 to 2")
    delay = sum(figures["lock_delay_ns"]) / len(figures["lock_delay_ns"])
    timeout = figures["timeout_ns"][0]
    if delay <= 0 or timeout <= 0:
        raise BenchError(f"the lock delay ({delay:g} ns) and the timeout ({timeout:g} ns) must be positive")
    return {
        "lock_gain": sum(figures["lock_k"]) / 2,
        "lock_offset_s": figures["lock_offset_ns"][0] * 1e-9,
        "timeout_ratio": timeout / delay,
    }


def write_parameters(path, values, corner):
    lines = [f"# Model parameters at {corner}, written by python/model_params.py from block runs on transistors"]
    lines += [f"{name} {values[name]:.9g}" for name in NAMES + LOCK_NAMES if name in values]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The parameter file as a dict; an unknown, repeated, missing or unreadable entry raises BenchError."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or fields[0] not in NAMES + LOCK_NAMES or fields[0] in values:
            raise BenchError(f"{path}:{number}: cannot read '{line}'")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line}'") from None
        if not math.isfinite(values[fields[0]]):
            raise BenchError(f"{path}:{number}: value not finite")
    missing = [name for name in NAMES if name not in values]
    lock = [name for name in LOCK_NAMES if name in values]
    if lock and len(lock) != len(LOCK_NAMES):
        missing += [name for name in LOCK_NAMES if name not in values]
    if missing:
        raise BenchError(f"{path}: no {' '.join(missing)}")
    return values


def corner_name():
    return (f"{os.environ['SIGNOFF_CORNER']} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
            f"{os.environ['SIGNOFF_VDD']} V, {os.environ.get('SIGNOFF_TEMP', '?')} C)")


def generate(path, simulations=SIMULATIONS, lock=False):
    """Run the blocks in $SIGNOFF_DIR with the corner's header and netlist, write the file, return the values.

    With lock set, lock_block runs as well and the loop's parameters are added.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    logs = run_blocks(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], simulations, lock)
    values = parameters(logs, float(os.environ["SIGNOFF_VDD"]))
    if lock:
        values.update(lock_parameters(logs["lock_block"]))
    write_parameters(path, values, corner_name())
    return values


def main(argv):
    lock = "--lock" in argv[1:]
    arguments = [argument for argument in argv[1:] if argument != "--lock"]
    if len(arguments) != 1:
        print("usage: model_params.py [--lock] OUTFILE (in a run folder's environment)", file=sys.stderr)
        return 2
    try:
        values = generate(arguments[0], lock=lock)
    except KeyError as error:
        print(f"model_params: {error} is not set", file=sys.stderr)
        return 1
    except (BenchError, OSError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name in NAMES + LOCK_NAMES:
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    print(f"model_params: wrote {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
