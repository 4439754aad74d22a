* session runner: input step that aborts a transient
* ----------------------------------------------------------------------------
* session_abort.sp: transient abort switched by the input step
* ----------------------------------------------------------------------------

* input ramp into an RC
vin a 0 pwl(0 0 1n 0 1.1n 1)
r1 a b 1k
c1 b 0 10f

* Once v(b) passes 0.5 V the B-source and the 1 ohm, 1e-21 F pair form a
* loop far faster than the minimum timestep, so the transient stops with
* "Timestep too small". A step of 0.2 V never opens the gate.
bx c 0 v = v(b) > 0.5 ? (v(d) > 0.5 ? 0 : 1) : 0
r2 c d 1
c2 d 0 1e-21

.end
