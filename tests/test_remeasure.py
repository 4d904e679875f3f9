from itertools import product
from pathlib import Path

import pytest

from odrel.study import remeasure
from odrel.study.errors import StudyError

CASES = Path(__file__).parent / "cases" / "study"
STRICT = remeasure.Subject("odrel_strict__xor2_1", "tuned", "xor2_1", "strict")
TWIN = remeasure.Subject("odrel_strict__xor2_1_mw", "twin", "xor2_1", "strict")


# functions and edges

def test_gt2_truth_table():
    # X for A1 A0 B1 B0 = 0000, 0001, ... 1111
    table = "0000100011001110"
    inputs, output, function = remeasure.FUNCTIONS["gt2"]
    assert output == "X"
    for row, levels in enumerate(product((0, 1), repeat=4)):
        assert function(dict(zip(inputs, levels))) == int(table[row]), levels


def test_gt2_table_with_one_row_flipped_fails():
    table = "0000100011001111"
    inputs, _, function = remeasure.FUNCTIONS["gt2"]
    assert any(function(dict(zip(inputs, levels))) != int(table[row])
               for row, levels in enumerate(product((0, 1), repeat=4)))


def test_xor2_edges_come_in_pairs():
    edges = remeasure.edges("xor2")
    assert len(edges) == 8
    for index in range(0, len(edges), 2):
        rise, fall = edges[index], edges[index + 1]
        assert (rise.pin, rise.side) == (fall.pin, fall.side)
        assert rise.rise and not fall.rise
        assert rise.after != fall.after
    assert edges[0].describe() == "A rise with B=0"


def test_xnor3_edges_switch_the_output():
    inputs, _, function = remeasure.FUNCTIONS["xnor3"]
    edges = remeasure.edges("xnor3")
    assert len(edges) == 3 * 4 * 2
    for edge in edges:
        state = dict(edge.side, **{edge.pin: int(edge.rise)})
        assert function(state) == edge.after


def test_seeds_differ_between_a_cell_and_its_twin():
    seeds = {remeasure.seed_of(subject, corner) for subject in (STRICT, TWIN)
             for corner in remeasure.CORNERS}
    assert len(seeds) == 4


# reading a session

def printed(plan, delays, finals=None, pick=None, spread=None, leave_out=()):
    """ngspice's printed lines for a plan, with the given nominal delays in ps"""
    vdd = 1.8
    lines = [f"leak{index} = 1.0e-11" for index in range(len(plan.states))]
    for index, delay in enumerate(delays):
        final = (finals or {}).get(index, vdd * plan.edges[index].after)
        lines += [f"delay{index}              =  {delay * 1e-12:e} targ=  1e-10 trig=  1e-10",
                  f"charge{index} = -1.0e-14", f"final{index} = {final}"]
    worst = max(range(len(delays)), key=lambda index: delays[index])
    lines.append(f"pick = {worst // 2 if pick is None else pick}")
    for index in (worst, worst ^ 1):
        for copy in range(plan.copies):
            value = (spread or {}).get((index, copy), delays[index] + copy)
            lines.append(f"spread{index}_{copy} = {value * 1e-12:e} targ= 1 trig= 0")
    return "\n".join(line for line in lines if line.split()[0] not in leave_out)


def plan_of(copies=3):
    return remeasure.session(STRICT, CASES / "hvt_cell.spice", remeasure.CORNERS["tt"], 9.2,
                             copies, 1)


def read(plan, text):
    return remeasure.read_session(plan, text, STRICT, remeasure.CORNERS["tt"], 17.5)


@pytest.mark.parametrize("slow", [0, 5])
def test_worst_edge_is_the_slowest_in_either_order(slow):
    plan = plan_of()
    delays = [100.0] * 8
    delays[slow] = 130.0
    delays[5 - slow] = 129.0
    figures = read(plan, printed(plan, delays))
    assert figures.arc == plan.edges[slow].describe()
    assert figures.delay_ps == pytest.approx(130.0)
    assert figures.partner_arc == plan.edges[slow ^ 1].describe()
    assert figures.samples == pytest.approx([130.0, 131.0, 132.0])
    assert figures.sigma_ps == pytest.approx(1.0)
    assert figures.energy_fj == pytest.approx(18.0)
    assert figures.leakage_nw == pytest.approx(0.01)


