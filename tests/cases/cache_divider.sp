* run cache: RC divider with its load in an included file
* ----------------------------------------------------------------------------
* cache_divider.sp: netlist for run keys and cache hits
* ----------------------------------------------------------------------------

* input step, rewritten by every run
vin a 0 pwl(0 0 1n 0 1.2n 1)
r1 a b 1k

* load and shunt, from the copy that each test writes
.include "$load"

.end
