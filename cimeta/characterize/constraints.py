import itertools
import math
import re
from dataclasses import dataclass, field

from cimeta.characterize import decks
from cimeta.liberty import evaluate

# STORED, LATE OR LOST
PUSH_OUT = 0.10     # a stored value may arrive this share of the reference delay late
SETTLED = 0.10      # a node at rest lies within this share of the swing of its rail
CROSSED = 0.5       # a node that must keep its level never passes this share of the swing

# SEARCH
# Every bisection makes a fixed number of trials, so each table point costs the same. The first point of a
# table starts cold. A point on the table's first row or column starts from its neighbour's result, moved
# by SLOPE times the change of ramp between them, with a first step of RAMP_SHARE of that change. Every
# other point starts from its neighbour moved by the change that the row before showed between the same
# two columns, with a first step of NEAR_WIDTH.
COLD_STEPS = 9
EDGE_STEPS = 7
NEAR_STEPS = 6
# At ss the flop's hold of D rising lay about 100 ps above the guess at CLK and D 0.25 ns, and 9 trials left a
# 12 ps bracket there, so its holds take 11.
STORING_HOLD_STEPS = 11
COLD_WIDTH = 32e-12     # s
NEAR_WIDTH = 6e-12      # s
RAMP_SHARE = 0.15
SLOPE = {"setup": 0.0, "hold": 0.0, "pulse": 0.05}   # high pulses grew by 0.02 to 0.17 of the change of ramp
# The flop's low pulse, timed from its trailing edge, grew by 0.13 to 0.21 of the change of ramp.
TRAILING_SLOPE = 0.15
# A pulse's width grows far less than its ramp, so every pulse bracket must close to RESOLUTION, which takes
# more trials off the first row.
PULSE_STEPS = 9
COLD_GUESS = {"setup": 0.0, "hold": 0.0, "pulse": 0.1e-9}
RESOLUTION = 4e-12      # s, widest bracket that gives a result, or for setup and hold RESOLUTION_SHARE of the point's longer ramp
RESOLUTION_SHARE = 0.02
REFERENCE_GAP = 2e-9    # s between the racing edges of the run that gives the reference delay
SHORTEST_PULSE = 1e-12  # s, narrower pulses are simulated at this width
# A pulse under its ramp turns back at its peak. Its trailing edge starts this much after the leading one ends,
# because ngspice warns at every run of a pwl source with two points at one time.
APEX = 1e-15            # s
SETTLE = decks.SETTLE

INDEX = [0.01, 0.25, 1.0]   # ns, related and constrained pin transitions of every constraint table


@dataclass(frozen=True)
class Race:
    """Two input edges whose order decides what a cell stores.

    setup: the constrained edge, then the related (closing) edge gap later; the new value must be stored in time.
    hold: the related edge, then the constrained edge gap later; the old value must stay, or where the related
    edge stores a value (a flop's clock), that value must be stored in time.
    pulse: the pin's leading edge, then its trailing edge gap later; the new value must be stored in time."""
    kind: str
    pin: str
    edge: str
    related: str
    related_edge: str
    path: tuple             # input vectors from the operating point to the state before the race
    observed: str           # the node that must hold the right level: an output, or an internal net (xdut.mid)
    old: int                # its level before the race
    timer: str              # "constrained", "related", or for a pulse "trailing": the edge that the reference delay is timed from
    stores: bool | None = None  # whether the race must store the new value; by default every race but a hold

    @property
    def capture(self):
        return self.kind != "hold" if self.stores is None else self.stores

    @property
    def new(self):
        return 1 - self.old

    @property
    def name(self):
        if self.kind == "pulse":
            return f"{self.pin} {'high' if self.edge == 'rise' else 'low'} pulse with {self.observed} at {self.old}"
        return f"{self.kind} of {self.pin} {self.edge} to {self.related} {self.related_edge}"


@dataclass
class Table:
    key: str                # a name of letters, digits and _ for ngspice's variables
    race: Race
    related: list           # ns; for a pulse, the pin's own transitions
    constrained: list       # ns; empty for a pulse

    def points(self):
        columns = range(len(self.constrained)) if self.constrained else [None]
        return [(row, column) for row in range(len(self.related)) for column in columns]


