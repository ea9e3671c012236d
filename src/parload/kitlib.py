import gzip
import hashlib
import json
import math
import os
import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group, WithUnit

from parload import units
from parload.config import ROOT, load_cell_config

# raise it whenever the record layout or a rule applied to it changes, so that old
# cache entries no longer match
CACHE_FORMAT = 3

UNITS = {
    "time_unit": "s",
    "voltage_unit": "v",
    "current_unit": "a",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "w",
    "capacitive_load_unit": "f",
}
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0, "k": 3}

# parload.units and parload.measure work with 50 % delays and 20-80 % slews
REQUIRED_THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
}
NOMINAL = ("nom_process", "nom_voltage", "nom_temperature")
PIN_NUMBERS = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance")
PIN_SUPPLIES = ("related_power_pin", "related_ground_pin")
PG_PIN_NAMES = ("pg_type", "related_bias_pin", "physical_connection")
INPUT_SLEW = "input_net_transition"


class KitLibError(RuntimeError):
    pass


@dataclass(frozen=True)
class KitTable:
    """A lookup table of a kit Liberty, with the variables of its template.

    The kit's values are kept only to compare the project's own characterisation
    against; no number the project builds is taken from them.
    """

    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]


@dataclass(frozen=True)
class KitArc:
    pin: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str | None
    tables: dict[str, KitTable]


@dataclass(frozen=True)
class KitPin:
    name: str
    direction: str
    function: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_transition: float | None
    max_capacitance: float | None
    related_power_pin: str | None = None
    related_ground_pin: str | None = None


@dataclass(frozen=True)
class KitPgPin:
    name: str
    pg_type: str | None
    voltage_name: str
    related_bias_pin: str | None = None
    physical_connection: str | None = None


@dataclass(frozen=True)
class KitCell:
    name: str
    area: float
    pins: dict[str, KitPin]
    arcs: tuple[KitArc, ...]
    pg_pins: tuple[KitPgPin, ...] = ()

    def arcs_of(self, pin: str, related_pin: str | None = None) -> list[KitArc]:
        if pin not in self.pins:
            raise KitLibError(f"cell {self.name} has no pin {pin} (pins: {', '.join(self.pins)})")
        return [arc for arc in self.arcs if arc.pin == pin and related_pin in (None, arc.related_pin)]

    def index_1(self, pin: str, related_pin: str) -> tuple[float, ...]:
        arcs = self.arcs_of(pin, related_pin)
        if not arcs:
            raise KitLibError(f"cell {self.name} has no timing arc from {related_pin} to {pin}")
        found = {}
        for arc in arcs:
            for name, table in arc.tables.items():
                if table.variables[:1] == (INPUT_SLEW,):
                    found.setdefault(table.index_1, f"{name} when {arc.when}")
        if not found:
            raise KitLibError(f"cell {self.name}: no table from {related_pin} to {pin} is indexed by {INPUT_SLEW}")
        if len(found) > 1:
            listing = "; ".join(f"{where}: {', '.join(map(str, index))}" for index, where in found.items())
            raise KitLibError(f"cell {self.name}: the tables from {related_pin} to {pin} differ in index_1 ({listing})")
        return next(iter(found))


@dataclass(frozen=True)
class KitLibrary:
    path: Path
    sha256: str
    library: str
    corner: str
    time_unit_s: float
    time_units_per_s: float
    capacitance_unit_f: float
    voltage_unit_v: float
    current_unit_a: float
    resistance_unit_ohm: float
    leakage_power_unit_w: float
    thresholds: dict[str, float]
    slew_derate: float
    operating_conditions: dict
    nominal: dict[str, float]
    voltage_map: dict[str, float]
    default_max_transition: float
    cells: dict[str, KitCell]
    # the header as the kit writes it, for a library that follows its conventions
    unit_text: dict[str, str] = field(default_factory=dict)
    capacitive_load_unit: tuple[float, str] | None = None
    delay_model: str | None = None
    in_place_swap_mode: str | None = None

    def cell(self, name: str) -> KitCell:
        if name not in self.cells:
            raise KitLibError(f"{self.path}: cell {name} was not read (read: {', '.join(self.cells)})")
        return self.cells[name]

    def ramp_s(self, transition: float) -> float:
        lower = self.thresholds["slew_lower_threshold_pct_rise"]
        upper = self.thresholds["slew_upper_threshold_pct_rise"]
        # divide by the units per second, which is exact in binary where 1e-9 is not, so
        # that 1.875 ns comes out as the float nearest 1.875e-9 s
        return units.ramp_full_swing(transition, self.slew_derate, lower, upper) / self.time_units_per_s

    def library_transition_s(self, measured_20_80_s: float) -> float:
        return units.library_transition(measured_20_80_s, self.slew_derate)


