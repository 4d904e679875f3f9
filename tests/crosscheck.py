"""Hand-written ngspice measurement of odrel_strict__xor2_1, kept apart from the characteriser."""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "crosscheck" / "xor2_1_tt.sp"
NETLIST = ROOT / "build" / "extracted" / "odrel_strict__xor2_1.spice"

KINDS = ("delay_", "slew_", "energy_", "cap_", "level_", "leak_")
MEASURE = re.compile(r"^(?:\.meas\s+tran|let)\s+(\w+)", re.IGNORECASE | re.MULTILINE)
PLACEHOLDER = re.compile(r"@(\w+)@")
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    def __init__(self, figure, reason):
        super().__init__(f"{figure}: {reason}")
        self.figure = figure


def figures(text):
    names = [name.lower() for name in MEASURE.findall(text)]
    return [name for name in names if name.startswith(KINDS)]


def complaint(stderr, name=None):
    lines = [line.strip() for line in stderr.splitlines() if line.strip()]
    pattern = rf"\b{name}\b" if name else r"^error"
    for line in lines:
        if re.search(pattern, line, re.IGNORECASE):
            return line
    return lines[-1] if lines else "no message"


def measure(netlist, workdir, deck=DECK, values=None):
    deck = Path(deck)
    text = deck.read_text()
    names = figures(text)
    if not names:
        raise ValueError(f"{deck} has no figures to measure")

    # Placeholders
    values = values or {}
    wanted, given = set(PLACEHOLDER.findall(text)), set(values)
    if wanted - given:
        raise ValueError(f"{deck} needs a value for {', '.join(sorted(wanted - given))}")
    if given - wanted:
        raise ValueError(f"{deck} has no placeholder {', '.join(sorted(given - wanted))}")
    text = PLACEHOLDER.sub(lambda match: str(values[match[1]]), text)
    text = text.replace('.include "NETLIST"', f'.include "{Path(netlist).resolve()}"')
    text = text.replace('"PDK_ROOT/', f'"{os.environ["PDK_ROOT"]}/')

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / deck.name).write_text(text)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")

    # Simulation
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=workdir,
            env=env,
            capture_output=True,
            text=True,
        )
    except OSError as error:
        raise MeasureError(names[0], f"not measured, ngspice did not start ({error})") from None
    (workdir / "ngspice.log").write_text(run.stdout + run.stderr)

    # Results
    printed = {}
    for line in run.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            printed[match[1].lower()] = match[2]

    if run.returncode != 0:
        missing = [name for name in names if name not in printed] or names
        raise MeasureError(
            missing[0],
            f"not measured, ngspice exited with status {run.returncode} ({complaint(run.stderr)})",
        )

    values = {}
    for name in names:
        if name not in printed:
            raise MeasureError(name, f"not reported by ngspice ({complaint(run.stderr, name)})")
        if printed[name].lower() == "failed":
            raise MeasureError(name, f"measurement failed ({complaint(run.stderr, name)})")
        try:
            value = float(printed[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(name, f"cannot read the value {printed[name]!r}")
        values[name] = value
    return values


if __name__ == "__main__":
    netlist = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    units = {"delay_": ("ps", 1e12), "slew_": ("ps", 1e12), "energy_": ("fJ", 1e15), "cap_": ("fF", 1e15)}
    with tempfile.TemporaryDirectory() as workdir:
        for name, value in measure(netlist, workdir).items():
            unit, scale = units[name[: name.index("_") + 1]]
            print(f"{name:20s} {value * scale:10.3f} {unit}")