@dataclass
class Trial:
    point: int
    gap: float
    last: float
    late: float
    peak: float
    deadline: float
    ok: bool


@dataclass
class Found:
    references: dict = field(default_factory=dict)     # timer slew index: (timer edge time, late, last)
    trials: dict = field(default_factory=dict)         # point: [Trial]
    results: dict = field(default_factory=dict)        # point: (have_low, have_high, low, high)


# VERDICT
def verdict(race, vdd, last, late, peak, deadline):
    """stored, late or lost for a race that must store the new value; kept or lost for one that must keep the old."""
    high = (1 - SETTLED) * vdd
    low = SETTLED * vdd
    if race.capture:
        if not (last >= high if race.new else last <= low):
            return "lost"
        return "stored" if late <= deadline else "late"
    settled = last <= low if race.old == 0 else last >= high
    crossed = peak >= CROSSED * vdd if race.old == 0 else peak <= CROSSED * vdd
    return "kept" if settled and not crossed else "lost"


def passes(outcome):
    return outcome in ("stored", "kept")


def verdict_lines(race, vdd, observed, indent):
    """ngspice lines that set last, late, peak and ok after a trial's transient, as verdict() decides."""
    half = CROSSED * vdd
    high, low = (1 - SETTLED) * vdd, SETTLED * vdd
    rising = race.new == 1
    lines = [f"let last = {observed}[length(time) - 1]",
             # the last time the node was still on the old side of half its swing
             f"let late = vecmax(({observed} {'lt' if rising else 'gt'} {half:.6g}) * time)",
             f"let peak = {'vecmax' if race.old == 0 else 'vecmin'}({observed})"]
    if race.capture:
        settled = f"(last ge {high:.6g})" if rising else f"(last le {low:.6g})"
        lines.append(f"let ok = {settled} & (late le deadline)")
    else:
        settled = f"(last le {low:.6g})" if race.old == 0 else f"(last ge {high:.6g})"
        kept = f"(peak lt {half:.6g})" if race.old == 0 else f"(peak gt {half:.6g})"
        lines.append(f"let ok = {settled} & {kept}")
    return [indent + line for line in lines + carry(["last", "late", "peak", "ok"])]


def carry(names):
    """Lines that destroy the transient's plot and keep the named vectors in the const plot, where the search's
    own vectors live. A vector made after a transient belongs to its plot and goes with it."""
    return ([f'set carried_{name} = "$&{name}"' for name in names] + ["destroy all"]
            + [f"let {name} = $carried_{name}" for name in names])


# SEARCH TEXT
def search_lines(key, point, guess, width, steps, trial, indent=""):
    """One bisection in ngspice's control language: `steps` trials, each made by the lines of trial(indent),
    which read the vector gap and set ok. Each trial is echoed, and the bracket goes to result_KEY_POINT."""
    inner = indent + "  "
    lines = [f"{indent}* {key} point {point}",
             f"{indent}let gap = {guess}",
             f"{indent}let width = {width:.6g}",
             f"{indent}let have_low = 0",
             f"{indent}let have_high = 0",
             f"{indent}let low = 0",
             f"{indent}let high = 0",
             f"{indent}let step = 0",
             f"{indent}repeat {steps}",
             *trial(inner),
             f'{inner}echo "trial {key} {point} $&step $&gap $&last $&late $&peak $&deadline $&ok"',
             f"{inner}let step = step + 1",
             f"{inner}if ok",
             f"{inner}  let high = gap",
             f"{inner}  let have_high = 1",
             f"{inner}else",
             f"{inner}  let low = gap",
             f"{inner}  let have_low = 1",
             f"{inner}end",
             f"{inner}if have_low & have_high",
             f"{inner}  let gap = (low + high) / 2",
             f"{inner}else",
             f"{inner}  if have_high",
             f"{inner}    let gap = high - width",
             f"{inner}  else",
             f"{inner}    let gap = low + width",
             f"{inner}  end",
             f"{inner}  let width = width * 2",
             f"{inner}end",
             f"{indent}end",
             f'{indent}echo "result {key} {point} $&have_low $&have_high $&low $&high"',
             # a point with no passing trial hands on its highest gap, and fails when it is read
             f"{indent}let result_{key}_{point} = high",
             f"{indent}if have_high = 0",
             f"{indent}  let result_{key}_{point} = low",
             f"{indent}end"]
    return lines


def ramp(slew_ns):
    return slew_ns * 1e-9 / 0.6


def warm_start(table, point):
    """(guess, first step, steps) of a point's bisection."""
    points = table.points()
    number = points.index(point)
    if number == 0:
        return f"{COLD_GUESS[table.race.kind]:.6g}", COLD_WIDTH, COLD_STEPS
    row, column = point

    def result(at):
        return f"result_{table.key}_{points.index(at)}"

    if row > 0 and column not in (None, 0):
        steps = STORING_HOLD_STEPS if table.race.kind == "hold" and table.race.capture else NEAR_STEPS
        return f"{result((row, column - 1))} + {result((row - 1, column))} - {result((row - 1, column - 1))}", NEAR_WIDTH, steps
    if column not in (None, 0):
        neighbour, moved = (row, column - 1), ramp(table.constrained[column]) - ramp(table.constrained[column - 1])
    else:
        neighbour, moved = (row - 1, column), ramp(table.related[row]) - ramp(table.related[row - 1])
    shift = (TRAILING_SLOPE if table.race.timer == "trailing" else SLOPE[table.race.kind]) * moved
    guess = result(neighbour) + (f" + {shift:.6g}" if shift else "")
    return guess, max(NEAR_WIDTH, RAMP_SHARE * abs(moved)), PULSE_STEPS if table.race.kind == "pulse" else EDGE_STEPS


def widest_bracket(kind, slews):
    """The widest bracket (s) that gives a result, for a race of kind at a point of these transitions (ns)."""
    if kind == "pulse":
        return RESOLUTION
    return max(RESOLUTION, RESOLUTION_SHARE * ramp(max(slews)))


def resolution(table, point):
    row, column = point
    slews = [table.related[row]] + ([table.constrained[column]] if column is not None else [])
    return widest_bracket(table.race.kind, slews)


# RACE STIMULUS
def race_slots(cell, race):
    """{pin: number of edges} that the race's run of vectors, or its two racing edges, need."""
    slots = {pin: len(edges) for pin, edges in decks.edges_of(cell, list(race.path)).items()}
    racing = {pin: 0 for pin in cell.inputs}
    racing[race.related] += 1
    racing[race.pin] += 1
    return {pin: max(slots[pin], racing[pin], 1) for pin in cell.inputs}


