# ----------------------------------------------------------------------
# measure.py    figures computed from bench waveforms
# ----------------------------------------------------------------------
"""Figures from the files that a deck wrote in $SIGNOFF_DIR (python3 benches/measure.py BENCH)."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- converter constants

BITS = 3
CODES = 1 << BITS
LSB_AT_3V3 = 0.050
SAMPLE_PERIOD = 0.5e-9
RECORD = 64
CYCLES = 31
SETTLE = 2e-9

# The code shown on D_EVEN after a LANE_CLK rising edge was sampled on the clock
# falling edge LATENCY_PERIODS sample periods earlier (within half a period).
# D_ODD holds the sample after it. The count follows from the encoder's
# registers and the analog delays to the lane clock edge.
LATENCY_PERIODS = 5
APERTURE_WINDOW = 50e-12
APERTURE_STEP = 0.5e-12


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- input files

def read_table(path, columns=None, falling=False):
    """Numeric columns written by ngspice's wrdata, with or without a header line.

    Repeated scale columns (wrdata without wr_singlescale) are dropped. Returns
    an array with one column for each vector, the scale first. The scale must
    rise strictly, or fall strictly where falling is set (a downward sweep).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines()):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if number == 0 and rows == []:
                continue
            raise MeasureError(f"{path}: line {number + 1} is not numeric: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path}: rows have different widths {sorted(widths)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if table.shape[1] >= 4 and table.shape[1] % 2 == 0 and np.array_equal(table[:, 0], table[:, 2]):
        table = np.column_stack([table[:, 0]] + [table[:, k] for k in range(1, table.shape[1], 2)])
    if columns is not None and table.shape[1] != columns:
        raise MeasureError(f"{path} has {table.shape[1]} columns, {columns} expected")
    steps = -np.diff(table[:, 0]) if falling else np.diff(table[:, 0])
    if np.any(steps <= 0):
        raise MeasureError(f"{path}: the scale does not {'fall' if falling else 'rise'} strictly")
    return table


# ---------------------------------------------------------------- edges

def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in the given direction."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index], value[index + 1]
    return time[index] + (level - first) / (second - first) * (time[index + 1] - time[index])


# ---------------------------------------------------------------- quantizer and ENOB

def lsb(vcc):
    return LSB_AT_3V3 * vcc / 3.3


def ideal_codes(vid, step):
    """Mid-rise 3-bit quantizer with thresholds at (k - 3) LSB, k = 0..6."""
    return np.clip(np.floor(np.asarray(vid) / step) + CODES // 2, 0, CODES - 1).astype(int)


def gray_to_binary(gray):
    gray = np.asarray(gray, dtype=int)
    binary = gray.copy()
    shift = gray >> 1
    while np.any(shift):
        binary ^= shift
        shift >>= 1
    return binary


def enob(codes, cycles=CYCLES):
    """ENOB of a coherent record: a sine of known frequency, with free amplitude,
    phase and offset, is fitted, and everything else counts as noise and distortion."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8:
        raise MeasureError(f"an ENOB needs a record, got {count} codes")
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not a coherent prime record")
    phase = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residual = codes - basis @ fit
    signal = (fit[0] ** 2 + fit[1] ** 2) / 2
    noise = np.mean(residual ** 2)
    if signal <= 0:
        raise MeasureError("the record holds no sine")
    if noise <= 0:
        raise MeasureError("the record fits a sine exactly, so its ENOB is not defined")
    return (10 * np.log10(signal / noise) - 1.76) / 6.02


# ---------------------------------------------------------------- code alignment

def lane_codes(time, lane_clock, even_bits, odd_bits, vdd):
    """Codes read from both lanes half a lane cycle after each LANE_CLK rising edge.

    even_bits and odd_bits are lists of three waveforms, Gray bit 0 first.
    Returns the edge times and the two code arrays."""
    edges = crossings(time, lane_clock, vdd / 2, rising=True)
    if len(edges) < 2:
        raise MeasureError("LANE_CLK has fewer than two rising edges")
    period = np.median(np.diff(edges))
    edges = edges[edges + period / 2 < time[-1]]

    def read(bits):
        gray = np.zeros(len(edges), dtype=int)
        for weight, wave in enumerate(bits):
            level = np.interp(edges + period / 2, time, wave)
            if np.any(np.abs(level - vdd / 2) < 0.3 * vdd):
                raise MeasureError("an output bit is between levels when it is read")
            gray |= (level > vdd / 2).astype(int) << weight
        return gray_to_binary(gray)

    return edges, read(even_bits), read(odd_bits)


def assign_samples(lane_edges, sample_edges, period=SAMPLE_PERIOD, latency=LATENCY_PERIODS):
    """Index of the sample shown on D_EVEN at each lane edge, by the fixed latency."""
    index = []
    for edge in lane_edges:
        target = edge - latency * period
        nearest = int(np.argmin(np.abs(sample_edges - target)))
        if abs(sample_edges[nearest] - target) > period / 2:
            index.append(-1)
        else:
            index.append(nearest)
    return np.array(index)


def record(lane_edges, even, odd, sample_edges, start_time, count=RECORD):
    """The first count consecutive samples taken at or after start_time, in order,
    as (sample index, code)."""
    index = assign_samples(lane_edges, sample_edges)
    codes = {}
    for position, sample in enumerate(index):
        if sample < 0:
            continue
        for offset, code in ((0, even[position]), (1, odd[position])):
            if sample + offset < len(sample_edges):
                codes[sample + offset] = int(code)
    wanted = [k for k in sorted(codes) if sample_edges[k] >= start_time]
    if not wanted:
        raise MeasureError("no code was read after the settling time")
    first = wanted[0]
    run = [k for k in range(first, first + count) if k in codes]
    return np.array(run), np.array([codes[k] for k in run])


def code_errors(samples, codes, sample_edges, time, vid, step, window=APERTURE_WINDOW, resolution=APERTURE_STEP):
    """Code errors against an ideal quantizer of the pin voltage at each sampling
    instant. Only the aperture delay, within the window, is chosen here, as the
    one with the least summed error (then the smallest delay)."""
    best = None
    for delay in np.arange(-window, window + resolution / 2, resolution):
        ideal = ideal_codes(np.interp(sample_edges[samples] + delay, time, vid), step)
        error = codes - ideal
        key = (int(np.sum(np.abs(error))), abs(delay))
        if best is None or key < best[0]:
            best = (key, delay, error)
    return best[1], best[2]


def capture_margin(time, clocks, bits, vdd):
    """Least time between a lane register's clock rising edge and the nearest
    transition of any raw bit, before or after it."""
    transitions = []
    for wave in bits:
        transitions += list(crossings(time, wave, vdd / 2, True)) + list(crossings(time, wave, vdd / 2, False))
    transitions = np.sort(np.array(transitions))
    margin = None
    for clock in clocks:
        for edge in crossings(time, clock, vdd / 2, True):
            if len(transitions) == 0:
                raise MeasureError("no raw bit ever changes")
            distance = np.min(np.abs(transitions - edge))
            margin = distance if margin is None else min(margin, distance)
    if margin is None:
        raise MeasureError("no lane clock edge was found")
    return margin


def delays_after(edges, moments):
    """Time from the latest edge at or before each moment, for the moments
    between the first and the last edge."""
    edges = np.sort(np.asarray(edges))
    moments = np.asarray(moments)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    inside = moments[(moments >= edges[0]) & (moments < edges[-1])]
    return inside - edges[np.searchsorted(edges, inside, side="right") - 1]


def data_window(time, clock, bits, vdd):
    """Earliest and latest raw bit transition after the lane clock rising edge
    that precedes it."""
    edges = crossings(time, clock, vdd / 2, True)
    moments = []
    for wave in bits:
        moments += list(crossings(time, wave, vdd / 2, True)) + list(crossings(time, wave, vdd / 2, False))
    delays = delays_after(edges, moments)
    if len(delays) == 0:
        raise MeasureError("no raw bit changes between lane clock edges")
    return float(np.min(delays)), float(np.max(delays))


def transition_time(time, wave, vdd):
    """Longest 20 to 80% transition of a waveform, rising or falling. A pulse
    that turns back before the far level is no transition."""
    longest = None
    for rising in (True, False):
        low = crossings(time, wave, 0.2 * vdd, rising)
        high = crossings(time, wave, 0.8 * vdd, rising)
        starts, ends = (low, high) if rising else (high, low)
        for start in starts:
            later_ends = ends[ends > start]
            later_starts = starts[starts > start]
            if len(later_ends) == 0 or (len(later_starts) and later_starts[0] < later_ends[0]):
                continue
            span = later_ends[0] - start
            longest = span if longest is None else max(longest, span)
    if longest is None:
        raise MeasureError("no complete transition")
    return float(longest)


# ---------------------------------------------------------------- thresholds

def dc_thresholds(vid, outputs):
    """The input where each comparator's output crosses zero, rising with vid."""
    found = []
    for number, output in enumerate(outputs):
        up = crossings(vid, output, 0.0, rising=True)
        down = crossings(vid, output, 0.0, rising=False)
        if len(up) + len(down) != 1:
            raise MeasureError(f"comparator {number} crosses zero {len(up) + len(down)} times in the sweep")
        if len(down):
            raise MeasureError(f"comparator {number} falls as the input rises, so its polarity is inverted")
        found.append(up[0])
    return np.array(found)


# Source half difference at either end of the threshold sweep, and how far
# the two halves may differ at their common first point
SWEEP_END = 0.2
MEET_TOLERANCE = 1e-3


def sweep_halves(table, end=SWEEP_END, zero=1e-9):
    """The two halves of a threshold sweep that runs its source up from zero
    to +end, back through zero and on to -end.

    The table holds the sweep's own scale, then the source half difference,
    vid and the outputs. Returns each half as joined_halves takes it, the
    source first: the rising part up to its peak, and the falling part from
    its return to zero."""
    source = table[:, 1]
    if abs(source[0]) > zero:
        raise MeasureError(f"the sweep starts at {source[0]:g} V, not at zero")
    peak = int(np.argmax(source))
    if np.any(np.diff(source[:peak + 1]) <= 0) or np.any(np.diff(source[peak:]) >= 0):
        raise MeasureError("the source does not rise to one peak and then fall")
    back = [k for k in range(peak, len(source)) if abs(source[k]) <= zero]
    if not back:
        raise MeasureError("the source does not return to zero after its peak")
    upper, lower = table[:peak + 1, 1:].copy(), table[back[0]:, 1:].copy()
    upper[0, 0] = lower[0, 0] = 0.0
    return upper, lower


def joined_halves(upper, lower, end=SWEEP_END, tolerance=MEET_TOLERANCE):
    """One table rising in vid from the two halves of the threshold sweep.

    Each half runs from a balanced source (scale 0) outward to +end or -end,
    with the scale, vid and the outputs as columns. Both must reach their
    end, and their first rows, solved apart or reached again on the way back
    from full scale, must agree."""
    for name, half, sign in (("upper", upper, 1), ("lower", lower, -1)):
        if len(half) < 2:
            raise MeasureError(f"the {name} half of the sweep holds fewer than two points")
        if half[0, 0] != 0:
            raise MeasureError(f"the {name} half of the sweep starts at {half[0, 0]:g} V, not at zero")
        if abs(half[-1, 0] - sign * end) > 1e-6:
            raise MeasureError(f"the {name} half of the sweep stops at {half[-1, 0]:g} V, not at {sign * end:g} V")
    if upper.shape[1] != lower.shape[1]:
        raise MeasureError("the two halves of the sweep have different columns")
    gap = float(np.max(np.abs(upper[0, 1:] - lower[0, 1:])))
    if gap > tolerance:
        raise MeasureError(f"the two halves of the sweep differ by {gap * 1e3:.2f} mV at zero")
    table = np.vstack([lower[:0:-1], upper])
    if np.any(np.diff(table[:, 1]) <= 0):
        raise MeasureError("vid does not rise through the joined sweep")
    return table


def threshold_fit(thresholds):
    """Least-squares line through the thresholds against their index.

    Returns the offset, the step (the fitted LSB) and each threshold's error in
    fitted LSB. The step must be positive: a converter whose thresholds fall with
    the index is inverted."""
    thresholds = np.asarray(thresholds, dtype=float)
    if len(thresholds) != CODES - 1:
        raise MeasureError(f"{len(thresholds)} thresholds, {CODES - 1} expected")
    index = np.arange(len(thresholds)) - (len(thresholds) - 1) / 2
    step, offset = np.polyfit(index, thresholds, 1)
    if step <= 0:
        raise MeasureError(f"the fitted threshold step is {step * 1e3:.2f} mV, not positive")
    return offset, step, (thresholds - (offset + step * index)) / step


# ---------------------------------------------------------------- HD3

def hd3_dbc(time, value, frequency):
    """Third harmonic against the fundamental, over the whole periods in the record."""
    period = 1 / frequency
    span = time[-1] - time[0]
    periods = int(np.floor(span / period + 1e-6))
    if periods < 2:
        raise MeasureError("an HD3 needs at least two periods")
    count = 64 * periods * 8
    grid = time[0] + np.arange(count) * (periods * period / count)
    wave = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(wave - np.mean(wave))) / count
    fundamental, third = spectrum[periods], spectrum[3 * periods]
    if fundamental <= 0:
        raise MeasureError("the record has no fundamental")
    if third <= 0:
        return -300.0
    return 20 * np.log10(third / fundamental)


# ---------------------------------------------------------------- regeneration

def t90(time, clock, output, after=0.0, opposite=False):
    """Time from the first falling clock crossing after `after` to the output
    reaching 90% of its settled value, which is its value at the end of the file.

    The last tenth of the time after the edge must stay within 2% of that value.
    With opposite set, the output must still hold the other decision at the edge."""
    falls = crossings(time, clock, 0.0, rising=False)
    falls = falls[falls >= after]
    if len(falls) == 0:
        raise MeasureError("no falling clock edge in the window")
    edge = falls[0]
    settled = output[-1]
    if abs(settled) < 1e-3:
        raise MeasureError("the output settled at zero, so the latch made no decision")
    tail = output[time >= time[-1] - 0.1 * (time[-1] - edge)]
    if np.max(np.abs(tail - settled)) > 0.02 * abs(settled):
        raise MeasureError("the output is still moving at the end of the file")
    if opposite:
        start = np.interp(edge, time, output)
        if np.sign(start) == np.sign(settled) or abs(start) < 0.5 * abs(settled):
            raise MeasureError("the output did not hold the opposite decision at the clock edge")
    target = 0.9 * settled
    beyond = np.abs(output) >= abs(target)
    same_sign = np.sign(output) == np.sign(settled)
    reached = np.nonzero(beyond & same_sign & (time >= edge))[0]
    if len(reached) == 0:
        raise MeasureError("the output never reached 90% of its settled value")
    at = reached[0]
    if at == 0:
        return 0.0
    before = at - 1
    crossing = time[before] + (target - output[before]) / (output[at] - output[before]) * (time[at] - time[before])
    return max(crossing, edge) - edge


# ---------------------------------------------------------------- loop stability

def phase_margin(frequency, loop):
    """Phase margin of a return ratio T (closed loop A / (1 + T)): 180 degrees
    plus the phase of T where |T| falls through 1, the least over every such
    crossing in the sweep.

    Where |T| stays at or under 1 over the whole sweep, the Nyquist curve never
    leaves the unit circle, so no added phase lag can bring it to -1: the loop
    has no gain crossover and the margin is given as 180 degrees, the value for
    a crossover at zero phase."""
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(loop) or not np.all(np.isfinite(loop)):
        raise MeasureError("the return ratio is missing or not finite")
    if loop.real[0] <= 0:
        raise MeasureError("the return ratio is not positive at low frequency, so the loop is not negative feedback")
    magnitude = np.abs(loop)
    if np.all(magnitude <= 1):
        return 180.0
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falling) == 0:
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    phase = np.unwrap(np.angle(loop))
    margins = []
    for at in falling:
        share = np.log(magnitude[at]) / (np.log(magnitude[at]) - np.log(magnitude[at + 1]))
        crossing = phase[at] + share * (phase[at + 1] - phase[at])
        margins.append(180 + np.degrees(crossing))
    return min(margins)


