import tomllib
from dataclasses import dataclass
from pathlib import Path

from uglis.files import InputError

ROOT = Path(__file__).resolve().parent.parent


class ConfigError(InputError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def own_file(path):
    """One configuration file as it stands, without the files it includes."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"{path}: no configuration file") from None
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    except UnicodeDecodeError as error:
        raise ConfigError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    include = data.get("include")
    if include is not None and not (isinstance(include, str) and include):
        raise ConfigError(f"{path}: include {include!r} is not a file name")
    return data


def read_toml(path):
    data = own_file(path)
    include = data.get("include")
    if include:
        if not (ROOT / include).is_file():
            raise ConfigError(f"{path}: the included file {include} does not exist")
        inner = read_toml(ROOT / include)
        for key, value in inner.items():
            if isinstance(value, list) and isinstance(data.get(key), list):
                data[key] = value + data[key]
            else:
                data.setdefault(key, value)
    return data


def corner_entries(data, path):
    """The [[corner]] tables of a configuration, each with a name."""
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"{path}: corner is not a list of [[corner]] tables")
    for entry in entries:
        if not isinstance(entry.get("name"), str) or not entry["name"]:
            raise ConfigError(f"{path}: a [[corner]] without a name")
    return entries


def number(entry, key, path):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{path}: corner {entry['name']} {key} {value!r} is not a number")
    return float(value)


def project(path=ROOT / "signoff" / "uglis.toml"):
    data = read_toml(path)
    if "kit" not in data:
        raise ConfigError(f"{path}: no kit")
    if not isinstance(data["kit"], str):
        raise ConfigError(f"{path}: kit {data['kit']!r} is not a name")
    merged = {}
    for entry in corner_entries(data, path):
        merged.setdefault(entry["name"], {}).update(entry)
    corners = []
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise ConfigError(f"{path}: corner {name} has no {', '.join(missing)}")
        if not isinstance(entry["process"], str):
            raise ConfigError(f"{path}: corner {name} process {entry['process']!r} is not a name")
        corners.append(Corner(name, entry["process"], number(entry, "vdd", path), number(entry, "temp", path)))
    if not corners:
        raise ConfigError(f"{path}: no corner")
    library = data.get("library", {})
    cells = library.get("cells", []) if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(cell, str) and cell for cell in cells):
        raise ConfigError(f"{path}: library.cells is not a list of cell names")
    return data["kit"], corners, cells


def written(path=ROOT / "signoff" / "uglis.toml"):
    """Corners whose Liberty the project writes: those given a lib in the project's own file."""
    names = [entry["name"] for entry in corner_entries(own_file(path), path) if entry.get("lib")]
    spec = {item.name for item in project(path)[1]}
    unknown = [name for name in names if name not in spec]
    if unknown:
        raise ConfigError(f"{path}: corner {', '.join(unknown)} is not in the specification")
    return names


def corner(name, path=ROOT / "signoff" / "uglis.toml"):
    for item in project(path)[1]:
        if item.name == name:
            return item
    raise ConfigError(f"no corner {name} in {path}")


def constraint_goal(corner_name):
    return f"kit_median_error_{corner_name}_constraints_pct"


def constraint_goal_gaps(path, shipped):
    """Corners given a lib that the kit ships (shipped(name) is true) while the included lock bounds no constraint median there."""
    include = own_file(path).get("include")
    if not include:
        raise ConfigError(f"{path}: includes no locked limits file")
    locked = read_toml(ROOT / include)
    bounded = set()
    for goal in locked.get("goal", []):
        if "figure" not in goal:
            raise ConfigError(f"{include}: a goal without a figure")
        if "max" in goal:
            bounded.add(goal["figure"])
    return [name for name in written(path) if shipped(name) and constraint_goal(name) not in bounded]
