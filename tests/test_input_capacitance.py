"""The inverters' input capacitance in Liberty against a hand calculation from the devices and the model cards."""

import re
from pathlib import Path

import pytest

from cimeta import kit, liberty

ROOT = Path(__file__).resolve().parents[1]
EPSILON_OX = 3.453e-11     # F/m, SiO2


def card(model, name):
    path = kit.root() / "libs.ref" / "sky130_fd_pr" / "spice" / f"{model}__tt.pm3.spice"
    match = re.search(rf"^\+\s*{name}\s*=\s*\{{?\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)", path.read_text(), re.M)
    assert match, f"no {name} in {path}"
    return float(match.group(1))


def devices(name):
    text = (ROOT / "cells" / name / f"{name}.cdl").read_text()
    return [(model, float(width) * 1e-6, float(length) * 1e-6)
            for model, width, length in re.findall(r"^X\S+ \S+ A \S+ \S+ (\S+) w=([\d.]+) l=([\d.]+)", text, re.M)]


def hand_capacitance(name):
    """Gate oxide over the channel, the source overlap once and the drain overlap twice (Miller)."""
    total = 0.0
    for model, width, length in devices(name):
        oxide = EPSILON_OX / card(model, "toxe")
        total += width * length * oxide + width * (card(model, "cgso") + 2 * card(model, "cgdo"))
    return total


@pytest.mark.parametrize("name", ["cimeta_inv_2", "cimeta_inv_4"])
def test_input_capacitance_near_hand_calculation(name):
    library = liberty.read(ROOT / "lib" / "cimeta_tt_025C_1v80.lib")
    pin = next(pin for cell in library.cells if cell.name == name for pin in cell.pins if pin.name == "A")
    hand = hand_capacitance(name) * 1e12
    # The hand figure takes full inversion at both ends; the simulated charge must lie within 40% of it,
    # which a factor of 2 in either view would break.
    assert 0.6 * hand < pin.capacitance < 1.4 * hand, f"{name}: Liberty {pin.capacitance:.5f} pF, hand {hand:.5f} pF"


def test_hand_calculation_of_inv_2():
    assert hand_capacitance("cimeta_inv_2") * 1e15 == pytest.approx(5.28, abs=0.1)
