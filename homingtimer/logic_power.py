"""Logic power from the switching of a recorded conversion."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
TOP = "homingtimer_logic"
INSTANCE = "xdut"
BENCH = "logic_power_tb"

# d_cosim input nodes of analog/homingtimer.spice and the logic ports they drive
NODES = {"l_por": "por_n", "l_rst": "rst_n", "l_rclk": "rclk", "l_pclk": "pclk", "l_p": "p",
         "l_s0": "sample0", "l_s1": "sample1", "l_s2": "sample2",
         **{f"l_f{k}": f"fine[{k}]" for k in range(8)}}

DOMAINS = {"pclk": "counter", "sample0": "capture", "sample1": "capture", "sample2": "capture",
           "rclk": "readout", "rst_n": "chop"}
GROUPS = ("counter", "capture", "readout", "chop", "shared")
KINDS = ("clock", "register", "combinational")

# the cells that the stock flow's ihp-sg13g2 platform excludes
DONT_USE = ("sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2")
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
TIE_CELLS = "-hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO"

# Port drive and load as in logic/flow/constraint.sdc
CONSTRAINTS = """set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {pclk p}]
set_load 0.010 [all_outputs]
"""

MAX_POWER_W = 10e-3
TOOL_TIMEOUT = 600
TIME_UNITS = {"fs": 1, "ps": 10**3, "ns": 10**6, "us": 10**9}

KEYWORD = re.compile(r"^\$[a-z]+$")
NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
GROUP_ROW = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+{NUMBER}\s+{NUMBER}"
                       rf"\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}%$")
INSTANCE_ROW = re.compile(rf"^{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)$")
ANNOTATION_ROW = re.compile(r"^(\w+)\s+(\d+)$")
ACTIVITY_ROW = re.compile(rf"^activity (\S+) {NUMBER} {NUMBER} (\w+)$")
HEADER_ROW = re.compile(r"^(Group\s+)?Internal\s+Switching\s+Leakage\s+Total$|"
                        r"^Power\s+Power\s+Power\s+Power \(Watts\)$|^-+$|"
                        r"^(\d+\.\d+%\s+){2}\d+\.\d+%$")


class LogicPowerError(RuntimeError):
    pass


# Recording in the tdc deck

def record_lines(vcd_path, instance=INSTANCE):
    """Control lines, to follow tran, that write the logic's input events to vcd_path."""
    path = str(vcd_path)
    if not path or any(character.isspace() for character in path):
        raise LogicPowerError(f"recording path {path!r} is empty or has white space")
    nodes = " ".join(f"{instance}.{node}" for node in NODES)
    return f"eprvcd {nodes} > {path}\n"


def read_recording(path, nodes=NODES):
    """Events of each node in an eprvcd file, as lists of (time in fs, value)."""
    path = Path(path)
    if not path.exists():
        raise LogicPowerError(f"missing recording {path}")
    tokens = path.read_text(errors="replace").split()
    if not tokens:
        raise LogicPowerError(f"empty recording {path}; ngspice writes one when a node is unknown")

    unit = None
    names = {}
    index = 0
    while index < len(tokens) and tokens[index] != "$enddefinitions":
        token = tokens[index]
        if not KEYWORD.match(token) or token == "$end":
            raise LogicPowerError(f"garbled header token {token!r} in {path}")
        end = closing(tokens, index, path)
        body = tokens[index + 1:end]
        if token == "$timescale":
            unit = timescale(body, path)
        elif token == "$var":
            if len(body) != 4 or body[1] != "1":
                raise LogicPowerError(f"garbled variable in {path}: {' '.join(body)}")
            node = body[3].rsplit(".", 1)[-1]
            if node in names.values():
                raise LogicPowerError(f"node {node} twice in {path}")
            names[body[2]] = node
        index = end + 1
    if index + 1 >= len(tokens) or tokens[index + 1] != "$end":
        raise LogicPowerError(f"recording {path} ends inside its header")
    if unit is None:
        raise LogicPowerError(f"recording {path} has no timescale")
    missing = [node for node in nodes if node not in names.values()]
    if missing:
        raise LogicPowerError(f"recording {path} lacks node {', '.join(missing)}")

    events = {node: [] for node in names.values()}
    time = 0
    for token in tokens[index + 2:]:
        if token in ("$dumpvars", "$end"):
            continue
        if token.startswith("#"):
            try:
                now = int(token[1:]) * unit
            except ValueError:
                raise LogicPowerError(f"garbled time {token!r} in {path}") from None
            if now < time:
                raise LogicPowerError(f"time runs back at {token} in {path}")
            time = now
        elif len(token) > 1 and token[0] in "01xXzZ" and token[1:] in names:
            events[names[token[1:]]].append((time, token[0].lower()))
        else:
            raise LogicPowerError(f"garbled value change {token!r} in {path}")
    return {node: events[node] for node in nodes}


