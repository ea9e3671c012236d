from dataclasses import dataclass

import numpy as np

from parload.config import Layer, log_grid, midpoints
from parload.wire.deck import Structure
from parload.wire.parts import five_line_parts, isolated_part


@dataclass(frozen=True)
class Grids:
    spacings_um: list[float]
    widths_um: list[float]
    held_spacings_um: list[float]
    held_widths_um: list[float]
    short_um: float
    long_um: float


def layer_grids(layer: Layer, grid_config: dict) -> Grids:
    points = int(grid_config["points"])
    step = float(grid_config["manufacturing_grid_um"])
    spacings = log_grid(*layer.spacing_um, points, step)
    widths = log_grid(*layer.width_um, points, step)
    short_um, long_um = (float(value) for value in grid_config["lengths_um"])
    return Grids(spacings, widths, midpoints(spacings, step), midpoints(widths, step), short_um, long_um)


def structures(layer: Layer, grids: Grids) -> list[Structure]:
    lengths = (grids.short_um, grids.long_um)
    found = []
    for spacings, widths in ((grids.spacings_um, grids.widths_um), (grids.held_spacings_um, grids.held_widths_um)):
        for spacing in spacings:
            for width in widths:
                found += [Structure(layer.name, width, spacing, length, 5) for length in lengths]
        for width in widths:
            found += [Structure(layer.name, width, 0.0, length, 1) for length in lengths]
    return found


def tables(layer: Layer, grids: Grids, caps: dict, held: bool) -> dict[str, np.ndarray]:
    spacings = grids.held_spacings_um if held else grids.spacings_um
    widths = grids.held_widths_um if held else grids.widths_um
    names = ("cg", "cc", "cge", "inner_total", "edge_total")
    result = {name: np.zeros((len(spacings), len(widths))) for name in names}
    for row, spacing in enumerate(spacings):
        for column, width in enumerate(widths):
            short = caps[Structure(layer.name, width, spacing, grids.short_um, 5)]
            long = caps[Structure(layer.name, width, spacing, grids.long_um, 5)]
            parts = five_line_parts(short, long, grids.short_um, grids.long_um)
            for name in names:
                result[name][row, column] = getattr(parts, name)
    result["ciso"] = np.array([
        isolated_part(
            caps[Structure(layer.name, width, 0.0, grids.short_um, 1)],
            caps[Structure(layer.name, width, 0.0, grids.long_um, 1)],
            grids.short_um,
            grids.long_um,
        )
        for width in widths
    ])
    return result


def store_keys(layer: Layer, grids: Grids, key_of) -> list[list[str]]:
    return [
        [key_of(Structure(layer.name, width, spacing, grids.long_um, 5)) for width in grids.widths_um]
        for spacing in grids.spacings_um
    ]
