"""The lock_block bench's measures on synthetic waveforms with known answers."""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "lock_block.sp"

NS = 1e-9
VDD = 1.8
PERIOD_NS = 500.0
FIRST_EDGE = 1e-6
LOCKED_NS = 250.5
TIMEOUT_NS = 1000.0
IDD_UA = 100.0

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def bench_parts():
    """The deck's parameters and rxd source, and its control block."""
    text = DECK.read_text()
    parameters = "\n".join(line for line in text.splitlines() if line.startswith(".param "))
    start = text.index("vdata data 0 pwl(")
    source = text[start:text.index("\n+ )\n", start) + len("\n+ )")]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return f"{parameters}\n{source}", control


def bit_starts():
    """Rising edges of the 64 bits in the deck's stimulus: 40 at T, 12 at 0.9 T and 12 at T."""
    starts = [k for k in range(40)] + [40 + 0.9 * k for k in range(12)] + [50.8 + k for k in range(12)]
    return FIRST_EDGE + np.array(starts) * PERIOD_NS * NS


def geometric_delays(k_factor, settle_from=250.5 - 10.0):
    """Delays that settle by (1 - K) a bit onto LOCKED_NS, then onto 0.9 of it, then back."""
    ratio = 1 - k_factor
    delays = [LOCKED_NS + (settle_from - LOCKED_NS) * ratio ** k for k in range(40)]
    low = 0.9 * LOCKED_NS
    delays += [low + (LOCKED_NS - low) * ratio ** k for k in range(12)]
    start = delays[-1]
    delays += [LOCKED_NS + (start - LOCKED_NS) * ratio ** k for k in range(12)]
    return np.array(delays) * NS


def pwl(times, values):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, values))


def pulses(rises, width, edge=1 * NS):
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise, rise + edge, rise + width, rise + width + edge]
        values += [0.0, VDD, VDD, 0.0]
    return pwl(times, values)


def synthetic_deck(delays, timeout_at=None, drop_clock=None):
    """The bench's rxd source and measures around sources that stand in for the circuit."""
    parameters, control = bench_parts()
    rises = bit_starts()
    clock = [rise + delay for rise, delay in zip(rises, delays)]
    if drop_clock is not None:
        del clock[drop_clock]
    if timeout_at is None:
        timeout_at = rises[-1] + TIMEOUT_NS * NS
    trip = pwl([0, timeout_at, timeout_at + 1 * NS], [0, 0, VDD])
    return f"""lock_block measures on known waveforms
.param vdd={VDD}
{parameters}
rdrive data rxd 1
vrxc rxc 0 pwl({pulses(clock, 100 * NS)})
.subckt timeout_stand_in vdd vss
vtrip timed_out vss pwl({trip})
rtrip timed_out vss 1meg
.ends
vdd vdd 0 {{vdd}}
rload vdd 0 {VDD / (IDD_UA * 1e-6):.6g}
xlock vdd 0 timeout_stand_in
bhalf half 0 v={{vdd/2}}
bbit bit_s 0 v={{bit}}
.tran 1n {{stop}}
{control}
.end
"""


def run_deck(tmp_path, deck):
    path = tmp_path / "lock_block_known.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*(lock_\w+|timeout_ns|idd_ua)\s*=\s*(\S+)\s*", line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return done.returncode, figures


@pytest.mark.parametrize("k_factor", [0.2, 0.45])
def test_known_delays_and_factor(tmp_path, k_factor):
    code, figures = run_deck(tmp_path, synthetic_deck(geometric_delays(k_factor)))
    print(f"K {k_factor}: exit {code}, {({name: np.round(values, 3).tolist() for name, values in figures.items()})}")
    assert code == 0
    assert len(figures["lock_delay_ns"]) == 16
    assert figures["lock_delay_ns"] == pytest.approx([LOCKED_NS] * 16, abs=0.1)
    assert figures["lock_delay_ratio"] == pytest.approx([LOCKED_NS / (PERIOD_NS / 2)] * 16, abs=1e-3)
    assert figures["lock_offset_ns"] == pytest.approx([LOCKED_NS - PERIOD_NS / 2], abs=0.1)
    assert figures["lock_k"] == pytest.approx([k_factor, k_factor], abs=0.02)
    assert figures["timeout_ns"] == pytest.approx([TIMEOUT_NS], abs=2)
    assert figures["idd_ua"] == pytest.approx([IDD_UA], rel=0.01)


def test_missing_clock_edge_fails(tmp_path):
    code, figures = run_deck(tmp_path, synthetic_deck(geometric_delays(0.3), drop_clock=30))
    print(f"one rxc edge left out: exit {code}")
    assert code != 0
    assert "lock_k" not in figures


def test_delay_that_does_not_settle_fails(tmp_path):
    code, figures = run_deck(tmp_path, synthetic_deck(geometric_delays(0.0)))
    print(f"no correction after the steps: exit {code}, lock_k {figures.get('lock_k')}")
    assert code != 0
    assert "lock_k" not in figures


def test_timeout_that_never_trips_fails(tmp_path):
    deck = synthetic_deck(geometric_delays(0.3), timeout_at=1.0)
    code, figures = run_deck(tmp_path, deck)
    print(f"timed_out never rises: exit {code}")
    assert code != 0
    assert "timeout_ns" not in figures
