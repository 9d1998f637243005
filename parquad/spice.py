"""Batch ngspice runs for the sizing and the probes, one thread each."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kits

VALUE = re.compile(r"^\s*([A-Za-z_@][\w.()\[\]@#:]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"could not find a valid modelname|unable to open", re.I)


class SpiceError(RuntimeError):
    pass


def run(kit, deck, folder=None, minutes=10):
    """Run a deck and return {name: [values]} of its 'name = value' lines. Any error raises SpiceError."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix="parquad-") as scratch:
        place = Path(folder or scratch)
        place.mkdir(parents=True, exist_ok=True)
        (place / ".spiceinit").write_text("\n".join(["set num_threads=1", *kits.startup_lines(kit)]) + "\n")
        (place / "deck.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(place))
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=environment, capture_output=True,
                                  text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice did not finish within {minutes} minutes") from None
        text = done.stdout + done.stderr
        (place / "deck.log").write_text(text)
        bad = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if done.returncode != 0 or bad:
            raise SpiceError(f"ngspice failed (exit {done.returncode}): {'; '.join(bad[:3]) or text[-300:]}")
        found = {}
        for line in text.splitlines():
            match = VALUE.match(line)
            if match:
                found.setdefault(match[1].lower(), []).append(float(match[2]))
        return found


def last(values, name):
    if name not in values:
        raise SpiceError(f"ngspice printed no value for {name}")
    return values[name][-1]
