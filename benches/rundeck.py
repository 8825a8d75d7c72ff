"""Run a block deck outside signoff."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402


def compose(deck, corner):
    """The deck with the corner's kit header and every block netlist after its title line."""
    lines = Path(deck).read_text().split("\n")
    if not lines[0].startswith("*"):
        raise ValueError(f"{deck}: the first line must be a title")
    return "\n".join([lines[0], spice.header(corner).rstrip(), spice.cells_include(ROOT).rstrip()] + lines[1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a block deck at one corner, then its post script")
    parser.add_argument("deck", help="benches/NAME.sp")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS) + sorted(spice.CROSSED))
    parser.add_argument("--post", help="script that reads the run folder, for example benches/NAME_post.py")
    options = parser.parse_args(argv)

    name = Path(options.deck).stem
    folder = ROOT / "build" / "decks" / name / options.corner
    print(f"{name} at {options.corner} in {folder}", flush=True)
    try:
        log = spice.run(compose(options.deck, options.corner), folder, name)
    except RuntimeError as error:
        print(f"{name}: simulation failed: {error}", flush=True)
        return 2
    for line in log.splitlines():
        if " = " in line and not line.lstrip().startswith(("Doing", "Reference")):
            print(line.strip(), flush=True)

    # Run the post script where signoff would
    if options.post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=options.corner,
                           SIGNOFF_VDD=str(spice.vdd(options.corner)))
        return subprocess.run([sys.executable, options.post], cwd=ROOT, env=environment).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
