#!/usr/bin/env python3
"""Stock OpenROAD flow on rx_logic."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "sky130hd"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")

# Per-corner slack of the routed block, from the flow's own database, parasitics and constraints
CORNER_TCL = """define_corners {corners}
{liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc
foreach corner {{{corners}}} {{
  foreach delay {{max min}} {{
    puts "corner $corner $delay"
    report_checks -path_delay $delay -scenes $corner -format end -digits 4
  }}
}}
"""


class FlowError(Exception):
    """A flow step that failed or a report that is missing or unparsed."""


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path} ({error.strerror})") from error


def last_count(pattern, text, what):
    """The integer of the last line that matches pattern."""
    values = re.findall(pattern, text, re.MULTILINE)
    if not values:
        raise FlowError(f"no {what} in the report")
    return int(values[-1])


def route_violations(log):
    """Violations left by the detailed router's last iteration."""
    return last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, "detailed routing count")


def antenna_violations(log):
    """Pins that break the antenna rule in the last check after routing."""
    return last_count(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log, "antenna check")


def drc_errors(text):
    """KLayout's DRC count as the flow's drc target writes it."""
    if not re.fullmatch(r"\d+\n?", text):
        raise FlowError(f"the DRC count is not a number: {text[:40]!r}")
    return int(text)


def electrical_violations(report):
    """Slew, capacitance and fanout violation counts of the finish report."""
    return {name: last_count(rf"^max {name} violation count (\d+)$", report, f"{name} violation count")
            for name in ("slew", "cap", "fanout")}


def area_and_cells(log):
    """Placed cell area in um^2 and the cells other than fill and taps, from the final report's log."""
    areas = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 \d+(?:\.\d+)?% utilization\.$", log, re.MULTILINE)
    table = log.partition("Cell type report:")[2]
    rows = dict(re.findall(r"^  (\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?$", table.split("\n\n")[0], re.MULTILINE))
    if not areas or "Total" not in rows:
        raise FlowError("no design area or cell type table in the final report")
    cells = int(rows["Total"]) - int(rows.get("Fill cell", 0)) - int(rows.get("Tap cell", 0))
    return float(areas[-1]), cells


def derate_pct(sdc):
    """Smallest on-chip variation derate, early or late, of the whole design in percent."""
    derates = {"-early": [], "-late": []}
    for line in re.findall(r"^set_timing_derate\s+(.*)$", sdc, re.MULTILINE):
        words = line.split()
        if "[" in line or "-cell_check" in words:
            continue
        side = [word for word in words if word in derates]
        values = [word for word in words if re.fullmatch(r"\d+(?:\.\d+)?", word)]
        if len(side) != 1 or len(values) != 1:
            raise FlowError(f"unparsed derate: set_timing_derate {line}")
        factor = float(values[0])
        derates[side[0]].append(1 - factor if side[0] == "-early" else factor - 1)
    if not derates["-early"] or not derates["-late"]:
        raise FlowError("the final SDC lacks an early or a late derate")
    return round(100 * min(derates["-early"] + derates["-late"]), 6)


def corner_slacks(log):
    """Worst slack of each corner and path delay, as {(corner, 'max' or 'min'): ns}."""
    slacks = {}
    for corner, delay, body in re.findall(r"^corner (\w+) (max|min)\n(.*?)(?=^corner |\Z)", log,
                                          re.MULTILINE | re.DOTALL):
        values = re.findall(r"(-?\d+\.\d+) \((?:MET|VIOLATED)\)$", body, re.MULTILINE)
        if not values:
            raise FlowError(f"no paths at the {corner} corner ({delay})")
        slacks[corner, delay] = min(float(value) for value in values)
    missing = [f"{corner} {delay}" for corner in CORNERS for delay in ("max", "min") if (corner, delay) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slacks


def flow_worst(metrics):
    """The flow's own worst setup and hold slack over its corners."""
    try:
        values = json.loads(metrics)
        return float(values["finish__timing__setup__ws"]), float(values["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no worst slack in the final metrics ({error})") from error


def write_config(folder):
    """Copy of flow/config.mk with this run's absolute paths."""
    pdk = os.environ.get("PDK_ROOT", "")
    if not Path(pdk, "sky130A").is_dir():
        raise FlowError("PDK_ROOT does not hold sky130A")
    text = read(ROOT / "flow/config.mk").replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk)
    liberty = dict(re.findall(r"^export (\w+)_LIB_FILES = (\S+)$", text, re.MULTILINE))
    for path in liberty.values():
        if not Path(path).is_file():
            raise FlowError(f"no Liberty at {path}")
    config = folder / "config.mk"
    config.write_text(text)
    return config, {corner: liberty[corner.upper()] for corner in CORNERS}


def run_make(folder, config, target, log_name):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={folder}", "NUM_CORES=2", *target]
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=dict(os.environ, TMPDIR="/tmp"))
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(target) or 'all'} failed (exit {result.returncode}); see {log_name}")