def closing(tokens, index, path):
    for end in range(index + 1, len(tokens)):
        if tokens[end] == "$end":
            return end
        if KEYWORD.match(tokens[end]):
            break
    raise LogicPowerError(f"recording {path} ends inside its header")


def timescale(body, path):
    text = "".join(body)
    match = re.fullmatch(r"(1|10|100)(fs|ps|ns|us)", text)
    if not match:
        raise LogicPowerError(f"garbled timescale {text!r} in {path}")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def recording_end(events):
    return max((changes[-1][0] for changes in events.values() if changes), default=0)


def levels(changes):
    """A node's changes between 0 and 1. An x or z from a bridge between its thresholds keeps the
    last level, so each edge lands where the bridge settles."""
    steps = []
    for time, value in changes:
        if value not in "01":
            continue
        if steps and steps[-1][0] == time:
            steps.pop()
        if not steps or steps[-1][1] != value:
            steps.append((time, value))
    return steps


# Synthesis

def logic_sources():
    # every RTL file of the logic, its d_cosim wrapper aside
    return sorted(path for path in LOGIC.glob("*.sv") if path.name != "homingtimer_cosim.sv")


def cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LogicPowerError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def liberty_path():
    path = cell_library() / "lib" / LIBERTY
    if not path.exists():
        raise LogicPowerError(f"missing Liberty {path}")
    return path


def cell_models():
    folder = cell_library() / "verilog"
    paths = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in paths:
        if not path.exists():
            raise LogicPowerError(f"missing cell models {path}")
    return paths


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicPowerError(f"missing tool {name}")
    return path


def run_tool(command, folder, name):
    log = Path(folder) / f"{name}.log"
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TOOL_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogicPowerError(f"{name} timed out after {TOOL_TIMEOUT} s in {folder}") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise LogicPowerError(f"{name} exited {result.returncode}, see {log}:\n{tail}")
    return text


def synthesise(sources, top, folder):
    """Gate-level netlist of top on the typical Liberty: (Verilog, JSON) paths in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    liberty = liberty_path()
    if not sources:
        raise LogicPowerError("no RTL sources")
    for source in sources:
        if not Path(source).exists():
            raise LogicPowerError(f"missing source {source}")
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    files = " ".join(str(Path(source).resolve()) for source in sources)
    script = f"""read_liberty -lib {liberty}
