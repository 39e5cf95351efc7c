#!/usr/bin/env python3
"""Sampling delay of the real-number model against the transistors."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
from funrx import measure  # noqa: E402
from post import ARMING_BITS, TIMING_WAVES  # noqa: E402
from funrx.bench import ROOT, BenchError, kit_verilog, run_deck  # noqa: E402

NS = 1e-9
BIT = 500 * NS

# rxc belongs to the bit whose source edge is at most one bit and this much before it
RXC_LATE = 20 * NS

PATTERN = ROOT / "tests/cases/timing_bits.spice"
BENCH = ROOT / "model/tb_model_delay.sv"
MODEL_SOURCES = [ROOT / "model/rx_line.sv", ROOT / "model/rx_model.sv"]
MODEL_EVENTS = re.compile(r"^(source|rxd|rxc) (rise|fall) (\S+)$")


def read_pattern(path=PATTERN):
    """Bits, start time and the source's rising 50% points of the timing run's PWL file."""
    text = Path(path).read_text()
    match = re.search(r"^\* (\d+) bits at 1 V from ([\d.]+) ns .*: ([01]+)$", text, re.MULTILINE)
    if not match or int(match.group(1)) != len(match.group(3)):
        raise measure.MeasureError(f"{path}: no bit string in its comment line")
    points = [(float(t) * NS, float(v)) for t, v in re.findall(r"^\+ ([\d.]+)n ([\d.]+)$", text, re.MULTILINE)]
    if len(points) < 2:
        raise measure.MeasureError(f"{path}: no PWL points")
    time, values = np.array(points).T
    rises = measure.crossings(time, values, 0.5, 1)
    if rises.size != len(match.group(3)):
        raise measure.MeasureError(f"{path}: {rises.size} rising edges for {len(match.group(3))} bits")
    return match.group(3), float(match.group(2)), rises


def read_model_log(text):
    """Edge times in seconds from the model bench's output, by 'source', 'rxd' and 'rxc' and direction.

    The log must end with the bench's 'done' line, so a run cut short fails.
    """
    events = {(name, direction): [] for name in ("source", "rxd", "rxc") for direction in ("rise", "fall")}
    for line in text.splitlines():
        if line.split()[:1] not in (["source"], ["rxd"], ["rxc"]):
            continue
        match = MODEL_EVENTS.match(line)
        if not match:
            raise measure.MeasureError(f"model bench: cannot read '{line}'")
        try:
            events[match.group(1), match.group(2)].append(float(match.group(3)) * NS)
        except ValueError:
            raise measure.MeasureError(f"model bench: cannot read '{line}'") from None
    if not re.search(r"^done \S+$", text, re.MULTILINE):
        raise measure.MeasureError("the model bench did not finish")
    return {key: np.array(values) for key, values in events.items()}


def opening_bits(sources, rxd_rises, limit=ARMING_BITS):
    """Opening bits without an rxd rising edge, which the slicer misses while it leaves its rest state.

    More than limit of them raises MeasureError.
    """
    count = 0
    for source in np.sort(np.asarray(sources, dtype=float)):
        if measure.edges_in(rxd_rises, source, source + BIT).size:
            return count
        count += 1
        if count > limit:
            break
    raise measure.MeasureError(f"no rxd rising edge in the first {count} bits")


def bit_delays(sources, rxd_rises, rxc_rises):
    """rxd rising to rxc rising and source rising to rxc rising, bit by bit.

    Each bit must hold exactly one rxd rising edge within a bit of its source edge and exactly one rxc
    rising edge after that, up to RXC_LATE into the next bit. An edge from the first bit on that no bit
    takes counts as extra.
    Raises MeasureError with every bit that fails.
    """
    sources = np.sort(np.asarray(sources, dtype=float))
    rxd_rises = np.asarray(rxd_rises, dtype=float)
    rxc_rises = np.asarray(rxc_rises, dtype=float)
    if not sources.size:
        raise measure.MeasureError("no source edges")
    sample, whole, wrong = [], [], []
    used_rxd, used_rxc = 0, 0
    for index, source in enumerate(sources):
        rxd = measure.edges_in(rxd_rises, source, source + BIT)
        rxc = measure.edges_in(rxc_rises, rxd[0] if rxd.size else source, source + BIT + RXC_LATE)
        used_rxd += rxd.size
        used_rxc += rxc.size
        if rxd.size != 1 or rxc.size != 1:
            wrong.append(f"bit {index}: {rxd.size} rxd and {rxc.size} rxc rising edges")
            continue
        sample.append(rxc[0] - rxd[0])
        whole.append(rxc[0] - source)
    extra_rxd = measure.edges_in(rxd_rises, sources[0], np.inf).size - used_rxd
    extra_rxc = measure.edges_in(rxc_rises, sources[0], np.inf).size - used_rxc
    if extra_rxd or extra_rxc:
        wrong.append(f"{extra_rxd} rxd and {extra_rxc} rxc rising edges outside every bit")
    if wrong:
        raise measure.MeasureError("; ".join(wrong))
    return np.array(sample), np.array(whole)


def largest(values):
    """The value of the largest magnitude, with its sign; the first of equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if not values.size or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no values to compare")
    return float(values[int(np.argmax(np.abs(values)))])


