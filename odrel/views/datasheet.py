"""One-page datasheet of a cell from the committed Liberty, LEF and study files."""

import re
from pathlib import Path

from odrel import characterize, library, source
from odrel.fabric import rules
from odrel.study import compare
from odrel.study.errors import StudyError
from odrel.views import lef as lef_view
from odrel.views import liberty, verilog

LIB = source.ROOT / "lib"
LEF = source.ROOT / "lef"
STUDY = source.ROOT / "reports" / compare.STUDY
SIGMA = source.ROOT / "reports" / compare.SIGMA
OUT = library.BUILD / "datasheets"

# the grid point of the Verilog specify delays, so that both views quote the same numbers
SLEW, LOAD = verilog.SPECIFY_AT

# units that the conversions below assume (ns, pF, nW, and pJ for internal power)
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW",
         "capacitive_load_unit": "1,pf"}


class DatasheetError(RuntimeError):
    pass


def split_name(name):
    match = re.fullmatch(r"odrel_(\w+?)__(\w+)", name)
    if not match or match.group(1) not in rules.VARIANTS:
        raise DatasheetError(f"{name} is not the full name of one of our cells")
    return match.group(1), match.group(2)


def at_point(table, where):
    first, second, rows = table
    if SLEW not in first or LOAD not in second:
        raise liberty.LibertyError(f"{where} has no grid point at {SLEW} ns and {LOAD} pF")
    return rows[first.index(SLEW)][second.index(LOAD)]


def slowest(arcs, where):
    """Greatest cell_rise and cell_fall at the grid point over the when states of each arc:
    {(related, pin): (rise, fall)} in ns."""
    found = {}
    for pin, related, _, _, tables in arcs:
        values = []
        for key in ("cell_rise", "cell_fall"):
            if key not in tables:
                raise liberty.LibertyError(f"{where}: {related} to {pin} has no {key}")
            values.append(at_point(tables[key], f"{where}: {related} to {pin} {key}"))
        rise, fall = found.get((related, pin), values)
        found[(related, pin)] = (max(rise, values[0]), max(fall, values[1]))
    return found


def mean_energy(groups, where):
    """Mean internal energy per output rise and fall at the grid point over the when states of
    each arc: {(related, pin): (rise, fall)} in pJ."""
    sums = {}
    for pin, related, _, tables in groups:
        values = []
        for key in ("rise_power", "fall_power"):
            if key not in tables:
                raise liberty.LibertyError(f"{where}: {related} to {pin} has no {key}")
            values.append(at_point(tables[key], f"{where}: {related} to {pin} {key}"))
        sums.setdefault((related, pin), []).append(values)
    return {key: tuple(sum(column) / len(rows) for column in zip(*rows)) for key, rows in sums.items()}


def _corner_figures(path, name):
    """Pins, function, area, leakage and per-arc figures of one cell in one Liberty file."""
    group = liberty.read_library(path)
    for unit, expected in UNITS.items():
        found = str(group[2].get(unit, "")).replace(" ", "").lower()
        if found != expected.lower():
            raise DatasheetError(f"{path}: {unit} is '{group[2].get(unit)}', and the datasheet reads {expected}")
    cell = liberty.cell_of(group, name, path)
    where = f"{path}: {name}"
    arcs = liberty.arcs_of(cell, where)
    delays = slowest(arcs, where)
    energies = mean_energy(liberty.power_of(cell, where), where)
    if set(delays) != set(energies):
        raise DatasheetError(f"{where}: the timing arcs {sorted(delays)} and the internal power arcs "
                             f"{sorted(energies)} differ")
    if "cell_leakage_power" not in cell[2] or "area" not in cell[2]:
        raise DatasheetError(f"{where} has no cell_leakage_power or no area")
    # signal pins ahead of the supplies
    pins = [(node[1], node[2]) for kind in ("pin", "pg_pin") for node in cell[3] if node[0] == kind]
    return {"pins": pins, "delays": delays, "energies": energies, "area": float(cell[2]["area"]),
            "leakage": float(cell[2]["cell_leakage_power"]), "cell": cell}


def _output(pins, where):
    outputs = [(pin, attributes) for pin, attributes in pins if attributes.get("direction") == "output"]
    if len(outputs) != 1 or not outputs[0][1].get("function"):
        raise DatasheetError(f"{where}: expected one output pin with a function")
    return outputs[0][0], outputs[0][1]["function"]