# ---------------------------------------------------------------- overload

# Slice 0 crosses its threshold falling after the positive peak (328 mV past
# it at -1 dBFS) and rising after the negative peak (28 mV past it). The
# first crossings after the start are left out, while the clamp's servo and
# the masters settle.
OVERLOAD_SLICES = 7
OVERLOAD_SETTLE = 1.5e-9


def summing_swing(nodes):
    """Largest excursion of a summing node from its slice's balance level,
    and the slice. nodes holds one (suma, sumb) pair of waveforms a slice.
    The balance level is the mean common mode (suma + sumb) / 2 of that
    slice over the record, which is each node's level at balance and stays
    nearly constant in overload, whatever the duty of the overload."""
    worst = None
    for number, (first, second) in enumerate(nodes):
        balance = float(np.mean((np.asarray(first) + np.asarray(second)) / 2))
        excursion = float(max(np.max(np.abs(first - balance)), np.max(np.abs(second - balance))))
        if worst is None or excursion > worst[0]:
            worst = (excursion, number)
    if worst is None:
        raise MeasureError("no summing node was given")
    return worst


def crossing_delays(time, source, output, rising, after=0.0):
    """Delay from each crossing of zero by source in the given direction, at
    or after `after`, to the next crossing of output in the same direction.
    The output must cross before the source crosses zero again."""
    ins = crossings(time, source, 0.0, rising)
    ins = ins[ins >= after]
    every = np.sort(np.concatenate([crossings(time, source, 0.0, True), crossings(time, source, 0.0, False)]))
    outs = crossings(time, output, 0.0, rising)
    delays = []
    for moment in ins:
        later = outs[outs > moment]
        if len(later) == 0:
            if moment < time[-1] - 0.2e-9:
                raise MeasureError(f"the output never follows the crossing at {moment * 1e12:.1f} ps")
            continue
        following = every[every > moment]
        if len(following) and later[0] > following[0]:
            raise MeasureError(f"the output misses the crossing at {moment * 1e12:.1f} ps")
        delays.append(later[0] - moment)
    if not delays:
        raise MeasureError("no complete crossing after the settling time")
    return np.array(delays)


