# ----------------------------------------------------------------------
# netlist.py    flat device list of a hand-written subcircuit
# ----------------------------------------------------------------------

from pathlib import Path


def read_subckts(path, found=None):
    path = Path(path)
    found = {} if found is None else found
    lines, current = [], None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_subckts(path.parent / words[1], found)
        elif head == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "devices": []}
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["devices"].append(words)
    return found


def flatten(subckts, name, prefix="", nets=None):
    """Primitive devices under one subcircuit, named xpre.XQSP1 with nets
    such as xpre.cola, and the ports by their own names."""
    nets = nets or {port: port for port in subckts[name]["ports"]}
    devices = {}
    for words in subckts[name]["devices"]:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        model, nodes = nodes[-1], nodes[:-1]
        mapped = [nets.get(node, prefix + node) for node in nodes]
        if model in subckts:
            inner = dict(zip(subckts[model]["ports"], mapped))
            devices.update(flatten(subckts, model, prefix + words[0] + ".", inner))
        else:
            devices[prefix + words[0]] = {"model": model, "nets": mapped, "params": params}
    return devices
