import os
from pathlib import Path

import pytest

from odrel import kit
from odrel.kit import KitError


def test_wrong_kit_root(monkeypatch, tmp_path):
    folder = tmp_path / "nokit"
    folder.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(folder))
    with pytest.raises(KitError, match="nokit"):
        kit.root()


def test_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.root()


def test_installed_kit_root():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set; the tests need the installed kit"
    path = kit.root()
    assert (path / "libs.tech").is_dir()
    assert path.parent == Path(os.environ["PDK_ROOT"])
