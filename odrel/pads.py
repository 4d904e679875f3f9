"""Gate segments, the gap of each pad, and staggered pad levels."""

import itertools
from dataclasses import dataclass, field

from odrel.fabric import rules

HALVES = ("lower", "upper")


class PadError(ValueError):
    pass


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
