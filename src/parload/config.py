import math
import numbers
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


# load limits

PATH_LAYERS = ("met1", "met2", "met3")
CUTS = {"met1": ("mcon",), "met2": ("mcon", "via"), "met3": ("mcon", "via", "via2")}
SHARES = ("load_tolerance", "period_repeat", "toggle_rail_share")
COUNTS = ("max_periods", "max_bisections")


class LimitsError(ValueError):
    pass


def is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def positive(value) -> bool:
    return is_number(value) and value > 0


# configuration

def load_limits_config(path: Path | None = None) -> dict:
    path = Path(path or CONFIG_DIR / "limits.toml")
    if not path.is_file():
        raise LimitsError(f"limits configuration {path} is missing")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)

    def fail(message: str):
        raise LimitsError(f"{path}: {message}")

    # rates
    rates = config.get("rates_mt_s")
    if not isinstance(rates, list) or not rates or not all(positive(rate) for rate in rates):
        fail(f"rates_mt_s {rates!r} is not a list of positive rates")
    rate = config.get("max_capacitance_rate_mt_s")
    if not positive(rate) or rate not in rates:
        fail(f"max_capacitance_rate_mt_s {rate!r} is not one of the rates {rates}")

    # search settings
    for key in SHARES:
        value = config.get(key)
        if not (positive(value) and value < 1):
            fail(f"{key} {value!r} is not a share between 0 and 1")
    for key in COUNTS:
        value = config.get(key)
        if not (isinstance(value, int) and not isinstance(value, bool) and value > 0):
            fail(f"{key} {value!r} is not a positive whole number")

    # temperature
    temperature = config.get("temperature")
    if not isinstance(temperature, dict):
        fail("section [temperature] is missing")
    span = temperature.get("range_c")
    if not (isinstance(span, list) and len(span) == 2 and all(is_number(value) for value in span) and span[0] < span[1]):
        fail(f"temperature range_c {span!r} is not a rising pair of temperatures")
    if not is_number(temperature.get("lef_tj_c")):
        fail(f"temperature lef_tj_c {temperature.get('lef_tj_c')!r} is not a temperature")

    # paths
    entries = config.get("path")
    layers = [entry.get("layer") if isinstance(entry, dict) else entry for entry in entries] \
        if isinstance(entries, list) else entries
    if layers != list(PATH_LAYERS):
        fail(f"paths are given for {layers!r}, not for {', '.join(PATH_LAYERS)} in that order")
    for entry in entries:
        layer, cuts = entry["layer"], entry.get("cuts")
        if not isinstance(cuts, dict) or set(cuts) != set(CUTS[layer]):
            fail(f"path {layer} has the cuts {cuts!r}, not one count each of {', '.join(CUTS[layer])}")
        for cut, count in cuts.items():
            if not (isinstance(count, int) and not isinstance(count, bool) and count >= 1):
                fail(f"path {layer} has {count!r} cuts of {cut}, not a whole number of at least 1")
    return config
