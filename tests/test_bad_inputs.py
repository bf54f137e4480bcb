import json
import os
import random
import shutil
import time

import pytest

from conftest import ROOT
from nipsizer import optimise
from nipsizer.generators import tia_space
from test_cli_errors import nipsizer, refused, snapshot

POINT = ROOT / "designs/tia_hand.json"
LIMITS = ROOT / "signoff/tia.limits.toml"
ROWS = ROOT / "signoff/parts/tia_mismatch.toml"

# the search space of the default limits file and hand-sized point, and the journal of its study
BLOCK = tia_space.Block(LIMITS)
DIGEST = optimise.space_digest(BLOCK)
STUDY = optimise.default_study(BLOCK)
JOURNAL = f"{STUDY}.journal"


def tree(folder):
    return sorted(folder.rglob("*")), snapshot(folder)


def refuses(folder, culprit, *words, **options):
    """One refusal naming the culprit, with every file and folder under folder left as it was."""
    before = tree(folder)
    line = refused(nipsizer(*words, **options), culprit)
    assert tree(folder) == before
    return line


def copy(source, folder, name=None):
    target = folder / (name or source.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)
    return target


def latin1(source, folder, old, new):
    """A copy with a Latin-1 micro sign, as an editor set to Latin-1 leaves it."""
    data = source.read_bytes()
    assert old in data
    target = folder / f"latin1_{source.name}"
    target.write_bytes(data.replace(old, new, 1))
    return target


def limits_latin1(folder):
    return latin1(LIMITS, folder, b"lock-in channel", b"lock-in channel at a 20 \xb5m pitch")


def point_latin1(folder):
    return latin1(POINT, folder, b"sized by hand", b"sized by hand with 0.5 \xb5m fingers")


def nokit(folder):
    data = json.loads(POINT.read_text())
    data["kit"] = "nokit"
    target = folder / "nokit.json"
    target.write_text(json.dumps(data, indent=2) + "\n")
    return target


# files that are not UTF-8

def test_limits_file_not_utf8(tmp_path):
    limits = limits_latin1(tmp_path)
    output = copy(ROWS, tmp_path)
    line = refuses(tmp_path, limits, "mismatch-rows", "--limits", limits, "-o", output)
    assert "not UTF-8" in line


@pytest.mark.parametrize("command", ["check", "netlist", "layout", "sim"])
def test_design_point_not_utf8(tmp_path, command):
    point = point_latin1(tmp_path)
    words = {
        "check": ["check", point],
        "netlist": ["netlist", point, "-o", copy(ROOT / "cells/tia.spice", tmp_path),
                    "--bias", copy(ROOT / "cells/tia_bias.spice", tmp_path)],
        "layout": ["layout", point, "-o", tmp_path / "tia.gds"],
        "sim": ["sim", "ac", "--corner", "tt", "--design", point, "--folder", tmp_path / "run"],
    }[command]
    assert "not UTF-8" in refuses(tmp_path, point, *words)


def search_refuses(tmp_path, hand, trials):
    output = copy(ROOT / "designs/tia.json", tmp_path / "designs")
    return refuses(tmp_path, hand, "size", "tia", "--trials", trials, "--hand", hand, "--folder", tmp_path / "search",
                   "-o", output)


def test_hand_file_not_utf8(tmp_path):
    assert "not UTF-8" in search_refuses(tmp_path, point_latin1(tmp_path), "0")


# a kit that nipsizer does not know

def test_unknown_kit_in_design_point(tmp_path):
    point = nokit(tmp_path)
    assert "kit 'nokit' is not supported" in refuses(tmp_path, point, "check", point)


def test_unknown_kit_in_hand_file(tmp_path):
    assert "kit 'nokit' is not supported" in search_refuses(tmp_path, nokit(tmp_path), "1")


# study journals

def journal(path, study=STUDY, trials=2, digest=DIGEST):
    """A journal of one study with finished trials, as a search of the given space leaves it."""
    import optuna
    from optuna.storages.journal import JournalFileBackend

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    path.parent.mkdir(parents=True, exist_ok=True)
    storage = optuna.storages.JournalStorage(JournalFileBackend(str(path)))
    made = optuna.create_study(study_name=study, storage=storage, direction="minimize")
    if digest is not None:
        made.set_user_attr("digest", digest)
    for number in range(trials):
        made.add_trial(optuna.trial.create_trial(value=300.0 + number))
    return path


