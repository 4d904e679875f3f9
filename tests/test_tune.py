"""The tuning loop without ngspice or signoff: stand-ins replace the bench where needed."""

import itertools
import shutil
import statistics
from concurrent.futures import Future

import pytest

from odrel import characterize, fold, generate, kit, logic, source, tune
from odrel.fabric import rules
from odrel.fabric.rules import nm

XOR2 = source.CELLS / "xor2_1"
NAME = "odrel_strict__xor2_1"
REGIONS = ("nor_n", "nor_p", "aoi_n", "aoi_p")
FUNCTION = logic.Function("A ^ B", ["A", "B"])
HD_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def placements():
    return source.read_placements(XOR2 / "placement.toml")


def candidate(number=0, counts=(1, 1, 1, 1)):
    """A distinct candidate for each number; its sizes matter only where a test says so"""
    return tune.Candidate(REGIONS, counts, (0.36 + number / 100, 0.42, 0.36, 0.42))


def result(number=0, delay=(100.0, 100.0), sigma=(1.0, 1.0), energy=(1.0, 1.0), area=10.0,
           status="scored", reason=""):
    """A Result with one Score per corner, tt first; figures are (tt, ss)"""
    scores = {}
    if status == "scored":
        scores = {corner: tune.Score(delay_ps=d, sigma_ps=s, energy_fj=e, arc="A rise with B=0")
                  for corner, d, s, e in zip(tune.CORNERS, delay, sigma, energy)}
    return tune.Result(candidate(number), status, reason=reason, scores=scores, area=area)


# the search

class InlinePool:
    """Stands in for the ProcessPoolExecutor of Loop.run: each task runs on submit, in this
    process, so that a monkeypatched tune.evaluate is the one called"""

    def __init__(self, *args, **kwargs):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def submit(self, function, *args):
        future = Future()
        future.set_result(function(*args))
        return future


class QuietLoop(tune.Loop):
    """The loop without its progress line, whose best-so-far is quadratic in the candidates"""

    def report(self, result):
        pass


# The optimum of the synthetic objective, as the search's vector: (count index, width step) per
# region, in the relaxed variant, whose counts all take pads. nor_n at two fingers staggers the
# lower gap, so nor_p's step 30 lands on the 0.42 to 0.55 um grid; aoi_n at three fingers
# staggers the upper gap, so aoi_p's step 40 does too.
OPTIMUM = [1, 23, 0, 30, 2, 9, 0, 40]


@pytest.fixture
def synthetic(monkeypatch, placements):
    """Loop.run with tune.evaluate replaced by a separable quadratic in the candidate's count
    indices and widths (in 0.01 um), least at OPTIMUM. Every candidate's sigma is half the
    twin's, so the fitness is the objective itself. Returns the optimum and the tasks."""
    best = tune.candidate_of(placements, "relaxed", OPTIMUM)
    twin = tune.twin_of(placements, "relaxed")
    tasks = []

    def evaluate(task):
        cell, variant, each, folder, config = task
        assert (cell, variant) == ("xor2_1", "relaxed")
        tasks.append(each)
        delay = 100.0 + sum((10 * (tune.COUNTS.index(a) - tune.COUNTS.index(b))) ** 2
                            for a, b in zip(each.counts, best.counts))
        delay += sum((nm(a) // 10 - nm(b) // 10) ** 2 for a, b in zip(each.widths, best.widths))
        sigma = 2.0 if each == twin else 1.0
        scores = {corner: tune.Score(delay, sigma, 1.0, "A rise with B=0") for corner in tune.CORNERS}
        return tune.Result(each, "scored", scores=scores, area=10.0)

    # region_limits of the same counts, computed once: 256 count choices at most, and the
    # search asks for them per candidate
    real, memo = fold.region_limits, {}

    def region_limits(placements_, variant, counts):
        key = (id(placements_), variant, tuple(sorted(counts.items())))
        if key not in memo:
            memo[key] = real(placements_, variant, counts)
        return memo[key]

    monkeypatch.setattr(tune, "evaluate", evaluate)
    monkeypatch.setattr(tune, "ProcessPoolExecutor", InlinePool)
    monkeypatch.setattr(tune.fold, "region_limits", region_limits)
    return best, tasks


def test_search_keeps_to_its_budget(synthetic, tmp_path):
    """The loop's own arithmetic: population PER_VARIABLE x 8 variables = 40, generations
    120 // 40 - 1 = 2, so the initial population and two generations are 120 evaluations.
    Each candidate is simulated once, the twin first, and never more than the limit besides it.
    On this objective 120 is too few for the exact optimum (see the next test)."""
    best, tasks = synthetic
    lines = []
    loop = tune.Loop("xor2_1", "relaxed", jobs=1, folder=tmp_path, progress=lines.append, limit=120)
    calls = []
    search = tune.differential_evolution

    def counted(function, bounds, **options):
        calls.append(options)
        workers = options["workers"]

        def mapped(function_, vectors):
            vectors = list(vectors)
            calls.append(len(vectors))
            return workers(function_, vectors)

        return search(function, bounds, **dict(options, workers=mapped))

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(tune, "differential_evolution", counted)
        results, twin, chosen, met = loop.run(tmp_path / "candidates.csv")
    options, batches = calls[0], calls[1:]
    assert options["popsize"] == tune.PER_VARIABLE and options["seed"] == tune.SEED
    assert options["integrality"] == [True] * 8 and options["maxiter"] == 2
    assert options["init"] == "latinhypercube" and options["updating"] == "deferred"
    assert options["polish"] is False and options["tol"] == 0
    assert batches == [40, 40, 40]
    assert tasks[0] == twin.candidate == tune.twin_of(loop.placements, "relaxed")
    committed = tune.committed_of("xor2_1", "relaxed", loop.placements)
    assert tasks[1] == committed
    assert tune.candidate_of(loop.placements, "relaxed", options["x0"]) == committed
    assert len(tasks) == len(set(tasks)) == len(results) + 1
    assert len(results) <= 120
    assert len(lines) == len(tasks)
    assert met and chosen in results
    assert len(tune.read_table(tmp_path / "candidates.csv")) == len(tasks)


@pytest.mark.parametrize("limit", [
    pytest.param(1000, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: at 1000 evaluations the search ends within 0.01 um of each width of the "
        "relaxed optimum, which it first meets at the 1277th"))),
    2000])
