import os
import re
from pathlib import Path

from cimeta.wells import statements

KITS = {"sky130": "sky130A"}


def root(kit="sky130"):
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}: Cimeta is drawn for {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / KITS[kit]
    if not path.is_dir():
        raise FileNotFoundError(f"the {kit} kit is not installed at {path}")
    return path


def models(kit="sky130"):
    path = root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no model library at {path}")
    return path


def sections(kit="sky130"):
    """The process corners that the kit's model library defines, by its .lib section names."""
    path = models(kit)
    found = re.findall(r"^\.lib\s+(\S+)\s*$", path.read_text(), re.M | re.I)
    if not found:
        raise ValueError(f"no .lib sections in {path}")
    return found


# DEVICE MODELS FOR CHARACTERISATION
# ngspice spends about 7 s of every session reading the whole combined library, and its transistor file holds
# every device of the kit. A session that needs only a few devices reads the same section with that file cut
# down to their subcircuits; the section's parameter files and global models are included where they lie.
KEPT = re.compile(r"continuous/(parameters_\w+|models_global)\.spice$")
DEVICES = "continuous/models_fet.spice"


def devices_of(netlist_text):
    """The kit's device subcircuits that a flat netlist places, by name."""
    found = set()
    for _, words in statements(netlist_text):
        if words[0][0].lower() == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1].lower().startswith("sky130_fd_pr__"):
                found.add(positional[-1].lower())
    return found


def section(process, kit="sky130"):
    """The lines of the combined library's section for a process."""
    lines, inside = [], False
    for line in models(kit).read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside:
            lines.append(line)
    raise ValueError(f"{models(kit)}: no complete section {process!r}")


def subcircuits(text, names):
    """{name: the text of its .subckt to .ends} for each name, from a model file."""
    found = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            end = next((last for last in range(number + 1, len(lines)) if lines[last].split()[:1] == [".ends"]), None)
            if end is None:
                raise ValueError(f"subcircuit {words[1]} has no .ends")
            found[words[1].lower()] = "\n".join(lines[number:end + 1])
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"no subcircuit {', '.join(missing)} in the kit's transistor models")
    return found


def cut_models(process, devices, path, kit="sky130"):
    """Writes to path the process's section of the combined library with only the named devices' transistor
    models, and returns path."""
    base = models(kit).parent
    kept = [f"* Cut by cimeta.kit.cut_models from {models(kit)}, section {process}, for {', '.join(sorted(devices))}"]
    cut = False
    for line in section(process, kit):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            kept.append(line)
        elif words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if name == DEVICES:
                found = subcircuits((base / name).read_text(), {device.lower() for device in devices})
                kept += [found[device] for device in sorted(found)]
                cut = True
            elif KEPT.search(name):
                kept.append(f".include {base / name}")
        else:
            raise ValueError(f"{models(kit)}, section {process}: unparsed line {line!r}")
    if not cut:
        raise ValueError(f"{models(kit)}, section {process}: no {DEVICES}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(kept) + "\n")
    return path
