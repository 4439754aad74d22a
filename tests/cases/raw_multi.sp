* raw reader test: several plots in one raw file (set appendwrite)
V1 in 0 DC 0.5 AC 1 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 in out 1k
C1 out 0 1p
R2 out 0 3k
.control
tran 0.1n 5n
write multi_bin.raw
ac dec 5 1e6 1e9
set appendwrite
write multi_bin.raw
op
write multi_bin.raw
unset appendwrite
set filetype=ascii
setplot tran1
write multi_ascii.raw
set appendwrite
setplot ac1
write multi_ascii.raw
setplot op1
write multi_ascii.raw
quit
.endc
.end
