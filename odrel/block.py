"""Figures of the routed block (instances, areas, abutment of our cells and slack at tt) from one
OpenROAD run on the flow's final database, and the page doc/block.rst written from them."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from odrel import characterize, library, source
from odrel.views import liberty

FLOW = "sky130hd/odrel_check/base"
WORK = library.BUILD / "block"
RESULTS = WORK / "results" / FLOW
RUN = library.BUILD / "block_report"
PAGE = source.ROOT / "doc" / "block.rst"
SCRIPT = Path(__file__).with_name("block_report.tcl")
FINISH_REPORT = "6_finish.rpt"
PREFIX = "odrel_"

GROUPS = ("flip-flops", "port and clock buffers", "other logic", "taps", "fill and decap")
PHYSICAL = ("taps", "fill and decap")


class BlockError(RuntimeError):
    pass


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def liberty_files():
    """The platform's tt library, then ours of every variant."""
    corner = characterize.CORNERS["tt"]
    files = [flow_home() / "platforms" / "sky130hd" / "lib" / f"sky130_fd_sc_hd__{corner.label}.lib"]
    variants = sorted({variant for variants in library.CELLS.values() for variant in variants})
    files += [library.LIB / f"{liberty.library_name(variant, corner)}.lib" for variant in variants]
    return files


def reports_of(results):
    """The flow's reports folder beside a results folder."""
    parts = list(Path(results).parts)
    if "results" not in parts:
        raise BlockError(f"{results}: not a results folder of the flow")
    index = len(parts) - 1 - parts[::-1].index("results")
    parts[index] = "reports"
    return Path(*parts)


# records

@dataclass(frozen=True)
class Master:
    name: str
    kind: str        # the LEF class as OpenDB names it, such as CORE_SPACER
    width: int
    height: int


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    box: tuple       # (x0, y0, x1, y1) in database units
    kind: str        # register, buffer, inverter, logic or physical
    nets: tuple      # "port" and "clock" where a pin's net is one


@dataclass(frozen=True)
class Stage:
    instance: str
    master: str
    from_pin: str
    from_edge: str
    pin: str
    edge: str
    slew: float      # at the input pin, ns
    load: float      # total capacitance of the output net, pF
    delay: float
    arrival: float


@dataclass(frozen=True)
class Wire:
    from_pin: str
    pin: str
    edge: str
    delay: float
    arrival: float


@dataclass
class TimingPath:
    label: str
    startpoint: str
    endpoint: str
    required: float
    arrival: float
    slack: float
    launch: tuple = None     # (pin, edge, arrival)
    steps: list = field(default_factory=list)

    @property
    def stages(self):
        return [step for step in self.steps if isinstance(step, Stage)]


@dataclass
class Records:
    units: int = None
    die: tuple = None
    core: tuple = None
    rows: list = field(default_factory=list)     # (site, orientation, y, sites)
    masters: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    periods: dict = field(default_factory=dict)
    slacks: dict = field(default_factory=lambda: {"setup": {}, "hold": {}})
    paths: dict = field(default_factory=dict)


EDGES = ("rise", "fall")
INSTANCE_KINDS = ("register", "buffer", "inverter", "logic", "physical")
PATH_LABELS = ("setup", "odrel")
NUMBER = re.compile(r"-?\d+(\.\d+)?")
INTEGER = re.compile(r"-?\d+")

# keyword -> field types; "s" is a name, "i" an integer, "f" a number, "e" an edge
FIELDS = {
    "units": "i",
    "die": "iiii",
    "core": "iiii",
    "row": "ssii",
    "master": "ssii",
    "instance": "ssiiiiss",
    "period": "sf",
    "slack": "ssf",
    "path": "sssfff",
    "launch": "ssef",
    "stage": "ssssese" + "ffff",
    "wire": "ssseff",
    "end": "",
}


