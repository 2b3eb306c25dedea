model block runs, first operating point: every node's voltage, for the block runs' nodesets
* run by model/lane.py in the signoff run folder with the same header, and so the same draw
.include header.spice
.include cells.spice
.include kit_cells.spice
.include benches/model_lane.spice
.include benches/bias_source.spice

.control
set filetype=ascii
op
write nodeset.raw
.endc
.end
