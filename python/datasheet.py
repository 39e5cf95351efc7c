#!/usr/bin/env python3
"""Datasheet from the last sign-off run."""
import argparse
import csv
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402
import results_table  # noqa: E402
from funrx import lock, measure, stimuli  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER_LABELS = {"tt": "tt, 1.8 V", "ss_n40C_1v62": "ss, 1.62 V", "ff_125C_1v98": "ff, 1.98 V"}
# The RC ends of the lock plot: res and cap high at 125 C, low at -40 C
LOCK_ENDS = {"ss_n40C_1v62_temp_125": "ss, res and cap high, 1.62 V, 125 °C",
             "ff_125C_1v98_temp_-40": "ff, res and cap low, 1.98 V, -40 °C"}
FIGURE_SIZE = (6.0, 3.4)


class DatasheetError(Exception):
    """A figure or run file that the datasheet needs and cannot find."""


def run_folder(spec, bench, pattern):
    """The one run folder of a bench whose name matches a glob pattern."""
    folders = sorted(Path(spec, bench).glob(pattern))
    if not folders:
        raise DatasheetError(f"no run folder {bench}/{pattern} in {spec}")
    return folders[0]


def values_of(spec, row):
    """(where, value) of every figure of one row in the run's values.csv."""
    with open(Path(spec, "values.csv"), newline="") as handle:
        found = [(record["where"], float(record["value"])) for record in csv.DictReader(handle)
                 if record["row"] == row]
    if not found:
        raise DatasheetError(f"values.csv holds no figure of {row}")
    return found


def temperature_of(where):
    match = re.search(r"temp=(-?[0-9.]+)", where)
    if not match:
        raise DatasheetError(f"no temperature in '{where}'")
    return float(match.group(1))


# Plots

