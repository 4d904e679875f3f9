"""The block report: its parser and figures on a written case, and on the routed block of
`make block`, each figure against a second calculation."""

import bisect
import json
import re
from collections import Counter

import pytest

from odrel import block, characterize, library, source
from odrel.block import BlockError
from odrel.views import liberty

CASE = source.ROOT / "tests" / "cases" / "block" / "records.txt"
CHECK_VERILOG = source.ROOT / "block" / "odrel_check.v"
FLOW_METRICS = block.WORK / "logs" / block.FLOW / "6_report.json"
TT = characterize.CORNERS["tt"]

# Records carry 6 decimals of ns, so each sum may be off by half a unit per term.
ROUNDING = 1e-6

# OpenSTA takes the delay of a driver on a routed net at its effective capacitance, which is at
# most the net's total, and our record gives the total with every pin at the larger of its rise
# and fall capacitance. So the table at the recorded load is an upper bound, and on this block
# the reported delays of our cells fell 0.07 to 0.33 % below it (0.13 to 0.69 ps). We allow 1 %
# below, about three times that. The other edge's table lay outside it at every stage (1.5 %
# at the closest, 12 % at p8_x0), and the test asks for that on one stage at least.
BELOW_TABLE = 0.01


def case_text():
    return CASE.read_text()


def without(text, prefix):
    return "\n".join(line for line in text.splitlines() if not line.startswith(prefix)) + "\n"


# parser

def test_case_is_read():
    records = block.parse(case_text())
    assert records.units == 1000
    assert records.core == (5520, 8160, 54740, 51680)
    assert records.periods == {"clk": 4.0}
    assert len(records.instances) == 7
    path = records.paths["odrel"]
    assert path.launch == ("u_flop/CLK", "rise", 0.28179)
    assert [stage.instance for stage in path.stages] == ["u_flop", "u_x0", "u_x1"]
    assert path.stages[1] == block.Stage("u_x0", "odrel_strict__xor2_1", "A", "rise", "X", "rise",
                                         0.054915, 0.0059307, 0.211577, 0.824613)


@pytest.mark.parametrize("old, new, message", [
    ("stage odrel u_x0 odrel_strict__xor2_1 A rise X rise 0.054915",
     "stage odrel u_x0 odrel_strict__xor2_1 A rise X rise 0.05491x", "'0.05491x' is not a number"),
    ("wire setup u_flop/Q input1/A rise", "wire setup u_flop/Q input1/A up", "'up' is neither rise nor fall"),
    ("units 1000", "units 1000 um", "units takes 1 fields, not 2"),
    ("row odrel_dh MX 13600 107", "row odrel_dh MX 13600 0", "a row of 0 sites"),
    ("units 1000", "units 0", "0 database units per micron"),
    ("core 5520 8160 54740 51680", "core 5520 8160 54740 8160", "core area is empty"),
    ("period clk 4.000000", "clock clk 4.000000", "unknown record 'clock clk 4.000000'"),
    ("instance u_inv sky130_fd_sc_hd__inv_1 9200 10880 10580 13600 inverter -",
     "instance u_inv sky130_fd_sc_hd__inv_1 9200 10880 10580.5 13600 inverter -", "'10580.5' is not an integer"),
])
def test_garbled_line_is_refused(old, new, message):
    text = case_text()
    assert old in text
    number = text[:text.index(old)].count("\n") + 1
    with pytest.raises(BlockError, match=f"line {number}: {re.escape(message)}"):
        block.parse(text.replace(old, new))


def test_blank_line_is_refused():
    with pytest.raises(BlockError, match="line 2: unknown record ''"):
        block.parse(case_text().replace("\n", "\n\n", 1))


@pytest.mark.parametrize("prefix, message", [
    ("core ", "no core record"),
    ("row ", "no row record"),
    ("master sky130_fd_sc_hd__inv_1", "no master record for sky130_fd_sc_hd__inv_1 of u_inv"),
    ("slack hold", "no hold slack record"),
    ("period", "no period record"),
    ("path odrel", "launch before its path record"),
    ("launch setup", "stage before the launch record"),
    ("end", "no end record"),
])
def test_missing_record_is_refused(prefix, message):
    with pytest.raises(BlockError, match=message):
        block.parse(without(case_text(), prefix))


def test_path_without_stage_is_refused():
    text = "\n".join(line for line in case_text().splitlines()
                     if not line.startswith(("stage odrel", "wire odrel"))) + "\n"
    with pytest.raises(BlockError, match="the odrel path has no launch or no stage"):
        block.parse(text)


@pytest.mark.parametrize("text, message", [("", "records: empty"), ("\n", "records line 1: unknown record")])
def test_empty_output_is_refused(text, message):
    with pytest.raises(BlockError, match=message):
        block.parse(text)


