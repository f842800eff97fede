#!/usr/bin/env python3
"""Model bench: ring bins, comparator offsets and stage noise at one corner and seed, then the
code-density DNL and INL, the accumulated jitter, the model LSB against the extracted ring and a
ranging-histogram peak error for each target distance."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from homingtimer import comparators, model, ring, spice  # noqa: E402

LSB = 62.5e-12
RANGE = 16e-9
BINS_START_NS = 2.0
BINS_END_NS = 4.2
FULL_END_NS = 16.8
TRIM_TOLERANCE = 0.02
TRIM_STEPS = 3
# Ring transients at 5 ps steps. Gear's error at 5 ps lengthens every bin by the same fraction
# (trim deck at tt: settled period 499.95, 500.07 and 500.81 ps at 1, 2 and 5 ps steps, the first
# three periods off alike), so the trim takes it up and DNL and INL, ratios to the mean bin, do
# not see it.
MAX_STEP = "5p"
# A target counts as inside the range when the 17 codes of its centroid window all lie in codes
# 1 to 255 at the nominal LSB (model.inside_range). The others are printed apart as the range
# end, where the cut window pulls the peak.
TARGETS_M = (0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.35)
SHOWN_TARGET_M = 1.5
PULSE_SIGMA = 150e-12
STAGE_DEVICE = re.compile(r"^X(PS|NS|PD|ND|PM|NM|HP|HN|PK|NK)_([ab])?1$")
ROOT = Path(__file__).resolve().parents[1]


# Stage noise

def stage_lines():
    """Stage 1 of the ring schematic: its devices, keepers and holds."""
    text = (ROOT / "analog" / "tdc_ring.spice").read_text()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and STAGE_DEVICE.match(fields[0]):
            lines.append(fields)
    if len(lines) != 16:
        raise spice.SimulationError(f"stage 1 has {len(lines)} devices in tdc_ring.spice, expected 16")
    rename = {"VDDA": "vdda", "VSS": "0", "a0": "ina", "b0": "inb", "a1": "outa", "b1": "outb"}
    deck = []
    for fields in lines:
        nodes = [rename.get(node, node) for node in fields[1:5]]
        deck.append(" ".join([fields[0]] + nodes + fields[5:]))
    return deck


def noise_deck(header, netlist, itrim_ua, levels=None):
    """Stage 1 in mid-transition: a0 low and b0 high, a1 and b1 held at half supply, so a1 is
    charged by the PMOS side and b1 discharged by the NMOS side. Each held current is read
    through a 1 ohm transresistance. Given levels, vbn and vbp come from noiseless sources at
    those levels (the bias block's), so only the stage's devices make noise."""
    bias = (f"vvbn vbn 0 {levels[0]:.9g}\nvvbp vbp 0 {levels[1]:.9g}" if levels
            else "xbias vdda 0 itrim vbn vbp tdc_bias")
    return f"""* stage 1 of tdc_ring in mid-transition
.include {header}
.include {netlist}
.option method=gear reltol=1e-4
vdd vdda 0 {{vdd}}
iit vdda itrim {itrim_ua:.6g}u
{bias}
vina ina 0 dc 0 ac 1
vinb inb 0 {{vdd}}
vhelda outa_held 0 {{vdd/2}}
vsensea outa outa_held 0
hsensea nouta 0 vsensea 1
vheldb outb_held 0 {{vdd/2}}
vsenseb outb outb_held 0
hsenseb noutb 0 vsenseb 1
{chr(10).join(stage_lines())}
.control
op
let vbn_level = v(vbn)
let vbp_level = v(vbp)
echo "vbn_v = $&vbn_level"
echo "vbp_v = $&vbp_level"
let rise_current = i(vsensea)
let fall_current = i(vsenseb)
echo "rise_current_a = $&rise_current"
echo "fall_current_a = $&fall_current"
noise v(nouta) vina dec 40 1e4 1e12
setplot noise1
wrdata rise.txt onoise_spectrum
noise v(noutb) vina dec 40 1e4 1e12
setplot noise3
wrdata fall.txt onoise_spectrum
.endc
.end
"""


def stage_noise(header, netlist, folder, itrim_ua, levels=None):
    """Frequencies, the stage's noise relative to its charging current (S_i / I^2, the mean of
    the rising and falling sides) and the bias levels."""
    folder = Path(folder)
    # one op and then each noise run, so the spectra are the plots noise1 and noise3
    figures = spice.run(noise_deck(header, netlist, itrim_ua, levels), folder, name="noise")
    spectra = []
    for side in ("rise", "fall"):
        data = np.loadtxt(folder / f"{side}.txt", ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 100:
            raise spice.SimulationError(f"{side} noise spectrum in {folder} has shape {data.shape}")
        current = abs(figures.get(f"{side}_current_a", float("nan")))
        if not current > 1e-9:
            raise spice.SimulationError(f"stage {side} current not measured")
        spectra.append((data[:, 0], data[:, 1] ** 2 / current ** 2))
    if not np.allclose(spectra[0][0], spectra[1][0]):
        raise spice.SimulationError("the rise and fall noise runs differ in frequency")
    levels = (figures.get("vbn_v"), figures.get("vbp_v"))
    if not all(level is not None and 0 < level < 2 for level in levels):
        raise spice.SimulationError(f"bias levels {levels} not measured")
    return spectra[0][0], 0.5 * (spectra[0][1] + spectra[1][1]), levels


# Ring

def window_bins(waves):
    """Edges after en (times from en) and the bins of the settled window, BINS_START_NS to
    BINS_END_NS of the run."""
    start = ring.enable_time(waves)
    times, _ = model.ring_edges(waves, start)
    bins = model.settled_bins(times - start, BINS_START_NS * 1e-9 - start,
                              BINS_END_NS * 1e-9 - start)
    return times - start, bins


def trimmed_ring(header, netlist, folder, stop_ns):
    """Trim on the ring alone to within TRIM_TOLERANCE on the settled window's mean bin.

    Returns ITRIM, the mean bin, the last run's edges and bins, its waves and the run count.
    """
    runs = {}

    def lsb(itrim_ua):
        waves = ring.simulate(header, netlist, folder, itrim_ua, stop_ns=stop_ns,
                              name=f"trim{len(runs)}", max_step=MAX_STEP)
        times, bins = window_bins(waves)
        runs[itrim_ua] = (times, bins, waves)
        return float(np.mean(bins)) * 1e12

    low, high = (ring.TYPICAL_ITRIM_UA * ratio for ratio in ring.ITRIM_RANGE)
    itrim_ua, lsb_ps = ring.search(lsb, low, high, ring.start_current(MAX_STEP), LSB * 1e12,
                                   TRIM_TOLERANCE, TRIM_STEPS, slope=ring.TRIM_SLOPE)
    return (itrim_ua, lsb_ps, *runs[itrim_ua], len(runs))


def main():
    header, netlist, folder = ring.signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    nominal = not os.environ.get("SIGNOFF_SEED")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    # ring bins at the trimmed current; the nominal run goes on over the whole range
    stop_ns = FULL_END_NS if nominal else BINS_END_NS
    itrim_ua, trimmed_ps, times, bins, waves, trims = trimmed_ring(header, netlist, folder / "ring",
                                                                   stop_ns)
    skew = model.stage0_skew(bins)
    model_times = times[times < BINS_END_NS * 1e-9 - ring.enable_time(waves)]

    # comparator offsets, both chop states
    offsets = comparators.offsets(header, netlist, folder / "comparators", vdd, vddd)
    offsets = {chop: np.asarray(offsets[chop], dtype=float) for chop in (0, 1)}
    residue = (offsets[0] + offsets[1]) / 2

    # stage noise
    frequency_b, all_psd, levels = stage_noise(header, netlist, folder / "noise_bias", itrim_ua)
    frequency, own_psd, _ = stage_noise(header, netlist, folder / "noise_own", itrim_ua, levels)
    if not np.allclose(frequency, frequency_b):
        raise spice.SimulationError("the two noise runs differ in frequency")
    bias_psd = np.clip(all_psd - own_psd, 1e-40, None)
    stage_sigma = model.window_jitter(frequency, own_psd, LSB, 1.0)
    bias_sigma = model.window_jitter(frequency, bias_psd, RANGE, 1.0)
    accumulated = model.conversion_jitter(frequency, own_psd, bias_psd, 1.0, LSB)
    edge_sigma = accumulated / np.sqrt(model.CODES)

    # code density
    edges = model.full_range_edges(model_times, bins)
    edges_by_chop = {chop: model.with_offsets(edges, offsets[chop]) for chop in (0, 1)}
    counts = model.code_density(edges_by_chop, edge_sigma)
    dnl, inl = model.dnl_inl(counts)
    model_lsb = np.mean([(e[-1] - e[0]) / (model.CODES - 1) for e in edges_by_chop.values()])

    # ranging histograms
    inside, ends = model.split_targets(TARGETS_M, LSB)
    if len(ends) != 1:
        raise model.ModelError(f"targets split as {inside} inside and {ends} at the range end")
    errors = {distance: model.peak_error(edges_by_chop, edge_sigma,
                                         model.round_trip(distance) + times[0], PULSE_SIGMA,
                                         whole=True)
              for distance in inside}
    range_end = model.peak_error(edges_by_chop, edge_sigma, model.round_trip(ends[0]) + times[0],
                                 PULSE_SIGMA)
    peak = model.worst_signed(list(errors.values()))
    shown = model.ranging_histogram(edges_by_chop, edge_sigma,
                                    model.round_trip(SHOWN_TARGET_M) + times[0], PULSE_SIGMA)
    seed = os.environ.get("SIGNOFF_SEED") or "nominal"
    with open(folder / "histogram.csv", "w") as table:
        table.write(f"# target={SHOWN_TARGET_M} m, corner={corner}, seed={seed}, "
                    "run=model bench, extracted ring\n")
        table.write("bin,count\n")
        for code, count in enumerate(shown[:model.CODES]):
            table.write(f"{code},{int(count)}\n")

    with open(folder / "dnl_inl.csv", "w") as table:
        table.write(f"# corner={corner}, seed={seed}, run=model bench, extracted ring\n")
        table.write("code,dnl_lsb,inl_lsb\n")
        table.write("0,,\n")
        for code in range(1, model.CODES):
            table.write(f"{code},{dnl[code - 1]:.5f},{inl[code - 1]:.5f}\n")

    print(f"dnl_lsb = {model.worst(dnl):.4f}")
    print(f"inl_lsb = {model.worst(inl):.4f}")
    print(f"lsb_ps = {model_lsb * 1e12:.4f}")
    print(f"trimmed_lsb_ps = {trimmed_ps:.4f}")
    print(f"itrim_ua = {itrim_ua:.4f}")
    print(f"trim_transients = {trims}")
    print(f"stage0_skew_ps = {abs(skew) * 1e12:.4f}")
    print(f"# stage 0 bins {'longer' if skew > 0 else 'shorter'} than stages 1 to 3")
    print(f"bin_sigma_ps = {np.std(bins) * 1e12:.4f}")
    # the offset common to the eight comparators moves every edge alike, into the start offset
    print(f"residue_ps = {model.worst(residue - residue.mean()) * 1e12:.4f}")
    print(f"offset_ps = {max(model.worst(o - o.mean()) for o in offsets.values()) * 1e12:.4f}")
    print(f"common_offset_ps = {residue.mean() * 1e12:.4f}")
    print(f"stage_jitter_fs = {stage_sigma * 1e15:.2f}")
    print(f"bias_jitter_fs = {bias_sigma * 1e15:.2f}")
    print(f"jitter_lsb = {accumulated / LSB:.4f}")
    print("# peak errors per target are signed, histogram peak less target")
    for distance, error in errors.items():
        print(f"{model.target_name(distance)} = {error * 1e12:.3f}")
    print(f"# range end target {ends[0]:g} m, its centroid window cut")
    print(f"peak_error_range_end_ps = {range_end * 1e12:.3f}")
    print("# peak_error_ps and _mm are the largest magnitude over the targets inside the range")
    print(f"peak_error_ps = {abs(peak) * 1e12:.3f}")
    print(f"peak_error_mm = {abs(peak) * 1e12 * model.LIGHT_MM_PER_PS:.3f}")

    # the extracted ring over the whole range, against the model built from its first bins
    if nominal:
        if times.size < model.CODES:
            raise model.ModelError(f"the full-range run gave {times.size} edges")
        transistor_lsb = (times[model.CODES - 1] - times[0]) / (model.CODES - 1)
        print(f"transistor_lsb_ps = {transistor_lsb * 1e12:.4f}")
        print(f"lsb_agreement_pct = {abs(model_lsb / transistor_lsb - 1) * 100:.4f}")
    spice.print_cpu_seconds()


if __name__ == "__main__":
    main()