def overload_delays(time, source_outer, output_outer, source_centre, output_centre, after=OVERLOAD_SETTLE):
    """Mean crossing delays: the outer slice after its deep overdrive (falling)
    and after its shallow one (rising), and the centre slice in each direction."""
    return {
        "deep": float(np.mean(crossing_delays(time, source_outer, output_outer, False, after))),
        "shallow": float(np.mean(crossing_delays(time, source_outer, output_outer, True, after))),
        "centre_rise": float(np.mean(crossing_delays(time, source_centre, output_centre, True, after))),
        "centre_fall": float(np.mean(crossing_delays(time, source_centre, output_centre, False, after))),
    }


# ---------------------------------------------------------------- netlist and stress

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s\$\s|;", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def npn_terminals(texts, top=""):
    """(instance path, collector, base, emitter) of every npn13G2 in the flat
    circuit, with node names as ngspice gives them."""
    subcircuits, body, inside, control = {}, [], None, False
    for text in texts:
        for line in _logical_lines(text):
            words = line.split()
            head = words[0].lower()
            control = head == ".control" or control and head != ".endc"
            if control or head == ".endc":
                continue
            if head == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                inside = (words[1].lower(), ports, [])
            elif head == ".ends" and inside:
                subcircuits.setdefault(inside[0], inside)
                inside = None
            elif head.startswith("."):
                continue
            elif inside:
                inside[2].append(words)
            else:
                body.append(words)
    found = []

    def walk(elements, path, mapping):
        for words in elements:
            name = words[0].lower()
            if name[0] != "x":
                continue
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            model = nodes[-1]
            nodes = nodes[:-1]
            here = f"{path}{name}"
            resolved = [mapping.get(node, node if node in ("0", "gnd") else f"{path}{node}") for node in nodes]
            if model == "npn13g2":
                found.append((here, resolved[0], resolved[1], resolved[2]))
            elif model in subcircuits:
                _, ports, inner = subcircuits[model]
                if len(ports) != len(resolved):
                    raise MeasureError(f"{here} has {len(resolved)} nodes, {model} takes {len(ports)}")
                walk(inner, here + ".", dict(zip(ports, resolved)))

    walk(body, top, {})
    return found


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1], re.M)[:variables]
    if len(names) != variables or "complex" in header.lower().split("flags:")[-1].split("\n")[0]:
        raise MeasureError(f"{path}: unexpected header")
    values = np.frombuffer(data[marker + 8:marker + 8 + 8 * variables * points], dtype="<f8")
    if values.size != variables * points:
        raise MeasureError(f"{path} is cut short")
    values = values.reshape(points, variables)
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def _node_voltage(vectors, node):
    if node in ("0", "gnd"):
        return 0.0
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise MeasureError(f"node {node} was not saved")


