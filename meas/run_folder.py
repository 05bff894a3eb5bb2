# ----------------------------------------------------------------------------
# run_folder.py    input file of a measurement, from its run folder
# ----------------------------------------------------------------------------

import os


class NoFolder(Exception):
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