def render(name, lib=LIB, lef=LEF, study=STUDY, sigma=SIGMA):
    variant, cell = split_name(name)
    lib, lef, study, sigma = Path(lib), Path(lef), Path(study), Path(sigma)
    corners = list(characterize.CORNERS.values())

    # layout and Liberty views
    lef_path = lef / f"{name}.lef"
    if not lef_path.is_file():
        raise DatasheetError(f"{lef_path}: file not found")
    width, height = library.lef_size(lef_path)
    area = library.lef_area(lef_path)
    lib_paths = {corner.name: lib / f"{liberty.library_name(variant, corner)}.lib" for corner in corners}
    figures = {corner: _corner_figures(path, name) for corner, path in lib_paths.items()}
    for corner, found in figures.items():
        if abs(found["area"] - area) > 1e-3:
            raise DatasheetError(f"{lib_paths[corner]}: {name} has area {found['area']:g}, and "
                                 f"{lef_path} gives {area:g}; the views come from different builds")
    tt = figures["tt"]
    output, function = _output(tt["pins"], f"{lib_paths['tt']}: {name}")

    # study files
    study_rows = compare.read(study, compare.STUDY)
    subjects = compare.check_study(study_rows)
    sigma_rows = compare.read(sigma, compare.SIGMA)
    verdicts = compare.check_sigma(sigma_rows, subjects)
    if name not in subjects or subjects[name]["tt"]["kind"] != "tuned":
        raise StudyError(f"{study}: no rows of the tuned cell {name}")
    twin = name + compare.SUFFIXES["twin"]
    hd = compare.neighbour(cell)
    study_run, sigma_run = compare.run_of(study_rows), compare.run_of(sigma_rows)

    liberty_runs = " and ".join(compare.shown_path(path) for path in lib_paths.values())
    lines = [f"<!-- Generated by python -m odrel datasheets from {compare.shown_path(lib)}, "
             f"{compare.shown_path(lef)}, {compare.shown_path(study)} and {compare.shown_path(sigma)}; "
             "do not edit -->",
             f"# {name}", "",
             f"{name} computes {output} = {function}, the function of pin {output} in its Liberty "
             f"(make liberty, {compare.shown_path(lib_paths['tt'])}). "
             f"It is the {variant} variant of {cell}, double height on the {lef_view.SITE} site. Its area is "
             f"{area:.2f} um2 ({width:.2f} x {height:.2f} um, make views, {compare.shown_path(lef_path)}).", ""]

    # pins
    lines += ["## Pins", "", "| pin | direction | capacitance at tt (fF) |", "|---|---|---|"]
    for pin, attributes in tt["pins"]:
        direction = attributes.get("direction") or attributes.get("pg_type", "")
        capacitance = f"{float(attributes['capacitance']) * 1e3:.2f}" if "capacitance" in attributes else ""
        lines.append(f"| {pin} | {direction} | {capacitance} |")
    lines += ["", f"Capacitance from make liberty, {compare.shown_path(lib_paths['tt'])}.", ""]

    # timing and energy
    lines += ["## Delay and energy", "",
              "| arc | corner | rise delay (ps) | fall delay (ps) | energy, output rise (fJ) | "
              "energy, output fall (fJ) |", "|---|---|---|---|---|---|"]
    for corner in characterize.CORNERS:
        for (related, pin), (rise, fall) in sorted(figures[corner]["delays"].items()):
            energy_rise, energy_fall = figures[corner]["energies"][(related, pin)]
            lines.append(f"| {related} to {pin} | {corner} | {rise * 1e3:.1f} | {fall * 1e3:.1f} | "
                         f"{energy_rise * 1e3:.2f} | {energy_fall * 1e3:.2f} |")
    lines += ["",
              f"Figures at {SLEW * 1e3:g} ps input slew and {LOAD * 1e3:g} fF load, a grid point of the Liberty "
              "tables and of the Verilog specify delays. Delay is the slowest of the arc's `when` states and "
              "energy the mean internal energy over them, which leaves out the C V^2 that the load draws on an "
              "output rise. "
              f"Source: make liberty, {liberty_runs}.", ""]

    # leakage and spread
    lines += ["## Leakage and delay spread", "",
              "| corner | leakage (nW) | sigma (ps) | twin sigma (ps) | sigma target |", "|---|---|---|---|---|"]
    for corner in characterize.CORNERS:
        verdict = verdicts[(name, corner, "twin")]
        sense = "above" if verdict["met"] == "yes" else "not above"
        target = (f"{'met' if verdict['met'] == 'yes' else 'missed'}, F = {verdict['ratio']:.2f} {sense} "
                  f"{verdict['critical']:.2f}")
        lines.append(f"| {compare.corner_title(corner)} | {figures[corner]['leakage']:#.3g} | "
                     f"{subjects[name][corner]['sigma_ps']:.2f} | {subjects[twin][corner]['sigma_ps']:.2f} | "
                     f"{target} |")
    copies = " and ".join(sorted({str(subjects[name][corner]["copies"]) for corner in characterize.CORNERS}))
    lines += ["",
              f"Leakage is cell_leakage_power, the mean over the input states (make liberty, {liberty_runs}). "
              f"Sigma is the spread of the worst arc's delay over {copies} mismatch copies, and the twin is {twin}, "
              f"with every region at one finger of the least width ({study_run}). The target is met when a "
              f"one-sided F-test at the 5 % level finds our variance below the twin's ({sigma_run}).", ""]

    # beside hd
    if hd:
        lines += [f"## Beside {hd}", ""]
        shown = (name, hd, hd + compare.SUFFIXES["hd_pfet"])
    else:
        lines += ["## Study figures", "", f"{cell} has no hd neighbour, so our own figures stand alone.", ""]
        shown = (name,)
    lines += ["| subject | corner | area (um2) | delay (ps) | energy (fJ) | leakage (nW) | sigma (ps) |",
              "|---|---|---|---|---|---|---|"]
    for corner in characterize.CORNERS:
        for subject in shown:
            row = subjects[subject][corner]
            lines.append(f"| {subject} | {corner} | {row['area_um2']:.2f} | {row['delay_ps']:.1f} | "
                         f"{row['energy_fj']:.1f} | {row['leakage_nw']:#.3g} | {row['sigma_ps']:.2f} |")
    pfet = (f" The `_pfet` row is the hd netlist with pfet_01v8 in place of pfet_01v8_hvt at the same sizes."
            if hd else "")
    lines += ["",
              "Worst-arc delay at 50 ps input slew and 9.208 fF load, supply energy per output transition and "
              f"leakage of the nominal copy, each from the study bench.{pfet} Source: {study_run}."]
    return "\n".join(lines) + "\n"


def write(name, out=OUT, lib=LIB, lef=LEF, study=STUDY, sigma=SIGMA):
    path = Path(out) / f"{name}.md"
    text = render(name, lib, lef, study, sigma)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
