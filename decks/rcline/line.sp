* {layer} line of {length_um} um, width {width_um} um, spacing {spacing}, neighbours on {neighbours} (quiet)
* {segments} pi sections, {af_per_um} aF/um from the wire model, {rsq_ohm} ohm/sq
.subckt {name} in far
{sections}
.ends {name}
