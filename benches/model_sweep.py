# ----------------------------------------------------------------------
# model_sweep.py    model ENOB against frequency and level, and its plot
# ----------------------------------------------------------------------
"""Called by python3 benches/model.py sweep SIM OUT.md PLOT.png, where SIM is
the signoff sim folder of the model bench's block runs at every corner."""

import math
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model

CORNERS = ("tt", "slow", "fast")
SAMPLES = 4096
SAMPLE_RATE = 2e9
STOP_NS = 2060.0
TABLE_STEP_PS = 20.0
LEVELS_DBFS = (-30, -24, -18, -12, -9, -6, -3, -2, -1, 0)
LEVEL_CYCLES = 1983
JOBS = 1


def frequency_cycles(count=20, samples=SAMPLES):
    """Odd cycle counts spread up to Nyquist, so each record is coherent."""
    cycles = []
    for k in range(1, count + 1):
        value = int(round(samples / 2 * k / count))
        value -= 1 - value % 2
        if math.gcd(value, samples) != 1:
            raise model.ModelError(f"{value} cycles in {samples} samples is not coherent")
        cycles.append(value)
    return sorted(set(cycles))


def corner_settings(folder):
    """Model plusargs and supplies of one corner's block runs."""
    arguments_file, header = folder / "model.args", folder / "header.spice"
    for path in (arguments_file, header):
        if not path.is_file():
            raise model.ModelError(f"{path} is missing, so the block runs at {folder.name} did not finish")
    arguments = [line.strip() for line in arguments_file.read_text().splitlines() if line.strip()]
    values = dict(re.findall(r"^\.param (vdd|vdd_logic)=(\S+)", header.read_text(), re.M))
    if set(values) != {"vdd", "vdd_logic"}:
        raise model.ModelError(f"{header} sets no vdd or vdd_logic")
    return arguments, float(values["vdd"]), float(values["vdd_logic"])


def one_record(binary, arguments, vcc, vdd, cycles, level_dbfs):
    fin = cycles * SAMPLE_RATE / SAMPLES
    apin = 0.2 * vcc / 3.3 * 10 ** (level_dbfs / 20)
    with tempfile.TemporaryDirectory() as folder:
        model.run_model(binary, folder, arguments, "record.txt", fin_hz=f"{fin:.9g}", apin=f"{apin:.6g}",
                        phase_deg=17.0, cm=vcc - 0.2, stop_ns=STOP_NS, step_ps=TABLE_STEP_PS)
        figures = model.converter_figures(Path(folder) / "record.txt", vcc, vdd, SAMPLES, cycles)
    return fin, figures["enob"]


def sweep(binary, folder):
    arguments, vcc, vdd = corner_settings(folder)
    cases = [(cycles, -1) for cycles in frequency_cycles()] + [(LEVEL_CYCLES, level) for level in LEVELS_DBFS]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda case: one_record(binary, arguments, vcc, vdd, *case), cases))
    count = len(frequency_cycles())
    return results[:count], list(zip(LEVELS_DBFS, (enob for _, enob in results[count:])))


# ---------------------------------------------------------------- plot
# ImageMagick draws the plot from MVG primitives given on its command line
# (its policy refuses a drawing file), because the machine's Python has no
# plotting package.

COLOURS = {"tt": "#1f5fa8", "slow": "#2e8b3a", "fast": "#c0392b"}
WIDTH, HEIGHT = 1200, 560