def _worst(terminals, vectors, voltage):
    worst = None
    for terminal in terminals:
        peak = float(np.max(voltage(terminal)))
        if worst is None or peak > worst[0]:
            worst = (peak, terminal[0])
    if worst is None:
        raise MeasureError("no npn13G2 was found in the netlist")
    return worst


def vce_max(terminals, vectors):
    """Largest collector-emitter voltage of the listed transistors, and where."""
    return _worst(terminals, vectors,
                  lambda t: _node_voltage(vectors, t[1]) - _node_voltage(vectors, t[3]))


# Bases on a bias line (VBQ, VBS) belong to current sinks, and the bias block
# carries neither signal nor clock.
BIAS_LINE = re.compile(r"(^|\.)vb[a-z]*$")


def switching(terminals):
    """The transistors that switch or carry signal or clock."""
    return [t for t in terminals if not BIAS_LINE.search(t[2]) and ".xbias." not in f".{t[0]}"]


def sinks(terminals):
    """Current sinks: bases on a bias line, outside the bias block."""
    return [t for t in terminals if BIAS_LINE.search(t[2]) and ".xbias." not in f".{t[0]}"]


# Vbe above which an npn13G2 counts as conducting: 0.1 uA a unit at 85 C,
# so a device under it is off whatever its Vce.
VBE_ON = 0.5


