"""Errors that werom reports and exits on."""


class WeromError(Exception):
    """An error with its cause; the command prints it and exits 1."""


class LineError(WeromError):
    """An input file that cannot be read, with file name and line number."""

    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line


class SpefError(LineError):
    """A SPEF file that cannot be read."""


class BreakdownError(WeromError):
    """The Lanczos process stopped before the order asked for."""


class UpdateError(WeromError):
    """The partial Pade update could not place the poles and zeros asked for."""


class SimulationError(WeromError):
    """An ngspice, OpenSTA or Yosys run that failed or left no usable result."""
