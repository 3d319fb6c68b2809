import subprocess
import sys
from pathlib import Path

import pytest

from scaline import release

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "lib" / "scaline_lpflow__tt_025C_1v80__plain.lib"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def test_pending_rows_and_a_missing_build_fail_the_release(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("plan:view:verilog  not built yet\n")
    with open(tmp_path / "release.log", "w") as log:
        failures = release.run(tmp_path / "build", ROOT / "cells", None, 1, configs=[], pending_path=pending,
                               stream=log)
    assert "pending row plan:view:verilog" in failures
    assert any(line.startswith("scaline check: no library") for line in failures)


@pytest.mark.spice
def test_a_planted_own_check_miss_fails_the_release(ngspice, root, tmp_path):
    # the committed sample with the latch's first leakage value written twice as large
    text = SAMPLE.read_text()
    start = text.index(f'cell ("{LATCH}")')
    value_at = text.index("value : ", text.index("leakage_power ()", start)) + len("value : ")
    end = text.index(";", value_at)
    build = tmp_path / "build"
    target = build / "lib" / "plain" / SAMPLE.name
    target.parent.mkdir(parents=True)
    target.write_text(text[:value_at] + f"{2 * float(text[value_at:end]):.10g}" + text[end:])
    pending = tmp_path / "pending"
    pending.write_text("# nothing open\n")

    with open(tmp_path / "release.log", "w") as log:
        failures = release.run(build, ROOT / "cells", root, 2, configs=[], pending_path=pending, stream=log)
    assert len([line for line in failures if line.startswith("scaline check:")]) == 1
    assert f"{LATCH} leakage" in failures[0]


def test_a_release_of_another_folder_is_refused_and_names_it(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "scaline", "--build", str(empty), "release", "--jobs", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert str(empty) in result.stderr and "signoff configurations read" in result.stderr
    assert list(empty.iterdir()) == []


def test_the_configurations_read_the_project_build():
    assert release.configured_build(release.CONFIGS) == (ROOT / "build").resolve()


@pytest.mark.parametrize("second, message", [
    ('[[corner]]\nlib = ["other/lib/a.lib"]\n[library]\nverilog = "build/v/{cell}.v"\n', "2 build folders"),
    ('[[corner]]\nlib = ["build/lib/a.lib"]\n[library]\nverilog = "other/v/{cell}.v"\n', "2 build folders"),
    ('[[corner]]\nlib = [\n', "cannot be read"),
    ('kind = "models"\n', "names no Liberty"),
])
def test_configurations_that_read_two_folders_or_none_fail(tmp_path, second, message):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "one.toml").write_text('[[corner]]\nlib = ["build/lib/a.lib"]\n')
    (tmp_path / "signoff" / "two.toml").write_text(second)
    with pytest.raises(release.ReleaseError, match=message):
        release.configured_build(["one", "two"], root=tmp_path)
