import ast
import re
import sys
import tomllib
from importlib import metadata
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests"
CASES = TESTS / "cases" / "imports"
OWN = {"odrel", "tests"} | {path.stem for path in TESTS.glob("*.py")}

# PEP 508 name, then extras, a version, a marker, a URL or nothing
REQUIREMENT = re.compile(r"\s*([A-Za-z0-9](?:[A-Za-z0-9._-]*[A-Za-z0-9])?)\s*(?=[\[<>=!~;@(]|$)")


def normalise(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def requirement_name(text):
    match = REQUIREMENT.match(text)
    if not match:
        raise ValueError(f"no package name in requirement '{text}'")
    return normalise(match.group(1))


def listed(pyproject):
    """Normalised names of the dependencies and of the test extra"""
    project = tomllib.loads(pyproject.read_text())["project"]
    requirements = project["dependencies"] + project["optional-dependencies"]["test"]
    return {requirement_name(text) for text in requirements}


def imports(path):
    """(line, top-level module) of every absolute import, at any depth"""
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                yield node.lineno, alias.name.partition(".")[0]
        elif isinstance(node, ast.ImportFrom) and node.level == 0:
            yield node.lineno, node.module.partition(".")[0]


def unlisted(paths, names, own=OWN, providers=None):
    """(file, line, module, distributions) of every import that no listed distribution provides"""
    providers = metadata.packages_distributions() if providers is None else providers
    misses = []
    for path in paths:
        for line, module in imports(path):
            if module in sys.stdlib_module_names or module in own:
                continue
            distributions = providers.get(module, [])
            if not any(normalise(name) in names for name in distributions):
                misses.append((path, line, module, distributions))
    return misses


NAMES = {"klayout", "numpy", "scipy", "pytest"}


# requirement strings

@pytest.mark.parametrize("text, name", [
    ("klayout>=0.30,<0.31", "klayout"),
    ("pytest", "pytest"),
    ("Ruamel.YAML_Clib [extra] >=1 ; python_version < '3.12'", "ruamel-yaml-clib"),
    ("nokit @ https://example.org/nokit.zip", "nokit"),
])
def test_requirement_names(text, name):
    assert requirement_name(text) == name


@pytest.mark.parametrize("text", ["", ">=1.0", "numpy scipy", "-numpy"])
def test_garbled_requirement_fails(text):
    with pytest.raises(ValueError, match="no package name"):
        requirement_name(text)


def test_our_listed_names():
    assert listed(ROOT / "pyproject.toml") == NAMES


def test_missing_pyproject_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed(tmp_path / "pyproject.toml")


def test_pyproject_without_test_extra_fails(tmp_path):
    path = tmp_path / "pyproject.toml"
    path.write_text('[project]\nname = "odrel"\ndependencies = ["numpy"]\n')
    with pytest.raises(KeyError, match="optional-dependencies"):
        listed(path)


# cases

def test_stdlib_own_and_listed_pass():
    assert unlisted([CASES / "listed.py"], NAMES) == []


def test_unlisted_installed_package_fails():
    assert unlisted([CASES / "unlisted.py"], NAMES) == [(CASES / "unlisted.py", 5, "pluggy", ["pluggy"])]


def test_package_nothing_provides_fails():
    assert unlisted([CASES / "unknown.py"], NAMES) == [(CASES / "unknown.py", 3, "nokit_tools", [])]


def test_garbled_file_fails():
    with pytest.raises(SyntaxError):
        unlisted([CASES / "garbled.py"], NAMES)


@pytest.mark.parametrize("distributions", [["numpy", "nokit"], ["nokit", "numpy"]])
def test_one_listed_provider_is_enough(tmp_path, distributions):
    path = tmp_path / "shared.py"
    path.write_text("import numpy\n")
    assert unlisted([path], NAMES, providers={"numpy": distributions}) == []


def test_near_name_is_not_listed(tmp_path):
    path = tmp_path / "financial.py"
    path.write_text("import numpy_financial\n")
    assert unlisted([path], NAMES, providers={"numpy_financial": ["numpy-financial"]}) == [
        (path, 1, "numpy_financial", ["numpy-financial"])]


# package and test suite

def test_every_import_is_listed():
    # The case files import unlisted modules on purpose, so they stay out of this walk.
    paths = sorted((ROOT / "odrel").rglob("*.py")) + sorted(
        path for path in TESTS.rglob("*.py") if CASES not in path.parents)
    assert ROOT / "odrel" / "__init__.py" in paths and Path(__file__).resolve() in paths
    assert unlisted(paths, listed(ROOT / "pyproject.toml")) == []
