#!/usr/bin/env python3
"""tdc: whole-TDC conversions on transistors with the logic in d_cosim."""

import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from homingtimer import capture_tree, logic_power, ring, spice  # noqa: E402
from homingtimer.tdc import (MISSING, PAIRS, PLAN, Conversion, code_error,  # noqa: E402
                             code_from_bits, fraction_in_bin, nonmonotonic, plan_intervals,
                             transition_offset, worst_code_error)

LSB = 62.5e-12
COSIM = ROOT / "build" / "logic" / "homingtimer_cosim.so"
TOP = ROOT / "analog" / "homingtimer.spice"
CAPTURE_TREE = ROOT / "logic" / "flow" / "capture_tree.csv"
WORKERS = 4
MAX_STEP = "5p"          # trim and conversions alike, so the trim takes up the integration error
EDGE = 62.5e-12          # 0 to 100 %, so 50 ps from 10 to 90 %
RCLK_PERIOD = 4e-9
POR_RISE = 0.2e-9
# one RST_N rise gives chop 1, two give chop 0; the last rise 1.3 ns before START
RESET = {1: [(0.4e-9, 1)], 0: [(0.3e-9, 1), (0.5e-9, 0), (0.7e-9, 1)]}
T_START = 2e-9
# RCLK is phased to each conversion: its first rise comes DONE_BY after STOP. STOP to done
# (done_a, half supply) was 1.93 ns at ss_cold, 1.27 at tt and 0.95 at ff_hot on interval 7 of
# the CI run of 149e891; each conversion measures it and fails if done comes later.
DONE_BY = 3e-9
LOAD_EDGE = 4            # done passes three registers, the fourth RCLK rise loads CODE
READ_AFTER = 0.5e-9      # load edge to the end of the transient
AFTER_RANGE = 16.5e-9
POWER_WINDOW = 16e-9
LOGIC_RECORDING = "logic_inputs.vcd"
# supplies and the top level's 0 V sense sources
SUPPLIES = {"vdda": "vdda", "vddd": "vddd", "bias": "v.xdut.vsbias", "ring": "v.xdut.vsring",
            "comp": "v.xdut.vscomp", "gate": "v.xdut.vsgate", "pre": "v.xdut.vspre",
            "gated": "v.xdut.vsgated"}
VDDA_BLOCKS = ("bias", "ring", "comp", "gate", "pre")
OFFSET_LOW = 0.5 * LSB   # the bisection's first stop, clear of START's flop aperture
OFFSET_ROUNDS = 2        # two rounds of quarters leave a sixteenth of an LSB
OFFSET_WAYS = 4
HOLD_STOP = 3            # the plan's interval whose transient holds STOP high across START
EARLY_STOP = 5           # and the one whose first STOP rises 100 ps before START

# Placement of the test intervals, the start offset measured on this design in earlier runs of
# this bench. The intervals never move with the offset that a run measures, so an error in that
# offset shows in code_error_lsb.
PLACEMENT = {"tt": -181.6e-12, "ss_cold": -232.4e-12, "ff_hot": -130.9e-12}
PLACEMENT_BY_PROCESS = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot", "sf": "tt", "fs": "tt"}


def pulse_pwl(edges, high):
    """PWL points for a list of (time, level) steps with 50 ps edges."""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, new in edges:
        points.append((time, level))
        level = high if new else 0.0
        points.append((time + EDGE, level))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def clock_pwl(period, rise, stop, high):
    """A clock low from 0, rising at rise and every period either side of it, up to stop."""
    time = rise - period * math.floor(rise / period)
    if time < 2 * EDGE:
        time += period
    points = [(0.0, 0.0)]
    level = 0.0
    while time < stop:
        points.append((time, level))
        level = high - level
        points.append((time + EDGE, level))
        time += period / 2
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def first_readout(stop_time):
    """The first RCLK rise after a STOP at stop_time."""
    return stop_time + DONE_BY


def readout_end(stop_time):
    """End of a conversion's transient, just after the RCLK rise that loads CODE."""
    return first_readout(stop_time) + (LOAD_EDGE - 1) * RCLK_PERIOD + READ_AFTER


