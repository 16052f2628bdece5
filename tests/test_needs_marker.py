"""The needs marker of tests/conftest.py, in a pytest session of its own."""

import os
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

CONFTEST = Path(__file__).with_name("conftest.py")

TESTS = textwrap.dedent("""
    from pathlib import Path

    import pytest


    @pytest.mark.needs("ngspice")
    def test_simulates():
        pass


    @pytest.mark.needs("sh", Path("{kit}"))
    def test_reads_the_kit():
        pass


    @pytest.mark.needs("sh")
    def test_with_the_shell():
        pass
""")


def path_without(program):
    folders = os.environ.get("PATH", "").split(os.pathsep)
    return os.pathsep.join(folder for folder in folders if not (Path(folder) / program).exists())


def session(tmp_path, ci):
    shutil.copy(CONFTEST, tmp_path / "conftest.py")
    (tmp_path / "test_tools.py").write_text(TESTS.format(kit=tmp_path / "nokit" / "models.lib"))
    environment = dict(os.environ, PATH=path_without("ngspice"))
    environment.pop("CI", None)
    if ci is not None:
        environment["CI"] = ci
    assert shutil.which("ngspice", path=environment["PATH"]) is None
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider", "test_tools.py"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("ci", ["", None])
def test_missing_tool_skips_without_ci(tmp_path, ci):
    result = session(tmp_path, ci)
    assert result.returncode == 0, result.stdout
    assert "SKIPPED [1] test_tools.py:7: test_simulates needs ngspice on PATH" in result.stdout
    assert f"SKIPPED [1] test_tools.py:12: test_reads_the_kit needs {tmp_path / 'nokit' / 'models.lib'}" in result.stdout
    assert "1 passed, 2 skipped" in result.stdout


def test_missing_tool_fails_in_ci(tmp_path):
    result = session(tmp_path, "true")
    assert result.returncode == 1
    assert re.search(r" test_simulates _+\nCI is set and the test needs ngspice on PATH\n", result.stdout)
    kit = re.escape(str(tmp_path / "nokit" / "models.lib"))
    assert re.search(rf" test_reads_the_kit _+\nCI is set and the test needs {kit}\n", result.stdout)
    assert "2 failed, 1 passed" in result.stdout
    assert "SKIPPED" not in result.stdout
