import pytest

from werom.errors import SimulationError
from werom.tools import ngspice

SOLVED = """Warning: singular matrix:  check node xr1_2.net3

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""


def test_a_singular_point_that_stepping_solves_is_no_failure():
    ngspice.check_log(SOLVED, 0, "run.log")
    ngspice.check_log(SOLVED.replace("Dynamic gmin stepping completed", "Source stepping completed"), 0, "run.log")


@pytest.mark.parametrize("log", [
    SOLVED.replace("Note: Dynamic gmin stepping completed\n", "Note: Dynamic gmin stepping failed\n"),
    SOLVED.replace("Note: Dynamic gmin stepping completed\n", "\n\n\n\n\nNote: Dynamic gmin stepping completed\n"),
    "Warning: singular matrix:  check node x1.net3\n",
])
def test_a_singular_point_left_unsolved_fails(log):
    with pytest.raises(SimulationError, match="singular matrix"):
        ngspice.check_log(log, 0, "run.log")
