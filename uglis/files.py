import json
import os
from pathlib import Path


class InputError(ValueError):
    """A file or setting that a command reads is missing or damaged; the message names it first."""


class DamagedJSON(json.JSONDecodeError, InputError):
    """A JSON file cut short or garbled, named in the message."""


def read_json(path, what):
    """A JSON file that a command needs; a missing one raises FileNotFoundError and a damaged one DamagedJSON, each naming it."""
    path = Path(path)
    try:
        text = path.read_bytes()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: no {what}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise DamagedJSON(f"{path}: damaged {what}, {error.msg}", error.doc, error.pos) from None
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: damaged {what}, not text ({error.reason} at byte {error.start})") from None


def temporary_name(path):
    return path.with_name(f".{path.name}.{os.getpid()}.tmp")


def write_all(contents):
    """Write every file of {path: text or bytes} or none of them: each goes to a temporary name, and the renames
    follow once all are written; a path given None is removed with them."""
    written = []
    removed = [Path(path) for path, content in contents.items() if content is None]
    try:
        for path, content in contents.items():
            if content is None:
                continue
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = temporary_name(path)
            written.append((temporary, path))
            if isinstance(content, bytes):
                temporary.write_bytes(content)
            else:
                temporary.write_text(content)
    except BaseException:
        for temporary, _ in written:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, path in written:
        temporary.replace(path)
    for path in removed:
        path.unlink(missing_ok=True)
    return [path for _, path in written]