def test_search_finds_a_known_optimum(synthetic, tmp_path, limit):
    """The search as Loop.search calls it (seed SEED, popsize PER_VARIABLE, latin hypercube,
    deferred updating, integrality everywhere, no polish, tol 0, a map over the population)
    finds the optimum of a separable quadratic in the eight variables.

    The default budget of 120 candidates (the initial 40 and two generations) is too small for
    that. With this seed the search first meets the optimum at its 1277th evaluation, so 1000
    falls short and 2000 (49 generations after the initial 40) holds it."""
    best, tasks = synthetic
    loop = QuietLoop("xor2_1", "relaxed", jobs=1, folder=tmp_path, progress=None, limit=limit)
    results, twin, chosen, met = loop.run(tmp_path / "candidates.csv")
    assert best == tune.Candidate(REGIONS, (2, 1, 3, 1), (0.50, 0.50, 0.42, 0.53))
    assert best in tasks
    assert len(results) <= limit
    assert chosen.candidate == best and met
    assert chosen.figure("delay_ps") == 100.0


# the worst corner

@pytest.mark.parametrize("figure", ["delay_ps", "energy_fj"])
@pytest.mark.parametrize("worse", ["tt", "ss"])
def test_worst_corner_is_the_greatest(figure, worse):
    values = {"tt": 30.0, "ss": 20.0} if worse == "tt" else {"tt": 20.0, "ss": 45.0}
    scores = {corner: tune.Score(**{"delay_ps": 1.0, "sigma_ps": 1.0, "energy_fj": 1.0,
                                    figure: values[corner]}, arc="A rise with B=0")
              for corner in tune.CORNERS}
    assert tune.worst(scores, figure) == values[worse]
    assert tune.Result(candidate(), "scored", scores=scores).figure(figure) == values[worse]


def test_unscored_figure_is_infeasible():
    assert result(status="infeasible").figure("delay_ps") == tune.INFEASIBLE


# the sigma rule

TWIN = {"tt": (100.0, 3.5), "ss": (200.0, 8.0)}          # delay ps, sigma ps: 3.5 % and 4.0 %


def pair(figures, swap):
    """A Result of (delay, sigma) per corner; swap gives tt the figures of ss and ss those of tt"""
    tt, ss = (figures["ss"], figures["tt"]) if swap else (figures["tt"], figures["ss"])
    return result(delay=(tt[0], ss[0]), sigma=(tt[1], ss[1]))