@pytest.fixture
def search(tmp_path):
    """The search folder, beside a copy of the winner that a refused run leaves as it was."""
    copy(ROOT / "designs/tia.json", tmp_path / "designs")
    return tmp_path / "search"


def size(folder, *words):
    return ["size", "tia", *words, "--folder", folder, "-o", folder.parent / "designs/tia.json"]


def left_lock(path, age_s):
    """The journal's lock as a run leaves it, made age_s ago."""
    lock = path.with_name(f"{path.name}.lock")
    os.symlink(path, lock)
    then = time.time() - age_s
    os.utime(lock, (then, then), follow_symlinks=False)
    return lock


@pytest.mark.parametrize("trials", ["0", "1"])
def test_journal_cut_short(tmp_path, search, trials):
    path = journal(search / JOURNAL)
    path.write_bytes(path.read_bytes()[:-25])
    left_lock(path, 95)
    line = refuses(tmp_path, path, *size(search, "--trials", trials))
    assert line.endswith("is cut short, as a killed run leaves it")


@pytest.mark.parametrize("trials", ["0", "1"])
def test_journal_of_random_bytes(tmp_path, search, trials):
    path = search / JOURNAL
    path.parent.mkdir()
    path.write_bytes(random.Random(15).randbytes(4096))
    assert "is not a record of an optuna journal" in refuses(tmp_path, path, *size(search, "--trials", trials))


def test_pick_without_a_journal(tmp_path, search):
    assert "no such journal" in refuses(tmp_path, search / JOURNAL, *size(search, "--trials", "0"))
    assert not search.exists()


def test_pick_from_an_empty_journal(tmp_path, search):
    path = search / JOURNAL
    path.parent.mkdir()
    path.touch()
    assert refuses(tmp_path, path, *size(search, "--trials", "0")).endswith(f"holds no study {STUDY}")


def test_pick_an_unknown_study(tmp_path, search):
    path = journal(search / JOURNAL, study="other")
    assert refuses(tmp_path, path, *size(search, "--trials", "0")).endswith(f"holds no study {STUDY}")


def test_pick_from_a_study_without_trials(tmp_path, search):
    path = journal(search / JOURNAL, trials=0)
    assert refuses(tmp_path, path, *size(search, "--trials", "0")).endswith(f"study {STUDY} holds no trials")


def test_pick_leaves_the_journal_as_it_was(tmp_path, search):
    journal(search / JOURNAL)
    before = tree(tmp_path)
    done = nipsizer(*size(search, "--trials", "0"))
    assert done.returncode == 1 and done.stderr == "nipsizer: no feasible trial in 2\n", done.stderr
    assert tree(tmp_path) == before


@pytest.mark.parametrize("trials", ["0", "1"])
def test_study_of_another_space_is_refused(tmp_path, search, trials):
    path = journal(search / "tia.journal", study="tia", digest="0123456789ab")
    line = refuses(tmp_path, path, *size(search, "--trials", trials, "--study", "tia"))
    assert line == (f"nipsizer: {path}: study tia holds trials of search space 0123456789ab, not of this "
                    f"search's {DIGEST}")


@pytest.mark.parametrize("trials", ["0", "1"])
def test_study_without_a_space_is_refused(tmp_path, search, trials):
    path = journal(search / "tia.journal", study="tia", digest=None)
    left_lock(path, 95)
    line = refuses(tmp_path, path, *size(search, "--trials", trials, "--study", "tia"))
    assert line == (f"nipsizer: {path}: study tia records no search space, so its trials cannot be taken for search "
                    f"space {DIGEST}")


def test_stale_lock_is_removed_with_one_line(tmp_path, capsys):
    path = journal(tmp_path / "tia.journal")
    lock = left_lock(path, 95)
    optimise.release_stale_lock(path)
    assert not os.path.lexists(lock)
    assert capsys.readouterr().err == f"nipsizer: {lock}: removed the lock that a run left 95 s ago\n"


def test_young_lock_is_waited_for(tmp_path, capsys, monkeypatch):
    path = journal(tmp_path / "tia.journal")
    lock = left_lock(path, 0)
    waits = []

    def sleep(seconds):
        waits.append(seconds)
        if len(waits) == 3:
            lock.unlink()

    monkeypatch.setattr(optimise.time, "sleep", sleep)
    optimise.release_stale_lock(path)
    assert len(waits) == 3 and all(0 < seconds <= 1 for seconds in waits)
    assert capsys.readouterr().err == ""