def plot_sample_delay(spec, out):
    """Sampling delay against temperature at each corner, least and greatest over the bits."""
    spread = defaultdict(lambda: defaultdict(list))
    for where, value in values_of(spec, "sample_delay"):
        spread[where.split()[0]][temperature_of(where)].append(value)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner, label in CORNER_LABELS.items():
        temps = sorted(spread[corner])
        if not temps:
            raise DatasheetError(f"no sample_delay at {corner}")
        low = [min(spread[corner][t]) for t in temps]
        high = [max(spread[corner][t]) for t in temps]
        axis.fill_between(temps, low, high, alpha=0.3)
        axis.plot(temps, [(a + b) / 2 for a, b in zip(low, high)], marker="o", label=label)
    axis.axhspan(165, 335, color="0.9", zorder=0, label="165 to 335 ns")
    axis.set_xlabel("Temperature (°C)")
    axis.set_ylabel("rxd to rxc delay (ns)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out)


def plot_loop(spec, out):
    """Loop gain and phase of the data amplifier at tt, both temperature ends."""
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for folder in sorted(Path(spec, "amp_loop").glob("tt_temp_*")):
        data = np.loadtxt(folder / "amp_loop.dat")
        if data.ndim != 2 or data.shape[1] < 4:
            raise DatasheetError(f"{folder / 'amp_loop.dat'} does not hold the loop gain and phase")
        label = f"{temperature_of(folder.name.replace('_temp_', ' temp=')):g} °C"
        gain_axis.semilogx(data[:, 0], data[:, 1], label=label)
        phase_axis.semilogx(data[:, 0], data[:, 3], label=label)
    if not gain_axis.lines:
        raise DatasheetError("no amp_loop run at tt")
    gain_axis.axhline(0, color="0.5", linewidth=0.8)
    gain_axis.set_ylabel("Loop gain (dB)")
    phase_axis.axhline(-180, color="0.5", linewidth=0.8)
    phase_axis.set_ylabel("Phase (°)")
    phase_axis.set_xlabel("Frequency (Hz)")
    gain_axis.legend(fontsize=8)
    gain_axis.grid(alpha=0.3)
    phase_axis.grid(alpha=0.3)
    save(figure, out)


def sample_figures(spec, bench, name, place="tt"):
    """One figure of every mismatch sample of a bench at one place, from the run.log of each sample
    folder (BENCH/PLACE_sample_N, where PLACE is a corner or CORNER_temp_T).

    values.csv keeps only the two 3-sigma bounds of a row with a statistic, so the samples
    themselves come from the run folders.
    """
    folder = re.compile(rf"^{re.escape(place)}(?:\.0)?_sample_([0-9]+)$")
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    samples = []
    for log in Path(spec, bench).glob("*/run.log"):
        match = folder.match(log.parent.name)
        if not match:
            continue
        found = [pattern.match(line) for line in log.read_text().splitlines()]
        found = [item.group(1) for item in found if item]
        if len(found) != 1:
            raise DatasheetError(f"{log} holds {len(found)} lines of {name}, expected one")
        try:
            samples.append((int(match.group(1)), float(found[0])))
        except ValueError:
            raise DatasheetError(f"{log}: '{found[0]}' is not a number") from None
    if not samples:
        raise DatasheetError(f"no sample folder of {bench} at {place} in {spec}")
    return [value for _, value in sorted(samples)]


def timer_spread(spec):
    """Table of the timer's sampling delay over its mismatch samples at each corner and temperature end."""
    lines = ["| Corner | Temperature | Mean | Sigma | Sigma/mean | Least and greatest sample | Mean ± 3 sigma |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for corner, label in CORNER_LABELS.items():
        for temp in (-40, 125):
            values = np.array(sample_figures(spec, "timer", "mean_delay_ns", f"{corner}_temp_{temp}"))
            if values.size < 2:
                raise DatasheetError(f"only {values.size} timer sample at {corner}, {temp} °C")
            mean, sigma = values.mean(), values.std(ddof=1)
            lines.append(f"| {label} | {temp} °C | {mean:.1f} ns | {sigma:.2f} ns | {100 * sigma / mean:.2f}% | "
                         f"{values.min():.1f} to {values.max():.1f} ns | {mean - 3 * sigma:.1f} to "
                         f"{mean + 3 * sigma:.1f} ns |")
    return "\n".join(lines), values.size


def plot_offset(spec, out):
    """Histogram of the input-referred offset over the mismatch samples."""
    values = sample_figures(spec, "offset", "offset_mv")
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.hist(values, bins=12, edgecolor="black")
    axis.set_xlabel("Input-referred offset (mV)")
    axis.set_ylabel("Samples")
    axis.set_title(f"{len(values)} samples, mean {np.mean(values):.2f} mV, sigma {np.std(values, ddof=1):.2f} mV",
                   fontsize=9)
    save(figure, out)
    return len(values)


def plot_waveforms(spec, out):
    """Probe voltage, aout, rxd and rxc of four bits at tt, 200 mVpp."""
    folder = run_folder(spec, "timing", "tt_temp_125")
    names = ["probe", "rxd", "rxc", "aout", "vref", "rxd_late"]
    time, waves = measure.read_wrdata(folder / "timing.dat", names)
    start, stop = 17.0e-6, 19.0e-6
    keep = (time >= start) & (time <= stop)
    micro = time[keep] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 5.0), sharex=True)
    axes[0].plot(micro, waves["probe"][keep], color="C0")
    axes[0].set_ylabel("Probe (V)")
    axes[1].plot(micro, waves["aout"][keep], color="C1", label="aout")
    axes[1].plot(micro, waves["vref"][keep], color="0.5", linestyle="--", label="vref")
    axes[1].set_ylabel("aout (V)")
    axes[1].legend(fontsize=8, loc="upper right")
    axes[2].plot(micro, waves["rxd"][keep], color="C2", label="rxd")
    axes[2].plot(micro, waves["rxc"][keep], color="C3", label="rxc")
    axes[2].set_ylabel("Logic (V)")
    axes[2].set_xlabel("Time (us)")
    axes[2].legend(fontsize=8, loc="upper right")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, out)


