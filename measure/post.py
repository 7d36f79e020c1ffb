"""Running a bench's post script"""

import os
import sys
from pathlib import Path

from measure import MeasureError


def folder():
    """The run folder that signoff names in SIGNOFF_DIR."""
    value = os.environ.get("SIGNOFF_DIR")
    if not value or not Path(value).is_dir():
        raise MeasureError("SIGNOFF_DIR does not name a run folder")
    return Path(value)


def run(main, name):
    """Call main, and exit non-zero with the message of any MeasureError, so the run is void."""
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
