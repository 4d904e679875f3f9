"""Gate segments, the gap of each pad, and staggered pad levels."""

import itertools
from dataclasses import dataclass, field

from odrel.fabric import rules
from odrel.fabric.rules import nm

HALVES = ("lower", "upper")


class PadError(ValueError):
    def __init__(self, message, half=None):
        super().__init__(message)
        self.half = half   # the gap that binds, where one does


@dataclass
class Segment:
    """Poly of one gate net on one line: (half, rows) pieces joined through the middle"""
    net: str
    line: int
    pieces: dict = field(default_factory=dict)   # half -> "n", "p" or "np"

    @property
    def halves(self):
        return [half for half in HALVES if half in self.pieces]


def segments(gates, sites):
    """Gate segments from {(half, row, line): net}; a line is cut in a gap where its two rows
    carry different things, and runs through the middle where both p sides carry one net."""
    result = []
    for line in range(sites):
        pieces = {}
        for half in HALVES:
            n, p = gates.get((half, "n", line)), gates.get((half, "p", line))
            if n and p and n != p:
                raise PadError(
                    f"line {line} in the {half} half carries {n} in the nfet row and {p} in the "
                    f"pfet row; a cut line takes one pad per gap (poly.2 between two pads on one line)")
            if n or p:
                pieces[half] = ("np" if n and p else "n" if n else "p", n or p)
        lower, upper = pieces.get("lower"), pieces.get("upper")
        if lower and upper and lower[1] == upper[1] and "p" in lower[0] and "p" in upper[0]:
            result.append(Segment(net=lower[1], line=line,
                                  pieces={"lower": lower[0], "upper": upper[0]}))
            continue
        for half, (kind, net) in pieces.items():
            result.append(Segment(net=net, line=line, pieces={half: kind}))
    return result


def sites_of(segs, pad_half):
    """(half, line) -> net of every pad.

    A segment in one half takes its pad in that half's gap. One that runs through both halves
    takes it in the gap that [[pad]] names for its net. A net with pads in a gap then takes a pad
    in that gap on every segment that reaches it, so that the full-height lines join the gaps."""
    pads = {}
    for segment in segs:
        halves = segment.halves
        if len(halves) == 1:
            gap = halves[0]
        elif segment.net in pad_half:
            gap = pad_half[segment.net]
        else:
            raise PadError(f"net {segment.net} runs the full height on line {segment.line} and has "
                           f"no [[pad]] naming its gap")
        pads[(gap, segment.line)] = segment.net
    gaps = {}
    for (half, _), net in pads.items():
        gaps.setdefault(net, set()).add(half)
    for segment in segs:
        for half in segment.halves:
            if half in gaps.get(segment.net, ()):
                pads[(half, segment.line)] = segment.net
    return pads


def runs(lines):
    """Runs of adjacent lines, in order."""
    result = []
    for line in sorted(lines):
        if result and result[-1][-1] == line - 1:
            result[-1].append(line)
        else:
            result.append([line])
    return result


def level_plans(pads):
    """Every assignment of the low and high level that staggers adjacent pads; a pad alone keeps
    the low level, on the pad track."""
    choices = []
    for half in HALVES:
        for run in runs([line for (gap, line) in pads if gap == half]):
            if len(run) == 1:
                choices.append([{(half, run[0]): "low"}])
                continue
            options = []
            for first in ("low", "high"):
                other = "high" if first == "low" else "low"
                options.append({(half, line): first if index % 2 == 0 else other
                                for index, line in enumerate(run)})
            choices.append(options)
    for combination in itertools.product(*choices):
        levels = {}
        for part in combination:
            levels.update(part)
        yield levels


def level_y(level):
    return rules.PAD_LEVELS[level]


# strict variant: every line that carries a gate is cut in the gap, and each segment ends in
# its own pad

@dataclass
class EndPads:
    """Levels of one strict cell: the level of each nfet pad, the gap of each pfet pad, the
    least heights of each half and the slack that the widest pfet leaves"""
    levels: dict          # (half, line) -> "N1" or "N2"
    p_pads: dict          # (half, line) -> net of the pfet segment that ends there
    heights: dict         # half -> rules.GapHeights
    slack: dict           # half -> nm between the least and the drawn p-diffusion bottom
    lines: dict           # half -> {line: rules.GapLine}


def end_segments(gates, sites):
    """nfet pads of each half, pfet segments bound to one gap, and pfet lines whose two halves
    carry one net and may take their pad in either gap"""
    n_pads, p_fixed, p_either = {}, {}, {}
    for line in range(sites):
        for half in HALVES:
            if gates.get((half, "n", line)):
                n_pads[(half, line)] = gates[(half, "n", line)]
        lower, upper = gates.get(("lower", "p", line)), gates.get(("upper", "p", line))
        if lower and upper and lower == upper:
            p_either[line] = lower
            continue
        for half, net in (("lower", lower), ("upper", upper)):
            if net:
                p_fixed[(half, line)] = net
    return n_pads, p_fixed, p_either


def _gap_lines(half, n_pads, p_pads, levels, status, floors):
    lines = {}
    for line in sorted({line for gap, line in list(n_pads) + list(p_pads) if gap == half}):
        nets = [net for net in (n_pads.get((half, line)), p_pads.get((half, line))) if net]
        lines[line] = rules.GapLine(
            n=status(half, "n", line), p=status(half, "p", line),
            level=levels.get((half, line), ""), p_pad=(half, line) in p_pads,
            net=" and ".join(dict.fromkeys(nets)), floor=floors.get((half, line), 0))
    return lines


def end_pads(gates, sites, status, floors, n_top, p_bottom):
    """The level of every nfet pad and the gap of every pfet pad that fit the widths, found by
    trying every staggering of each run of adjacent nfet pads and both gaps of each pfet line
    that runs through VPWR. Of the fitting assignments the one with the most slack in its
    tighter half is kept.

    gates: (half, row, line) -> net; status(half, row, line): 'gate', 'dummy', 'empty' or '';
    floors: (half, line) -> least pad licon bottom (nm) that li.3 leaves beside contacts and
    straps; n_top and p_bottom: half -> highest n-diffusion top and lowest p-diffusion bottom
    (nm), or None where the half has no such row."""
    n_pads, p_fixed, p_either = end_segments(gates, sites)
    choices = []
    for half in HALVES:
        for run in runs([line for gap, line in n_pads if gap == half]):
            if len(run) == 1:
                choices.append([{(half, run[0]): "N1"}])
                continue
            choices.append([{(half, line): first if index % 2 == 0 else other
                             for index, line in enumerate(run)}
                            for first, other in (("N1", "N2"), ("N2", "N1"))])
    for line in sorted(p_either):
        choices.append([{("p", line): half} for half in HALVES])

    best, refusals = None, []
    for combination in itertools.product(*choices):
        levels, p_pads = {}, dict(p_fixed)
        for part in combination:
            for key, value in part.items():
                if key[0] == "p":
                    p_pads[(value, key[1])] = p_either[key[1]]
                else:
                    levels[key] = value
        lines = {half: _gap_lines(half, n_pads, p_pads, levels, status, floors)
                 for half in HALVES}
        try:
            heights = {half: rules.gap_heights(n_top.get(half) or nm(rules.DIFF_N_BOTTOM),
                                               lines[half]) for half in HALVES}
        except rules.GapError as error:
            refusals.append((None, str(error)))
            continue
        slack = {}
        for half in HALVES:
            bottom = p_bottom.get(half)
            slack[half] = (bottom - heights[half].pdiff.value) if bottom is not None else 0
            top = n_top.get(half)
            if top is not None and top > min(rules.NSDM_DIFF_TOP, rules.NWELL_DIFF_TOP):
                slack[half] = min(slack[half], min(rules.NSDM_DIFF_TOP, rules.NWELL_DIFF_TOP) - top)
        plan = EndPads(levels=levels, p_pads=p_pads, heights=heights, slack=slack, lines=lines)
        if best is None or min(slack.values()) > min(best.slack.values()):
            best = plan
    if best is None:
        raise PadError(f"no staggering of the pads fits: {refusals[0][1]}")
    if min(best.slack.values()) < 0:
        raise PadError(end_refusal(best), half=min(HALVES, key=lambda each: best.slack[each]))
    return best


def end_refusal(plan):
    """The binding half of the assignment with the most slack, with its rule and net"""
    half = min(HALVES, key=lambda each: plan.slack[each])
    heights, lines = plan.heights[half], plan.lines[half]
    bound = heights.pdiff
    line = bound.line
    if line is None:
        for level in ("P", "N2", "N1"):
            if level in bound.rule:
                source = heights.p if level == "P" else heights.n2 if level == "N2" else heights.n1
                line = source.line
                if line is None:
                    line = next((number for number, here in sorted(lines.items())
                                 if (level == "P" and here.p_pad) or here.level == level), None)
                break
    net = lines[line].net if line in lines else "of the half"
    where = f" on line {line}" if line is not None else ""
    kind = "nets" if " and " in net else "net"
    return (f"{kind} {net}{where} in the {half} gap: the strict pads need p-diffusion from "
            f"{bound.value / 1000} um ({bound.rule}), {-plan.slack[half] / 1000} um above the "
            f"widest pfet's bottom; N1 at {heights.n1.value / 1000} um ({heights.n1.rule}), "
            f"N2 at {heights.n2.value / 1000} um, P at {heights.p.value / 1000} um ({heights.p.rule})")
