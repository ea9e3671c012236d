import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from parload import kitfiles

ROOT = Path(__file__).resolve().parents[2]
CONFIG_DIR = ROOT / "config"


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple[int, int]
    label: tuple[int, int]
    width_um: tuple[float, float]
    spacing_um: tuple[float, float]
    rsq_ohm: float
    source: str


def load_wire_config(path: Path | None = None) -> dict:
    path = path or CONFIG_DIR / "wire.toml"
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for section in ("grid", "fit", "layer"):
        if section not in config:
            raise ValueError(f"{path}: section [{section}] is missing")
    return config


def layer(config: dict, name: str) -> Layer:
    entry = next((entry for entry in config["layer"] if entry["name"] == name), None)
    if entry is None:
        known = ", ".join(entry["name"] for entry in config["layer"])
        raise ValueError(f"layer {name!r} is not in the wire configuration (known: {known})")

    lef = kitfiles.lef_layer(name)
    for key in ("WIDTH", "SPACING"):
        if key not in lef:
            raise kitfiles.KitFileError(f"technology LEF: LAYER {name} has no {key} entry")
    gds = kitfiles.magic_gds_layer(entry["magic_layer"])
    sheet = kitfiles.magic_resistance(entry["magic_type"])
    upper = float(entry["upper_um"])
    return Layer(
        name=name,
        gds=gds.drawing,
        label=gds.label,
        width_um=(lef["WIDTH"].value, upper),
        spacing_um=(lef["SPACING"].value, upper),
        rsq_ohm=sheet.value,
        source="; ".join([
            f"minimum width {lef['WIDTH'].cite()}",
            f"minimum spacing {lef['SPACING'].cite()}",
            f"GDS layers {gds.cite()}",
            f"sheet resistance {sheet.cite()}",
            f"upper bound: {entry['upper_reason']}",
        ]),
    )


def snap(value_um: float, grid_um: float) -> float:
    return round(round(value_um / grid_um) * grid_um, 6)


def log_grid(low_um: float, high_um: float, points: int, grid_um: float) -> list[float]:
    ratio = math.log(high_um / low_um)
    values = [snap(low_um * math.exp(ratio * index / (points - 1)), grid_um) for index in range(points)]
    if len(set(values)) != points:
        raise ValueError(f"grid {low_um}..{high_um} um in {points} points collapses on the {grid_um} um grid")
    return values


def midpoints(values: list[float], grid_um: float) -> list[float]:
    mids = [snap(math.sqrt(low * high), grid_um) for low, high in zip(values, values[1:])]
    for mid, low, high in zip(mids, values, values[1:]):
        if not low < mid < high:
            raise ValueError(f"log-midpoint {mid} um does not lie between {low} and {high} um")
    return mids


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_corner: str


@dataclass(frozen=True)
class CellConfig:
    cells: tuple[str, ...]
    driver_cells: tuple[str, ...]
    char_cells: tuple[str, ...]
    libraries: dict[str, str]
    corners: dict[str, Corner]
    lefs: dict[str, str] = field(default_factory=dict)
    cdls: dict[str, str] = field(default_factory=dict)

    def full_names(self, cells: tuple[str, ...] | None = None) -> list[str]:
        return [f"{library}__{cell}" for library in self.libraries for cell in (cells or self.cells)]

    def corner(self, name: str) -> Corner:
        if name not in self.corners:
            raise ValueError(f"corner {name!r} is not in the cell configuration (known: {', '.join(self.corners)})")
        return self.corners[name]

    def liberty_path(self, library: str, corner: str) -> Path:
        if library not in self.libraries:
            raise ValueError(f"library {library!r} is not in the cell configuration (known: {', '.join(self.libraries)})")
        text = self.libraries[library].replace("{kit_corner}", self.corner(corner).kit_corner)
        return Path(text.replace("$PDK_ROOT", str(kitfiles.pdk_root())))

    def _kit_file(self, library: str, entries: dict[str, str], key: str) -> Path:
        if library not in self.libraries:
            raise ValueError(f"library {library!r} is not in the cell configuration (known: {', '.join(self.libraries)})")
        if library not in entries:
            raise ValueError(f"library {library!r} has no {key} entry in the cell configuration")
        return Path(entries[library].replace("$PDK_ROOT", str(kitfiles.pdk_root())))

    def lef_path(self, library: str) -> Path:
        return self._kit_file(library, self.lefs, "lef")

    def cdl_path(self, library: str) -> Path:
        return self._kit_file(library, self.cdls, "cdl")


def split_cell(full_name: str) -> tuple[str, str]:
    library, separator, cell = full_name.partition("__")
    if not separator or not library or not cell:
        raise ValueError(f"cell name {full_name!r} is not LIBRARY__CELL")
    return library, cell


def load_cell_config(path: Path | None = None) -> CellConfig:
    path = path or CONFIG_DIR / "cells.toml"
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    for key in ("cells", "driver_cells", "library", "corner"):
        if key not in config:
            raise ValueError(f"{path}: {key} is missing")
    for key in ("driver_cells", "char_cells"):
        unknown = [cell for cell in config.get(key, []) if cell not in config["cells"]]
        if unknown:
            raise ValueError(f"{path}: {key} {', '.join(unknown)} are not in the cell set")
    corners = {}
    for entry in config["corner"]:
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), entry["kit_corner"])
        if corner.name in corners:
            raise ValueError(f"{path}: corner {corner.name} is given twice")
        corners[corner.name] = corner
    return CellConfig(
        cells=tuple(config["cells"]),
        driver_cells=tuple(config["driver_cells"]),
        char_cells=tuple(config.get("char_cells", [])),
        libraries={entry["name"]: entry["liberty"] for entry in config["library"]},
        corners=corners,
        lefs={entry["name"]: entry["lef"] for entry in config["library"] if "lef" in entry},
        cdls={entry["name"]: entry["cdl"] for entry in config["library"] if "cdl" in entry},
    )
