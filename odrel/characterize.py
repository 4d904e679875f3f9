"""Timing, power and leakage of a cell at one corner, from one ngspice session on the netlist that
`signoff extract` writes. The session loads the models once and runs one short transient per
input edge, side state and grid point, each from the operating point of its starting state.
Delay and slew tables keep the slowest side state that their `when` allows, and energies are
the mean over those states."""

import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from odrel import kit, logic, source

# table axes: input slew in ns (20 to 80 %) and output load in pF
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.002, 0.008, 0.03, 0.1)
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_AT = 0.5

# an output's max_capacitance is the load at which its slowest slew reaches this (ns)
MAX_TRANSITION = SLEWS[-1]

# pin capacitance is taken at this grid point (slew, load index)
CAPACITANCE_AT = (1, 0)

# Each edge gets its ramp plus this much time to settle, in ns and ns per pF of load.
# A window that ends before the output is within SETTLED of its rail is an error.
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 120.0
SETTLED = 0.01
START_NS = 0.5

# The time step is held near the output's edge rate, which grows with load. The default
# chgtol of 10 fC is above the charges measured here, so it is lowered. gmin is lowered
# from ngspice's 1e-12 S too, which added up to 11 % to the leakage of xor2_1 at tt.
GMIN = 1e-15
OPTIONS = f"method=gear chgtol=1e-17 gmin={GMIN:g}"
STEP_SHARE = 1 / 200
STEP_NS = 0.003
STEP_NS_PER_PF = 1.0

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": 0, "VNB": 0}
OUTPUTS = ("X", "Y")


class CharacterizeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{self.temp:03.0f}C_{volts}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 25),
    "ss": Corner("ss", "ss", 1.6, 100),
}


def check_point(slew, load):
    """A table point must lie on the grid's span; the tables are never extrapolated."""
    if not SLEWS[0] <= slew <= SLEWS[-1]:
        raise CharacterizeError(f"slew {slew} ns is outside the grid, {SLEWS[0]} to {SLEWS[-1]} ns")
    if not LOADS[0] <= load <= LOADS[-1]:
        raise CharacterizeError(f"load {load} pF is outside the grid, {LOADS[0]} to {LOADS[-1]} pF")


