"""Code-density model of the TDC: ring bins, chopped comparator offsets and accumulated jitter.

A stop at time t after en reads code c when the c-th bin edge has passed and the next has not.
Edge j is the crossing of comparator k = ORDER[j % 8]'s phase pair in ring period j // 8, moved
by that comparator's time offset in the conversion's chop state and by the ring's accumulated
timing error, whose variance grows by one stage's share at every edge. Hits spread uniformly over
the range give the code density, and DNL and INL follow from it.
"""

import math

import numpy as np

CODES = 256
ORDER = [4, 5, 6, 7, 0, 1, 2, 3]
STAGE0_EDGES = (0, 4)
HITS_PER_CODE = 4096
FINE_END = 2e9
SEED = 20261223
LIGHT_MM_PER_PS = 0.299792458 / 2
LIGHT_M_PER_S = 299792458.0
PEAK_HALF_WINDOW = 8


class ModelError(ValueError):
    pass


def _finite(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is empty or holds a non-finite value")
    return array


# Ring edges

def pair_crossings(time, phase, opposite):
    """Times at which phase rises through opposite, linearly interpolated."""
    time = _finite(time, "time")
    difference = _finite(phase, "phase") - _finite(opposite, "opposite phase")
    if time.shape != difference.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ModelError("time must increase and match the phases")
    below = difference < 0
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    d0, d1 = difference[index], difference[index + 1]
    return time[index] - d0 * (time[index + 1] - time[index]) / (d1 - d0)


def ring_edges(waves, start):
    """Bin edges after start as (times, comparators), in time order, checked to run ORDER round."""
    times, owners = [], []
    for k in range(8):
        found = pair_crossings(waves["time"], waves[f"ph{k}"], waves[f"ph{(k + 4) % 8}"])
        found = found[found > start]
        times.extend(found)
        owners.extend([k] * found.size)
    order = np.argsort(times)
    times, owners = np.asarray(times)[order], np.asarray(owners)[order]
    if times.size < 24:
        raise ModelError(f"only {times.size} ring edges after en, 24 or more needed")
    if owners[0] != ORDER[0]:
        raise ModelError(f"first edge belongs to comparator {owners[0]}, expected {ORDER[0]}")
    expected = np.array([ORDER[j % 8] for j in range(times.size)])
    if np.any(owners != expected):
        raise ModelError("ring edges do not run round the comparators in order")
    return times, owners


def settled_bins(times, after, before=np.inf):
    """Mean width of each of the eight bins over the whole periods between after and before.

    Bin j is the span from edge j to edge j + 1 within the period (ORDER position j).
    """
    times = _finite(times, "edge times")
    first = int(np.searchsorted(times, after))
    first += (-first) % 8
    last = int(np.searchsorted(times, before, side="right")) - 1
    periods = (last - first) // 8
    if periods < 2:
        raise ModelError(f"only {periods} whole periods after {after:g}, two or more needed")
    span = times[first:first + 8 * periods + 1]
    return np.diff(span).reshape(periods, 8).mean(axis=0)


def stage0_skew(bins):
    """Stage 0's mean bin less the mean of stages 1 to 3, in the unit of bins.

    The bins that end on comparators 0 and 4 are stage 0's two output crossings.
    """
    bins = _finite(bins, "bins")
    if bins.shape != (8,):
        raise ModelError("eight bins needed")
    ends = np.array([ORDER[(j + 1) % 8] for j in range(8)])
    stage0 = np.isin(ends, STAGE0_EDGES)
    return float(bins[stage0].mean() - bins[~stage0].mean())


def full_range_edges(times, bins, count=CODES):
    """count edges: the measured ones, then continued with the settled bins."""
    times = _finite(times, "edge times")
    bins = _finite(bins, "bins")
    if times.size >= count:
        return times[:count].copy()
    edges = list(times)
    position = times.size % 8
    while len(edges) < count:
        edges.append(edges[-1] + bins[(position - 1) % 8])
        position = (position + 1) % 8
    return np.asarray(edges)


def with_offsets(edges, offsets):
    """Edges moved by each owning comparator's time offset (offsets indexed by comparator)."""
    offsets = _finite(offsets, "offsets")
    if offsets.shape != (8,):
        raise ModelError("eight comparator offsets needed")
    owners = np.array([ORDER[j % 8] for j in range(len(edges))])
    return np.asarray(edges) + offsets[owners]


# Jitter

def window_jitter(frequency, current_psd, window, current, repeats=1, spacing=0.0):
    """Timing error in s of a node charged by current, while a noise current acts in repeats
    windows of window s, spacing s apart.

    The charge error is the noise current integrated over the windows, so its variance is the
    one-sided current PSD (A^2/Hz) weighted by |sin(pi f w) / (pi f)|^2 and, for the train of
    windows, by |sin(n pi f s) / sin(pi f s)|^2. White noise S gives sqrt(n S w / 2) / current,
    and noise slower than the train adds in amplitude, n times one window. The PSD is taken
    as zero below its first frequency.
    """
    frequency = _finite(frequency, "frequency")
    psd = _finite(current_psd, "current PSD")
    if frequency.shape != psd.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must increase and match the PSD")
    if np.any(psd <= 0) or frequency[0] <= 0 or not window > 0 or not current > 0:
        raise ModelError("frequencies, PSD, window and current must be positive")
    if repeats < 1 or (repeats > 1 and not spacing >= window):
        raise ModelError("windows must not overlap")

    # fine steps up to FINE_END, the analysis's own points above, where a lobe pattern too fine
    # for them counts at its mean (sin^2 at 1/2, the train at n)
    longest = max(window, spacing if repeats > 1 else 0.0)
    step = 1.0 / (8 * longest * repeats)
    fine = np.arange(frequency[0], min(FINE_END, frequency[-1]), step)
    grid = np.unique(np.concatenate([fine, frequency]))
    log_psd = np.interp(np.log(grid), np.log(frequency), np.log(psd))
    gap = np.gradient(grid)
    coarse = grid >= FINE_END
    lobe = np.sin(np.pi * grid * window) ** 2
    lobe = np.where(coarse & (1.0 / window < 10 * gap), 0.5, lobe)
    weight = lobe / (np.pi * grid) ** 2
    if repeats > 1:
        x = np.pi * grid * spacing
        with np.errstate(divide="ignore", invalid="ignore"):
            comb = np.where(np.abs(np.sin(x)) < 1e-9, repeats ** 2,
                            np.sin(repeats * x) ** 2 / np.sin(x) ** 2)
        weight *= np.where(coarse, repeats, comb)
    charge = np.trapezoid(np.exp(log_psd) * weight, grid)
    return math.sqrt(charge) / current


def conversion_jitter(frequency, stage_psd, bias_psd, current, lsb, codes=CODES):
    """Ring timing error at the end of a full-range conversion, in s.

    Each of the four stages switches in codes / 4 windows of one bin, half a period apart,
    with its own devices' noise (stage_psd). The bias lines' noise (bias_psd) moves every
    stage at once, so it acts over the whole conversion as one window.
    """
    periods = codes // 8
    stages = [window_jitter(frequency, stage_psd, lsb, current, repeats=2 * periods,
                            spacing=4 * lsb)] * 4
    bias = window_jitter(frequency, bias_psd, codes * lsb, current)
    return math.sqrt(sum(sigma ** 2 for sigma in stages) + bias ** 2)


# Code density

def convert(hits, edges_by_chop, chops, stage_sigma, lsb, rng):
    """Codes of hits (times after en); chops picks each hit's edge set.

    The ring's timing error at time t has variance stage_sigma^2 t / lsb, so a hit sees the
    ring at t less a draw of that spread.
    """
    hits = np.asarray(hits, dtype=float)
    codes = np.empty(hits.size, dtype=int)
    spread = stage_sigma * np.sqrt(np.clip(hits, 0, None) / lsb)
    seen = hits - spread * rng.standard_normal(hits.size)
    for chop, edges in edges_by_chop.items():
        mask = chops == chop
        codes[mask] = np.searchsorted(edges, seen[mask], side="right")
    return codes


def code_density(edges_by_chop, stage_sigma, hits_per_code=HITS_PER_CODE, seed=SEED):
    """Counts of codes 0 to CODES from hits spread uniformly over the range, chop alternating."""
    low = min(edges[0] for edges in edges_by_chop.values())
    high = max(edges[-1] for edges in edges_by_chop.values())
    lsb = (high - low) / (CODES - 1)
    rng = np.random.default_rng(seed)
    total = hits_per_code * (CODES + 2)
    hits = rng.uniform(low - lsb, high + lsb, total)
    chops = np.arange(total) % 2
    codes = convert(hits, edges_by_chop, chops, stage_sigma, lsb, rng)
    return np.bincount(codes, minlength=CODES + 1)


def dnl_inl(counts, first=1, last=CODES):
    """DNL and INL in LSB of the codes first to last - 1 from their hit counts.

    The mean count of those codes is one LSB. INL at a code is the sum of the DNL of the
    codes below it (its lower edge against the end-point line), so it starts and ends at 0.
    """
    counts = _finite(counts, "counts")
    if counts.ndim != 1 or not 0 <= first < last <= counts.size or last - first < 2:
        raise ModelError("counts must be one row holding codes first to last")
    inner = counts[first:last]
    if np.any(inner < 0) or inner.sum() <= 0:
        raise ModelError("counts must be non-negative with some hits")
    dnl = inner / inner.mean() - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)[:-1]])
    return dnl, inl


