# ----------------------------------------------------------------------
# extracted.py    simulation netlist from the slice's C extraction
# ----------------------------------------------------------------------

import re
import sys
from collections import defaultdict

from netlist import flatten, read_subckts

# Magic merges parallel npn13G2 units into one device, and the kit draws
# mismatch once an instance whatever its size, so the merged pairs would
# match worse than drawn. Each merged device is split back into the
# schematic's units. Every npn13G2 also gets selft=0, as in the schematic,
# because the kit's thermal node returns NaN at the first Newton step.


def units_in_parallel(schematic):
    devices = flatten(read_subckts(schematic), "slice")
    groups = defaultdict(list)
    for name, device in devices.items():
        if device["model"] == "npn13G2":
            key = tuple(net.replace(".", "_") for net in device["nets"][:3])
            groups[key].append((name, int(device["params"]["Nx"])))
    return {key: units for key, units in groups.items() if len(units) > 1}


def instance_name(name):
    return "X" + name[1:].replace(".", "_")


def convert(text, groups):
    lines, split = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[5].lower() == "npn13g2":
            size = int(re.search(r"nx=(\d+)", line, re.I)[1])
            units = groups.get(tuple(words[1:4]), [])
            if len(units) > 1 and sum(nx for _, nx in units) == size:
                for name, nx in units:
                    lines.append(" ".join([instance_name(name)] + words[1:6] + [f"nx={nx}", "selft=0"]))
                split += 1
                continue
            line = f"{line} selft=0"
        lines.append(line)
    return "\n".join(lines) + "\n", split


# Magic gives each resistor body a net of its own, tied to ground through
# 1e15 ohm. Seven slices of such nets kept the tree bench in gmin stepping
# for more than 12 minutes. The bodies are taken as VSS, so that their
# coupling loads the nets around them as capacitance to ground. Couplings
# under 0.1 fF (some 70% of the capacitors, 4% of the capacitance) are also
# moved to ground at both ends, which keeps the matrix sparse.

SMALL = 0.1e-15


def reduced(text, ground="VSS"):
    floating = {line.split()[1] for line in text.splitlines() if line.startswith("Rfloat")}
    to_ground, couplings, others = defaultdict(float), defaultdict(float), []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("Rfloat"):
            continue
        if not line.startswith("C"):
            others.append(line)
            continue
        a, b = (ground if node in floating or node == "0" else node for node in words[1:3])
        value = float(words[3])
        if a == b:
            continue
        if ground in (a, b):
            to_ground[b if a == ground else a] += value
        elif value < SMALL:
            to_ground[a] += value
            to_ground[b] += value
        else:
            couplings[tuple(sorted((a, b)))] += value
    capacitors = [f"Cc{k} {a} {b} {value:.4e}" for k, ((a, b), value) in enumerate(sorted(couplings.items()))]
    capacitors += [f"Cg{k} {net} {ground} {value:.4e}" for k, (net, value) in enumerate(sorted(to_ground.items()))]
    end = max(k for k, line in enumerate(others) if line.lower().startswith(".ends"))
    return "\n".join(others[:end] + capacitors + others[end:]) + "\n", len(floating)


def main(source, schematic, target):
    text, split = convert(open(source).read(), units_in_parallel(schematic))
    text, bodies = reduced(text)
    open(target, "w").write(text)
    print(f"{target}: {split} merged npn13G2 devices split into their units, selft=0 on every npn13G2, "
          f"{bodies} resistor bodies taken as VSS")


if __name__ == "__main__":
    main(*sys.argv[1:])
