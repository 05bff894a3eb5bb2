# ----------------------------------------------------------------------------
# run_folder.py    input file of a measurement, from its run folder
# ----------------------------------------------------------------------------

import os

import numpy as np


class NoFolder(Exception):
    pass


class BadRecord(Exception):
    pass


def record_path(option, name):
    """The file given on the command line, else NAME in $SIGNOFF_DIR."""
    if option is not None:
        return option
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoFolder("no --file and no SIGNOFF_DIR")
    return os.path.join(folder, name)


def supply(option):
    """The supply given on the command line, else $SIGNOFF_VDD."""
    if option is not None:
        return option
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise NoFolder("no --vdd and no usable SIGNOFF_VDD") from None


def read_columns(path, required, kind):
    """Header and rows of a wrdata file, every field a number."""
    if not os.path.isfile(path):
        raise BadRecord(f"no {kind} file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise BadRecord(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise BadRecord(f"{path}:{number}: not a number: {line.strip()}") from None
    for name in required:
        if name not in header:
            raise BadRecord(f"{path}: column {name} missing")
    return header, np.array(rows)
