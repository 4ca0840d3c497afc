"""One bench at one corner through signoff sim, for the scripts that write the design documents."""

import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def sim(config, bench, corner, schematic=False, check=True, out=None):
    """Runs the bench and returns signoff's result and the folder of the run. Runs at the same
    time need an out folder each."""
    command = ["signoff", "sim", config, bench, "--corner", corner] + (["--schematic"] if schematic else [])
    name = os.path.splitext(os.path.basename(config))[0]
    folder = out or os.path.join("build", "signoff", f"{name}.sim.{bench}")
    if out:
        command += ["-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=check)
    return result, os.path.join(ROOT, folder, "spec", bench, corner)
