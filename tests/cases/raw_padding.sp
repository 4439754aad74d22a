* raw reader test: padded and unpadded raw files
* 'short' has 3 values in a plot of many points, so padding shows in the data.
V1 in 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
tran 0.1n 5n
* every vector full length: padded (the default) and unpadded
write full_pad.raw
set nopadding
write full_nopad.raw
unset nopadding
let short = vector(3)
* default: padded
write pad_bin.raw time v(out) short
set filetype=ascii
write pad_ascii.raw time v(out) short
set filetype=binary
set nopadding
write nopad_bin.raw time v(out) short
set filetype=ascii
write nopad_ascii.raw time v(out) short
set filetype=binary
* 'set padding' is no ngspice option: nopadding stays in force
set padding
write setpadding_bin.raw time v(out) short
* only 'unset nopadding' brings padding back
unset nopadding
write unsetnopadding_bin.raw time v(out) short
quit
.endc
.end
