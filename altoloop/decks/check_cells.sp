* alto-loop cross-check deck: $corner
* ----------------------------------------------------------------------------
* check_cells.sp: metered and held cells, lone off devices
* ----------------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=1e-15

* supplies
* Every cell has its own VPWR source and its own 0 V source between VGND
* (with VNB) and ground, so its return current can be integrated apart
* from the input and load currents.
$supplies

* inputs, each a PWL source that every run rewrites
$sources

* cells and loads
$cells

* off devices, each group on its own supply
$devices

* held cells
* A second copy of each cell has its output driven by a source, so that a
* run can set the output and the inputs apart for a path of DC states.
$held

* device charge, overlap and junction capacitance, and bias
.save all $saves

.end
