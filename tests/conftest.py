"""The needs marker for tests that run a tool or read files of the kit."""

import os
import shutil
from pathlib import Path

import pytest


def pytest_configure(config):
    config.addinivalue_line(
        "markers",
        "needs(*what): programs (str) and kit files (Path) the test runs or reads; "
        "skipped without them on a desk, failed in CI",
    )


def missing(what):
    """Programs of what that are not on PATH and files of what that do not exist."""
    absent = []
    for thing in what:
        if isinstance(thing, Path):
            if not thing.exists():
                absent.append(str(thing))
        elif shutil.which(thing) is None:
            absent.append(f"{thing} on PATH")
    return absent


def _absent(item):
    return [thing for marker in item.iter_markers("needs") for thing in missing(marker.args)]


# A skip in CI would let a broken install pass, so with CI set the test fails instead.
# The skip goes on as a mark, so that the summary of -rs names the test and not this file.
def pytest_collection_modifyitems(config, items):
    if os.environ.get("CI"):
        return
    for item in items:
        absent = _absent(item)
        if absent:
            item.add_marker(pytest.mark.skip(reason=f"{item.name} needs " + ", ".join(absent)))


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_call(item):
    absent = _absent(item)
    if absent and os.environ.get("CI"):
        pytest.fail("CI is set and the test needs " + ", ".join(absent), pytrace=False)
