"""The re-measure bench. Each subject (a tuned cell, its minimum-width twins, an hd neighbour) gets
one ngspice session per corner: every arc on one nominal copy picks the worst, and that arc's two
input edges then run on the mismatch copies. The bench keeps its own decks and readers and imports
nothing of the tuning loop or the characteriser, so that it can disagree with them."""

import csv
import os
import re
import statistics
import subprocess
import time
import tomllib
import zlib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from odrel import generate, kit, library, source
from odrel.fabric import rules
from odrel.study import sigma
from odrel.study.errors import StudyError
from odrel.views import cdl, lef

STUDY = library.BUILD / "study"
CONFIG = Path("signoff") / "study.toml"
COPIES = 64
GROUP = 64


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    end_ns: float


CORNERS = {"tt": Corner("tt", "tt", 1.80, 25, 2.5),
           "ss": Corner("ss", "ss", 1.60, 100, 3.5)}

# input slew 20 to 80 %, and the load of four hd inv_1 inputs
SLEW_PS = 50.0
INVERTERS = 4
START_NS = 0.1
STEP_PS = 1.0
MAX_STEP_PS = 10.0
SETTLED = 0.01

# The mismatch seed of a session is fixed by its subject and corner, so that a tuned cell and its
# twin never draw from one stream, which the F-test's independence needs.
SEED_BASE = 5000
SEED_SPAN = 4000

# ngspice's default gmin of 1e-12 S would add to the leakage of the smaller cells
OPTIONS = "method=gear gmin=1e-15 chgtol=1e-17"

# functions of the study's cells by their base name, inputs in port order
FUNCTIONS = {
    "xor2": (("A", "B"), "X", lambda v: v["A"] ^ v["B"]),
    "xnor2": (("A", "B"), "Y", lambda v: 1 - (v["A"] ^ v["B"])),
    "xor3": (("A", "B", "C"), "X", lambda v: v["A"] ^ v["B"] ^ v["C"]),
    "xnor3": (("A", "B", "C"), "X", lambda v: 1 - (v["A"] ^ v["B"] ^ v["C"])),
    "gt2": (("A1", "A0", "B1", "B0"), "X",
            lambda v: int(2 * v["A1"] + v["A0"] > 2 * v["B1"] + v["B0"])),
    "eq2": (("A1", "A0", "B1", "B0"), "X",
            lambda v: int(v["A1"] == v["B1"] and v["A0"] == v["B0"])),
}

# hd cells measured beside ours, whether or not our cell of that function is built yet
HD = ("xor2_1", "xnor2_1", "xor3_1", "xnor3_1")
HD_PREFIX = "sky130_fd_sc_hd__"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
SVT = "sky130_fd_pr__pfet_01v8"

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


KINDS = ("tuned", "twin", "twin42", "hd", "hd_pfet")


@dataclass(frozen=True)
class Subject:
    name: str
    kind: str          # tuned, twin, twin42, hd or hd_pfet
    cell: str
    variant: str = ""

    @property
    def base(self):
        return self.cell.rsplit("_", 1)[0]


def subjects(cells=None):
    """Every built cell in each variant with its two twins, then the hd neighbours with and
    without pfet_01v8_hvt"""
    chosen = []
    for cell, variants in (cells or library.CELLS).items():
        for variant in variants:
            name = source.full_name(variant, cell)
            chosen += [Subject(name, "tuned", cell, variant),
                       Subject(f"{name}_mw", "twin", cell, variant),
                       Subject(f"{name}_mw42", "twin42", cell, variant)]
    for cell in HD:
        chosen += [Subject(HD_PREFIX + cell, "hd", cell),
                   Subject(f"{HD_PREFIX}{cell}_pfet", "hd_pfet", cell)]
    return chosen


def seed_of(subject, corner):
    return SEED_BASE + zlib.crc32(f"{subject.name}/{corner}".encode()) % SEED_SPAN


# edges

@dataclass(frozen=True)
class Edge:
    pin: str
    rise: bool         # of the input
    side: tuple        # (pin, level) of the other inputs
    after: int         # output level after the edge

    def describe(self):
        side = ", ".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.pin} {'rise' if self.rise else 'fall'} with {side}"


