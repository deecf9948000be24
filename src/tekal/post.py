# Bench post scripts

import os
import sys

from tekal.errors import TekalError


def main(figures, argv=None):
    """Print the figures that figures(folder) reads from a run folder, given or in SIGNOFF_DIR; 2 on a failure."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: give the run folder, or set SIGNOFF_DIR")
        return 2
    try:
        found = figures(folder)
    except TekalError as error:
        print(f"Error: {error}")
        return 2
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