def place_lines(cell, race, related_ramp, constrained_ramp, vdd, indent):
    """ngspice lines that place the racing edges for the vector gap from the settled state before the race,
    and set timer_at and edges_end."""
    before = dict(zip(cell.inputs, race.path[-1]))
    start = decks.START
    lines = []

    def put(pin, slot, start_name, ramp_value, level):
        names = decks.slot_names(pin, slot)
        return [f"alterparam {names[0]} = $&{start_name}", f"alterparam {names[1]} = {ramp_value}",
                f"alterparam {names[2]} = {level}"]

    if race.kind == "pulse":
        pin = race.pin
        peak = vdd if race.edge == "rise" else 0.0
        rest = vdd * before[pin]
        lines += ["let pulse = gap",
                  f"if pulse lt {SHORTEST_PULSE:g}",
                  f"  let pulse = {SHORTEST_PULSE:g}",
                  "end",
                  f"let timer_at = {start + related_ramp / 2:.9g}",
                  f"let lead_at = {start:.9g}",
                  "if pulse lt " + f"{related_ramp:.9g}",
                  # the edges meet before the rail: the pin turns back at half its swing plus pulse / 2R of it
                  f"  let lead_ramp = ({related_ramp:.9g} + pulse) / 2",
                  f"  let top = {rest:g} + ({peak - rest:g}) * lead_ramp / {related_ramp:.9g}",
                  f"  let trail_at = {start:.9g} + lead_ramp + {APEX:g}",
                  "else",
                  f"  let lead_ramp = {related_ramp:.9g}",
                  f"  let top = {peak:g}",
                  f"  let trail_at = {start:.9g} + pulse",
                  "end",
                  "let edges_end = trail_at + lead_ramp",
                  # Both edges have the leading edge's slope, so the trailing edge crosses half its swing the
                  # pulse after the leading one, also where a short pulse turns back before its rail.
                  *([f"let timer_at = {start + related_ramp / 2:.9g} + pulse"] if race.timer == "trailing" else []),
                  f"alterparam {decks.slot_names(pin, 1)[0]} = $&lead_at",
                  f"alterparam {decks.slot_names(pin, 1)[1]} = $&lead_ramp",
                  f"alterparam {decks.slot_names(pin, 1)[2]} = $&top",
                  f"alterparam {decks.slot_names(pin, 2)[0]} = $&trail_at",
                  f"alterparam {decks.slot_names(pin, 2)[1]} = $&lead_ramp",
                  f"alterparam {decks.slot_names(pin, 2)[2]} = {rest:g}"]
        return [indent + line for line in lines]

    constrained = (race.pin, 1, constrained_ramp, vdd * (race.edge == "rise"))
    related = (race.related, 1, related_ramp, vdd * (race.related_edge == "rise"))
    first, second = (constrained, related) if race.kind == "setup" else (related, constrained)
    lines += [f"let first_at = {start + first[2] / 2:.9g}",
              f"if {second[2] / 2 - first[2] / 2:.9g} - gap gt 0",
              f"  let first_at = {start + second[2] / 2:.9g} - gap",
              "end",
              "let second_at = first_at + gap",
              f"let first_start = first_at - {first[2] / 2:.9g}",
              f"let second_start = second_at - {second[2] / 2:.9g}",
              f"let edges_end = first_at + {first[2] / 2:.9g}",
              f"if second_at + {second[2] / 2:.9g} gt edges_end",
              f"  let edges_end = second_at + {second[2] / 2:.9g}",
              "end"]
    lines += put(first[0], first[1], "first_start", f"{first[2]:.9g}", f"{first[3]:g}")
    lines += put(second[0], second[1], "second_start", f"{second[2]:.9g}", f"{second[3]:g}")
    timed = constrained if race.timer == "constrained" else related
    lines.append(f"let timer_at = {'first_at' if timed is first else 'second_at'}")
    return [indent + line for line in lines]


def run_lines(race, vdd, reference, indent, step=decks.STEP):
    """Transient to SETTLE after the later of the deadline and the racing edges' end, then the verdict."""
    lines = [f"let deadline = timer_at + {1 + PUSH_OUT:g} * {reference}",
             "let stop_at = edges_end",
             "if deadline gt stop_at",
             "  let stop_at = deadline",
             "end",
             f"let stop_at = stop_at + {SETTLE:g}",
             decks.snap("stop_at", "edges_end", step=step),
             "reset",
             "delete all",
             "stop when time > $&stop_at",
             f"tran {step:g} {decks.TIMEOUT:g} 0 {step:g}"]
    return [indent + line for line in lines] + verdict_lines(race, vdd, f"v({race.observed})", indent)


def timer_slews(table):
    """The transitions of the edge that the reference delay is timed from, one reference run each."""
    return table.constrained if table.race.timer == "constrained" and table.constrained else table.related


def reference_lines(cell, table, vdd, step=decks.STEP):
    """Runs with the racing edges REFERENCE_GAP apart in the order that stores the new value, which give the
    delay from the timer edge for each of its transitions."""
    race = table.race
    observed = f"v({race.observed})"
    done = f"{observed} > {0.99 * vdd:.6g}" if race.new else f"{observed} < {0.01 * vdd:.6g}"
    gap = REFERENCE_GAP if race.capture else -REFERENCE_GAP
    lines = []
    for index, slew in enumerate(timer_slews(table)):
        timed_by_constrained = race.timer == "constrained" and table.constrained
        related = ramp(table.related[0] if timed_by_constrained else slew)
        constrained = ramp(slew if timed_by_constrained else (table.constrained or [0.0])[0])
        lines += [f"* {table.key} reference at {slew} ns",
                  f"let gap = {gap:g}",
                  *place_lines(cell, race, related, constrained, vdd, ""),
                  "reset",
                  "delete all",
                  f"stop when {done} when time > $&edges_end",
                  f"tran {step:g} {decks.TIMEOUT:g} 0 {step:g}",
                  f"let settled = time[length(time) - 1] + {SETTLE:g}",
                  decks.snap("settled", "edges_end", step=step),
                  "delete all",
                  "stop when time > $&settled",
                  "resume",
                  f"let last = {observed}[length(time) - 1]",
                  f"let late = vecmax(({observed} {'lt' if race.new else 'gt'} {CROSSED * vdd:.6g}) * time)",
                  *carry(["last", "late"]),
                  f"let reference_{table.key}_{index} = late - timer_at",
                  f'echo "reference {table.key} {index} $&timer_at $&late $&last"']
    return lines


