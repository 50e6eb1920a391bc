# ----------------------------------------------------------------------
# model.py    block runs, model parameters and model against transistors
# ----------------------------------------------------------------------
"""python3 benches/model.py bench | build DIR | sweep SIM OUT.md PLOT.png

bench runs in $SIGNOFF_DIR as signoff's model bench. With MODEL_BLOCKS_ONLY=1
it leaves out the transistor converter and prints no enob_delta."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CELLS = ("term", "tree_l1", "slice", "ladder", "bias", "clkbuf", "ecl2cmos")
SOURCES = ("model/hubcat_bench.sv", "model/hubcat_model.sv", "rtl/encoder.sv")

# ---------------------------------------------------------------- block run settings
# Regeneration is timed at the row's overdrive and at a quarter of it.
# Each delay trial ramps the pins from -STEP_LEVEL to +STEP_LEVEL over
# STEP_RAMP, centred at its offset from a falling clock crossing, and back
# at STEP_RETURN, one trial on each edge from the third on. The second
# round splits the first round's bracket into 1 ps steps. The comparator
# lag is timed by the same search from a deeper overload (DEEP_LEVEL up to
# STEP_LEVEL), whose ramp crosses zero later and which starts earlier.

OVERDRIVES = (5e-3, 1.25e-3)
STEP_LEVEL = 0.1
STEP_RAMP = 100e-12
STEP_RETURN = 175e-12
READ_AFTER = 400e-12
FIRST_EDGE = 2
ROUND_ONE = np.arange(-150e-12, 31e-12, 12e-12)
ROUND_TWO_STEP = 1e-12
DEEP_LEVEL = 0.25
DEEP_ROUND_ONE = np.arange(-210e-12, 31e-12, 12e-12)
LAG_LIMITS = (0.1e-12, 400e-12)
HOLD = 250e-12
CLOCK_FIRST = 250e-12


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- decks
# A bench deck is used as it stands: its own cells and supply parameters
# come out, signoff's header and netlist go in, and the includes of blocks
# above the cells (the top level, the encoder wrapper) are pasted in place.

def expand(path, cells=CELLS):
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if found:
            target = (Path(path).parent / found[1]).resolve()
            if target.parent == (ROOT / "spice").resolve() and target.stem in cells:
                continue
            lines += expand(target, cells)
        else:
            lines.append(line)
    return lines


def supply_line(line):
    """True for a .param line that sets only vdd and vdd_logic."""
    words = line.split()
    if not words or words[0].lower() != ".param":
        return False
    names = {word.split("=")[0].lower() for word in words[1:]}
    return bool(names) and names <= {"vdd", "vdd_logic"}


def derive(deck, header, netlist, control, replace=None, root=ROOT):
    """Deck text from an existing bench deck.

    replace maps a regular expression to the lines that take the place of
    every matching line (an empty list drops it). control replaces the
    .control block."""
    lines = expand(deck)
    body, inside, found = [], False, False
    for line in lines[1:]:
        head = line.strip().lower()
        if head.startswith(".control"):
            inside, found = True, True
            body += control
            continue
        if inside:
            inside = not head.startswith(".endc")
            continue
        if supply_line(line):
            continue
        for pattern, new in (replace or {}).items():
            if re.match(pattern, line, re.I):
                body += new
                break
        else:
            body.append(line)
    if not found:
        raise ModelError(f"{deck} has no .control block")
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    return "\n".join(text).replace("$ROOT", str(root)) + "\n"


def control(*lines):
    return [".control", *lines, "rusage time", ".endc"]


def tree_decks(header, netlist):
    deck = ROOT / "benches" / "tree.sp"
    ac = derive(deck, header, netlist, control(
        "ac dec 20 1e8 1e11",
        "let vd = v(xs3.l2p) - v(xs3.l2n)",
        "let re_vd = real(vd)",
        "let im_vd = imag(vd)",
        "set wr_singlescale",
        "wrdata tree_ac.txt re_vd im_vd"))
    # The masters track, and the source half difference is swept.
    sources = {r"^VSP\s": ["VCM   cm 0 {cmsrc}", "VSP   sp cm DC 0"],
               r"^VSN\s": ["ESN   sn cm sp cm -1"]}
    # Weak pulls and nodesets hold every slave on one side, as in the
    # threshold bench: a DC analysis takes no .ic, and balanced slaves make
    # the matrix singular once gmin stepping starts. At fast the sparse
    # solver stayed in true gmin stepping for minutes, where KLU took 35 s.
    holds = [".option klu"] + [f"rpull{k} vcc b{k}p 100k" for k in range(7)]
    holds += [f".nodeset v(b{k}p)={{vdd-0.92}} v(b{k}n)={{vdd-1.34}}" for k in range(7)]
    sources[r"^Xs6\s"] = [line for line in expand(deck) if re.match(r"^Xs6\s", line)] + holds
    masters = " ".join(f"v(xs{k}.xlat_mp) v(xs{k}.xlat_mn)" for k in range(7))
    outputs = " ".join(f"m{k}" for k in range(7))
    differences = ["let vid = v(inp) - v(inn)"] + [f"let m{k} = v(xs{k}.xlat_mp) - v(xs{k}.xlat_mn)" for k in range(7)]
    # Each half of the sweep starts from the balanced input, where the
    # operating point converges at every corner; from a full-scale input
    # it fell into true gmin stepping at fast.
    dc = derive(deck, header, netlist, control(
        f"save v(inp) v(inn) {masters}",
        "set wr_singlescale",
        "dc VSP 0 0.24 2m",
        *differences,
        f"wrdata thresholds_up.txt vid {outputs}",
        "dc VSP 0 -0.24 -2m",
        *differences,
        f"wrdata thresholds_down.txt vid {outputs}"), sources)
    return ac, dc


def read_rows(path, columns):
    """A wrdata table whose scale may fall, as a swept source's does."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        table = np.array([[float(word) for word in line.split()]
                          for line in path.read_text().splitlines() if line.strip()])
    except ValueError:
        raise ModelError(f"{path} holds a line that is not numeric") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ModelError(f"{path} is not a table of {columns} finite columns")
    return table