def vce_max_on(terminals, vectors, vbe_on=VBE_ON):
    """Largest collector-emitter voltage of the listed transistors at the time
    points where each conducts (Vbe of at least vbe_on), and where. None when
    none of them ever conducts."""
    worst = None
    for terminal in terminals:
        collector, base, emitter = (_node_voltage(vectors, node) for node in terminal[1:])
        vce, vbe = np.broadcast_arrays(np.asarray(collector - emitter, dtype=float),
                                       np.asarray(base - emitter, dtype=float))
        on = vbe >= vbe_on
        if np.any(on):
            peak = float(np.max(vce[on]))
            if worst is None or peak > worst[0]:
                worst = (peak, terminal[0])
    if not terminals:
        raise MeasureError("no npn13G2 was found in the netlist")
    return worst


def vce_min(terminals, vectors):
    """Least collector-emitter voltage of the listed transistors, and where."""
    peak, name = _worst(terminals, vectors,
                        lambda t: _node_voltage(vectors, t[3]) - _node_voltage(vectors, t[1]))
    return -peak, name


def vbc_max(terminals, vectors):
    """Largest forward base-collector voltage of the listed transistors, and where."""
    return _worst(terminals, vectors,
                  lambda t: _node_voltage(vectors, t[2]) - _node_voltage(vectors, t[1]))


