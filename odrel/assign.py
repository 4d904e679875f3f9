"""Pad levels, strap heights and pin reaches of a cell, assigned together by one integer program."""

import contextlib
import itertools
import os
import sys
import zlib
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import Bounds, LinearConstraint, milp
from scipy.sparse import coo_matrix

from odrel import pads as padding, source, wiring
from odrel.fabric import rules
from odrel.fabric.rules import nm
from odrel.wiring import apart, col_x, flip, line_x

H = nm(rules.HEIGHT)
HALF = nm(rules.HALF)
P = nm(rules.PITCH)
MCON_HALF = nm(rules.MCON) // 2
LI_HALF = nm(rules.LI) // 2
STRAP_HALF = nm(rules.STRAP_H) // 2
STRAP_END = nm(rules.STRAP_END)
PAD_LI = nm(rules.LICON) // 2 + nm(rules.LI_OVER)
FLOOR = nm(rules.LI_FLOOR)
SPACE = {"met1": nm(rules.v("m1_space")), "li1": nm(rules.v("li_space")),
         "mcon": nm(rules.v("mcon_space"))}
LANDING = (nm(rules.LANDING_X), nm(rules.LANDING_Y))

# Limits by count: drawn assignments that the full checks may turn down, and branch-and-bound
# nodes for the whole decision of one case. Past either the case is undecided, which is a refusal.
ATTEMPTS = 25
NODES = 5000

# Each option's cost is its length in nm times TIE_SCALE plus a tie-break below TIE, fixed by its
# item and label, so that wirings of equal length are ordered the same by any HiGHS release.
TIE = 1024

NO_WIRING = "no wiring exists for this placement: "


class WiringError(ValueError):
    def __init__(self, message, binding=()):
        super().__init__(message)
        self.binding = list(binding)


class Undecided(WiringError):
    """The node budget ran out before the program was solved or proven to have no solution"""


class NoWiring(WiringError):
    """Proven: no wiring of the placement keeps the rules. Where the binding groups were put off,
    search() finds them and gives the full message, drawing on the same budget."""

    def __init__(self, message, binding=(), search=None):
        super().__init__(message, binding)
        self.search = search

    def explained(self):
        if self.search:
            message, self.binding = self.search()
            self.args = (message,)
            self.search = None
        return str(self)


class Budget:
    """Branch-and-bound nodes left for one case, over every solve it makes. A solve counts at
    least one node, so that a case of many small solves runs out too."""

    def __init__(self, nodes=NODES):
        if not isinstance(nodes, int) or isinstance(nodes, bool) or nodes < 1:
            raise ValueError(f"node budget {nodes!r} is not a whole number of at least 1")
        self.nodes = nodes
        self.used = 0

    @property
    def left(self):
        return self.nodes - self.used

    def spend(self, count):
        self.used += max(1, count)


@dataclass(frozen=True)
class Shape:
    layer: str     # met1, li1, mcon, or landing (where the router lands on a pin)
    net: str
    box: tuple


def li1(x, net, low, high):
    return Shape("li1", net, (x - LI_HALF, low, x + LI_HALF, high))


def mcon(x, y, net):
    return Shape("mcon", net, (x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF))


def touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def clash(a, b):
    """The rule that two shapes break side by side, or None"""
    pair = {a.layer, b.layer}
    if pair == {"met1"}:
        if a.net == b.net and touching(a.box, b.box):
            return None
        return None if apart(a.box, b.box, SPACE["met1"]) else "m1.2"
    if pair == {"met1", "landing"}:
        return None if apart(a.box, b.box, SPACE["met1"]) else "pin access"
    if pair == {"li1"}:
        # one net's li1 on one column or line is drawn as one strip
        if a.net == b.net and a.box[0] == b.box[0]:
            return None
        return None if apart(a.box, b.box, SPACE["li1"]) else "li.3"
    if pair == {"mcon"}:
        if a.box == b.box and a.net == b.net:
            return None
        return None if apart(a.box, b.box, SPACE["mcon"]) else "ct.2"
    return None


