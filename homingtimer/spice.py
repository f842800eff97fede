"""Run ngspice decks for command benches and read their printed figures."""

import os
import re
import subprocess
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?i)(^error|\berror:|fatal|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|could not find|unknown subckt|measure.*failed|"
                   r"singular matrix|doAnalyses)")


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def write_spiceinit(folder):
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = models / name
        if not path.exists():
            raise SimulationError(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def header_and_netlist():
    """The corner header and cell netlist that signoff hands a command bench."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value or not Path(value).exists():
            raise SimulationError(f"{key} is not set or missing")
        paths.append(Path(value))
    return paths


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck_text, folder, name="run", timeout=1800, allow=()):
    """Write deck_text to folder/name.sp, run ngspice in batch mode, return the printed figures.

    A non-zero exit, a fatal message or a time-out raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck} timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}, see {log}")
    for line in text.splitlines():
        if FATAL.search(line) and not any(word in line for word in allow):
            raise SimulationError(f"{deck}: {line.strip()}")
    return parse_figures(text)


def print_cpu_seconds():
    """Print this bench's CPU time, its simulator runs included, as a comment line."""
    import resource

    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    print(f"# cpu seconds: {total:.1f}")