def compare(model, transistors):
    """Figures of the comparison; each argument is (rxd-to-rxc delays, source-to-rxc delays) over the same bits."""
    (model_rxd, model_source), (spice_rxd, spice_source) = model, transistors
    if not (model_rxd.size == model_source.size == spice_rxd.size == spice_source.size):
        raise measure.MeasureError("the model and the transistors hold different numbers of bits")
    error_rxd = largest(model_rxd - spice_rxd)
    error_source = largest(model_source - spice_source)
    return {
        "error_ns": largest([error_rxd, error_source]) / NS,
        "error_rxd_ns": error_rxd / NS,
        "error_source_ns": error_source / NS,
        "model_sample_delay_ns": float(np.mean(model_rxd)) / NS,
        "spice_sample_delay_ns": float(np.mean(spice_rxd)) / NS,
        "model_source_delay_ns": float(np.mean(model_source)) / NS,
        "spice_source_delay_ns": float(np.mean(spice_source)) / NS,
        "bits": model_rxd.size,
    }


def write_delays(path, first_bit, model, transistors):
    """Bit-by-bit delays of the model and the transistors, in ns, for plots."""
    (model_rxd, model_source), (spice_rxd, spice_source) = model, transistors
    lines = ["bit,model_rxd_ns,transistor_rxd_ns,model_source_ns,transistor_source_ns"]
    for index in range(model_rxd.size):
        lines.append(f"{first_bit + index},{model_rxd[index] / NS:.4f},{spice_rxd[index] / NS:.4f},"
                     f"{model_source[index] / NS:.4f},{spice_source[index] / NS:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(folder, params, bits, start_ns, amplitude, track=False):
    """Compile the model bench with the RTL logic in Icarus, run it, with track high if asked, and return its
    output."""
    kit, models = kit_verilog()
    image = Path(folder, "tb_model_delay.vvp")
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    print(f"{Path(sys.argv[0]).stem}: running the model in Icarus", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image), "-I", str(kit),
                             *map(str, models), *rtl,
                             *(str(path) for path in MODEL_SOURCES), str(BENCH)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+bits={bits}", f"+start_ns={start_ns}",
                             f"+amplitude={amplitude}", f"+track={int(track)}"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(folder, "tb_model_delay.log").write_text(log)
    if result.returncode != 0 or re.search(r"fatal|error", log, re.IGNORECASE):
        raise BenchError(f"the model bench failed (exit {result.returncode}); see tb_model_delay.log")
    return log


def deck_amplitude(path=ROOT / "benches/timing.sp"):
    """The data amplitude that the timing deck sets, so that the model sends the same."""
    match = re.search(r"^\.param amp=(\S+)$", Path(path).read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{path}: no .param amp")
    return float(match.group(1))


def spice_edges(folder, vdd):
    """rxd and rxc rising edges of the timing run on transistors."""
    time, wave = measure.read_wrdata(Path(folder, "timing.dat"), TIMING_WAVES)
    return measure.crossings(time, wave["rxd"], vdd / 2, 1), measure.crossings(time, wave["rxc"], vdd / 2, 1), time[-1]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model_delay: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER are needed "
              f"({error})", file=sys.stderr)
        return 1
    params = folder / "model.params"

    try:
        bits, start_ns, spice_sources = read_pattern()
        amplitude = deck_amplitude()

        # Run the timing deck beside the block runs, two simulations at most
        with ThreadPoolExecutor(max_workers=1) as pool:
            timing = pool.submit(run_deck, "timing", folder, header, netlist)
            values = model_params.generate(params, simulations=1)
            print(f"model_delay: model parameters at {corner} in {params.name}")
            for name in model_params.NAMES:
                print(f"{name} = {values[name]:.6g}")
            log = run_model(folder, params, bits, start_ns, amplitude)
            timing.result()

        # Leave out the opening bits that the transistors' slicer misses as the timing bench does
        events = read_model_log(log)
        model_sources = events["source", "rise"]
        rxd_rises, rxc_rises, stop = spice_edges(folder, vdd)
        if stop < spice_sources[-1] + BIT + RXC_LATE:
            raise measure.MeasureError(f"the timing run ends at {stop:g} s, before the last bit")
        if model_sources.size != spice_sources.size:
            raise measure.MeasureError(f"the model sent {model_sources.size} bits, the timing run {spice_sources.size}")
        skipped = opening_bits(spice_sources, rxd_rises)

        # Compare bit by bit
        try:
            model = bit_delays(model_sources[skipped:], events["rxd", "rise"], events["rxc", "rise"])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"model: {error}") from None
        try:
            spice = bit_delays(spice_sources[skipped:], rxd_rises, rxc_rises)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"transistors: {error}") from None
        figures = compare(model, spice)
        write_delays(folder / "model_delay.csv", skipped, model, spice)
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model_delay: {error}", file=sys.stderr)
        return 1

    print(f"model_delay: {figures['bits']} bits compared after {skipped} opening bits, rxd to rxc "
          f"{figures['model_sample_delay_ns']:.2f} ns in the model and {figures['spice_sample_delay_ns']:.2f} ns "
          f"on transistors, source to rxc "
          f"{figures['model_source_delay_ns']:.2f} and {figures['spice_source_delay_ns']:.2f} ns")
    for name in ("error_ns", "error_rxd_ns", "error_source_ns", "model_sample_delay_ns", "spice_sample_delay_ns",
                 "model_source_delay_ns", "spice_source_delay_ns"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"bits = {figures['bits']}")
    print(f"opening_bits = {skipped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