def _fields(words, types, where):
    values = []
    for word, kind in zip(words, types):
        if kind == "i":
            if not INTEGER.fullmatch(word):
                raise BlockError(f"{where}: '{word}' is not an integer")
            values.append(int(word))
        elif kind == "f":
            if not NUMBER.fullmatch(word):
                raise BlockError(f"{where}: '{word}' is not a number")
            values.append(float(word))
        elif kind == "e":
            if word not in EDGES:
                raise BlockError(f"{where}: '{word}' is neither rise nor fall")
            values.append(word)
        else:
            values.append(word)
    return values


def parse(text, name="records"):
    """Records of block_report.tcl. Every line must be a known record with its fields, and the
    text must end with the line 'end'."""
    found = Records()
    ended = False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{name} line {number}"
        words = line.split()
        if ended:
            raise BlockError(f"{where}: text after the end record")
        if not words or words[0] not in FIELDS:
            raise BlockError(f"{where}: unknown record '{line.strip()}'")
        keyword, types = words[0], FIELDS[words[0]]
        if len(words) - 1 != len(types):
            raise BlockError(f"{where}: {keyword} takes {len(types)} fields, not {len(words) - 1}")
        values = _fields(words[1:], types, where)
        _take(found, keyword, values, where)
        ended = keyword == "end"
    if not ended:
        raise BlockError(f"{name}: no end record; the run stopped early" if text.strip()
                         else f"{name}: empty")
    _complete(found, name)
    return found


def _single(found, key, value, where):
    if getattr(found, key) is not None:
        raise BlockError(f"{where}: a second {key} record")
    setattr(found, key, value)


def _take(found, keyword, values, where):
    if keyword == "units":
        if values[0] <= 0:
            raise BlockError(f"{where}: {values[0]} database units per micron")
        _single(found, "units", values[0], where)
    elif keyword in ("die", "core"):
        x0, y0, x1, y1 = values
        if x1 <= x0 or y1 <= y0:
            raise BlockError(f"{where}: {keyword} area is empty")
        _single(found, keyword, tuple(values), where)
    elif keyword == "row":
        if values[3] <= 0:
            raise BlockError(f"{where}: a row of {values[3]} sites")
        found.rows.append(tuple(values))
    elif keyword == "master":
        name, kind, width, height = values
        if name in found.masters:
            raise BlockError(f"{where}: master {name} twice")
        found.masters[name] = Master(name, kind, width, height)
    elif keyword == "instance":
        name, master, x0, y0, x1, y1, kind, nets = values
        if kind not in INSTANCE_KINDS:
            raise BlockError(f"{where}: instance kind '{kind}'")
        nets = () if nets == "-" else tuple(nets.split(","))
        if any(net not in ("port", "clock") for net in nets):
            raise BlockError(f"{where}: nets '{','.join(nets)}'")
        found.instances.append(Instance(name, master, (x0, y0, x1, y1), kind, nets))
    elif keyword == "period":
        if values[0] in found.periods:
            raise BlockError(f"{where}: clock {values[0]} twice")
        found.periods[values[0]] = values[1]
    elif keyword == "slack":
        check, endpoint, slack = values
        if check not in found.slacks:
            raise BlockError(f"{where}: slack check '{check}'")
        if endpoint in found.slacks[check]:
            raise BlockError(f"{where}: {check} slack of {endpoint} twice")
        found.slacks[check][endpoint] = slack
    elif keyword == "path":
        label = values[0]
        if label not in PATH_LABELS:
            raise BlockError(f"{where}: path label '{label}'")
        if label in found.paths:
            raise BlockError(f"{where}: a second {label} path")
        found.paths[label] = TimingPath(*values)
    elif keyword in ("launch", "stage", "wire"):
        path = found.paths.get(values[0])
        if path is None:
            raise BlockError(f"{where}: {keyword} before its path record")
        if keyword == "launch":
            if path.launch or path.steps:
                raise BlockError(f"{where}: launch out of place")
            path.launch = tuple(values[1:])
        elif path.launch is None:
            raise BlockError(f"{where}: {keyword} before the launch record")
        else:
            path.steps.append((Stage if keyword == "stage" else Wire)(*values[1:]))


