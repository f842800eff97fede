from pathlib import Path

import pytest

from homingtimer import logic_power
from homingtimer.logic_power import NODES, LogicPowerError

CASES = Path(__file__).resolve().parent / "cases" / "logic_power"
SMOKE = CASES / "smoke.vcd"

# sg13g2_dfrbpq_1, pin CLK at 18.6 ps, energies in pJ per edge
CLOCK_RISE_LOW = 0.0108139     # when !D * RESET_B * !Q
CLOCK_FALL_LOW = 0.0106987
CLOCK_RISE_DEFAULT = 0.0110356  # no when
CLOCK_FALL_DEFAULT = 0.0206859

ONE_FLOP = """module one_flop (input logic pclk, input logic por_n, input logic p, output logic q);
  always_ff @(posedge pclk or negedge por_n)
    if (!por_n) q <= 1'b0;
    else        q <= p;
endmodule
"""


def clock(period_ps, first_ps, end_ps):
    steps = []
    time, level = first_ps, 1
    while time < end_ps:
        steps.append((time, level))
        time, level = time + period_ps / 2, 1 - level
    return steps


def write_recording(path, steps, nodes=tuple(NODES), high=()):
    """An eprvcd-style file from each node's (time in ps, level) steps."""
    ids = {node: chr(33 + index) for index, node in enumerate(nodes)}
    lines = ["$version ngspice 45 $end", "$timescale 1 fs $end"]
    lines += [f"$var wire 1 {ids[node]} xdut.{node} $end" for node in nodes]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{int(node in high)}{ids[node]}" for node in nodes] + ["$end"]
    changes = sorted((round(time * 1000), ids[node], level)
                     for node, node_steps in steps.items() for time, level in node_steps)
    now = None
    for time, code, level in changes:
        if time != now:
            lines.append(f"#{time}")
            now = time
        lines.append(f"{level}{code}")
    path.write_text("\n".join(lines) + "\n")
    return path


def conversion(pclk_period_ps):
    """Reset released, the counter running and no stop, readout clock at 250 MHz."""
    return {"l_por": [(200, 1)], "l_rst": [(400, 1)], "l_rclk": clock(4000, 1600, 12000),
            "l_p": clock(pclk_period_ps, 2100, 12000),
            "l_pclk": clock(pclk_period_ps, 2160, 12000)}


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    return logic_power.Design(tmp_path_factory.mktemp("logic"))


# Recording

def test_record_lines_name_every_node_inside_the_instance():
    line = logic_power.record_lines("/run/after_range/logic.vcd")
    names = ["por", "rst", "rclk", "pclk", "p", "s0", "s1", "s2"] + [f"f{k}" for k in range(8)]
    nodes = " ".join(f"xdut.l_{name}" for name in names)
    assert line == f"eprvcd {nodes} > /run/after_range/logic.vcd\n"


def test_record_path_with_space_fails():
    with pytest.raises(LogicPowerError, match="white space"):
        logic_power.record_lines("/run/after range/logic.vcd")


def test_bridge_x_keeps_the_last_level():
    events = logic_power.read_recording(SMOKE)
    assert events["l_por"][:3] == [(0, "0"), (1042500, "x"), (1067500, "1")]
    assert logic_power.levels(events["l_por"]) == [(0, "0"), (1067500, "1")]


def test_recording_end_is_the_latest_node_in_either_order(tmp_path):
    for late in ("l_por", "l_f7"):
        steps = {node: [(1000, 1)] for node in NODES}
        steps[late] = [(1000, 1), (9000, 0)]
        events = logic_power.read_recording(write_recording(tmp_path / f"{late}.vcd", steps))
        assert logic_power.recording_end(events) == 9000 * 1000


# Cell classes

def cell(kind, **pins):
    directions = {pin: "output" if pin in ("Y", "Q") else "input" for pin in pins}
    return {"type": kind, "port_directions": directions,
            "connections": {pin: [bit] for pin, bit in pins.items()}}