def read(library: str, corner: str, cells: list[str] | None = None, build: Path = ROOT / "build",
         path: Path | None = None) -> KitLibrary:
    if path is None or cells is None:
        config = load_cell_config()
        path = path or config.liberty_path(library, corner)
        if cells is None:
            cells = [f"{library}__{cell}" for cell in config.cells]
    path = Path(path)
    cells = sorted(set(cells))

    if not path.is_file():
        raise KitLibError(f"kit Liberty {path} is missing")
    data = path.read_bytes()
    sha256 = hashlib.sha256(data).hexdigest()

    # cache lookup
    key = hashlib.sha256(json.dumps([CACHE_FORMAT, sha256, cells]).encode()).hexdigest()
    cache = Path(build) / "kitlib" / f"{path.name.split('.')[0]}_{key[:16]}.json"
    record = _cached(cache, sha256, cells)
    if record is None:
        record = _Extract(path).record(_parse(path, data), cells)
        record.update(format=CACHE_FORMAT, sha256=sha256, cells=cells)
        _store(cache, record)

    return _library(record, path, sha256, library, corner)


# reading and parsing

def _parse(path: Path, data: bytes) -> Group:
    if path.name.endswith(".gz"):
        try:
            data = gzip.decompress(data)
        except (OSError, EOFError) as error:
            raise KitLibError(f"{path}: not a readable gzip file ({error})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise KitLibError(f"{path}: not UTF-8 text ({error})") from None

    try:
        tree = parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        if line is None:
            raise KitLibError(f"{path}: liberty-parser cannot read the file ({error})") from None
        # liberty-parser counts lines from zero
        lines = text.splitlines()
        shown = f" {lines[line].strip()!r}" if line < len(lines) else " (end of file)"
        raise KitLibError(f"{path} line {line + 1}:{shown} is not understood by liberty-parser ({error.e!r})") from None

    if tree.group_name != "library":
        raise KitLibError(f"{path}: the top group is {tree.group_name}, not library")
    return tree


class _Extract:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, where: str, message: str):
        raise KitLibError(f"{self.path}: {where}: {message}")

    def value(self, group: Group, name: str, where: str, required: bool = True):
        values = group.get_attributes(name)
        if len(values) > 1:
            self.fail(where, f"{name} is given {len(values)} times")
        if not values:
            if required:
                self.fail(where, f"attribute {name} is missing")
            return None
        return values[0]

    def number(self, group: Group, name: str, where: str, required: bool = True) -> float | None:
        value = self.value(group, name, where, required)
        if value is None:
            return None
        return self.as_number(value, f"{name} {value}", where)

    def as_number(self, value, what: str, where: str) -> float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(where, f"{what} is not a number")
        return float(value)

    def text(self, group: Group, name: str, where: str, required: bool = True) -> str | None:
        value = self.value(group, name, where, required)
        if value is None:
            return None
        return self.as_text(value, f"{name} {value}", where)

    def as_text(self, value, what: str, where: str) -> str:
        if isinstance(value, EscapedString):
            return value.value
        if isinstance(value, str):
            return value
        if isinstance(value, WithUnit):
            return f"{value.value}{value.unit}"
        self.fail(where, f"{what} is not a name or string")

    def name(self, group: Group, where: str) -> str:
        if len(group.args) != 1:
            self.fail(where, f"{group.group_name} group has {len(group.args)} names, not one")
        return self.as_text(group.args[0], f"{group.group_name} name", where)

    def floats(self, value, what: str, where: str) -> list[float]:
        if not (isinstance(value, list) and len(value) == 1):
            self.fail(where, f"{what} is not one quoted list of numbers")
        return self.row(value[0], what, where)

    def row(self, value, what: str, where: str) -> list[float]:
        text = self.as_text(value, what, where)
        try:
            numbers = [float(item) for item in text.split(",")]
        except ValueError:
            self.fail(where, f"{what} {text!r} is not a list of numbers")
        if not all(math.isfinite(number) for number in numbers):
            self.fail(where, f"{what} {text!r} holds a number that is not finite")
        return numbers

    # library header

    def record(self, tree: Group, cells: list[str]) -> dict:
        where = "library"
        record = {"name": self.name(tree, where), "units": {}}
        for name in UNITS:
            value = self.value(tree, name, where)
            if name == "capacitive_load_unit":
                if not (isinstance(value, list) and len(value) == 2):
                    self.fail(where, f"capacitive_load_unit {value} is not (number, unit)")
                scale = self.as_number(value[0], f"capacitive_load_unit {value}", where)
                unit = self.as_text(value[1], "capacitive_load_unit unit", where)
                record["units"][name] = f"{scale:.17g}{unit}"
                record["capacitive_load_unit"] = [scale, unit]
            else:
                record["units"][name] = self.as_text(value, name, where)
        record["delay_model"] = self.text(tree, "delay_model", where, required=False)
        record["in_place_swap_mode"] = self.text(tree, "in_place_swap_mode", where, required=False)

        record["thresholds"] = {name: self.number(tree, name, where) for name in REQUIRED_THRESHOLDS}
        record["slew_derate"] = self.number(tree, "slew_derate_from_library", where)
        record["default_max_transition"] = self.number(tree, "default_max_transition", where)
        record["nominal"] = {name: self.number(tree, name, where) for name in NOMINAL}

        default = self.text(tree, "default_operating_conditions", where)
        groups = [group for group in tree.get_groups("operating_conditions")
                  if self.name(group, "operating_conditions") == default]
        if len(groups) != 1:
            self.fail(where, f"default_operating_conditions {default} names {len(groups)} operating_conditions groups")
        conditions_where = f"operating_conditions {default}"
        record["operating_conditions"] = {"name": default} | {
            name: self.number(groups[0], name, conditions_where) for name in ("process", "voltage", "temperature")
        }

        record["voltage_map"] = {}
        for value in tree.get_attributes("voltage_map"):
            if not (isinstance(value, list) and len(value) == 2):
                self.fail(where, f"voltage_map {value} is not (name, voltage)")
            supply = self.as_text(value[0], "voltage_map name", where)
            if supply in record["voltage_map"]:
                self.fail(where, f"voltage_map {supply} is given twice")
            record["voltage_map"][supply] = self.as_number(value[1], f"voltage_map {supply}", where)
        if not record["voltage_map"]:
            self.fail(where, "attribute voltage_map is missing")

        # templates
        templates = {}
        for group in tree.get_groups("lu_table_template"):
            template_where = f"lu_table_template {self.name(group, 'lu_table_template')}"
            variables = []
            for number in (1, 2, 3):
                variable = self.text(group, f"variable_{number}", template_where, required=False)
                if variable is None:
                    break
                variables.append(variable)
            indices = {}
            for index in ("index_1", "index_2"):
                value = self.value(group, index, template_where, required=False)
                indices[index] = [] if value is None else self.floats(value, index, template_where)
            templates[self.name(group, "lu_table_template")] = {"variables": variables} | indices

        # cells
        found = {}
        for group in tree.get_groups("cell"):
            name = self.name(group, "cell")
            if name in cells:
                if name in found:
                    self.fail(f"cell {name}", "the cell is given twice")
                found[name] = group
        missing = [name for name in cells if name not in found]
        if missing:
            raise KitLibError(f"{self.path}: requested cells missing from the file: {', '.join(missing)}")
        record["cell_data"] = {name: self.cell(found[name], name, templates) for name in cells}
        return record

    # cells, pins and timing groups

    def cell(self, group: Group, name: str, templates: dict) -> dict:
        where = f"cell {name}"
        pins = {}
        arcs = []
        for pin_group in group.get_groups("pin"):
            for argument in pin_group.args:
                pin = self.as_text(argument, "pin name", where)
                pin_where = f"cell {name} pin {pin}"
                if pin in pins:
                    self.fail(pin_where, "the pin is given twice")
                pins[pin] = {
                    "direction": self.text(pin_group, "direction", pin_where),
                    "function": self.text(pin_group, "function", pin_where, required=False),
                } | {number: self.number(pin_group, number, pin_where, required=False) for number in PIN_NUMBERS} | {
                    supply: self.text(pin_group, supply, pin_where, required=False) for supply in PIN_SUPPLIES
                }
                if pins[pin]["direction"] == "output":
                    for position, timing in enumerate(pin_group.get_groups("timing"), start=1):
                        arcs.append(self.arc(timing, pin, f"{pin_where} timing group {position}", templates))
        if not pins:
            self.fail(where, "the cell has no pin")

        pg_pins = []
        for pg_group in group.get_groups("pg_pin"):
            pg_pin = self.name(pg_group, where)
            pg_where = f"cell {name} pg_pin {pg_pin}"
            if pg_pin in pins or any(entry["name"] == pg_pin for entry in pg_pins):
                self.fail(pg_where, "the pin is given twice")
            pg_pins.append({"name": pg_pin, "voltage_name": self.text(pg_group, "voltage_name", pg_where)} | {
                attribute: self.text(pg_group, attribute, pg_where, required=False) for attribute in PG_PIN_NAMES
            })
        return {"area": self.number(group, "area", where), "pins": pins, "arcs": arcs, "pg_pins": pg_pins}

    def arc(self, group: Group, pin: str, where: str, templates: dict) -> dict:
        related_pin = self.text(group, "related_pin", where)
        where = f"{where} (related_pin {related_pin})"
        tables = {}
        for table in group.groups:
            table_where = f"{where} {table.group_name}"
            if table.group_name in tables:
                self.fail(table_where, "the table is given twice")
            tables[table.group_name] = self.table(table, table_where, templates)
        if not tables:
            self.fail(where, "the timing group has no table")
        return {
            "pin": pin,
            "related_pin": related_pin,
            "timing_sense": self.text(group, "timing_sense", where),
            "timing_type": self.text(group, "timing_type", where, required=False) or "combinational",
            "when": self.text(group, "when", where, required=False),
            "tables": tables,
        }

    def table(self, group: Group, where: str, templates: dict) -> dict:
        template = self.name(group, where)
        if template == "scalar":
            layout = {"variables": [], "index_1": [], "index_2": []}
        elif template in templates:
            layout = templates[template]
        else:
            self.fail(where, f"lu_table_template {template} is missing")

        indices = {}
        for index in ("index_1", "index_2"):
            value = self.value(group, index, where, required=False)
            indices[index] = layout[index] if value is None else self.floats(value, index, where)
        rows = [self.row(item, "values row", where) for item in self.value(group, "values", where)]

        # a 2-D table has a row per index_1 entry, a 1-D table one row along index_1
        index_1, index_2 = indices["index_1"], indices["index_2"]
        if index_2:
            shape = (len(index_1), len(index_2))
        else:
            shape = (1, len(index_1) or 1)
        if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
            sizes = ", ".join(str(len(row)) for row in rows)
            self.fail(where, f"values has rows of {sizes} numbers, index_1 and index_2 call for {shape[0]} rows of {shape[1]}")
        return {"variables": layout["variables"], "index_1": index_1, "index_2": index_2, "values": rows}


