import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from odrel import generate, library, source
from odrel.views import lef

TESTS = Path(__file__).resolve().parent
SCRIPT = TESTS / "pin_access.tcl"
BEFORE_PIN_FIX = TESTS / "cases" / "lef_before_pin_fix"
XOR2 = ("odrel_strict__xor2_1", "odrel_relaxed__xor2_1")
ORIENTS = ("R0", "MY", "MX", "R180")

ACCESS = re.compile(r"access (\S+) (\S+) (\d+) (\d+)")
END = re.compile(r"pin_access end (\d+)")


@dataclasses.dataclass
class Run:
    status: int
    counts: dict
    verdict: str
    log: Path

    def blocked(self):
        return {key for key, (count, preferred) in self.counts.items() if count == 0 or preferred == 0}


# Listing

def signal_pins(lef_dir):
    expected = set()
    for path in sorted(Path(lef_dir).glob("*.lef")):
        text = path.read_text()
        for macro in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
            for pin in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", macro.group(2), re.S | re.M):
                if re.search(r"USE (POWER|GROUND) ;", pin.group(2)):
                    continue
                expected.update((f"{macro.group(1)}_{orient}", pin.group(1)) for orient in ORIENTS)
    return expected


def parse(stdout, log):
    lines = stdout.splitlines()
    starts = [index for index, line in enumerate(lines) if line == "pin_access listing"]
    ends = [index for index, line in enumerate(lines) if END.fullmatch(line)]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0], f"no access listing; see {log}"
    start, end = starts[0], ends[0]

    counts = {}
    for line in lines[start + 1:end]:
        match = ACCESS.fullmatch(line)
        assert match, f"unparsed line in the access listing: {line!r}; see {log}"
        instance, pin, count, preferred = match.groups()
        assert (instance, pin) not in counts, f"{instance}/{pin} listed twice"
        counts[instance, pin] = (int(count), int(preferred))
    assert int(END.fullmatch(lines[end]).group(1)) == len(counts)

    assert end + 1 < len(lines), f"no verdict after the access listing; see {log}"
    return counts, lines[end + 1]


# OpenROAD run

def run(lef_dir, folder):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set; it must name the OpenROAD flow that holds platforms/sky130hd"
    for name in ("sky130_fd_sc_hd.tlef", "sky130_fd_sc_hd_merged.lef"):
        path = Path(flow) / "platforms" / "sky130hd" / "lef" / name
        assert path.is_file(), f"{path}: missing"

    # Tcl's file tempfile follows TMPDIR, so the netlist and the access point dump stay in the run folder.
    env = dict(os.environ, ODREL_LEF_DIR=str(lef_dir), TMPDIR=str(folder))
    done = subprocess.run([openroad, "-no_init", "-exit", str(SCRIPT)], cwd=folder, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = folder / "openroad.log"
    log.write_text(done.stdout + done.stderr)

    assert done.returncode in (0, 1), f"openroad exit status {done.returncode}; see {log}"
    counts, verdict = parse(done.stdout, log)
    assert set(counts) == signal_pins(lef_dir), f"listing does not match the signal pins of {lef_dir}"
    return Run(done.returncode, counts, verdict, log)


# Verdict

def names(keys):
    return " ".join(f"{instance}/{pin}" for instance, pin in sorted(keys))


def check_verdict(result):
    blocked = result.blocked()
    if blocked:
        assert result.status == 1
        assert result.verdict == f"pin_access FAIL {names(blocked)}"
    else:
        assert result.status == 0
        assert result.verdict == "pin_access PASS"


# Views drawn from the current source rather than read from build/, which may be stale.
@pytest.fixture(scope="module")
def built_lef(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    for cell, variants in library.CELLS.items():
        ports = source.read_placement(source.cell_dir(cell) / "placement.toml").ports
        for variant in variants:
            geometry = generate.build(cell, variant)
            gds = generate.write_gds(geometry, out / "gds" / f"{geometry.name}.gds")
            lef.write_macro(gds, ports, out / "lef" / f"{geometry.name}.lef")
    lef.write_site(out / "lef" / f"{lef.SITE}.lef")
    return out / "lef"


@pytest.fixture(scope="module")
def built_fold_lef(tmp_path_factory):
    """Fold cases that the generator builds; tests/test_fold.py covers the refused ones"""
    out = tmp_path_factory.mktemp("folds")
    library.fold_cases(out)
    lef.write_site(out / "lef" / f"{lef.SITE}.lef")
    return out / "lef"


# Cases

def test_fold_cases_have_pin_access(built_fold_lef, tmp_path):
    assert len(list(built_fold_lef.glob("*.lef"))) > 1
    result = run(built_fold_lef, tmp_path)
    check_verdict(result)
    assert not result.blocked(), f"no access point for {names(result.blocked())}"


def test_built_cells_have_pin_access(built_lef, tmp_path):
    result = run(built_lef, tmp_path)
    check_verdict(result)
    assert not result.blocked(), f"no access point for {names(result.blocked())}"


def test_strap_over_pin_b_is_caught(tmp_path):
    result = run(BEFORE_PIN_FIX, tmp_path)
    check_verdict(result)
    assert result.status == 1
    assert result.blocked() == {(f"{name}_{orient}", "B") for name in XOR2 for orient in ORIENTS}
    for name in XOR2:
        for orient in ORIENTS:
            for pin in ("A", "X"):
                count, preferred = result.counts[f"{name}_{orient}", pin]
                assert count > 0 and preferred > 0, f"{name}_{orient}/{pin}"