def test_cells_follow_the_registers_they_feed():
    ports = {name: {"direction": "input", "bits": [bit]}
             for name, bit in (("pclk", 2), ("rclk", 3), ("a", 4))}
    ports["y"] = {"direction": "output", "bits": [14]}
    cells = {"invert": cell("inv", A=2, Y=10), "count": cell("ff", CLK=10, D=11, Q=12),
             "next": cell("nand", A=12, B=4, Y=11), "both": cell("and", A=4, B=12, Y=13),
             "read": cell("ff", CLK=3, D=13, Q=15), "also": cell("ff", CLK=10, D=13, Q=16),
             "out": cell("buf", A=12, Y=14)}
    kinds = {"ff": ("register", "CLK")}
    for order in (list(cells), list(reversed(cells))):
        module = {"ports": ports, "cells": {name: cells[name] for name in order}}
        assert logic_power.classify(module, kinds) == {
            "invert": ("clock", "counter"), "count": ("register", "counter"),
            "next": ("combinational", "counter"), "both": ("combinational", "shared"),
            "read": ("register", "readout"), "also": ("register", "counter"),
            "out": ("combinational", "shared")}


def test_register_on_an_unknown_clock_fails():
    module = {"ports": {"a": {"direction": "input", "bits": [2]}},
              "cells": {"flop": cell("ff", CLK=2, D=2, Q=3)}}
    with pytest.raises(LogicPowerError, match="no clock of the logic"):
        logic_power.classify(module, {"ff": ("register", "CLK")})


# Known answers

def test_smoke_conversion_reads_its_code(design, tmp_path):
    result = logic_power.power(design, SMOKE, 0.0, 29e-9, tmp_path)
    assert result["outputs"]["code"] == "00110000"
    assert (result["outputs"]["valid"], result["outputs"]["chop"]) == ("1", "1")
    total = pytest.approx(result["total_mw"], rel=1e-4)
    assert sum(result[f"{kind}_mw"] for kind in logic_power.KINDS) == total
    assert sum(result[f"{group}_mw"] for group in logic_power.GROUPS) == total


def test_counter_power_follows_pclk(design, tmp_path):
    results = {}
    for period in (1000, 2000):
        path = write_recording(tmp_path / f"pclk_{period}.vcd", conversion(period))
        results[period] = logic_power.power(design, path, 2e-9, 10e-9, tmp_path / str(period))
    fast, slow = results[1000], results[2000]
    assert fast["transitions_per_ns"]["pclk"] == pytest.approx(2.0)
    assert slow["transitions_per_ns"]["pclk"] == pytest.approx(1.0)
    assert fast["counter_mw"] / slow["counter_mw"] == pytest.approx(2.0, rel=0.1)
    assert fast["readout_mw"] == pytest.approx(slow["readout_mw"], rel=1e-3)


def test_one_flop_against_its_liberty_energy(tmp_path):
    source = tmp_path / "one_flop.sv"
    source.write_text(ONE_FLOP)
    flop = logic_power.Design(tmp_path, [source], "one_flop")
    nodes = {"l_pclk": "pclk", "l_por": "por_n", "l_p": "p"}
    steps = {"l_por": [(100, 1)], "l_pclk": clock(1000, 5250, 120000)}
    path = write_recording(tmp_path / "flop.vcd", steps, nodes=tuple(nodes))
    result = logic_power.power(flop, path, 10e-9, 110e-9, tmp_path, ports=nodes,
                               constraints="set_input_transition 0.0186 [all_inputs]\n")
    assert result["transitions_per_ns"]["pclk"] == pytest.approx(2.0)
    # OpenSTA adds the pin's unconditional group to the group of the flop's state
    default = (CLOCK_RISE_DEFAULT + CLOCK_FALL_DEFAULT) * 1e-12 * 1e9 * 1e3
    state = (CLOCK_RISE_LOW + CLOCK_FALL_LOW) * 1e-12 * 1e9 * 1e3
    assert result["register_mw"] == pytest.approx(state + default, rel=2e-3)
    assert result["counter_mw"] == pytest.approx(result["total_mw"])
    assert result["unconditional_mw"] == pytest.approx(default, rel=5e-3)