def ramp_ns(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def period_ns(slew, load):
    return ramp_ns(slew) + SETTLE_NS + SETTLE_NS_PER_PF * load


def step_max(slew, load):
    return min(period_ns(slew, load) * STEP_SHARE, STEP_NS + STEP_NS_PER_PF * load)


# edges and trains

@dataclass(frozen=True)
class Edge:
    pin: str
    rise: bool
    side: tuple          # ((pin, level), ...) of the other inputs
    before: int          # output level before the edge
    after: int

    @property
    def switches(self):
        return self.before != self.after

    @property
    def sense(self):
        if not self.switches:
            return None
        return "positive_unate" if (self.after == 1) == self.rise else "negative_unate"

    def describe(self):
        side = ", ".join(f"{pin}={level}" for pin, level in self.side)
        edge = "rise" if self.rise else "fall"
        return f"{self.pin} {edge}" + (f" with {side}" if side else "")


def edges(function):
    """Every input edge in every state of the other inputs, inputs in order, rise first."""
    found = []
    for pin in function.inputs:
        side = [name for name in function.inputs if name != pin]
        for state in function.states():
            if state[pin]:
                continue
            for rise in (True, False):
                before = dict(state, **{pin: int(not rise)})
                after = dict(state, **{pin: int(rise)})
                found.append(Edge(pin, rise, tuple((name, state[name]) for name in side),
                                  function.value(before), function.value(after)))
    return found


# the deck

@dataclass
class Measure:
    name: str
    edge: Edge
    slew: int
    load: int
    kind: str


@dataclass
class Deck:
    text: str
    measures: list
    leakage: dict        # measure name -> input state
    slews: tuple
    loads: tuple


def subckt_ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacterizeError(f"{netlist}: no .subckt {name}")


def _number(value):
    return f"{value:.6g}"


def edge_sources(function, edge, vdd, begin, ramp):
    """alter lines that set every input source for one edge: a ramp from begin on the edge's
    input, and the edge's side state on the others"""
    levels = dict(edge.side)
    lines = []
    for driven in function.inputs:
        if driven == edge.pin:
            first, last = vdd * (not edge.rise), vdd * edge.rise
            points = f"0 {first:g} {_number(begin)} {first:g} {_number(begin + ramp)} {last:g}"
        else:
            points = f"0 {vdd * levels[driven]:g}"
        lines.append(f"alter @v{driven.lower()}[pwl] = [ {points} ]")
    return lines


def slew_measure(node, rising, vdd):
    # A fast input can couple the output past the near threshold in a dip that recovers before
    # the edge, so both thresholds take their last crossing. The output must have settled by
    # the window's end (collect checks it), which puts both crossings on the final edge.
    edge = "rise" if rising else "fall"
    first, second = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
    return f"trig v({node}) val={first * vdd:g} {edge}=last targ v({node}) val={second * vdd:g} {edge}=last"


def deck(name, netlist, function, output, corner, slews=SLEWS, loads=LOADS):
    for slew in slews:
        for load in loads:
            check_point(slew, load)
    ports = subckt_ports(netlist, name)
    known = set(function.inputs) | set(SUPPLIES) | {output}
    if set(ports) != known:
        raise CharacterizeError(f"{netlist}: ports {' '.join(ports)} are not the inputs, {output} and the supplies")
    vdd = corner.vdd
    models = kit.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    out = output.lower()
    lines = [
        f"* {name} at {corner.label}, written by odrel.characterize",
        f'.lib "{models}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f"xdut {' '.join(port.lower() for port in ports)} {name}",
    ]
    for supply, level in SUPPLIES.items():
        lines.append(f"v{supply.lower()} {supply.lower()} 0 {vdd if level == 'vdd' else 0:g}")
    for pin in function.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 dc 0 pwl(0 0 1 0)")
    lines.append(f"cload {out} 0 {_number(loads[0] * 1e-12)}")
    lines.append(".control")

    # leakage in every input state
    leakage = {}
    for number, state in enumerate(function.states()):
        for pin in function.inputs:
            lines.append(f"alter v{pin.lower()} dc = {vdd * state[pin]:g}")
        lines.append("op")
        label = f"leak{number}"
        lines.append(f"let {label} = -{vdd:g} * (i(vvpwr) + i(vvpb))")
        lines.append(f"print {label}")
        leakage[label] = state
    for pin in function.inputs:
        lines.append(f"alter v{pin.lower()} dc = 0")

    # one transient per edge, each from the operating point of its starting state; an edge
    # that leaves the output as it was runs at the least load only
    measures = []
    half = DELAY_AT * vdd
    begin = START_NS * 1e-9
    for slew_index, slew in enumerate(slews):
        ramp = ramp_ns(slew) * 1e-9
        for load_index, load in enumerate(loads):
            end = begin + period_ns(slew, load) * 1e-9
            lines.append(f"alter cload = {_number(load * 1e-12)}")
            for number, edge in enumerate(edges(function)):
                if not edge.switches and load_index:
                    continue
                lines += edge_sources(function, edge, vdd, begin, ramp)
                step = min(ramp_ns(slew) / 20, 0.005) * 1e-9
                # A transient that fails must leave no earlier plot for its measures to read.
                lines.append("destroy all")
                lines.append(f"tran {_number(step)} {_number(end + begin)} 0 {_number(step_max(slew, load) * 1e-9)}")
                tag = f"e{number}s{slew_index}l{load_index}"
                into = "rise" if edge.rise else "fall"
                window = f"from=0 to={_number(end)}"

                def measure(kind, text):
                    lines.append(f"meas tran {kind}_{tag} {text}")
                    measures.append(Measure(f"{kind}_{tag}", edge, slew_index, load_index, kind))

                if edge.switches:
                    out_edge = "rise" if edge.after else "fall"
                    measure("d", f"trig v({edge.pin.lower()}) val={half:g} {into}=1 "
                                 f"targ v({out}) val={half:g} {out_edge}=1")
                    measure("t", slew_measure(out, edge.after, vdd))
                measure("p", f"integ i(vvpwr) {window}")
                measure("b", f"integ i(vvpb) {window}")
                measure("q", f"integ i(v{edge.pin.lower()}) {window}")
                measure("v", f"find v({out}) at={_number(end)}")
    lines += [".endc", ".end"]
    return Deck("\n".join(lines) + "\n", measures, leakage, tuple(slews), tuple(loads))


# running and reading

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED = re.compile(r"^\s*meas\s+tran\s+(\w+)\s.*failed", re.IGNORECASE)


def run(deck_text, folder):
    """ngspice in batch mode in its own folder, one thread: the printed text and exit status."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(text)
    return text, result.returncode


def first_error(text):
    for line in text.splitlines():
        if line.lower().startswith("error"):
            return line.strip()
    return "no error line"


def read_values(text, names):
    """The value that ngspice printed as 'name = number' for each of the names, and the names
    whose measure it reports as failed. A value that is not a number, or a name printed twice,
    is an error and never a zero."""
    names = {name.lower() for name in names}
    values, failed = {}, set()
    for line in text.splitlines():
        match = FAILED.match(line)
        if match and match.group(1).lower() in names:
            failed.add(match.group(1).lower())
            continue
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            number = float(value)
        except ValueError:
            raise CharacterizeError(f"ngspice printed '{line.strip()}', which is not a number") from None
        if not math.isfinite(number):
            raise CharacterizeError(f"ngspice printed '{line.strip()}'")
        if name in values:
            raise CharacterizeError(f"ngspice printed {name} twice")
        values[name] = number
    return values, failed


# results

@dataclass
class Sample:
    edge: Edge
    delay: float = None   # ns
    slew: float = None    # ns
    energy: float = None  # pJ, internal
    charge: float = None  # pC from the input


@dataclass
class Arc:
    pin: str
    related: str
    sense: str
    when: str            # None when every state has this sense
    tables: dict = field(default_factory=dict)   # cell_rise, cell_fall, rise_transition, fall_transition
    power: dict = field(default_factory=dict)    # rise_power, fall_power


@dataclass
class InputPower:
    pin: str
    when: str
    power: dict          # rise_power, fall_power: one value per slew


@dataclass
class Result:
    name: str
    corner: Corner
    function: logic.Function
    output: str
    area: float
    arcs: list
    capacitance: dict    # pin -> (rise, fall) in pF
    max_capacitance: float   # pF
    input_power: list
    leakage: list        # (when, nW)
    seconds: float = 0.0


def collect(deck, values, failed, corner, name):
    """Samples per (edge, slew index, load index) from ngspice's values."""
    vdd = corner.vdd
    grouped = {}
    for measure in deck.measures:
        key = (measure.edge, measure.slew, measure.load)
        grouped.setdefault(key, {})[measure.kind] = measure.name
    leakage = {}
    for label, state in deck.leakage.items():
        if label not in values:
            raise CharacterizeError(f"{name} at {corner.label}: no leakage for state {state}")
        leakage[tuple(sorted(state.items()))] = values[label]
    samples = {}
    for (edge, slew, load), names in grouped.items():
        where = f"{name} at {corner.label}: {edge.describe()}, slew {deck.slews[slew]} ns, load {deck.loads[load]} pF"
        got = {}
        for kind, label in names.items():
            if label not in values:
                reason = "its measure failed" if label in failed else "ngspice printed no value"
                raise CharacterizeError(f"{where}: no {KINDS[kind]} ({label}); {reason}")
            got[kind] = values[label]
        final = got["v"]
        if abs(final - edge.after * vdd) > SETTLED * vdd:
            raise CharacterizeError(f"{where}: the output is at {final:.3f} V at the end of the window; "
                                    f"it must settle to within {SETTLED:.0%} of its rail")
        load_pf = deck.loads[load]
        window = (START_NS + period_ns(deck.slews[slew], load_pf)) * 1e-9
        state = dict(edge.side)
        before = dict(state, **{edge.pin: 1 - int(edge.rise)})
        after = dict(state, **{edge.pin: int(edge.rise)})
        leak = (leakage[tuple(sorted(before.items()))] + leakage[tuple(sorted(after.items()))]) / 2
        supplied = -vdd * (got["p"] + got["b"])
        energy = supplied - leak * window
        if edge.after and edge.switches:
            energy -= load_pf * 1e-12 * vdd ** 2
        sample = Sample(edge, energy=energy * 1e12, charge=abs(got["q"]) * 1e12)
        if (got["q"] < 0) != edge.rise:
            raise CharacterizeError(f"{where}: the input's charge has the wrong sign ({got['q']:.3e} C)")
        if edge.switches:
            sample.delay = got["d"] * 1e9
            sample.slew = got["t"] * 1e9
            if sample.slew <= 0:
                raise CharacterizeError(f"{where}: output slew {sample.slew:.4g} ns is not positive")
        samples[(edge, slew, load)] = sample
    return samples, leakage


KINDS = {"d": "delay", "t": "output slew", "p": "VPWR charge", "b": "VPB charge",
         "q": "input charge", "v": "output level at the window's end"}


def slowest(samples):
    """The sample with the greatest delay; equal delays keep the first."""
    best = None
    for sample in samples:
        if best is None or sample.delay > best.delay:
            best = sample
    return best


def arcs_of(function, output, samples, shape):
    """Timing groups per input: one per sense, with a `when` only where the senses differ."""
    slews, loads = shape
    arcs = []
    for pin in function.inputs:
        side = [name for name in function.inputs if name != pin]
        switching = sorted({edge for edge, _, _ in samples if edge.pin == pin and edge.switches},
                           key=lambda edge: (edge.side, not edge.rise))
        senses = {}
        for edge in switching:
            senses.setdefault(edge.sense, []).append(edge)
        for sense in ("positive_unate", "negative_unate"):
            if sense not in senses:
                continue
            group = senses[sense]
            when = None
            if len(senses) > 1:
                when = logic.condition([dict(edge.side) for edge in group if edge.rise], side)
            arc = Arc(output, pin, sense, when)
            for out_rise, delay_key, slew_key, power_key in ((True, "cell_rise", "rise_transition", "rise_power"),
                                                               (False, "cell_fall", "fall_transition", "fall_power")):
                chosen = [edge for edge in group if bool(edge.after) == out_rise]
                delay_rows, slew_rows, power_rows = [], [], []
                for slew in range(slews):
                    delay_row, slew_row, power_row = [], [], []
                    for load in range(loads):
                        picked = [samples[(edge, slew, load)] for edge in chosen]
                        worst = slowest(picked)
                        delay_row.append(worst.delay)
                        slew_row.append(worst.slew)
                        power_row.append(sum(sample.energy for sample in picked) / len(picked))
                    delay_rows.append(delay_row)
                    slew_rows.append(slew_row)
                    power_rows.append(power_row)
                arc.tables[delay_key] = delay_rows
                arc.tables[slew_key] = slew_rows
                arc.power[power_key] = power_rows
            arcs.append(arc)
    return arcs


def crossing(row, loads, limit):
    """The least load at which a slew row reaches limit, linear between grid points, or None
    where it stays under the limit to the end of the axis."""
    for index, slew in enumerate(row):
        if slew < limit:
            continue
        if index == 0:
            return loads[0] if slew == limit else -math.inf
        low, high = row[index - 1], slew
        return loads[index - 1] + (limit - low) / (high - low) * (loads[index] - loads[index - 1])
    return None


def max_capacitance(name, arcs, loads, limit=MAX_TRANSITION):
    """The load at which the slowest output slew of any arc, edge and input slew reaches limit."""
    found = []
    for arc in arcs:
        for key in ("rise_transition", "fall_transition"):
            if key not in arc.tables:
                raise CharacterizeError(f"{name}: no {key} from {arc.related}")
            for row in arc.tables[key]:
                if len(row) != len(loads) or not all(math.isfinite(slew) for slew in row):
                    raise CharacterizeError(f"{name}: {key} from {arc.related} has a row {row} "
                                            f"that does not fit {len(loads)} loads")
                load = crossing(row, loads, limit)
                if load == -math.inf:
                    raise CharacterizeError(f"{name}: {key} from {arc.related} is {row[0]:.4g} ns at "
                                            f"{loads[0]} pF, past max_transition {limit} ns at the "
                                            f"start of the load axis")
                if load is not None:
                    found.append(load)
    if not found:
        raise CharacterizeError(f"{name}: every output slew stays under max_transition {limit} ns "
                                f"up to {loads[-1]} pF, the end of the load axis; the axis must "
                                f"grow to reach max_capacitance")
    return min(found)


def input_power_of(function, samples, shape):
    """Energy of input edges that leave the output as it was, per slew, at the least load."""
    slews, loads = shape
    groups = []
    for pin in function.inputs:
        side = [name for name in function.inputs if name != pin]
        held = sorted({edge for edge, _, _ in samples if edge.pin == pin and not edge.switches},
                      key=lambda edge: (edge.side, not edge.rise))
        if not held:
            continue
        when = logic.condition([dict(edge.side) for edge in held if edge.rise], side) if side else None
        power = {}
        for rise, key in ((True, "rise_power"), (False, "fall_power")):
            row = []
            for slew in range(slews):
                values = [samples[(edge, slew, 0)].energy for edge in held if edge.rise == rise]
                row.append(sum(values) / len(values))
            power[key] = row
        groups.append(InputPower(pin, when, power))
    return groups


def capacitance_of(function, samples, vdd):
    slew, load = CAPACITANCE_AT
    result = {}
    for pin in function.inputs:
        rise = [sample.charge for (edge, s, l), sample in samples.items() if edge.pin == pin and edge.rise
                and (s, l) == (slew, load)]
        fall = [sample.charge for (edge, s, l), sample in samples.items() if edge.pin == pin and not edge.rise
                and (s, l) == (slew, load)]
        result[pin] = (sum(rise) / len(rise) / vdd, sum(fall) / len(fall) / vdd)
    return result


def cell_parts(cell):
    placement = source.read_placement(source.cell_dir(cell) / "placement.toml")
    outputs = [port for port in placement.ports if port in OUTPUTS]
    inputs = [port for port in placement.ports if port not in OUTPUTS and port not in SUPPLIES]
    if len(outputs) != 1:
        raise CharacterizeError(f"{placement.path}: expected one output among {placement.ports}")
    try:
        function = logic.Function(placement.function, inputs)
    except logic.FunctionError as error:
        raise CharacterizeError(f"{placement.path}: {error}") from None
    return function, outputs[0]


def characterize(cell, variant, corner, netlist, area, folder):
    name = source.full_name(variant, cell)
    function, output = cell_parts(cell)
    started = time.monotonic()
    built = deck(name, netlist, function, output, corner)
    text, status = run(built.text, folder)
    values, failed = read_values(text, [measure.name for measure in built.measures] + list(built.leakage))
    if status and not values:
        raise CharacterizeError(f"{name} at {corner.label}: ngspice exited with {status} before any "
                                f"measure ({first_error(text)}); see {folder}/ngspice.out")
    samples, leakage = collect(built, values, failed, corner, name)
    if status:
        raise CharacterizeError(f"{name} at {corner.label}: ngspice exited with {status} "
                                f"({first_error(text)}); see {folder}/ngspice.out")
    shape = (len(SLEWS), len(LOADS))
    leakage_rows = [(logic.condition([dict(state)], function.inputs), power * 1e9)
                    for state, power in sorted(leakage.items())]
    arcs = arcs_of(function, output, samples, shape)
    return Result(
        name=name, corner=corner, function=function, output=output, area=area, arcs=arcs,
        capacitance=capacitance_of(function, samples, corner.vdd),
        max_capacitance=max_capacitance(f"{name} at {corner.label}", arcs, LOADS),
        input_power=input_power_of(function, samples, shape),
        leakage=leakage_rows,
        seconds=time.monotonic() - started,
    )
