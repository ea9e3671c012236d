import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple


class KitFileError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cited:
    value: float
    path: Path
    line: int

    def cite(self) -> str:
        return f"{self.path.name} line {self.line}"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitFileError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitFileError(f"PDK_ROOT {root} is not a folder")
    return path


def magic_tech() -> Path:
    return _existing(pdk_root() / "sky130A/libs.tech/magic/sky130A.tech")


def magic_rc() -> Path:
    return _existing(pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc")


def technology_lef() -> Path:
    return _existing(pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")


def _existing(path: Path) -> Path:
    if not path.is_file():
        raise KitFileError(f"kit file {path} is missing")
    return path


CURRENT_NUMBER = r"[-+]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def lef_layer(name: str, path: Path | None = None) -> dict[str, Cited]:
    path = path or technology_lef()
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"^\s*LAYER\s+{re.escape(name)}\s*$", line)), None)
    if start is None:
        raise KitFileError(f"{path}: LAYER {name} is missing")

    entries: dict[str, Cited] = {}
    for index in range(start + 1, len(lines)):
        text = lines[index].split("#", 1)[0].strip()
        if re.match(rf"^END\s+{re.escape(name)}$", text):
            break
        # refuse a current density that is not one plain number, such as a FREQUENCY table, which
        # the patterns below would otherwise pass over as a missing entry
        current = re.match(r"^(DCCURRENTDENSITY|ACCURRENTDENSITY)\b", text)
        if current and not re.match(rf"^{current.group(1)}\s+[A-Z]+\s+{CURRENT_NUMBER}\s*;$", text):
            key = current.group(1)
            raise KitFileError(f"{path} line {index + 1}: LAYER {name} {key} is not '{key} KIND number ;' "
                               f"(found {text!r})")
        number = r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)"
        patterns = {
            "WIDTH": rf"^WIDTH\s+{number}\s*;",
            "SPACING": rf"^WIDTH\s+0\s+{number}\s*;?$|^SPACING\s+{number}\s*;",
            "RPERSQ": rf"^RESISTANCE\s+RPERSQ\s+{number}\s*;",
            "CPERSQDIST": rf"^CAPACITANCE\s+CPERSQDIST\s+{number}\s*;",
            "EDGECAPACITANCE": rf"^EDGECAPACITANCE\s+{number}\s*;",
            "DCCURRENTDENSITY": rf"^DCCURRENTDENSITY\s+AVERAGE\s+{number}\s*;",
            "ACCURRENTDENSITY": rf"^ACCURRENTDENSITY\s+RMS\s+{number}\s*;",
            "PITCH": rf"^PITCH\s+{number}\s*;",
        }
        for key, pattern in patterns.items():
            match = re.match(pattern, text)
            if match and key not in entries:
                value = next(group for group in match.groups() if group is not None)
                entries[key] = Cited(float(value), path, index + 1)
    else:
        raise KitFileError(f"{path}: LAYER {name} has no END")
    return entries


def lef_entry(name: str, key: str, path: Path | None = None) -> Cited:
    entries = lef_layer(name, path)
    if key not in entries:
        raise KitFileError(f"{path or technology_lef()}: LAYER {name} has no {key} entry")
    return entries[key]


@dataclass(frozen=True)
class GdsLayer:
    drawing: tuple[int, int]
    label: tuple[int, int]
    path: Path
    line: int

    def cite(self) -> str:
        return f"{self.path.name} line {self.line}"


def magic_gds_layer(magic_name: str, path: Path | None = None) -> GdsLayer:
    path = path or magic_tech()
    found: dict[str, tuple[tuple[int, int], int]] = {}
    inside = False
    current = None
    for index, line in enumerate(path.read_text().splitlines()):
        text = line.strip()
        if text.startswith("style gdsii"):
            inside = True
            continue
        if not inside:
            continue
        if text.startswith("style ") or text == "end":
            break
        layer_match = re.match(r"^layer\s+(\S+)", text)
        if layer_match:
            current = layer_match.group(1)
            continue
        calma_match = re.match(r"^calma\s+(\d+)\s+(\d+)", text)
        if calma_match and current in (magic_name, magic_name + "TXT") and current not in found:
            found[current] = ((int(calma_match.group(1)), int(calma_match.group(2))), index + 1)
    for needed in (magic_name, magic_name + "TXT"):
        if needed not in found:
            raise KitFileError(f"{path}: style gdsii has no calma entry for {needed}")
    drawing, line = found[magic_name]
    return GdsLayer(drawing, found[magic_name + "TXT"][0], path, line)


def magic_resistance(plane_type: str, path: Path | None = None) -> Cited:
    path = path or magic_tech()
    for index, line in enumerate(path.read_text().splitlines()):
        match = re.match(rf"^\s*resist\s+\({re.escape(plane_type)}\)/\S+\s+([0-9.]+)", line)
        if match:
            return Cited(float(match.group(1)) / 1000.0, path, index + 1)
    raise KitFileError(f"{path}: no resist entry for ({plane_type})")


class CellSize(NamedTuple):
    width: Cited
    height: Cited

    @property
    def area_um2(self) -> float:
        # multiply the decimals as written, so that 8.28 by 2.72 gives 22.5216 and not 22.521599999999996
        return float(Decimal(repr(self.width.value)) * Decimal(repr(self.height.value)))

    def cite(self) -> str:
        return self.width.cite()


def cell_size(cell: str, path: Path) -> CellSize:
    path = Path(path)
    if not path.is_file():
        raise KitFileError(f"cell LEF {path} is missing (looking for MACRO {cell})")
    lines = path.read_text().splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", line)), None)
    if start is None:
        raise KitFileError(f"{path}: MACRO {cell} is missing")

    number = r"([0-9]+(?:\.[0-9]*)?|\.[0-9]+)"
    found = []
    for index in range(start + 1, len(lines)):
        text = lines[index].split("#", 1)[0].strip()
        if re.match(rf"^END\s+{re.escape(cell)}$", text):
            break
        if re.match(r"^MACRO\s", text):
            raise KitFileError(f"{path} line {index + 1}: MACRO {cell} has no END before the next MACRO")
        match = re.match(rf"^SIZE\s+{number}\s+BY\s+{number}\s*;$", text)
        if match:
            found.append(CellSize(Cited(float(match.group(1)), path, index + 1), Cited(float(match.group(2)), path, index + 1)))
        elif re.match(r"^SIZE\b", text):
            raise KitFileError(f"{path} line {index + 1}: SIZE of MACRO {cell} is not 'SIZE width BY height ;'")
    else:
        raise KitFileError(f"{path}: MACRO {cell} has no END")

    if not found:
        raise KitFileError(f"{path}: MACRO {cell} has no SIZE")
    if len(found) > 1:
        raise KitFileError(f"{path}: MACRO {cell} has {len(found)} SIZE statements")
    size = found[0]
    if size.width.value <= 0 or size.height.value <= 0:
        raise KitFileError(f"{path} line {size.width.line}: MACRO {cell} has an empty SIZE")
    return size
