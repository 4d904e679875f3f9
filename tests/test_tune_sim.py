"""The tuning loop's extraction and bench of strict xor2_1 on the real tools."""

import re
import shutil
import statistics
import threading
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from odrel import characterize, generate, source, tune
from odrel.views import cdl

from crosscheck import MeasureError, measure

CELL, VARIANT = "xor2_1", "strict"
NAME = source.full_name(VARIANT, CELL)
CONFIG = Path("signoff") / "odrel.toml"
TEMPLATE = source.CELLS / CELL / f"{CELL}.spice"
DECK = source.ROOT / "tests" / "cases" / "tune" / "xor2_1_worst_arc_tt.sp"

# tune.extract wants its run folders under the project's root
RUNS = source.ROOT / "build" / "test_tune_sim"

PLAIN = "sky130_fd_pr__nfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
TT = characterize.CORNERS["tt"]

# the hand deck's arc, its other output edge and its load (four hd inv_1 inputs)
ARC = "A rise with B=0"
OPPOSITE = "A rise with B=1"
LOAD_FF = 9.208

# The deck steps at 5 ps and the bench at 20 ps. On the same draws that moves a 400 ps median
# by well under 1 ps, so 1 % leaves room and still catches any other arc.
DELAY_TOLERANCE = 0.01

# Sigma is a spread of a few ps over 16 copies, so the same sub-ps step error is a larger share
# of it than of the delay.
SIGMA_TOLERANCE = 0.05

# per copy, well under the spread between copies
COPY_TOLERANCE_PS = 1.0


# candidates

# The strict one-finger sizes that the end-pad placement was first drawn at, fixed here so that a
# new choice of the loop moves neither the netlist nor its worst arc, for which the hand deck is
# written.
FIRST = {"nor_n": 0.42, "nor_p": 0.59, "aoi_n": 0.54, "aoi_p": 0.59}


def first_sizes():
    return {region: source.Size(width=width, fingers=1) for region, width in FIRST.items()}


def resized(**widths):
    sizes = first_sizes()
    for region, width in widths.items():
        sizes[region] = source.Size(width=width, fingers=sizes[region].fingers)
    return sizes


def drawn(folder, sizes):
    """GDS and CDL of one candidate in a fresh run folder, laid out as tune.evaluate does"""
    run = RUNS / folder
    if run.exists():
        shutil.rmtree(run)
    geometry = generate.build(CELL, VARIANT, sizes=sizes)
    generate.write_gds(geometry, run / "gds" / f"{NAME}.gds")
    (run / "cdl").mkdir(parents=True)
    (run / "cdl" / f"{NAME}.cdl").write_text(cdl.render(CELL, VARIANT, sizes=sizes))
    return run


@pytest.fixture(scope="module")
def netlist():
    return tune.extract(CONFIG, NAME, drawn("committed", first_sizes()))


# netlists

def devices(path):
    """(model, width) of every transistor in a CDL or extracted netlist"""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        widths = [word[2:] for word in words if word.lower().startswith("w=")]
        if len(models) != 1 or len(widths) != 1:
            raise AssertionError(f"{path}:{number}: cannot read '{line.strip()}'")
        found.append((models[0], round(float(widths[0]), 3)))
    if not found:
        raise AssertionError(f"{path}: no transistors")
    return found


def kinds(path):
    return Counter(("pfet" if "pfet" in model else "nfet", width) for model, width in devices(path))


def expected(sizes):
    """(kind, width) -> count that the schematic asks for at these sizes"""
    counts = Counter()
    for line in TEMPLATE.read_text().splitlines():
        match = re.search(r"\b(nfet|pfet)\s+w=\{(\w+)\}", line)
        if match:
            kind, region = match.groups()
            counts[kind, round(sizes[region].width, 3)] += sizes[region].fingers
    return counts


