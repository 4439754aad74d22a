* raw reader test: RC low-pass AC (complex) written as binary and as ASCII raw
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1p
.control
ac dec 10 1e6 1e10
write rc_ac_bin.raw
set filetype=ascii
write rc_ac_ascii.raw
quit
.endc
.end
