"""The study's misses against the rows of signoff/pending"""

from pathlib import Path

from odrel.study.errors import StudyError

PREFIXES = ("study:sigma:", "study:remeasure:")


def read_rows(path):
    """{key: reason} of a pending file"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None

    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise StudyError(f"{path}:{number}: key '{fields[0]}' has no reason")
        key, reason = fields
        if key in rows:
            raise StudyError(f"{path}:{number}: key '{key}' is listed twice")
        rows[key] = reason
    return rows


def reconcile(misses, rows, prefixes=PREFIXES):
    """(unlisted, stale), the misses with no row and the rows under prefixes with no miss.
    A wildcard row is stale once the study runs, because each miss needs its own row and figures."""
    unlisted = {key: misses[key] for key in sorted(misses) if key not in rows}
    stale = {key: rows[key] for key in sorted(rows)
             if key.startswith(prefixes) and key not in misses}
    return unlisted, stale