def plot_model_delay(spec, out):
    """Source edge to sampling edge of the model and of the transistors, bit by bit, at every corner."""
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for index, (corner, label) in enumerate(CORNER_LABELS.items()):
        folder = run_folder(spec, "model_delay", f"{corner}*")
        path = folder / "model_delay.csv"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
        if not records:
            raise DatasheetError(f"{path} is empty")
        bits = [int(record["bit"]) for record in records]
        axis.plot(bits, [float(record["transistor_source_ns"]) for record in records], marker="o", markersize=3,
                  linestyle="none", color=f"C{index}", label=f"{label}, transistors")
        axis.plot(bits, [float(record["model_source_ns"]) for record in records], color=f"C{index}",
                  label=f"{label}, model")
    axis.set_xlabel("Bit")
    axis.set_ylabel("Source to rxc delay (ns)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    save(figure, out)


def lock_frames(folder, vdd):
    """Sampling delay of every rxd edge of each frame of one lock run, from its wrdata file."""
    time, wave = measure.read_wrdata(Path(folder, "lock.dat"), ["probe", "rxd", "rxc", "rxd_late"])
    case = stimuli.CASES["lock"]
    rxd = measure.crossings(time, wave["rxd"], vdd / 2, 1)
    rxc = measure.crossings(time, wave["rxc"], vdd / 2, 1)
    period = stimuli.BIT_NS * 1e-9
    frames = []
    for start, stop, _ in post.frames(case["bits"], case["start_ns"]):
        edges = measure.edges_in(rxd, start, stop)
        if not edges.size:
            raise DatasheetError(f"{folder}: no rxd edge in the frame from {start / 1e-6:.1f} us")
        frames.append(lock.bit_delays(edges, rxc, period) / 1e-9)
    return frames


def plot_lock(spec, out):
    """Sampling delay of every bit after en and after the idle gap, track high, at the two RC ends."""
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for place, label in LOCK_ENDS.items():
        vdd = 1.62 if place.startswith("ss") else 1.98
        first, second = lock_frames(run_folder(spec, "lock", place), vdd)
        line, = axis.plot(np.arange(1, first.size + 1), first, marker=".", label=f"{label}, after en")
        axis.plot(np.arange(1, second.size + 1), second, marker="x", linestyle="--", color=line.get_color(),
                  label=f"{label}, after the gap")
    axis.axhspan(240, 260, color="0.9", zorder=0, label="240 to 260 ns")
    axis.set_xlim(0, 40)
    axis.set_xlabel("rxd edge of the frame")
    axis.set_ylabel("rxd to rxc delay (ns)")
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
    save(figure, out)


def ranges_by_place(spec, row):
    """{(corner, temperature): (least, greatest)} of one row's figures."""
    spread = defaultdict(list)
    for where, value in values_of(spec, row):
        spread[where.split()[0], temperature_of(where)].append(value)
    return {key: (min(values), max(values)) for key, values in spread.items()}


def lock_runs(spec):
    """{(corner, temperature): (locked delays, lock_bits)} from the post log of each lock run; a run whose post
    stopped before its figures gives none."""
    found = {}
    for folder in sorted(Path(spec, "lock").glob("*_temp_*")):
        corner, temp = folder.name.rsplit("_temp_", 1)
        log = Path(folder, "post.log")
        text = log.read_text() if log.is_file() else ""
        delays = [float(value) for value in re.findall(r"^lock_delay_ns = (\S+)$", text, re.MULTILINE)]
        bits = [float(value) for value in re.findall(r"^lock_bits = (\S+)$", text, re.MULTILINE)]
        if delays and bits:
            found[corner, float(temp)] = (delays, bits)
    return found


def lock_table(spec):
    """Sampling delay of both modes and lock_bits at each corner and temperature end."""
    ratiometric = ranges_by_place(spec, "sample_delay")
    locked = lock_runs(spec)
    lines = ["| Corner | Temperature | Ratiometric (track low) | Period-locked (track high) | rxd edges to lock |",
             "| --- | --- | --- | --- | --- |"]
    for corner, label in CORNER_LABELS.items():
        for temp in (-40, 125):
            key = (corner, float(temp))
            if key not in ratiometric:
                raise DatasheetError(f"no sample_delay at {corner}, {temp} °C")

            # A point where the loop did not lock in the run has no locked figure; say so in the table
            if key in locked:
                delays, bits = locked[key]
                track = f"{min(delays):.1f} to {max(delays):.1f} ns | {max(bits):.0f}"
            else:
                track = "no lock in this run (signoff/pending) | none"
            lines.append(f"| {label} | {temp} °C | {ratiometric[key][0]:.1f} to {ratiometric[key][1]:.1f} ns | {track} |")
    return "\n".join(lines)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)
    print(f"datasheet: wrote {out.name}", flush=True)


# Text