@pytest.mark.parametrize("swap", [False, True], ids=["in order", "corners swapped"])
@pytest.mark.parametrize("figures, below", [
    # the requirement's case: 3.9 % and 3.0 % against 3.5 % and 4.0 %, at the twin's delays;
    # above the twin at tt (3.9 > 3.5 ps) though its worst corner (6.0 ps) is below the twin's
    # worst (8.0 ps): each corner on its own fails it
    ({"tt": (100.0, 3.9), "ss": (200.0, 6.0)}, False),
    # relative says above at tt (3.9 % against 3.5 %), absolute says below (3.12 < 3.5 ps)
    ({"tt": (80.0, 3.12), "ss": (250.0, 7.5)}, True),
    # relative says below at both (3.0 %, 3.0 %), absolute says above at tt (4.5 > 3.5 ps)
    ({"tt": (150.0, 4.5), "ss": (200.0, 6.0)}, False),
    # below at one corner only
    ({"tt": (100.0, 3.4), "ss": (200.0, 8.1)}, False),
    ({"tt": (100.0, 3.6), "ss": (200.0, 7.9)}, False),
    # equal is not below
    ({"tt": (100.0, 3.5), "ss": (200.0, 7.0)}, False),
    ({"tt": (100.0, 3.0), "ss": (200.0, 8.0)}, False),
    ({"tt": (100.0, 3.4), "ss": (200.0, 7.9)}, True),
])
def test_sigma_below_is_absolute_at_each_corner(figures, below, swap):
    assert tune.sigma_below(pair(figures, swap), pair(TWIN, swap)) is below


def test_unscored_is_never_below():
    assert not tune.sigma_below(result(status="infeasible"), pair(TWIN, False))


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_least_product_below_the_twin(reverse):
    twin = result(sigma=(4.0, 4.0))
    slow = result(1, delay=(100.0, 90.0), energy=(2.0, 1.5), sigma=(3.0, 3.0))      # 200
    fast = result(2, delay=(80.0, 70.0), energy=(2.0, 1.0), sigma=(3.5, 3.9), area=12.0)  # 160
    above = result(3, delay=(50.0, 40.0), energy=(2.0, 2.0), sigma=(4.2, 1.0))      # 100, tt above
    broken = result(4, status="infeasible", area=0.0)
    results = [slow, fast, above, broken]
    if reverse:
        results.reverse()
    assert {id(each) for each in tune.pareto(results)} == {id(slow), id(fast), id(above)}
    chosen, met = tune.choose(results, twin)
    assert chosen is fast and met is True


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_least_sigma_where_none_is_below(reverse):
    twin = result(sigma=(4.0, 4.0))
    high_tt = result(1, delay=(50.0, 50.0), sigma=(5.0, 3.0))        # worst 5.0
    high_ss = result(2, delay=(60.0, 60.0), sigma=(4.5, 4.8))        # worst 4.8
    equal = result(3, delay=(55.0, 55.0), sigma=(4.0, 4.9))          # worst 4.9, tt equal
    results = [high_tt, high_ss, equal]
    if reverse:
        results.reverse()
    chosen, met = tune.choose(results, twin)
    assert chosen is high_ss and met is False


def test_choose_without_a_scored_candidate_fails():
    with pytest.raises(tune.TuneError, match="no candidate was scored"):
        tune.choose([result(status="infeasible")], result())


def test_fitness_is_raised_by_the_worst_sigma_ratio():
    twin = result(sigma=(2.0, 4.0))
    assert tune.fitness(result(delay=(10.0, 20.0), energy=(3.0, 2.0), sigma=(1.0, 1.0)), twin) == 60.0
    assert tune.fitness(result(delay=(10.0, 20.0), energy=(3.0, 2.0), sigma=(3.0, 5.0)), twin) == 90.0
    assert tune.fitness(result(status="infeasible"), twin) == tune.INFEASIBLE


# the Pareto front

@pytest.mark.parametrize("reverse", [False, True])
def test_pareto_front(reverse):
    fast = result(1, delay=(100.0, 90.0), energy=(2.0, 2.0), sigma=(1.0, 1.0), area=10.0)
    frugal = result(2, delay=(120.0, 110.0), energy=(1.0, 1.0), sigma=(1.0, 1.0), area=10.0)
    dominated = result(3, delay=(130.0, 100.0), energy=(2.5, 2.0), sigma=(1.5, 1.0), area=10.0)
    same = result(4, delay=(100.0, 90.0), energy=(2.0, 2.0), sigma=(1.0, 1.0), area=10.0)
    smaller = result(5, delay=(100.0, 90.0), energy=(2.0, 2.0), sigma=(1.0, 1.0), area=9.0)
    broken = result(6, status="infeasible", area=0.0, reason="error: ngspice exit 1")

    def front(results):
        results = list(reversed(results)) if reverse else list(results)
        return {id(each) for each in tune.pareto(results)}

    assert front([fast, frugal, dominated, broken]) == {id(fast), id(frugal)}
    # a result that only matches another stays on the front beside it
    assert front([fast, frugal, dominated, same, broken]) == {id(fast), id(frugal), id(same)}
    # one that matches in every objective and beats in one (area) pushes both off
    assert front([fast, frugal, same, smaller, broken]) == {id(frugal), id(smaller)}
    assert front([broken]) == set()
    assert front([broken, dominated]) == {id(dominated)}