def edges(base):
    """Input edges that switch the output, in pairs: the rise, then the fall of one input in one
    state of the others"""
    inputs, _, function = FUNCTIONS[base]
    found = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for levels in product((0, 1), repeat=len(others)):
            state = dict(zip(others, levels))
            low, high = function({**state, pin: 0}), function({**state, pin: 1})
            if low != high:
                side = tuple(state.items())
                found += [Edge(pin, True, side, high), Edge(pin, False, side, low)]
    return found


def states(base):
    inputs = FUNCTIONS[base][0]
    return [dict(zip(inputs, levels)) for levels in product((0, 1), repeat=len(inputs))]


# decks

def number(value):
    return f"{value:.6g}"


def ports_of(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise StudyError(f"{netlist}: no .subckt {name}")


def circuit(subject, netlist, corner, load, copies=0, seed=None):
    """The nominal copy (copies 0) or the mismatch copies on shared inputs and supply"""
    inputs, output, _ = FUNCTIONS[subject.base]
    ports = ports_of(netlist, subject.name)
    if set(ports) != set(inputs) | {output} | set(SUPPLIES):
        raise StudyError(f"{netlist}: ports {' '.join(ports)} of {subject.name} are not "
                         f"{' '.join(inputs)} {output} and the supplies")
    models = kit.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    section = f"{corner.process}_mm" if copies else corner.process
    what = f"{copies} mismatch copies" if copies else "nominal copy"
    options = OPTIONS + (f" seed={seed}" if copies else "")
    lines = [f"* {subject.name}, {what} at {corner.name}",
             f'.lib "{models}" {section}',
             f'.include "{Path(netlist).resolve()}"',
             f".temp {corner.temp:g}",
             f".option {options}",
             f"vvdd vdd 0 {corner.vdd:g}"]
    for pin in inputs:
        lines.append(f"vin{pin.lower()} in{pin.lower()} 0 dc 0 pwl(0 0 1 0)")
    for copy in range(max(copies, 1)):
        nets = dict(SUPPLIES, **{pin: f"in{pin.lower()}" for pin in inputs}, **{output: f"out{copy}"})
        lines.append(f"xc{copy} {' '.join(nets[port] for port in ports)} {subject.name}")
        lines.append(f"cload{copy} out{copy} 0 {number(load * 1e-15)}")
    return "\n".join(lines + [".end"]) + "\n"


def sources(base, edge, vdd, ramp_s):
    inputs = FUNCTIONS[base][0]
    side = dict(edge.side)
    begin = START_NS * 1e-9
    lines = []
    for pin in inputs:
        if pin == edge.pin:
            first, last = (0, vdd) if edge.rise else (vdd, 0)
            points = f"0 {first:g} {number(begin)} {first:g} {number(begin + ramp_s)} {last:g}"
        else:
            points = f"0 {vdd * side[pin]:g}"
        lines.append(f"alter @vin{pin.lower()}[pwl] = [ {points} ]")
    return lines


def transient(corner):
    return ["destroy all",
            f"tran {number(STEP_PS * 1e-12)} {number(corner.end_ns * 1e-9)} 0 "
            f"{number(MAX_STEP_PS * 1e-12)}"]


def delay_measure(label, edge, vdd, out):
    into = "rise" if edge.rise else "fall"
    onto = "rise" if edge.after else "fall"
    half = vdd / 2
    return (f"meas tran {label} trig v(in{edge.pin.lower()}) val={half:g} {into}=1 "
            f"targ v({out}) val={half:g} {onto}=1")


@dataclass
class Session:
    text: str
    edges: list
    states: list
    copies: int
    seed: int

    def names(self):
        every = {f"leak{index}" for index in range(len(self.states))} | {"pick"}
        for index in range(len(self.edges)):
            every |= {f"delay{index}", f"charge{index}", f"final{index}"}
            every |= {f"spread{index}_{copy}" for copy in range(self.copies)}
        return every


def session(subject, netlist, corner, load, copies, seed):
    """The control deck: leakage in every state and every edge on the nominal copy, the worst
    edge's pair picked inside ngspice, then that pair on the mismatch copies"""
    if copies < 2:
        raise StudyError(f"{subject.name}: a sigma needs two copies or more, not {copies}")
    vdd = corner.vdd
    ramp = SLEW_PS / (0.8 - 0.2) * 1e-12
    found = edges(subject.base)
    every = states(subject.base)
    inputs = FUNCTIONS[subject.base][0]
    end = number(corner.end_ns * 1e-9)
    lines = [f"* re-measure bench of {subject.name} at {corner.name}, written by odrel.study",
             ".control", "source nominal.cir"]

    # leakage of the nominal copy
    for index, state in enumerate(every):
        lines += [f"alter vin{pin.lower()} dc = {vdd * state[pin]:g}" for pin in inputs]
        lines += ["op", f"let leak{index} = -i(vvdd) * {vdd:g}", f"print leak{index}"]
    lines += [f"alter vin{pin.lower()} dc = 0" for pin in inputs]

    # every edge on the nominal copy; the pair of the slowest is kept in $pair
    lines += ["set worst = -1", "set pair = -1"]
    for index, edge in enumerate(found):
        lines += sources(subject.base, edge, vdd, ramp) + transient(corner)
        lines += [delay_measure(f"delay{index}", edge, vdd, "out0"),
                  f"meas tran charge{index} integ i(vvdd) from=0 to={end}",
                  f"meas tran final{index} find v(out0) at={end}",
                  f"if delay{index} > $worst",
                  f'set worst = "$&delay{index}"',
                  f"set pair = {index // 2}",
                  "end"]
    lines.append("echo pick = $pair")

    # the worst pair on the mismatch copies, one group of copies at a time
    first = 0
    for group, size in enumerate(groups(copies)):
        lines += ["remcirc", f"source mismatch{group}.cir"]
        for pair in range(len(found) // 2):
            lines.append(f"if $pair = {pair}")
            for index in (2 * pair, 2 * pair + 1):
                lines += sources(subject.base, found[index], vdd, ramp) + transient(corner)
                lines += [delay_measure(f"spread{index}_{first + copy}", found[index], vdd,
                                        f"out{copy}") for copy in range(size)]
            lines.append("end")
        first += size
    lines += ["quit", ".endc", ".end"]
    return Session("\n".join(lines) + "\n", found, every, copies, seed)


def groups(copies):
    """Sizes of the groups of mismatch copies that a session loads one after another. ngspice's
    time to read a netlist grows faster than its instance count (28 s for 64 copies of xor2_1,
    over 500 s for 500), so a large sample is drawn 64 copies at a time. Group n takes the
    session's seed plus n times SEED_SPAN, so no two sessions share a seed."""
    return [min(GROUP, copies - start) for start in range(0, copies, GROUP)]


# running and reading

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def run_ngspice(folder, deck):
    """ngspice in batch mode in the session's own folder, on one thread"""
    (folder / "session.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "session.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise StudyError(f"ngspice could not start: {error}") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(text)
    return text, done.returncode


def values_of(text, names):
    """The printed 'name = number' of each of the names. A name printed twice with two values is
    an error."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        try:
            value = float(value)
        except ValueError:
            continue
        if name in values and values[name] != value:
            raise StudyError(f"{name} printed twice, as {values[name]} and {value}")
        values[name] = value
    return values


def need(values, name, where):
    if name not in values:
        raise StudyError(f"{where}: ngspice printed no value for {name}")
    return values[name]


@dataclass
class Figures:
    subject: Subject
    corner: str
    copies: int
    seed: int
    area: float
    arc: str
    delay_ps: float
    energy_fj: float
    leakage_nw: float
    samples: list
    partner_arc: str
    partner_delay_ps: float
    partner_samples: list
    seconds: float = 0.0

    @property
    def median_ps(self):
        return statistics.median(self.samples)

    @property
    def sigma_ps(self):
        return statistics.stdev(self.samples)

    @property
    def partner_sigma_ps(self):
        return statistics.stdev(self.partner_samples)


def read_session(plan, text, subject, corner, area):
    """Figures of one session. The worst edge is found again from the printed delays and must be
    the one that ngspice picked; a missing value or an output that has not settled is an error."""
    where = f"{subject.name} at {corner.name}"
    values = values_of(text, plan.names())
    vdd = corner.vdd
    leakage = statistics.fmean(need(values, f"leak{index}", where)
                               for index in range(len(plan.states)))
    delays, energies = [], []
    for index, edge in enumerate(plan.edges):
        delays.append(need(values, f"delay{index}", where))
        energies.append(-need(values, f"charge{index}", where) * vdd)
        final = need(values, f"final{index}", where)
        if abs(final - vdd * edge.after) > SETTLED * vdd:
            raise StudyError(f"{where}: the output has not settled after {edge.describe()} "
                             f"({final:.4g} V at {corner.end_ns} ns)")
    worst = max(range(len(delays)), key=lambda index: delays[index])
    picked = int(need(values, "pick", where))
    if picked != worst // 2:
        raise StudyError(f"{where}: ngspice ran pair {picked}, and the slowest edge is in pair "
                         f"{worst // 2}")
    partner = worst ^ 1
    samples = {index: [need(values, f"spread{index}_{copy}", where) * 1e12
                       for copy in range(plan.copies)] for index in (worst, partner)}
    return Figures(subject, corner.name, plan.copies, plan.seed, area,
                   plan.edges[worst].describe(), delays[worst] * 1e12,
                   statistics.fmean(energies) * 1e15, leakage * 1e9, samples[worst],
                   plan.edges[partner].describe(), delays[partner] * 1e12, samples[partner])


def measure(task):
    """One subject at one corner in its own run folder"""
    subject, netlist, corner_name, load, copies, area, folder = task
    begin = time.perf_counter()
    corner = CORNERS[corner_name]
    if not Path(netlist).is_file():
        raise StudyError(f"{subject.name}: no extracted netlist {netlist}")
    folder.mkdir(parents=True, exist_ok=True)
    seed = seed_of(subject, corner_name)
    plan = session(subject, netlist, corner, load, copies, seed)
    (folder / "nominal.cir").write_text(circuit(subject, netlist, corner, load))
    for group, size in enumerate(groups(copies)):
        (folder / f"mismatch{group}.cir").write_text(
            circuit(subject, netlist, corner, load, size, seed + SEED_SPAN * group))
    text, status = run_ngspice(folder, plan.text)
    if status:
        first = next((line for line in text.splitlines() if line.lower().startswith("error")),
                     "no error line")
        raise StudyError(f"{subject.name} at {corner_name}: ngspice exit {status}: {first}")
    figures = read_session(plan, text, subject, corner, area)
    figures.seconds = time.perf_counter() - begin
    return figures


# the load

def hd_load_ff():
    """Four hd inv_1 inputs, from the kit's tt Liberty"""
    path = kit.root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not path.is_file():
        raise StudyError(f"{path}: file not found")
    text = path.read_text()
    match = re.search(r'cell \("sky130_fd_sc_hd__inv_1"\).*?pin \("A"\).*?\bcapacitance\s*:\s*([\d.eE+-]+)',
                      text, flags=re.S)
    if not match:
        raise StudyError(f"{path}: no capacitance of pin A of sky130_fd_sc_hd__inv_1")
    return INVERTERS * float(match.group(1)) * 1e3


# building and extraction

def hd_lef():
    return kit.root() / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


def hd_area(cell):
    text = hd_lef().read_text()
    match = re.search(rf"^MACRO {HD_PREFIX}{cell}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;",
                      text, flags=re.M | re.S)
    if not match:
        raise StudyError(f"{hd_lef()}: no MACRO {HD_PREFIX}{cell} with a SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 4)


def build(chosen, folder):
    """GDS, CDL and LEF of our subjects under folder, at the committed sizes; returns the areas"""
    areas = {}
    for subject in chosen:
        if subject.kind == "tuned":
            geometry = generate.build(subject.cell, subject.variant)
            gds = generate.write_gds(geometry, folder / "gds" / f"{subject.name}.gds")
            cdl.write(subject.cell, subject.variant, folder / "cdl" / f"{subject.name}.cdl")
            placement = source.read_placement(source.cell_dir(subject.cell) / "placement.toml")
            path = lef.write_macro(gds, placement.ports, folder / "lef" / f"{subject.name}.lef")
        elif subject.kind in ("twin", "twin42"):
            kind = "mw" if subject.kind == "twin" else "mw42"
            library.build_twin(subject.cell, subject.variant, kind, out=folder)
            path = folder / "lef" / f"{subject.name}.lef"
        else:
            areas[subject.name] = hd_area(subject.cell)
            continue
        areas[subject.name] = library.lef_area(path)
    return areas


def configured(config=CONFIG):
    """The subjects that the study's signoff configuration extracts"""
    data = tomllib.loads((source.ROOT / config).read_text())
    return (list(data.get("library", {}).get("cells", []))
            + [entry["name"] for entry in data.get("cell", [])])


def extract(names, folder, jobs, config=CONFIG):
    """One signoff extract run for every subject, from the project's root"""
    relative = Path(os.path.relpath(folder, source.ROOT))
    command = ["signoff", "extract", str(config), *names,
               "-D", f"layouts={relative / 'gds'}", "-D", f"schematics={relative / 'cdl'}",
               "--to", str(folder / "extracted"), "--out", str(folder / "signoff"), "-j", str(jobs)]
    try:
        done = subprocess.run(command, cwd=source.ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise StudyError(f"signoff extract could not start: {error}") from None
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise StudyError(f"signoff extract failed (exit {done.returncode}); see {folder / 'extract.log'}")
    return folder / "extracted"


def pfet_netlist(extracted, cell, out):
    """hd's netlist with every pfet_01v8_hvt changed to pfet_01v8 at the same size"""
    name = HD_PREFIX + cell
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise StudyError(f"{name}: no extracted netlist {path}")
    text = path.read_text()
    if HVT not in text:
        raise StudyError(f"{path}: no {HVT} to change")
    text = re.sub(rf"\b{HVT}\b", SVT, text)
    text = re.sub(rf"^(\.subckt\s+){name}\b", rf"\g<1>{name}_pfet", text, flags=re.M | re.I)
    out = Path(out) / f"{name}_pfet.spice"
    out.write_text(f"* {name} with {HVT} changed to {SVT}, written by odrel.study\n" + text)
    return out


# the whole study

@dataclass
class Study:
    figures: list = field(default_factory=list)
    folder: Path = STUDY
    copies: int = COPIES


def run(copies=COPIES, folder=STUDY, jobs=None, progress=print, cells=None, kinds=KINDS):
    folder = Path(folder).resolve()
    jobs = jobs or len(os.sched_getaffinity(0))
    unknown = sorted(set(kinds) - set(KINDS))
    if unknown or not kinds:
        raise StudyError(f"subject kinds {', '.join(unknown) or 'none'}: the kinds are {', '.join(KINDS)}")
    if "hd_pfet" in kinds and "hd" not in kinds:
        raise StudyError("the hd_pfet subjects are made from the hd netlists, so hd must be measured too")
    chosen = [subject for subject in subjects(cells) if subject.kind in kinds]
    listed = configured()
    extracted_names = [subject.name for subject in chosen if subject.kind != "hd_pfet"]
    missing = sorted(set(extracted_names) - set(listed))
    if missing:
        raise StudyError(f"{CONFIG} does not extract {', '.join(missing)}")
    areas = build(chosen, folder)
    extracted = extract(extracted_names, folder, jobs)
    if "hd_pfet" in kinds:
        for cell in HD:
            pfet_netlist(extracted, cell, extracted)
    load = hd_load_ff()
    tasks = [(subject, extracted / f"{subject.name}.spice", corner, load, copies,
              areas[subject.name], folder / "runs" / subject.name / corner)
             for subject in chosen for corner in CORNERS]
    # the sessions with the most edges start first, so that none of them ends the run alone
    order = sorted(range(len(tasks)), key=lambda index: -len(edges(tasks[index][0].base)))
    found = {}
    with ThreadPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
        futures = {pool.submit(measure, tasks[index]): index for index in order}
        for count, future in enumerate(as_completed(futures), start=1):
            try:
                figures = future.result()
            except StudyError:
                for other in futures:
                    other.cancel()
                raise
            found[futures[future]] = figures
            progress(f"[{count}/{len(tasks)}] {figures.subject.name} {figures.corner}: "
                     f"{figures.arc} {figures.delay_ps:.1f} ps, sigma {figures.sigma_ps:.2f} ps "
                     f"({figures.seconds:.0f} s)")
    return Study(figures=[found[index] for index in range(len(tasks))], folder=folder, copies=copies)


STUDY_COLUMNS = ["subject", "kind", "cell", "variant", "corner", "copies", "seed", "area_um2",
                 "arc", "delay_ps", "energy_fj", "leakage_nw", "median_ps", "sigma_ps",
                 "partner_arc", "partner_delay_ps", "partner_sigma_ps", "seconds"]


def study_rows(study):
    rows = []
    for figures in study.figures:
        subject = figures.subject
        rows.append({"subject": subject.name, "kind": subject.kind, "cell": subject.cell,
                     "variant": subject.variant, "corner": figures.corner,
                     "copies": figures.copies, "seed": figures.seed,
                     "area_um2": f"{figures.area:.3f}", "arc": figures.arc,
                     "delay_ps": f"{figures.delay_ps:.2f}", "energy_fj": f"{figures.energy_fj:.3f}",
                     "leakage_nw": f"{figures.leakage_nw:.4f}", "median_ps": f"{figures.median_ps:.2f}",
                     "sigma_ps": f"{figures.sigma_ps:.3f}", "partner_arc": figures.partner_arc,
                     "partner_delay_ps": f"{figures.partner_delay_ps:.2f}",
                     "partner_sigma_ps": f"{figures.partner_sigma_ps:.3f}",
                     "seconds": f"{figures.seconds:.1f}"})
    return rows


def write_csv(path, header, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.DictWriter(handle, columns)
        writer.writeheader()
        writer.writerows(rows)
    return path


# the loop's Pareto table

LOOP_COPIES = 16
TOLERANCE = 0.03
SIGMA_LEVEL = 0.01


def sizes_key(sizes, placement):
    return "_".join(f"{sizes[region.name].fingers}x{rules.nm(sizes[region.name].width)}"
                    for region in placement.regions)


def loop_table(cell, variant):
    path = source.cell_dir(cell) / f"pareto_{variant}.csv"
    if not path.is_file():
        raise StudyError(f"{path}: file not found; make tune writes it")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise StudyError(f"{path}: no candidate")
    return path, rows


def loop_rows(cell, variant):
    """The table's rows of the committed sizes and of the minimum-width version (its first row)"""
    path, rows = loop_table(cell, variant)
    folder = source.cell_dir(cell)
    placements = source.read_placements(folder / "placement.toml")
    committed = sizes_key(source.read_sizes(folder / "sizes.toml", variant, placements), placements[0])
    twin = sizes_key(library.twin_sizes(cell, variant, "mw"), placements[0])
    found = {}
    for kind, key in (("tuned", committed), ("twin", twin)):
        matches = [row for row in rows if row["key"] == key and row["status"] == "scored"]
        if not matches:
            raise StudyError(f"{path}: no scored row of {key}, the {kind} sizes")
        found[kind] = matches[0]
    if rows[0]["key"] != twin:
        raise StudyError(f"{path}: the first row is {rows[0]['key']}, not the minimum-width {twin}")
    return path, found


def against_loop(figures, band):
    """The bench's delay, energy and sigma beside the loop's, for each tuned cell and its twin"""
    rows = []
    for each in figures:
        subject = each.subject
        if subject.kind not in ("tuned", "twin"):
            continue
        path, found = loop_rows(subject.cell, subject.variant)
        table = found[subject.kind]
        low, high = band(each.copies, LOOP_COPIES, SIGMA_LEVEL)
        for figure, study in (("delay_ps", each.delay_ps), ("energy_fj", each.energy_fj),
                              ("sigma_ps", each.sigma_ps)):
            text = table.get(f"{each.corner}_{figure}", "")
            try:
                loop = float(text)
            except ValueError:
                raise StudyError(f"{path}: {table['key']} has no number for "
                                 f"{each.corner}_{figure} ({text!r})") from None
            if figure == "sigma_ps":
                difference = study / loop
                flagged = not low <= difference <= high
                tolerance = f"ratio {low:.2f} to {high:.2f}"
            else:
                difference = study / loop - 1
                flagged = abs(difference) > TOLERANCE
                tolerance = f"{TOLERANCE:.0%}"
            rows.append({"subject": subject.name, "corner": each.corner, "figure": figure,
                         "loop": f"{loop:g}", "study": f"{study:.3f}",
                         "difference": f"{difference:.4f}", "tolerance": tolerance,
                         "flagged": "yes" if flagged else ""})
    return rows


# the sigma target

def targets(figures, f_test):
    """Each tuned cell against its twins at each corner: (rows, misses). A miss is against the
    0.36 um twin only; the 0.42 um twin is reported beside it."""
    by_name = {(each.subject.name, each.corner): each for each in figures}
    rows, misses = [], {}
    for each in figures:
        subject = each.subject
        if subject.kind != "tuned":
            continue
        for reference, suffix in (("twin", "_mw"), ("twin42", "_mw42")):
            other = by_name.get((subject.name + suffix, each.corner))
            if other is None:
                raise StudyError(f"{subject.name}: no figures of its {reference} "
                                 f"{subject.name + suffix} at {each.corner}")
            test = f_test(each.samples, other.samples)
            rows.append({"cell": subject.cell, "variant": subject.variant, "corner": each.corner,
                         "reference": reference, "copies_tuned": test.tuned_copies,
                         "copies_reference": test.reference_copies,
                         "sigma_tuned_ps": f"{test.tuned_sigma:.3f}",
                         "sigma_reference_ps": f"{test.reference_sigma:.3f}",
                         "ratio": f"{test.ratio:.4f}", "critical": f"{test.critical:.4f}",
                         "p_value": f"{test.p_value:.4g}", "met": "yes" if test.met else "no"})
            if reference == "twin" and not test.met:
                misses[f"study:sigma:{subject.name}/{each.corner}"] = (
                    f"sigma {test.tuned_sigma:.2f} ps against the twin's {test.reference_sigma:.2f} ps, "
                    f"{test.tuned_copies} and {test.reference_copies} copies, F = {test.ratio:.3f} "
                    f"under the critical {test.critical:.3f}")
    return rows, misses


SIGMA_COLUMNS = ["cell", "variant", "corner", "reference", "copies_tuned", "copies_reference",
                 "sigma_tuned_ps", "sigma_reference_ps", "ratio", "critical", "p_value", "met"]
REMEASURE_COLUMNS = ["subject", "corner", "figure", "loop", "study", "difference", "tolerance",
                     "flagged"]


def remeasure_misses(rows):
    misses = {}
    for row in rows:
        if row["flagged"]:
            key = f"study:remeasure:{row['subject']}/{row['corner']}"
            text = f"{row['figure']} {row['study']} against the loop's {row['loop']} ({row['tolerance']})"
            misses[key] = f"{misses[key]}; {text}" if key in misses else text
    return misses


def write(study, command):
    """study.csv, sigma.csv and remeasure.csv in the study's folder, and the misses"""
    header = (f"Generated by {command}; {study.copies} mismatch copies, seeds "
              f"{SEED_BASE} + CRC-32 of subject/corner mod {SEED_SPAN}, plus {SEED_SPAN} for each "
              f"further group of {GROUP} copies")
    folder = study.folder
    targets_rows, misses = targets(study.figures, sigma.f_test)
    beside_loop = against_loop(study.figures, sigma.band)
    misses.update(remeasure_misses(beside_loop))
    written = [write_csv(folder / "study.csv", header, STUDY_COLUMNS, study_rows(study)),
               write_csv(folder / "sigma.csv", header, SIGMA_COLUMNS, targets_rows),
               write_csv(folder / "remeasure.csv", header, REMEASURE_COLUMNS, beside_loop)]
    return written, misses