@dataclass
class Option:
    label: str
    value: object
    cost: int = 0
    shapes: list = field(default_factory=list)


@dataclass
class Item:
    name: str
    kind: str      # levels, strap or pin
    options: list


@dataclass
class Term:
    """A span that li1 of one net must cover on one column or line, while a choice holds"""
    var: int
    low: int
    high: int


class Program:
    """Binary variables: one per option, and one per pair of options whose shapes exist only
    together. Rows: one option per item, the pairs, and every clash of two shapes."""

    def __init__(self):
        self.items = []
        self.var_owner = []       # var -> {item: option}
        self.var_shapes = defaultdict(list)
        self.costs = []
        self.ties = []
        self.fixed = []
        self.pairs = {}
        self.cuts = []            # (vars, group) of assignments turned down

    def add(self, item):
        if not item.options:
            raise WiringError(f"{item.name} has no option")
        index = len(self.items)
        self.items.append(item)
        item.vars = []
        for number, option in enumerate(item.options):
            var = len(self.var_owner)
            self.var_owner.append({index: number})
            self.costs.append(option.cost)
            self.ties.append(tie_break(item.name, option.label))
            self.var_shapes[var].extend(option.shapes)
            item.vars.append(var)
        return index

    def pair(self, first, second):
        key = tuple(sorted((first, second)))
        if key not in self.pairs:
            owner = dict(self.var_owner[first])
            for item, option in self.var_owner[second].items():
                if owner.get(item, option) != option:
                    return None
                owner[item] = option
            self.pairs[key] = len(self.var_owner)
            self.var_owner.append(owner)
            self.costs.append(0)
            self.ties.append(0)
        return self.pairs[key]

    def together(self, first, second):
        """True if the two variables can both be 1"""
        owner = self.var_owner[first]
        return all(owner.get(item, option) == option
                   for item, option in self.var_owner[second].items())

    def clashes(self):
        """(group, var or None, vars) for every clash, None standing for the fixed shapes"""
        entries = [(None, shape) for shape in self.fixed]
        entries += [(var, shape) for var, shapes in self.var_shapes.items() for shape in shapes]
        metal, narrow = [], defaultdict(list)
        for entry in entries:
            if entry[1].layer in ("met1", "landing"):
                metal.append(entry)
            else:
                box = entry[1].box
                narrow[(entry[1].layer, box[0] + box[2])].append(entry)
        found = {}
        self._sweep(metal, metal, SPACE["met1"], found)
        # li1 and mcon are columns and lines 0.23 um apart; one net on one of them is one piece
        for (layer, centre), members in narrow.items():
            by_net = defaultdict(list)
            for entry in members:
                by_net[entry[1].net].append(entry)
            nets = sorted(by_net)
            for index, net in enumerate(nets):
                for other in nets[index + 1:]:
                    self._sweep(by_net[net], by_net[other], SPACE[layer], found)
            if layer == "mcon":
                for members_of_net in by_net.values():
                    self._sweep(members_of_net, members_of_net, SPACE[layer], found)
            beside = narrow.get((layer, centre + P), [])
            if beside:
                self._sweep(members, beside, SPACE[layer], found)
        return [(group, first, sorted(others)) for (first, _, group), others in found.items()]

    def _sweep(self, first, second, reach, found):
        """Clashes between a shape of first and one of second, by a sweep up the cell"""
        tagged = sorted([(entry[1].box[1], 0, entry) for entry in first]
                        + ([(entry[1].box[1], 1, entry) for entry in second]
                           if second is not first else []),
                        key=lambda item: (item[0], item[1]))
        active = ([], [])
        same = second is first
        for _, side, (var, shape) in tagged:
            low = shape.box[1]
            for number in (0, 1):
                active[number][:] = [entry for entry in active[number]
                                     if entry[1].box[3] + reach > low]
            others = active[0] if same else active[1 - side]
            for other_var, other in others:
                if other_var is None and var is None:
                    continue
                rule = clash(shape, other)
                if rule is None:
                    continue
                if other_var is not None and var is not None and not self.together(var, other_var):
                    continue
                if rule == "pin access":
                    landing, metal = (shape, other) if shape.layer == "landing" else (other, shape)
                    group = f"pin access of {landing.net} against met1 of {metal.net}"
                else:
                    group = f"{rule} between {' and '.join(sorted({shape.net, other.net}))}"
                first, second = sorted((var, other_var), key=lambda v: -1 if v is None else v)
                if first is None:
                    found.setdefault((None, second, group), {second})
                else:
                    # options of one item, or pairs of one pair of items, exclude one another,
                    # so one row takes all of them that clash with first
                    kind = frozenset(self.var_owner[second])
                    found.setdefault((first, kind, group), set()).add(second)
            active[0 if same else side].append((var, shape))


