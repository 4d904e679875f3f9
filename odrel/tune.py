"""The tuning loop: finger counts and widths of one cell and variant, searched on extracted netlists
at tt and ss with mismatch."""

import csv
import multiprocessing
import os
import shutil
import statistics
import subprocess
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import differential_evolution

from odrel import characterize, fold, generate, kit, library, logic, source
from odrel.fabric import rules
from odrel.fabric.rules import nm
from odrel.views import cdl

TUNE = library.BUILD / "tune"
CORNERS = ("tt", "ss")

# width variable of a region: a step on this fixed scale, mapped for each candidate onto the
# 0.01 um grid between the least width and the limit of its half at the candidate's counts
STEPS = 47
COUNTS = (1, 2, 3, 4)

# the search
CANDIDATES = 120
PER_VARIABLE = 5
SEED = 4407

# the bench
SLEW_NS = 0.05
INVERTERS = 4
COPIES = 16
SEEDS = {"tt": 4407, "ss": 4408}
END_NS = {"tt": 2.0, "ss": 3.0}
START_NS = 0.1
SETTLE = 0.01
HD_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

INFEASIBLE = 1e30


class TuneError(ValueError):
    pass


# candidates

@dataclass(frozen=True)
class Candidate:
    """Counts and widths of every region, in placement order"""
    regions: tuple
    counts: tuple
    widths: tuple

    @property
    def key(self):
        return "_".join(f"{count}x{nm(width)}" for count, width in zip(self.counts, self.widths))

    def sizes(self):
        return {name: source.Size(width=width, fingers=count)
                for name, count, width in zip(self.regions, self.counts, self.widths)}


def width_of(step, low, high):
    """Width of a step: steps 0 and STEPS - 1 give the least and the greatest width"""
    if not 0 <= step < STEPS:
        raise TuneError(f"width step {step} is outside 0 to {STEPS - 1}")
    spaces = int(round((high - low) * 100))
    if spaces < 0:
        raise TuneError(f"no width lies between {low} and {high} um")
    return round(low + round(step * spaces / (STEPS - 1)) / 100, 2)


def candidate_of(placements, variant, vector):
    """The candidate of one point of the search: a count index and a width step per region"""
    regions = [region.name for region in placements[0].regions]
    if len(vector) != 2 * len(regions):
        raise TuneError(f"{len(vector)} variables for {len(regions)} regions")
    indices = [int(round(value)) for value in vector[0::2]]
    if any(not 0 <= index < len(COUNTS) for index in indices):
        raise TuneError(f"count index outside 0 to {len(COUNTS) - 1} in {list(vector)}")
    counts = tuple(COUNTS[index] for index in indices)
    if variant == "strict":
        counts = nearest_counts(placements, counts)
    limits = fold.region_limits(placements, variant, dict(zip(regions, counts)))
    steps = {name: int(round(step)) for name, step in zip(regions, vector[1::2])}
    first = {name: width_of(steps[name], *limits[name]) for name in regions}
    limits = pfet_limits(placements, variant, counts, limits, first)
    widths = tuple(width_of(steps[name], *limits[name]) for name in regions)
    return Candidate(tuple(regions), counts, widths)


_STRICT_COUNTS = {}


def strict_counts(placements):
    """Counts whose end pads fit (fold.end_counts) and whose least widths the generator builds in
    a strict placement. The least widths leave each gap its most height, so we offer no count
    that they do not build, although a wider finger is not proven to wire where they do not."""
    strict = source.for_variant(placements, "strict")
    key = tuple((str(placement.path), placement.name) for placement in strict)
    if key not in _STRICT_COUNTS:
        cell = strict[0].path.parent.name
        built = []
        for counts in fold.end_counts(strict, COUNTS):
            sizes = {region.name: source.Size(
                width=rules.v("nfet_width_min") if region.row == "n" else rules.v("pfet_width_min"),
                fingers=count) for region, count in zip(strict[0].regions, counts)}
            try:
                generate.build(cell, "strict", placements=strict, sizes=sizes)
            except generate.PlacementError:
                continue
            built.append(counts)
        _STRICT_COUNTS[key] = built
    return _STRICT_COUNTS[key]