def test_text_after_end_is_refused():
    with pytest.raises(BlockError, match="text after the end record"):
        block.parse(case_text() + "units 1000\n")


@pytest.mark.parametrize("old, new, message", [
    ("core ", "die ", "a second die record"),
    ("slack setup out ", "slack setup u_flop/D ", "setup slack of u_flop/D twice"),
])
def test_second_record_is_refused(old, new, message):
    with pytest.raises(BlockError, match=message):
        block.parse(case_text().replace(old, new, 1))


# figures on the case

@pytest.mark.parametrize("slacks", [{"a/D": 0.41, "b/D": -0.07}, {"a/D": -0.07, "b/D": 0.41}])
def test_worst_slack_is_the_least(slacks):
    endpoint = next(name for name, slack in slacks.items() if slack == -0.07)
    assert block.worst(slacks) == (endpoint, -0.07)


def test_worst_of_nothing_fails():
    with pytest.raises(BlockError, match="no slack"):
        block.worst({})


@pytest.mark.parametrize("order", [("u_x0", "u_x1"), ("u_x1", "u_x0")])
def test_table_puts_our_cells_by_name_then_the_groups(order):
    records = block.parse(case_text())
    ours = {instance.name: instance for instance in records.instances if instance.name in order}
    records.instances = [ours[name] for name in order] + \
        [instance for instance in records.instances if instance.name not in order]
    rows = [name for name, _ in block.table(records)]
    assert rows == ["odrel_relaxed__xor2_1", "odrel_strict__xor2_1", "flip-flops",
                    "port and clock buffers", "other logic", "taps", "fill and decap"]


def test_case_figures():
    records = block.parse(case_text())
    counts = dict(block.table(records))
    assert counts["port and clock buffers"] == {"sky130_fd_sc_hd__clkdlybuf4s50_1": 1}
    assert counts["other logic"] == {"sky130_fd_sc_hd__inv_1": 1}
    areas = block.areas(records)
    assert areas.die == 3600
    assert areas.odrel == pytest.approx(2 * 3.22 * 5.44)
    assert areas.cells == pytest.approx(2 * 3.22 * 5.44 + (7.36 + 3.68 + 1.38) * 2.72)
    assert areas.utilisation == pytest.approx(areas.cells / (49.22 * 43.52))


def test_case_abutment():
    records = block.parse(case_text())
    assert block.abutment(records) == block.Abutment(sides=4, hd=2, hd_logic=1, odrel=2, free=0)


def shifted(records, name, dx=0, dy=0):
    for number, instance in enumerate(records.instances):
        if instance.name == name:
            x0, y0, x1, y1 = instance.box
            records.instances[number] = block.Instance(instance.name, instance.master,
                                                       (x0 + dx, y0 + dy, x1 + dx, y1 + dy),
                                                       instance.kind, instance.nets)


def test_case_rows():
    records = block.parse(case_text())
    assert block.rows(records) == block.Rows(sites={"odrel_dh": 2, "unithd": 4},
                                              orientations={"odrel_dh": ["MX", "R0"], "unithd": ["MX", "R0"]},
                                              odrel_on_rows=2, odrel=2)


def test_cell_off_the_double_rows_is_counted():
    records = block.parse(case_text())
    shifted(records, "u_x1", dy=2720)
    assert block.rows(records).odrel_on_rows == 1


def test_neighbour_one_unit_away_does_not_touch():
    records = block.parse(case_text())
    shifted(records, "u_flop", dx=-1)
    assert block.abutment(records) == block.Abutment(sides=4, hd=1, hd_logic=0, odrel=2, free=1)


def test_neighbour_meeting_at_a_corner_does_not_touch():
    records = block.parse(case_text())
    shifted(records, "u_flop", dy=-2720)
    assert block.abutment(records).free == 1
    shifted(records, "u_flop", dy=1)
    assert block.abutment(records).free == 0


def test_physical_cell_without_group_fails():
    records = block.parse(case_text().replace("tapvpwrvgnd_1 CORE_WELLTAP", "tapvpwrvgnd_1 CORE"))
    with pytest.raises(BlockError, match="u_tap: .* has no Liberty cell and no group"):
        block.table(records)


def test_page_names_its_sources():
    records = block.parse(case_text())
    page = block.render(records)
    first = page.splitlines()[0]
    assert first.startswith(".. Written by ``python3 -m odrel block-report`` from 6_final.odb")
    assert "odrel_strict__tt_025C_1v80.lib" in first
    assert "``make block``" in page and "6_finish.rpt" in page
    assert "worst setup slack is 2.153 ns" in page and "worst hold slack is 0.446 ns" in page
    assert "2 odrel_dh rows (MX and R0) and 4 unithd rows (MX and R0)" in page
    assert "2 of our 2 cells sit on the origin of an odrel_dh row" in page


