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


def main(source, schematic, target):
    text, split = convert(open(source).read(), units_in_parallel(schematic))
    open(target, "w").write(text)
    print(f"{target}: {split} merged npn13G2 devices split into their units, selft=0 on every npn13G2")


if __name__ == "__main__":
    main(*sys.argv[1:])