def worst(values):
    """Largest magnitude."""
    values = _finite(values, "values")
    return float(np.max(np.abs(values)))


# Ranging histogram

def ranging_histogram(edges_by_chop, stage_sigma, target, pulse_sigma, signal=20000,
                      ambient=20000, seed=SEED):
    """Counts of codes 0 to CODES for returns at target s after en, with a Gaussian spread of
    pulse_sigma, over uniform ambient counts, chop alternating."""
    rng = np.random.default_rng(seed)
    low, high = end_points(edges_by_chop)
    lsb = (high - low) / (CODES - 1)
    hits = np.concatenate([target + pulse_sigma * rng.standard_normal(signal),
                           rng.uniform(low - lsb, high + lsb, ambient)])
    chops = np.arange(hits.size) % 2
    codes = convert(hits, edges_by_chop, chops, stage_sigma, lsb, rng)
    return np.bincount(codes, minlength=CODES + 1).astype(float)


def end_points(edges_by_chop):
    """First and last of the mean edges."""
    mean_edges = np.mean([edges for edges in edges_by_chop.values()], axis=0)
    return mean_edges[0], mean_edges[-1]


def peak_window(centre):
    """Codes of the centroid window about centre, cut to codes 1 to CODES - 1."""
    return np.arange(max(centre - PEAK_HALF_WINDOW, 1), min(centre + PEAK_HALF_WINDOW + 1, CODES))


