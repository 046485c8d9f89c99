# Primitive cells at more sizes than the sensor's
#
# Sourced by layout/prims.tcl with kit set. It returns a flat list of a drawing proc and its
# parameter dict for each cell. These cells have drawn checks only (DRC, LVS and pex in
# signoff/prims_sky130.toml) and no bench. Keep SIZES in the Makefile and the [[cell]] tables of the
# configuration in step with this list.

return [list \
]
