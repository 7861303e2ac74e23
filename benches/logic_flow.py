#!/usr/bin/env python3
"""Logic flow bench: rolux_logic through the stock OpenROAD flow, then slack, area and cells.

    python3 benches/logic_flow.py [--rtl FILE ...]      # from the project's root
"""
import argparse
import math
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
DESIGN = "rolux_logic"
# read once from the one database: every corner's report must agree
LAYOUT = ("cells", "area_um2", "die_um", "util_pct")
# printed formats; counts as integers, the rest .4f
FORMATS = {"derate_pct": "g", "die_w_um": ".2f", "die_h_um": ".2f", "area_um2": ".1f", "util_pct": ".1f"}


class FlowError(Exception):
    pass


def parse_report(text, corner):
    """One corner's report from flow/report.tcl: worst setup and hold slack (ns), derate factors, violations,
    and the cells with logic, their area, the die and the core's fill."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != ["end"]:
        raise FlowError(f"{corner}: report is empty or cut short (no 'end' line)")
    found = {"max": [], "min": []}
    seen = {}
    for words in lines[:-1]:
        key = words[0]
        try:
            if key == "corner" and len(words) == 4:
                value = words[1]
            elif key == "derate" and len(words) == 5 and words[1] == "late" and words[3] == "early":
                value = (float(words[2]), float(words[4]))
                if not all(math.isfinite(x) for x in value):
                    raise ValueError
            elif key == "route_violations" and len(words) == 2:
                value = int(words[1])
                if value < 0:
                    raise ValueError
            elif key == "cells" and len(words) == 2:
                value = int(words[1])
                if value <= 0:
                    raise ValueError
            elif key in ("area_um2", "util_pct") and len(words) == 2:
                value = float(words[1])
                if not (0 < value < 1e9 and (key != "util_pct" or value <= 100)):
                    raise ValueError
            elif key == "die_um" and len(words) == 3:
                value = (float(words[1]), float(words[2]))
                if not all(0 < x < 1e5 for x in value):
                    raise ValueError
            elif key in found and len(words) == 4:
                slack = float(words[3])
                if not math.isfinite(slack) or abs(slack) > 1e6:  # an unconstrained end reads as 1e30
                    raise ValueError
                found[key].append(slack)
                continue
            else:
                raise ValueError
        except ValueError:
            raise FlowError(f"{corner}: unparsed line: {' '.join(words)}") from None
        if key in seen:
            raise FlowError(f"{corner}: '{key}' appears twice")
        seen[key] = value
    for key in ("corner", "derate", "route_violations") + LAYOUT:
        if key not in seen:
            raise FlowError(f"{corner}: no '{key}' line")
    if seen["corner"] != corner:
        raise FlowError(f"report of corner {seen['corner']} where {corner} was expected")
    for side in found:
        if not found[side]:
            raise FlowError(f"{corner}: no {side} path end")
    late, early = seen["derate"]
    return {"setup": min(found["max"]), "hold": min(found["min"]), "late": late, "early": early,
            "violations": seen["route_violations"]} | {key: seen[key] for key in LAYOUT}


def figures(reports):
    """The bench's figures from each corner's parsed report, in print order."""
    missing = [c for c in CORNERS if c not in reports]
    if missing:
        raise FlowError(f"no report for corner {', '.join(missing)}")
    counts = {reports[c]["violations"] for c in CORNERS}
    if len(counts) != 1:
        raise FlowError(f"the corners read different route violation counts {sorted(counts)} from one database")
    derate = min(min(r["late"] - 1, 1 - r["early"]) for r in reports.values()) * 100
    result = [("route_violations", counts.pop()), ("derate_pct", round(derate, 3))]
    for c in CORNERS:
        result += [(f"setup_slack_{c}_ns", reports[c]["setup"]), (f"hold_slack_{c}_ns", reports[c]["hold"])]
    for key in LAYOUT:
        values = {reports[c][key] for c in CORNERS}
        if len(values) != 1:
            raise FlowError(f"the corners read different {key} {sorted(values)} from one database")
    layout = reports[CORNERS[0]]
    width, height = layout["die_um"]
    return result + [("die_w_um", width), ("die_h_um", height), ("area_um2", layout["area_um2"]),
                     ("cells", layout["cells"]), ("util_pct", layout["util_pct"])]


def lines(result):
    """The printed 'name = number' lines."""
    return [f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:{FORMATS.get(name, '.4f')}}"
            for name, value in result]


def read_reports(paths):
    """{corner: parsed} from {corner: report path}; a missing file fails."""
    parsed = {}
    for corner, path in paths.items():
        if not Path(path).is_file():
            raise FlowError(f"{corner}: no report {path}")
        parsed[corner] = parse_report(Path(path).read_text(errors="replace"), corner)
    return parsed


def run(command, log, cwd, env):
    """Run a command in a session of its own, output to log; its whole group ends with this script."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        def stop(signum, frame):
            os.killpg(process.pid, signal.SIGTERM)
            raise FlowError(f"stopped by signal {signum}")
        old = {s: signal.signal(s, stop) for s in (signal.SIGTERM, signal.SIGINT)}
        try:
            code = process.wait()
        finally:
            for s, handler in old.items():
                signal.signal(s, handler)
    if code:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {code}; see {log}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", nargs="+", help="other sources in place of flow/config.mk's")
    args = parser.parse_args(argv)
    try:
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile in {flow_home}")
        rtl = [Path(f).resolve() for f in args.rtl or []]
        for source in rtl:
            if not source.is_file():
                raise FlowError(f"no source {source}")
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow").resolve()
        work = folder / "orfs"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        # a caller's make (make test) must not hand its job server or flags to the flow
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

        start = time.monotonic()
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={work}", "finish"] + [f"VERILOG_FILES={' '.join(map(str, rtl))}"] * bool(rtl),
            folder / "flow.log", work, env)
        flow_s = time.monotonic() - start
        odb = work / "results" / "sky130hd" / DESIGN / "base" / "6_final.odb"
        if not odb.is_file():
            raise FlowError(f"the flow left no {odb}")

        paths = {}
        for corner in CORNERS:
            paths[corner] = folder / f"timing_{corner}.rpt"
            paths[corner].unlink(missing_ok=True)
            run(["openroad", "-no_init", "-threads", "2", "-exit", str(ROOT / "flow" / "report.tcl")],
                folder / f"timing_{corner}.log", ROOT,
                env | {"ROLUX_CORNER": corner, "ROLUX_ODB": str(odb), "ROLUX_REPORT": str(paths[corner])})
        result = figures(read_reports(paths))
    except (FlowError, OSError) as error:
        print(f"logic_flow: FAILED: {error}", file=sys.stderr)
        return 1
    print(f"logic_flow: flow {flow_s:.0f} s, reports {time.monotonic() - start - flow_s:.0f} s, in {folder}",
          file=sys.stderr)
    print("\n".join(lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