def nearest_counts(placements, counts):
    """The strict counts that build nearest to the asked ones (fewest fingers moved, then the
    fewer fingers), so that no count the strict placements cannot take is offered"""
    choices = strict_counts(placements)
    if not choices:
        raise TuneError("no finger counts of the strict placements build")
    return min(choices, key=lambda each: (sum(abs(a - b) for a, b in zip(each, counts)), each))


def pfet_limits(placements, variant, counts, limits, widths):
    """The limits with each strict pfet's greatest width lowered to what the end pads leave
    beside the nfet widths chosen, so that no pair past the gap is offered"""
    if variant != "strict":
        return limits
    regions = [region.name for region in placements[0].regions]
    caps = fold.pfet_caps(source.for_variant(placements, variant), dict(zip(regions, counts)),
                          widths)
    result = dict(limits)
    for name, cap in caps.items():
        low, high = limits[name]
        result[name] = (low, max(low, min(high, cap)))
    return result


def vector_of(candidate, placements, variant):
    """The search point nearest a candidate: its count indices, and for each region the step
    whose width lies nearest its width"""
    regions = [region.name for region in placements[0].regions]
    limits = fold.region_limits(placements, variant, dict(zip(regions, candidate.counts)))
    limits = pfet_limits(placements, variant, candidate.counts, limits,
                         dict(zip(regions, candidate.widths)))
    vector = []
    for name, count, width in zip(regions, candidate.counts, candidate.widths):
        steps = [abs(width_of(step, *limits[name]) - width) for step in range(STEPS)]
        vector += [COUNTS.index(count), steps.index(min(steps))]
    return vector


def committed_of(cell, variant, placements):
    """The sizes in sizes.toml as a candidate"""
    sizes = source.read_sizes(source.cell_dir(cell) / "sizes.toml", variant, placements)
    regions = tuple(region.name for region in placements[0].regions)
    return Candidate(regions, tuple(sizes[name].fingers for name in regions),
                     tuple(sizes[name].width for name in regions))


def twin_of(placements, variant):
    """The minimum-width version: every region at one finger of its least width"""
    regions = [region.name for region in placements[0].regions]
    limits = fold.region_limits(placements, variant, {name: 1 for name in regions})
    return Candidate(tuple(regions), (1,) * len(regions),
                     tuple(limits[name][0] for name in regions))


# the bench

def hd_load():
    """Four hd inverter inputs in pF, from the kit's tt Liberty"""
    path = kit.root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / HD_LIB
    text = path.read_text()
    start = text.find('cell ("sky130_fd_sc_hd__inv_1")')
    pin = text.find('pin ("A")', start)
    if start < 0 or pin < 0:
        raise TuneError(f"{path}: no pin A of sky130_fd_sc_hd__inv_1")
    line = text.find("capacitance :", pin)
    value = text[line:text.find(";", line)].split(":")[1]
    return INVERTERS * float(value)


def circuit(name, netlist, corner, function, output, load_pf, copies, seed):
    """One corner with mismatch: copies of the cell on shared inputs, each with its own supply
    and load, so that every instance draws its own devices"""
    models = kit.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    ports = characterize.subckt_ports(netlist, name)
    lines = [f"* {name} at {corner.label} with mismatch, written by odrel.tune",
             f'.lib "{models}" {corner.process}_mm',
             f'.include "{Path(netlist).resolve()}"',
             f".temp {corner.temp:g}",
             f".option {characterize.OPTIONS} seed={seed}",
             "vvgnd vgnd 0 0"]
    for pin in function.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 dc 0 pwl(0 0 1 0)")
    for copy in range(copies):
        nets = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": f"vp{copy}", "VPB": f"vp{copy}",
                output: f"x{copy}"}
        nets.update({pin: pin.lower() for pin in function.inputs})
        lines.append(f"vp{copy} vp{copy} 0 {corner.vdd:g}")
        lines.append(f"xc{copy} {' '.join(nets[port] for port in ports)} {name}")
        lines.append(f"cl{copy} x{copy} 0 {load_pf * 1e-12:.6g}")
    return "\n".join(lines + [".end"]) + "\n"


