#!/usr/bin/env python3
"""Decode bench with the logic's supply current."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx import measure, stimuli  # noqa: E402
from funrx.bench import FAILURES, BenchError, figure, kit_cells, kit_verilog, run_deck  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
US = 1e-6

# Length of the window of the logic's current, and the run on kit cells ahead of it
WINDOW = 10 * US
RUN_IN = 1 * US
LOW_MARGIN = 50 * NS

# Slave latch of the kit's flip-flop: the first node holds Q and the second its complement
SLAVE_CELL = "sky130_fd_sc_hd__dfrtp_1"
SLAVE_NODES = ("a_1108_47#", "a_1283_21#")

INPUTS = ["rxc", "rxd_late", "rst_n", "en", "tm", "line_idle"]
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


def pwl_points(time, values, vdd, stop, begin=0.0):
    """PWL corners of a logic waveform from begin to stop, on a time scale that starts at begin.

    The waveform sits on its rails between the ramps of its edges. An edge across begin raises MeasureError.
    """
    level = vdd if values[0] > vdd / 2 else 0.0
    points = [(0.0, level)]
    for start, end, before, after in edges(time, values, vdd):
        if end > stop:
            break
        if end <= begin:
            points = [(0.0, after)]
            continue
        if start <= begin:
            raise measure.MeasureError(f"an edge crosses the start of the run at {begin:g} s")
        points += [(max(start - begin, points[-1][0] + 1e-12), before), (end - begin, after)]
    points.append((max(stop - begin, points[-1][0] + 1e-12), points[-1][1]))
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


def run_start(time, rxc, vdd, before):
    """The last time ahead of before at which rxc has been low for LOW_MARGIN and stays low for as long.

    There the clock gate's latch and every flip-flop's master latch are transparent, so only the slave
    latches hold state.
    """
    falls = measure.crossings(time, rxc, vdd / 2, -1)
    rises = measure.crossings(time, rxc, vdd / 2, 1)
    for fall in falls[::-1]:
        begin = fall + LOW_MARGIN
        later = rises[rises > fall]
        if begin <= before and (not later.size or later[0] >= begin + LOW_MARGIN):
            return begin
    raise measure.MeasureError(f"rxc is never low for {2 * LOW_MARGIN:g} s before {before:g} s")


def input_events(time, waves, vdd, until):
    """Initial level and (time, input, level) of every edge of the logic's inputs before until."""
    initial = {name: int(waves[name][0] > vdd / 2) for name in INPUTS}
    events = []
    for name in INPUTS:
        for direction in (1, -1):
            for at in measure.crossings(time, waves[name], vdd / 2, direction):
                if at < until:
                    events.append((at, name, int(direction == 1)))
    return initial, sorted(events)


def dump_bench(initial, events, until, state):
    """Icarus bench that replays the inputs on the netlist and prints every flip-flop's output at until."""
    ports = {"rxd_late": "rxd"}
    lines = ["`timescale 1ns/1ps", "module state_dump;", f"  reg {', '.join(INPUTS)};",
             "  rx_logic_flat dut (" + ", ".join(f".{ports.get(name, name)}({name})" for name in INPUTS) + ");",
             "  initial begin"]
    lines += [f"    {name} = 1'b{level};" for name, level in initial.items()]
    now = 0.0
    for at, name, level in events:
        lines.append(f"    #{(at - now) / NS:.3f} {name} = 1'b{level};")
        now = at
    lines.append(f"    #{(until - now) / NS:.3f};")
    lines += [f'    $display("state {instance} %b", dut.{instance}.Q);' for instance, kind in state
              if "__df" in kind]
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def flip_flop_states(folder, time, waves, vdd, until):
    """State of every flip-flop of the synthesised netlist at until, from Icarus with the kit's cell models."""
    import logic_to_spice
    text, state = logic_to_spice.structural_verilog(ROOT / "build/logic/rx_logic.json", "rx_logic")
    odd = sorted({kind for _, kind in state if kind not in (SLAVE_CELL, "sky130_fd_sc_hd__dlclkp_4")})
    if odd:
        raise BenchError(f"no start state is known for {' '.join(odd)}")
    initial, events = input_events(time, waves, vdd, until)
    Path(folder, "logic_flat.v").write_text(text)
    Path(folder, "state_dump.v").write_text(dump_bench(initial, events, until, state))
    kit, models = kit_verilog()
    compiled = subprocess.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "state_dump", "-I", str(kit),
                               "-o", "state_dump.vvp", "state_dump.v", "logic_flat.v", *map(str, models)],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the state dump: {compiled.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", "state_dump.vvp"], cwd=folder, capture_output=True, text=True)
    Path(folder, "state_dump.log").write_text(result.stdout + result.stderr)
    states = dict(re.findall(r"^state (x\d+) (\S+)$", result.stdout, re.MULTILINE))
    expected = [instance for instance, kind in state if kind == SLAVE_CELL]
    if result.returncode != 0 or sorted(states) != sorted(expected):
        raise BenchError("the state dump did not print every flip-flop; see state_dump.log")
    unknown = [instance for instance, level in states.items() if level not in ("0", "1")]
    if unknown:
        raise BenchError(f"flip-flops unknown at the start of the run: {' '.join(unknown)}")
    return {instance: int(level) for instance, level in states.items()}


def write_inputs(path, time, waves, vdd, begin, start, stop, states):
    """PWL sources of the logic's inputs from begin, the flip-flops' states there, and the window's parameters."""
    lines = [f".param window_start={start - begin:.12g} window_stop={stop - begin:.12g}"]
    for name in INPUTS:
        points = pwl_points(time, waves[name], vdd, stop, begin)
        lines.append(f"v{name} {name} 0 pwl(")
        lines += [f"+ {t:.12g} {v:.6g}" for t, v in points]
        lines.append("+ )")

    # Set each slave latch: the storage node holds Q and the next node its complement
    for instance, level in sorted(states.items()):
        held, inverse = (vdd, 0.0) if level else (0.0, vdd)
        lines.append(f".ic v(xlogic.{instance}.{SLAVE_NODES[0]})={held:g} v(xlogic.{instance}.{SLAVE_NODES[1]})={inverse:g}")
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

        # Run the logic on kit cells from the same waveforms, from a point shortly ahead of the window where
        # Icarus gives every flip-flop's state, to the window's end
        begin = run_start(time, waves["rxc"], vdd, start - RUN_IN)
        states = flip_flop_states(folder, time, waves, vdd, begin)
        print(f"decode_bench: the run on kit cells starts at {begin / US:.3f} us with {len(states)} flip-flops "
              "set from Icarus", flush=True)
        write_inputs(folder / "logic_inputs.spice", time, waves, vdd, begin, start, stop, states)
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
