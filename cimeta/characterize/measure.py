"""Delay, slew, energy and charge measured on ngspice waveforms."""

import math
from pathlib import Path

import numpy as np

DIRECTIONS = ("rise", "fall")


# WRDATA FILES

def number(word):
    try:
        return float(word)
    except ValueError:
        return None


def read_blocks(path, count=None):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")

    blocks = []
    names = rows = None
    header_line = 0
    line_number = 0

    def close():
        if names is None:
            return
        if not rows:
            raise ValueError(f"{path}:{header_line}: header with no rows below it")
        table = np.array(rows)
        block = {}
        for column, name in enumerate(names):
            block.setdefault(name, table[:, column])   # without wr_singlescale every vector repeats the time column
        blocks.append(block)

    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        values = [number(word) for word in words]

        # header
        if all(value is None for value in values):
            close()
            names, rows, header_line = words, [], line_number
            continue

        # row
        if names is None:
            raise ValueError(f"{path}:{line_number}: numbers before any header line")
        if None in values:
            raise ValueError(f"{path}:{line_number}: {line.strip()!r} is not a row of numbers")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{line_number}: value is not finite")
        if len(values) != len(names):
            raise ValueError(f"{path}:{line_number}: {len(values)} values under a header of {len(names)} names (line {header_line})")
        rows.append(values)
    close()

    if not blocks:
        raise ValueError(f"{path}: empty wrdata file")
    if count is not None and len(blocks) != count:
        raise ValueError(f"{path}:{line_number}: {len(blocks)} blocks, expected {count}")
    return blocks


# CROSSINGS

def crossing(time, wave, level, direction, after=0.0):
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise ValueError(f"time and wave differ in shape: {time.shape} and {wave.shape}")

    # distance below the level, seen as a rise
    below = level - wave if direction == "rise" else wave - level
    index = np.flatnonzero((below[:-1] > 0) & (below[1:] <= 0)) + 1
    times = time[index - 1] + (time[index] - time[index - 1]) * below[index - 1] / (below[index - 1] - below[index])
    times = times[times >= after]
    if times.size == 0:
        raise ValueError(f"no {direction} crossing of {level:g} after {after:g} s")
    return float(times[0])


def delay(time, input_wave, output_wave, vdd, input_direction, output_direction, threshold=0.5, after=0.0):
    # The output is searched from `after`, not from the input's crossing: under a slow
    # input a gate whose trip point is off centre switches first, and the delay is negative.
    level = threshold * vdd
    start = crossing(time, input_wave, level, input_direction, after)
    return crossing(time, output_wave, level, output_direction, after) - start


def slew(time, wave, vdd, direction, low=0.2, high=0.8, after=0.0):
    first, second = (low, high) if direction == "rise" else (high, low)
    start = crossing(time, wave, first * vdd, direction, after)
    return crossing(time, wave, second * vdd, direction, start) - start


# INTEGRALS

def integral(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start:
        raise ValueError(f"window stops at {stop:g} s, not after its start at {start:g} s")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the samples ({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def charge(time, current, start, stop):
    # ngspice gives the current into the source's positive node, so a delivering supply reads negative
    return -integral(time, current, start, stop)


def energy(time, current, vdd, start, stop, leakage_current=0.0, load_charge=0.0):
    drawn = vdd * charge(time, current, start, stop)
    return drawn - leakage_current * vdd * (stop - start) - load_charge * vdd


# SIDE STATES

def worst(values, key=None):
    if not values:
        raise ValueError("no side states to choose from")
    key = key or (lambda value: value)
    return max(values.items(), key=lambda item: key(item[1]))
