* alto-loop opened ring: $loop loop at $corner
* ----------------------------------------------------------------------------
* chain.sp: the loop's stages driven from a ramp, the stage loaded by pin B
* ----------------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.include "$stage"
.temp $temp
.option gmin=1e-15 reltol=$reltol

* supply, enable held high, and the ramp on the NAND's pin B
vdd vpwr 0 $vdd
vb_in b 0 pwl(0 0)

* stage configuration and bias, rewritten by every run
vc1 c1 0 0
vc2 c2 0 0
vvb vb 0 0
vvp vp 0 0

* opened ring
xenable vpwr b 0 0 vpwr vpwr n1 sky130_fd_sc_hd__nand2_1
$cells
xstage n6 c1 c2 vb vp 0 0 vpwr vpwr y alto_loop__trinv_1

* load of the stage output, a second NAND's pin B
xload vpwr y 0 0 vpwr vpwr nload sky130_fd_sc_hd__nand2_1

.end