# ---------------------------------------------------------------- bench posts

def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _corner_number(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def stepping(text):
    """Number of times the operating point fell back to gmin or source stepping."""
    return len(re.findall(r"^.*starting .*(?:gmin|source) stepping", text, re.I | re.M))


def _time(vectors, at):
    time = vectors.get("time")
    if time is None or len(time) < 2:
        raise MeasureError("the record has no time scale")
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at * 1e9:g} ns lies outside the record")
    return time


def least_split(vectors, pairs, at):
    """Least |P - N| at time `at` over the listed node pairs, and the pair,
    to show that every latch holds a decision of its own."""
    time = _time(vectors, at)
    worst = None
    for positive, negative in pairs:
        difference = _node_voltage(vectors, positive) - _node_voltage(vectors, negative)
        split = abs(float(np.interp(at, time, difference)))
        if worst is None or split < worst[0]:
            worst = (split, positive)
    if worst is None:
        raise MeasureError("no latch output pair was given")
    return worst


def vbe_min(terminals, vectors):
    """Least base-emitter voltage of the listed transistors at the first time
    point of a transient, which holds its operating point, and where."""
    if _time(vectors, 0.0)[0] != 0:
        raise MeasureError("the record does not start at the operating point")
    worst = None
    for name, _, base, emitter in terminals:
        vbe = float(np.atleast_1d(_node_voltage(vectors, base) - _node_voltage(vectors, emitter))[0])
        if worst is None or vbe < worst[0]:
            worst = (vbe, name)
    if worst is None:
        raise MeasureError("no npn13G2 was found in the netlist")
    return worst


def _run_log(folder):
    path = folder / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def _cpu_seconds(log):
    text = Path(log).read_text(errors="replace") if Path(log).is_file() else ""
    found = re.findall(r"Total (?:CPU|analysis) time \(seconds\) = (\S+)", text)
    if not found:
        raise MeasureError(f"{log} states no CPU time")
    return float(found[-1])


# Slave outputs of the seven latches and the divider's slave in the converter
SLAVE_OUTPUTS = [(f"xdut.b{k}p", f"xdut.b{k}n") for k in range(7)] + [("xdut.xfront.xclk.bp", "xdut.xfront.xclk.bn")]

