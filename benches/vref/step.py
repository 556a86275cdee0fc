#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step.py: small step of the buffer for the phase margin check
# ----------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))

# signoff runs this file as a script, so this folder is not on the path
sys.path.insert(0, HERE)

from temp_restored import RestoreError, simulate
from daptile.loopgain import STEP_LOG

DECK = os.path.join(HERE, "step.sp")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not os.path.exists(os.path.join(folder, "loop.spice")):
        print("error: the loop bench has not written its netlist in "
              f"{folder}", file=sys.stderr)
        return 1
    try:
        simulate(folder, DECK, STEP_LOG)
    except (OSError, RestoreError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
