import numpy as np
import pytest

from cimeta.characterize.measure import charge, crossing, delay, energy, read_blocks, slew, worst

VDD = 1.8
PS = 1e-12
TIME = np.array([0, 100, 200, 400, 1000]) * PS
INPUT = np.array([0, 0, VDD, VDD, VDD])       # rises 100 to 200 ps
OUTPUT = np.array([VDD, VDD, VDD, 0, 0])      # falls 200 to 400 ps


def near(value):
    return pytest.approx(value, abs=1e-16)


# CROSSINGS

def test_edges():
    assert crossing(TIME, INPUT, VDD / 2, "rise") == near(150 * PS)
    assert crossing(TIME, OUTPUT, VDD / 2, "fall") == near(300 * PS)
    assert delay(TIME, INPUT, OUTPUT, VDD, "rise", "fall") == near(150 * PS)
    assert slew(TIME, INPUT, VDD, "rise") == near(60 * PS)
    assert slew(TIME, OUTPUT, VDD, "fall") == near(120 * PS)


def test_sample_on_level():
    assert crossing(TIME, INPUT, VDD, "rise") == near(200 * PS)


@pytest.mark.parametrize("peak, reaches", [(0.799, False), (0.801, True)])
def test_peak_near_threshold(peak, reaches):
    wave = np.array([0, 0, peak * VDD, 0, 0])
    if reaches:
        assert slew(TIME, wave, VDD, "rise") > 0
    else:
        with pytest.raises(ValueError, match="rise crossing of 1.44"):
            slew(TIME, wave, VDD, "rise")


def test_no_crossing():
    with pytest.raises(ValueError, match="fall"):
        crossing(TIME, INPUT, VDD / 2, "fall")


def test_after_skips_earlier_crossing():
    wave = np.array([0, VDD, 0, VDD, VDD])
    assert crossing(TIME, wave, VDD / 2, "rise") == near(50 * PS)
    assert crossing(TIME, wave, VDD / 2, "rise", after=100 * PS) == near(300 * PS)


# INTEGRALS

def test_energy_constant_current():
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, -1e-3)
    assert charge(time, current, 0.2e-9, 0.7e-9) == near(0.5e-12)
    assert energy(time, current, VDD, 0.2e-9, 0.7e-9) == pytest.approx(0.9e-12)
    assert energy(time, current, VDD, 0.2e-9, 0.7e-9, leakage_current=0.2e-3) == pytest.approx(0.72e-12)


def test_energy_ramp_and_load():
    time = np.linspace(0, 1e-9, 11)
    current = -2e-3 * time / 1e-9
    assert energy(time, current, VDD, 0.25e-9, 0.75e-9) == pytest.approx(0.9e-12)
    load_charge = 10e-15 * VDD
    assert energy(time, current, VDD, 0.25e-9, 0.75e-9, load_charge=load_charge) == pytest.approx(0.9e-12 - 32.4e-15)


@pytest.mark.parametrize("start, stop", [(0.5e-9, 0.5e-9), (0.6e-9, 0.5e-9), (-1e-9, 0.5e-9), (0.5e-9, 2e-9)])
def test_energy_bad_window(start, stop):
    with pytest.raises(ValueError):
        energy(TIME, -np.ones(5), VDD, start, stop)


# SIDE STATES

def test_worst():
    assert worst({"B": 3e-10, "!B": 1e-10}) == ("B", 3e-10)
    assert worst({"!B": 1e-10, "B": 3e-10}) == ("B", 3e-10)
    assert worst({"B": 2e-10, "!B": 2e-10}) == ("B", 2e-10)
    with pytest.raises(ValueError):
        worst({})


# WRDATA FILES

def test_read_blocks(tmp_path):
    path = tmp_path / "arc.data"
    path.write_text(
        " time v(a) v(y) i(vpwr)\n 0 0 1.8 -1e-6\n 1e-9 1.8 0 -2e-6\n"
        " time v(a) v(y) i(vpwr)\n 0 1.8 0 0\n 1e-9 0 1.8 -3e-6\n 2e-9 0 1.8 0\n")
    first, second = read_blocks(path, count=2)
    assert list(first) == ["time", "v(a)", "v(y)", "i(vpwr)"]
    assert first["i(vpwr)"].tolist() == [-1e-6, -2e-6]
    assert second["time"].tolist() == [0, 1e-9, 2e-9]


@pytest.mark.parametrize("text, count, message", [
    ("time v(a)\n0 0\n1e-9 high\n", None, ":3:"),
    ("time v(a)\n0 0\n1e-9\n", None, ":3:"),
    (None, None, "no such"),
    ("", None, "empty"),
    ("time v(a)\n0 0\n", 2, "1 blocks, expected 2"),
])
def test_read_blocks_garbled(tmp_path, text, count, message):
    path = tmp_path / "arc.data"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_blocks(path, count)


def test_delay_is_negative_when_the_output_switches_first():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    rising = np.array([0.0, 0.6, 1.2, 1.8])
    falling = np.array([1.8, 0.0, 0.0, 0.0])
    assert delay(time, rising, falling, VDD, "rise", "fall") == pytest.approx(0.5 - 1.5)
