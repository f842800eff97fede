"""Ring decks, edge measurement and the ITRIM search."""

import math
import os
import re
from pathlib import Path

import numpy as np

from homingtimer import model, spice

PHASES = [f"ph{k}" for k in range(8)]
PHASE_ORDER = [4, 5, 6, 7, 0, 1, 2, 3]
TYPICAL_ITRIM_UA = 16.0
# First guesses of the ITRIM search only, by the transient's largest step: the full-range trims
# on the extracted ring in the CI run of c305cb5, lsb_trim's at 2 ps and the tdc bench's at 5 ps
START_ITRIM_UA = {"2p": {"tt": 14.1644, "ss_cold": 55.8929, "ff_hot": 4.5379},
                  "5p": {"tt": 14.2211, "ss_cold": 56.4552, "ff_hot": 4.5551}}
# d ln(LSB) / d ln(ITRIM) near 62.5 ps at tt
TRIM_SLOPE = -0.4
ITRIM_RANGE = (0.2, 5.0)
ANALOG = Path(__file__).resolve().parents[1] / "analog"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOADS = ["tdc_bias", "tdc_comparator", "tdc_prescaler", "tdc_edge_gate"]
REST_HIGH = ["b0", "a1", "b2", "a3"]
REST_LOW = ["a0", "b1", "a2", "b3"]
SETTLE_NS = 2.0

# START edge into the edge gate, and rst_n's rise before it
# en follows START by the gate's own delay, 0.4 to 0.83 ns. The enable flop needs its reset
# released well ahead of its clock: with rst_n rising at 0.1 ns and START at 0.2 ns it missed
# the edge at ss_cold and en never rose.
START_NS = 0.4
START_RISE_PS = 62.5
RESET_NS = 0.01

# simulate() moves its waves' time axis so that en crosses half supply at EN_DELAY_NS, where the
# decks that drove en directly had it, and runs EN_LEAD_NS longer to make up for the gate.
EN_DELAY_NS = 0.2
EN_LEAD_NS = 1.1

# phase routes to the comparator bank, from design/phase_routes.py
PHASE_WIRE_FF = 4.0

# full-range code width: bins from edge 4 to edge 250, from a run 16.5 ns past en
FIRST_EDGE, LAST_EDGE = 4, 250
RANGE_NS = 16.5
TRIM_STOP_NS = EN_DELAY_NS + RANGE_NS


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
    (the gated NMOS side) is returned too. The edge gate's en_b falls a little before en rises,
    and a0 follows en_b, so the first part can come out negative.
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
    if not start - 100e-12 < times["leave"] < times["half"] < times["phase"]:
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


# Bin edges over the range

def bin_edges(waves, start):
    """Comparator decision times after start (ph[k] rising through ph[k+4]), checked in order."""
    try:
        times, _ = model.ring_edges(waves, start)
    except (model.ModelError, KeyError) as error:
        raise MeasurementError(f"bin edges: {error}") from error
    return times


def code_width(times, first=FIRST_EDGE, last=LAST_EDGE, partial=False):
    """Mean bin from edge first to edge last, in the unit of times.

    With partial set, a run that ends before edge last gives the mean up to its own last edge;
    the search steers by that, but a result must come from a full run.
    """
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasurementError("bin edges must be finite and increasing")
    if times.size <= last:
        if not partial or times.size <= first + 8:
            raise MeasurementError(f"{times.size} bin edges, edge {last} needed")
        last = times.size - 1
    return float((times[last] - times[first]) / (last - first))


def lag(times, width, after):
    """Lag in bins of the edge nearest first edge + after, against first edge + n widths.

    Positive when the edge comes late, that is when the bins before it ran long.
    """
    times = np.asarray(times, dtype=float)
    if times.size < 2 or not width > 0 or not after > 0:
        raise MeasurementError("lag needs two or more edges, a positive width and a positive time")
    n = int(round(after / width))
    if n >= times.size:
        raise MeasurementError(f"edge {n} at {after:g} after the first is past the run "
                               f"({times.size} edges)")
    return float((times[n] - times[0] - n * width) / width)