# The split is read once the .ic lines have let go of the slaves and before
# the first falling clock edge (0.25 ns), which they must hold on their own.
SPLIT_TIME = 0.2e-9


def post_convert(folder):
    vcc, vdd = _corner_number("vdd"), _corner_number("vdd_logic")
    table = read_table(folder / "convert.txt", 18)
    time, vid, clock, lane = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    even, odd, raw, lane_clocks = table[:, 4:7].T, table[:, 7:10].T, table[:, 10:17].T, table[:, 17:18].T
    sample_edges = crossings(time, clock, 0.0, rising=False)
    edges, even_codes, odd_codes = lane_codes(time, lane, list(even), list(odd), vdd)
    samples, codes = record(edges, even_codes, odd_codes, sample_edges, SETTLE)
    print(f"codes = {len(samples)}")
    print("record: " + " ".join(str(code) for code in codes))
    if len(samples) < RECORD:
        raise MeasureError(f"only {len(samples)} of {RECORD} codes were read")
    delay, error = code_errors(samples, codes, sample_edges, time, vid, lsb(vcc))
    print(f"aperture_ps = {delay * 1e12:.1f}")
    print(f"code_error_max = {int(np.max(np.abs(error)))}")
    print(f"enob = {enob(codes):.3f}")
    margin = capture_margin(time, [lane, lane_clocks[0]], list(raw), vdd)
    print(f"capture_margin_ps = {margin * 1e12:.1f}")
    for name, clock in (("even", lane), ("odd", lane_clocks[0])):
        first, last = data_window(time, clock, list(raw), vdd)
        print(f"raw_after_{name}_min_ps = {first * 1e12:.1f}")
        print(f"raw_after_{name}_max_ps = {last * 1e12:.1f}")
    print(f"raw_transition_max_ps = {max(transition_time(time, wave, vdd) for wave in raw) * 1e12:.1f}")
    odd_delay = delays_after(crossings(time, lane, vdd / 2, True), crossings(time, lane_clocks[0], vdd / 2, True))
    if len(odd_delay) == 0:
        raise MeasureError("no odd lane clock edge falls between even ones")
    print(f"odd_clock_delay_min_ps = {np.min(odd_delay) * 1e12:.1f}")
    print(f"odd_clock_delay_max_ps = {np.max(odd_delay) * 1e12:.1f}")
    vectors = read_raw(folder / "convert.raw")
    terminals = _transistors(folder)
    peak, name = vbc_max(switching(terminals), vectors)
    print(f"vbc_max_v = {peak:.4f}")
    print(f"worst forward Vbc: {name}")
    least, name = vbe_min(terminals, vectors)
    print(f"vbe_min_v = {least:.4f}")
    print(f"least Vbe at the operating point: {name}")
    split, name = least_split(vectors, SLAVE_OUTPUTS, SPLIT_TIME)
    print(f"start_split_mv = {split * 1e3:.1f}")
    print(f"least split at {SPLIT_TIME * 1e9:g} ns: {name}")
    print(f"op_stepping = {stepping(_run_log(folder))}")
    print(f"cpu_s = {_cpu_seconds(folder / 'run.log'):.1f}")


def post_tree(folder):
    table = read_table(folder / "tree_hd3.txt", 2)
    print(f"hd3_dbc = {hd3_dbc(table[:, 0], table[:, 1], 1e9):.2f}")


def post_thresholds(folder):
    table = joined_halves(*sweep_halves(read_table(folder / "thresholds_sweep.txt", 10)))
    vid, outputs = table[:, 1], table[:, 2:].T
    thresholds = dc_thresholds(vid, outputs)
    offset, step, error = threshold_fit(thresholds)
    for number, value in enumerate(thresholds):
        print(f"threshold{number}_mv = {value * 1e3:.3f}")
    print(f"lsb_mv = {step * 1e3:.3f}")
    print(f"offset_mv = {offset * 1e3:.3f}")
    print(f"error_lsb = {np.max(np.abs(error)):.4f}")
    print(f"op_stepping = {stepping(_run_log(folder))}")


def post_regen(folder):
    """Outer and centre slice, each after the opposite decision and timed from
    its own clock on the spine. The row takes the slower of the two."""
    table = read_table(folder / "regen.txt", 5)
    time = table[:, 0]
    outer = t90(time, table[:, 1], table[:, 2], opposite=True)
    centre = t90(time, table[:, 3], table[:, 4], opposite=True)
    print(f"t90_outer_ps = {outer * 1e12:.1f}")
    print(f"t90_centre_ps = {centre * 1e12:.1f}")
    print(f"t90_ps = {max(outer, centre) * 1e12:.1f}")


