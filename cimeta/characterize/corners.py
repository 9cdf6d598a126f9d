"""The corners of the specification, read from the locked limits."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "cimeta.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    with open(path, "rb") as file:
        found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in tomllib.load(file).get("corner", [])]
    if not found:
        raise ValueError(f"{path}: no [[corner]] entries")
    for corner in found:
        if corner.process not in PROCESSES:
            raise ValueError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
    return found


def corner(name, path=LIMITS):
    for one in corners(path):
        if one.name == name:
            return one
    raise ValueError(f"no corner named {name!r} in {path}")