@dataclass
class Bench:
    text: str
    circuits: dict                                   # file name -> text
    names: dict = field(default_factory=dict)        # measure -> (corner, edge index, copy, kind)
    edges: list = field(default_factory=list)


def bench(name, netlist, function, output, load_pf, copies=COPIES, seeds=SEEDS):
    """One ngspice session: tt_mm, then ss_mm, one transient per edge of every input in every
    state of the others, measured on every copy"""
    edges = [edge for edge in characterize.edges(function) if edge.switches]
    result = Bench(text="", circuits={}, edges=edges)
    lines = [f"* tuning bench of {name}", ".control"]
    ramp = characterize.ramp_ns(SLEW_NS) * 1e-9
    begin = START_NS * 1e-9
    for corner_name in CORNERS:
        corner = characterize.CORNERS[corner_name]
        end = END_NS[corner_name] * 1e-9
        vdd = corner.vdd
        file = f"{corner_name}.cir"
        result.circuits[file] = circuit(name, netlist, corner, function, output, load_pf, copies,
                                        seeds[corner_name])
        lines.append(f"source {file}")
        for number, edge in enumerate(edges):
            lines += characterize.edge_sources(function, edge, vdd, begin, ramp)
            # A transient that fails must leave no earlier plot for its measures to read.
            lines.append("destroy all")
            lines.append(f"tran 2p {end:.6g} 0 20p")
            direction = "rise" if edge.after else "fall"
            for copy in range(copies):
                tag = f"{corner_name}_{number}_{copy}"
                measures = {
                    "cross": f"when v(x{copy})={vdd / 2:g} {direction}=1",
                    "charge": f"integ i(vp{copy}) from=0 to={end:.6g}",
                    "final": f"find v(x{copy}) at={end:.6g}",
                }
                for kind, text in measures.items():
                    lines.append(f"meas tran {kind}_{tag} {text}")
                    result.names[f"{kind}_{tag}"] = (corner_name, number, copy, kind)
    result.text = "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"
    return result


@dataclass
class Score:
    """One corner of one candidate"""
    delay_ps: float      # worst arc, median over the copies
    sigma_ps: float      # standard deviation of that arc over the copies
    energy_fj: float     # per output edge, mean over the edges of the median over the copies
    arc: str


def score(bench_, values, corner_name, copies=COPIES):
    """Worst arc, its sigma and the switching energy of one corner from the measured values.
    A missing value, or an output that has not settled at the end of its window, is an error."""
    if copies < 2:
        raise TuneError(f"a sigma needs two copies or more, not {copies}")
    corner = characterize.CORNERS[corner_name]
    start = (START_NS + characterize.ramp_ns(SLEW_NS) / 2) * 1e-9
    arcs, energies = [], []
    for number, edge in enumerate(bench_.edges):
        delays, charges = [], []
        for copy in range(copies):
            tag = f"{corner_name}_{number}_{copy}"
            try:
                cross, charge, final = (values[f"{kind}_{tag}"] for kind in ("cross", "charge", "final"))
            except KeyError as missing:
                raise TuneError(f"{corner_name}: no value for {missing.args[0]}") from None
            target = corner.vdd if edge.after else 0.0
            if abs(final - target) > SETTLE * corner.vdd:
                raise TuneError(f"{corner_name}: copy {copy} has not settled after "
                                f"{edge.describe()} ({final:.4g} V at {END_NS[corner_name]} ns)")
            delays.append((cross - start) * 1e12)
            charges.append(-charge * corner.vdd * 1e15)
        arcs.append((statistics.median(delays), statistics.stdev(delays), edge.describe()))
        energies.append(statistics.median(charges))
    delay, sigma, arc = max(arcs)
    return Score(delay_ps=delay, sigma_ps=sigma, energy_fj=statistics.fmean(energies), arc=arc)


def worst(scores, figure):
    """The worst corner's value of a figure: the greatest over the corners"""
    return max(getattr(score, figure) for score in scores.values())


# one candidate

@dataclass
class Result:
    candidate: Candidate
    status: str                  # scored or infeasible
    reason: str = ""
    scores: dict = field(default_factory=dict)
    area: float = 0.0
    sites: int = 0
    placement: str = ""
    seconds: float = 0.0

    @property
    def scored(self):
        return self.status == "scored"

    def figure(self, name):
        return worst(self.scores, name) if self.scored else INFEASIBLE