def interface():
    return """## Interface

| Pin | Direction | Allowed range | Description |
| --- | --- | --- | --- |
| cable | input | 0 to 3.5 V | probe end of the cable: 3 V with 200 to 500 mVpp of modulation |
| vdd | supply | 1.62 to 1.98 V | supply of the analog cells and the logic |
| vss | supply | 0 V | ground |
| en | input | 0 to vdd | high to receive. Low powers the analog cells down and returns the framing to idle. cfg and valid are kept. |
| rst_n | input | 0 to vdd | asynchronous reset of all logic, low active |
| tm | input | 0 to vdd | high enables the PRBS-5 checker. Low holds it clear. |
| track | input | 0 to vdd | high selects the period-locked sampling mode. Low keeps the ratiometric mode. |
| cfg[63:0] | output | 0 to vdd | configuration word. Each bit enters cfg[0], so the first data bit of a frame ends in cfg[63]. |
| valid | output | 0 to vdd | high once a whole frame has been taken, low from the next start bit |
| pass, err[3:0] | output | 0 to vdd | test-mode result and saturating error count |
| rxd, rxc | output | 0 to vdd | recovered data and sampling clock |

The cable may reach its 3 V before vdd is up, and en may be low while it does. You may power the receiver up in any of the four orders that the stress bench covers at every corner and both temperature ends:

| Order | Sequence |
| --- | --- |
| 1 | vdd, cable and en ramp together over 10 us |
| 2 | the cable ramps 20 us ahead of vdd, and en follows vdd |
| 3 | the cable ramps 20 us ahead of vdd, and en stays low |
| 4 | en rises 5 us after both ramps |

In every order no terminal pair of a 1.8 V MOSFET sees more than the supply plus 100 mV. Once vdd is up no junction is forward biased by more than 300 mV, and while vdd ramps by no more than 600 mV.
"""


def operation():
    return """## Operating conditions

| Quantity | Range |
| --- | --- |
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -40 to 125 °C |
| Cable DC level | 3 V |
| Modulation | 200 to 500 mVpp, rising at the start of every bit |
| Bit rate | 2 Mb/s, 500 ns a bit |
| '0' and '1' | line high for 125 ns and for 375 ns |
| Cable | 2 m, 42 AWG, matched at the system end |

## Using the receiver

You send a frame as at least 32 '0' bits, a '1' start bit and 64 data bits. The framing arms after eight consecutive '0' bits, takes exactly the 64 bits after the start bit and then raises valid. Between frames the line may carry anything or nothing, and every frame needs its own 32 '0' bits. Once the line has carried no rising edge for about six sampling delays (row idle_delay), the framing returns to its idle state until the next edge. '0' bits sent before a gap therefore never arm it for the bits after the gap, where the coupling network has settled at the line's low level and the first '0' bits can be read as '1'. A frame cut short by a gap leaves valid low, and the next whole frame is taken. After en rises, send the start bit at least 50 us later, with '0' bits before it, so that the coupling network has recovered.

To test a die, raise tm, send 32 '0' bits and then 62 bits of PRBS-5 (x^5 + x^3 + 1, seed 11111, first bits 11111000110111) at 200 mVpp. The checker arms after eight '0' bits, locks on the five '1' bits that open the sequence, counts mismatches up to 15 and raises pass once 62 bits have been checked with no error. cfg is not changed by a test run.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "funrx" / "spec"),
                        help="spec folder of the sign-off run of signoff/funrx.toml")
    parser.add_argument("--commit", help="commit of the sign-off run (default: HEAD)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)

    spec = Path(args.spec)
    out = Path(args.out)
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                           text=True).stdout.strip()
    try:
        for name in ("table.md", "values.csv"):
            if not Path(spec, name).is_file():
                raise DatasheetError(f"{spec / name} is missing; run signoff run signoff/funrx.toml first")
        table = results_table.table(ROOT / "signoff" / "funrx.toml", spec)
        plot_sample_delay(spec, out.parent / "datasheet_sample_delay.png")
        plot_loop(spec, out.parent / "datasheet_amp_loop.png")
        samples = plot_offset(spec, out.parent / "datasheet_offset.png")
        spread, timer_samples = timer_spread(spec)
        plot_waveforms(spec, out.parent / "datasheet_waveforms.png")
        plot_model_delay(spec, out.parent / "datasheet_model_delay.png")
        plot_lock(spec, out.parent / "datasheet_lock.png")
        modes = lock_table(spec)
    except (DatasheetError, OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    run = f"the sign-off run of signoff/funrx.toml on commit {commit}"
    text = f"""<!-- Written by python/datasheet.py (make datasheet) from {run}; do not edit. -->

# funrx