def tie_break(item, label):
    return zlib.crc32(f"{item}|{label}".encode()) % TIE


def objective(program):
    """Length first, then the tie-breaks, whose sum over every item stays below one nm of length"""
    scale = TIE * (len(program.items) + 1)
    return np.array([cost * scale + tie for cost, tie in zip(program.costs, program.ties)],
                    dtype=float)


def solve(program, groups, conflicts, structural, budget, costs=True):
    """Least-cost assignment under the named groups of rows, or None where none exists; without
    costs, any assignment. Raises Undecided when the budget runs out first."""
    count = len(program.var_owner)
    rows, cols, values, upper = [], [], [], []

    def row(entries, bound):
        number = len(upper)
        for var, coefficient in entries:
            rows.append(number)
            cols.append(var)
            values.append(coefficient)
        upper.append(bound)

    lower = []
    for item in program.items:
        row([(var, 1) for var in item.vars], 1)
        lower.append(1)
    for entries, bound in structural:
        row(entries, bound)
        lower.append(-np.inf)
    for group, first, others in conflicts:
        if group not in groups:
            continue
        if first is None:
            row([(var, 1) for var in others], 0)
        else:
            row([(first, 1)] + [(var, 1) for var in others], 1)
        lower.append(-np.inf)
    for variables, group in program.cuts:
        if group in groups:
            row([(var, 1) for var in variables], len(variables) - 1)
            lower.append(-np.inf)
    matrix = coo_matrix((values, (rows, cols)), shape=(len(upper), count)).tocsr()
    weights = objective(program) if costs else np.zeros(count)
    for presolve in (True, False):
        if budget.left < 1:
            raise Undecided(f"the wiring program is undecided: its budget of {budget.nodes} "
                            f"branch-and-bound nodes is spent")
        # a gap of zero, so that the least cost is proven and the tie-breaks decide
        with quiet():
            result = milp(weights,
                          constraints=LinearConstraint(matrix, np.array(lower), np.array(upper)),
                          integrality=np.ones(count), bounds=Bounds(0, 1),
                          options={"node_limit": budget.left, "presolve": presolve,
                                   "mip_rel_gap": 0})
        budget.spend(result.get("mip_node_count") or 0)
        # HiGHS's presolve ends some infeasible programs in a solve error; without it they are
        # proven infeasible
        if result.status != 4:
            break
    if result.status == 2:
        return None
    if result.status != 0:
        raise Undecided(f"the wiring program is undecided after {budget.used} of its "
                        f"{budget.nodes} branch-and-bound nodes ({result.message})")
    return [var for var in range(count) if result.x[var] > 0.5]


@contextlib.contextmanager
def quiet():
    """HiGHS prints solver traces on the process's stdout, which carries the CLI's output"""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(os.devnull, "w") as null:
        os.dup2(null.fileno(), 1)
        try:
            yield
        finally:
            os.dup2(saved, 1)
            os.close(saved)


def binding(program, conflicts, structural, budget):
    """Groups of rows that leave no assignment even on their own (a deletion filter). Where the
    budget runs out, the refusal is undecided and names the groups found to bind so far."""
    needed = sorted({group for group, _, _ in conflicts} | {group for _, group in program.cuts})
    kept = []
    for group in list(needed):
        trial = [other for other in needed if other != group]
        try:
            found = solve(program, set(trial), conflicts, structural, budget, costs=False)
        except Undecided as error:
            shown = "; ".join(kept) if kept else "none yet"
            raise Undecided(f"{error}, while searching the binding groups (found so far: "
                            f"{shown})", binding=kept) from None
        if found is None:
            needed = trial
        else:
            kept.append(group)
    return needed


