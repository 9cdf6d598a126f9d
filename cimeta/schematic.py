"""A cell's ports, their kinds and the gate area on each net, read from its CDL schematic."""

from dataclasses import dataclass
from pathlib import Path

# PORT KINDS (PININFO letter)
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "INOUT", "G": "INOUT"}


@dataclass
class Schematic:
    ports: list
    kinds: dict
    gate_area: dict     # um2 by net


def length(value, device, name, path):
    try:
        return float(value.rstrip("uU"))
    except ValueError:
        raise ValueError(f"{name}: device {device} has size {value!r} in {path}, expected um") from None


def read_schematic(name, path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{name}: schematic {path} not found")

    # join continuation lines
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    kinds = {}
    gate_area = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()
        if ports is None:
            if keyword == ".SUBCKT" and len(words) > 1 and words[1] == name:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if keyword == ".ENDS":
            break
        if keyword == "*.PININFO":
            for item in words[1:]:
                port, _, kind = item.partition(":")
                kinds[port] = kind[:1].upper()
        elif keyword[0] in "XM":
            nodes = [word for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            model = nodes[5] if keyword[0] == "M" and len(nodes) > 5 else nodes[-1]
            if "sky130_fd_pr" not in model or len(nodes) < 3:
                continue
            if "w" not in parameters or "l" not in parameters:
                raise ValueError(f"{name}: device {words[0]} in {path} lacks w= or l=")
            area = length(parameters["w"], words[0], name, path) * length(parameters["l"], words[0], name, path)
            area *= float(parameters.get("m", parameters.get("mult", "1")))
            gate_area[nodes[2]] = gate_area.get(nodes[2], 0.0) + area

    if ports is None:
        raise ValueError(f"{name}: no .SUBCKT {name} in {path}")
    for port in ports:
        if kinds.get(port) not in DIRECTIONS:
            raise ValueError(f"{name}: port {port} has no PININFO kind (I, O, B, P or G) in {path}")
    return Schematic(ports, kinds, gate_area)