def post_preamp(folder):
    table = read_table(folder / "preamp_loop.txt", 3)
    print(f"pm_deg = {phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]):.1f}")
    table = read_table(folder / "preamp_servo.txt", 3)
    print(f"servo_pm_deg = {phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2]):.1f}")


def post_overload(folder):
    """Columns: time, then for each slice suma, sumb, the preamp input less the
    slice's reference difference, and the master output difference."""
    table = read_table(folder / "overload.txt", 1 + 4 * OVERLOAD_SLICES)
    time = table[:, 0]
    slices = [table[:, 1 + 4 * k:5 + 4 * k].T for k in range(OVERLOAD_SLICES)]
    window = time >= OVERLOAD_SETTLE
    if np.count_nonzero(window) < 2 or time[-1] - OVERLOAD_SETTLE < 1 / 968.75e6:
        raise MeasureError("the record holds less than one input period after the settling time")
    swing, number = summing_swing([(nodes[0][window], nodes[1][window]) for nodes in slices])
    print(f"swing_max_v = {swing:.4f}")
    print(f"largest summing-node swing: slice {number}")
    outer, centre = slices[0], slices[3]
    delays = overload_delays(time, outer[2], outer[3], centre[2], centre[3])
    print(f"delay_deep_ps = {delays['deep'] * 1e12:.1f}")
    print(f"delay_shallow_ps = {delays['shallow'] * 1e12:.1f}")
    print(f"delay_centre_rise_ps = {delays['centre_rise'] * 1e12:.1f}")
    print(f"delay_centre_fall_ps = {delays['centre_fall'] * 1e12:.1f}")
    spread = max(delays.values()) - min(delays.values())
    print(f"delay_spread_ps = {spread * 1e12:.1f}")


def _transistors(folder):
    texts = [(folder / name).read_text(errors="replace") for name in ("cells.spice", "run.sp") if (folder / name).is_file()]
    if len(texts) != 2:
        raise MeasureError("the deck or its cells are missing")
    return npn_terminals(texts)


def post_stress(folder):
    terminals = _transistors(folder)
    vectors = read_raw(folder / "stress.raw")
    peak, name = vce_max(terminals, vectors)
    print(f"npn_count = {len(terminals)}")
    print(f"vce_max_v = {peak:.4f}")
    print(f"worst transistor: {name}")
    conducting = vce_max_on(terminals, vectors)
    if conducting is None:
        print("no npn13G2 conducts")
    else:
        print(f"vce_max_on_v = {conducting[0]:.4f}")
        print(f"worst conducting transistor: {conducting[1]}")
    least, name = vce_min(sinks(terminals), vectors)
    print(f"sink_vce_min_v = {least:.4f}")
    print(f"least sink: {name}")
    peak, name = vbc_max(switching(terminals), vectors)
    print(f"vbc_max_v = {peak:.4f}")
    print(f"worst forward Vbc: {name}")


def save_commands(folder):
    """An ngspice script that saves the terminals of every npn13G2, so that a
    long transient keeps these nodes alone rather than every inner node of
    the kit's devices. Save commands add up, and each line holds 16 nodes,
    because ngspice cuts a command line that a long list expands into."""
    nodes = sorted({node for terminal in _transistors(folder) for node in terminal[1:]} - {"0", "gnd"})
    lines = ["*ng_script"]
    for start in range(0, len(nodes), 16):
        lines.append("save " + " ".join(f"v({node})" for node in nodes[start:start + 16]))
    return "\n".join(lines) + "\n"


POSTS = {"convert": post_convert, "tree": post_tree, "thresholds": post_thresholds,
         "regen": post_regen, "preamp": post_preamp, "stress": post_stress, "overload": post_overload}


def main(argv):
    if len(argv) == 3 and argv[1] == "saves":
        # ngspice's shell command takes > as its own redirection, so the
        # script is written here
        try:
            Path(argv[2], "saves.cmd").write_text(save_commands(Path(argv[2])))
        except MeasureError as error:
            print(f"error: saves: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: measure.py {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    try:
        POSTS[argv[1]](_folder())
    except MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        print(f"Error: {argv[1]} measure failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
