import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, needs_ngspice

POINT = "designs/tia_hand.json"
LIMITS = ROOT / "signoff/tia.limits.toml"
CELLS = ("tia.spice", "tia_bias.spice")

# root passes folder permissions, so a run that must meet them drops the capabilities that let it
UNPRIVILEGED = ["setpriv", "--inh-caps=-dac_override,-dac_read_search",
                "--bounding-set=-dac_override,-dac_read_search"]


def nipsizer(*words, size_limit_kb=None, unprivileged=False):
    command = [sys.executable, "-m", "nipsizer", *map(str, words)]
    if size_limit_kb is not None:
        # python ignores SIGXFSZ, so an oversized write raises EFBIG
        command = ["bash", "-c", f'ulimit -f {size_limit_kb}; exec "$@"', "bash", *command]
    if unprivileged and os.geteuid() == 0:
        command = UNPRIVILEGED + command
    return subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def outputs(tmp_path):
    """Copies of the committed netlists, which every refused run must leave as they were."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in CELLS:
        shutil.copy(ROOT / "cells" / name, folder / name)
    committed = snapshot(ROOT / "cells")
    before = snapshot(folder)
    yield folder
    assert snapshot(folder) == before
    assert snapshot(ROOT / "cells") == committed


def refused(done, path):
    lines = done.stderr.splitlines()
    assert done.returncode == 2, done.stderr
    assert len(lines) == 1, done.stderr
    assert lines[0].startswith("nipsizer: ") and str(path) in lines[0], lines[0]
    return lines[0]


def limits_copy(tmp_path, old, new):
    text = LIMITS.read_text()
    assert old in text
    path = tmp_path / "edited.limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_netlist_replaces_both_files(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in CELLS:
        shutil.copy(ROOT / "cells" / name, folder / name)
    output, bias = folder / "tia.spice", folder / "tia_bias.spice"
    done = nipsizer("netlist", POINT, "-o", output, "--bias", bias)
    assert done.returncode == 0, done.stderr
    command = f"nipsizer netlist {POINT} -o {output} --bias {bias}"
    assert command in output.read_text().splitlines()[0]
    assert command in bias.read_text().splitlines()[0]
    assert sorted(path.name for path in folder.iterdir()) == list(CELLS)


def test_missing_output_folder(outputs):
    missing = outputs / "missing/tia.spice"
    refused(nipsizer("netlist", POINT, "-o", missing, "--bias", outputs / "tia_bias.spice"), missing)


def test_output_is_a_folder(outputs):
    refused(nipsizer("netlist", POINT, "-o", outputs, "--bias", outputs / "tia_bias.spice"), outputs)


def test_unwritable_bias(outputs, tmp_path):
    locked = tmp_path / "locked"
    locked.mkdir()
    shutil.copy(ROOT / "cells/tia_bias.spice", locked / "tia_bias.spice")
    locked.chmod(0o555)
    try:
        done = nipsizer("netlist", POINT, "-o", outputs / "tia.spice", "--bias", locked / "tia_bias.spice",
                        unprivileged=True)
    finally:
        locked.chmod(0o755)
    refused(done, locked / "tia_bias.spice")
    assert snapshot(locked) == {Path("tia_bias.spice"): (ROOT / "cells/tia_bias.spice").read_bytes()}


def test_file_size_limit(outputs):
    output = outputs / "tia.spice"
    line = refused(nipsizer("netlist", POINT, "-o", output, "--bias", outputs / "tia_bias.spice", size_limit_kb=1),
                   output)
    assert line.endswith("file too large")


def test_netlist_and_bias_on_one_file(outputs):
    output = outputs / "tia.spice"
    refused(nipsizer("netlist", POINT, "-o", output, "--bias", output), output)


def test_run_folder_under_a_file(outputs, tmp_path):
    shutil.copy(ROOT / "README.md", tmp_path / "README.md")
    folder = tmp_path / "README.md/run"
    refused(nipsizer("sim", "ac", "--corner", "tt", "--folder", folder), folder)
    assert (tmp_path / "README.md").read_bytes() == (ROOT / "README.md").read_bytes()


def test_at_given_as_a_string(outputs, tmp_path):
    limits = limits_copy(tmp_path, 'at = {cin = "0.2p"}', 'at = "cin=0.2p"')
    line = refused(nipsizer("sim", "ac", "--corner", "tt", "--limits", limits, "--folder", tmp_path / "run"), limits)
    assert "spec rin: at must be a table" in line
    assert not (tmp_path / "run").exists()


@needs_ngspice
def test_missing_figure_names_bench_and_log(tmp_path):
    limits = limits_copy(tmp_path, 'figure = "op.idd_ua"', 'figure = "op.idd_total_ua"')
    folder = tmp_path / "run"
    line = refused(nipsizer("sim", "op", "--corner", "tt", "--limits", limits, "--folder", folder), "benches/op.sp")
    log = folder / "run.log"
    assert line == f"nipsizer: benches/op.sp: figure idd_total_ua was not printed (log {log})"
    assert log.is_file()


@pytest.mark.parametrize("error", [TypeError("a programming error"), OSError(5, "Input/output error")])
def test_other_errors_keep_their_traceback(monkeypatch, error):
    from nipsizer import cli, design

    def failing(path):
        raise error

    monkeypatch.setattr(design, "load", failing)
    with pytest.raises(type(error)):
        cli.main(["check", POINT])
