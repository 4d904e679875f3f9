from pathlib import Path

import pytest

from odrel.study import pending
from odrel.study.errors import StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pending"
ROWS = {
    "cell:odrel_strict__xnor2_1": "not drawn (central cell)",
    "study:remeasure": "the re-measure bench is not built",
    "study:sigma:*": "the sigma target is not measured for any cell",
    "study:sigma:odrel_strict__xor2_1/ss": "F 1.31 below critical 1.52 at 64 copies",
    "study:remeasure:odrel_relaxed__xor2_1/tt": "worst arc differs from the loop's (A fall, B=1)",
    "study:sigma:odrel_relaxed__xor2_1/tt":
        "sigma 2.10 ps against twin 2.31 ps   # figures of the CI run",
}


# reading

def test_rows():
    assert pending.read_rows(CASES / "pending") == ROWS


def test_signoff_pending_reads():
    rows = pending.read_rows(ROOT / "signoff" / "pending")
    assert rows and all(rows.values())


def test_garbled_line():
    with pytest.raises(StudyError, match=r"garbled:4: key 'study:sigma:odrel_strict__xor2_1/ss'"):
        pending.read_rows(CASES / "garbled")


def test_key_twice():
    with pytest.raises(StudyError, match=r"twice:4: .* listed twice"):
        pending.read_rows(CASES / "twice")


def test_missing_file():
    with pytest.raises(StudyError, match="cannot read .*nokit"):
        pending.read_rows(CASES / "nokit")


# reconciling

def test_listed_misses():
    misses = {
        "study:sigma:odrel_strict__xor2_1/ss": "F 1.31 below critical 1.52 at 64 copies",
        "study:sigma:odrel_relaxed__xor2_1/tt": "F 1.10 below critical 1.52 at 64 copies",
        "study:remeasure:odrel_relaxed__xor2_1/tt": "worst arc A fall, B=1",
    }
    unlisted, stale = pending.reconcile(misses, ROWS)
    assert unlisted == {}
    assert stale == {"study:sigma:*": ROWS["study:sigma:*"]}


def test_miss_without_row():
    misses = {
        "study:sigma:odrel_strict__xor2_1/ss": "F 1.31 below critical 1.52 at 64 copies",
        "study:sigma:odrel_strict__xor2_1/tt": "F 1.45 below critical 1.52 at 64 copies",
    }
    unlisted, _ = pending.reconcile(misses, ROWS)
    key = "study:sigma:odrel_strict__xor2_1/tt"
    assert unlisted == {key: misses[key]}


def test_row_without_miss():
    _, stale = pending.reconcile({"study:sigma:odrel_strict__xor2_1/ss": "F 1.31"}, ROWS)
    assert list(stale) == ["study:remeasure:odrel_relaxed__xor2_1/tt", "study:sigma:*",
                           "study:sigma:odrel_relaxed__xor2_1/tt"]


def test_wildcard_row_stale_with_no_misses():
    unlisted, stale = pending.reconcile({}, {"study:sigma:*": "not measured"})
    assert unlisted == {}
    assert stale == {"study:sigma:*": "not measured"}


def test_other_prefixes_left_alone():
    _, stale = pending.reconcile({}, ROWS)
    assert "cell:odrel_strict__xnor2_1" not in stale
    assert "study:remeasure" not in stale
    assert set(stale) == {key for key in ROWS
                          if key.startswith(("study:sigma:", "study:remeasure:"))}


def test_own_prefixes():
    _, stale = pending.reconcile({}, ROWS, prefixes=("cell:",))
    assert stale == {"cell:odrel_strict__xnor2_1": ROWS["cell:odrel_strict__xnor2_1"]}
