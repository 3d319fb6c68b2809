import shutil

import pytest

from scaline import kit, plan

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="session")
def root():
    return kit.kit_root()


@pytest.fixture(scope="session")
def corner():
    return plan.corner(CORNER)


@pytest.fixture(scope="session")
def header(root, corner, tmp_path_factory):
    # one folder for the whole session, so the kit Liberty is parsed once
    cache = tmp_path_factory.getbasetemp() / "kit_header"
    return kit.header(corner["kit"], plan.load()["cells"], root, cache)


@pytest.fixture(scope="session")
def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH, so the simulation tests cannot run"
    return path


@pytest.fixture(scope="session")
def written(tmp_path_factory):
    """A copy of the project with every view written from the committed sample build."""
    from test_faults import copy_project, scaline_in

    copy = copy_project(tmp_path_factory.mktemp("models") / "project")
    result = scaline_in(copy, "write")
    assert result.returncode == 0, result.stderr
    return copy
