* alto-loop buffer trip point: $corner
* ----------------------------------------------------------------------------
* trip.sp: the stage's output buffer with its input tied to its output
* ----------------------------------------------------------------------------

.lib "$models" $process
.temp $temp
.option gmin=1e-15

vdd vpwr 0 $vdd
xbuffern z z 0 0 $nmodel w=$wn l=$ln
xbufferp z z vpwr vpwr $pmodel w=$wp l=$lp

.end