def termination_ratio(source, pins):
    """INP - INN over the source's half difference, the slope of the sweep:
    exactly 1 with 50 ohm terminations."""
    slope = np.polyfit(np.asarray(source, dtype=float), np.asarray(pins, dtype=float), 1)[0]
    if not 0.5 < slope < 1.5:
        raise ModelError(f"the pins take {slope:.3f} of the source, so the termination is not 50 ohm")
    return slope


def joined_sweep(up, down):
    """One table rising in vid from the two halves of the threshold sweep."""
    up, down = read_rows(up, 9), read_rows(down, 9)
    if up[0, 0] != 0 or down[0, 0] != 0:
        raise ModelError("the threshold sweep halves do not both start at zero")
    table = np.vstack([down[:0:-1], up])
    if np.any(np.diff(table[:, 1]) <= 0):
        raise ModelError("the input difference does not rise through the joined threshold sweep")
    return table


def regen_deck(header, netlist, overdrive, name):
    return derive(ROOT / "benches" / "regen.sp", header, netlist, control(
        "save ckp3 ckn3 out3p out3n xs3.l2p xs3.l2n",
        "tran 1p 2.25n 1.70n 1p",
        "meas tran inp3 find v(xs3.l2p) at=1.74n",
        "meas tran inn3 find v(xs3.l2n) at=1.74n",
        "let overdrive_mv = (inp3 - inn3) * 1e3",
        "echo \"overdrive_mv = $&overdrive_mv\"",
        "linearize",
        "let vclk = v(ckp3) - v(ckn3)",
        "let vout = v(out3p) - v(out3n)",
        "set wr_singlescale",
        f"wrdata {name} vclk vout"),
        {r"^\.param\s+over\s*=": [f".param over={overdrive:.6g}"]})