# width mapping

@pytest.mark.parametrize("low, high", [(0.36, 0.54), (0.42, 0.88), (0.42, 0.54), (0.36, 0.65),
                                       (0.42, 0.97), (0.42, 0.55), (0.42, 0.42)])
def test_width_steps_span_the_limits(low, high):
    widths = [tune.width_of(step, low, high) for step in range(tune.STEPS)]
    assert widths[0] == low and widths[-1] == high
    assert widths == sorted(widths)
    assert all(low <= width <= high for width in widths)
    assert all(abs(width * 100 - round(width * 100)) < 1e-9 for width in widths)


@pytest.mark.parametrize("step", [-1, tune.STEPS, tune.STEPS + 10])
def test_width_step_outside_the_scale_fails(step, placements):
    with pytest.raises(tune.TuneError, match="outside"):
        tune.width_of(step, 0.36, 0.54)
    vector = [0, 10, 0, 10, 0, 10, 0, step]
    with pytest.raises(tune.TuneError, match="outside"):
        tune.candidate_of(placements, "strict", vector)


def test_width_below_least_fails():
    with pytest.raises(tune.TuneError, match="no width"):
        tune.width_of(0, 0.54, 0.53)


def test_vector_of_wrong_length_fails(placements):
    with pytest.raises(tune.TuneError, match="7 variables for 4 regions"):
        tune.candidate_of(placements, "strict", [0, 0, 0, 0, 0, 0, 0])


@pytest.mark.parametrize("variant, least", [("strict", (0.36, 0.42, 0.36, 0.42)),
                                            ("relaxed", (0.36, 0.42, 0.36, 0.42))])
def test_twin_is_one_finger_of_the_least_width(placements, variant, least):
    twin = tune.twin_of(placements, variant)
    assert twin == tune.Candidate(REGIONS, (1, 1, 1, 1), least)
    assert twin == tune.candidate_of(placements, variant, [0] * 8)


def test_widest_step_is_the_limit_at_every_count(placements):
    """Step STEPS - 1 is the limit of the region's half at the candidate's counts, which every
    relaxed placement takes; 0.01 um more is never offered, and the fold check refuses it."""
    variant = "relaxed"
    placements = source.for_variant(placements, variant)
    row = {region.name: region.row for region in placements[0].regions}
    for counts in itertools.product(tune.COUNTS, repeat=len(REGIONS)):
        named = dict(zip(REGIONS, counts))
        halves = [fold.half_limits(placement, variant, named) for placement in placements]
        half = {region.name: region.half for region in placements[0].regions}
        top = {name: min(getattr(each[half[name]], f"{row[name]}fet_max") for each in halves)
               for name in REGIONS}
        low = {name: max(getattr(each[half[name]], f"{row[name]}fet_min") for each in halves)
               for name in REGIONS}
        indices = [tune.COUNTS.index(count) for count in counts]
        widest = tune.candidate_of(placements, variant,
                                   [value for index in indices for value in (index, tune.STEPS - 1)])
        least = tune.candidate_of(placements, variant,
                                  [value for index in indices for value in (index, 0)])
        assert widest.counts == least.counts == counts
        assert widest.widths == tuple(top[name] for name in REGIONS), counts
        assert least.widths == tuple(low[name] for name in REGIONS), counts
        assert least.widths == (0.36, 0.42, 0.36, 0.42)
        if counts in ((1, 1, 1, 1), (2, 1, 1, 1), (1, 2, 2, 1), (4, 4, 4, 4)):
            for placement in placements:
                fold.check_sizes(placement, variant, widest.sizes())
            # the limit is the least over the placements, so one of them at least refuses more
            for name in REGIONS:
                sizes = dict(widest.sizes(), **{name: source.Size(
                    width=round(top[name] + 0.01, 2), fingers=named[name])})
                assert not all(takes(placement, variant, sizes) for placement in placements), \
                    (counts, name)