funrx receives the configuration word of a single-cable intravascular ultrasound probe ASIC. The system end of the cable holds the line at 3 V and raises it for each bit, and funrx recovers the bits and a sampling clock from that modulation, shifts a framed 64-bit word into its configuration register, and in test mode checks a PRBS-5 sequence. It is built in SKY130 on 1.8 V devices.

The sampling clock comes from a ratiometric timer. Each rising edge of the recovered data charges a MIM capacitor to vdd, and a copy of the bias current vdd/(2 Rb) discharges it. A comparator raises rxc when the ramp crosses vdd/2, so the sampling delay is Rb·Ct and holds no vdd.

{interface()}
{operation()}
## Period-locked mode

In the ratiometric mode (track low) the sampling edge sits at Rb·Ct after each data edge, so it follows the kit's spread of R and C and cannot follow a change of bit rate. Raise track when your link runs at a bit rate other than 2 Mb/s, or when you need the sampling edge in the middle of the bit. A delay-locked loop then sets the timer's discharge current so that the sampling edge lands at half the bit period, at bit periods of 400 to 600 ns (1.67 to 2.5 Mb/s). Every bit starts with a rising edge, so the loop sees the period on every bit, whatever the data.

The loop starts from the ratiometric delay at every frame. It is preset while track or en is low, while the bias starts, and once the line has been idle for about four sampling delays. It locks within 24 rxd edges, counted from the first rxd edge after en, after track rises or after an idle gap. After en the coupling network recovers for 25 to 44 bits before '0' bits give rxd edges, and the loop then locks within 24 edges, so the 50 us of '0' bits that you send after en ahead of the first start bit cover the lock as well. Later frames need the usual 32 '0' bits. At a bit rate other than 2 Mb/s the ratiometric delay may miss the bit's window, so the start bit must come after the loop has locked, at least 24 rxd edges into the preamble. You may change track at any time between frames. A change inside a frame keeps one rxc edge a bit, and while the loop settles the sampling delay moves from the ratiometric one to half the bit period.

The logic and its timing do not change with the mode. The specification's rows are judged with track low. The table gives the sampling delay of both modes at 2 Mb/s, over every bit of the timing bench (track low) and every locked bit of the lock bench (track high), and the rxd edges to lock, the greater of the counts after en and after the gap ({run}):

{modes}

Sampling delay of every rxd edge of the frame after en and of the frame after a 20 us idle gap, track high, at the two RC ends (schematic with the core extracted, {run}):

![Lock at the RC ends](datasheet_lock.png)

## Results

Every figure in this table comes from {run}. In it, rx_amp and rx_slicer are simulated from their layout, extracted by Magic with capacitance only, and every other analog cell from its schematic with estimated wire loads. Where a cell holds two figures, they are at -40 °C and at 125 °C, and a range gives the least and the greatest figure over the bits, samples or ramp orders. The model rows come from the real-number model with parameters from block runs at the same corner, the logic rows from Icarus, and the flow rows from the routed layout of the stock OpenROAD flow.

{table}

## Sampling delay over mismatch

The sampling delay of rx_edge and rx_timer with the reference and bias, over the {timer_samples} mismatch samples of the timer bench at each corner and temperature end, each sample taken as the mean of its bits (schematic, {run}):

{spread}

## Curves

Sampling delay against temperature at each corner, the band covering every bit of the timing bench at 200 mVpp (schematic with the core extracted, {run}):

![Sampling delay](datasheet_sample_delay.png)

Loop gain and phase of the data amplifier at tt, opened at aout with its real loads (schematic with the core extracted, {run}):

![Amplifier loop](datasheet_amp_loop.png)

Input-referred offset over the {samples} mismatch samples of the offset bench at tt (schematic with the core extracted, {run}):

![Offset](datasheet_offset.png)

Probe voltage, aout, rxd and rxc over four bits at 200 mVpp, tt and 125 °C, from the timing bench (schematic with the core extracted, {run}):

![Waveforms](datasheet_waveforms.png)

Delay from the source edge at the system end to the sampling edge, of the real-number model and of the transistors, bit by bit, on the timing bench's pattern (model with parameters from block runs against the schematic with the core extracted, {run}):

![Model against transistors](datasheet_model_delay.png)

Layout of the drawn core, rx_amp and rx_slicer, from layout/rx_amp.py and layout/rx_slicer.py on the device primitives of layout/devices.py:

![rx_amp](rx_amp.png)

![rx_slicer](rx_slicer.png)
"""
    out.write_text(text)
    print(f"datasheet: wrote {out.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
