import subprocess
import tempfile
from pathlib import Path


def run(text, name="bench.sp"):
    """The log of ngspice in batch mode on one deck, in a folder of its own."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / name
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr
