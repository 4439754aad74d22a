* alto-loop cell deck: $cell at $corner
* ----------------------------------------------------------------------------
* cell.sp: one kit cell, ramp inputs and a load
* ----------------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=1e-15

* supply
vdd vpwr 0 $vdd

* inputs, each a PWL source that every run rewrites
$sources

* cell and load
xdut $nodes $cell
cload $output 0 1e-15

.end
