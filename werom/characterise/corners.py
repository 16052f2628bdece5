"""Process corners of the driver-cell libraries."""

from dataclasses import dataclass

from werom.errors import WeromError


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    kit_liberty: str
    process: float = 1.0

    @property
    def library(self):
        return f"werom_sg13g2_{self.name}"


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("typ", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C.lib"),
        Corner("slow", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C.lib"),
        Corner("fast", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    )
}


def corner(name):
    if name not in CORNERS:
        raise WeromError(f"unknown corner {name!r}; werom knows {', '.join(CORNERS)}")
    return CORNERS[name]
