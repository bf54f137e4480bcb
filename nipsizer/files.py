import contextlib
import errno
import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Replace one file whole, or leave it as it was."""
    replace_together({path: text})


def replace_together(contents):
    """Replace every file of {path: text} whole, or leave every one of them as it was."""
    targets = [Path(path) for path in contents]
    for path in targets:
        if path.is_dir():
            raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR), str(path))

    temporaries, backups, replaced = {}, {}, []
    try:
        for path, text in zip(targets, contents.values()):
            temporaries[path] = _temporary(path)
            try:
                with open(temporaries[path], "w") as stream:
                    stream.write(text)
                    stream.flush()
                    os.fsync(stream.fileno())
            except OSError as error:
                raise _naming(error, path) from error

        # a hard link keeps each old file, so that a failed rename can put it back
        for path in targets:
            if path.exists():
                backups[path] = _temporary(path, ".old")
                try:
                    os.unlink(backups[path])
                    os.link(path, backups[path])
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


@contextlib.contextmanager
def replacing(path):
    """A temporary path beside the target for a writer that takes a file name, renamed into place on success."""
    path = Path(path)
    if path.is_dir():
        raise IsADirectoryError(errno.EISDIR, os.strerror(errno.EISDIR), str(path))
    temporary = _temporary(path)
    try:
        yield temporary
        try:
            descriptor = os.open(temporary, os.O_RDONLY)
            try:
                os.fsync(descriptor)
            finally:
                os.close(descriptor)
            os.replace(temporary, path)
        except OSError as error:
            raise _naming(error, path) from error
    finally:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(temporary)


def _temporary(path, suffix=None):
    """An empty hidden file in the target's folder, with the target's suffix so that writers keep its format."""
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
