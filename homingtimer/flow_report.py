"""Figures from the OpenROAD flow's reports on homingtimer_logic."""

import re

SAMPLE_CLOCKS = ("sample0", "sample1", "sample2")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*$")
WORST_SETUP = re.compile(rf"^\s*worst slack max {NUMBER}\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowReportError(ValueError):
    pass


def report_sections(text):
    """The sections of a report_metrics file, keyed by their title less the stage name."""
    sections = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        if lines[index].startswith("=====") and index + 2 < len(lines) \
                and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip().split(" ", 1)
            if len(title) != 2:
                raise FlowReportError(f"unreadable section title: {lines[index + 1]!r}")
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            sections[title[1]] = body
        else:
            index += 1
    return sections


def section(sections, name):
    if name not in sections:
        raise FlowReportError(f"the report has no section '{name}'")
    return sections[name]


def path_slacks(lines, name):
    """Every path's slack in a report_checks section, checked against its MET or VIOLATED."""
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowReportError(f"unreadable slack line in '{name}': {line.strip()!r}")
        value = float(match.group(1))
        violated = match.group(2) == "VIOLATED"
        if (violated and value > 0) or (not violated and value < 0):
            raise FlowReportError(f"slack {value} marked {match.group(2)} in '{name}'")
        # A violation smaller than the last digit still counts as one.
        slacks.append(min(value, -1e-4) if violated else value)
    if not slacks:
        raise FlowReportError(f"no path in '{name}'")
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack in ns over the corners of the flow's final report."""
    sections = report_sections(text)

    setup = [WORST_SETUP.match(line) for line in section(sections, "report_worst_slack")]
    setup = [float(match.group(1)) for match in setup if match]
    if len(setup) != 1:
        raise FlowReportError(f"expected one 'worst slack max' line, found {len(setup)}")

    # report_worst_slack has no hold figure, so hold is the worst path of every group.
    hold = path_slacks(section(sections, "report_checks -path_delay min"),
                       "report_checks -path_delay min")

    # The setup paths must agree with report_worst_slack, to catch a stale or cut report.
    setup_paths = path_slacks(section(sections, "report_checks -path_delay max"),
                              "report_checks -path_delay max")
    if abs(min(setup_paths) - setup[0]) > 1e-4 + 1e-9:
        raise FlowReportError(f"worst setup path {min(setup_paths)} differs from "
                              f"worst slack {setup[0]}")
    return min(setup[0], min(setup_paths)), min(hold)


def route_violations(drc_text, log_text):
    """Detailed-route violations in the DRC report, checked against the router's last count."""
    count = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowReportError("the route log has no violation count")
    if int(counts[-1]) != count:
        raise FlowReportError(f"the DRC report lists {count} violations, the router "
                              f"counted {counts[-1]}")
    return count


def _number(word, line):
    try:
        return float(word)
    except ValueError:
        raise FlowReportError(f"unreadable number {word!r} in {line.strip()!r}") from None


def capture_figures(text, corner):
    """Capture skew and counter d_c in ps from one corner's capture report.

    The whole-TDC bench takes p, pclk and the strobes at the ports with no delay inside the
    logic. A register capturing p then sees its strobe's insertion less p's delay to its D pin,
    and one capturing the counter its strobe's insertion less the counter's clock insertion and
    the wire from the counter. The bench models the counter's clock to output itself. The largest
    skew pairs the latest strobe with the earliest data and the smallest the reverse. d_c is the
    counter's clock insertion plus clock to output, and the counter's own delay is d_c less its
    register's clock insertion, since the skews already hold the insertion.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["corner", corner]:
        raise FlowReportError(f"the capture report is not for corner {corner}")

    insertion, data, launches, clock, counter = {}, {}, {}, {}, {}
    for line in lines[1:]:
        words = line.split()
        if words[0] == "capture" and len(words) == 6 and words[3] == "insertion":
            insertion[(words[1], words[2])] = (_number(words[4], line), _number(words[5], line))
        elif words[0] == "data" and len(words) == 7 and words[3] == "from":
            data[(words[1], words[2])] = (_number(words[5], line), _number(words[6], line))
            launches[(words[1], words[2])] = words[4]
        elif words[0] == "clock" and len(words) == 4:
            clock[words[1]] = (_number(words[2], line), _number(words[3], line))
        elif words[0] == "counter" and len(words) == 4:
            counter[words[1]] = (_number(words[2], line), _number(words[3], line))
        else:
            raise FlowReportError(f"unreadable capture line: {line.strip()!r}")

    if set(insertion) != set(data):
        raise FlowReportError("capture registers without both insertion and data delay")
    for key, (latest, earliest) in list(insertion.items()) + list(data.items()) \
            + [((name,), value) for name, value in list(clock.items()) + list(counter.items())]:
        if latest < earliest:
            raise FlowReportError(f"{' '.join(key)}: max {latest} below min {earliest}")

    # Arrival at each D pin, counted from the port that the bench drives
    arrival = {}
    for key, (latest, earliest) in data.items():
        launch = launches[key]
        if launch == "p":
            arrival[key] = (latest, earliest)
        elif launch in clock:
            arrival[key] = (clock[launch][0] + latest, clock[launch][1] + earliest)
        else:
            raise FlowReportError(f"no clock insertion for the counter register {launch}")

    figures = {}
    for index, name in enumerate(SAMPLE_CLOCKS):
        registers = [register for strobe, register in insertion if strobe == name]
        if not registers:
            raise FlowReportError(f"no capture register on {name}")
        largest = max(insertion[(name, r)][0] - arrival[(name, r)][1] for r in registers)
        smallest = min(insertion[(name, r)][1] - arrival[(name, r)][0] for r in registers)
        figures[f"capture_skew_s{index}_{corner}_ps"] = round(largest, 1)
        figures[f"capture_skew_s{index}_{corner}_min_ps"] = round(smallest, 1)

    if not counter:
        raise FlowReportError("no counter register in the capture report")
    if set(clock) != set(counter):
        raise FlowReportError("counter registers without both clock insertion and d_c")
    figures[f"counter_dc_{corner}_ps"] = max(value[0] for value in counter.values())
    figures[f"counter_dc_{corner}_min_ps"] = min(value[1] for value in counter.values())
    figures[f"counter_output_{corner}_ps"] = round(
        max(counter[name][0] - clock[name][0] for name in counter), 1)
    figures[f"counter_output_{corner}_min_ps"] = round(
        min(counter[name][1] - clock[name][1] for name in counter), 1)
    return figures


POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def _power_row(line):
    """Internal, switching, leakage and total power in W of one report_power row."""
    words = line.split()
    if len(words) != 6 or not words[5].endswith("%"):
        raise FlowReportError(f"unreadable power row: {line.strip()!r}")
    internal, switching, leakage, total = (_number(word, line) for word in words[1:5])
    if abs(internal + switching + leakage - total) > 0.02 * max(total, 1e-12):
        raise FlowReportError(f"{words[0]} {total} W is not the sum of its parts")
    return total


def power_mw(text):
    """Total power and each group's share in mW from an OpenSTA report_power table."""
    if "Power (Watts)" not in text:
        raise FlowReportError("the power report has no table in watts")
    rows = {}
    for line in text.splitlines():
        name = line.split()[:1]
        if name and name[0] in POWER_GROUPS + ("Total",):
            if name[0] in rows:
                raise FlowReportError(f"the power report has two {name[0]} rows")
            rows[name[0]] = _power_row(line)
    for name in POWER_GROUPS + ("Total",):
        if name not in rows:
            raise FlowReportError(f"the power report has no {name} row")
    parts = sum(rows[name] for name in POWER_GROUPS)
    if abs(parts - rows["Total"]) > 0.02 * max(rows["Total"], 1e-12):
        raise FlowReportError(f"Total {rows['Total']} W is not the sum of the groups")
    return {name.lower(): value * 1e3 for name, value in rows.items()}


CSV_HEADER = "corner,sample,skew_min_ps,skew_max_ps"


def capture_table(figures, generator):
    """The capture skews and d_c of both corners as the CSV read by the benches."""
    lines = [f"# generated by {generator} from the routed design of `make flow`", CSV_HEADER]
    for corner in ("slow", "fast"):
        rows = [(clock, f"capture_skew_s{index}_{corner}")
                for index, clock in enumerate(SAMPLE_CLOCKS)]
        rows.append(("dc", f"counter_dc_{corner}"))
        rows.append(("counter", f"counter_output_{corner}"))
        for name, key in rows:
            if f"{key}_ps" not in figures or f"{key}_min_ps" not in figures:
                raise FlowReportError(f"no figure for {key}")
            smallest, largest = figures[f"{key}_min_ps"], figures[f"{key}_ps"]
            if smallest > largest:
                raise FlowReportError(f"{key}: smallest {smallest} above largest {largest}")
            lines.append(f"{corner},{name},{smallest:.1f},{largest:.1f}")
    return "\n".join(lines) + "\n"
