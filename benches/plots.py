# ----------------------------------------------------------------------
# plots.py    datasheet plots from bench runs and records
# ----------------------------------------------------------------------
"""python3 benches/plots.py tree|thresholds|codes SOURCE... PNG

tree        one tree run folder per corner (signoff sim ... tree), tree_ac.txt in each
thresholds  a mismatch record under runs/ (make mismatch)
codes       a convert run folder (signoff sim ... convert), convert.txt in it

The PNGs are drawn by ImageMagick (magick) from a vector script, so that no
plotting package is needed."""

import math
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad"]
FONT = "DejaVu-Sans"


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- drawing

class Canvas:
    """A plot frame with linear or logarithmic axes, written as an MVG script."""

    def __init__(self, width, height, x_range, y_range, log_x=False):
        self.width, self.height = width, height
        self.left, self.right, self.top, self.bottom = 70, 20, 30, 50
        self.x_range, self.y_range, self.log_x = x_range, y_range, log_x
        self.lines = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0 0 {width} {height}",
                      f"font {FONT}", "font-size 12"]

    def x(self, value):
        low, high = self.x_range
        if self.log_x:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return self.left + (value - low) / (high - low) * (self.width - self.left - self.right)

    def y(self, value):
        low, high = self.y_range
        return self.height - self.bottom - (value - low) / (high - low) * (self.height - self.top - self.bottom)

    def text(self, x, y, words, anchor="start", size=12):
        words = words.replace('"', "'")
        self.lines += [f"font-size {size}", "stroke none", "fill black",
                       f"text-anchor {anchor}", f'text {x:.1f},{y:.1f} "{words}"']

    def frame(self, x_ticks, y_ticks, x_label, y_label, title):
        x0, x1 = self.x(self.x_range[0]), self.x(self.x_range[1])
        y0, y1 = self.y(self.y_range[0]), self.y(self.y_range[1])
        self.lines += ["fill none", "stroke #d0d0d0", "stroke-width 1"]
        for value, _ in x_ticks:
            self.lines.append(f"line {self.x(value):.1f},{y0:.1f} {self.x(value):.1f},{y1:.1f}")
        for value, _ in y_ticks:
            self.lines.append(f"line {x0:.1f},{self.y(value):.1f} {x1:.1f},{self.y(value):.1f}")
        self.lines += ["stroke black", f"rectangle {x0:.1f},{y1:.1f} {x1:.1f},{y0:.1f}"]
        for value, label in x_ticks:
            self.text(self.x(value), y0 + 16, label, "middle", 11)
        for value, label in y_ticks:
            self.text(x0 - 6, self.y(value) + 4, label, "end", 11)
        self.text((x0 + x1) / 2, self.height - 12, x_label, "middle")
        self.lines += ["push graphic-context", f"translate 16,{(y0 + y1) / 2:.1f}", "rotate -90"]
        self.text(0, 0, y_label, "middle")
        self.lines.append("pop graphic-context")
        self.text((x0 + x1) / 2, 18, title, "middle", 13)

    def polyline(self, xs, ys, colour, width=1.5, dashed=False):
        points = " ".join(f"{self.x(a):.1f},{self.y(b):.1f}" for a, b in zip(xs, ys))
        self.lines += ["fill none", f"stroke {colour}", f"stroke-width {width}",
                       "stroke-dasharray 6 4" if dashed else "stroke-dasharray none", f"polyline {points}",
                       "stroke-dasharray none"]

    def bar(self, x_low, x_high, y_high, colour):
        self.lines += [f"fill {colour}", "stroke black", "stroke-width 0.5",
                       f"rectangle {self.x(x_low):.1f},{self.y(y_high):.1f} {self.x(x_high):.1f},{self.y(0):.1f}"]

    def dots(self, xs, ys, colour, radius=2.5):
        self.lines += [f"fill {colour}", "stroke none"]
        for a, b in zip(xs, ys):
            self.lines.append(f"circle {self.x(a):.1f},{self.y(b):.1f} {self.x(a) + radius:.1f},{self.y(b):.1f}")

    def legend(self, entries, lower_left=False):
        x = self.x(self.x_range[1]) - 40 - 7 * max(len(label) for _, label in entries)
        y = self.y(self.y_range[1]) + 18
        if lower_left:
            x, y = self.x(self.x_range[0]) + 12, self.y(self.y_range[0]) - 12 - 16 * (len(entries) - 1)
        for colour, label in entries:
            self.lines += ["fill none", f"stroke {colour}", "stroke-width 2", f"line {x:.1f},{y - 4:.1f} {x + 20:.1f},{y - 4:.1f}"]
            self.text(x + 26, y, label)
            y += 16

    def save(self, target):
        tool = shutil.which("magick")
        if tool is None:
            raise PlotError("ImageMagick (magick) is not installed")
        with tempfile.TemporaryDirectory() as folder:
            script = Path(folder) / "plot.mvg"
            script.write_text("\n".join(self.lines) + "\n")
            subprocess.run([tool, "-size", f"{self.width}x{self.height}", f"mvg:{script}",
                            "-colors", "64", f"PNG8:{target}"], check=True)


