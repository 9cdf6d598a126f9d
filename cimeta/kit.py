"""Where the process kit lies on this machine."""

import os
from pathlib import Path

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
