* session runner: two PWL sources, a load and a mixer
* ----------------------------------------------------------------------------
* session_order.sp: alter targets for run order checks
* ----------------------------------------------------------------------------

* sources, each rewritten by every run
vin a 0 pwl(0 0 1n 0 1.2n 1)
vaux x 0 pwl(0 0.5)

* input RC and load
r1 a b 1k
cload b 0 10f

* mixer and output RC
bmix y 0 v = v(b) * v(x)
r2 y z 1k
c2 z 0 5f

.end
