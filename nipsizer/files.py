import contextlib
import errno
import os
import shutil
import tempfile
from pathlib import Path

from nipsizer import NipsizerError


def read_text(path):
    """The text of a UTF-8 file; other bytes are refused, naming the file."""
    try:
        return Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise NipsizerError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None


def write_text(path, text):
    """Replace one file whole, or leave it as it was."""
    replace_together({path: text})


def write_bytes(path, data):
    replace_together({path: data})


def check_target(path):
    """Refuses a file that cannot be replaced: a folder, or a file whose folder is missing or takes no new file."""
    target = Path(os.path.realpath(path))
    if target.is_dir():
        raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR), str(path))
    try:
        os.unlink(_temporary(target))
    except OSError as error:
        raise _naming(error, path) from None


def replace_together(contents):
    """Replace every file of {path: text or bytes} whole, or leave every one of them as it was."""
    # a link stays a link, and its target file is replaced
    targets = [Path(os.path.realpath(path)) for path in contents]
    for path in targets:
        if path.is_dir():
            raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR), str(path))

    temporaries, backups, replaced = {}, {}, []
    try:
        for path, text in zip(targets, contents.values()):
            temporaries[path] = _temporary(path)
            try:
                with open(temporaries[path], "wb" if isinstance(text, bytes) else "w") as stream:
                    stream.write(text)
                    stream.flush()
                    os.fsync(stream.fileno())
            except OSError as error:
                raise _naming(error, path) from error

        # a hard link keeps each old file, so that a failed rename can put it back; the last
        # rename needs none, because nothing follows it
        for path in targets[:-1]:
            if path.exists():
                backups[path] = _temporary(path, ".old")
                try:
                    os.unlink(backups[path])
                    try:
                        os.link(path, backups[path])
                    except OSError:
                        # some filesystems have no hard links
                        shutil.copy2(path, backups[path])
                except OSError as error:
                    raise _naming(error, path) from error

        try:
            for path in targets:
                os.replace(temporaries[path], path)
                replaced.append(path)
        except OSError as error:
            for done in reversed(replaced):
                if done in backups:
                    os.replace(backups.pop(done), done)
                else:
                    os.unlink(done)
            raise _naming(error, path) from error
    finally:
        for leftover in [*temporaries.values(), *backups.values()]:
            with contextlib.suppress(FileNotFoundError):
                os.unlink(leftover)


def _temporary(path, suffix=None):
    """An empty hidden file in the target's folder, which can be renamed over it."""
    try:
        descriptor, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.stem}.",
                                            suffix=path.suffix if suffix is None else suffix)
    except OSError as error:
        raise _naming(error, path) from error
    os.close(descriptor)
    os.chmod(name, _mode(path))
    return Path(name)


def _mode(path):
    try:
        return path.stat().st_mode & 0o7777
    except FileNotFoundError:
        mask = os.umask(0)
        os.umask(mask)
        return 0o666 & ~mask


def _naming(error, path):
    """The same error, naming the target rather than its temporary."""
    return OSError(error.errno, error.strerror or str(error), str(path))