def test_strict_offers_only_counts_that_build(placements):
    """Every count vector maps onto counts whose end pads fit and whose least widths build, the
    nearest first. nor_n at two fingers takes the end pads, and the wiring refuses it on m1.2."""
    strict = source.for_variant(placements, "strict")
    assert fold.end_counts(strict) == [(1, 1, 1, 1), (2, 1, 1, 1)]
    offered_counts = tune.strict_counts(placements)
    assert offered_counts == [(1, 1, 1, 1)]
    for counts in itertools.product(tune.COUNTS, repeat=len(REGIONS)):
        indices = [tune.COUNTS.index(count) for count in counts]
        offered = tune.candidate_of(placements, "strict",
                                    [value for index in indices for value in (index, 0)]).counts
        assert offered in offered_counts
    assert tune.nearest_counts(placements, (3, 1, 1, 1)) == (1, 1, 1, 1)


@pytest.mark.parametrize("counts", [(1, 1, 1, 1)])
def test_strict_widest_step_fits_the_end_pads_and_one_step_more_does_not(placements, counts):
    """The widest nfets, and beside them the widest pfets that the end pads leave, pass the
    strict size check; 0.01 um more on any region is refused"""
    indices = [tune.COUNTS.index(count) for count in counts]
    widest = tune.candidate_of(placements, "strict",
                               [value for index in indices for value in (index, tune.STEPS - 1)])
    assert widest.counts == counts
    strict = source.for_variant(placements, "strict")[0]
    fold.check_sizes(strict, "strict", widest.sizes())
    for name, count in zip(REGIONS, counts):
        sizes = dict(widest.sizes(), **{name: source.Size(
            width=round(widest.sizes()[name].width + 0.01, 2), fingers=count)})
        assert not takes(strict, "strict", sizes), name


def takes(placement, variant, sizes):
    try:
        fold.check_sizes(placement, variant, sizes)
    except fold.SizeError:
        return False
    return True


def test_count_change_maps_the_step_onto_the_new_limit(placements):
    """nor_n at two fingers staggers the relaxed lower gap, which moves nor_p's limit from 0.97
    to 0.55 um; the same step of nor_p lands on the new grid."""
    one = {"nor_n": 1, "nor_p": 1, "aoi_n": 1, "aoi_p": 1}
    two = dict(one, nor_n=2)
    for placement in source.for_variant(placements, "relaxed"):
        assert fold.half_limits(placement, "relaxed", one)["lower"].pfet_max == 0.97
        assert fold.half_limits(placement, "relaxed", two)["lower"].pfet_max == 0.55
        assert fold.half_limits(placement, "relaxed", two)["upper"].pfet_max == 0.97
    expected = {0: (0.42, 0.42), 4: (0.47, 0.43), 23: (0.70, 0.48), 45: (0.96, 0.55),
                tune.STEPS - 1: (0.97, 0.55)}
    for step, (unstaggered, staggered) in expected.items():
        before = tune.candidate_of(placements, "relaxed", [0, 0, 0, step, 0, 0, 0, step])
        after = tune.candidate_of(placements, "relaxed", [1, 0, 0, step, 0, 0, 0, step])
        assert before.widths[1] == unstaggered and after.widths[1] == staggered, step
        # aoi_p, in the upper half, keeps its grid
        assert before.widths[3] == after.widths[3] == unstaggered
        assert after.counts == (2, 1, 1, 1)


def test_strict_nfet_width_maps_the_pfet_step_onto_what_the_end_pads_leave(placements):
    """In the strict lower half the strap beside nor_n holds N1 at 1.065 um up to a 0.64 um
    nfet; at 0.65 um licon.14 lifts it to 1.075 um and nor_p's limit falls from 0.59 to 0.58 um"""
    narrow = tune.candidate_of(placements, "strict", [0, 45, 0, 46, 0, 0, 0, 0])
    wide = tune.candidate_of(placements, "strict", [0, 46, 0, 46, 0, 0, 0, 0])
    assert (narrow.widths[0], narrow.widths[1]) == (0.64, 0.59)
    assert (wide.widths[0], wide.widths[1]) == (0.65, 0.58)


def test_candidate_key_and_sizes():
    each = tune.Candidate(REGIONS, (2, 1, 1, 3), (0.45, 0.5, 0.36, 0.42))
    assert each.key == "2x450_1x500_1x360_3x420"
    assert each.sizes()["aoi_p"] == source.Size(width=0.42, fingers=3)


# errors recorded, never zeros

class Drawn:
    width = 7 * nm(rules.PITCH)
    placement = "narrow"


