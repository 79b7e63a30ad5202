"""Spur, current match and phase error from the pump bench's files."""

import os
import sys

from kahti import spur

if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading pump bench files in {folder}", file=sys.stderr)
    spur.report(folder)
