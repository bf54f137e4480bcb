import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

MAKE = shutil.which("make")
REQUIREMENTS = "nipsizer/generators/requirements.txt"


def make(*words, path=None, **variables):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "HDL21_BASE")}
    if path is not None:
        environment["PATH"] = str(path)
    command = [MAKE, "--no-print-directory", *words, *(f"{name}={value}" for name, value in variables.items())]
    return subprocess.run(command, cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=120)


def database(path=None, **variables):
    """Variables of the Makefile as make reads them, without building anything."""
    done = make("--question", "--print-data-base", "--just-print", ".PHONY", path=path, **variables)
    found = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^([.A-Za-z0-9_]+) :?= ?(.*)$", line)
        if match:
            found.setdefault(match.group(1), match.group(2))
    return found


@pytest.fixture
def interpreters(tmp_path):
    """A PATH folder that holds only the named interpreters, each standing for a real one."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def give(**names):
        for name, target in names.items():
            (folder / name).symlink_to(target)
        return folder

    return give


def newer_python():
    found = shutil.which("python3.13")
    assert found, "python3.13 is not on PATH (.ci/run installs it before the tests)"
    return found


def test_default_goal_is_all():
    # the studies' own makefiles are included before the main job's rules
    assert list(ROOT.glob("studies/*/study.mk"))
    assert database()[".DEFAULT_GOAL"] == "all"


def test_hdl21_takes_the_first_interpreter_below_3_13(interpreters):
    path = interpreters(**{"python3.12": sys.executable, "python3": newer_python()})
    assert database(path)["HDL21_BASE"] == "python3.12"


def test_hdl21_takes_python3_below_3_13(interpreters):
    path = interpreters(python3=sys.executable)
    assert database(path)["HDL21_BASE"] == "python3"


def test_hdl21_base_given_wins(interpreters):
    path = interpreters(python3=newer_python())
    assert database(path, HDL21_BASE="python3.11")["HDL21_BASE"] == "python3.11"


def test_only_python_3_13_falls_back_to_the_plain_writer(interpreters):
    path = interpreters(python3=newer_python())
    assert database(path)["HDL21_BASE"] == ""

    # asked for by name, the environment fails with its reason on one line
    done = make("-W", REQUIREMENTS, "venv-hdl21", path=path)
    assert done.returncode != 0
    lines = done.stderr.splitlines()
    assert lines[0].startswith("venv-hdl21: the Hdl21 rebuild did not run: ") and "3.13" in lines[0], done.stderr

    # the main job leaves the environment out and writes the netlist with the plain writer
    done = make("--just-print", "all", path=path)
    assert done.returncode == 0, done.stderr
    assert "venv-hdl21" not in done.stdout.replace("netlist-hdl21:", "")
    assert "build/cells/tia.spice is the plain writer's" in done.stdout
    assert "-m nipsizer netlist designs/tia.json -o build/cells/tia.spice" in done.stdout
    assert "nipsizer.generators.tia" not in done.stdout

    # the tests run with the Hdl21 cases skipped, and the reason is printed
    done = make("--just-print", "test", path=path)
    assert done.returncode == 0, done.stderr
    assert "NIPSIZER_SKIP_HDL21=1" in done.stdout and "-rs" in done.stdout
    assert "did not run" in done.stdout


def test_with_an_interpreter_the_main_job_uses_hdl21(interpreters):
    path = interpreters(python3=sys.executable)
    done = make("--just-print", "all", path=path)
    assert done.returncode == 0, done.stderr
    assert "nipsizer.generators.tia designs/tia.json -o build/cells/tia.spice" in done.stdout
    assert "plain writer" not in done.stdout
