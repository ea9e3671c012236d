* small combined library for the model header tests, in the layout of the sky130A one

.lib good
.param alpha=1
.param beta=2

* model files
.include models/first.spice
.include "models/second.spice"
.endl good

.lib unknown
.param alpha=1
.option seed=1
.include models/first.spice
.endl unknown

.lib lost
.include models/first.spice
.include models/third.spice
.endl lost

.lib crossed
.param alpha=1
.endl good

.lib open
.param alpha=1