read_slang -D SYNTHESIS --top {top} {files}
hierarchy -check -top {top}
synth -top {top} -flatten
dfflibmap -liberty {liberty} {dont_use}
abc -liberty {liberty} {dont_use}
# dfflibmap puts an inverter ahead of each negative-edge flop; one is left on pclk
opt_merge -share_all
hilomap -singleton {TIE_CELLS}
opt_clean -purge
# plain cell names, the same in the netlist, its JSON and OpenSTA's report
rename -hide t:*
rename -enumerate -pattern cell_% t:*
check -assert
stat -liberty {liberty}
write_verilog -noattr -noexpr netlist.v
write_json netlist.json
"""
    (folder / "synth.ys").write_text(script)
    run_tool([tool("yosys"), "-q", "-l", "synth.log", "synth.ys"], folder, "yosys")
    return folder / "netlist.v", folder / "netlist.json"


def read_netlist(path, top):
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        raise LogicPowerError(f"no module {top} in {path}: {error}") from None
    return module


# Gate-level simulation

def port_bit(name):
    match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", name)
    if not match:
        raise LogicPowerError(f"unreadable port name {name!r}")
    return match.group(1), None if match.group(2) is None else int(match.group(2))


def testbench(top, module, events, ports, window):
    """Verilog testbench that plays the recorded events on top's inputs and dumps the window."""
    start, end = window
    inputs = {name: len(port["bits"]) for name, port in module["ports"].items()
              if port["direction"] == "input"}
    outputs = {name: len(port["bits"]) for name, port in module["ports"].items()
               if port["direction"] == "output"}

    driven = {}
    for node, name in ports.items():
        port, bit = port_bit(name)
        if port not in inputs or (bit is None) != (inputs[port] == 1) \
                or (bit is not None and bit >= inputs[port]):
            raise LogicPowerError(f"node {node} drives {name}, no input bit of the netlist")
        driven[(port, bit)] = node
    for port, width in inputs.items():
        for bit in ([None] if width == 1 else range(width)):
            if (port, bit) not in driven:
                raise LogicPowerError(f"input {port} of the netlist has no recorded node")

    changes = []
    for (port, bit), node in driven.items():
        steps = levels(events[node])
        if not steps or steps[0][0] > start:
            raise LogicPowerError(f"node {node} has no level at the window's start")
        target = port if bit is None else f"{port}[{bit}]"
        changes += [(time, target, value) for time, value in steps if time < end]
    changes.sort()

    def declare(kind, width, name):
        return f"  {kind} {'' if width == 1 else f'[{width - 1}:0] '}{name};"

    lines = ["`timescale 1ps / 1fs", "", f"module {BENCH};", ""]
    lines += [declare("reg", width, name) for name, width in inputs.items()]
    lines += [declare("wire", width, name) for name, width in outputs.items()]
    connections = ",\n".join(f"    .{name}({name})" for name in module["ports"])
    lines += ["", f"  {top} dut (", connections, "  );", "", "  // recorded inputs",
              "  initial begin"]
    now = 0
    for time, target, value in changes:
        if time > now:
            lines.append(f"    #{(time - now) / 1000:.3f};")
            now = time
        lines.append(f"    {target} = 1'b{value};")
    lines += ["  end", "", "  // activity over the window", "  initial begin",
              f"    #{start / 1000:.3f};", '    $dumpfile("activity.vcd");',
              f"    $dumpvars(0, {BENCH}.dut);", f"    #{(end - start) / 1000:.3f};",
              "    $dumpall;"]
    lines += [f'    $display("output {name} %b", {name});' for name in outputs]
    lines += ["    $finish;", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def simulate(netlist, bench_text, folder):
    """Run the testbench on the netlist with the kit's cell models, at zero delay."""
    folder = Path(folder)
    bench = folder / f"{BENCH}.v"
    bench.write_text(bench_text)
    activity = folder / "activity.vcd"
    activity.unlink(missing_ok=True)
    # Without -gspecify Icarus skips the models' specify blocks, so every cell switches at once.
    run_tool([tool("iverilog"), "-g2012", "-o", "bench.vvp", "-s", BENCH, bench.name,
              str(Path(netlist).resolve()), *map(str, cell_models())], folder, "iverilog")
    text = run_tool([tool("vvp"), "-n", "bench.vvp"], folder, "vvp")
    if not activity.exists() or activity.stat().st_size == 0:
        raise LogicPowerError(f"the gate-level run wrote no activity, see {folder / 'vvp.log'}")
    outputs = {}
    for line in text.splitlines():
        match = re.fullmatch(r"output (\w+) ([01xz]+)", line.strip())
        if match:
            outputs[match.group(1)] = match.group(2)
    check_known(activity)
    return activity, outputs


def check_known(path):
    """Fail on an unknown or floating net of the netlist itself within the window."""
    tokens = path.read_text().split()
    ids = {}
    scope = []
    index = 0
    while index < len(tokens) and tokens[index] != "$enddefinitions":
        token = tokens[index]
        if token == "$scope":
            scope.append(tokens[index + 2])
            index += 4
        elif token == "$upscope":
            scope.pop()
            index += 2
        elif token == "$var":
            end = tokens.index("$end", index)
            if scope == [BENCH, "dut"]:
                ids[tokens[index + 3]] = " ".join(tokens[index + 4:end])
            index = end + 1
        else:
            index += 1
    values = iter(tokens[index:])
    for token in values:
        if token[0] in "bB":
            bits, net = token[1:], next(values, "")
        elif token[0] in "01xXzZ":
            bits, net = token[0], token[1:]
        else:
            continue
        if net in ids and re.search(r"[xXzZ]", bits):
            raise LogicPowerError(f"net {ids[net]} of the netlist is unknown in the window")


# Power report

def sta_script(liberty, netlist, top, window, constraints):
    start, end = window
    return f"""read_liberty {liberty}
read_verilog {netlist}
link_design {top}
# read_vcd needs a clock. The ports get none, because OpenSTA gives every pin of a clock
# network the clock's own rate and would ignore the recorded activity of a gated clock.
create_clock -name window -period {(end - start) * 1e-6:.6f}
{constraints}read_vcd -scope {BENCH}/dut activity.vcd
puts "section annotation"
report_activity_annotation
puts "section activity"
foreach port [all_inputs] {{
  puts "activity [get_full_name $port] [get_property $port activity]"
}}
# The debug pass lists the internal power of every group of every input pin.
sta::set_debug power 2
report_power -digits 6 > debug.rpt
sta::set_debug power 0
puts "section groups"
report_power -digits 6
puts "section instances"
report_power -instances [get_cells *] -digits 6
puts "section end"
"""


def parse_report(text):
    """Groups, instances, annotation counts and port activities from the STA log."""
    sections = {"annotation": {}, "activity": {}, "groups": {}, "instances": {}}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("section "):
            current = line.split(" ", 1)[1]
            if current != "end" and current not in sections:
                raise LogicPowerError(f"unknown report section {current!r}")
            continue
        if current is None:
            if re.fullmatch(r"Annotated \d+ pin activities\.", line):
                continue
            raise LogicPowerError(f"unparsed report line: {line!r}")
        if current == "annotation":
            match = ANNOTATION_ROW.match(line)
            if match:
                sections["annotation"][match.group(1)] = int(match.group(2))
                continue
        elif current == "activity":
            match = ACTIVITY_ROW.match(line)
            if match:
                sections["activity"][match.group(1)] = (float(match.group(2)), match.group(4))
                continue
        elif current == "groups":
            match = GROUP_ROW.match(line)
            if match:
                sections["groups"][match.group(1)] = [float(match.group(k)) for k in range(2, 6)]
                continue
            if HEADER_ROW.match(line):
                continue
        elif current == "instances":
            match = INSTANCE_ROW.match(line)
            if match:
                sections["instances"][match.group(5)] = [float(match.group(k)) for k in range(1, 5)]
                continue
            if HEADER_ROW.match(line):
                continue
        raise LogicPowerError(f"unparsed report line in {current}: {line!r}")
    if current != "end":
        raise LogicPowerError("the power report is cut short")
    for name in ("annotation", "groups", "instances"):
        if not sections[name]:
            raise LogicPowerError(f"the power report has no {name}")
    if "Total" not in sections["groups"]:
        raise LogicPowerError("the power report has no total")
    return sections


def parse_debug(text):
    """Internal power of every input-pin group in OpenSTA's power debug output, by pin, as
    (has a when condition, power in W)."""
    groups = {}
    pin = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("power:"):
            pin = input_group(line, pin, groups)
        elif line and not (GROUP_ROW.match(line) or HEADER_ROW.match(line)):
            raise LogicPowerError(f"unparsed line in the power debug output: {line!r}")
    if not groups:
        raise LogicPowerError("the power debug output has no input pin")
    return groups


def input_group(line, pin, groups):
    """Note one input-pin group of OpenSTA's power debug output; returns the pin being read."""
    words = line.split()[1:]
    if words[:2] == ["internal", "input"] and len(words) >= 3:
        groups[words[2]] = []
        return words[2]
    if words[:1] in (["find"], ["internal"], ["switching"], ["leakage"]):
        return None
    if pin is None or "when" in words:
        return pin
    words = words[:-2] if words[-2:] == ["no", "pg_pin"] else words[:-1]
    try:
        power = float(words[-1])
        for word in words[-4:-1]:
            float(word)
    except (ValueError, IndexError):
        raise LogicPowerError(f"unparsed power debug line: {line!r}") from None
    if len(words) not in (5, 6):
        raise LogicPowerError(f"unparsed power debug line: {line!r}")
    groups[pin].append((len(words) == 6, power))
    return pin


def unconditional_power(groups):
    """OpenSTA's power of the input-pin groups without a when condition on pins that have
    conditional groups too, which OpenSTA adds to them rather than using as their default."""
    return sum(power for entries in groups.values() if any(when for when, _ in entries)
               for when, power in entries if not when)


def report(netlist, top, activity, window, folder, constraints=CONSTRAINTS):
    folder = Path(folder)
    script = sta_script(liberty_path(), Path(netlist).resolve(), top, window, constraints)
    (folder / "power.tcl").write_text(script)
    text = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", "power.tcl"], folder, "sta")
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise LogicPowerError(f"sta: {line.strip()}")
    sections = parse_report(text)
    if sections["annotation"].get("unannotated", -1) != 0:
        raise LogicPowerError(f"pins without recorded activity: {sections['annotation']}")
    debug = folder / "debug.rpt"
    if not debug.exists():
        raise LogicPowerError(f"sta wrote no {debug}")
    sections["unconditional"] = unconditional_power(parse_debug(debug.read_text()))
    return sections


# Classification

def cell_kinds(liberty):
    """Registers and clock gates of the Liberty, each with its clock pin."""
    kinds = {}
    cell = pin = None
    for line in Path(liberty).read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell, pin = match.group(1), None
            continue
        match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r'\s*(clocked_on|enable)\s*:\s*"!?\s*(\w+)\s*"\s*;', line)
        if match and cell:
            kinds[cell] = ("register", match.group(2))
        elif re.match(r"\s*clock_gate_clock_pin\s*:\s*true", line) and cell and pin:
            kinds[cell] = ("clock", pin)
    return kinds


