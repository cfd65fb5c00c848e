# ---------------------------------------------------------------------------
# post.py   run folder and error exit of the bench post scripts
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from measure.figures import smallest
from measure.ngspice import MeasureError


def run_folder():
    """The run folder that the sign-off tool names in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run folder to read")
    return Path(folder)


def run(name, main):
    """Runs a post script's main, turning a measurement error into exit 1."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def print_margins(margins):
    """Prints each loop's phase margin and the worst of them as pm_deg."""
    for name, value in margins.items():
        print(f"{name} = {value:.2f}")
    _, worst = smallest(margins)
    print(f"pm_deg = {worst:.2f}")
