#!/usr/bin/env python3
"""Write the PWL sources of the benches into tests/cases."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from funrx import stimuli  # noqa: E402


def main(folder):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for name, case in stimuli.CASES.items():
        path = out / f"{name}_bits.spice"
        stimuli.write_source(path, f"{name}_bits", **case)
        print(f"write_stimuli: {path} ({len(case['bits'])} bits)")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
