import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_multi_liberty

from cimeta import liberty
from cimeta.characterize import constraints

SHARE = 0.005           # of the old value
TIME_FLOOR = 0.5e-3     # ns; a time may move by the larger of this and SHARE
# A change that equals its bound passes, whatever the rounding of the difference of two decimal values.
ROUNDING = 1e-9

KINDS = ("delay", "slew", "energy", "capacitance", "leakage", "constraint", "pulse width")
TABLE_KINDS = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
               "rise_constraint": "constraint", "fall_constraint": "constraint",
               "rise_power": "energy", "fall_power": "energy"}
UNITS = {"delay": "ns", "slew": "ns", "energy": "pJ", "capacitance": "pF", "leakage": "nW",
         "constraint": "ns", "pulse width": "ns"}
CHANGE_UNITS = {"ns": ("ps", 1e3), "pJ": ("fJ", 1e3), "pF": ("fF", 1e3), "nW": ("nW", 1)}

# LIBRARY UNITS (attribute: value that the comparison reads in ns, pF, pJ and nW)
LIBRARY_UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "capacitive_load_unit": "1,pf", "leakage_power_unit": "1nW"}

# ATTRIBUTES THAT MUST NOT CHANGE
CELL_FIXED = ("area", "storage")
PIN_FIXED = ("direction", "function", "state_function", "internal_node", "clock", "max_capacitance", "max_transition")


class CompareError(ValueError):
    """The two files cannot be compared value by value."""


@dataclass
class Entry:
    kind: str
    where: str
    index_1: list       # empty for a single value
    index_2: list       # empty for a single value or a table of one row
    values: list        # rows of values, [[value]] for a single value


@dataclass
class Change:
    kind: str
    where: str
    old: float
    new: float
    bound: float

    @property
    def change(self):
        return self.new - self.old

    @property
    def share(self):
        """The change as a share of its bound."""
        if self.change == 0:
            return 0.0
        return abs(self.change) / self.bound if self.bound > 0 else float("inf")

    @property
    def within(self):
        return abs(self.change) <= self.bound * (1 + ROUNDING)

    def text(self):
        unit = UNITS[self.kind]
        small, scale = CHANGE_UNITS[unit]
        percent = f"{100 * self.change / abs(self.old):+.3f}%" if self.old else "from 0"
        return (f"{self.where}: {self.old:g} to {self.new:g} {unit}, {scale * self.change:+.4g} {small} ({percent}), "
                f"bound {scale * self.bound:.4g} {small}")


# READING
def check_units(path):
    """Fail unless the library states the units that the bounds are written in."""
    group = next(group for group in parse_multi_liberty(Path(path).read_text()) if group.group_name == "library")
    for key, expected in LIBRARY_UNITS.items():
        values = group.get_attributes(key)
        if len(values) != 1:
            raise CompareError(f"{path}: {len(values)} {key} attributes, where one ({expected}) is needed")
        value = values[0]
        if isinstance(value, list):
            text = ",".join(f"{float(part):g}" if isinstance(part, (int, float)) else str(part) for part in value)
        else:
            text = liberty.text_of(value)
        if text.replace(" ", "").lower() != expected.lower():
            raise CompareError(f"{path}: {key} is {text}, where the comparison reads {expected}")


def read(path):
    path = Path(path)
    try:
        library = liberty.read(path)
    except (OSError, ValueError) as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    check_units(path)
    return library


def entries(library, path):
    """{key: Entry} for every value of the library, where a key names cell, pin, related pin, timing type and when."""
    found = {}
    problems = []

    def add(key, entry):
        if key in found:
            problems.append(f"{path}: {entry.where} appears twice")
        found[key] = entry

    for cell in library.cells:
        add((cell.name,), Entry("cell", cell.name, [], [], []))
        if cell.cell_leakage_power is not None:
            add((cell.name, "cell_leakage_power"),
                Entry("leakage", f"{cell.name} cell_leakage_power", [], [], [[cell.cell_leakage_power]]))
        for when, value in cell.leakage:
            add((cell.name, "leakage_power", when),
                Entry("leakage", f"{cell.name} leakage_power when {when}", [], [], [[value]]))
        for pin in cell.pins:
            add((cell.name, pin.name), Entry("pin", f"{cell.name} pin {pin.name}", [], [], []))
            if pin.capacitance is not None:
                add((cell.name, pin.name, "capacitance"),
                    Entry("capacitance", f"{cell.name} pin {pin.name} capacitance", [], [], [[pin.capacitance]]))
            groups = [(arc.related_pin, arc.timing_type, arc.when, arc, liberty.TIMING_TABLES) for arc in pin.timing]
            groups += [(power.related_pin, "internal_power", power.when, power, liberty.POWER_TABLES)
                       for power in pin.internal_power]
            for related, timing_type, when, group, keys in groups:
                label = f"{cell.name} pin {pin.name} from {related or '-'} {timing_type}"
                label += f" when {when}" if when else ""
                add((cell.name, pin.name, related, timing_type, when), Entry("group", label, [], [], []))
                for key in keys:
                    table = getattr(group, key)
                    if table is None:
                        continue
                    kind = TABLE_KINDS[key]
                    if timing_type == "min_pulse_width":
                        kind = "pulse width"
                    add((cell.name, pin.name, related, timing_type, when, key),
                        Entry(kind, f"{label} {key}", table.index_1, table.index_2, table.values))
    return found, problems


def attributes(library):
    """{key: value} of the attributes that the characteriser must leave as they are."""
    found = {}
    for cell in library.cells:
        for key in CELL_FIXED:
            found[(cell.name, key)] = getattr(cell, key)
        for pin in cell.pins:
            for key in PIN_FIXED:
                found[(cell.name, pin.name, key)] = getattr(pin, key)
            for arc in pin.timing:
                found[(cell.name, pin.name, arc.related_pin, arc.timing_type, arc.when, "timing_sense")] = arc.timing_sense
    return found


