from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from parload import kitfiles
from parload.config import CUTS, PATH_LAYERS, LimitsError, is_number, load_limits_config
from parload.config import positive as _positive

AVERAGE = "DCCURRENTDENSITY AVERAGE"
RMS = "ACCURRENTDENSITY RMS"
WIDTH = "WIDTH"
LEF_KEYS = {AVERAGE: "DCCURRENTDENSITY", RMS: "ACCURRENTDENSITY", WIDTH: "WIDTH"}


# limits

@dataclass(frozen=True)
class Entry:
    layer: str
    name: str
    density_ma: float
    per: str
    factor: float
    cite: str
    width_cite: str | None = None

    def _limit(self) -> Decimal:
        # multiply the decimals as written, so that 2.8 by 0.14 gives 0.392 and not 0.39199999999999996
        return Decimal(repr(self.density_ma)) * Decimal(repr(self.factor))

    @property
    def limit_ma(self) -> float:
        return float(self._limit())

    @property
    def limit_a(self) -> float:
        return float(self._limit() / 1000)

    @property
    def basis(self) -> str:
        if self.per == "cut":
            cuts = "" if self.factor == 1 else f" times {self.factor:g} cuts"
            return f"{self.density_ma:g} mA per cut{cuts}"
        return f"{self.density_ma:g} mA per um times the minimum width of {self.factor:g} um"

    @property
    def citation(self) -> str:
        return self.cite if self.width_cite is None else f"{self.cite}; {WIDTH} {self.width_cite}"


@dataclass(frozen=True)
class Element:
    name: str
    average_a: float
    rms_a: float | None
    cites: tuple[str, ...]
    entries: tuple[Entry, ...] = ()

    def __post_init__(self):
        if not _positive(self.average_a):
            raise LimitsError(f"element {self.name}: average limit {self.average_a!r} A is not a positive number")
        if self.rms_a is not None and not _positive(self.rms_a):
            raise LimitsError(f"element {self.name}: RMS limit {self.rms_a!r} A is not a positive number")


@dataclass(frozen=True)
class PathCheck:
    meets: bool
    binding: str
    average_share: float
    rms_share: float


@dataclass(frozen=True)
class EmPath:
    layer: str
    elements: tuple[Element, ...]

    def __post_init__(self):
        if not self.elements:
            raise LimitsError(f"path {self.layer} has no element")
        if all(element.rms_a is None for element in self.elements):
            raise LimitsError(f"path {self.layer} has no element with an RMS limit")

    def check(self, average_a: float, rms_a: float) -> PathCheck:
        """Shares of the path's limits taken by the current of one settled period.

        The average limit applies to the mean magnitude of the bidirectional signal current, with no
        recovery credit. li1, on which the output pins are drawn, has no current entry in the LEF and
        lies outside the check.
        """
        for name, value in (("average", average_a), ("RMS", rms_a)):
            if not is_number(value) or value < 0:
                raise LimitsError(f"path {self.layer}: {name} current {value!r} A is not a finite, non-negative number")

        binding, largest = self.elements[0].name, -1.0
        average_share = rms_share = 0.0
        for element in self.elements:
            average = average_a / element.average_a
            rms = rms_a / element.rms_a if element.rms_a is not None else 0.0
            average_share = max(average_share, average)
            rms_share = max(rms_share, rms)
            if max(average, rms) > largest:
                binding, largest = element.name, max(average, rms)
        return PathCheck(largest <= 1.0, binding, average_share, rms_share)


# technology LEF

def _lef_file(lef: Path | None) -> Path:
    first = f"LAYER {CUTS[PATH_LAYERS[0]][0]} {AVERAGE}"
    if lef is None:
        try:
            return kitfiles.technology_lef()
        except kitfiles.KitFileError as error:
            raise kitfiles.KitFileError(f"{error}, so {first} cannot be read") from error
    lef = Path(lef)
    if not lef.is_file():
        raise kitfiles.KitFileError(f"technology LEF {lef} is missing, so {first} cannot be read")
    return lef


def _entry(lef: Path, layer: str, entries: dict[str, kitfiles.Cited], name: str) -> kitfiles.Cited:
    key = LEF_KEYS[name]
    if key not in entries:
        raise kitfiles.KitFileError(f"{lef}: LAYER {layer} has no {name} entry")
    cited = entries[key]
    if not _positive(cited.value):
        raise kitfiles.KitFileError(f"{lef} line {cited.line}: LAYER {layer} {name} is {cited.value:g}, "
                                    f"not a positive number")
    return cited


def _cut(lef: Path, layer: str, count: int) -> Element:
    average = _entry(lef, layer, kitfiles.lef_layer(layer, lef), AVERAGE)
    entry = Entry(layer, AVERAGE, average.value, "cut", count, average.cite())
    name = layer if count == 1 else f"{layer} x{count}"
    return Element(name, entry.limit_a, None, (entry.cite,), (entry,))


def _wire(lef: Path, layer: str) -> Element:
    entries = kitfiles.lef_layer(layer, lef)
    width = _entry(lef, layer, entries, WIDTH)
    found = []
    for name in (AVERAGE, RMS):
        cited = _entry(lef, layer, entries, name)
        found.append(Entry(layer, name, cited.value, "um", width.value, cited.cite(), width.cite()))
    average, rms = found
    cites = (average.cite, rms.cite, width.cite())
    return Element(layer, average.limit_a, rms.limit_a, cites, (average, rms))


def read_paths(lef: Path | None = None, config_path: Path | None = None) -> dict[str, EmPath]:
    config = load_limits_config(config_path)
    lef = _lef_file(lef)
    paths = {}
    for entry in config["path"]:
        layer = entry["layer"]
        elements = [_cut(lef, cut, entry["cuts"][cut]) for cut in CUTS[layer]]
        paths[layer] = EmPath(layer, (*elements, _wire(lef, layer)))
    return paths


def entries_report(paths: dict[str, EmPath]) -> list[dict]:
    rows: dict[tuple, dict] = {}
    for layer, path in paths.items():
        for element in path.elements:
            if not element.entries:
                raise LimitsError(f"element {element.name} of path {layer} carries no LEF entry to report")
            for entry in element.entries:
                key = (element.name, entry.name, entry.limit_ma, entry.citation)
                row = rows.setdefault(key, {
                    "element": element.name,
                    "entry": entry.name,
                    "limit_ma": entry.limit_ma,
                    "basis": entry.basis,
                    "cite": entry.citation,
                    "paths": [],
                })
                row["paths"].append(layer)
    return [row | {"paths": ", ".join(row["paths"])} for row in rows.values()]
