import os
import tempfile
from contextlib import contextmanager
from pathlib import Path


class InputError(Exception):
    """A bad input, reported as one line that names the file, the key and what was expected."""

    def __init__(self, file, key, expected):
        self.file = str(file)
        self.key = key
        self.expected = expected
        super().__init__(f"{self.file}: {key}: {expected}")


@contextmanager
def staged_outputs():
    """Collects outputs under temporary names and renames them all only when the block succeeds."""
    staged = []

    def write(path, text):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        staged.append((temporary, path))
        return path

    try:
        yield write
    except BaseException:
        for temporary, _ in staged:
            Path(temporary).unlink(missing_ok=True)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)
