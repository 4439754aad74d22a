* raw reader test: RC transient written as binary and as ASCII raw
V1 in 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.05n 20n
write rc_tran_bin.raw
set filetype=ascii
write rc_tran_ascii.raw
quit
.endc
.end