# ---------------------------------------------------------------- tree AC response

def read_ac(folder):
    """Frequency and gain in dB that the tree bench wrote in tree_ac.txt."""
    table = measure.read_table(Path(folder) / "tree_ac.txt", 2)
    frequency, gain = table[:, 0], table[:, 1]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{folder}/tree_ac.txt has no rising frequency axis")
    return frequency, gain


def plot_tree(folders, target):
    curves = [(corner_of(folder), *read_ac(folder)) for folder in folders]
    low = min(np.min(gain) for _, _, gain in curves)
    high = max(np.max(gain) for _, _, gain in curves)
    bottom, top = 5 * math.floor((low - 1) / 5), 5 * math.ceil((high + 1) / 5)
    canvas = Canvas(640, 380, (1e7, 1e11), (bottom, top), log_x=True)
    x_ticks = [(10.0 ** k, label) for k, label in zip(range(7, 12), ["0.01", "0.1", "1", "10", "100"])]
    y_ticks = [(value, f"{value:g}") for value in range(bottom, top + 1, 5)]
    canvas.frame(x_ticks, y_ticks, "frequency (GHz)", "gain (dB)", "Tree AC response to the drawn slice's preamp input")
    canvas.polyline([8e9, 8e9], [bottom, top], "#555555", 1, dashed=True)
    canvas.text(canvas.x(8e9) + 4, canvas.y(bottom) - 6, "8 GHz", size=11)
    for colour, (corner, frequency, gain) in zip(COLOURS, curves):
        canvas.polyline(frequency, gain, colour)
    canvas.legend([(colour, corner) for colour, (corner, _, _) in zip(COLOURS, curves)], lower_left=True)
    canvas.save(target)


def corner_of(folder):
    """Corner name of a signoff run folder (spec/BENCH/CORNER)."""
    return Path(folder).resolve().name


# ---------------------------------------------------------------- threshold errors

ROW = re.compile(r"^\| thresholds \| (\S+) \| threshold([0-6])_mv \| (-?[0-9.]+(?:e[-+]?[0-9]+)?) \|\s*$", re.M)


def record_thresholds(text):
    """Thresholds in volts of every run of a mismatch record that gave all seven,
    as {run: array}. A run with some but not all seven is an error."""
    found = {}
    for run, index, value in ROW.findall(text):
        found.setdefault(run, {})[int(index)] = float(value) * 1e-3
    if not found:
        raise PlotError("the record holds no threshold figures")
    complete = {}
    for run, values in found.items():
        if sorted(values) != list(range(measure.CODES - 1)):
            raise PlotError(f"run {run} of the record has thresholds {sorted(values)}, not 0 to 6")
        complete[run] = np.array([values[k] for k in range(measure.CODES - 1)])
    return complete


def threshold_errors(thresholds, samples_only=True):
    """Error of every threshold in fitted LSB, by corner, over the mismatch samples."""
    errors = {}
    for run, values in thresholds.items():
        if samples_only and "_sample_" not in run:
            continue
        _, _, error = measure.threshold_fit(values)
        errors.setdefault(run.split("_sample_")[0], []).extend(error)
    if not errors:
        raise PlotError("the record holds no mismatch sample with seven thresholds")
    return {corner: np.array(values) for corner, values in errors.items()}