def table_lines(cell, table, vdd, step=decks.STEP):
    lines = reference_lines(cell, table, vdd, step)
    race = table.race
    for number, point in enumerate(table.points()):
        row, column = point
        guess, width, steps = warm_start(table, point)
        related = ramp(table.related[row])
        constrained = ramp(table.constrained[column]) if column is not None else 0.0
        timed = table.constrained[column] if race.timer == "constrained" and column is not None else table.related[row]
        reference = f"reference_{table.key}_{timer_slews(table).index(timed)}"

        def trial(indent, related=related, constrained=constrained, reference=reference):
            return place_lines(cell, race, related, constrained, vdd, indent) + run_lines(race, vdd, reference, indent, step)

        lines += search_lines(table.key, number, guess, width, steps, trial)
    return lines


def constraint_deck(cell, corner, netlist, tables, load, nets, step=decks.STEP, models=None):
    """One session that, for each table, settles the state before its race once, then runs the references and
    every bisection from the operating point on the nodesets that it leaves."""
    vdd = corner.vdd
    given, checked = nets
    slots = {pin: max(race_slots(cell, table.race)[pin] for table in tables) for pin in cell.inputs}
    lines = [
        decks.header(f"{cell.name} {len(tables)} constraint tables, {corner.name}", cell, corner, netlist, models),
        f".param load={load}p",
        *decks.slot_sources(cell, slots),
        *decks.nodeset_lines(given),
        *(f"cload_{output.lower()} {output} 0 {{load}}" for output in cell.outputs),
        decks.instance(cell),
        ".control",
    ]
    for table in tables:
        race = table.race
        lines += [f"* {race.name}",
                  *decks.settle_lines(cell, table.key, list(race.path), slots, given, checked, vdd),
                  *decks.state_lines(cell, table.key, race.path[-1], slots, checked, vdd)]
        lines += table_lines(cell, table, vdd, step)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# READING THE LOG
LINE = re.compile(r"^(trial|result|reference) (\w+) (.*)$")


def finite(words):
    values = [float(word) for word in words]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    return values


def read_log(text, keys):
    """{table key: Found} from the echoed lines of a session's log."""
    found = {key: Found() for key in keys}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, key, rest = match.groups()
        if key not in found:
            raise ValueError(f"line {number}: {kind} for table {key}, which the session does not hold")
        words = rest.split()
        try:
            if kind == "trial" and len(words) == 8:
                point, step, *values, ok = words
                if ok not in ("0", "1"):
                    raise ValueError(f"ok is {ok}")
                trial = Trial(int(point), *finite(values), ok == "1")
                trials = found[key].trials.setdefault(trial.point, [])
                if int(step) != len(trials):
                    raise ValueError(f"step {step} follows {len(trials)} trials")
                trials.append(trial)
            elif kind == "result" and len(words) == 5:
                found[key].results[int(words[0])] = (int(words[1]), int(words[2]), *finite(words[3:]))
            elif kind == "reference" and len(words) == 4:
                found[key].references[int(words[0])] = tuple(finite(words[1:]))
            else:
                raise ValueError(f"{len(words)} words")
        except ValueError as error:
            raise ValueError(f"line {number}: {line.strip()!r} is not a {kind} line ({error})") from None
    return found


def reference_delays(table, found, vdd):
    """The delay from the timer edge in each reference run, which must store the new value."""
    race = table.race
    delays = []
    for index, slew in enumerate(timer_slews(table)):
        if index not in found.references:
            raise ValueError(f"{race.name}: no reference run at {slew} ns")
        timer_at, late, last = found.references[index]
        if not (last >= (1 - SETTLED) * vdd if race.new else last <= SETTLED * vdd):
            raise ValueError(f"{race.name}: the reference run at {slew} ns does not store the new value "
                             f"({race.observed} ends at {last:.4g} V)")
        delays.append(late - timer_at)
    return delays