# missing output folders

@pytest.mark.parametrize("command", ["mismatch-rows", "layout", "tile", "hand", "size"])
def test_missing_output_folder(tmp_path, request, command):
    missing = tmp_path / "missing" / "output"
    point = copy(POINT, tmp_path)
    if command == "tile":
        words = ["tile", copy(request.getfixturevalue("drawn"), tmp_path), "-o", missing]
    else:
        words = {
            "mismatch-rows": ["mismatch-rows", "-o", missing],
            "layout": ["layout", point, "-o", missing],
            "hand": ["hand", point, "--tables", tmp_path / "tables", "--folder", tmp_path / "run", "-o", missing],
            "size": ["size", "tia", "--trials", "0", "--hand", point, "--folder", tmp_path / "search", "-o", missing],
        }[command]
    refuses(tmp_path, missing, *words)


# tile and layout

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    if shutil.which("klayout") is None:
        pytest.skip("klayout is not on PATH")
    output = tmp_path_factory.mktemp("gds") / "tia.gds"
    done = nipsizer("layout", ROOT / "designs/tia.json", "-o", output)
    assert done.returncode == 0, done.stderr
    return output


def without_width_row(folder):
    text = LIMITS.read_text()
    target = folder / "nowidth.limits.toml"
    target.write_text(text.replace('name = "width"', 'name = "cell_width"', 1))
    return target


@pytest.mark.parametrize("command", ["layout", "tile"])
def test_limits_without_width_row(tmp_path, drawn, command):
    limits = without_width_row(tmp_path)
    output = copy(drawn, tmp_path, "output.gds")
    source = copy(ROOT / "designs/tia.json", tmp_path) if command == "layout" else copy(drawn, tmp_path)
    line = refuses(tmp_path, limits, command, source, "-o", output, "--limits", limits)
    assert line.endswith("no single row width with a max")


def test_tile_into_unwritable_folder(tmp_path, drawn):
    cell = copy(drawn, tmp_path)
    locked = tmp_path / "locked"
    output = copy(drawn, locked, "tia_tile2.gds")
    locked.chmod(0o555)
    try:
        line = refuses(tmp_path, output, "tile", cell, "-o", output, unprivileged=True)
    finally:
        locked.chmod(0o755)
    assert line.endswith("permission denied")


def test_tile_onto_a_folder(tmp_path, drawn):
    cell = copy(drawn, tmp_path)
    assert refuses(tmp_path, tmp_path, "tile", cell, "-o", tmp_path).endswith("is a directory")


def test_tile_of_a_file_that_is_no_layout(tmp_path, drawn):
    cell = copy(LIMITS, tmp_path, "cell.gds")
    output = copy(drawn, tmp_path, "tia_tile2.gds")
    before = tree(tmp_path)
    done = nipsizer("tile", cell, "-o", output)
    line = refused(done, cell)
    assert tree(tmp_path) == before
    assert line.startswith(f"nipsizer: {cell}: the tile script failed: ") and "unknown format" in line
    assert "ERROR" not in done.stdout


# argument errors

@pytest.mark.parametrize("words, message", [
    (["size", "tia", "--jobs", "x"], "argument --jobs: invalid int value: 'x'"),
    (["tile"], "the following arguments are required: cell"),
    ([], "the following arguments are required: command"),
])
def test_argument_errors_take_one_line(words, message):
    line = refused(nipsizer(*words), message)
    assert line.startswith(f"nipsizer: {message}")


def test_help_still_works():
    done = nipsizer("size", "--help")
    assert done.returncode == 0 and done.stdout.startswith("usage: nipsizer size")


def test_bench_not_utf8(tmp_path):
    from nipsizer import NipsizerError, bench, spec

    deck = tmp_path / "latin1.sp"
    deck.write_bytes("* r\u00e9sistance bench\n.end\n".encode("latin-1"))
    corner = spec.corner(spec.load(ROOT / "signoff/tia.limits.toml"), "tt")
    with pytest.raises(NipsizerError, match=rf"^{deck}: not UTF-8"):
        bench.simulate(deck, corner, tmp_path / "run", "tia", {}, {}, ["x"])
    assert not (tmp_path / "run").exists()
