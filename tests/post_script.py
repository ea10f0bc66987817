import os
import subprocess
import sys


def run(script, folder):
    """A bench's post script, run as the sign-off command runs it, in SIGNOFF_DIR."""
    return subprocess.run([sys.executable, str(script)], capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(text):
    """The `name = number` lines that a post script prints."""
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}