# BOUNDS
def bound(entry, row, column, old):
    if entry.kind in ("delay", "slew"):
        return max(SHARE * abs(old), TIME_FLOOR)
    if entry.kind in ("constraint", "pulse width"):
        # a table of one row runs over index_1
        slews = [entry.index_1[row], entry.index_2[column]] if entry.index_2 else [entry.index_1[column]]
        return constraints.widest_bracket("pulse" if entry.kind == "pulse width" else "setup", slews) * 1e9
    return SHARE * abs(old)


def point_text(entry, row, column):
    if not entry.index_1:
        return ""
    if entry.index_2:
        return f" at ({entry.index_1[row]:g}, {entry.index_2[column]:g})"
    return f" at ({entry.index_1[column]:g})"


# COMPARISON
def compare(old_path, new_path):
    """Every value of the new file against the old one's, as a list of Change."""
    old_library, new_library = read(old_path), read(new_path)
    if old_library.corner != new_library.corner:
        raise CompareError(f"{old_path} is at {old_library.corner} and {new_path} at {new_library.corner}")

    old, problems = entries(old_library, old_path)
    new, new_problems = entries(new_library, new_path)
    problems += new_problems
    for here, there, here_path, there_path in ((old, new, old_path, new_path), (new, old, new_path, old_path)):
        alone = here.keys() - there.keys()
        for key, entry in here.items():
            # a missing cell, pin or group is reported once, not with every table under it
            if key in alone and not any(key[:length] in alone for length in range(1, len(key))):
                problems.append(f"{entry.where} is in {here_path} but not in {there_path}")

    old_attributes, new_attributes = attributes(old_library), attributes(new_library)
    for key, value in old_attributes.items():
        if key in new_attributes and new_attributes[key] != value:
            problems.append(f"{' '.join(str(part) for part in key if part)} is {value} in {old_path} "
                            f"and {new_attributes[key]} in {new_path}")

    changes = []
    for key, before in old.items():
        after = new.get(key)
        if after is None:
            continue
        if before.kind != after.kind:
            problems.append(f"{before.where} is a {before.kind} in {old_path} and a {after.kind} in {new_path}")
            continue
        moved = [index for index in ("index_1", "index_2") if getattr(before, index) != getattr(after, index)]
        for index in moved:
            problems.append(f"{before.where}: {index} is {getattr(before, index)} in {old_path} "
                            f"and {getattr(after, index)} in {new_path}")
        if moved or before.kind not in KINDS:
            continue
        for row, (old_row, new_row) in enumerate(zip(before.values, after.values)):
            for column, (old_value, new_value) in enumerate(zip(old_row, new_row)):
                changes.append(Change(before.kind, before.where + point_text(before, row, column),
                                      old_value, new_value, bound(before, row, column, old_value)))
    if problems:
        raise CompareError("\n".join(problems))
    if not changes:
        raise CompareError(f"no values to compare in {old_path} and {new_path}")
    return changes


def largest(changes, kind):
    """The change of a kind that takes the largest share of its bound; the first of equals."""
    found = None
    for change in changes:
        if change.kind == kind and (found is None or change.share > found.share):
            found = change
    return found


def report(old_path, new_path, changes):
    print(f"{new_path} against {old_path}: {len(changes)} values, the largest change of each kind for its bound")
    for kind in KINDS:
        change = largest(changes, kind)
        if change is None:
            print(f"  {kind:12} no values")
        else:
            verdict = "within" if change.within else "PAST"
            print(f"  {kind:12} {verdict:6} {change.share:7.1%}  {change.text()}")
    past = [change for change in changes if not change.within]
    for change in past:
        print(f"  past {change.kind}: {change.text()}")
    return 1 if past else 0


def pairs(paths):
    """(old, new) files: each pair of arguments is two files, or two folders compared file by file."""
    found = []
    for old, new in zip(paths[::2], paths[1::2]):
        old, new = Path(old), Path(new)
        if old.is_dir() != new.is_dir():
            raise CompareError(f"{old} and {new}: a folder can only be compared with a folder")
        if not old.is_dir():
            found.append((old, new))
            continue
        old_names = {path.name for path in old.glob("*.lib")}
        new_names = {path.name for path in new.glob("*.lib")}
        if not old_names and not new_names:
            raise CompareError(f"no Liberty files in {old} or {new}")
        if old_names != new_names:
            raise CompareError(f"{old} and {new} hold different Liberty files: "
                               f"{', '.join(sorted(old_names ^ new_names))} in only one of them")
        found += [(old / name, new / name) for name in sorted(old_names)]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m cimeta.compare",
        description="Compare every value of a Liberty file with an older one's: a time may move by the larger "
                    "of 0.5% and 0.5 ps, a capacitance, energy or leakage by 0.5%, and a constraint or pulse width "
                    "by the bracket that its bisection allows.")
    parser.add_argument("paths", nargs="+", metavar="OLD NEW",
                        help="pairs of Liberty files, or of folders whose .lib files are compared by name")
    args = parser.parse_args(argv)
    if len(args.paths) % 2:
        parser.error("give the files in pairs, old then new")

    status = 0
    try:
        found = pairs(args.paths)
    except CompareError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 2
    for old, new in found:
        try:
            changes = compare(old, new)
        except CompareError as error:
            print(f"compare: error: {new} against {old}:\n{error}", file=sys.stderr)
            status = 2
            continue
        status = max(status, report(old, new, changes))
    return status


if __name__ == "__main__":
    sys.exit(main())
