"""The study's figures of strict xor2_1 at tt against a second simulation with its own deck, which
writes waveforms and takes crossings and integrals in numpy. It needs the run of make study."""

import csv
import os
import subprocess
from itertools import product
from pathlib import Path

import numpy
import pytest

from odrel import kit
from odrel.study import sigma

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "build" / "study"
NAME = "odrel_strict__xor2_1"
VDD = 1.8
LOAD_F = 9.208e-15
RAMP_S = 50e-12 / 0.6
BEGIN_S = 0.1e-9
END_S = 2.5e-9
COPIES = 64


def study_row(subject, corner):
    path = STUDY / "study.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make study writes it")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    for row in csv.DictReader(lines):
        if row["subject"] == subject and row["corner"] == corner:
            return row
    pytest.fail(f"{path} has no row of {subject} at {corner}")


def netlist():
    path = STUDY / "extracted" / f"{NAME}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; make study writes it")
    return path


def ports():
    for line in netlist().read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", NAME]:
            return words[2:]
    pytest.fail(f"no .subckt {NAME}")


def instance(label, output):
    nets = {"A": "a", "B": "b", "X": output, "VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd"}
    return f"x{label} {' '.join(nets[port] for port in ports())} {NAME}"


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def crossing(time, wave, level, rising):
    """First time that wave crosses level in the given sense, by linear interpolation"""
    above = wave >= level if rising else wave <= level
    index = int(numpy.argmax(above[1:] & ~above[:-1])) + 1
    assert above[index] and not above[index - 1], "no crossing"
    t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges():
    """(pin, rise, level of the other input) of every edge that switches an XOR"""
    return [(pin, rise, side) for pin in "AB" for side in (0, 1) for rise in (True, False)]


def sources(pin, rise, side):
    first, last = (0, VDD) if rise else (VDD, 0)
    other = "b" if pin == "A" else "a"
    return [f"v{pin.lower()} {pin.lower()} 0 pwl(0 {first} {BEGIN_S} {first} {BEGIN_S + RAMP_S} {last})",
            f"v{other} {other} 0 {VDD * side}"]


def header(section, seed=None):
    models = kit.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["* second simulation of the study bench", f'.lib "{models}" {section}',
             f'.include "{netlist()}"', ".temp 25", ".option method=gear gmin=1e-15 chgtol=1e-17"
             + (f" seed={seed}" if seed else ""), f"vvdd vdd 0 {VDD}"]
    return lines


def test_nominal_delay_energy_and_leakage(tmp_path):
    row = study_row(NAME, "tt")
    delays, energies = {}, []
    for number, (pin, rise, side) in enumerate(edges()):
        lines = header("tt") + sources(pin, rise, side)
        lines += [instance("dut", "x"), f"cload x 0 {LOAD_F}",
                  ".control", f"tran 1p {END_S} 0 2p", "wrdata wave.txt v(a) v(b) v(x) i(vvdd)",
                  "quit", ".endc", ".end"]
        folder = tmp_path / f"edge{number}"
        run(folder, "\n".join(lines) + "\n")
        data = numpy.loadtxt(folder / "wave.txt")
        time = data[:, 0]
        wave_in = data[:, 1] if pin == "A" else data[:, 3]
        wave_out, current = data[:, 5], data[:, 7]
        output_rises = rise != bool(side)
        start = crossing(time, wave_in, VDD / 2, rise)
        delays[f"{pin} {'rise' if rise else 'fall'} with {'B' if pin == 'A' else 'A'}={side}"] = \
            (crossing(time, wave_out, VDD / 2, output_rises) - start) * 1e12
        energies.append(-numpy.trapezoid(current, time) * VDD * 1e15)
    arc = max(delays, key=delays.get)

    # leakage in the four input states
    lines = header("tt") + ["va a 0 0", "vb b 0 0", instance("dut", "x"), ".control"]
    for number, (a, b) in enumerate(product((0, 1), repeat=2)):
        lines += [f"alter va dc = {VDD * a}", f"alter vb dc = {VDD * b}", "op",
                  f"let leak{number} = -i(vvdd) * {VDD}", f"print leak{number}"]
    text = run(tmp_path / "leakage", "\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    leakages = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith("leak")]
    assert len(leakages) == 4

    assert row["arc"] == arc
    assert float(row["delay_ps"]) == pytest.approx(delays[arc], rel=0.005)
    assert float(row["energy_fj"]) == pytest.approx(numpy.mean(energies), rel=0.02)
    assert float(row["leakage_nw"]) == pytest.approx(numpy.mean(leakages) * 1e9, rel=0.02)


def test_sigma_of_the_worst_arc(tmp_path):
    row = study_row(NAME, "tt")
    pin, edge, _, side = row["arc"].split()
    rise = edge == "rise"
    level = int(side.split("=")[1])
    # another seed than the study's, so the two samples are independent draws
    lines = header("tt_mm", seed=9001) + sources(pin, rise, level)
    for copy in range(COPIES):
        lines += [instance(copy, f"x{copy}"), f"cload{copy} x{copy} 0 {LOAD_F}"]
    outputs = " ".join(f"v(x{copy})" for copy in range(COPIES))
    lines += [".control", f"tran 1p {END_S} 0 10p", f"wrdata wave.txt v({pin.lower()}) {outputs}",
              "quit", ".endc", ".end"]
    run(tmp_path, "\n".join(lines) + "\n")
    data = numpy.loadtxt(tmp_path / "wave.txt")
    time = data[:, 0]
    start = crossing(time, data[:, 1], VDD / 2, rise)
    output_rises = rise != bool(level)
    delays = [(crossing(time, data[:, 3 + 2 * copy], VDD / 2, output_rises) - start) * 1e12
              for copy in range(COPIES)]
    low, high = sigma.band(int(row["copies"]), COPIES, 0.01)
    ratio = float(row["sigma_ps"]) / numpy.std(delays, ddof=1)
    assert low <= ratio <= high
    assert float(row["median_ps"]) == pytest.approx(numpy.median(delays), rel=0.01)
