* alto-loop plain ring: enable NAND and six inv_1 at $corner
* ----------------------------------------------------------------------------
* plain_ring.sp: the ring of section 8 with no stage, closed at pin B
* ----------------------------------------------------------------------------

.lib "$models" $process
.include "$netlist"
.temp $temp
.option gmin=1e-15 reltol=$reltol

* supply and enable
vdd vpwr 0 $vdd
ven en 0 pwl(0 0 $enable 0 $enabled $vdd)

* ring
xenable en b 0 0 vpwr vpwr n1 sky130_fd_sc_hd__nand2_1
$cells

.end
