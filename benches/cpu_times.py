#!/usr/bin/env python3
"""CPU time of each bench from a signoff output folder, as a Markdown table for the README.

Command benches print their own CPU time, simulator runs included. A deck is one
single-threaded ngspice run, so its time is the span from its deck to its log.
"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^# cpu seconds: ([0-9.]+)\s*$", re.MULTILINE)


def bench_seconds(folder):
    total, runs = 0.0, 0
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        command = run / "command.log"
        deck, log = run / "run.sp", run / "run.log"
        if command.exists():
            found = CPU.findall(command.read_text())
            if len(found) != 1:
                raise ValueError(f"{command} has no single CPU time line")
            total += float(found[0])
        elif deck.exists() and log.exists():
            total += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        else:
            raise ValueError(f"{run} has neither a command log nor a deck and its log")
        runs += 1
    return total, runs


def main(spec_folder):
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir())
    if not benches:
        print(f"no bench runs under {spec_folder}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU time (min) |")
    print("|---|---|---|")
    for bench in benches:
        seconds, runs = bench_seconds(bench)
        print(f"| {bench.name} | {runs} | {seconds / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/homingtimer/spec"))
