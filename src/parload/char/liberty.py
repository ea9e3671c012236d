import math
import os
from pathlib import Path

import numpy as np

from parload import marking
from parload.char.tables import TABLES, ArcTables, CellModel, CharError
from parload.config import Corner, load_cell_config
from parload.kitlib import KitLibrary

UNIT_NAMES = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit")
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
PG_PIN_NAMES = ("pg_type", "physical_connection", "related_bias_pin", "voltage_name")
INDENT = "    "


def number(value: float) -> str:
    # nine digits keep a value to 5e-9 relative; adding zero turns -0 into 0
    return f"{value + 0.0:.9g}"


def library_text(kit: KitLibrary, model: CellModel, corner: Corner | None = None) -> str:
    return _Writer(kit, model, corner).text()


def write_library(path: Path, kit: KitLibrary, model: CellModel, corner: Corner | None = None) -> Path:
    text = library_text(kit, model, corner)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(text)
    os.replace(partial, path)
    return path


class _Writer:
    def __init__(self, kit: KitLibrary, model: CellModel, corner: Corner | None = None):
        self.kit = kit
        self.model = model
        self.lines: list[str] = []
        self.depth = 0
        self.where = f"cell {model.cell} at corner {model.corner}"

        if (model.library, model.corner) != (kit.library, kit.corner):
            self.fail(f"the model is of library {model.library} corner {model.corner}, the kit header of "
                      f"library {kit.library} corner {kit.corner}")
        if model.cell not in kit.cells:
            self.fail(f"the kit header was read without the cell (read: {', '.join(kit.cells)})")
        self.kit_cell = kit.cell(model.cell)
        if kit.delay_model != "table_lookup":
            self.fail(f"the kit's delay_model is {kit.delay_model}, not the table_lookup this writer writes")
        missing = [name for name in UNIT_NAMES if name not in kit.unit_text]
        if missing or kit.capacitive_load_unit is None:
            self.fail(f"the kit header lacks the unit text of {', '.join(missing or ['capacitive_load_unit'])}")
        self.check_pins()
        self.templates = self.template_names()
        self.marks = self.corner_marks(corner)

    def fail(self, message: str):
        raise CharError(f"{self.where}: {message}")

    # checks

    def check_pins(self):
        model, pins = self.model, self.kit_cell.pins
        wanted = {name: "input" for name in model.inputs} | {model.output: "output"}
        for name, direction in wanted.items():
            if name not in pins:
                self.fail(f"pin {name} is not a pin of the kit cell (pins: {', '.join(pins)})")
            if pins[name].direction != direction:
                self.fail(f"pin {name} is an {direction} in the model, an {pins[name].direction} in the kit")
        unused = [name for name in pins if name not in wanted]
        if unused:
            self.fail(f"the kit cell's pins {', '.join(unused)} are not in the model")

        capacitances = set(model.capacitance_f)
        if capacitances != set(model.inputs):
            self.fail(f"capacitances are given for {', '.join(sorted(capacitances)) or 'no pin'}, "
                      f"the inputs are {', '.join(model.inputs)}")
        stray = [name for name in model.max_transition_s if name not in wanted]
        if stray:
            self.fail(f"max_transition is given for {', '.join(stray)}, which is not a pin of the model")
        if model.output not in model.max_transition_s:
            self.fail(f"output {model.output} has no max_transition")
        stray = [name for name in model.max_capacitance_f if name != model.output]
        if stray:
            self.fail(f"max_capacitance is given for {', '.join(stray)}, which is not the output of the model")
        if model.output not in model.max_capacitance_f:
            self.fail(f"output {model.output} has no max_capacitance")
        limit = model.max_capacitance_f[model.output]
        if isinstance(limit, bool) or not (isinstance(limit, (int, float)) and limit > 0):
            self.fail(f"output {model.output} max_capacitance is {limit!r}, not a positive load")

        if not model.arcs:
            self.fail("the model has no timing arc")
        seen = set()
        for arc in model.arcs:
            if arc.pin != model.output or arc.related_pin not in model.inputs:
                self.fail(f"arc {arc.label} does not run from an input to output {model.output}")
            key = (arc.related_pin, arc.when, arc.timing_sense, arc.timing_type)
            if key in seen:
                self.fail(f"arc {arc.label} ({arc.timing_sense}, {arc.timing_type}) is given twice")
            seen.add(key)

    def corner_marks(self, corner: Corner | None) -> list[str]:
        if corner is None:
            try:
                corner = load_cell_config().corner(self.model.corner)
            except ValueError as error:
                self.fail(str(error))
        elif corner.name != self.model.corner:
            self.fail(f"the corner given is {corner.name}, not the model's")
        # max_capacitance carries the EM limits, so a corner past the LEF's Tj is marked as well
        try:
            return marking.em_marks(corner)
        except ValueError as error:
            self.fail(str(error))

    # numbers and strings

    def value(self, value: float, what: str) -> str:
        if isinstance(value, bool) or not math.isfinite(value):
            self.fail(f"{what} is {value!r}, not a finite number")
        return number(float(value))

    def time(self, value_s: float, what: str) -> str:
        return self.value(value_s * self.kit.time_units_per_s, what)

    def capacitance(self, value_f: float, what: str) -> str:
        return self.value(value_f / self.kit.capacitance_unit_f, what)

    def quoted(self, text: str, what: str) -> str:
        if not text or '"' in text or "\n" in text:
            self.fail(f"{what} {text!r} cannot be written as a quoted string")
        return f'"{text}"'

    def row(self, values, what: str) -> str:
        return ", ".join(self.value(float(item), what) for item in values)

    # layout

    def line(self, text: str):
        self.lines.append(INDENT * self.depth + text)

    def attribute(self, name: str, text: str):
        self.line(f"{name} : {text};")

    def begin(self, group: str, name: str | None = None):
        self.line(f"{group} ({self.quoted(name, group) if name is not None else ''}) {{")
        self.depth += 1

    def end(self):
        self.depth -= 1
        self.line("}")

    # templates

    def indexes(self, arc: ArcTables) -> tuple[str, str]:
        slews = self.row(np.asarray(arc.grid.slews_s) * self.kit.time_units_per_s, f"arc {arc.label} index_1")
        loads = self.row(np.asarray(arc.grid.loads_f) / self.kit.capacitance_unit_f, f"arc {arc.label} index_2")
        return slews, loads

    def template_names(self) -> dict[tuple[str, str], str]:
        names: dict[tuple[str, str], str] = {}
        shapes: dict[str, int] = {}
        for arc in self.model.arcs:
            key = self.indexes(arc)
            if key in names:
                continue
            base = "del_{}_{}".format(*arc.grid.shape)
            shapes[base] = shapes.get(base, 0) + 1
            names[key] = base if shapes[base] == 1 else f"{base}_{shapes[base]}"
        return names

    # library

    def text(self) -> str:
        kit, model = self.kit, self.model
        self.lines.append(f"/* Generated by the char stage of parload (parload run) from its own ngspice runs, with "
                          f"the header conventions of {kit.path.name}. */")
        self.begin("library", f"parload_{model.cell}_{model.corner}")
        if self.marks:
            self.attribute("comment", self.quoted(" ".join(self.marks), "comment"))
        self.header()
        self.cell()
        self.end()
        return "\n".join(self.lines) + "\n"

    def header(self):
        kit = self.kit
        self.attribute("delay_model", '"table_lookup"')
        for name in UNIT_NAMES:
            self.attribute(name, self.quoted(kit.unit_text[name], name))
        scale, unit = kit.capacitive_load_unit
        self.line(f"capacitive_load_unit({self.value(scale, 'capacitive_load_unit')}, "
                  f"{self.quoted(unit, 'capacitive_load_unit')});")
        self.attribute("default_max_transition", self.value(kit.default_max_transition, "default_max_transition"))

        # operating point
        conditions = kit.operating_conditions
        self.attribute("default_operating_conditions", self.quoted(conditions["name"], "operating_conditions"))
        self.begin("operating_conditions", conditions["name"])
        for name in ("voltage", "process", "temperature"):
            self.attribute(name, self.value(conditions[name], f"operating_conditions {name}"))
        self.end()

        for (slews, loads), name in self.templates.items():
            self.begin("lu_table_template", name)
            for position, variable in enumerate(VARIABLES, start=1):
                self.attribute(f"variable_{position}", f'"{variable}"')
            self.line(f'index_1("{slews}");')
            self.line(f'index_2("{loads}");')
            self.end()

        for supply, voltage in kit.voltage_map.items():
            self.line(f"voltage_map({self.quoted(supply, 'voltage_map')}, {self.value(voltage, f'voltage_map {supply}')});")
        if kit.in_place_swap_mode is not None:
            self.attribute("in_place_swap_mode", self.quoted(kit.in_place_swap_mode, "in_place_swap_mode"))

        # thresholds and nominal point
        for name, value in kit.thresholds.items():
            self.attribute(name, self.value(value, name))
        self.attribute("slew_derate_from_library", self.value(kit.slew_derate, "slew_derate_from_library"))
        for name, value in kit.nominal.items():
            self.attribute(name, self.value(value, name))

    # cell

    def cell(self):
        model = self.model
        self.begin("cell", model.cell)
        if not model.area_source.strip() or "*/" in model.area_source:
            self.fail(f"area source {model.area_source!r} is empty or would end its comment early")
        self.line(f"/* area: {model.area_source} */")
        self.attribute("area", self.value(model.area_um2, "area"))

        for pg_pin in self.kit_cell.pg_pins:
            self.begin("pg_pin", pg_pin.name)
            for name in PG_PIN_NAMES:
                text = getattr(pg_pin, name)
                if text is not None:
                    self.attribute(name, self.quoted(text, f"pg_pin {pg_pin.name} {name}"))
            self.end()

        for pin in model.inputs:
            rise, fall = model.capacitance_f[pin]
            self.begin("pin", pin)
            self.attribute("capacitance", self.capacitance((rise + fall) / 2, f"pin {pin} capacitance"))
            self.attribute("direction", '"input"')
            self.attribute("fall_capacitance", self.capacitance(fall, f"pin {pin} fall_capacitance"))
            if pin in model.max_transition_s:
                self.attribute("max_transition", self.time(model.max_transition_s[pin], f"pin {pin} max_transition"))
            self.supplies(pin)
            self.attribute("rise_capacitance", self.capacitance(rise, f"pin {pin} rise_capacitance"))
            self.end()

        output = model.output
        self.begin("pin", output)
        self.attribute("direction", '"output"')
        self.attribute("function", self.quoted(model.function, f"pin {output} function"))
        self.attribute("max_capacitance", self.capacitance(model.max_capacitance_f[output],
                                                           f"pin {output} max_capacitance"))
        self.attribute("max_transition", self.time(model.max_transition_s[output], f"pin {output} max_transition"))
        self.supplies(output)
        for arc in model.arcs:
            self.timing(arc)
        self.end()
        self.end()

    def supplies(self, pin: str):
        kit_pin = self.kit_cell.pins[pin]
        for name in ("related_ground_pin", "related_power_pin"):
            text = getattr(kit_pin, name)
            if text is not None:
                self.attribute(name, self.quoted(text, f"pin {pin} {name}"))

    def timing(self, arc: ArcTables):
        slews, loads = self.indexes(arc)
        template = self.templates[(slews, loads)]
        self.begin("timing")
        self.attribute("related_pin", self.quoted(arc.related_pin, f"arc {arc.label} related_pin"))
        self.attribute("timing_sense", self.quoted(arc.timing_sense, f"arc {arc.label} timing_sense"))
        self.attribute("timing_type", self.quoted(arc.timing_type, f"arc {arc.label} timing_type"))
        if arc.when:
            self.attribute("when", self.quoted(arc.when, f"arc {arc.label} when"))
        for table in TABLES:
            self.begin(table, template)
            self.line(f'index_1("{slews}");')
            self.line(f'index_2("{loads}");')
            rows = [f'"{self.row(row, f"arc {arc.label} {table}")}"'
                    for row in np.asarray(arc.tables[table]) * self.kit.time_units_per_s]
            self.line("values(" + f", \\\n{INDENT * (self.depth + 1)}".join(rows) + ");")
            self.end()
        self.end()
