# ----------------------------------------------------------------------
# mismatch.py    threshold mismatch by device group
# ----------------------------------------------------------------------
"""Contribution table of make mismatch (python3 benches/mismatch.py OUT CORNER SAMPLES).

Each device group gets a copy of the project under OUT in which every other
kit device carries mm_ok = 0, and signoff draws SAMPLES threshold samples of
that copy. One more copy with every draw off gives the nominal thresholds.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = ("npn13g2", "rsil", "rppd")
SLICES = 7

# ---------------------------------------------------------------- device groups
# (group, cell file, instance pattern); the first match names a device's group

GROUPS = [
    ("L2 followers",        "tree_l2",  r"XQF"),
    ("L2 sinks and diodes", "tree_l2",  r"X"),
    ("signal pair",         "preamp",   r"XQS[PN]\d"),
    ("reference pair",      "preamp",   r"XQR"),
    ("tail sinks",          "preamp",   r"X[QR]T[SR][PN]"),
    ("summing loads",       "preamp",   r"XRL"),
    ("degeneration",        "preamp",   r"XRD"),
    ("transimpedance",      "preamp",   r"X"),
    ("latch",               "latch",    r"X"),
    ("ladder",              "ladder",   r"X"),
    ("level-1 tree",        "tree_l1",  r"X"),
    ("bias",                "bias",     r"X"),
]


def group_of(cell, instance):
    for name, file, pattern in GROUPS:
        if file == cell and re.match(pattern, instance, re.I):
            return name
    return None


def switch_off(text, cell, keep):
    """The cell's netlist with mm_ok = 0 on every kit device outside group keep
    (on every one for keep None)."""
    lines = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) > 4 and words[0][0] in "xX" and any(w.lower() in KIT_DEVICES for w in words[4:6]):
            if keep is None or group_of(cell, words[0]) != keep:
                body, _, comment = line.partition(";")
                line = f"{body.rstrip()} mm_ok=0" + (f"  ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def project_copy(folder, keep):
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("spice", "benches", "signoff", "rtl", "Makefile"):
        source = ROOT / part
        (shutil.copytree if source.is_dir() else shutil.copy)(source, folder / part)
    for path in (folder / "spice").glob("*.sp"):
        path.write_text(switch_off(path.read_text(), path.stem, keep))

    # The copies simulate the schematic, because the slice's extraction is
    # flat and holds no mm_ok switch; its latch nodes keep their hierarchy.
    deck = folder / "benches" / "thresholds.sp"
    deck.write_text(deck.read_text().replace(".xlat_", ".xlat."))


def thresholds(folder, corner, samples, least=2):
    """Thresholds in mV, one row a sample, from signoff's thresholds bench."""
    subprocess.run(["make", "-s", "rtl"], cwd=folder, check=True, stdout=subprocess.DEVNULL)
    out = folder / "build" / "run"
    command = ["signoff", "sim", "signoff/hubcat.toml", "thresholds", "--corner", corner,
               "--samples", str(samples), "--schematic", "--out", str(out), "-j", "1"]
    subprocess.run(command, cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    return read_thresholds(out, samples, least)


def read_thresholds(out, samples, least=2):
    rows = []
    for log in sorted((out / "spec" / "thresholds").glob("*_sample_*/post.log")):
        text = log.read_text(errors="replace")
        found = {int(k): float(v) for k, v in re.findall(r"^threshold(\d)_mv = (\S+)$", text, re.M)}
        if sorted(found) != list(range(SLICES)):
            raise SystemExit(f"{log} holds no complete set of thresholds")
        rows.append([found[k] for k in range(SLICES)])
    if len(rows) < least:
        raise SystemExit(f"{out}: {len(rows)} of {samples} samples finished")
    return np.array(rows)


def main(argv):
    if len(argv) != 4:
        print("usage: mismatch.py OUT CORNER SAMPLES", file=sys.stderr)
        return 2
    out, corner, samples = Path(argv[1]).resolve(), argv[2], int(argv[3])
    project_copy(out / "nominal", None)
    # signoff draws two samples at the least; with every draw off either one
    # is the nominal
    nominal = thresholds(out / "nominal", corner, 2, least=1)[0]
    print(f"Threshold mismatch by device group, {corner}, {samples} samples a group, rms in mV")
    print()
    print("| Group | Samples | " + " | ".join(f"Slice {k}" for k in range(SLICES)) + " |")
    print("|---|---|" + "---|" * SLICES)
    folders = [out / re.sub(r"\W+", "_", name.lower()) for name, _, _ in GROUPS]
    for folder, (name, _, _) in zip(folders, GROUPS):
        project_copy(folder, name)
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        draws = list(pool.map(lambda folder: thresholds(folder, corner, samples), folders))
    total = np.zeros(SLICES)
    for (name, _, _), drawn in zip(GROUPS, draws):
        rms = np.sqrt(np.mean((drawn - nominal) ** 2, axis=0))
        total += rms ** 2
        print(f"| {name} | {len(drawn)} | " + " | ".join(f"{value:.2f}" for value in rms) + " |")
    print("| root sum square | | " + " | ".join(f"{value:.2f}" for value in np.sqrt(total)) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