# the run

def test_missing_database_fails(tmp_path):
    with pytest.raises(BlockError, match="6_final.odb: file not found"):
        block.measure(tmp_path / "results", tmp_path / "run")


def test_failing_openroad_run_fails(tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    for key in ("odb", "sdc", "spef"):
        (results / f"6_final.{key}").write_text("garbled\n")
    with pytest.raises(BlockError, match="openroad exited with"):
        block.measure(results, tmp_path / "run")


def test_report_without_the_flow_summary_fails(tmp_path):
    with pytest.raises(BlockError, match="6_finish.rpt: file not found"):
        block.report(tmp_path / "results", tmp_path / "block.rst", tmp_path / "run")


def test_folder_outside_the_flow_fails(tmp_path):
    with pytest.raises(BlockError, match="not a results folder"):
        block.reports_of(tmp_path)


# table lookup for the cross-check, as OpenSTA does it inside the grid

def lookup(index_1, index_2, rows, slew, load):
    characterize.check_point(slew, load)
    row = min(max(bisect.bisect_right(index_1, slew) - 1, 0), len(index_1) - 2)
    column = min(max(bisect.bisect_right(index_2, load) - 1, 0), len(index_2) - 2)
    across = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    down = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return (rows[row][column] * (1 - across) * (1 - down) + rows[row + 1][column] * across * (1 - down)
            + rows[row][column + 1] * (1 - across) * down + rows[row + 1][column + 1] * across * down)


def test_lookup_on_and_between_grid_points():
    rows = [[1.0, 2.0], [3.0, 5.0]]
    assert lookup([0.01, 0.04], [0.0005, 0.002], rows, 0.04, 0.0005) == 3.0
    assert lookup([0.01, 0.04], [0.0005, 0.002], rows, 0.025, 0.00125) == pytest.approx(2.75)
    with pytest.raises(characterize.CharacterizeError, match="outside the grid"):
        lookup([0.01, 0.04], [0.0005, 0.002], rows, 0.025, 0.0004)


def edge_tables(stage):
    """(this edge's table, the other edge's) of the Liberty timing group that a stage used."""
    variant = stage.master.split("__")[0].removeprefix(block.PREFIX)
    path = library.LIB / f"{liberty.library_name(variant, TT)}.lib"
    senses = ("non_unate", "positive_unate" if stage.from_edge == stage.edge else "negative_unate")
    groups = [tables for pin, related, sense, _, tables in liberty.read_arcs(path, stage.master)
              if pin == stage.pin and related == stage.from_pin and sense in senses]
    assert len(groups) == 1, f"{stage.instance}: {len(groups)} timing groups fit {stage}"
    keys = ("cell_rise", "cell_fall") if stage.edge == "rise" else ("cell_fall", "cell_rise")
    return [lookup(*groups[0][key], stage.slew, stage.load) for key in keys]


def fits_table(table, delay):
    """A reported delay may lie up to BELOW_TABLE under the table value and never above it."""
    return table * (1 - BELOW_TABLE) <= delay <= table + 2 * ROUNDING


def edges_told_apart(stages):
    """(table, other edge's table, reported) per stage: true where the other edge does not fit."""
    return any(not fits_table(other, delay) for _, other, delay in stages)


@pytest.mark.parametrize("delay, fits", [
    (0.2 * (1 - BELOW_TABLE), True),
    (0.2 * (1 - BELOW_TABLE) - 1e-6, False),
    (0.2 + 2 * ROUNDING, True),
    (0.2 + 3 * ROUNDING, False),
])
def test_tolerance_of_the_table_check(delay, fits):
    assert fits_table(0.2, delay) is fits


@pytest.mark.parametrize("stages", [
    [(0.2, 0.2005, 0.1995), (0.2, 0.18, 0.1995)],
    [(0.2, 0.18, 0.1995), (0.2, 0.2005, 0.1995)],
])
def test_one_stage_with_edges_apart_is_enough(stages):
    assert edges_told_apart(stages)


def test_edges_that_fit_every_stage_are_refused():
    assert not edges_told_apart([(0.2, 0.2005, 0.1995), (0.2, 0.1995, 0.1995)])


def check_sums(path):
    """Slack is required less arrival, and every arrival is the previous one plus the step's delay."""
    assert path.slack == pytest.approx(path.required - path.arrival, abs=2 * ROUNDING)
    arrival = path.launch[2]
    for number, step in enumerate(path.steps, start=1):
        arrival += step.delay
        assert step.arrival == pytest.approx(arrival, abs=(number + 1) * ROUNDING), step
    assert path.steps[-1].arrival == pytest.approx(path.arrival, abs=ROUNDING)
    assert sum(step.delay for step in path.steps) + path.launch[2] == \
        pytest.approx(path.arrival, abs=(len(path.steps) + 1) * ROUNDING)


@pytest.mark.parametrize("label", block.PATH_LABELS)
def test_case_paths_add_up(label):
    check_sums(block.parse(case_text()).paths[label])


def test_sums_catch_a_wrong_delay():
    text = case_text().replace("A rise X rise 0.042861 0.0009581 0.449520", "A rise X rise 0.042861 0.0009581 0.449620")
    with pytest.raises(AssertionError):
        check_sums(block.parse(text).paths["setup"])


# the routed block

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    if not (block.RESULTS / "6_final.odb").is_file():
        pytest.fail(f"{block.RESULTS} holds no 6_final.odb; run make block first", pytrace=False)
    return block.measure(block.RESULTS, tmp_path_factory.mktemp("block_report"))


@pytest.fixture(scope="module")
def metrics():
    if not FLOW_METRICS.is_file():
        pytest.fail(f"{FLOW_METRICS} is missing; run make block first", pytrace=False)
    return json.loads(FLOW_METRICS.read_text())


def test_our_cells_match_the_verilog(measured):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", CHECK_VERILOG.read_text(), flags=re.S)
    written = Counter(re.findall(r"^\s*(odrel_\w+)\s+\w+\s*\(", text, flags=re.M))
    placed = {name: count for name, count in block.counts(measured).items() if block.is_odrel(name)}
    assert written and placed == dict(written)


def test_our_area_matches_the_lef(measured):
    total = 0
    for name, count in block.counts(measured).items():
        if block.is_odrel(name):
            text = (library.BUILD / "lef" / f"{name}.lef").read_text()
            width, height = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, flags=re.M).groups()
            total += count * float(width) * float(height)
    assert total > 0
    assert block.areas(measured).odrel == pytest.approx(total, abs=1e-6)