def search_gaps(first, width, verdicts):
    """The gaps that the search tries, from its first gap and first step, given each trial's verdict."""
    gaps, low, high = [first], None, None
    for ok in verdicts:
        gap = gaps[-1]
        if ok:
            high = gap
        else:
            low = gap
        if low is not None and high is not None:
            gaps.append((low + high) / 2)
        else:
            gaps.append(high - width if high is not None else low + width)
            width *= 2
    return gaps[:len(verdicts)]


# ngspice echoes six significant digits, so a figure may lie this share of itself from the value it compared
PRINTED = 5e-6


def printed_tie(race, vdd, trial):
    """Whether the trial's printed figures lie within their printing of a verdict either way, so that only
    ngspice's own comparison, made before printing, decides it."""
    outcomes = set()
    for last, late, peak, deadline in itertools.product(*((value * (1 - PRINTED), value * (1 + PRINTED))
                                                           for value in (trial.last, trial.late, trial.peak, trial.deadline))):
        outcomes.add(passes(verdict(race, vdd, last, late, peak, deadline)))
    return len(outcomes) == 2


def bracket(table, point, trials, steps, vdd, width, widest=RESOLUTION):
    """(failing gap, passing gap) of one point, from its trials: every verdict is taken again here and must
    agree with ngspice's, and the passing gaps must all lie above the failing ones."""
    where = f"{table.race.name}, point {point}"
    if len(trials) != steps:
        raise ValueError(f"{where}: {len(trials)} trials, where the search makes {steps}")
    expected = search_gaps(trials[0].gap, width, [trial.ok for trial in trials])
    # The search starts from the first gap as ngspice holds it, and the log gives it with six digits, so that
    # rounding stays in every later gap however small it grows.
    for trial, gap in zip(trials, expected):
        if abs(trial.gap - gap) > 1e-5 * (abs(gap) + abs(trials[0].gap)) + 1e-16:
            raise ValueError(f"{where}: trial at {trial.gap * 1e12:.6g} ps, where the search goes to {gap * 1e12:.6g} ps")
    passing, failing = [], []
    for trial in trials:
        outcome = verdict(table.race, vdd, trial.last, trial.late, trial.peak, trial.deadline)
        if passes(outcome) != trial.ok and not printed_tie(table.race, vdd, trial):
            raise ValueError(f"{where}: at {trial.gap * 1e12:.4g} ps ngspice gives {'a pass' if trial.ok else 'a failure'} "
                             f"and the rule gives {outcome}")
        (passing if trial.ok else failing).append(trial.gap)
    if not passing or not failing:
        side = "every trial passes" if passing else "every trial fails"
        gaps = ", ".join(f"{trial.gap * 1e12:.4g}" for trial in trials)
        raise ValueError(f"{where}: no bracket after {steps} trials, {side} (gaps {gaps} ps)")
    low, high = max(failing), min(passing)
    if low > high:
        raise ValueError(f"{where}: fails at {low * 1e12:.4g} ps above a pass at {high * 1e12:.4g} ps")
    # the gaps come back with six digits
    if high - low > widest + 1e-15:
        raise ValueError(f"{where}: the bracket is still {(high - low) * 1e12:.4g} ps wide after {steps} trials, "
                         f"wider than {widest * 1e12:.4g} ps")
    return low, high


def results(table, found, vdd):
    """{point: the least passing gap (s)}, checked against the bracket that ngspice reported."""
    reference_delays(table, found, vdd)
    values = {}
    for number, point in enumerate(table.points()):
        _, width, steps = warm_start(table, point)
        low, high = bracket(table, number, found.trials.get(number, []), steps, vdd, width, resolution(table, point))
        reported = found.results.get(number)
        if reported is None:
            raise ValueError(f"{table.race.name}, point {number}: no result line")
        if reported[:2] != (1, 1) or abs(reported[2] - low) > 1e-14 or abs(reported[3] - high) > 1e-14:
            raise ValueError(f"{table.race.name}, point {number}: ngspice reports the bracket {reported}, "
                             f"the trials give {low:.6g} to {high:.6g}")
        values[point] = high
    return values


