#!/usr/bin/env python3
"""Phase routes from the ring's ports to the comparator bank, and their wire capacitance."""

import os
import re
import sys
from pathlib import Path

# ring phase ports on Metal3 at the cell's bottom edge, x in um (build/layout/tdc_ring.gds)
PORTS = {0: 1.125, 4: 5.475, 1: 9.825, 5: 14.175, 3: 18.525, 7: 22.875, 6: 27.225, 2: 31.575}
RING_LEFT, RING_RIGHT = -9.32, 36.9

# floorplan, um
# Eight comparators at an eighth of the ring's width each, in the ports' order, so that both
# phases of comparator k come down next to it. The prescaler sits at the left end, under ph0.
SLOTS = [0, 4, 1, 5, 3, 7, 6, 2]
PITCH = (RING_RIGHT - RING_LEFT) / 8
PIN_OFFSET = 1.0        # comparator inputs at the cell centre -1 um (ph k) and +1 um (ph k+4)
PIN_DEPTH = 1.5         # from the cell's top edge down to the input gates
WIDTH = 0.2             # M2.a and M3.a
SPACE = 1.0             # phase to phase, five times M2.b, to keep the coupling between phases low
MARGIN = 0.8            # ring edge to the first track, last track to the comparator row
PRESCALER_X = RING_LEFT - PITCH / 2

EXTRACT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"


def nominal_figures(path):
    """Area (aF/um2), perimeter and sidewall (aF/um) of Metal2 and Metal3 to the substrate,
    from the nominal variant of the kit's Magic extraction deck."""
    if not path.exists():
        raise SystemExit(f"missing {path}")
    figures = {}
    variant = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "variants":
            variant = words[1]
        if variant != "()" or len(words) < 4:
            continue
        layer = {"allm2": "metal2", "allm3": "metal3"}.get(words[1])
        if layer is None or words[2] != layer:
            continue
        if words[0] == "defaultareacap":
            figures[(layer, "area")] = float(words[3])
        elif words[0] == "defaultperimeter":
            figures[(layer, "perimeter")] = float(words[3])
        elif words[0] == "defaultsidewall":
            figures[(layer, "sidewall")] = (float(words[3]), float(words[4]) if len(words) > 4 else 0.0)
    wanted = [(layer, kind) for layer in ("metal2", "metal3") for kind in ("area", "perimeter", "sidewall")]
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise SystemExit(f"{path}: no nominal figure for {missing}")
    return figures


def per_um(figures, layer, neighbours):
    """aF per um of one wire: bottom plate, fringe on both edges, sidewall to neighbours at SPACE.

    The fringe is not reduced for the neighbours' shielding, so this errs high.
    """
    value, offset = figures[(layer, "sidewall")]
    return (figures[(layer, "area")] * WIDTH + 2 * figures[(layer, "perimeter")]
            + neighbours * value / (SPACE + offset))


def comparator_x(k):
    return RING_LEFT + (SLOTS.index(k) + 0.5) * PITCH


def pins(phase):
    """x of every input that a phase drives: ph k is the + input of comparator k and the - input
    of comparator k+4; ph0 also clocks the prescaler."""
    found = [comparator_x(phase) - PIN_OFFSET, comparator_x((phase + 4) % 8) + PIN_OFFSET]
    if phase == 0:
        found.append(PRESCALER_X)
    return found


def tracks(spans):
    """Metal2 track of each phase, first fit in order of the left end."""
    ends, result = [], {}
    for phase, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if low > end + SPACE:
                ends[index] = high
                result[phase] = index
                break
        else:
            result[phase] = len(ends)
            ends.append(high)
    return result, len(ends)


def main():
    figures = nominal_figures(EXTRACT)

    # Metal3 stems down to a Metal2 track, Metal3 drops from the track to each input
    spans = {k: (min(pins(k) + [PORTS[k]]), max(pins(k) + [PORTS[k]])) for k in PORTS}
    track, count = tracks(spans)
    gap = 2 * MARGIN + (count - 1) * (WIDTH + SPACE)
    routes = {}
    for k in sorted(PORTS):
        depth = MARGIN + track[k] * (WIDTH + SPACE)
        stem = depth
        across = spans[k][1] - spans[k][0]
        drops = len(pins(k)) * (gap - depth + PIN_DEPTH)
        routes[k] = {"metal3": stem + drops, "metal2": across}

    # every phase padded on Metal2 to the longest, so the eight routes are equal
    longest = max(r["metal2"] + r["metal3"] for r in routes.values())
    for r in routes.values():
        r["pad"] = longest - r["metal2"] - r["metal3"]

    m2 = per_um(figures, "metal2", 2)
    m3 = per_um(figures, "metal3", 0)
    print(f"# nominal figures, {EXTRACT.name}: Metal2 {m2:.1f} aF/um (width {WIDTH} um, neighbours "
          f"on both sides at {SPACE} um), Metal3 {m3:.1f} aF/um (no neighbour)")
    print(f"# comparator pitch {PITCH:.3f} um, {count} Metal2 tracks, ring to comparator row {gap:.2f} um")
    print("phase  metal2_um  metal3_um  pad_um  total_um  c_ff")
    worst = 0.0
    for k in sorted(routes):
        r = routes[k]
        c_ff = ((r["metal2"] + r["pad"]) * m2 + r["metal3"] * m3) / 1000
        worst = max(worst, c_ff)
        print(f"ph{k}  {r['metal2']:9.2f}  {r['metal3']:9.2f}  {r['pad']:6.2f}  {longest:8.2f}  {c_ff:5.2f}")
    print(f"phase_wire_ff = {worst:.3f}")


if __name__ == "__main__":
    sys.exit(main())
