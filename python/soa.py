#!/usr/bin/env python3
"""Safe operating area of the stress bench."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx import soa  # noqa: E402

US = 1e-6


def describe(figure, worst):
    high, low = worst.terminals
    return (f"soa: worst {figure} at {worst.device}, {high} to {low}, "
            f"{1000 * worst.value:.1f} mV at {worst.time / US:.3f} us")


def main(argv):
    cell = argv[1] if len(argv) > 1 else "rx_afe"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = os.environ.get("SIGNOFF_VDD")
        if supply is None:
            raise soa.SoaError("SIGNOFF_VDD is not set")

        # Judge the netlist that was simulated, extracted cells included
        print(f"soa: judging {cell} in {folder} at a supply of {float(supply):g} V", flush=True)
        figures, count = soa.judge(folder / "run.sp", [folder / "cells.spice"], cell,
                                   folder / "stress.raw", float(supply))
    except (soa.SoaError, OSError, ValueError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    print(f"soa: {count} MOSFETs judged")
    for figure, worst in figures.items():
        print(describe(figure, worst))

    # Print -0.0 as 0.0, which signoff would read as a negative figure
    for figure, worst in figures.items():
        print(f"{figure}_mv = {round(1000 * worst.value, 1) + 0.0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