def conversion_deck(header, netlist, itrim, dclk, interval, chop, hold_stop=False, early_stop=1.0e-9):
    vdd = float(os.environ["SIGNOFF_VDD"])
    skews = capture_tree.skew_at(capture_tree.read(CAPTURE_TREE), os.environ["SIGNOFF_CORNER"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    stop_time = T_START + interval
    end = readout_end(stop_time)

    reset = RESET[1 if chop else 0]
    # a STOP before START, ignored; at 100 ps it is still high when START rises
    stops = [(T_START - early_stop, 1), (T_START - early_stop + 0.5e-9, 0)]
    if hold_stop:
        stops += [(T_START - 0.4e-9, 1), (T_START + 0.5e-9, 0)]
    stops += [(stop_time, 1), (stop_time + 0.5e-9, 0), (stop_time + 1.5e-9, 1), (stop_time + 2e-9, 0)]
    stops.sort()

    codes = " ".join(f"v(code{k})" for k in range(8))
    return f"""tdc conversion
.include {header}
.include {netlist}
.include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {TOP}
.param dclk={dclk:.4e}
.param {" ".join(f"skew{k}={skew:.4e}" for k, skew in enumerate(skews))}
.model homingtimer_cosim_model d_cosim(simulation="{COSIM}" delay=10p)
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iitrim vdda itrim {itrim:.6e}
ritrim vdda itrim 1e6
vstart start_src 0 pwl({pulse_pwl([(T_START, 1)], vdd)})
rstart start_src start 50
vstop stop_src 0 pwl({pulse_pwl(stops, vdd)})
rstop stop_src stop 50
vpor por_src 0 pwl({pulse_pwl([(POR_RISE, 1)], vddd)})
rpor por_src por_n 50
vrst rst_src 0 pwl({pulse_pwl(reset, vddd)})
rrst rst_src rst_n 50
vrclk rclk_src 0 pwl({clock_pwl(RCLK_PERIOD, first_readout(stop_time), end, vddd)})
rrclk rclk_src rclk 50
xdut vdda vddd 0 itrim start stop por_n rst_n rclk code0 code1 code2 code3 code4 code5 code6 code7
+ valid over homingtimer
xl0 code0 0 cparasitic c=5f
xl1 code1 0 cparasitic c=5f
xl2 code2 0 cparasitic c=5f
xl3 code3 0 cparasitic c=5f
xl4 code4 0 cparasitic c=5f
xl5 code5 0 cparasitic c=5f
xl6 code6 0 cparasitic c=5f
xl7 code7 0 cparasitic c=5f
xlv valid 0 cparasitic c=5f
xlo over 0 cparasitic c=5f
* The operating point failed at ss_cold on the dynamic prescaler and ring nodes; 100 Gohm to
* ground from every node (12 pA at 1.2 V) lets it converge.
.option method=gear reltol=1e-4 rshunt=1e11
.control
save {codes} v(valid) v(over) v(xdut.p) v(xdut.done_a) {" ".join(f"i({source})" for source in SUPPLIES.values())}
tran 5p {end:.6e} 0 {MAX_STEP}
"""


def run_conversion(header, netlist, itrim, dclk, interval, chop, folder, hold_stop=False,
                   early_stop=1.0e-9, expect_over=False, power=False):
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    stop_time = T_START + interval
    end = readout_end(stop_time)
    deck = conversion_deck(header, netlist, itrim, dclk, interval, chop, hold_stop, early_stop)
    deck += f"let tend = {end - 0.1e-9:.6e}\n"
    for k in range(8):
        deck += f"meas tran b{k} find v(code{k}) at=$&tend\n"
    deck += "meas tran vv find v(valid) at=$&tend\nmeas tran vo find v(over) at=$&tend\n"
    deck += "".join(f'echo "bit{k} = $&b{k}"\n' for k in range(8))
    deck += 'echo "valid_v = $&vv"\necho "over_v = $&vo"\n'
    if not expect_over:
        # a conversion that never raises done fails here, with its log
        deck += f"meas tran td when v(xdut.done_a)={vddd / 2:.4g} rise=1\n"
        deck += 'echo "done_s = $&td"\n'
    if power:
        deck += logic_power.record_lines(Path(folder).resolve() / LOGIC_RECORDING)
        window = f"from={T_START:.6e} to={T_START + POWER_WINDOW:.6e}"
        for name, source in SUPPLIES.items():
            deck += f"meas tran {name} avg i({source}) {window}\necho \"current_{name} = $&{name}\"\n"
    deck += ".endc\n.end\n"
    figures = spice.run(deck, folder, name="conversion")
    bits = [level(figures, f"bit{k}", vddd) for k in range(8)]
    conversion = Conversion(interval, code_from_bits(bits), level(figures, "valid_v", vddd) == 1,
                            level(figures, "over_v", vddd) == 1, expect_over)
    if power:
        conversion.power = block_power(figures, vdd, vddd)
    conversion.done = None
    if not expect_over:
        if "done_s" not in figures:
            raise spice.SimulationError("done_s missing from the conversion log")
        conversion.done = figures["done_s"] - stop_time
    if conversion.done is not None and conversion.done > DONE_BY - 0.1e-9:
        raise spice.SimulationError(f"done {conversion.done * 1e9:.3f} ns after STOP, too close to "
                                    f"the first RCLK rise at {DONE_BY * 1e9:.1f} ns")
    return conversion


def block_power(figures, vdd, vddd):
    """Supply power in W by block from the sense sources' mean currents."""
    currents = {}
    for name in SUPPLIES:
        key = f"current_{name}"
        if key not in figures:
            raise spice.SimulationError(f"{key} missing from the conversion log")
        currents[name] = figures[key]
    # the supplies' currents are negative; ITRIM is drawn from VDDA, so the bias carries it
    itrim = -currents["vdda"] - sum(currents[name] for name in VDDA_BLOCKS)
    blocks = {"bias": vdd * (currents["bias"] + itrim), "ring": vdd * currents["ring"],
              "comparators": vdd * currents["comp"],
              "edge_gate": vdd * currents["gate"] + vddd * currents["gated"],
              "prescaler": vdd * currents["pre"],
              "interface": vddd * (-currents["vddd"] - currents["gated"])}
    for name, value in blocks.items():
        if not -1e-6 < value < 20e-3:
            raise spice.SimulationError(f"{name} power {value * 1e3:.4f} mW is out of range")
    return blocks


def level(figures, name, vddd):
    if name not in figures:
        raise spice.SimulationError(f"{name} missing from the conversion log")
    value = figures[name] / vddd
    if 0.2 < value < 0.8:
        raise spice.SimulationError(f"{name} is {figures[name]:.3f} V, neither 0 nor 1")
    return 1 if value >= 0.8 else 0


def flop_delay(header, folder):
    """Clock-to-output delay of the counter flop (kit sg13g2_dfrbpq_1), worst of both edges."""
    vddd = float(os.environ.get("SIGNOFF_VDDD", os.environ["SIGNOFF_VDD"]))
    deck = f"""counter flop delay
.include {header}
.include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vddd vddd 0 {vddd}
vclk clk_src 0 pulse(0 {vddd} 0.5n {EDGE} {EDGE} 0.5n 1n)
rclk clk_src clk_in 50
xck clk clk_in vddd 0 sg13g2_buf_2
xwck clk 0 cparasitic c=12f
xff q clk d rb vddd 0 sg13g2_dfrbpq_1
xfb d q vddd 0 sg13g2_inv_1
xload y q vddd 0 sg13g2_buf_1
xwq q 0 cparasitic c=3f
vrb rb 0 pwl(0 0 0.2n 0 0.25n {vddd})
.option method=gear reltol=1e-4
.control
tran 1p 3.4n
meas tran fall trig v(clk) val={vddd / 2} rise=2 targ v(q) val={vddd / 2} fall=1
meas tran rise trig v(clk) val={vddd / 2} rise=3 targ v(q) val={vddd / 2} rise=2
echo "rise_s = $&rise"
echo "fall_s = $&fall"
.endc
.end
"""
    figures = spice.run(deck, folder, name="flop")
    delays = [figures.get("rise_s"), figures.get("fall_s")]
    if any(d is None or not 0 < d < 2e-9 for d in delays):
        raise spice.SimulationError(f"flop delays {delays} out of range")
    return max(delays)


def placement():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in PLACEMENT:
        corner = PLACEMENT_BY_PROCESS.get(os.environ.get("SIGNOFF_PROCESS", ""), "tt")
    return PLACEMENT[corner]


def main():
    header, netlist = spice.header_and_netlist()
    work = Path(os.environ["SIGNOFF_DIR"])
    if not COSIM.exists():
        raise spice.SimulationError(f"{COSIM} is missing; run make first")

    itrim_ua, trimmed_ps, _ = ring.trim(header, netlist, work / "trim", target_ps=LSB * 1e12,
                                        rel_tol=0.001, max_step=MAX_STEP)
    itrim = itrim_ua * 1e-6
    dclk = flop_delay(header, work / "flop")
    print(f"itrim_ua = {itrim_ua:.4f}")
    print(f"counter_flop_ps = {dclk * 1e12:.2f}")

    # test intervals at fixed times, one transient each
    jobs = []
    for index, interval in enumerate(plan_intervals(placement(), LSB)):
        options = {"hold_stop": index == HOLD_STOP}
        if index == EARLY_STOP:
            options["early_stop"] = 100e-12
        jobs.append((f"interval_{index}", interval, index % 2, options))
    jobs.append(("after_range", AFTER_RANGE, 0, {"expect_over": True, "power": True}))
    jobs.sort(key=lambda job: -job[1])

    def convert(job):
        name, interval, chop, options = job
        return run_conversion(header, netlist, itrim, dclk, interval, chop, work / name, **options)

    # Start offset by bisection in two rounds of quarters, in one chop state so that one
    # comparator owns the transition. Its first round is queued ahead of the intervals, which run
    # long first; its second round comes last.
    count = []
    queued = threading.Event()

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        def offset_round(intervals):
            futures = []
            for interval in intervals:
                futures.append(pool.submit(convert, (f"offset_{len(count)}", interval, 0, {})))
                count.append(interval)
            queued.set()
            return [future.result() for future in futures]

        def search():
            try:
                return transition_offset(offset_round, OFFSET_LOW, LSB, OFFSET_ROUNDS, OFFSET_WAYS)
            finally:
                queued.set()

        with ThreadPoolExecutor(max_workers=1) as side:
            chain = side.submit(search)
            queued.wait()
            futures = [pool.submit(convert, job) for job in jobs]
            conversions = [future.result() for future in futures]
            try:
                offset, offset_runs = chain.result()
                offset_error = None
            except (ValueError, spice.SimulationError) as error:
                offset, offset_runs, offset_error = placement(), [], str(error)

    names = [job[0] for job in jobs]
    for name, conversion in sorted(zip(names, conversions), key=lambda pair: pair[1].interval):
        print(f"# {name}: interval {conversion.interval * 1e9:.4f} ns code {conversion.code} "
              f"valid {int(conversion.valid)} over {int(conversion.over)} "
              f"position {fraction_in_bin(conversion.interval, offset, LSB):.3f} "
              f"error {code_error(conversion, offset, LSB):.3f}")
    for index, conversion in enumerate(offset_runs):
        print(f"# offset_{index}: interval {conversion.interval * 1e9:.4f} ns code {conversion.code} "
              f"valid {int(conversion.valid)} over {int(conversion.over)}")
    if offset_error:
        # every code error then counts full scale
        print(f"# offset not measured: {offset_error}")

    # the pairs must sit either side of their edge on the measured transfer
    planned = dict(zip(names, conversions))
    codes = [code for code, _ in PLAN]
    straddled = 0
    for name, (low, high) in PAIRS.items():
        pair = [planned[f"interval_{codes.index(code)}"] for code in (low, high)]
        ideal = [math.floor((run.interval - offset) / LSB) for run in pair]
        straddled += ideal == [low, high]
        print(f"# pair {name}: ideal codes {ideal[0]} and {ideal[1]}, planned {low} and {high}")

    blocks = planned["after_range"].power
    analog_w = sum(blocks.values())
    try:
        logic = logic_power.measure(work / "after_range" / LOGIC_RECORDING, T_START,
                                    T_START + POWER_WINDOW, work / "logic_power")
    except logic_power.LogicPowerError as error:
        raise spice.SimulationError(f"logic power: {error}") from error
    logic_w = logic["total_mw"] * 1e-3
    first = offset_runs[0].code if offset_runs else -1
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"placement_error_lsb = {(placement() - offset) / LSB:.3f}")
    print(f"pairs_straddled = {straddled}")
    print(f"first_code = {first}")
    print(f"range_from_start_ns = {(offset + 256 * LSB) * 1e9:.4f}")
    print(f"lsb_trimmed_ps = {trimmed_ps:.3f}")
    dones = [run.done for run in conversions + offset_runs if run.done is not None]
    print(f"# STOP to done_a at half supply, worst of {len(dones)} conversions; RCLK's first "
          f"rise comes {DONE_BY * 1e9:.1f} ns after STOP")
    print(f"stop_to_done_ns = {max(dones) * 1e9:.3f}")
    error = MISSING if offset_error else worst_code_error(conversions, offset, LSB)
    print(f"code_error_lsb = {error:.3f}")
    print(f"nonmonotonic = {nonmonotonic(conversions, LSB)}")
    print(f"# analog power by block over START to {POWER_WINDOW * 1e9:.0f} ns of the after-range "
          "conversion; the bias carries the ITRIM current, interface is the VDDD kit cells")
    for name, value in blocks.items():
        print(f"power_{name}_mw = {value * 1e3:.4f}")
    print(f"power_analog_mw = {analog_w * 1e3:.4f}")
    for line in logic_power.note(logic):
        print(line)
    for name in ("clock", "register", "combinational", "counter", "capture", "readout", "chop",
                 "shared", "unconditional"):
        print(f"power_logic_{name}_mw = {logic[f'{name}_mw']:.4f}")
    print(f"power_logic_mw = {logic_w * 1e3:.4f}")
    print(f"power_mw = {(analog_w + logic_w) * 1e3:.4f}")
    spice.print_cpu_seconds()
    return 0


if __name__ == "__main__":
    sys.exit(main())