def test_areas_match_the_flow_metrics(measured, metrics):
    # the flow counts taps in its instance area and leaves fill out
    areas = block.areas(measured)
    masters = measured.masters
    taps = sum(masters[each.master].width * masters[each.master].height for each in measured.instances
               if block.group(each, masters[each.master]) == "taps") / measured.units ** 2
    assert areas.die == pytest.approx(metrics["finish__design__die__area"], abs=0.01)
    assert areas.core == pytest.approx(metrics["finish__design__core__area"], abs=0.01)
    assert areas.cells + taps == pytest.approx(metrics["finish__design__instance__area__stdcell"], abs=0.001)
    assert (areas.cells + taps) / areas.core == \
        pytest.approx(metrics["finish__design__instance__utilization__stdcell"], abs=1e-6)


def test_worst_slacks_match_the_flow_metrics(measured, metrics):
    _, setup = block.worst(measured.slacks["setup"])
    _, hold = block.worst(measured.slacks["hold"])
    assert setup == pytest.approx(metrics["finish__timing__setup__ws"], abs=1e-5)
    assert hold == pytest.approx(metrics["finish__timing__hold__ws"], abs=1e-5)


def test_worst_setup_path_has_the_worst_slack(measured):
    _, setup = block.worst(measured.slacks["setup"])
    assert measured.paths["setup"].slack == setup
    assert measured.paths["odrel"].slack >= setup


@pytest.mark.parametrize("label", block.PATH_LABELS)
def test_paths_add_up(measured, label):
    check_sums(measured.paths[label])


def test_edges_of_our_cells_are_counted_once(measured):
    ours = sum(count for name, count in block.counts(measured).items() if block.is_odrel(name))
    sides = block.abutment(measured)
    assert sides.sides == 2 * ours
    assert sides.hd_logic <= sides.hd <= sides.sides
    assert sides.free + max(sides.hd, sides.odrel) <= sides.sides


def test_delays_of_our_cells_follow_their_liberty(measured):
    stages = [stage for stage in measured.paths["odrel"].stages if block.is_odrel(stage.master)]
    assert stages, "the odrel path passes through none of our cells"
    compared = []
    for stage in stages:
        table, other = edge_tables(stage)
        print(f"{stage.instance} {stage.from_pin} {stage.from_edge} -> {stage.pin} {stage.edge}: "
              f"reported {stage.delay:.6f} ns, table {table:.6f} ns, other edge {other:.6f} ns")
        assert fits_table(table, stage.delay), stage
        compared.append((table, other, stage.delay))

    # the comparison must tell the edges apart on at least one stage
    assert edges_told_apart(compared), "the other edge's table fits every stage, so a swapped edge would pass"