def extract(config, name, run):
    """signoff extract of run/gds/NAME.gds against run/cdl/NAME.cdl into the run folder, from the
    project's root, on one core"""
    folder = Path(os.path.relpath(run, source.ROOT))
    command = ["signoff", "extract", str(config), name, "-D", f"layouts={folder / 'gds'}",
               "-D", f"schematics={folder / 'cdl'}",
               "--to", str(run), "--out", str(run / "signoff"), "-j", "1"]
    try:
        done = subprocess.run(command, cwd=source.ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except OSError as error:
        raise TuneError(f"signoff extract could not start: {error}") from None
    (run / "extract.log").write_text(done.stdout + done.stderr)
    netlist = run / f"{name}.spice"
    if done.returncode or not netlist.is_file():
        raise TuneError(f"signoff extract failed (exit {done.returncode}); see {run / 'extract.log'}")
    return netlist


def evaluate(task):
    """Draw, extract and simulate one candidate in its own run folder"""
    cell, variant, candidate, folder, config = task
    begin = time.perf_counter()
    run = Path(folder) / candidate.key
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    result = Result(candidate, "infeasible")
    try:
        geometry = generate.build(cell, variant, sizes=candidate.sizes())
        name = source.full_name(variant, cell)
        generate.write_gds(geometry, run / "gds" / f"{name}.gds")
        (run / "cdl").mkdir()
        (run / "cdl" / f"{name}.cdl").write_text(cdl.render(cell, variant, sizes=candidate.sizes()))
        result.sites = geometry.width // nm(rules.PITCH)
        result.area = round(result.sites * rules.PITCH * rules.HEIGHT, 3)
        result.placement = geometry.placement
        netlist = extract(config, name, run)
        function, output = characterize.cell_parts(cell)
        plan = bench(name, netlist, function, output, hd_load())
        for file, text in plan.circuits.items():
            (run / file).write_text(text)
        text, status = characterize.run(plan.text, run)
        if status:
            raise TuneError(f"ngspice exit {status}: {characterize.first_error(text)}")
        values, failed = characterize.read_values(text, plan.names)
        if failed:
            raise TuneError(f"measure {sorted(failed)[0]} failed")
        result.scores = {corner: score(plan, values, corner) for corner in CORNERS}
        result.status = "scored"
    except generate.Undecided as error:
        result.reason = f"undecided: {error}"
    except (generate.PlacementError, source.SourceError) as error:
        result.reason = f"refused: {error}"
    except (TuneError, characterize.CharacterizeError, logic.FunctionError) as error:
        result.reason = f"error: {error}"
    result.seconds = time.perf_counter() - begin
    return result


# choice

def sigma_below(result, twin):
    """True where the candidate's sigma is below the twin's at every corner, each on its own"""
    return result.scored and all(result.scores[corner].sigma_ps < twin.scores[corner].sigma_ps
                                 for corner in CORNERS)


def objectives(result):
    return (result.figure("delay_ps"), result.figure("energy_fj"), result.area,
            result.figure("sigma_ps"))


def pareto(results):
    """Scored results that no other scored result matches or beats in every objective and beats
    in one"""
    scored = [result for result in results if result.scored]
    front = []
    for result in scored:
        mine = objectives(result)
        if not any(all(a <= b for a, b in zip(objectives(other), mine)) and objectives(other) != mine
                   for other in scored):
            front.append(result)
    return front


def choose(results, twin):
    """The front point with the least delay-energy product whose sigma is below the twin's at tt
    and at ss; where none is, the least sigma, with met False"""
    front = pareto(results)
    if not front:
        raise TuneError("no candidate was scored")
    below = [result for result in front if sigma_below(result, twin)]
    if below:
        return min(below, key=lambda result: result.figure("delay_ps") * result.figure("energy_fj")), True
    return min(front, key=lambda result: result.figure("sigma_ps")), False


def fitness(result, twin):
    """What the search minimises: the delay-energy product, raised by the worst ratio of sigma to
    the twin's where it is above one"""
    if not result.scored:
        return INFEASIBLE
    if not all(twin.scores[corner].sigma_ps > 0 for corner in CORNERS):
        raise TuneError("the minimum-width version has no spread to compare with")
    ratio = max(result.scores[corner].sigma_ps / twin.scores[corner].sigma_ps for corner in CORNERS)
    return result.figure("delay_ps") * result.figure("energy_fj") * max(1.0, ratio)


# the table

COLUMNS = ["key", "counts", "widths", "status", "placement", "sites", "area_um2",
           "tt_delay_ps", "tt_sigma_ps", "tt_energy_fj", "tt_arc",
           "ss_delay_ps", "ss_sigma_ps", "ss_energy_fj", "ss_arc", "front", "seconds", "reason"]


def row(result, front=False):
    entry = {"key": result.candidate.key,
             "counts": " ".join(map(str, result.candidate.counts)),
             "widths": " ".join(f"{width:.2f}" for width in result.candidate.widths),
             "status": result.status, "placement": result.placement, "sites": result.sites,
             "area_um2": f"{result.area:.3f}", "front": "yes" if front else "",
             "seconds": f"{result.seconds:.1f}", "reason": result.reason}
    for corner in CORNERS:
        if corner in result.scores:
            figures = result.scores[corner]
            entry.update({f"{corner}_delay_ps": f"{figures.delay_ps:.2f}",
                          f"{corner}_sigma_ps": f"{figures.sigma_ps:.3f}",
                          f"{corner}_energy_fj": f"{figures.energy_fj:.3f}",
                          f"{corner}_arc": figures.arc})
    return entry


class Table:
    """Every candidate in the order it finished, flushed as it comes, so that nothing finished is
    lost to an interrupt"""

    def __init__(self, path, header):
        self.path = Path(path)
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.path, "w", newline="")
        self.handle.write(f"# {header}\n")
        self.writer = csv.DictWriter(self.handle, COLUMNS)
        self.writer.writeheader()
        self.handle.flush()

    def add(self, result, front=False):
        self.writer.writerow(row(result, front))
        self.handle.flush()

    def close(self):
        self.handle.close()


