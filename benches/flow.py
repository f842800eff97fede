#!/usr/bin/env python3
"""homingtimer_logic through the stock OpenROAD flow, with its slack, capture timing and power."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from homingtimer import capture_tree, flow_report  # noqa: E402
from homingtimer.spice import print_cpu_seconds  # noqa: E402

CONFIG = ROOT / "logic" / "flow" / "config.mk"
CORNER_SCRIPT = ROOT / "logic" / "flow" / "corner_report.tcl"
TABLE = ROOT / "logic" / "flow" / "capture_tree.csv"
SKEW_TOLERANCE_PS = 1.0
THREADS = 2
# The whole flow takes about 4 minutes on two threads.
TIMEOUT = 1800


class FlowError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not installed")
    return path


def make_command(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError("FLOW_HOME is not set or has no Makefile")
    return [tool("make"), "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={folder}", f"NUM_CORES={THREADS}"]


def run(command, log, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    env=env, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{Path(command[0]).name} timed out, see {log}") from error
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited {result.returncode}, see {log}")


def flow_variables(folder, names):
    """Values of the flow's own make variables, such as the platform's Liberty lists."""
    result = subprocess.run(make_command(folder) + ["-s"] + [f"print-{name}" for name in names],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+): (.*)$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow has no value for {name}")
    return values


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def run_flow(folder):
    """The stock flow from RTL to the routed design, in a fresh run folder."""
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    run(make_command(folder) + ["finish"], folder / "flow.log")
    return time.monotonic() - start


def read_figures(folder):
    """Slack, route, capture and power figures of a finished run folder."""
    variables = flow_variables(folder, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                        "SLOW_LIB_FILES", "FAST_LIB_FILES", "TYP_LIB_FILES"])
    results = (ROOT / variables["RESULTS_DIR"][0]).resolve()
    reports = (ROOT / variables["REPORTS_DIR"][0]).resolve()
    logs = (ROOT / variables["LOG_DIR"][0]).resolve()

    # One corner loaded alone in each session
    corner_reports = {}
    for corner in ("slow", "fast", "typ"):
        output = reports / f"{corner}_corner.rpt"
        output.unlink(missing_ok=True)
        env = dict(os.environ, FLOW_CORNER=corner, FLOW_RESULTS=str(results),
                   FLOW_OUTPUT=str(output),
                   FLOW_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]))
        run([tool("openroad"), "-no_init", "-exit", "-threads", str(THREADS),
             str(CORNER_SCRIPT)], reports / f"{corner}_corner.log", env)
        corner_reports[corner] = read(output)

    figures = {"route_violations": flow_report.route_violations(
        read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))}
    setup, hold = flow_report.worst_slacks(read(reports / "6_finish.rpt"))
    figures["setup_slack_ns"] = setup
    figures["hold_slack_ns"] = hold
    for corner in ("slow", "fast"):
        figures.update(flow_report.capture_figures(corner_reports[corner], corner))
    return figures, flow_report.power_mw(corner_reports["typ"])


def stale_rows(table, path=TABLE):
    """Rows of the committed capture skews that the routed design no longer gives."""
    return capture_tree.differences(capture_tree.read(path),
                                    capture_tree.parse(table, "the routed design"),
                                    SKEW_TOLERANCE_PS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true",
                        help=f"write {TABLE.relative_to(ROOT)} from this run")
    options = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        wall_seconds = run_flow(folder)
        figures, power = read_figures(folder)
        table = flow_report.capture_table(figures, "benches/flow.py --write")
        if options.write:
            TABLE.write_text(table)
        stale = stale_rows(table)
    except (FlowError, flow_report.FlowReportError, capture_tree.TreeError, OSError,
            subprocess.SubprocessError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print("# capture skew: each strobe's insertion less its data's arrival at the register, p's "
          "delay from its port")
    print("# or the counter's clock insertion from pclk plus the wire, so zero matches the "
          "whole-TDC bench")
    for corner in ("slow", "fast"):
        keys = [f"capture_skew_s{index}_{corner}" for index in range(3)]
        bands = ", ".join(f"sample{index} {figures[key + '_ps'] - figures[key + '_min_ps']:.1f}"
                          for index, key in enumerate(keys))
        lowest = min(figures[key + "_min_ps"] for key in keys)
        highest = max(figures[key + "_ps"] for key in keys)
        print(f"# capture skew bands at {corner}: {bands}; all three strobes {lowest:.1f} to "
              f"{highest:.1f} ps, {highest - lowest:.1f} ps")
    print("# logic_power_vectorless_mw: the flow's OpenSTA report_power at typical (1.2 V, "
          "25 C Liberty),")
    print("# averaged over one full-range 16 ns conversion with its toggle counts set on the "
          "ports and registers;")
    print("# OpenSTA spreads them through the logic as if every source toggled on its own, which "
          "overstates the")
    print("# combinational part, since the fine word, the captures and chop each change at one "
          "instant")
    print(f"# logic power split: clock {power['clock']:.3f}, registers {power['sequential']:.3f}, "
          f"combinational {power['combinational']:.3f} mW")
    print(f"logic_power_vectorless_mw = {power['total']:.3f}")
    print(f"# flow wall seconds: {wall_seconds:.0f}")
    print_cpu_seconds()

    # The tdc bench and the RTL sweep take the skews from the committed table, not from this run.
    if stale:
        for line in stale:
            print(f"flow bench: {line}", file=sys.stderr)
        print(f"flow bench: the routed capture skews differ from {TABLE.relative_to(ROOT)} by more "
              f"than {SKEW_TOLERANCE_PS:g} ps; `make flow` rewrites it", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