# cache

def _cached(cache: Path, sha256: str, cells: list[str]) -> dict | None:
    try:
        record = json.loads(cache.read_text())
    except (OSError, ValueError):
        return None
    if not isinstance(record, dict):
        return None
    if (record.get("format"), record.get("sha256"), record.get("cells")) != (CACHE_FORMAT, sha256, cells):
        return None
    return record


def _store(cache: Path, record: dict) -> None:
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_name(f"{cache.name}.{os.getpid()}.partial")
    partial.write_text(json.dumps(record, indent=1))
    os.replace(partial, cache)


# record to library

def _unit(path: Path, attribute: str, text: str) -> Fraction:
    base = UNITS[attribute]
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", text)
    prefix = None
    if match and match.group(2).lower().endswith(base):
        prefix = match.group(2).lower()[: -len(base)]
    try:
        scale = Fraction(match.group(1)) if match else Fraction(0)
    except ValueError:
        scale = Fraction(0)
    if prefix not in PREFIXES or scale <= 0:
        raise KitLibError(f"{path}: {attribute} {text!r} is not a unit of {base}")
    return scale * Fraction(10) ** PREFIXES[prefix]


def _library(record: dict, path: Path, sha256: str, library: str, corner: str) -> KitLibrary:
    if not record["name"].startswith(f"{library}__"):
        raise KitLibError(f"{path}: the library is {record['name']}, not one of {library}")
    scales = {name: _unit(path, name, text) for name, text in record["units"].items()}

    for name, required in REQUIRED_THRESHOLDS.items():
        if record["thresholds"][name] != required:
            raise KitLibError(f"{path}: {name} is {record['thresholds'][name]:g}, not the {required:g} % that parload measures at")
    if not 0.0 < record["slew_derate"] <= 1.0:
        raise KitLibError(f"{path}: slew_derate_from_library {record['slew_derate']:g} is outside (0, 1]")

    cells = {}
    for name, data in record["cell_data"].items():
        pins = {pin: KitPin(name=pin, **fields) for pin, fields in data["pins"].items()}
        arcs = tuple(
            KitArc(
                pin=arc["pin"],
                related_pin=arc["related_pin"],
                timing_sense=arc["timing_sense"],
                timing_type=arc["timing_type"],
                when=arc["when"],
                tables={
                    table: KitTable(
                        variables=tuple(fields["variables"]),
                        index_1=tuple(fields["index_1"]),
                        index_2=tuple(fields["index_2"]),
                        values=tuple(tuple(row) for row in fields["values"]),
                    )
                    for table, fields in arc["tables"].items()
                },
            )
            for arc in data["arcs"]
        )
        pg_pins = tuple(KitPgPin(**fields) for fields in data["pg_pins"])
        cells[name] = KitCell(name=name, area=data["area"], pins=pins, arcs=arcs, pg_pins=pg_pins)

    return KitLibrary(
        path=path,
        sha256=sha256,
        library=library,
        corner=corner,
        time_unit_s=float(scales["time_unit"]),
        time_units_per_s=float(1 / scales["time_unit"]),
        capacitance_unit_f=float(scales["capacitive_load_unit"]),
        voltage_unit_v=float(scales["voltage_unit"]),
        current_unit_a=float(scales["current_unit"]),
        resistance_unit_ohm=float(scales["pulling_resistance_unit"]),
        leakage_power_unit_w=float(scales["leakage_power_unit"]),
        thresholds=dict(record["thresholds"]),
        slew_derate=record["slew_derate"],
        operating_conditions=dict(record["operating_conditions"]),
        nominal=dict(record["nominal"]),
        voltage_map=dict(record["voltage_map"]),
        default_max_transition=record["default_max_transition"],
        cells=cells,
        unit_text={name: text for name, text in record["units"].items() if name != "capacitive_load_unit"},
        capacitive_load_unit=tuple(record["capacitive_load_unit"]),
        delay_model=record["delay_model"],
        in_place_swap_mode=record["in_place_swap_mode"],
    )
