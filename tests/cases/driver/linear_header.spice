* model header of linear_cell
.include "linear_models.spice"
.temp 25