def test_a_pick_other_than_the_slowest_fails():
    plan = plan_of()
    delays = [100.0] * 7 + [130.0]
    with pytest.raises(StudyError, match="ran pair 0"):
        read(plan, printed(plan, delays, pick=0))


def test_a_missing_value_fails_with_its_name():
    plan = plan_of()
    with pytest.raises(StudyError, match="spread0_2"):
        read(plan, printed(plan, [130.0] + [100.0] * 7, leave_out=("spread0_2",)))
    with pytest.raises(StudyError, match="leak3"):
        read(plan, printed(plan, [100.0] * 8, leave_out=("leak3",)))


def test_an_output_short_of_its_rail_fails():
    plan = plan_of()
    # edge 0 ends high; 1.77 V is 1.7 % under 1.80 V
    with pytest.raises(StudyError, match="not settled"):
        read(plan, printed(plan, [100.0] * 8, finals={0: 1.77}))
    read(plan, printed(plan, [100.0] * 8, finals={0: 1.785}))


def test_a_value_printed_twice_fails():
    plan = plan_of()
    text = printed(plan, [100.0] * 8) + "\nleak0 = 2.0e-11"
    with pytest.raises(StudyError, match="printed twice"):
        read(plan, text)


def test_a_garbled_value_is_missing():
    plan = plan_of()
    text = printed(plan, [100.0] * 8, leave_out=("charge4",)) + "\ncharge4 = nonsense"
    with pytest.raises(StudyError, match="charge4"):
        read(plan, text)


def test_one_copy_gives_no_sigma():
    with pytest.raises(StudyError, match="two copies"):
        plan_of(copies=1)


# subjects and their netlists

def test_missing_twin_netlist_fails_naming_the_twin(tmp_path):
    task = (TWIN, tmp_path / "odrel_strict__xor2_1_mw.spice", "tt", 9.2, 4, 17.5, tmp_path / "run")
    with pytest.raises(StudyError, match="odrel_strict__xor2_1_mw"):
        remeasure.measure(task)


def test_a_tuned_cell_without_its_twin_fails():
    plan = plan_of()
    figures = read(plan, printed(plan, [100.0] * 8))
    with pytest.raises(StudyError, match="odrel_strict__xor2_1_mw"):
        remeasure.targets([figures], f_test=None)


def test_ports_must_be_the_function_and_supplies():
    subject = remeasure.Subject("sky130_fd_sc_hd__xor2_1", "hd", "xnor2_1")
    with pytest.raises(StudyError, match="are not A B Y"):
        remeasure.circuit(subject, CASES / "hvt_cell.spice", remeasure.CORNERS["tt"], 9.2)