def run_corners(folder, results, liberty):
    script = folder / "corner_slack.tcl"
    lines = "\n".join(f"read_liberty -corner {corner} {liberty[corner]}" for corner in CORNERS)
    script.write_text(CORNER_TCL.format(corners=" ".join(CORNERS), liberty=lines, results=results))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "corner_slack.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", log, re.MULTILINE):
        raise FlowError(f"the per-corner timing failed (exit {result.returncode}); see corner_slack.log")
    return corner_slacks(log)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    logs, reports, results = (folder / part / PLATFORM / DESIGN / "base" for part in ("logs", "reports", "results"))
    try:
        # Start from an empty work area, so that no report of an earlier run is read
        folder.mkdir(parents=True, exist_ok=True)
        for part in ("logs", "objects", "reports", "results"):
            shutil.rmtree(folder / part, ignore_errors=True)
        config, liberty = write_config(folder)

        # Run the flow to 6_final, then KLayout's DRC of the GDS
        print(f"flow_bench: running the flow on {DESIGN} ({PLATFORM}), corners {' and '.join(CORNERS)}", flush=True)
        start = time.monotonic()
        run_make(folder, config, [], "flow.log")
        print(f"flow_bench: routed in {time.monotonic() - start:.0f} s; running KLayout DRC", flush=True)
        run_make(folder, config, ["drc"], "drc.log")
        elapsed = time.monotonic() - start

        # Read the reports
        route_log = read(logs / "5_2_route.log")
        routing = route_violations(route_log)
        antennas = antenna_violations(route_log)
        drc = drc_errors(read(reports / "6_drc_count.rpt"))
        electrical = electrical_violations(read(reports / "6_finish.rpt"))
        area, cells = area_and_cells(read(logs / "6_report.log"))
        metrics = read(logs / "6_report.json")
        setup, hold = flow_worst(metrics)
        core = json.loads(metrics).get("finish__design__core__area")
        if core is None:
            raise FlowError("no core area in the final metrics")
        derate = derate_pct(read(results / "6_final.sdc"))

        # Time each corner alone and hold the flow's worst to it
        print("flow_bench: timing the routed block at each corner", flush=True)
        slacks = run_corners(folder, results, liberty)
        for delay, worst in (("max", setup), ("min", hold)):
            least = min(slacks[corner, delay] for corner in CORNERS)
            if abs(least - worst) > 0.01:
                raise FlowError(f"the flow's worst {delay} slack {worst:.3f} ns disagrees with the corners' {least:.3f} ns")
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    violations = routing + drc + antennas + sum(electrical.values())
    print(f"flow_bench: {routing} routing, {drc} DRC, {antennas} antenna and {sum(electrical.values())} slew, "
          f"capacitance or fanout violations; {cells} cells on {area:.0f} um^2 in {elapsed:.0f} s")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:.2f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'max']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'min']:.4f}")
    print(f"routing_violations = {routing}")
    print(f"drc_errors = {drc}")
    print(f"antenna_violations = {antennas}")
    print(f"slew_violations = {electrical['slew']}")
    print(f"cap_violations = {electrical['cap']}")
    print(f"fanout_violations = {electrical['fanout']}")
    print(f"area_um2 = {area:.1f}")
    print(f"core_area_um2 = {float(core):.1f}")
    print(f"cells = {cells}")
    print(f"run_time_s = {elapsed:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