# LATCH
def latch_races(cell, output):
    """Setup and hold of the data pin against the closing edge, and the shortest open pulse, for each
    level that the output can be given."""
    storage = cell.storage
    clock, data = storage.clock, storage.data
    reached = cell.reached()
    opening = "rise" if evaluate(storage.enable, {clock: 1}) else "fall"
    closing = "fall" if opening == "rise" else "rise"
    races = []
    for old in (0, 1):
        for kind in ("setup", "hold"):
            # open, with the data at the old level
            state = {clock: int(opening == "rise"), data: old}
            vector = tuple(state[pin] for pin in cell.inputs)
            path = tuple(reached[vector, old])
            stored = cell.value(output, state, old)
            races.append(Race(kind, data, "fall" if old else "rise", clock, closing, path, output, stored, "constrained"))
        # closed, with the new level waiting at the data pin
        state = {clock: int(opening == "fall"), data: 1 - old}
        vector = tuple(state[pin] for pin in cell.inputs)
        path = tuple(reached[vector, old])
        races.append(Race("pulse", clock, opening, clock, closing, path, output, cell.value(output, state, old), "related"))
    return races


# FLOP
def clock_races(cell, observed, start, data=True):
    """Setup and hold of the data pin against the capturing clock edge (where data is set), and the shortest high
    and low pulses of the clock, for each level that the observed node can be given. start(pin levels, old) gives
    the run of vectors to the state before a race with old on the observed node, and the observed node's level
    there. Every race stores the new value, and every reference delay is timed from the capturing clock edge."""
    storage = cell.storage
    clock, data_pin = storage.clock, storage.data
    capturing = "rise" if evaluate(storage.clocked_on, {clock: 1}) else "fall"
    idle = int(capturing == "fall")

    races = []
    for old in (0, 1):
        new = 1 - old
        towards, back = ("rise", "fall") if new else ("fall", "rise")
        # data at the old level, moving to the new one before the clock edge
        if data:
            path, level = start({clock: idle, data_pin: old}, old)
            races.append(Race("setup", data_pin, towards, clock, capturing, path, observed, level, "related"))
        # data at the new level, moving back after the clock edge
        path, stored = start({clock: idle, data_pin: new}, old)
        if data:
            races.append(Race("hold", data_pin, back, clock, capturing, path, observed, stored, "related", stores=True))
        # the capturing edge, then the clock turns back the gap later
        races.append(Race("pulse", clock, capturing, clock, "fall" if capturing == "rise" else "rise", path,
                          observed, stored, "related"))
        # the clock turns away and comes back the gap later with the capturing edge
        path, level = start({clock: 1 - idle, data_pin: new}, old)
        races.append(Race("pulse", clock, "fall" if capturing == "rise" else "rise", clock, capturing, path,
                          observed, level, "trailing"))
    return races


def flop_races(cell, output):
    reached = cell.reached()

    def start(state, old):
        return tuple(reached[tuple(state[pin] for pin in cell.inputs), old]), cell.value(output, state, old)

    return clock_races(cell, output, start)


# CHAIN OF FLOPS
def chain_races(cell, output):
    """The first stage's races of the flop, observed on the net after it (xdut.mid), and the clock pulses of
    every later stage, observed on the net after that stage or on the output. Q shows the first stage's earlier
    value at every clock edge, so it can't time the data pin. In each race only the observed stage changes:
    the stages before it hold the new value, fed by the data pin at that level, and those after it the old one."""
    storage = cell.storage
    reached = cell.reached()
    count = len(storage.states)
    nodes = [f"xdut.{net}" for net in storage.nets] + [output]
    if len(nodes) != count:
        raise ValueError(f"{cell.name}: {len(storage.nets)} nets for the {count - 1} stages before the last")
    races = []
    for stage, observed in enumerate(nodes):
        def start(state, old, stage=stage):
            stored = (1 - old,) * stage + (old,) * (count - stage)
            vector = tuple(state[pin] for pin in cell.inputs)
            if (vector, stored) not in reached:
                raise ValueError(f"{cell.name}: no run reaches {dict(state)} with {stored} stored")
            return tuple(reached[vector, stored]), old

        races += clock_races(cell, observed, start, data=stage == 0)
    return races


RACES = {"latch": latch_races, "ff": flop_races, "statetable": chain_races}
