import json
from pathlib import Path

from uglis import files


def record_text(record):
    return json.dumps(record, indent=1) + "\n"


def write_record(record, path):
    """Write a JSON record whole or not at all."""
    files.write_all({path: record_text(record)})
    return Path(path)
