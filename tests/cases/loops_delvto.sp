* alto-loop delvto check: one nfet_01v8 in saturation
* ----------------------------------------------------------------------------
* loops_delvto.sp: drain current against a threshold offset
* ----------------------------------------------------------------------------

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option gmin=1e-15

* gate at 0.8 V and drain at 1.2 V hold the device in saturation
vd d 0 1.2
vg g 0 0.8
xdut d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.end
