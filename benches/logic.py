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

from homingtimer import capture_tree  # noqa: E402
from homingtimer.spice import print_cpu_seconds  # noqa: E402

LOGIC = [ROOT / "logic" / "homingtimer_logic.sv", ROOT / "logic" / "homingtimer_clock_gate.sv"]
BENCHES = {
    "sweep": ROOT / "logic" / "tb" / "homingtimer_logic_tb.sv",
    "reset": ROOT / "logic" / "tb" / "homingtimer_reset_tb.sv",
}
FIGURES = {"sweep": ("conversions", "failures"), "reset": ("reset_unknowns",)}
CAPTURE_TREE = ROOT / "logic" / "flow" / "capture_tree.csv"
# d_p at the flow's two corners: the prescaler deck at ss_cold and ff_hot (make blocks, schematic)
PRESCALER_PS = {"slow": 174.5, "fast": 77.7}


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


def capture_arguments(path=CAPTURE_TREE):
    """Plusargs of the sweep's capture cases: at each flow corner, every sample's skew at the low
    end, at the high end, and sample0 at one end against the others at the other. The counter's
    delay is its clock to output alone, because its clock insertion is already in the skews."""
    tree = capture_tree.read(path)
    arguments, case = [], 0
    for corner, prescaler in PRESCALER_PS.items():
        skews = tree[corner]
        counter = skews["counter"][1] if corner == "slow" else skews["counter"][0]
        for ends in ((0, 0, 0), (1, 1, 1), (1, 0, 0), (0, 1, 1)):
            arguments += [f"+capture{case}_dp={prescaler:.1f}", f"+capture{case}_dc={counter:.1f}"]
            arguments += [f"+capture{case}_{k}={skews[f'sample{k}'][end]:.1f}"
                          for k, end in enumerate(ends)]
            case += 1
    return [f"+capture_cases={case}"] + arguments


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    log = folder / f"{bench}.log"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, LOGIC),
                               str(BENCHES[bench])], capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on {bench}, see {log}")

    # The sweep takes about 15 s of simulation, so the limit is generous.
    arguments = capture_arguments() if bench == "sweep" else []
    ran = subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True,
                         text=True, timeout=1800)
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
    except (BenchError, capture_tree.TreeError, subprocess.TimeoutExpired, OSError) as error:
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
