# ============================================================================
# ngspice_figures.py     Check decks in batch mode, and their figures
# ============================================================================
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures(deck):
    """Run DECK (relative to the project) and return its 'name = value' lines."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", done.stdout)}