def trial_source(offsets, level=STEP_LEVEL, ramp=STEP_RAMP, back=STEP_RETURN, first=FIRST_EDGE, depth=None):
    """PWL points (s, V) of the pin difference: -depth, and a ramp to +level
    centred each offset after a falling clock crossing, back at a fixed phase.
    depth is level unless given."""
    depth = level if depth is None else depth
    points = [(0.0, -depth)]
    for number, offset in enumerate(offsets):
        edge = CLOCK_FIRST + (first + number) * measure.SAMPLE_PERIOD
        points += [(edge + offset - ramp / 2, -depth), (edge + offset + ramp / 2, level),
                   (edge + back - ramp / 2, level), (edge + back + ramp / 2, -depth)]
    times = [point[0] for point in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ModelError("trial offsets overlap the return of the input")
    return points


def delay_deck(header, netlist, offsets, depth=STEP_LEVEL):
    points = trial_source(offsets, depth=depth)
    stop = CLOCK_FIRST + (FIRST_EDGE + len(offsets)) * measure.SAMPLE_PERIOD

    def pwl(sign):
        return " ".join(f"{t * 1e12:.3f}p {{cmsrc{sign * v:+.4f}}}" for t, v in points)

    sources = {r"^vsp\s": [f"vsp  sp 0 pwl({pwl(1)})"], r"^vsn\s": [f"vsn  sn 0 pwl({pwl(-1)})"]}
    return derive(ROOT / "benches" / "convert.sp", header, netlist, control(
        "save v(clkp) v(clkn) v(xdut.b3p) v(xdut.b3n) v(inp) v(inn)",
        f"tran 5p {stop * 1e9:.4f}n 0 10p",
        "linearize",
        "let vclk = v(clkp) - v(clkn)",
        "let vbit = v(xdut.b3p) - v(xdut.b3n)",
        "let vid = v(inp) - v(inn)",
        "set wr_singlescale",
        "wrdata delay.txt vclk vbit vid"), sources)


def convert_deck(header, netlist):
    """The convert deck's own control block, less the npn13G2 scan."""
    lines, inside = [], False
    for line in (ROOT / "benches" / "convert.sp").read_text().splitlines():
        head = line.strip().lower()
        inside = inside or head.startswith(".control")
        if inside and not head.startswith(".control") and not head.startswith(".endc"):
            if "saves" in head or head.startswith("write ") or head.startswith("*"):
                continue
            lines.append(line.replace("rusage time", ""))
        inside = inside and not head.startswith(".endc")
    return derive(ROOT / "benches" / "convert.sp", header, netlist, control(*[line for line in lines if line.strip()]))


# ---------------------------------------------------------------- fits

def pole_response(frequency, pole1, pole2=0.0):
    response = 1 / (1 + 1j * frequency / pole1)
    if pole2 > 0:
        response = response / (1 + 1j * frequency / pole2)
    return response


def fit_poles(frequency, response, top=20e9):
    """One or two real poles, by least squares on the complex response
    normalised to its lowest frequency, up to top. Returns (pole1, pole2,
    rms error), with pole2 = 0 where a second pole does not help."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 5 or len(frequency) != len(response) or not np.all(np.isfinite(response)):
        raise ModelError("the tree response is missing or not finite")
    if abs(response[0]) <= 0:
        raise ModelError("the tree passes nothing at low frequency")
    normal = response / abs(response[0])
    if normal.real[0] <= 0:
        raise ModelError("the tree response is inverted")
    used = frequency <= top
    frequency, normal = frequency[used], normal[used]

    def error(pole1, pole2):
        return float(np.sqrt(np.mean(np.abs(pole_response(frequency, pole1, pole2) - normal) ** 2)))

    grid = np.geomspace(1e9, 1e12, 241)
    best = min((error(p, 0.0), p, 0.0) for p in grid)
    for first in grid:
        for second in grid[grid >= first]:
            best = min(best, (error(first, second), first, second))
    # refine around the best grid point
    rms, pole1, pole2 = best
    for span in (1.06, 1.01, 1.002):
        around = np.linspace(1 / span, span, 11)
        seconds = [0.0] if pole2 == 0 else pole2 * around
        for first in pole1 * around:
            for second in seconds:
                if second == 0 or second >= first:
                    best = min(best, (error(first, second), first, second))
        rms, pole1, pole2 = best
    if pole2 > 0 and error(pole1, 0.0) < 1.05 * rms:
        pole2 = 0.0
    return pole1, pole2, rms


def regeneration(t90_pair, overdrive_pair):
    """Regeneration time constant from t90 at two overdrives, with
    t90 = t0 + tau ln(1 / overdrive). Returns tau."""
    (t_a, t_b), (v_a, v_b) = t90_pair, overdrive_pair
    if v_a <= 0 or v_b <= 0 or v_a == v_b:
        raise ModelError(f"overdrives {v_a:.3g} and {v_b:.3g} V cannot give a time constant")
    tau = (t_b - t_a) / math.log(v_a / v_b)
    if tau <= 0:
        raise ModelError("the latch resolved the smaller overdrive no later than the larger one")
    return tau


def window(t90, overdrive, tau, hold=HOLD):
    """Overdrive at the preamp input whose t90 reaches the slave's closing."""
    return overdrive * math.exp(-(hold - t90) / tau)


def flip_offset(offsets, decisions):
    """Ramp offset at which the decision flips, from trials of one round.

    Early ramps are taken (1), late ones are not (0). The estimate counts the
    trials taken, so that a lone disagreeing trial near the flip moves it by
    one spacing at most. Returns the estimate and the bracketing offsets."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if len(offsets) < 2 or len(offsets) != len(decisions):
        raise ModelError("the trials are missing")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    spacing = np.diff(offsets)
    if np.any(spacing <= 0) or np.ptp(spacing) > 1e-3 * spacing[0]:
        raise ModelError("the trial offsets are not evenly spaced")
    if decisions[0] != 1 or decisions[-1] != 0:
        raise ModelError("the trials do not bracket the sampling instant")
    taken = int(np.sum(decisions))
    flip = offsets[0] + (taken - 0.5) * spacing[0]
    return flip, offsets[taken - 1], offsets[taken]


def filtered_ramp(pole1, pole2, level, threshold, ramp=STEP_RAMP, step=1e-12, depth=None, lag=0.0):
    """Time from a ramp's centre to the tree output, and after it the
    comparator lag (s), crossing threshold, the ramp going from -depth to
    +level, on the model's own step update."""
    depth = level if depth is None else depth
    if not -depth < threshold < level:
        raise ModelError("the threshold lies outside the ramp")
    times = np.arange(-ramp, 20 * ramp, step)
    ramp_input = (level - depth) / 2 + np.clip(times / (ramp / 2), -1, 1) * (level + depth) / 2
    taus = [1 / (2 * math.pi * pole) for pole in (pole1, pole2) if pole > 0] + ([lag] if lag > 0 else [])
    output = ramp_input
    for tau in taus:
        decay = math.exp(-step / tau)
        slope = np.diff(output) / step
        result = np.empty_like(output)
        result[0] = output[0]
        for k in range(1, len(output)):
            result[k] = output[k] - slope[k - 1] * tau + (result[k - 1] - output[k - 1] + slope[k - 1] * tau) * decay
        output = result
    above = np.nonzero(output > threshold)[0]
    if len(above) == 0 or above[0] == 0:
        raise ModelError("the filtered ramp never crosses the threshold")
    k = above[0]
    return times[k - 1] + (threshold - output[k - 1]) / (output[k] - output[k - 1]) * step


def comparator_lag(flips, depths, pole1, pole2, threshold, level=STEP_LEVEL, limits=LAG_LIMITS):
    """Time constant of a first-order comparator stage after the tree, from
    the ramp flip offsets of the delay search at two overload depths.

    The decision flips where the lagged ramp crosses the threshold at the
    sampling instant, so flip + filtered_ramp is the same for both depths.
    A first-order stage adds about lag ln((depth + level) / level) to the
    crossing, so the deeper trial flips earlier."""
    (flip_a, flip_b), (depth_a, depth_b) = flips, depths
    if not all(math.isfinite(value) for value in (flip_a, flip_b, depth_a, depth_b)):
        raise ModelError("a flip offset or a depth is not finite")
    if depth_a <= 0 or depth_b <= depth_a:
        raise ModelError(f"depths {depth_a:.3g} and {depth_b:.3g} V are not two rising overloads")

    def excess(lag):
        later = filtered_ramp(pole1, pole2, level, threshold, depth=depth_b, lag=lag)
        earlier = filtered_ramp(pole1, pole2, level, threshold, depth=depth_a, lag=lag)
        return (later - earlier) - (flip_a - flip_b)

    low, high = limits
    if excess(low) > 0:
        raise ModelError(f"the deeper overload flips {(flip_a - flip_b) * 1e12:.1f} ps earlier, "
                         "no more than the tree alone explains")
    if excess(high) < 0:
        raise ModelError(f"the deeper overload flips {(flip_a - flip_b) * 1e12:.1f} ps earlier, "
                         f"more than a {high * 1e12:.0f} ps stage explains")
    for _ in range(40):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return math.sqrt(low * high)


def trial_decisions(time, clock, bit, count, first=FIRST_EDGE, after=READ_AFTER):
    """The centre comparator's decision on each trial edge, read from its
    ECL output after the slave has closed."""
    edges = measure.crossings(time, clock, 0.0, rising=False)
    if len(edges) < first + count:
        raise ModelError(f"{len(edges)} falling clock crossings, {first + count} needed")
    levels = np.interp(edges[first:first + count] + after, time, bit)
    if np.min(np.abs(levels)) < 0.05:
        raise ModelError("the centre comparator's output is between levels when it is read")
    return (levels > 0).astype(int)


def enob_delta(model_enob, transistor_enob):
    for value in (model_enob, transistor_enob):
        if value is None or not math.isfinite(value):
            raise ModelError("an ENOB is missing")
    return abs(model_enob - transistor_enob)


# ---------------------------------------------------------------- converter records

def converter_figures(path, vcc, vdd, count=measure.RECORD, cycles=measure.CYCLES):
    """Codes, ENOB and code error of a convert-format table, as the convert
    bench's post script reads them."""
    table = measure.read_table(path, 18)
    time, vid, clock, lane = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    even, odd = table[:, 4:7].T, table[:, 7:10].T
    sample_edges = measure.crossings(time, clock, 0.0, rising=False)
    edges, even_codes, odd_codes = measure.lane_codes(time, lane, list(even), list(odd), vdd)
    samples, codes = measure.record(edges, even_codes, odd_codes, sample_edges, measure.SETTLE, count)
    if len(samples) < count:
        raise ModelError(f"only {len(samples)} of {count} codes were read from {path}")
    delay, error = measure.code_errors(samples, codes, sample_edges, time, vid, measure.lsb(vcc))
    return {"codes": codes, "enob": measure.enob(codes, cycles), "code_error_max": int(np.max(np.abs(error))),
            "aperture_ps": delay * 1e12}


# ---------------------------------------------------------------- runs

FATAL = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|interrupted due to error", re.I | re.M)


def ngspice(folder, name, text, outputs):
    """Runs one deck and returns its log and CPU seconds."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if result.returncode != 0 or FATAL.search(body):
        raise ModelError(f"{name}: ngspice failed, see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise ModelError(f"{name}: {output} was not written, see {log}")
    return body, measure._cpu_seconds(log)


def build(target):
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Wno-ZERODLY", "--top-module", "hubcat_bench", "-Mdir", str(target), "-o", "hubcat_bench"]
    result = subprocess.run(command + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
    (target / "build.log").write_text(result.stdout + result.stderr)
    binary = target / "hubcat_bench"
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"Verilator failed, see {target / 'build.log'}")
    return binary


def run_model(binary, folder, arguments, table, **source):
    plus = list(arguments) + [f"+{name}={value}" for name, value in source.items()] + [f"+table={table}"]
    result = subprocess.run([str(binary)] + plus, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (Path(folder) / table).is_file():
        raise ModelError(f"the model failed: {(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def source_of_record(vcc):
    """The convert deck's record: 968.75 MHz, -1 dBFS of 400 mV p-p at the
    pins scaled with VCC, phase 17 degrees, common mode VCC - 0.2 V."""
    return {"fin_hz": 968.75e6, "apin": 0.2 * 10 ** (-1 / 20) * vcc / 3.3, "phase_deg": 17.0, "cm": vcc - 0.2}


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def flip_search(folder, header, netlist, name, first_round, depth):
    """Ramp flip offset in two rounds, and the CPU seconds of both."""
    offsets, known, cpu = first_round, ([], []), 0.0
    for round_number in (1, 2):
        deck = f"{name}{round_number}"
        _, seconds = ngspice(folder, deck, delay_deck(header, netlist, offsets, depth), ["delay.txt"])
        cpu += seconds
        table = measure.read_table(folder / "delay.txt", 4)
        (folder / "delay.txt").rename(folder / f"{deck}.txt")
        decisions = trial_decisions(table[:, 0], table[:, 1], table[:, 2], len(offsets))
        print(f"{name} round {round_number}: " + " ".join(f"{o * 1e12:.1f}:{d}" for o, d in zip(offsets, decisions)))
        # the first round's bracket closes the second round at both ends
        flip, low, high = flip_offset(np.concatenate([known[0], offsets]), np.concatenate([known[1], decisions]))
        known = ([low, high], [1, 0])
        offsets = np.arange(low + ROUND_TWO_STEP, high - ROUND_TWO_STEP / 2, ROUND_TWO_STEP)
    return flip, cpu


def bench(folder, blocks_only=False):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    vcc, vdd = measure._corner_number("vdd"), measure._corner_number("vdd_logic")
    cpu = {}

    # tree
    ac, dc = tree_decks(header, netlist)
    _, cpu["tree_ac"] = ngspice(folder, "tree_ac", ac, ["tree_ac.txt"])
    table = measure.read_table(folder / "tree_ac.txt", 3)
    response = table[:, 1] + 1j * table[:, 2]
    pole1, pole2, rms = fit_poles(table[:, 0], response)
    print_figure("pole1_ghz", pole1 / 1e9)
    print_figure("pole2_ghz", pole2 / 1e9)
    print_figure("pole_fit_rms", rms, 3)

    # thresholds
    _, cpu["thresholds"] = ngspice(folder, "thresholds", dc, ["thresholds_up.txt", "thresholds_down.txt"])
    table = joined_sweep(folder / "thresholds_up.txt", folder / "thresholds_down.txt")
    thresholds = measure.dc_thresholds(table[:, 1], table[:, 2:].T)
    termination = termination_ratio(table[:, 0], table[:, 1])
    print_figure("termination", termination)
    offset, step, error = measure.threshold_fit(thresholds)
    for number, value in enumerate(thresholds):
        print_figure(f"threshold{number}_mv", value * 1e3, 5)
    print_figure("lsb_mv", step * 1e3, 5)
    gain = 2 * abs(response[0]) / termination
    print_figure("tree_gain", gain)

    # regeneration
    t90s, overdrives = [], []
    for number, overdrive in enumerate(OVERDRIVES):
        name = f"regen{number}"
        log, cpu[name] = ngspice(folder, name, regen_deck(header, netlist, overdrive, f"{name}.txt"), [f"{name}.txt"])
        found = re.findall(r"^overdrive_mv = (\S+)", log, re.M)
        if not found:
            raise ModelError(f"{name} printed no overdrive")
        # the centre slice's own offset, referred to the preamp input
        effective = float(found[-1]) * 1e-3 - gain * thresholds[3]
        table = measure.read_table(folder / f"{name}.txt", 3)
        t90s.append(measure.t90(table[:, 0], table[:, 1], table[:, 2], opposite=True))
        overdrives.append(effective)
    tau = regeneration(t90s, overdrives)
    meta = window(t90s[0], overdrives[0], tau)
    print_figure("t90_ps", t90s[0] * 1e12)
    print_figure("t90_small_ps", t90s[1] * 1e12)
    print_figure("overdrive_mv", overdrives[0] * 1e3)
    print_figure("overdrive_small_mv", overdrives[1] * 1e3)
    print_figure("tau_ps", tau * 1e12)
    print_figure("window_uv", meta * 1e6)

    # sampling delay, and the comparator lag from a deeper overload
    flip, cpu["delay"] = flip_search(folder, header, netlist, "delay", ROUND_ONE, STEP_LEVEL)
    deep_flip, cpu["deep"] = flip_search(folder, header, netlist, "deep", DEEP_ROUND_ONE, DEEP_LEVEL)
    lag = comparator_lag((flip, deep_flip), (STEP_LEVEL, DEEP_LEVEL), pole1, pole2, thresholds[3])
    crossing = filtered_ramp(pole1, pole2, STEP_LEVEL, thresholds[3], lag=lag)
    aperture = flip + crossing
    print_figure("ramp_flip_ps", flip * 1e12)
    print_figure("deep_flip_ps", deep_flip * 1e12)
    print_figure("lag_ps", lag * 1e12)
    print_figure("aperture_ps", aperture * 1e12)

    # model
    arguments = [f"+termination={termination:.6g}", f"+pole1_ghz={pole1 / 1e9:.6g}", f"+pole2_ghz={pole2 / 1e9:.6g}",
                 f"+tree_gain={gain:.6g}"]
    arguments += [f"+threshold{k}={value:.6g}" for k, value in enumerate(thresholds)]
    arguments += [f"+tau_ps={tau * 1e12:.6g}", f"+t90_ps={t90s[0] * 1e12:.6g}", f"+overdrive={overdrives[0]:.6g}",
                  f"+aperture_ps={aperture * 1e12:.6g}", f"+lag_ps={lag * 1e12:.6g}", f"+vdd_logic={vdd:.6g}"]
    (folder / "model.args").write_text("\n".join(arguments) + "\n")
    binary = build(folder / "model_obj")
    run_model(binary, folder, arguments, "model.txt", **source_of_record(vcc))
    model = converter_figures(folder / "model.txt", vcc, vdd)
    print("model record: " + " ".join(str(code) for code in model["codes"]))
    print_figure("enob_model", model["enob"])
    print(f"code_error_max_model = {model['code_error_max']}")
    print_figure("block_cpu_s", sum(cpu.values()))

    if blocks_only:
        return
    _, cpu["convert"] = ngspice(folder, "convert", convert_deck(header, netlist), ["convert.txt"])
    transistor = converter_figures(folder / "convert.txt", vcc, vdd)
    print("transistor record: " + " ".join(str(code) for code in transistor["codes"]))
    print_figure("enob_transistor", transistor["enob"])
    print_figure("enob_delta", enob_delta(model["enob"], transistor["enob"]))
    print_figure("cpu_s", sum(cpu.values()))


# ---------------------------------------------------------------- make model

def main(argv):
    try:
        if len(argv) == 2 and argv[1] == "bench":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ModelError("SIGNOFF_DIR is not set")
            bench(Path(folder), os.environ.get("MODEL_BLOCKS_ONLY") == "1")
        elif len(argv) == 3 and argv[1] == "build":
            build(argv[2])
        elif len(argv) == 5 and argv[1] == "sweep":
            # model_sweep imports this file again as the module model
            import model_sweep
            try:
                model_sweep.main(Path(argv[2]), Path(argv[3]), Path(argv[4]))
            except model_sweep.model.ModelError as error:
                raise ModelError(str(error)) from None
        else:
            print(__doc__.strip(), file=sys.stderr)
            return 2
    except (ModelError, measure.MeasureError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        print(f"Error: model bench failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