@pytest.fixture
def drawn(monkeypatch, tmp_path):
    """evaluate up to the simulation: the drawing, its GDS and the extraction are stand-ins, and
    the extracted netlist names only the cell's ports"""
    netlist = tmp_path / f"{NAME}.spice"
    netlist.write_text(f".subckt {NAME} A B VGND VNB VPB VPWR X\n.ends\n")
    monkeypatch.setattr(generate, "build", lambda cell, variant, sizes=None: Drawn())
    monkeypatch.setattr(generate, "write_gds", lambda geometry, path: path)
    monkeypatch.setattr(tune, "extract", lambda config, name, run: netlist)
    monkeypatch.setattr(tune, "hd_load", lambda: 0.009208)
    return tmp_path / "runs"


def ngspice(text, status=0):
    def run(deck_text, folder):
        assert "tran" in deck_text
        return text, status
    return run


def task(folder, config="signoff/odrel.toml"):
    return ("xor2_1", "strict", candidate(), folder, config)


def assert_error(outcome, start):
    assert outcome.status == "infeasible" and not outcome.scored
    assert outcome.reason.startswith(start), outcome.reason
    assert outcome.scores == {}
    assert outcome.figure("delay_ps") == outcome.figure("energy_fj") == tune.INFEASIBLE
    assert outcome.figure("sigma_ps") == tune.INFEASIBLE
    assert tune.fitness(outcome, result()) == tune.INFEASIBLE


@pytest.mark.parametrize("text, status, says", [
    ("cross_tt_0_0 = garbage\n", 0, "which is not a number"),
    ("cross_tt_0_0 = nan\n", 0, "ngspice printed"),
    ("meas tran cross_tt_0_0 when v(x0)=0.9 rise=1 failed\n", 0, "measure cross_tt_0_0 failed"),
    ("", 0, "no value for"),
    ("Error: no such vector x0\n", 1, "ngspice exit 1: Error: no such vector x0"),
])
def test_simulation_error_is_recorded(drawn, monkeypatch, text, status, says):
    monkeypatch.setattr(characterize, "run", ngspice(text, status))
    outcome = tune.evaluate(task(drawn))
    assert_error(outcome, "error:")
    assert says in outcome.reason
    # drawn and placed before the simulation failed
    assert outcome.sites == 7 and outcome.placement == "narrow"
    run = drawn / candidate().key
    assert (run / "tt.cir").is_file() and (run / "ss.cir").is_file()
    assert (run / "cdl" / f"{NAME}.cdl").is_file()


def test_failed_extraction_is_recorded(monkeypatch, tmp_path):
    """The real extract with a configuration that does not exist: signoff stops at once. The run
    folder lies under the project's root, here tmp_path."""
    monkeypatch.setattr(generate, "build", lambda cell, variant, sizes=None: Drawn())
    monkeypatch.setattr(generate, "write_gds", lambda geometry, path: path)
    monkeypatch.setattr(characterize, "run", ngspice("", 0))
    monkeypatch.setattr(source, "ROOT", tmp_path)
    outcome = tune.evaluate(task(tmp_path / "runs", tmp_path / "missing.toml"))
    assert_error(outcome, "error: signoff extract failed")
    assert (tmp_path / "runs" / candidate().key / "extract.log").is_file()


def test_failed_extraction_outside_the_root_is_recorded(monkeypatch, tmp_path):
    monkeypatch.setattr(generate, "build", lambda cell, variant, sizes=None: Drawn())
    monkeypatch.setattr(generate, "write_gds", lambda geometry, path: path)
    monkeypatch.setattr(characterize, "run", ngspice("", 0))
    assert not tmp_path.is_relative_to(source.ROOT)
    outcome = tune.evaluate(task(tmp_path / "runs", tmp_path / "missing.toml"))
    assert_error(outcome, "error: signoff extract failed")


def test_extraction_error_is_recorded(drawn, monkeypatch):
    def extract(config, name, run):
        raise tune.TuneError("signoff extract failed (exit 1)")
    monkeypatch.setattr(tune, "extract", extract)
    assert_error(tune.evaluate(task(drawn)), "error: signoff extract failed (exit 1)")


@pytest.mark.parametrize("error, start", [
    (generate.Undecided("the node budget ran out"), "undecided: the node budget ran out"),
    (generate.PlacementError("no placement wires at these sizes"), "refused: no placement wires"),
])
def test_wiring_outcome_is_recorded(drawn, monkeypatch, error, start):
    def build(cell, variant, sizes=None):
        raise error
    monkeypatch.setattr(generate, "build", build)
    outcome = tune.evaluate(task(drawn))
    assert_error(outcome, start)
    assert outcome.sites == 0


# the bench's scores

START = tune.START_NS + characterize.ramp_ns(tune.SLEW_NS) / 2      # ns, the input's midpoint


