* alto-loop ring oscillator: $loop loop at $corner
* ----------------------------------------------------------------------------
* loop.sp: enable NAND, five kit cells and the reconfigurable stage
* ----------------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.include "$stage"
.temp $temp
.option gmin=1e-15 reltol=$reltol

* supply and enable
* EN rises once the operating point has settled the open ring, so every
* run starts from the same state.
vdd vpwr 0 $vdd
ven en 0 pwl(0 0 $enable 0 $enabled $vdd)

* stage configuration and bias, rewritten by every run
vc1 c1 0 0
vc2 c2 0 0
vvb vb 0 0
vvp vp 0 0

* ring
xenable en b 0 0 vpwr vpwr n1 sky130_fd_sc_hd__nand2_1
$cells
xstage n6 c1 c2 vb vp 0 0 vpwr vpwr b alto_loop__trinv_1

.end
