import hashlib
import json
import sys
from pathlib import Path

from uglis import files


class Cache:
    """Measured numbers only, keyed by the deck hash and the measurement."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, deck_key, kind, points, settings):
        text = json.dumps([deck_key, kind, points, settings], sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key, count=None):
        """The results of a job, one a point, or None where the job must be measured; a damaged entry is named and
        never read as a value."""
        path = self.path(key)
        try:
            text = path.read_bytes()
        except FileNotFoundError:
            return None
        try:
            value = json.loads(text)
        except ValueError as error:
            return self.damaged(path, error)
        if not isinstance(value, list) or not all(isinstance(result, dict) for result in value):
            return self.damaged(path, "not a list of results")
        if count is not None and len(value) != count:
            return self.damaged(path, f"{len(value)} results for {count} points")
        return value

    def damaged(self, path, problem):
        print(f"uglis: cache entry {path} is damaged ({problem}), measured again", file=sys.stderr, flush=True)
        return None

    def put(self, key, value):
        files.write_all({self.path(key): json.dumps(value)})