def _complete(found, name):
    for key in ("units", "die", "core"):
        if getattr(found, key) is None:
            raise BlockError(f"{name}: no {key} record")
    if not found.rows:
        raise BlockError(f"{name}: no row record")
    if not found.instances:
        raise BlockError(f"{name}: no instance record")
    for instance in found.instances:
        if instance.master not in found.masters:
            raise BlockError(f"{name}: no master record for {instance.master} of {instance.name}")
    if not found.periods:
        raise BlockError(f"{name}: no period record")
    for check, slacks in found.slacks.items():
        if not slacks:
            raise BlockError(f"{name}: no {check} slack record")
    for label in PATH_LABELS:
        path = found.paths.get(label)
        if path is None:
            raise BlockError(f"{name}: no {label} path")
        if path.launch is None or not path.stages:
            raise BlockError(f"{name}: the {label} path has no launch or no stage")


# the run

def measure(results=RESULTS, run=RUN, libraries=None):
    """Records of one OpenROAD run on 6_final.odb, .sdc and .spef of a results folder."""
    results, run = Path(results), Path(run)
    inputs = {key: results / f"6_final.{key}" for key in ("odb", "sdc", "spef")}
    libraries = liberty_files() if libraries is None else [Path(path) for path in libraries]
    for path in [*inputs.values(), *libraries]:
        if not path.is_file():
            raise BlockError(f"{path}: file not found; `make block` writes the block and `make` the libraries")
    openroad = shutil.which("openroad")
    if not openroad:
        raise BlockError("openroad is not on PATH")
    run.mkdir(parents=True, exist_ok=True)
    records = run / "records.txt"
    records.unlink(missing_ok=True)
    environment = dict(os.environ,
                       ODREL_ODB=str(inputs["odb"]), ODREL_SDC=str(inputs["sdc"]), ODREL_SPEF=str(inputs["spef"]),
                       ODREL_LIBERTY=os.pathsep.join(str(path) for path in libraries),
                       ODREL_RECORDS=str(records))
    done = subprocess.run([openroad, "-no_init", "-exit", str(SCRIPT)], cwd=run, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = run / "openroad.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BlockError(f"openroad exited with {done.returncode}; see {log}")
    if not records.is_file():
        raise BlockError(f"openroad wrote no records; see {log}")
    return parse(records.read_text(), str(records))


# figures

def is_odrel(name):
    return name.startswith(PREFIX)


def group(instance, master):
    """The row of the instance table that an instance is counted in."""
    if is_odrel(master.name):
        return master.name
    if master.kind == "CORE_SPACER" or "decap" in master.name:
        return "fill and decap"
    if master.kind == "CORE_WELLTAP":
        return "taps"
    if instance.kind == "register":
        return "flip-flops"
    if instance.kind in ("buffer", "inverter") and instance.nets:
        return "port and clock buffers"
    if instance.kind == "physical":
        raise BlockError(f"{instance.name}: {master.name} ({master.kind}) has no Liberty cell and no group")
    return "other logic"


def counts(records):
    """Instances per master."""
    found = {}
    for instance in records.instances:
        found[instance.master] = found.get(instance.master, 0) + 1
    return found


def table(records):
    """Rows (group, {master: count}): our cells by name, then the hd groups in GROUPS order."""
    rows = {}
    for instance in records.instances:
        row = rows.setdefault(group(instance, records.masters[instance.master]), {})
        row[instance.master] = row.get(instance.master, 0) + 1
    ours = sorted(name for name in rows if is_odrel(name))
    return [(name, rows[name]) for name in ours] + [(name, rows[name]) for name in GROUPS if name in rows]


@dataclass(frozen=True)
class Areas:
    die: float       # um2
    core: float
    cells: float     # every instance but fill, decap and taps
    odrel: float

    @property
    def utilisation(self):
        return self.cells / self.core


def _area(box, units):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0) / units ** 2