# Missing and garbled inputs

def test_missing_node_fails(design, tmp_path):
    text = "\n".join(line for line in SMOKE.read_text().splitlines() if "xdut.l_s2 " not in line)
    (tmp_path / "missing.vcd").write_text(text)
    with pytest.raises(LogicPowerError, match="lacks node l_s2"):
        logic_power.power(design, tmp_path / "missing.vcd", 0.0, 29e-9, tmp_path)


def test_truncated_recording_fails(design, tmp_path):
    text = SMOKE.read_text()
    for name, cut in (("values", len(text) // 2), ("header", text.index("$enddefinitions"))):
        path = tmp_path / f"{name}.vcd"
        path.write_text(text[:cut].rsplit("\n", 1)[0] + "\n")
        with pytest.raises(LogicPowerError, match="ends"):
            logic_power.power(design, path, 0.0, 29e-9, tmp_path)


def test_empty_or_absent_recording_fails(design, tmp_path):
    (tmp_path / "empty.vcd").write_text("")
    with pytest.raises(LogicPowerError, match="empty recording"):
        logic_power.power(design, tmp_path / "empty.vcd", 0.0, 29e-9, tmp_path)
    with pytest.raises(LogicPowerError, match="missing recording"):
        logic_power.power(design, tmp_path / "absent.vcd", 0.0, 29e-9, tmp_path)


def test_garbled_value_change_fails(tmp_path):
    (tmp_path / "garbled.vcd").write_text(SMOKE.read_text().replace("\n1#\n", "\n1?#\n", 1))
    with pytest.raises(LogicPowerError, match="garbled value change"):
        logic_power.read_recording(tmp_path / "garbled.vcd")


def test_quiet_window_fails(design, tmp_path):
    steps = {"l_por": [(200, 1)], "l_rst": [(400, 1), (30000, 0)]}
    path = write_recording(tmp_path / "quiet.vcd", steps)
    with pytest.raises(LogicPowerError, match="nothing switched"):
        logic_power.power(design, path, 2e-9, 20e-9, tmp_path)


def test_unreset_logic_fails(design, tmp_path):
    steps = conversion(1000)
    del steps["l_por"], steps["l_rst"]
    path = write_recording(tmp_path / "unreset.vcd", steps, high=("l_por", "l_rst"))
    with pytest.raises(LogicPowerError, match="unknown in the window"):
        logic_power.power(design, path, 2e-9, 10e-9, tmp_path)


def test_garbled_report_line_fails(design, tmp_path):
    logic_power.power(design, SMOKE, 0.0, 29e-9, tmp_path)
    text = (tmp_path / "sta.log").read_text()
    assert logic_power.parse_report(text)["instances"]
    row = next(line for line in text.splitlines() if line.strip().endswith("cell_1"))
    with pytest.raises(LogicPowerError, match="unparsed report line"):
        logic_power.parse_report(text.replace(row, row.replace("e-", "e_", 1)))
    with pytest.raises(LogicPowerError, match="cut short"):
        logic_power.parse_report(text.split("section instances")[0])
    debug = (tmp_path / "debug.rpt").read_text()
    line = next(line for line in debug.splitlines() if line.startswith("power:  CLK "))
    with pytest.raises(LogicPowerError, match="unparsed power debug line"):
        logic_power.parse_debug(debug.replace(line, line.replace("e-", "x-")))


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicPowerError, match="missing tool yosys"):
        logic_power.Design(tmp_path)


def test_power_out_of_range_fails(design, tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "MAX_POWER_W", 1e-6)
    with pytest.raises(LogicPowerError, match="out of range"):
        logic_power.power(design, SMOKE, 0.0, 29e-9, tmp_path)