def classify(module, kinds):
    """Kind (clock, register, combinational) and group of each cell of the netlist."""
    cells = module["cells"]
    drivers, sinks = {}, {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if port["direction"] == "input":
                drivers[bit] = ("port", name)
    for name, cell in cells.items():
        for pin, bits in cell["connections"].items():
            direction = cell["port_directions"].get(pin)
            for bit in bits:
                if isinstance(bit, str):
                    continue
                if direction == "output":
                    drivers[bit] = (name, pin)
                else:
                    sinks.setdefault(bit, []).append(name)

    def single_input(name):
        cell = cells[name]
        inputs = [pin for pin, direction in cell["port_directions"].items() if direction == "input"]
        return inputs[0] if len(inputs) == 1 and cell["type"] not in kinds else None

    # registers and clock gates by the port their clock comes from, with the cells on the way
    result = {}
    for name, cell in cells.items():
        if cell["type"] not in kinds:
            continue
        kind, pin = kinds[cell["type"]]
        path = [name]
        bits = cell["connections"].get(pin, [])
        while True:
            if len(bits) != 1 or bits[0] not in drivers:
                raise LogicPowerError(f"clock pin {pin} of {name} is not driven")
            source, output = drivers[bits[0]]
            if source == "port":
                break
            source_type = cells[source]["type"]
            if source_type in kinds and kinds[source_type][0] == "clock":
                path.append(source)
                bits = cells[source]["connections"][kinds[source_type][1]]
            elif single_input(source):
                path.append(source)
                bits = cells[source]["connections"][single_input(source)]
            else:
                raise LogicPowerError(f"the clock of {name} passes {source}, which is neither a "
                                      "buffer, an inverter nor a clock gate")
        if output not in DOMAINS:
            raise LogicPowerError(f"{name} is clocked by {output}, which is no clock of the logic")
        domain = DOMAINS[output]
        for member in path:
            earlier = result.get(member, ("clock", domain))[1]
            result[member] = ("clock", domain if earlier == domain else "shared")
        result[name] = (kind, domain)

    # the rest by the registers they reach
    for name in cells:
        if name in result:
            continue
        reached = set()
        seen = {name}
        queue = [name]
        while queue:
            current = queue.pop()
            for pin, bits in cells[current]["connections"].items():
                if cells[current]["port_directions"].get(pin) != "output":
                    continue
                for bit in bits:
                    for sink in sinks.get(bit, []):
                        if sink in result and result[sink][0] != "combinational":
                            reached.add(result[sink][1])
                        elif sink not in seen:
                            seen.add(sink)
                            queue.append(sink)
        result[name] = ("combinational", reached.pop() if len(reached) == 1 else "shared")
    return result


# Entry

class Design:
    """A synthesised netlist with its cells classified."""

    def __init__(self, folder, sources=None, top=TOP):
        self.top = top
        self.netlist, netlist_json = synthesise(sources or logic_sources(), top, folder)
        self.module = read_netlist(netlist_json, top)
        self.classes = classify(self.module, cell_kinds(liberty_path()))


def power(design, vcd_path, window_start_s, window_end_s, folder, ports=NODES,
          constraints=CONSTRAINTS):
    """Power of a synthesised design over the window, in mW, from the inputs in vcd_path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start, end = round(window_start_s * 1e15), round(window_end_s * 1e15)
    if not 0 <= start < end:
        raise LogicPowerError(f"window {window_start_s} to {window_end_s} s is empty")
    events = read_recording(vcd_path, ports)
    if recording_end(events) < end:
        raise LogicPowerError(f"the recording ends at {recording_end(events) * 1e-6:.3f} ns, "
                              f"before the window's end at {end * 1e-6:.3f} ns")

    bench = testbench(design.top, design.module, events, ports, (start, end))
    activity, outputs = simulate(design.netlist, bench, folder)
    expected = {name for name, port in design.module["ports"].items()
                if port["direction"] == "output"}
    if set(outputs) != expected:
        raise LogicPowerError(f"the gate-level run did not reach the window's end, see {folder}")
    sections = report(design.netlist, design.top, activity, (start, end), folder, constraints)

    instances = sections["instances"]
    if set(instances) != set(design.classes):
        unknown = sorted(set(instances) ^ set(design.classes))[:5]
        raise LogicPowerError(f"report and netlist differ in cells {', '.join(unknown)}")
    internal, switching, leakage, total = sections["groups"]["Total"]
    summed = sum(values[3] for values in instances.values())
    if abs(summed - total) > 1e-4 * total + 1e-12:
        raise LogicPowerError(f"cells sum to {summed:.6e} W, the report's total is {total:.6e} W")
    if internal + switching <= 0:
        raise LogicPowerError("nothing switched in the window")
    if not 0 < total < MAX_POWER_W:
        raise LogicPowerError(f"logic power {total * 1e3:.4f} mW is out of range")

    result = {"total_mw": total * 1e3, "internal_mw": internal * 1e3,
              "switching_mw": switching * 1e3, "leakage_mw": leakage * 1e3,
              "unconditional_mw": sections["unconditional"] * 1e3}
    for name in KINDS + GROUPS:
        result[f"{name}_mw"] = 0.0
    for name, (kind, group) in design.classes.items():
        result[f"{kind}_mw"] += instances[name][3] * 1e3
        result[f"{group}_mw"] += instances[name][3] * 1e3
    result["cells"] = len(design.classes)
    result["window_ns"] = (end - start) * 1e-6
    result["transitions_per_ns"] = {port: density * 1e-9
                                    for port, (density, _) in sections["activity"].items()}
    result["outputs"] = outputs
    return result


def measure(vcd_path, window_start_s, window_end_s, folder):
    """The logic's power in mW over the window, from its inputs recorded in vcd_path: the
    logic is synthesised onto the typical Liberty, the recording is played on the netlist in
    Icarus, and OpenSTA takes the netlist's activity from that run."""
    return power(Design(folder), vcd_path, window_start_s, window_end_s, folder)


def note(result):
    """Comment lines for the bench's log that say how the logic's figures were made."""
    return [
        "# logic power: the logic's inputs recorded in this conversion by ngspice (eprvcd) were "
        f"played on a Yosys netlist of {TOP} in Icarus at zero delay, so glitches are not counted. "
        f"OpenSTA report_power read that activity over the {result['window_ns']:.1f} ns window "
        "with the typical Liberty (1.2 V, 25 C).",
        "# logic power: the netlist is synthesised, not routed, so wire and clock-tree capacitance "
        "are left out, and the input nets, which the top level's kit buffers drive, are charged "
        "to no cell.",
        f"# logic power: {result['unconditional_mw']:.4f} mW of the total comes from OpenSTA "
        "adding each input pin's internal_power group without a when condition to the pin's "
        "conditional groups, mostly on the flops' clock pins.",
        "# logic power by clock: each combinational cell is charged to the clock of the registers "
        "it feeds through other combinational cells, or to shared when it feeds several clocks or "
        "only output ports.",
    ]