def areas(records):
    cells = odrel = 0
    for instance in records.instances:
        master = records.masters[instance.master]
        area = master.width * master.height / records.units ** 2
        if group(instance, master) not in PHYSICAL:
            cells += area
        if is_odrel(master.name):
            odrel += area
    return Areas(_area(records.die, records.units), _area(records.core, records.units), cells, odrel)


@dataclass(frozen=True)
class Abutment:
    sides: int       # left and right edges of our cells
    hd: int          # touching an hd cell
    hd_logic: int    # touching an hd cell other than fill, decap or a tap
    odrel: int       # touching another of our cells
    free: int        # touching no cell


def abutment(records):
    """Left and right edges of our cells and the cells that share a stretch of them. A
    neighbour counts when its opposite edge lies on the same x and the two overlap in y."""
    by_left, by_right = {}, {}
    for instance in records.instances:
        by_left.setdefault(instance.box[0], []).append(instance)
        by_right.setdefault(instance.box[2], []).append(instance)
    sides = hd = hd_logic = odrel = free = 0
    for instance in records.instances:
        if not is_odrel(instance.master):
            continue
        x0, y0, x1, y1 = instance.box
        for neighbours in (by_right.get(x0, []), by_left.get(x1, [])):
            touching = [other for other in neighbours
                        if other is not instance and other.box[1] < y1 and other.box[3] > y0]
            theirs = [other for other in touching if not is_odrel(other.master)]
            sides += 1
            hd += bool(theirs)
            hd_logic += any(group(other, records.masters[other.master]) not in PHYSICAL for other in theirs)
            odrel += any(is_odrel(other.master) for other in touching)
            free += not touching
    return Abutment(sides, hd, hd_logic, odrel, free)


@dataclass(frozen=True)
class Rows:
    sites: dict          # site -> number of rows
    orientations: dict   # site -> sorted orientations of its rows
    odrel_on_rows: int   # our instances whose lower edge is the origin of a row of their site
    odrel: int


def rows(records, site="odrel_dh"):
    sites, orientations, origins = {}, {}, set()
    for name, orientation, y, count in records.rows:
        sites[name] = sites.get(name, 0) + 1
        orientations.setdefault(name, set()).add(orientation)
        if name == site:
            origins.add(y)
    ours = [instance for instance in records.instances if is_odrel(instance.master)]
    on_rows = sum(instance.box[1] in origins for instance in ours)
    return Rows(sites, {name: sorted(found) for name, found in orientations.items()}, on_rows, len(ours))


def worst(slacks):
    """(endpoint, slack) of the least slack; of equal slacks, the first endpoint by name."""
    if not slacks:
        raise BlockError("no slack to take the worst of")
    return min(sorted(slacks.items()), key=lambda item: item[1])


# the page

def _relative(path):
    path = Path(path).resolve()
    try:
        return path.relative_to(source.ROOT)
    except ValueError:
        return path


def _list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    return lines


def _size(box, units):
    x0, y0, x1, y1 = box
    return f"{(x1 - x0) / units:g} x {(y1 - y0) / units:g}"


def _clocks(periods):
    if len(periods) == 1:
        (clock, period), = periods.items()
        return f"The clock ({clock}) has a period of {period:g} ns."
    listed = ", ".join(f"{clock} {period:g} ns" for clock, period in sorted(periods.items()))
    return f"The clock periods are {listed}."


