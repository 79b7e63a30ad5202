#!/usr/bin/env python3
"""VCO band edges"""

import os
import subprocess
import sys
from pathlib import Path

from kahti.spice import FAILED

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "vco.sp"
# the window's ends and its middle, which hold each band's lowest, highest and mid-window frequency
CURVE_LEVELS = "foreach index 0 1 2 3 4 5 6"
EDGE_LEVELS = "foreach index 0 3 6"


def log(message):
    print(f"vco_edges: {message}", flush=True)


def deck(header, netlist, vdd):
    """The vco bench's deck at the edge levels, with signoff's header and netlist."""
    text = DECK.read_text()
    if text.count(CURVE_LEVELS) != 1:
        raise SystemExit(f"vco_edges: {DECK} has no single '{CURVE_LEVELS}' line")
    title, _, body = text.partition("\n")
    body = body.replace(CURVE_LEVELS, EDGE_LEVELS).replace("$ROOT", str(ROOT)).replace("{vdd}", f"{vdd}")
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    return "\n".join([title, *includes, body])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        sys.exit(f"vco_edges: {missing} is not set; run the bench through signoff")

    # run every band at the edge levels
    path = folder / "vco_edges.sp"
    path.write_text(deck(header, netlist, vdd))
    log(f"running {path.name}: 8 bands at 3 tuning voltages")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "vco_edges.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        sys.exit(f"vco_edges: ngspice failed; see {folder / 'vco_edges.log'}")

    # figures from the post script
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "vco_post.py")], cwd=ROOT)
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
