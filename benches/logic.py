#!/usr/bin/env python3
"""RTL benches of homingtimer_logic in Icarus: the self-checking sweep and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from homingtimer.spice import print_cpu_seconds  # noqa: E402

LOGIC = ROOT / "logic" / "homingtimer_logic.sv"
BENCHES = {
    "sweep": ROOT / "logic" / "tb" / "homingtimer_logic_tb.sv",
    "reset": ROOT / "logic" / "tb" / "homingtimer_reset_tb.sv",
}
FIGURES = {"sweep": ("conversions", "failures"), "reset": ("reset_unknowns",)}


class BenchError(RuntimeError):
    pass


def count_figure(text, name):
    """The one count printed as `name = N` in a simulator log."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(matches)}")
    if not matches[0].isdigit():
        raise BenchError(f"'{name}' is not a count: {matches[0]}")
    return int(matches[0])


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(LOGIC),
                               str(BENCHES[bench])], capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {bench}, see {log}")

    # The sweep takes about 15 s of simulation, so the limit is generous.
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                         timeout=1800)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode} on {bench}, see {log}")
    return {name: count_figure(ran.stdout, name) for name in FIGURES[bench]}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "rtl")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = {}
        for bench in BENCHES:
            figures.update(simulate(bench, folder))
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    if figures["conversions"] == 0:
        print("logic bench: no conversion was checked", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
