# ----------------------------------------------------------------------
# nodesets.py    bench nodesets from converged operating points
# ----------------------------------------------------------------------
"""python3 benches/nodesets.py BENCH SLOW TT FAST OUT.sp

BENCH is convert, the one bench that takes start values. SLOW, TT and FAST are folders of nominal
runs of that bench made by
`signoff sim signoff/hubcat.toml BENCH --corner C --samples 0 --out DIR`
(DIR/spec/BENCH/C). Each run's deck is solved once more, with every slave
and the divider held decided by .ic, and the voltage of every named
npn13G2 terminal is written to OUT.sp as a .nodeset line."""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ("slow", "tt", "fast")

# Holds that the solve adds to a bench's deck. The convert deck holds the
# divider and the slaves by .ic itself.
HOLDS = {
    "convert": [],
}

# Nets that the extraction names from a device terminal (emitter__, net_1_2)
# change with every drawing, so they get no start value. Neither do the
# nodes that the convert deck holds by .ic.
UNNAMED = re.compile(r"__|\.net_\d|^net_\d")
HELD_BY_IC = re.compile(r"^xdut\.b\d[pn]$|^xdut\.xfront\.xclk\.[ab][pn]$")

# Fewer named nodes than this means the deck was not the converter's.
LEAST_NODES = 200


class NodesetError(Exception):
    pass


def named(node, bench):
    return not UNNAMED.search(node) and not (bench == "convert" and HELD_BY_IC.match(node))


def solve(bench, folder, work):
    """Named npn13G2 terminal voltages at the held operating point of one
    run's deck."""
    folder = Path(folder)
    deck, cells = folder / "run.sp", folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise NodesetError(f"{folder} holds no run.sp and cells.spice")
    startup = folder.parents[2] / "spice" / ".spiceinit"
    if not startup.is_file():
        raise NodesetError(f"{startup} is missing")
    terminals = measure.npn_terminals([cells.read_text(), deck.read_text()])
    nodes = sorted({node for terminal in terminals for node in terminal[1:]
                    if node not in ("0", "gnd") and named(node, bench)})
    if len(nodes) < LEAST_NODES:
        raise NodesetError(f"{folder}: {len(nodes)} named npn13G2 nodes, at least {LEAST_NODES} expected")

    text = deck.read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < 0:
        raise NodesetError(f"{deck} has no .control block")
    lines = HOLDS[bench] + [".control"]
    lines += ["save " + " ".join(f"v({node})" for node in nodes[first:first + 16])
              for first in range(0, len(nodes), 16)]
    lines += ["tran 1p 2p", "set filetype=binary", "write held.raw", ".endc"]
    work = Path(work)
    for name in ("cells.spice",) + tuple(path.name for path in folder.glob("cosim*")):
        shutil.copy(folder / name, work / name)
    shutil.copy(startup, work / ".spiceinit")
    (work / "held.sp").write_text(text[:start] + "\n".join(lines) + text[end + len(".endc"):])
    with open(work / "held.log", "w") as log:
        subprocess.run(["ngspice", "-b", "held.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    try:
        vectors = measure.read_raw(work / "held.raw")
    except measure.MeasureError as error:
        raise NodesetError(f"{folder}: {error}, see {work / 'held.log'}") from None
    if vectors["time"][0] != 0:
        raise NodesetError(f"{folder}: the held run does not start at its operating point")
    try:
        return {node: float(measure._node_voltage(vectors, node)[0]) for node in nodes}
    except measure.MeasureError as error:
        raise NodesetError(f"{folder}: {error}") from None


def expression(values):
    """A .nodeset value in {vdd} that meets the slow, tt and fast voltages
    exactly: a parabola in s = (vdd - 3.3) / 0.165."""
    slow, typical, fast = (values[corner] for corner in CORNERS)
    linear = (fast - slow) / 2
    square = (fast + slow) / 2 - typical
    return f"{{{typical:.5f}{linear:+.5f}*ns_s{square:+.5f}*ns_s*ns_s}}"


def main(argv):
    if len(argv) != 6 or argv[1] not in HOLDS:
        print(__doc__, file=sys.stderr)
        return 2
    bench = argv[1]
    solutions = {}
    try:
        for corner, folder in zip(CORNERS, argv[2:5]):
            with tempfile.TemporaryDirectory() as work:
                solutions[corner] = solve(bench, folder, work)
    except NodesetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    nodes = sorted(set.intersection(*(set(solution) for solution in solutions.values())))
    if any(len(nodes) != len(solution) for solution in solutions.values()):
        print("error: the corner runs do not share their nodes", file=sys.stderr)
        return 1

    lines = ["* ----------------------------------------------------------------------",
             f"* {Path(argv[5]).name}    generated by benches/nodesets.py, do not edit",
             "* ----------------------------------------------------------------------",
             "",
             f"* {bench} bench, slaves and divider decided, exact at slow, tt and fast",
             ".param ns_s={(vdd-3.3)/0.165}"]
    lines += [f".nodeset v({node})={expression({corner: solutions[corner][node] for corner in CORNERS})}"
              for node in nodes]
    Path(argv[5]).write_text("\n".join(lines) + "\n")
    print(f"{len(nodes)} nodesets written to {argv[5]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
