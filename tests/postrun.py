# ---------------------------------------------------------------------------
# postrun.py   runs a bench post script on a prepared run folder
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(script, folder):
    """Runs benches/SCRIPT with SIGNOFF_DIR set to folder, or unset for None."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