def least(program, structural=(), budget=None):
    """Labels of the least-cost assignment of a program on its own, or a refusal that names the
    groups of rows that bind"""
    budget = budget or Budget()
    conflicts = program.clashes()
    groups = {group for group, _, _ in conflicts} | {group for _, group in program.cuts}
    chosen = solve(program, groups, conflicts, list(structural), budget)
    if chosen is None:
        bound = binding(program, conflicts, list(structural), budget)
        raise NoWiring(NO_WIRING + "; ".join(bound), binding=bound)
    return {item.name: item.options[item.vars.index(var)].label
            for item in program.items for var in item.vars if var in chosen}


class Wiring:
    """The items of one folded cell, read from the builder"""

    def __init__(self, builder):
        self.builder = builder
        self.program = Program()
        self.structural = []
        self.terms = defaultdict(list)      # (x, net, zone) -> [Term]
        self.cores = {}                     # (x, net, zone) -> (low, high) of fixed li1
        placement, folded, pad_sites = builder.placement, builder.folded, builder.pad_sites
        self.straps = (wiring.listed_straps(placement, folded, pad_sites)
                       + wiring.copy_straps(placement, folded)
                       + wiring.joins(wiring.join_needs(placement, pad_sites)))
        self.pin_choices = wiring.pin_choices(placement, folded, pad_sites)
        self.named = {(x, strap.net) for strap in self.straps for x in strap.crossings}
        self.named |= {(pin.x, port) for port, choices in self.pin_choices.items()
                       for pin in choices if pin.kind == "c"}
        self.runs = [] if builder.end is not None else [
                     run for half in padding.HALVES
                     for run in padding.runs([line for gap, line in pad_sites if gap == half])
                     if len(run) > 1 for run in [[(half, line) for line in run]]]
        self.uses = defaultdict(int)
        for net, _ in builder.columns.values():
            self.uses[net] += 1
        for net in pad_sites.values():
            self.uses[net] += 1
        for strap in self.straps:
            self.uses[strap.net] += 1
        for port in self.pin_choices:
            self.uses[port] += 1

    # zones: li1 of one net on a region column is one strip between gap centres, on a line one
    # strip per half, and on a column that the placement names one strip over the whole height
    def zone(self, x, y, net):
        if x % P:
            return "lower" if y < HALF else "upper"
        if (x, net) in self.named:
            return "all"
        return 0 if y < nm(rules.PAD_Y) else 2 if y >= H - nm(rules.PAD_Y) else 1

    def anchors(self):
        """Fixed li1: diffusion contacts reached from their nearest licon, rail mcons and lone pads.
        A contact may sit anywhere on its diffusion, so only what every placement of a licon covers
        is fixed."""
        builder = self.builder
        licon = nm(rules.LICON)
        enclose = nm(rules.v("diff_enclose_licon_dir"))
        li_over = nm(rules.LI_OVER)
        self.ranges = defaultdict(list)     # (x, net, zone) -> [(lowest, highest licon bottom)]
        self.anchored = set()
        for (half, row, column), (net, region) in builder.columns.items():
            if net not in source.RAILS and self.uses[net] < 2:
                continue
            bottom, top = builder.diff_span(region)
            low = bottom + enclose
            high = top - enclose - licon
            if row == "n":
                low = max(low, FLOOR + li_over)
            if half == "upper":
                low, high = H - (high + licon), H - (low + licon)
            x = col_x(column)
            key = (x, net, self.zone(x, (low + high) // 2, net))
            self.ranges[key].append((low, high))
            self.anchored.add(key)
        for key, spans in self.ranges.items():
            # every licon window of each contact lies between these
            self.cores[key] = (min(high for _, high in spans) - li_over,
                               max(low for low, _ in spans) + licon + li_over)
        vgnd = nm(rules.MCON_FLOOR) + MCON_HALF
        for (half, row, column), (net, _) in builder.columns.items():
            if net not in source.RAILS:
                continue
            x = col_x(column)
            y = flip(vgnd, half) if net == "VGND" else HALF
            self.fixed_term(x, net, y - MCON_HALF, y + MCON_HALF)
            self.program.fixed.append(mcon(x, y, net))
        for box, net, _ in rules.rail_metal(builder.sites * P):
            self.program.fixed.append(Shape("met1", net, box))
        in_runs = {key for run in self.runs for key in run}
        for key, net in builder.pad_sites.items():
            if key not in in_runs:
                y = flip(builder.pad_y(key, "low"), key[0])
                self.fixed_term(line_x(key[1]), net, y - PAD_LI, y + PAD_LI)
        for (x, net, _), core in self.cores.items():
            if core[0] < core[1]:
                self.program.fixed.append(li1(x, net, *core))

    def fixed_term(self, x, net, low, high):
        key = (x, net, self.zone(x, (low + high) // 2, net))
        self.anchored.add(key)
        core = self.cores.get(key)
        self.cores[key] = (min(low, core[0]), max(high, core[1])) if core else (low, high)

    def hull(self, key, low, high):
        core = self.cores.get(key)
        if core:
            low, high = min(low, core[0]), max(high, core[1])
        return low, high

    def end_zones(self, x, strap):
        """Zones from which a strap's mcon on x reaches the place that the strap joins there"""
        end = strap.ends.get(x)
        if end is None or (x, strap.net) in self.named:
            return {"all", 0, 1, 2, "lower", "upper"}
        half, row = end
        if row is None:
            return {half}
        inside = nm(rules.DIFF_N_BOTTOM) if row == "n" else nm(rules.DIFF_P_TOP)
        return {self.zone(x, flip(inside, half), strap.net)}

    def reachable(self, key):
        """A term on a region column or a line needs the net's diffusion or pad in its zone"""
        return key[2] == "all" or key in self.anchored

    def usable(self, name, options):
        """Options whose own shapes keep the rules with the fixed shapes and with one another"""
        kept, reasons = [], set()
        for option in options:
            shapes = option.shapes
            rules_broken = {rule for index, shape in enumerate(shapes)
                            for other in self.program.fixed + shapes[index + 1:]
                            for rule in [clash(shape, other)] if rule}
            if rules_broken:
                reasons |= rules_broken
            else:
                kept.append(option)
        if not kept:
            raise WiringError(f"{name} has no option that keeps {', '.join(sorted(reasons))} with "
                              f"the rails, rail contacts and lone pads")
        return kept

    def level_items(self):
        for run in self.runs:
            options = []
            for first in ("low", "high"):
                other = "high" if first == "low" else "low"
                levels = {key: first if index % 2 == 0 else other for index, key in enumerate(run)}
                shapes = []
                for (gap, line), level in levels.items():
                    y = flip(nm(padding.level_y(level)), gap)
                    shapes.append(li1(line_x(line), self.builder.pad_sites[(gap, line)],
                                      y - PAD_LI, y + PAD_LI))
                options.append(Option(label=f"{first} first", value=levels, shapes=shapes))
            half, lines = run[0][0], [line for _, line in run]
            index = self.program.add(Item(name=f"pad levels of lines {lines[0]} to {lines[-1]} in "
                                               f"the {half} gap", kind="levels", options=options))
            for var, option in zip(self.program.items[index].vars, options):
                for (gap, line), level in option.value.items():
                    net = self.builder.pad_sites[(gap, line)]
                    y = flip(nm(padding.level_y(level)), gap)
                    x = line_x(line)
                    key = (x, net, self.zone(x, y, net))
                    self.terms[key].append(Term(var, y - PAD_LI, y + PAD_LI))
                    self.anchored.add(key)

    def strap_item(self, strap):
        options = []
        heights = [(y, half, rule) for half in padding.HALVES
                   for y, rule in ((flip(h, half), rule) for h, rule in rules.HEIGHTS.items())]
        for y, half, rule in sorted(heights):
            keys = [(x, strap.net, self.zone(x, y, strap.net)) for x in strap.xs]
            if not all(self.reachable(key) and key[2] in self.end_zones(x, strap)
                       for key, x in zip(keys, strap.xs)):
                continue
            box = (strap.xs[0] - STRAP_END, y - STRAP_HALF, strap.xs[-1] + STRAP_END, y + STRAP_HALF)
            shapes = [Shape("met1", strap.net, box)] + [mcon(x, y, strap.net) for x in strap.xs]
            reach = 0
            for (x, net, zone) in keys:
                low, high = self.hull((x, net, zone), y - MCON_HALF, y + MCON_HALF)
                if low < FLOOR or high > H - FLOOR:
                    break
                core = self.cores.get((x, net, zone))
                reach += (high - low) - (core[1] - core[0] if core else 0)
                shapes.append(li1(x, net, low, high))
            else:
                label = f"y = {y / 1000:.3f} ({half} half, {rule})"
                options.append(Option(label=label, value=y, cost=box[2] - box[0] + reach,
                                      shapes=shapes))
        if not options:
            raise WiringError(f"{strap.name} has no height at which li1 reaches every place it joins")
        options = self.usable(strap.name, options)
        index = self.program.add(Item(name=strap.name, kind="strap", options=options))
        for var, option in zip(self.program.items[index].vars, options):
            for x in strap.xs:
                key = (x, strap.net, self.zone(x, option.value, strap.net))
                self.terms[key].append(Term(var, option.value - MCON_HALF, option.value + MCON_HALF))
        return index

    def pin_item(self, port, choices):
        options = []
        for pin in choices:
            bottom, top = (FLOOR, HALF) if pin.half == "lower" else (HALF, H - FLOOR)
            tracks = [flip(nm(rules.track_y(k)), pin.half) for k in range(8)]
            tracks = sorted(y for y in tracks
                            if bottom <= y - MCON_HALF and y + MCON_HALF <= top)
            for first, second in itertools.combinations(tracks, 2):
                key = (pin.x, port, self.zone(pin.x, first, port))
                if self.zone(pin.x, second, port) != key[2] or not self.reachable(key):
                    continue
                low, high = self.hull(key, first - MCON_HALF, second + MCON_HALF)
                core = self.cores.get(key)
                shapes = [Shape("landing", port, (pin.x - LANDING[0], y - LANDING[1],
                                                  pin.x + LANDING[0], y + LANDING[1]))
                          for y in (first, second)] + [li1(pin.x, port, low, high)]
                place = f"{pin.kind}{pin.number}"
                options.append(Option(
                    label=f"{place}, tracks at y = {first / 1000:.2f} and {second / 1000:.2f}",
                    value=wiring.Pin(port, pin.half, pin.kind, pin.number, (first, second)),
                    cost=(high - low) - (core[1] - core[0] if core else 0), shapes=shapes))
        if not options:
            raise WiringError(f"pin {port} has no place with two tracks on its li1")
        options = self.usable(f"pin {port}", options)
        index = self.program.add(Item(name=f"pin {port}", kind="pin", options=options))
        for var, option in zip(self.program.items[index].vars, options):
            pin = option.value
            key = (pin.x, port, self.zone(pin.x, pin.tracks[0], port))
            self.terms[key].append(Term(var, pin.tracks[0] - MCON_HALF, pin.tracks[1] + MCON_HALF))

    def li1_shapes(self):
        """li1 of each pair of terms of different items on one strip, so that with the terms' own
        li1 the hull of whatever is chosen is drawn"""
        for key, terms in self.terms.items():
            x, net, _ = key
            for first, second in itertools.combinations(terms, 2):
                low, high = self.hull(key, min(first.low, second.low), max(first.high, second.high))
                own = [self.hull(key, term.low, term.high) for term in (first, second)]
                if (low, high) in own:
                    continue
                var = self.program.pair(first.var, second.var)
                if var is None:
                    continue
                self.program.var_shapes[var].append(li1(x, net, low, high))
                self.structural.append(([(first.var, 1), (second.var, 1), (var, -1)], 1))

    def build(self):
        self.anchors()
        self.level_items()
        for strap in self.straps:
            self.strap_item(strap)
        for port, choices in sorted(self.pin_choices.items()):
            self.pin_item(port, choices)
        self.li1_shapes()
        self.conflicts = self.program.clashes()

    def forbid_levels(self, levels, reason):
        """Turn down a choice of pad levels that fails before any wiring is drawn"""
        chosen = []
        for item in self.program.items:
            if item.kind != "levels":
                continue
            for var, option in zip(item.vars, item.options):
                if all(levels.get(key) == level for key, level in option.value.items()):
                    chosen.append(var)
        self.program.cuts.append((chosen, reason))

    def plan(self, chosen):
        levels = {key: "low" for key in self.builder.pad_sites}
        straps, pins, notes = [], {}, []
        strap_index = 0
        for item in self.program.items:
            var = next(var for var in item.vars if var in chosen)
            option = item.options[item.vars.index(var)]
            notes.append(f"{item.name}: {option.label}")
            if item.kind == "levels":
                levels.update(option.value)
            elif item.kind == "strap":
                strap = self.straps[strap_index]
                strap_index += 1
                straps.append(wiring.Strap(net=strap.net, half=strap.half, xs=strap.xs,
                                           origin=strap.origin, crossings=strap.crossings,
                                           y=option.value))
            else:
                pins[option.value.port] = option.value
        cost = sum(self.program.costs[var] for var in chosen)
        return wiring.Plan(levels=levels, straps=straps, pins=pins, cost=cost, notes=notes)

    def options_of(self, chosen):
        return [var for item in self.program.items for var in item.vars if var in chosen]


def assign(builder, check, budget=None, search=True):
    """The least-cost wiring that passes check(plan), or a refusal naming the rows that bind.

    check raises the builder's error for a plan that fails the full checks; that assignment is
    then turned down and the program solved again, up to ATTEMPTS times. Every solve draws on
    budget, which a caller may share between the placements and orders of one case. Without
    search, a refusal leaves the binding groups to NoWiring.explained()."""
    budget = budget or Budget()
    problem = Wiring(builder)
    problem.build()
    failures = []
    for levels in builder.level_plans():
        try:
            check(wiring.Plan(levels=levels, straps=[], pins={}), early=True)
        except ValueError as error:
            failures.append(str(error))
            problem.forbid_levels(levels, f"pad levels: {error}")
    groups = {group for group, _, _ in problem.conflicts} | {group for _, group in problem.program.cuts}
    turned_down = []
    for _ in range(ATTEMPTS):
        chosen = solve(problem.program, groups, problem.conflicts, problem.structural, budget)
        if chosen is None:
            break
        plan = problem.plan(set(chosen))
        try:
            check(plan)
        except ValueError as error:
            group = f"drawn and turned down: {error}"
            turned_down.append(str(error))
            problem.program.cuts.append((problem.options_of(set(chosen)), group))
            groups.add(group)
            continue
        plan.notes.append(f"{len(problem.program.var_owner)} variables, "
                          f"{len(turned_down)} assignment(s) turned down by the full checks")
        return plan
    else:
        raise Undecided(f"the wiring program is undecided: {ATTEMPTS} assignments were drawn and "
                        f"each failed the full checks, the last with: {turned_down[-1]}")

    def reason():
        bound = binding(problem.program, problem.conflicts, problem.structural, budget)
        shown = [group for group in bound if not group.startswith("drawn")]
        drawn = len(bound) - len(shown)
        text = "; ".join(shown) if shown else "the full checks alone"
        if drawn:
            text += f"; and {drawn} drawn assignment(s) turned down, the first with: {turned_down[0]}"
        return NO_WIRING + text, bound

    if not search:
        raise NoWiring(NO_WIRING + "binding groups not searched", search=reason)
    raise NoWiring(*reason())
