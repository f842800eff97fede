"""Ring decks, edge measurement and the ITRIM search."""

import math
import os
import re
from pathlib import Path

import numpy as np

from homingtimer import spice

PHASES = [f"ph{k}" for k in range(8)]
PHASE_ORDER = [4, 5, 6, 7, 0, 1, 2, 3]
TYPICAL_ITRIM_UA = 16.0
# First guesses of the ITRIM search only: lsb_trim on the extracted ring (README), and
# d ln(LSB) / d ln(ITRIM) near 62.5 ps at tt
START_ITRIM_UA = {"tt": 14.0, "ss_cold": 54.6, "ff_hot": 4.42}
TRIM_SLOPE = -0.4
ITRIM_RANGE = (0.2, 5.0)
ANALOG = Path(__file__).resolve().parents[1] / "analog"
LOADS = ["tdc_bias", "tdc_comparator", "tdc_prescaler"]
REST_HIGH = ["b0", "a1", "b2", "a3"]
REST_LOW = ["a0", "b1", "a2", "b3"]
EN_DELAY_NS = 0.2
EN_RISE_PS = 62.5
SETTLE_NS = 2.0


class MeasurementError(ValueError):
    pass


# Edges

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_period(edges, after):
    """Average spacing of the edges later than after, from first to last."""
    edges = np.asarray(edges, dtype=float)
    late = edges[edges > after]
    if late.size < 3:
        raise MeasurementError(f"only {late.size} edges after {after:g}, three or more needed")
    return (late[-1] - late[0]) / (late.size - 1)


