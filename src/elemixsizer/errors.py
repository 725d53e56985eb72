import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


UMASK = os.umask(0o022)
os.umask(UMASK)


class InputError(Exception):
    """A bad input, reported as one line that names the file, the key and what was expected."""

    def __init__(self, file, key, expected):
        self.file = str(file)
        self.key = key
        self.expected = expected
        super().__init__(f"{self.file}: {key}: {expected}")


@contextmanager
def staged_outputs():
    """Writes outputs under temporary names and puts them in place only when the block succeeds."""
    staged = []

    def write(path, text):
        path = Path(path)
        if path.exists() and not path.is_file():
            raise InputError(path, "(file)", "a path that a file can be written to, not a folder")
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
        except OSError as error:
            raise InputError(path, "(file)", f"a writable folder ({error.strerror})") from None
        staged.append((Path(temporary), path))
        # mkstemp gives 0600, where a view must read like any other file
        os.fchmod(handle, 0o666 & ~UMASK)
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        return path

    try:
        yield write
        swap_in(staged)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)


def swap_in(staged):
    # The old files are kept aside until every new one is in place, so a failed rename puts them all back.
    done = []
    try:
        for temporary, path in staged:
            backup = None
            if path.exists():
                backup = temporary.with_suffix(".old")
                os.replace(path, backup)
            done.append((path, backup))
            os.replace(temporary, path)
    except OSError as error:
        for path, backup in reversed(done):
            if backup is None:
                path.unlink(missing_ok=True)
            else:
                os.replace(backup, path)
        raise InputError(path, "(file)", f"a file that can be replaced ({error.strerror})") from None
    for _, backup in done:
        if backup is not None:
            backup.unlink()