def test_device_reader_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text("X0 a b c d sky130_fd_pr__nfet_01v8 l=0.15\n")
    with pytest.raises(AssertionError, match="cannot read"):
        devices(path)
    path.write_text("* no devices\n")
    with pytest.raises(AssertionError, match="no transistors"):
        devices(path)


# seeds

def crossings(netlist, folder, seed):
    """X crossing of two copies after A rises with B at 0, at tt with mismatch"""
    function, output = characterize.cell_parts(CELL)
    folder.mkdir(parents=True)
    circuit = tune.circuit(NAME, netlist, TT, function, output, tune.hd_load(), 2, seed)
    (folder / "tt.cir").write_text(circuit)
    begin = tune.START_NS * 1e-9
    end = begin + characterize.ramp_ns(tune.SLEW_NS) * 1e-9
    names = [f"cross_{copy}" for copy in range(2)]
    lines = [f"* seed check of {NAME}", ".control", "source tt.cir",
             f"alter @va[pwl] = [ 0 0 {begin:.6g} 0 {end:.6g} {TT.vdd:g} ]",
             "alter @vb[pwl] = [ 0 0 ]",
             "tran 2p 1n 0 20p"]
    lines += [f"meas tran {name} when v(x{copy})={TT.vdd / 2:g} rise=1"
              for copy, name in enumerate(names)]
    lines += ["quit", ".endc", ".end"]
    text, status = characterize.run("\n".join(lines) + "\n", folder)
    assert status == 0, characterize.first_error(text)
    values, failed = characterize.read_values(text, names)
    assert not failed and set(values) == set(names), f"see {folder}/ngspice.out"
    return [values[name] for name in names]


def test_seed_fixes_the_mismatch_draws(netlist):
    folder = RUNS / "seeds"
    if folder.exists():
        shutil.rmtree(folder)
    seed = tune.SEEDS["tt"]

    first = crossings(netlist, folder / "first", seed)
    again = crossings(netlist, folder / "again", seed)
    other = crossings(netlist, folder / "other", seed + 1)

    assert again == first
    assert max(abs(a - b) for a, b in zip(first, other)) > 1e-13
    assert abs(first[0] - first[1]) > 1e-13


# extraction

def test_parallel_extraction_keeps_each_candidate_apart():
    if (RUNS / "parallel").exists():
        shutil.rmtree(RUNS / "parallel")
    # aoi_p apart from nor_p's 0.59 um in both, so that its three pfets can be counted by width
    sizes = {"aoi_p_057": resized(aoi_p=0.57), "aoi_p_050": resized(aoi_p=0.50)}
    runs = {key: drawn(f"parallel/{key}", each) for key, each in sizes.items()}

    # both threads are released together so that the two extractions overlap
    start = threading.Barrier(len(runs))

    def extract(run):
        start.wait()
        return tune.extract(CONFIG, NAME, run)

    with ThreadPoolExecutor(len(runs)) as pool:
        netlists = dict(zip(runs, pool.map(extract, runs.values())))

    for key, path in netlists.items():
        assert kinds(path) == expected(sizes[key]), key
        aoi_p = sizes[key]["aoi_p"].width
        assert sum(1 for model, width in devices(path) if "pfet" in model and width == aoi_p) == 3
    assert kinds(netlists["aoi_p_057"]) != expected(sizes["aoi_p_050"])
    assert kinds(netlists["aoi_p_050"]) != expected(sizes["aoi_p_057"])