def read_table(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


# the loop

class Loop:
    def __init__(self, cell, variant, jobs=None, folder=None, progress=print, limit=CANDIDATES):
        self.cell, self.variant = cell, variant
        self.placements = source.read_placements(source.cell_dir(cell) / "placement.toml")
        self.folder = Path(folder or TUNE / source.full_name(variant, cell)).resolve()
        self.config = Path("signoff") / "odrel.toml"
        self.jobs = jobs or len(os.sched_getaffinity(0))
        self.progress = progress
        self.limit = limit
        self.cache = {}
        self.order = []
        self.twin = None

    def evaluate_all(self, candidates, pool, table):
        """Scores of candidates, each new one simulated once, in parallel, and written to the
        table as it finishes"""
        new = []
        for candidate in candidates:
            if candidate not in self.cache and candidate not in new:
                new.append(candidate)
        if self.twin is not None:
            new = new[:max(0, self.limit - len(self.order) + 1)]
        futures = {pool.submit(evaluate, (self.cell, self.variant, candidate, self.folder,
                                          self.config)): candidate for candidate in new}
        for future in as_completed(futures):
            result = future.result()
            self.cache[result.candidate] = result
            self.order.append(result)
            table.add(result)
            self.report(result)
        return [self.cache.get(candidate) for candidate in candidates]

    def report(self, result):
        scored = [each for each in self.order if each.scored and each is not self.twin]
        best = None
        if self.twin is not None and self.twin.scored:
            best = min(scored, key=lambda each: fitness(each, self.twin), default=None)
        done = len(self.order) - 1
        # a refusal names every placement and chain order, so the line gives its start only
        reason = result.reason if len(result.reason) <= 100 else result.reason[:100] + " ..."
        figures = (f"delay {result.figure('delay_ps'):.1f} ps, sigma {result.figure('sigma_ps'):.2f} ps, "
                   f"energy {result.figure('energy_fj'):.2f} fJ" if result.scored else reason)
        text = f"best {best.candidate.key}" if best else "no best yet"
        self.progress(f"[{done}/{self.limit}] {result.candidate.key} "
                      f"({result.seconds:.0f} s): {figures}; {text}; "
                      f"{max(0, self.limit - done)} left")

    def run(self, table_path, grid=None):
        """The twin, then the search or the given grid of candidates. Returns every result, the
        twin, the choice and whether its sigma meets the twin's."""
        header = (f"Generated by python -m odrel tune {self.cell} --variant {self.variant}; "
                  f"bench seeds tt {SEEDS['tt']}, ss {SEEDS['ss']}; search seed {SEED}; "
                  f"{library.solver_versions()}")
        table = Table(table_path, header)
        context = multiprocessing.get_context("spawn")
        try:
            with ProcessPoolExecutor(max_workers=self.jobs, mp_context=context) as pool:
                twin = twin_of(self.placements, self.variant)
                # The committed sizes are scored beside the twin and start the search, so that
                # the loop never settles on sizes worse by its own measure than the ones it had.
                # A grid needs no fitness, so its candidates run beside the twin too.
                self.committed = committed_of(self.cell, self.variant, self.placements)
                first = [twin] + (list(grid) if grid is not None else [self.committed])
                self.twin = self.evaluate_all(first, pool, table)[0]
                if not self.twin.scored:
                    raise TuneError(f"the minimum-width version was not scored: {self.twin.reason}")
                if grid is None:
                    self.search(pool, table)
        finally:
            table.close()
        results = [result for result in self.order if result is not self.twin]
        chosen, met = choose(results, self.twin)
        return results, self.twin, chosen, met

    def search(self, pool, table):
        regions = len(self.placements[0].regions)
        bounds = [(0, len(COUNTS) - 1), (0, STEPS - 1)] * regions
        population = PER_VARIABLE * len(bounds)

        def workers(_, vectors):
            candidates = [candidate_of(self.placements, self.variant, vector) for vector in vectors]
            results = self.evaluate_all(candidates, pool, table)
            return [fitness(result, self.twin) if result else INFEASIBLE for result in results]

        generations = max(0, self.limit // population - 1)
        start = vector_of(self.committed, self.placements, self.variant)
        differential_evolution(lambda vector: INFEASIBLE, bounds, integrality=[True] * len(bounds),
                               seed=SEED, popsize=PER_VARIABLE, maxiter=generations, polish=False,
                               init="latinhypercube", updating="deferred", workers=workers, tol=0,
                               x0=start)


def write_front(path, results, twin, header):
    """Every candidate, the twin first, with the Pareto front marked"""
    front = {id(result) for result in pareto(results)}
    table = Table(path, header)
    table.add(twin)
    for result in results:
        table.add(result, id(result) in front)
    table.close()


def write_sizes(cell, variant, candidate, path=None):
    """Replace one variant's table of sizes.toml, leaving the other as it is"""
    path = Path(path or source.cell_dir(cell) / "sizes.toml")
    data = tomllib.loads(path.read_text())
    data[variant] = {name: {"width": width, "fingers": count}
                     for name, count, width in zip(candidate.regions, candidate.counts,
                                                   candidate.widths)}
    lines = [f"# Sizes chosen by python -m odrel tune (cells/{cell}/pareto_*.csv)"]
    for each in rules.VARIANTS:
        if each not in data:
            continue
        lines += ["", f"[{each}]"]
        for name, size in data[each].items():
            lines.append(f"{name} = {{ width = {size['width']:.2f}, fingers = {size['fingers']} }}")
    path.write_text("\n".join(lines) + "\n")
    return path


def ci_grid(cell, variant, placements):
    """Four candidates for CI: the committed sizes, every region at two fingers of its widest,
    aoi_n alone at two fingers, and the narrowest at two fingers everywhere"""
    regions = tuple(region.name for region in placements[0].regions)
    grid = [committed_of(cell, variant, placements)]
    for counts, step in (((1, 1, 1, 1), STEPS - 1), ((2, 2, 2, 2), STEPS - 1), ((2, 2, 2, 2), 0)):
        if counts == (1, 1, 1, 1):
            counts = tuple(2 if name == "aoi_n" else 1 for name in regions)
        vector = [value for count in counts for value in (COUNTS.index(count), step)]
        grid.append(candidate_of(placements, variant, vector))
    return grid