def render(records, results=RESULTS, libraries=None):
    libraries = liberty_files() if libraries is None else libraries
    results = _relative(results)
    finish = _relative(reports_of(results) / FINISH_REPORT)
    names = [Path(path).name for path in libraries]
    setup_end, setup = worst(records.slacks["setup"])
    hold_end, hold = worst(records.slacks["hold"])
    through = records.paths["odrel"]
    crossed = len([stage for stage in through.stages if is_odrel(stage.master)])
    figures = areas(records)
    sides = abutment(records)
    placed = rows(records)
    row_counts = " and ".join(f"{count} {site} rows ({' and '.join(placed.orientations[site])})"
                           for site, count in sorted(placed.sites.items()))

    instance_rows = []
    for name, masters in table(records):
        if is_odrel(name):
            instance_rows.append((f"``{name}``", "Odrel", masters[name]))
            continue
        cells = ", ".join(f"``{master}`` ({count})" if len(masters) > 1 else f"``{master}``"
                          for master, count in sorted(masters.items()))
        instance_rows.append((name, cells, sum(masters.values())))

    lines = [
        f".. Written by ``python3 -m odrel block-report`` from 6_final.odb, 6_final.sdc and 6_final.spef "
        f"in {results} and from {', '.join(names)}.",
        "",
        "The routed block",
        "================",
        "",
        "The routed block is the error-check slice of ``block/odrel_check.v``, an 8-bit parity",
        "tree, a 3-input parity, a 2-bit equality and a 2-bit compare between registers. Our cells",
        "are instantiated by name in both variants, and synthesis maps the registers and the gates",
        "around them to sky130_fd_sc_hd cells. ``make block`` places and routes it with",
        "OpenROAD-flow-scripts on sky130hd, and the flow's own timing summary is",
        f"``{finish}``.",
        "",
        "The figures below come from one OpenROAD run on the final database, with the routed SPEF",
        "and the libraries at tt:",
        "",
        *[f"* ``{name}``" for name in names],
        "",
        "Instances",
        "---------",
        "",
        "The port buffers are those the flow puts on every input and output, and the clock buffers",
        "are those of clock tree synthesis.",
        "",
        *_list_table(("cells", "masters", "instances"), instance_rows),
        "",
        "Area",
        "----",
        "",
        "The cell area counts every instance apart from fill, decap and tap cells, and it takes",
        f"up {figures.utilisation * 100:.1f} % of the core.",
        "",
        *_list_table(("area", "size (um)", "area (um2)"), [
            ("die", _size(records.die, records.units), f"{figures.die:.2f}"),
            ("core", _size(records.core, records.units), f"{figures.core:.2f}"),
            ("cells", "", f"{figures.cells:.2f}"),
            ("Odrel cells", "", f"{figures.odrel:.2f}"),
        ]),
        "",
        "Rows and abutment",
        "-----------------",
        "",
        f"The floorplan holds {row_counts}. Each odrel_dh row lies over two unithd rows, and",
        f"{placed.odrel_on_rows} of our {placed.odrel} cells sit on the origin of an odrel_dh row.",
        "",
        "An edge of one of our cells touches another cell when that cell's opposite edge lies on",
        f"the same x and the two overlap in y. Of the {sides.sides} left and right edges, {sides.hd}",
        f"touch an hd cell ({sides.hd_logic} of them a logic cell or flip-flop rather than fill or a",
        f"tap), {sides.odrel} touch another of our cells and {sides.free} touch no cell.",
        "",
        "Timing at tt",
        "------------",
        "",
        f"{_clocks(records.periods)} The worst setup slack is {setup:.3f} ns (at ``{setup_end}``)",
        f"and the worst hold slack is {hold:.3f} ns (at ``{hold_end}``). The worst setup path",
        f"through our cells runs from ``{through.startpoint}`` to ``{through.endpoint}`` through",
        f"{crossed} of them, with a slack of {through.slack:.3f} ns.",
        "",
    ]
    return "\n".join(lines)


def report(results=RESULTS, out=PAGE, run=RUN):
    results = Path(results)
    finish = reports_of(results) / FINISH_REPORT
    if not finish.is_file():
        raise BlockError(f"{finish}: file not found; `make block` writes it")
    records = measure(results, run)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(records, results))
    return out, records