def third_cycle_error(edges, period):
    """Error of the third cycle (fourth minus third edge) against period, in percent."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 4 or not period > 0:
        raise MeasurementError("need four edges and a positive period")
    return abs(edges[3] - edges[2] - period) / period * 100.0


def first_edges(waves, start):
    """First rising crossing of every phase after start, as {name: time}."""
    time = waves["time"]
    level = 0.5 * (np.max(waves[PHASES[0]]) + np.min(waves[PHASES[0]]))
    result = {}
    for name in PHASES:
        edges = crossings(time, waves[name], level)
        edges = edges[edges > start]
        if edges.size == 0:
            raise MeasurementError(f"{name} never rises after {start:g}")
        result[name] = edges[0]
    return result


def enable_time(waves):
    """The one time en crosses half its swing."""
    vdd = float(np.max(waves["en"]))
    start = crossings(waves["time"], waves["en"], vdd / 2)
    if start.size != 1:
        raise MeasurementError(f"en crosses half supply {start.size} times, expected once")
    return float(start[0])


def first_edge_parts(waves, start, probe="a0"):
    """First edge after en split into en to stage 0 switching, stage 0 and phase buffer.

    Stage 0 switches when its output a0 has risen by 10% of the swing, and counts until a0
    crosses half swing; the buffer part runs from there to ph4 at half swing. ph0's first fall
    (the gated NMOS side) is returned too.
    """
    time = waves["time"]
    vdd = float(np.max(waves["en"]))
    node = waves[probe]
    times = {}
    for key, wave, level, rising in (("leave", node, 0.1 * vdd, True), ("half", node, 0.5 * vdd, True),
                                     ("phase", waves["ph4"], 0.5 * vdd, True),
                                     ("ph0_fall", waves["ph0"], 0.5 * vdd, False)):
        edges = crossings(time, wave, level, rising)
        edges = edges[edges > start - 100e-12]
        if edges.size == 0:
            raise MeasurementError(f"no {key} edge after en")
        times[key] = float(edges[0])
    if not start < times["leave"] < times["half"] < times["phase"]:
        raise MeasurementError(f"first edge out of order: en {start:.4g}, {times}")
    return {"enable": times["leave"] - start, "stage": times["half"] - times["leave"],
            "buffer": times["phase"] - times["half"], "ph0_fall": times["ph0_fall"]}


def rest_current(waves, after):
    """Mean supply current of the ring and its buffers after a time, from the vring source."""
    time, current = waves["time"], waves["iring"]
    late = time > after
    if np.count_nonzero(late) < 2:
        raise MeasurementError(f"no samples after {after:g} for the rest current")
    return float(-np.trapezoid(current[late], time[late]) / (time[late][-1] - time[late][0]))


def check_order(first):
    """Raise unless the phases first rise in the order ph4, ph5, ph6, ph7, ph0, ph1, ph2, ph3."""
    expected = [PHASES[k] for k in PHASE_ORDER]
    actual = sorted(first, key=first.get)
    if actual != expected:
        raise MeasurementError(f"phases rise in the order {actual}, expected {expected}")


# Waveform files

def read_waves(path, names):
    """Read an ngspice wrdata file written with the vectors in names (time column repeated)."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"garbled waveform file {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    waves = {"time": data[:, 0]}
    for k, name in enumerate(names):
        waves[name] = data[:, 2 * k + 1]
    return waves


# Decks

def has_cell(netlist, cell):
    text = Path(netlist).read_text()
    return re.search(rf"(?im)^\s*\.subckt\s+{cell}\b", text) is not None


def load_lines(netlist):
    """Schematics of the bias and loads that the netlist lacks, then two comparators a phase and
    the prescaler on ph0."""
    lines = [f".include {ANALOG / f'{cell}.spice'}" for cell in LOADS if not has_cell(netlist, cell)]
    lines.append("vchop chop_b 0 {vdd}")
    for k in range(8):
        lines.append(f"xcmp{k} vdda 0 ph{k} ph{(k + 4) % 8} 0 chop_b 0 q{k} tdc_comparator")
    lines.append("xpre vdda 0 ph0 en p p_b tdc_prescaler")
    return lines


def rest_state():
    """Initial levels of the ring nodes, the rest state of en low."""
    high = " ".join(f"v(xring.{node})={{vdd}}" for node in REST_HIGH)
    low = " ".join(f"v(xring.{node})=0" for node in REST_LOW)
    return f".ic {high} {low}"


def ring_deck(header, netlist, itrim_ua, stop_ns=5.0, probes=("a0", "a1"), waves="waves.txt",
              max_step="2p", enable=True):
    """Deck of tdc_bias and tdc_ring with their loads, enabled at EN_DELAY_NS, at itrim_ua.

    The ring and its buffers run from their own source vring. With enable False en stays low.
    """
    if not itrim_ua > 0:
        raise MeasurementError(f"ITRIM must be positive, got {itrim_ua}")
    rise = EN_RISE_PS * 1e-12
    start = EN_DELAY_NS * 1e-9 if enable else 1.0
    vectors = (["v(en)", "v(en_b)"] + [f"v({name})" for name in PHASES]
               + [f"v(xring.{node})" for node in probes] + ["i(vring)"])
    lines = [
        "* homingtimer ring at one trim current",
        f".include {header}",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        "vdd vdda 0 {vdd}",
        "vring vring 0 {vdd}",
        "",
        "* trim current with a 1 Mohm output resistance",
        f"iit vdda itrim {itrim_ua:.6g}u",
        "rit vdda itrim 1meg",
        "xbias vdda 0 itrim vbn vbp tdc_bias",
        "",
        "* enable through 50 ohm, 50 ps 10-90%",
        f"ven enx 0 pulse(0 {{vdd}} {start:.6g} {rise:.6g} {rise:.6g} 1 2)",
        f"venb enbx 0 pulse({{vdd}} 0 {start:.6g} {rise:.6g} {rise:.6g} 1 2)",
        "ren enx en 50",
        "renb enbx en_b 50",
        "xring vring 0 vbn vbp en en_b " + " ".join(PHASES) + " tdc_ring",
        rest_state(),
        "",
        "* phase loads",
        *load_lines(netlist),
        "",
        ".control",
        "save " + " ".join(vectors),
        f"tran 1p {stop_ns:.6g}n 0 {max_step}",
        f"wrdata {waves} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["en", "en_b"] + PHASES + list(probes) + ["iring"]


def simulate(header, netlist, folder, itrim_ua, stop_ns=5.0, name="ring", max_step="2p",
             probes=("a0", "a1"), enable=True):
    deck, names = ring_deck(header, netlist, itrim_ua, stop_ns, probes=probes, waves=f"{name}.txt",
                            max_step=max_step, enable=enable)
    spice.run(deck, folder, name=name)
    return read_waves(Path(folder) / f"{name}.txt", names)


def lsb_from_waves(waves):
    """Settled LSB in ps: the mean ph0 period after SETTLE_NS, over eight."""
    level = 0.5 * (np.max(waves["ph0"]) + np.min(waves["ph0"]))
    edges = crossings(waves["time"], waves["ph0"], level)
    return mean_period(edges, SETTLE_NS * 1e-9) / 8 * 1e12


# Search

def search(function, low, high, start, target, rel_tol, steps, slope=-1.0):
    """Find x in [low, high] with function(x) = target for a falling function, on log axes.

    Secant steps in log-log from a first slope, kept inside the best bracket, with bisection
    when a secant would leave it. Returns (x, value) of the evaluation closest to target.
    """
    if not slope < 0:
        raise MeasurementError("the first slope must be negative")
    if not (0 < low <= start <= high) or not target > 0 or steps < 1:
        raise MeasurementError("search needs 0 < low <= start <= high, target > 0, steps >= 1")
    tolerance = math.log1p(rel_tol)
    lower, upper = math.log(low), math.log(high)
    seen = []

    def evaluate(u):
        value = function(math.exp(u))
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"search got {value!r} at {math.exp(u):.6g}")
        error = math.log(value / target)
        seen.append((u, error, value))
        return error

    u = math.log(start)
    error = evaluate(u)
    while len(seen) < steps and abs(error) > tolerance:
        above = [(v, e) for v, e, _ in seen if e > 0]
        below = [(v, e) for v, e, _ in seen if e < 0]
        left = max(above)[0] if above else lower
        right = min(below)[0] if below else upper
        if len(seen) >= 2:
            (u0, e0), (u1, e1) = [(v, e) for v, e, _ in seen[-2:]]
            step_slope = (e1 - e0) / (u1 - u0) if u1 != u0 else slope
            if not step_slope < 0:
                step_slope = slope
        else:
            step_slope = slope
        guess = u - error / step_slope
        if above and below and not left < guess < right:
            guess = 0.5 * (left + right)
        guess = min(max(guess, lower), upper)
        if any(abs(guess - v) < 1e-12 for v, _, _ in seen):
            break
        u = guess
        error = evaluate(u)
    best = min(seen, key=lambda item: abs(item[1]))
    return math.exp(best[0]), best[2]


def trim(header, netlist, folder, target_ps=62.5, rel_tol=0.001, steps=8, max_step="2p"):
    """ITRIM in uA for a target LSB, and the LSB reached, from at most steps transients.

    The search starts from the corner's START_ITRIM_UA (TYPICAL_ITRIM_UA at another corner).
    """
    folder = Path(folder)
    runs = []

    def lsb(itrim_ua):
        waves = simulate(header, netlist, folder, itrim_ua, name=f"trim{len(runs)}", max_step=max_step)
        runs.append((itrim_ua, waves))
        return lsb_from_waves(waves)

    low, high = (TYPICAL_ITRIM_UA * ratio for ratio in ITRIM_RANGE)
    itrim_ua, lsb_ps = search(lsb, low, high, start_current(), target_ps, rel_tol, steps,
                              slope=TRIM_SLOPE)
    waves = next(w for i, w in runs if i == itrim_ua)
    return itrim_ua, lsb_ps, waves


def start_current():
    """The search's first ITRIM at the corner that signoff gives, inside the pin's range."""
    low, high = (TYPICAL_ITRIM_UA * ratio for ratio in ITRIM_RANGE)
    start = START_ITRIM_UA.get(os.environ.get("SIGNOFF_CORNER", ""), TYPICAL_ITRIM_UA)
    return min(max(start, low), high)


def signoff_paths():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return header, netlist, folder