def test_pfet_netlist_changes_every_hvt_pfet(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__xor2_1.spice").write_text((CASES / "hvt_cell.spice").read_text())
    out = remeasure.pfet_netlist(tmp_path, "xor2_1", tmp_path)
    text = out.read_text()
    assert "_hvt" not in text.split("\n", 1)[1]
    assert "sky130_fd_pr__pfet_01v8 " in text
    assert ".subckt sky130_fd_sc_hd__xor2_1_pfet A B" in text


def test_pfet_netlist_without_hvt_fails(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__xor2_1.spice").write_text((CASES / "svt_cell.spice").read_text())
    with pytest.raises(StudyError, match="no sky130_fd_pr__pfet_01v8_hvt"):
        remeasure.pfet_netlist(tmp_path, "xor2_1", tmp_path)
    with pytest.raises(StudyError, match="xnor2_1"):
        remeasure.pfet_netlist(tmp_path, "xnor2_1", tmp_path)


def test_hd_figures_from_the_kit():
    assert remeasure.hd_area("xor2_1") == pytest.approx(8.7584)
    assert remeasure.hd_area("xor3_1") == pytest.approx(23.7728)
    assert remeasure.hd_load_ff() == pytest.approx(9.208, abs=0.001)
    with pytest.raises(StudyError, match="nokit_xor2_1"):
        remeasure.hd_area("nokit_xor2_1")


def test_the_study_configuration_extracts_every_subject():
    listed = set(remeasure.configured())
    wanted = {subject.name for subject in remeasure.subjects() if subject.kind != "hd_pfet"}
    assert wanted <= listed


# against the loop's table

class Figures:
    def __init__(self, subject, corner, delay, energy, sigma, copies=64):
        self.subject, self.corner, self.copies = subject, corner, copies
        self.delay_ps, self.energy_fj, self.sigma_ps = delay, energy, sigma


def flagged(rows):
    return {(row["subject"], row["corner"], row["figure"]) for row in rows if row["flagged"]}


@pytest.mark.parametrize("sign", [1, -1])
def test_delay_just_past_the_tolerance_is_flagged(sign):
    _, found = remeasure.loop_rows("xor2_1", "strict")
    table = found["tuned"]
    delay, energy, sigma = (float(table[f"tt_{name}"]) for name in ("delay_ps", "energy_fj", "sigma_ps"))
    band = lambda *args: (0.5, 2.0)
    inside = Figures(STRICT, "tt", delay * (1 + sign * 0.029), energy * (1 - sign * 0.029), sigma)
    assert flagged(remeasure.against_loop([inside], band)) == set()
    past = Figures(STRICT, "tt", delay * (1 + sign * 0.031), energy, sigma)
    assert flagged(remeasure.against_loop([past], band)) == {(STRICT.name, "tt", "delay_ps")}
    past = Figures(STRICT, "tt", delay, energy * (1 + sign * 0.031), sigma)
    assert flagged(remeasure.against_loop([past], band)) == {(STRICT.name, "tt", "energy_fj")}


@pytest.mark.parametrize("factor, caught", [(0.49, True), (0.51, False), (1.99, False), (2.01, True)])
def test_sigma_outside_the_band_is_flagged(factor, caught):
    _, found = remeasure.loop_rows("xor2_1", "strict")
    table = found["twin"]
    delay, energy, sigma = (float(table[f"ss_{name}"]) for name in ("delay_ps", "energy_fj", "sigma_ps"))
    band = lambda *args: (0.5, 2.0)
    rows = remeasure.against_loop([Figures(TWIN, "ss", delay, energy, sigma * factor)], band)
    assert bool(flagged(rows)) == caught


def test_remeasure_misses_join_one_subject_and_corner():
    rows = [{"subject": "a", "corner": "tt", "figure": "delay_ps", "study": "1", "loop": "2",
             "tolerance": "3%", "flagged": "yes"},
            {"subject": "a", "corner": "tt", "figure": "sigma_ps", "study": "1", "loop": "2",
             "tolerance": "ratio", "flagged": "yes"},
            {"subject": "a", "corner": "ss", "figure": "delay_ps", "study": "1", "loop": "1",
             "tolerance": "3%", "flagged": ""}]
    misses = remeasure.remeasure_misses(rows)
    assert list(misses) == ["study:remeasure:a/tt"]
    assert "delay_ps" in misses["study:remeasure:a/tt"] and "sigma_ps" in misses["study:remeasure:a/tt"]


def test_copies_are_loaded_in_groups():
    assert remeasure.groups(64) == [64]
    assert remeasure.groups(65) == [64, 1]
    assert remeasure.groups(500) == [64] * 7 + [52]
    plan = plan_of(copies=130)
    assert plan.text.count("remcirc") == 3
    assert "source mismatch2.cir" in plan.text and "source mismatch3.cir" not in plan.text
    # global copy numbers, local nodes
    assert "spread0_129 trig v(ina) val=0.9 rise=1 targ v(out1) val=0.9 rise=1" in plan.text
    assert "spread0_130" not in plan.text


@pytest.mark.parametrize("kinds, says", [(("tuned", "nokit"), "nokit"), ((), "none"),
                                         (("tuned", "hd_pfet"), "hd must be measured")])
def test_unknown_or_partial_kinds_fail(kinds, says, tmp_path):
    with pytest.raises(StudyError, match=says):
        remeasure.run(4, tmp_path, 1, kinds=kinds)
