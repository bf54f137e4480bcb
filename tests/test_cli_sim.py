import os
import subprocess
import sys

import pytest

from conftest import ROOT, needs_ngspice


def flatness(tmp_path, cin):
    command = [sys.executable, "-m", "nipsizer", "sim", "ac", "--corner", "tt", "--param", f"cin={cin}",
               "--folder", str(tmp_path / cin)]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return float(next(line for line in done.stdout.splitlines() if line.startswith("ac.zt_flat_db")).split("=")[1])


@needs_ngspice
def test_param_overrides_the_deck_default(tmp_path):
    # benches/ac.sp sets its own cin default, which a chosen value must replace
    assert flatness(tmp_path, "1p") != flatness(tmp_path, "0.2p")


@pytest.mark.parametrize("pair", ["cin", "=0.2p", "cin=", "cload=rsrc=10meg", "cin=0.2p 1p", "1cin=0.2p"])
def test_param_without_equals_fails(pair, tmp_path):
    command = [sys.executable, "-m", "nipsizer", "sim", "ac", "--corner", "tt", "--param", pair,
               "--folder", str(tmp_path / "run")]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.splitlines() == [f"nipsizer: --param {pair}: expected NAME=VALUE, "
                                        "with one spice value without spaces or '='"]
    assert not (tmp_path / "run").exists()


def test_param_value_just_inside_is_taken():
    from nipsizer import cli, spec

    limits = spec.load(ROOT / "signoff/tia.limits.toml")
    assert cli.bench_params(limits, "stb", ["rsrc=10meg", "cload=0"]) == {"cin": "0.2p", "rsrc": "10meg", "cload": "0"}