def bin_hold(times, width, until):
    """Worst relative deviation of a period's mean bin from width, over the whole periods from the
    first edge to first edge + until. Returns (deviation, period index), the deviation signed."""
    times = np.asarray(times, dtype=float)
    if not width > 0 or not until > 0:
        raise MeasurementError("bin hold needs a positive width and time")
    periods = 0
    while 8 * (periods + 1) < times.size and times[8 * (periods + 1)] - times[0] <= until:
        periods += 1
    if periods < 2 or times[-1] - times[0] < until:
        raise MeasurementError(f"the edges end {times[-1] - times[0]:g} after the first, short of "
                               f"{until:g}")
    means = np.diff(times[:8 * periods + 1:8]) / 8
    deviation = means / width - 1
    worst = int(np.argmax(np.abs(deviation)))
    return float(deviation[worst]), worst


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


def load_lines(netlist, start_ns=START_NS):
    """Schematics of the bias and loads that the netlist lacks, the edge gate that drives en and
    en_b from a START edge at start_ns (None holds START low), two comparators a phase, the
    prescaler on ph0 and the phase routes."""
    lines = [f".include {ANALOG / f'{cell}.spice'}" for cell in LOADS if not has_cell(netlist, cell)]
    if not has_cell(netlist, "sg13g2_buf_4"):
        lines.insert(0, f".include {spice.pdk_root() / STDCELL}")
    rise = START_RISE_PS * 1e-12
    start = 1.0 if start_ns is None else start_ns * 1e-9
    if not start > 2 * RESET_NS * 1e-9:
        raise MeasurementError(f"START at {start:g} s comes before the reset has ended")
    lines += [
        "vddd vddd 0 {vddd}",
        "",
        "* edge gate: START through 50 ohm, 50 ps 10-90%, STOP, range_end and done low",
        f"vstart startx 0 pulse(0 {{vdd}} {start:.6g} {rise:.6g} {rise:.6g} 1 2)",
        "rstart startx start 50",
        "vstop stop 0 0",
        "vrange range_end 0 0",
        "vdone done 0 0",
        "* rst_n is low for the operating point, so that every flop of the gate starts cleared",
        f"vrst rst_n 0 pwl(0 0 {RESET_NS:.6g}n 0 {2 * RESET_NS:.6g}n {{vddd}})",
        "xgate vdda vddd 0 vbn vbp start stop rst_n range_end done en en_b strobe sample0 sample1 "
        "sample2 tdc_edge_gate",
        "",
        "* comparators and prescaler",
        "vchop chop_b 0 {vdd}",
    ]
    for k in range(8):
        lines.append(f"xcmp{k} vdda 0 ph{k} ph{(k + 4) % 8} 0 chop_b 0 q{k} tdc_comparator")
    lines.append("xpre vdda 0 ph0 en p p_b tdc_prescaler")
    lines.append("")
    lines.append("* phase routes")
    for k in range(8):
        lines.append(f"xwph{k} ph{k} 0 cparasitic c={PHASE_WIRE_FF:g}f")
    return lines


def rest_state():
    """Initial levels of the ring nodes, the rest state of en low."""
    high = " ".join(f"v(xring.{node})={{vdd}}" for node in REST_HIGH)
    low = " ".join(f"v(xring.{node})=0" for node in REST_LOW)
    return f".ic {high} {low}"


