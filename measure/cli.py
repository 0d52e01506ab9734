"""Command line shared by the measurements"""

import os
import pathlib
import sys


class MeasureError(Exception):
    """A trace that gives no figure."""


def trace_path(given, default):
    """The file to read. Relative names and the default are files in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    name = given or default
    if name is None:
        raise MeasureError("no trace given")
    if pathlib.Path(name).is_absolute():
        return str(name)
    if folder:
        return os.path.join(folder, name)
    if given is None:
        raise MeasureError(f"no trace given and SIGNOFF_DIR is not set, so {default} cannot be found")
    return str(name)


def run(tool, compute, number="{:.6g}"):
    """Print each figure that compute() returns as NAME = VALUE, or the error and status 1."""
    try:
        values = compute()
    except MeasureError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {number.format(value)}")
    return 0
