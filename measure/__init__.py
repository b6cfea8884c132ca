import math
import os
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    pass


# COMMAND LINE
def locate(path):
    path = Path(path)
    root = os.environ.get("SIGNOFF_DIR")
    if root and not path.is_absolute():
        return Path(root) / path
    return path


def format_figure(name, value):
    if math.isnan(value):
        return f"{name} = nan"
    return f"{name} = {value:.6g}"


def run(main, program, argv=None):
    """Run one command, turning a MeasureError into a message and exit status 1."""
    try:
        lines = main(argv)
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1

    # Print only after every figure is known, so a failed run prints none.
    for line in lines:
        print(line)
    return 0