def plot_thresholds(record, target):
    errors = threshold_errors(record_thresholds(Path(record).read_text()))
    corners = [corner for corner in ("tt", "slow", "fast") if corner in errors] + \
              sorted(set(errors) - {"tt", "slow", "fast"})
    edges = np.arange(-0.3, 0.3001, 0.025)
    counts = {corner: np.histogram(errors[corner], edges)[0] for corner in corners}
    top = max(5, 5 * math.ceil(max(int(np.max(count)) for count in counts.values()) / 5))
    canvas = Canvas(640, 380, (edges[0], edges[-1]), (0, top))
    x_ticks = [(value, f"{value:g}") for value in np.round(np.arange(-0.3, 0.301, 0.1), 2)]
    y_ticks = [(value, str(value)) for value in range(0, top + 1, max(1, top // 5))]
    canvas.frame(x_ticks, y_ticks, "threshold error after gain and offset are removed (LSB)", "thresholds",
                 "Threshold errors over the mismatch samples")
    width = (edges[1] - edges[0]) / len(corners)
    for slot, corner in enumerate(corners):
        for left, count in zip(edges[:-1], counts[corner]):
            if count:
                canvas.bar(left + slot * width, left + (slot + 1) * width, count, COLOURS[slot % len(COLOURS)])
    for limit in (-0.25, 0.25):
        canvas.polyline([limit, limit], [0, top], "#555555", 1, dashed=True)
    canvas.legend([(COLOURS[slot % len(COLOURS)], f"{corner}, {len(errors[corner]) // 7} samples")
                   for slot, corner in enumerate(corners)])
    canvas.save(target)


# ---------------------------------------------------------------- codes against time

def convert_codes(folder, vcc, vdd):
    """Falling clock edges, codes, the input in LSB at the sampling instants and
    the aperture delay of a convert run, found as the convert bench's post
    script finds them."""
    table = measure.read_table(Path(folder) / "convert.txt", 18)
    time, vid, clock, lane = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    even, odd = table[:, 4:7].T, table[:, 7:10].T
    sample_edges = measure.crossings(time, clock, 0.0, rising=False)
    edges, even_codes, odd_codes = measure.lane_codes(time, lane, list(even), list(odd), vdd)
    samples, codes = measure.record(edges, even_codes, odd_codes, sample_edges, measure.SETTLE)
    if len(samples) < measure.RECORD:
        raise PlotError(f"only {len(samples)} of {measure.RECORD} codes were read")
    delay, _ = measure.code_errors(samples, codes, sample_edges, time, vid, measure.lsb(vcc))
    instants = sample_edges[samples]
    level = np.interp(instants + delay, time, vid) / measure.lsb(vcc) + measure.CODES // 2
    return instants, codes, level, delay


def run_setting(folder, name):
    """A parameter that signoff set in a run's deck (vdd, vdd_logic)."""
    text = (Path(folder) / "run.sp").read_text(errors="replace").split(".include cells.spice", 1)[0]
    found = re.search(rf"^\.param {name}=(\S+)\s*$", text, re.M)
    if not found:
        raise PlotError(f"{folder}/run.sp sets no {name}")
    return float(found[1])


def plot_codes(folder, target):
    vcc, vdd = run_setting(folder, "vdd"), run_setting(folder, "vdd_logic")
    instants, codes, level, delay = convert_codes(folder, vcc, vdd)
    canvas = Canvas(640, 380, (instants[0] * 1e9 - 1, instants[-1] * 1e9 + 1), (-0.5, 9.5))
    first = math.ceil(instants[0] * 1e9 / 5) * 5
    x_ticks = [(value, str(value)) for value in range(first, int(instants[-1] * 1e9) + 2, 5)]
    y_ticks = [(value, str(value)) for value in range(0, 8)]
    canvas.frame(x_ticks, y_ticks, "falling clock edge (ns)", "code", "Codes of the 64-sample record, 968.75 MHz at -1 dBFS")
    canvas.dots(instants * 1e9, level, "#a0a0a0", 2)
    canvas.dots(instants * 1e9, codes, COLOURS[0])
    canvas.legend([("#a0a0a0", f"input / LSB + 4 at {delay * 1e12:+.1f} ps"), (COLOURS[0], "code")])
    canvas.save(target)


# ---------------------------------------------------------------- command line

def main(argv):
    if len(argv) < 4 or argv[1] not in ("tree", "thresholds", "codes"):
        print(__doc__, file=sys.stderr)
        return 2
    kind, sources, target = argv[1], argv[2:-1], argv[-1]
    try:
        if kind == "tree":
            plot_tree(sources, target)
        elif len(sources) != 1:
            raise PlotError(f"{kind} takes one source, got {len(sources)}")
        elif kind == "thresholds":
            plot_thresholds(sources[0], target)
        else:
            plot_codes(sources[0], target)
    except (PlotError, measure.MeasureError, OSError, subprocess.CalledProcessError) as error:
        print(f"plots.py {kind}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