@pytest.mark.parametrize("width, model", [(0.41, SPECIAL), (0.42, PLAIN)])
def test_nor_n_model_at_the_special_nfet_limit(width, model):
    sizes = resized(nor_n=width)
    aoi_n = sizes["aoi_n"].width
    run = drawn(f"nor_n_{width:.2f}", sizes)

    schematic = run / "cdl" / f"{NAME}.cdl"
    named = {line.split()[0]: line.split() for line in schematic.read_text().splitlines()
             if line.startswith("X")}
    for device in ("XN_nor_a", "XN_nor_b"):
        assert named[device][5] == model and named[device][6] == f"w={width:g}"
    for device in ("XN_aoi_a", "XN_aoi_b", "XN_aoi_n"):
        assert named[device][5] == PLAIN

    extracted = devices(tune.extract(CONFIG, NAME, run))
    nor_n = [found for found, found_width in extracted if "nfet" in found and found_width == width]
    others = [found for found, found_width in extracted if "nfet" in found and found_width == aoi_n]
    assert nor_n == [model, model]
    assert others == [PLAIN] * 3


# second simulation

def copy_delays(plan, values, arc):
    """Delay of every copy of one tt arc of the bench, in ps from the input's 50 % point"""
    numbers = [number for number, edge in enumerate(plan.edges) if edge.describe() == arc]
    assert len(numbers) == 1, f"the bench has no arc '{arc}'"
    half = (tune.START_NS + characterize.ramp_ns(tune.SLEW_NS) / 2) * 1e-9
    return [(values[f"cross_tt_{numbers[0]}_{copy}"] - half) * 1e12 for copy in range(tune.COPIES)]


@pytest.fixture(scope="module")
def loop_bench(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    function, output = characterize.cell_parts(CELL)
    plan = tune.bench(NAME, netlist, function, output, tune.hd_load())
    for file, text in plan.circuits.items():
        (folder / file).write_text(text)
    text, status = characterize.run(plan.text, folder)
    assert status == 0, characterize.first_error(text)
    values, failed = characterize.read_values(text, plan.names)
    assert not failed, sorted(failed)[:3]
    return plan, values, tune.score(plan, values, "tt")


@pytest.fixture(scope="module")
def hand(netlist, tmp_path_factory):
    values = measure(netlist, tmp_path_factory.mktemp("worst_arc"), deck=DECK,
                     values={"SEED": tune.SEEDS["tt"], "LOAD": f"{LOAD_FF:g}f"})
    assert len(values) == tune.COPIES
    return [values[f"delay_c{copy}"] * 1e12 for copy in range(tune.COPIES)]


def test_bench_load_is_four_hd_inverters():
    assert tune.hd_load() * 1e3 == pytest.approx(LOAD_FF, abs=1e-9)


def test_hand_deck_refuses_a_missing_seed(netlist, tmp_path):
    with pytest.raises(ValueError, match="SEED"):
        measure(netlist, tmp_path, deck=DECK, values={"LOAD": f"{LOAD_FF:g}f"})


def test_hand_deck_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(MeasureError, match="include file"):
        measure(tmp_path / "missing.spice", tmp_path / "run", deck=DECK,
                values={"SEED": tune.SEEDS["tt"], "LOAD": f"{LOAD_FF:g}f"})


def test_worst_arc_against_hand_deck(loop_bench, hand):
    plan, values, score = loop_bench
    assert score.arc == ARC, f"the bench's worst tt arc is {score.arc}, the deck measures {ARC}"
    median, sigma = statistics.median(hand), statistics.stdev(hand)

    assert score.delay_ps == pytest.approx(median, rel=DELAY_TOLERANCE)
    assert score.sigma_ps == pytest.approx(sigma, rel=SIGMA_TOLERANCE)

    # wrong readings
    opposite = statistics.median(copy_delays(plan, values, OPPOSITE))
    assert opposite != pytest.approx(median, rel=DELAY_TOLERANCE)
    assert 2 * score.sigma_ps != pytest.approx(sigma, rel=SIGMA_TOLERANCE)


def test_hand_deck_draws_match_copy_for_copy(loop_bench, hand):
    plan, values, _ = loop_bench
    loop = copy_delays(plan, values, ARC)
    assert all(abs(a - b) < COPY_TOLERANCE_PS for a, b in zip(loop, hand))
    assert not all(abs(a - b) < COPY_TOLERANCE_PS for a, b in zip(loop, reversed(hand)))
