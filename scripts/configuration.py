"""A sign-off configuration read with its included files, as one table.

An included file adds to the file that includes it: tables merge key by key, and lists of tables
(corners, benches, rows) follow one another in the order of the includes, then the file's own.
A key given twice with different values is an error, since no file may override another.
"""

import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def merge(into, other, where=""):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, f"{where}{key}.")
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif into[key] != value:
            raise ValueError(f"{where}{key} is given twice, as {into[key]!r} and {value!r}")
    return into


def load(path):
    """The configuration at path (relative to the project's root), with every file it includes."""
    own = tomllib.loads((ROOT / path).read_text())
    includes = own.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    whole = {}
    for include in includes:
        merge(whole, load(include))
    return merge(whole, own)