def ring_deck(header, netlist, itrim_ua, stop_ns=5.0, probes=("a0", "a1"), waves="waves.txt",
              max_step="2p", enable=True, nodes=()):
    """Deck of tdc_bias and tdc_ring with every load of the TDC, START at START_NS, at itrim_ua.

    The ring and its buffers run from their own source vring. With enable False en stays low.
    probes are ring nodes and nodes top-level ones (vbn, vbp), both saved after the phases.
    """
    if not itrim_ua > 0:
        raise MeasurementError(f"ITRIM must be positive, got {itrim_ua}")
    vectors = (["v(en)", "v(en_b)"] + [f"v({name})" for name in PHASES]
               + [f"v(xring.{node})" for node in probes] + [f"v({node})" for node in nodes]
               + ["i(vring)"])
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
        "xring vring 0 vbn vbp en en_b " + " ".join(PHASES) + " tdc_ring",
        rest_state(),
        "",
        "* loads of the whole TDC",
        *load_lines(netlist, START_NS if enable else None),
        "",
        ".control",
        "save " + " ".join(vectors),
        f"tran 1p {stop_ns:.6g}n 0 {max_step}",
        f"wrdata {waves} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", ["en", "en_b"] + PHASES + list(probes) + list(nodes) + ["iring"]


def simulate(header, netlist, folder, itrim_ua, stop_ns=5.0, name="ring", max_step="2p",
             probes=("a0", "a1"), enable=True, nodes=()):
    """Waves of one ring run to stop_ns, en at EN_DELAY_NS on their time axis (see EN_LEAD_NS).

    With enable False the time axis is the deck's own.
    """
    run_ns = stop_ns + EN_LEAD_NS if enable else stop_ns
    deck, names = ring_deck(header, netlist, itrim_ua, run_ns, probes=probes, waves=f"{name}.txt",
                            max_step=max_step, enable=enable, nodes=nodes)
    spice.run(deck, folder, name=name)
    waves = read_waves(Path(folder) / f"{name}.txt", names)
    if enable:
        waves["time"] = waves["time"] - (enable_time(waves) - EN_DELAY_NS * 1e-9)
        if waves["time"][-1] < stop_ns * 1e-9 * (1 - 1e-9):
            short = stop_ns - waves["time"][-1] * 1e9
            raise MeasurementError(f"en came {short:.3g} ns too late for a run to {stop_ns:g} ns")
    return waves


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


def full_range_width(waves, partial=False):
    """Mean code width in ps over the range, bin edges FIRST_EDGE to LAST_EDGE after en."""
    return code_width(bin_edges(waves, enable_time(waves)), partial=partial) * 1e12


def trim(header, netlist, folder, target_ps=62.5, rel_tol=0.001, steps=8, max_step="2p"):
    """ITRIM in uA for a target mean code width over the range, the width reached and that run's
    waves, from at most steps transients of TRIM_STOP_NS.

    The search starts from the corner's START_ITRIM_UA (TYPICAL_ITRIM_UA at another corner).
    """
    folder = Path(folder)
    runs = []

    def width(itrim_ua):
        waves = simulate(header, netlist, folder, itrim_ua, stop_ns=TRIM_STOP_NS,
                         name=f"trim{len(runs)}", max_step=max_step)
        runs.append((itrim_ua, waves))
        return full_range_width(waves, partial=True)

    low, high = (TYPICAL_ITRIM_UA * ratio for ratio in ITRIM_RANGE)
    itrim_ua, _ = search(width, low, high, start_current(max_step), target_ps, rel_tol, steps,
                         slope=TRIM_SLOPE)
    waves = next(w for i, w in runs if i == itrim_ua)
    trim.runs = len(runs)
    return itrim_ua, full_range_width(waves), waves


def start_current(max_step="2p"):
    """The search's first ITRIM at the corner that signoff gives, inside the pin's range."""
    low, high = (TYPICAL_ITRIM_UA * ratio for ratio in ITRIM_RANGE)
    starts = START_ITRIM_UA.get(max_step, {})
    start = starts.get(os.environ.get("SIGNOFF_CORNER", ""), TYPICAL_ITRIM_UA)
    return min(max(start, low), high)


def signoff_paths():
    header, netlist = spice.header_and_netlist()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return header, netlist, folder
