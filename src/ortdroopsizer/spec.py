"""Specification and corners."""

import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(ValueError):
    """A specification file that is missing or cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    cell: str | None
    samples: int | None
    statistic: str | None
    stretch: bool

    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass(frozen=True)
class Spec:
    conditions: dict
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"no corner {name!r}; valid corners: {', '.join(c.name for c in self.corners)}")

    def rows_of(self, cell):
        return tuple(row for row in self.rows if row.cell == cell)


def read_toml(path, error=SpecError, missing="no such file"):
    """Data of a TOML file, or the given error when it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {missing}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exception:
        raise error(f"{path}: {exception}") from exception


def load(path, kit_name, root="."):
    """Operating conditions, with the rows and corners of the kit's locked limits."""
    conditions = read_toml(path)
    limits_name = conditions.get("limits", {}).get(kit_name)
    if limits_name is None:
        raise SpecError(f"{path}: no limits file for kit {kit_name}")
    limits = read_toml(Path(root, limits_name))
    try:
        corners = tuple(
            Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), c.get("res", "typ"), c.get("cap", "typ"))
            for c in limits["corner"]
        )
        rows = tuple(
            Row(r["name"], r["figure"], r.get("min"), r.get("max"), r.get("cell"), r.get("samples"),
                r.get("statistic"), bool(r.get("stretch", False)))
            for r in limits["spec"]
        )
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{limits_name}: incomplete corner or row ({error})") from error
    if not corners:
        raise SpecError(f"{limits_name}: no corner")
    return Spec(conditions, corners, rows)
