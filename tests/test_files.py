import os
import subprocess
import sys

import pytest

from conftest import ROOT
from nipsizer import files


def listing(folder):
    return sorted(path.name for path in folder.iterdir())


def test_write_text_replaces_and_leaves_nothing_else(tmp_path):
    target = tmp_path / "cell.spice"
    target.write_text("old\n")
    target.chmod(0o640)
    files.write_text(target, "new\n")
    assert target.read_text() == "new\n"
    assert target.stat().st_mode & 0o777 == 0o640
    assert listing(tmp_path) == ["cell.spice"]


def test_new_file_follows_the_umask(tmp_path):
    mask = os.umask(0o022)
    try:
        files.write_text(tmp_path / "cell.spice", "new\n")
    finally:
        os.umask(mask)
    assert (tmp_path / "cell.spice").stat().st_mode & 0o777 == 0o644


def test_both_files_are_replaced(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("old a\n")
    files.replace_together({first: "new a\n", second: "new b\n"})
    assert (first.read_text(), second.read_text()) == ("new a\n", "new b\n")
    assert listing(tmp_path) == ["a.spice", "b.spice"]


def test_missing_second_folder_keeps_the_first(tmp_path):
    first = tmp_path / "a.spice"
    first.write_text("old a\n")
    missing = tmp_path / "missing/b.spice"
    with pytest.raises(FileNotFoundError) as raised:
        files.replace_together({first: "new a\n", missing: "new b\n"})
    assert raised.value.filename == str(missing)
    assert first.read_text() == "old a\n"
    assert listing(tmp_path) == ["a.spice"]


def test_folder_as_second_target_keeps_the_first(tmp_path):
    first, folder = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("old a\n")
    folder.mkdir()
    with pytest.raises(IsADirectoryError) as raised:
        files.replace_together({first: "new a\n", folder: "new b\n"})
    assert raised.value.filename == str(folder)
    assert first.read_text() == "old a\n"
    assert listing(tmp_path) == ["a.spice", "b.spice"]


@pytest.mark.parametrize("second_exists", [True, False])
def test_failed_second_rename_puts_the_first_back(tmp_path, monkeypatch, second_exists):
    first, second, third = tmp_path / "a.spice", tmp_path / "b.spice", tmp_path / "c.spice"
    first.write_text("old a\n")
    if second_exists:
        second.write_text("old b\n")
    rename = os.replace

    def failing(source, target):
        if os.fspath(target) == str(third):
            raise OSError(5, "Input/output error")
        rename(source, target)

    monkeypatch.setattr(files.os, "replace", failing)
    with pytest.raises(OSError) as raised:
        files.replace_together({first: "new a\n", second: "new b\n", third: "new c\n"})
    assert raised.value.filename == str(third)
    assert first.read_text() == "old a\n"
    assert listing(tmp_path) == (["a.spice", "b.spice"] if second_exists else ["a.spice"])
    if second_exists:
        assert second.read_text() == "old b\n"


def test_file_size_limit_keeps_both_targets(tmp_path):
    small, large = tmp_path / "a.spice", tmp_path / "b.spice"
    small.write_text("old a\n")
    large.write_text("old b\n")
    script = ("import sys; from nipsizer import files; "
              "files.replace_together({sys.argv[1]: 'new a\\n', sys.argv[2]: 'x' * 4096})")

    # python ignores SIGXFSZ, so the oversized write raises EFBIG
    command = ["bash", "-c", 'ulimit -f 1; exec "$@"', "bash", sys.executable, "-c", script, str(small), str(large)]
    done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "File too large" in done.stderr
    assert (small.read_text(), large.read_text()) == ("old a\n", "old b\n")
    assert listing(tmp_path) == ["a.spice", "b.spice"]

def test_bytes_are_written_as_given(tmp_path):
    target = tmp_path / "cell.gds"
    files.write_bytes(target, b"\x00\x06\x00\x02\x02\x58\r\n")
    assert target.read_bytes() == b"\x00\x06\x00\x02\x02\x58\r\n"
    assert listing(tmp_path) == ["cell.gds"]


def test_link_stays_a_link(tmp_path):
    real = tmp_path / "real.txt"
    real.write_text("old\n")
    link = tmp_path / "link.txt"
    link.symlink_to(real)
    files.write_text(link, "new\n")
    assert link.is_symlink()
    assert real.read_text() == "new\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["link.txt", "real.txt"]


def test_backup_without_hard_links(tmp_path, monkeypatch):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("old a\n")
    rename = os.replace

    def no_link(source, target):
        raise PermissionError(1, "Operation not permitted", str(source))

    def failing(source, target):
        if os.fspath(target) == str(second):
            raise OSError(5, "Input/output error")
        rename(source, target)

    monkeypatch.setattr(files.os, "link", no_link)
    monkeypatch.setattr(files.os, "replace", failing)
    with pytest.raises(OSError):
        files.replace_together({first: "new a\n", second: "new b\n"})
    assert first.read_text() == "old a\n"
    assert listing(tmp_path) == ["a.spice"]


def test_two_files_without_hard_links(tmp_path, monkeypatch):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text("old a\n")

    def no_link(source, target):
        raise PermissionError(1, "Operation not permitted", str(source))

    monkeypatch.setattr(files.os, "link", no_link)
    files.replace_together({first: "new a\n", second: "new b\n"})
    assert (first.read_text(), second.read_text()) == ("new a\n", "new b\n")
    assert listing(tmp_path) == ["a.spice", "b.spice"]