def _panel(lines, box, xs, ys, series, xlabel, title):
    left, top, right, bottom = box
    (x0, x1), (y0, y1) = xs, ys

    def point(x, y):
        return left + (x - x0) / (x1 - x0) * (right - left), bottom - (y - y0) / (y1 - y0) * (bottom - top)

    lines.append(f"stroke '#000000' stroke-width 1 fill none rectangle {left},{top} {right},{bottom}")
    for tick in np.linspace(x0, x1, 6):
        x, _ = point(tick, y0)
        lines.append(f"stroke '#dddddd' line {x:.1f},{top} {x:.1f},{bottom}")
        lines.append(f"stroke none fill '#000000' text {x - 14:.1f},{bottom + 20} '{tick:g}'")
    for tick in np.arange(y0, y1 + 1e-9, 0.5):
        _, y = point(x0, tick)
        lines.append(f"stroke '#dddddd' fill none line {left},{y:.1f} {right},{y:.1f}")
        lines.append(f"stroke none fill '#000000' text {left - 34},{y + 5:.1f} '{tick:.1f}'")
    lines.append(f"stroke none fill '#000000' text {(left + right) / 2 - 80:.0f},{bottom + 44} '{xlabel}'")
    lines.append(f"stroke none fill '#000000' text {left},{top - 12} '{title}'")
    for name, values in series.items():
        path = " ".join("{:.1f},{:.1f}".format(*point(x, y)) for x, y in values)
        lines.append(f"stroke '{COLOURS[name]}' stroke-width 2 fill none polyline {path}")


def plot(results, target):
    lines = ["viewbox 0 0 %d %d" % (WIDTH, HEIGHT), "font-size 15"]
    frequency = {name: [(fin / 1e6, enob) for fin, enob in data[0]] for name, data in results.items()}
    level = {name: [(dbfs, enob) for dbfs, enob in data[1]] for name, data in results.items()}
    _panel(lines, (90, 50, 560, 430), (0, 1000), (0, 3.5), frequency, "input frequency (MHz)",
           "ENOB at -1 dBFS, 4096 samples")
    _panel(lines, (700, 50, 1170, 430), (-30, 0), (0, 3.5), level, "input level (dBFS)",
           "ENOB at 968.26 MHz, 4096 samples")
    for number, name in enumerate(results):
        y = 505
        x = 300 + 200 * number
        lines.append(f"stroke '{COLOURS[name]}' stroke-width 3 line {x},{y} {x + 40},{y}")
        lines.append(f"stroke none fill '#000000' text {x + 50},{y + 5} '{name}'")
    lines.append(f"stroke none fill '#000000' text 20,{HEIGHT - 10} "
                 "'HUBCAT real-number model, parameters from block runs on the extracted slice'")
    result = subprocess.run(["convert", "-size", f"{WIDTH}x{HEIGHT}", "xc:white", "-font", "DejaVu-Sans",
                             "-draw", " ".join(lines), str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not Path(target).is_file():
        raise model.ModelError(f"ImageMagick could not draw the plot: {result.stderr.strip()[:200]}")


# ---------------------------------------------------------------- record

def table(results):
    lines = ["### ENOB against input frequency", "",
             "The table gives the model's ENOB over 4096 coherent samples at -1 dBFS at each corner.", "",
             "| Cycles | Frequency (MHz) | " + " | ".join(results) + " |",
             "|---|---|" + "---|" * len(results)]
    names = list(results)
    for row, cycles in enumerate(frequency_cycles()):
        fin = results[names[0]][0][row][0]
        lines.append(f"| {cycles} | {fin / 1e6:.2f} | "
                     + " | ".join(f"{results[name][0][row][1]:.3f}" for name in names) + " |")
    lines += ["", "### ENOB against input level", "",
              f"The table gives the model's ENOB over 4096 coherent samples at {LEVEL_CYCLES} cycles "
              f"({LEVEL_CYCLES * SAMPLE_RATE / SAMPLES / 1e6:.2f} MHz) at each corner.", "",
              "| Level (dBFS) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for row, level in enumerate(LEVELS_DBFS):
        lines.append(f"| {level} | " + " | ".join(f"{results[name][1][row][1]:.3f}" for name in names) + " |")
    return lines


def main(sim, out, target):
    binary = model.build(model.ROOT / "build" / "model" / "obj")
    results = {}
    for corner in CORNERS:
        results[corner] = sweep(binary, sim / "spec" / "model" / corner)
    lines = ["## 4 Model records", "",
             "Every figure below comes from the real-number model (model/hubcat_model.sv under Verilator), "
             "whose parameters come from the block runs of the model bench at the same corner, on the "
             "extracted slice. signoff's line for each corner in section 2 lists the parameters. "
             "doc/model_enob.png plots both tables and is written by the same run.", ""]
    out.write_text("\n".join(lines + table(results)) + "\n")
    plot(results, target)
    print(f"wrote {out} and {target}")
