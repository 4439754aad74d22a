* raw reader test: several analyses in batch mode, 'ngspice -b -r file.raw'
V1 in 0 DC 0.5 AC 1 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 in out 1k
C1 out 0 1p
R2 out 0 3k
.tran 0.1n 5n
.ac dec 5 1e6 1e9
.op
.end
