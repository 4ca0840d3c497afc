"""Generates doc/sequencer_layout.png from the routed control top.

Run as: $PYTHON_EXE scripts/render_sequencer.py build/flow/.../6_final.gds doc/sequencer_layout.png
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from render_core import picture  # noqa: E402

# diffusion, poly, li1 and met1 to met5
SHOWN = [(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)]


def main():
    if len(sys.argv) < 2 or not os.path.isfile(sys.argv[1]):
        sys.exit("render_sequencer: give the routed GDS as the first argument")
    target = sys.argv[2] if len(sys.argv) > 2 else "doc/sequencer_layout.png"
    picture(sys.argv[1], target, SHOWN, 700, 700)


if __name__ == "__main__":
    main()