def peak_time(counts, low, high, whole=False):
    """Time of a histogram's peak on the end-point line from low to high.

    The peak is the centroid of the 17 codes about the fullest code, taken again about the
    first centroid, with the median count removed as background. With whole, a window cut by
    either end of the range fails.
    """
    counts = _finite(counts, "counts")
    if counts.size != CODES + 1:
        raise ModelError(f"a histogram has {CODES + 1} codes, got {counts.size}")
    lsb = (high - low) / (CODES - 1)
    background = np.median(counts[1:CODES])
    centre = int(np.argmax(counts[1:CODES])) + 1
    for _ in range(2):
        window = peak_window(centre)
        if whole and window.size != 2 * PEAK_HALF_WINDOW + 1:
            raise ModelError(f"the centroid window about code {centre} is cut by the range end")
        weight = np.clip(counts[window] - background, 0, None)
        if weight.sum() <= 0:
            raise ModelError("no peak above the background")
        centroid = float(np.sum(window * weight) / weight.sum())
        centre = int(round(centroid))
    # code c spans edges c - 1 to c, whose middle is low + (c - 0.5) lsb
    return low + (centroid - 0.5) * lsb


def peak_error(edges_by_chop, stage_sigma, target, pulse_sigma, whole=False, **options):
    """Error in s of the histogram peak's time for a return at target s after en."""
    counts = ranging_histogram(edges_by_chop, stage_sigma, target, pulse_sigma, **options)
    return peak_time(counts, *end_points(edges_by_chop), whole=whole) - target


# Ranging targets

def round_trip(distance_m):
    try:
        distance = float(distance_m)
    except (TypeError, ValueError):
        raise ModelError(f"target distance {distance_m!r} is not a number") from None
    if not math.isfinite(distance) or distance <= 0:
        raise ModelError(f"target distance {distance_m!r} must be a positive number of metres")
    return 2 * distance / LIGHT_M_PER_S


def inside_range(distance_m, lsb):
    """Whether a target's whole centroid window lies inside the range.

    A return delay d after the first edge peaks at code d / lsb + 0.5, and the 17 codes about
    that code must all lie in codes 1 to CODES - 1. Code 0 is before the first edge and code
    CODES past the last, and the peak_time window stops short of both.
    """
    if not lsb > 0:
        raise ModelError("the LSB must be positive")
    centre = int(round(round_trip(distance_m) / lsb + 0.5))
    return centre - PEAK_HALF_WINDOW >= 1 and centre + PEAK_HALF_WINDOW <= CODES - 1


def split_targets(distances_m, lsb):
    """Target distances as (inside the range, near its ends), each in the given order."""
    inside = [distance for distance in distances_m if inside_range(distance, lsb)]
    ends = [distance for distance in distances_m if not inside_range(distance, lsb)]
    if not inside:
        raise ModelError(f"no target of {list(distances_m)} m lies inside the range")
    return inside, ends


def target_name(distance_m):
    """Figure name of a target's peak error, 0.3 m giving peak_error_0p3m_ps."""
    round_trip(distance_m)
    text = f"{float(distance_m):g}"
    if "e" in text:
        raise ModelError(f"target distance {distance_m!r} has no short decimal name")
    return f"peak_error_{text.replace('.', 'p')}m_ps"


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = _finite(values, "values")
    return float(values[np.argmax(np.abs(values))])