@pytest.fixture
def plan(tmp_path):
    netlist = tmp_path / f"{NAME}.spice"
    netlist.write_text(f".subckt {NAME} A B VGND VNB VPB VPWR X\n.ends\n")
    return tune.bench(NAME, netlist, FUNCTION, "X", 0.009208, copies=3)


def values_of(plan, corner_name, delays=None, charges=None, copies=3, final=None):
    """Measured values: delays in ps and charges in fJ / vdd by edge number, one per copy;
    10 ps and 2 fJ where not given"""
    corner = characterize.CORNERS[corner_name]
    values = {}
    for number, edge in enumerate(plan.edges):
        for copy in range(copies):
            tag = f"{corner_name}_{number}_{copy}"
            delay = (delays or {}).get(number, [10.0] * copies)[copy]
            energy = (charges or {}).get(number, [2.0] * copies)[copy]
            values[f"cross_{tag}"] = (START + delay * 1e-3) * 1e-9
            values[f"charge_{tag}"] = -energy * 1e-15 / corner.vdd
            values[f"final_{tag}"] = corner.vdd if edge.after else 0.0
    if final:
        values.update(final)
    return values


def test_bench_measures_every_switching_edge(plan):
    edges = [edge for edge in characterize.edges(FUNCTION) if edge.switches]
    assert plan.edges == edges and len(edges) == 8
    assert len(plan.names) == len(tune.CORNERS) * len(edges) * 3 * 3
    assert plan.names["final_ss_7_2"] == ("ss", 7, 2, "final")
    assert set(plan.circuits) == {"tt.cir", "ss.cir"}
    assert plan.text.index("source tt.cir") < plan.text.index("source ss.cir")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("first, second", [(0, 5), (5, 0)])
def test_score_picks_the_worst_arc_by_median(plan, corner, first, second):
    # first's arc has the greatest single delay and mean (20.3 ps), second's the greatest
    # median (16 ps): the median decides
    delays = {first: [10.0, 11.0, 40.0], second: [15.0, 16.0, 17.0]}
    charges = {0: [1.0, 2.0, 9.0], 3: [4.0, 3.0, 5.0]}
    figures = tune.score(plan, values_of(plan, corner, delays, charges), corner, copies=3)
    assert figures.delay_ps == pytest.approx(16.0)
    assert figures.arc == plan.edges[second].describe()
    # the sample standard deviation of that arc, not the population's (0.816 ps)
    assert figures.sigma_ps == pytest.approx(statistics.stdev([15.0, 16.0, 17.0])) == 1.0
    # the mean over the edges of the median over the copies: 2, 4 and six edges of 2 fJ
    assert figures.energy_fj == pytest.approx((2.0 + 4.0 + 6 * 2.0) / 8)


def test_score_of_a_missing_measure_fails(plan):
    values = values_of(plan, "tt")
    del values["charge_tt_3_1"]
    with pytest.raises(tune.TuneError, match="no value for charge_tt_3_1"):
        tune.score(plan, values, "tt", copies=3)
    with pytest.raises(tune.TuneError, match="ss: no value"):
        tune.score(plan, values_of(plan, "tt"), "ss", copies=3)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_score_of_an_unsettled_output_fails(plan, corner):
    vdd = characterize.CORNERS[corner].vdd
    rising = next(number for number, edge in enumerate(plan.edges) if edge.after)
    falling = next(number for number, edge in enumerate(plan.edges) if not edge.after)
    # within 1 % of the supply is settled
    near = {f"final_{corner}_{rising}_1": 0.995 * vdd, f"final_{corner}_{falling}_2": 0.005 * vdd}
    tune.score(plan, values_of(plan, corner, final=near), corner, copies=3)
    for name, value in ((f"final_{corner}_{rising}_1", 0.98 * vdd),
                        (f"final_{corner}_{falling}_2", 0.02 * vdd)):
        with pytest.raises(tune.TuneError, match="has not settled"):
            tune.score(plan, values_of(plan, corner, final={name: value}), corner, copies=3)


# the table

