"""Thin runner for OpenSTA: one run folder, exit code, log and timeout checked."""

import re
import shutil
import subprocess
from pathlib import Path

from werom.errors import SimulationError

EXECUTABLE = "sta"
TIMEOUT_S = 600

PLACEHOLDER = re.compile(r"@([A-Z_]+)@")
PROBLEM_LINE = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)


def tcl_word(text):
    """text as one braced Tcl word."""
    text = str(text)
    if re.search(r"[{}\\\n]", text):
        raise SimulationError(f"{text!r} cannot be passed to OpenSTA as one word")
    return "{" + text + "}"


def tcl_list(items):
    return "{" + " ".join(tcl_word(item) for item in items) + "}"


def fill(template, values):
    """The template with every @NAME@ replaced; a name left over or never used is an error."""
    names = set(PLACEHOLDER.findall(template))
    if names != set(values):
        missing = sorted(names - set(values))
        unused = sorted(set(values) - names)
        raise SimulationError(f"the Tcl template and its values differ (no value for {missing}, not in the template {unused})")
    return PLACEHOLDER.sub(lambda match: values[match[1]], template)


def problem_lines(log_text):
    return [line.strip() for line in log_text.splitlines() if PROBLEM_LINE.match(line)]


def run(script_text, folder, name="run", timeout=TIMEOUT_S):
    """Run a Tcl script in folder; returns the log text."""
    if shutil.which(EXECUTABLE) is None:
        raise SimulationError(f"{EXECUTABLE} is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(script_text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(
            [EXECUTABLE, "-no_init", "-no_splash", "-exit", script.name],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{script}: sta did not finish in {timeout} s") from None
    text = done.stdout or ""
    log.write_text(text)
    if done.returncode != 0:
        tail = text.strip().splitlines()[-5:]
        raise SimulationError(f"{script}: sta exited {done.returncode}: " + " | ".join(tail))
    return text
