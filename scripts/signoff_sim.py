"""One bench at one corner through signoff sim, for the scripts that write the design documents."""

import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def sim(config, bench, corner, schematic=False, check=True):
    """Runs the bench and returns signoff's result and the folder of the run."""
    command = ["signoff", "sim", config, bench, "--corner", corner] + (["--schematic"] if schematic else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=check)
    name = os.path.splitext(os.path.basename(config))[0]
    return result, os.path.join(ROOT, "build", "signoff", f"{name}.sim.{bench}", "spec", bench, corner)