def test_table_reads_back(tmp_path):
    path = tmp_path / "tune" / "candidates.csv"
    table = tune.Table(path, "Generated by python -m odrel tune xor2_1 --variant strict")
    good = result(1, delay=(101.234, 150.0), sigma=(1.5, 2.25), energy=(3.0, 2.5), area=24.48)
    good.placement, good.sites = "narrow", 9
    bad = result(2, status="infeasible", reason="error: ngspice printed 'x = y', which is not a number")
    table.add(good, front=True)
    table.add(bad)
    table.close()
    assert path.read_text().splitlines()[0] == \
        "# Generated by python -m odrel tune xor2_1 --variant strict"
    rows = tune.read_table(path)
    assert len(rows) == 2 and list(rows[0]) == tune.COLUMNS
    assert rows[0]["key"] == good.candidate.key and rows[0]["status"] == "scored"
    assert rows[0]["tt_delay_ps"] == "101.23" and rows[0]["ss_sigma_ps"] == "2.250"
    assert rows[0]["front"] == "yes" and rows[0]["sites"] == "9" and rows[0]["area_um2"] == "24.480"
    assert rows[0]["widths"] == "0.37 0.42 0.36 0.42" and rows[0]["counts"] == "1 1 1 1"
    assert rows[1]["status"] == "infeasible" and rows[1]["reason"] == bad.reason
    assert rows[1]["tt_delay_ps"] == "" and rows[1]["front"] == ""


# sizes.toml

def test_write_sizes_replaces_one_variant(tmp_path, placements):
    path = tmp_path / "sizes.toml"
    shutil.copy(XOR2 / "sizes.toml", path)
    # nor_n at its 0.65 um limit leaves nor_p 0.58 um beside the strict end pads, and its two
    # fingers map onto the one that builds
    chosen = tune.candidate_of(placements, "strict", [1, 46, 0, 46, 0, 20, 0, 3])
    assert chosen.counts == (1, 1, 1, 1) and chosen.widths[:2] == (0.65, 0.58)
    tune.write_sizes("xor2_1", "strict", chosen, path=path)
    assert path.read_text().startswith("# Sizes chosen by python -m odrel tune")
    assert source.read_sizes(path, "strict", placements) == chosen.sizes()
    assert source.read_sizes(path, "relaxed", placements) == \
        source.read_sizes(XOR2 / "sizes.toml", "relaxed", placements)


# the load

def test_hd_load_is_four_inverter_inputs():
    assert tune.hd_load() == pytest.approx(4 * 0.002302) == pytest.approx(0.009208)


def liberty_kit(tmp_path, text):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    (folder / HD_LIB).write_text(text)
    return tmp_path / "sky130A"


def test_hd_load_without_the_inverter_fails(monkeypatch, tmp_path):
    text = (kit.root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / HD_LIB).read_text()
    text = text.replace('cell ("sky130_fd_sc_hd__inv_1")', 'cell ("sky130_fd_sc_hd__inv_1x")')
    root = liberty_kit(tmp_path, text)
    monkeypatch.setattr(tune.kit, "root", lambda: root)
    with pytest.raises(tune.TuneError, match="no pin A of sky130_fd_sc_hd__inv_1"):
        tune.hd_load()


def test_hd_load_reads_the_inverter_of_the_copied_liberty(monkeypatch, tmp_path):
    root = liberty_kit(tmp_path, """library (x) {
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("A") {
            capacitance : 0.0045;
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            direction : "output";
        }
        pin ("A") {
            capacitance : 0.0025;
        }
    }
}
""")
    monkeypatch.setattr(tune.kit, "root", lambda: root)
    assert tune.hd_load() == pytest.approx(4 * 0.0025)


@pytest.mark.parametrize("vector", [[-1, 0] * 4, [4, 0] * 4, [0, 0] * 3])
def test_garbled_search_point_is_refused(vector):
    placements = source.read_placements(source.CELLS / "xor2_1" / "placement.toml")
    with pytest.raises(tune.TuneError):
        tune.candidate_of(placements, "strict", vector)


@pytest.mark.parametrize("variant", ["strict", "relaxed"])
def test_committed_sizes_are_a_search_point(placements, variant):
    committed = tune.committed_of("xor2_1", variant, placements)
    assert tune.candidate_of(placements, variant, tune.vector_of(committed, placements, variant)) \
        == committed


def test_front_table_puts_the_twin_first_and_marks_the_front(tmp_path):
    twin = result(0, delay=(300.0, 400.0), sigma=(8.0, 9.0))
    better = result(1, delay=(100.0, 110.0), sigma=(1.0, 1.0))
    worse = result(2, delay=(200.0, 210.0), sigma=(2.0, 2.0))
    refused = result(3, status="infeasible", reason="refused: no wiring")
    for order in ([better, worse, refused], [refused, worse, better]):
        path = tmp_path / "front.csv"
        tune.write_front(path, order, twin, "Generated for a test")
        rows = tune.read_table(path)
        assert rows[0]["key"] == twin.candidate.key and rows[0]["front"] == ""
        marked = {row["key"] for row in rows[1:] if row["front"] == "yes"}
        assert marked == {better.candidate.key}
