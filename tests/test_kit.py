import os
import subprocess
from pathlib import Path

import pytest

from cimeta import kit


def test_kit_models_exist():
    assert kit.models("sky130").is_file()


def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        kit.root("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit.root("sky130")


def test_kit_missing_on_disk_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="not installed"):
        kit.root("sky130")


# CUT MODELS
CASES = Path(__file__).parent / "cases" / "kit"
DEVICES = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}


@pytest.fixture
def case_kit(monkeypatch):
    monkeypatch.setattr(kit, "models", lambda name="sky130": CASES / "sky130.lib.spice")


def test_devices_are_read_from_the_netlist():
    text = ("* cell\n.subckt c A Y VPWR VGND\nX0 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"
            "X1 Y A VPWR VPWR\n+ sky130_fd_pr__pfet_01v8 ad=0.1 w=0.64 l=0.15\nC0 Y VGND 1e-16\nx2 A Y inner\n.ends c\n")
    assert kit.devices_of(text) == DEVICES


def test_a_cut_keeps_the_section_parameters_and_only_the_named_devices(case_kit, tmp_path):
    text = kit.cut_models("tt", DEVICES, tmp_path / "tt.spice").read_text()
    assert text.startswith("* Cut by cimeta.kit.cut_models")
    assert ".param corner_factor=1\n" in text
    assert f".include {CASES / 'continuous' / 'parameters_fet_tt.spice'}\n" in text
    assert f".include {CASES / 'continuous' / 'models_global.spice'}\n" in text
    assert "models_diodes" not in text and "corners" not in text.split("\n", 1)[1]
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == sorted(DEVICES)
    assert "pfet_01v8_hvt" not in text


def test_a_device_missing_from_the_kit_fails(case_kit, tmp_path):
    with pytest.raises(ValueError, match="no subcircuit sky130_fd_pr__nfet_nokit"):
        kit.cut_models("tt", {"sky130_fd_pr__nfet_nokit"}, tmp_path / "tt.spice")


@pytest.mark.parametrize("process, message", [("nokit", "no complete section 'nokit'"), ("unended", "no complete section"),
                                               ("nodevices", "no continuous/models_fet.spice"),
                                               ("stray", "unparsed line 'r1 a b 1k'")])
def test_a_garbled_or_missing_section_fails(case_kit, tmp_path, process, message):
    with pytest.raises(ValueError, match=message):
        kit.cut_models(process, DEVICES, tmp_path / "cut.spice")


def test_a_subcircuit_without_its_end_fails():
    with pytest.raises(ValueError, match="sky130_fd_pr__nfet_01v8_lvt has no .ends"):
        kit.subcircuits((CASES / "continuous" / "models_fet_open.spice").read_text(), {"sky130_fd_pr__nfet_01v8_lvt"})


def test_the_cut_simulates_as_the_whole_library(tmp_path):
    # The second simulation for the cut: the extracted flop through a clock edge at both corners, once on each
    # library, with every printed figure equal.
    netlist = Path(__file__).parents[1] / "build" / "extracted" / "cimeta_dff_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist at {netlist}; run signoff extract first")
    runs = {}
    for process in ("tt", "ss"):
        cut = kit.cut_models(process, kit.devices_of(netlist.read_text()), tmp_path / f"{process}.spice")
        for name, models in (("whole", f".lib {kit.models()} {process}"), ("cut", f".include {cut}")):
            deck = tmp_path / f"{name}_{process}.sp"
            deck.write_text("\n".join([
                "* cut against whole", models, f".include {netlist}", ".option num_threads=1",
                "vvpwr VPWR 0 1.8", "vvpb VPB 0 1.8", "vvgnd VGND 0 0", "vvnb VNB 0 0",
                "vclk CLK 0 pwl(0 0 0.1n 0 0.15n 1.8 1.1n 1.8 1.15n 0 2.1n 0 2.15n 1.8)", "vd D 0 pwl(0 1.8 1.5n 1.8 1.55n 0)",
                "cq Q 0 5f", "xdut D CLK Q VPWR VGND VPB VNB cimeta_dff_1",
                ".control", "tran 1p 3.5n", "meas tran rise_at when v(q)=0.9 rise=1", "meas tran fall_at when v(q)=0.9 fall=1",
                "let supply = mean(i(vvpwr))", 'echo "figures $&rise_at $&fall_at $&supply"', "quit", ".endc", ".end", ""]))
            runs[name, process] = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                   text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    figures = {}
    for key, process in runs.items():
        output = process.communicate(timeout=300)[0]
        found = [line.split()[1:] for line in output.splitlines() if line.startswith("figures ")]
        assert process.returncode == 0 and len(found) == 1 and len(found[0]) == 3, output
        figures[key] = found[0]
    for process in ("tt", "ss"):
        assert figures["cut", process] == figures["whole", process]
    assert figures["cut", "tt"] != figures["cut", "ss"]
