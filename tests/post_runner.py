"""Running a bench's post script on a made-up run folder"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run_post(script, folder, *arguments):
    """Run benches/SCRIPT on folder as signoff would; return the finished process and its figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    print(f"running {script} {' '.join(arguments)} on {folder}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures
