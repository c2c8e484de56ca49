from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt", 1.80, 25.0),
        Corner("ss_100C_1v60", "ss", 1.60, 100.0),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0),
        Corner("tt_025C_1v50", "tt", 1.50, 25.0),
        Corner("tt_025C_1v20", "tt", 1.20, 25.0),
    )
}

HD_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
STAGE_CORNERS = ("tt_025C_1v80", "tt_025C_1v50", "tt_025C_1v20")


class CornerError(Exception):
    pass


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
