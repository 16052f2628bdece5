"""Thin runner for Yosys: one run folder, exit code and log checked."""

import shutil
import subprocess
from pathlib import Path

from werom.errors import SimulationError

TIMEOUT_S = 300


def run(script_text, folder, name="run"):
    """Run a Yosys script in folder; returns the log text."""
    if shutil.which("yosys") is None:
        raise SimulationError("yosys is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.ys"
    script.write_text(script_text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(
            ["yosys", "-q", "-l", str(log), "-s", str(script)],
            cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
            env={**_environment(), "TMPDIR": "/tmp"},
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{script}: yosys did not finish in {TIMEOUT_S} s") from None
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        tail = (done.stderr or text).strip().splitlines()[-5:]
        raise SimulationError(f"{script}: yosys exited {done.returncode}: " + " | ".join(tail))
    return text


def _environment():
    import os

    return dict(os.environ)
