* loops_subckts.spice: sized and garbled subcircuits for the transistor reader

.subckt loops_sized A VGND VNB VPB VPWR Y
+ wn=0.65 ln=0.15 wp=1 lp=0.15
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8     w={wn} l={ln}
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp}
.ends

.subckt loops_unknown_size A VGND VNB VPB VPWR Y
+ wn=0.65 ln=0.15
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8     w={wn}    l={ln}
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w={wnone} l={ln}
.ends

.subckt loops_cell_instance A VGND VNB VPB VPWR Y
X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.ends

.subckt loops_no_width A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8     w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=150000u
.ends

.subckt loops_empty A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends

.subckt loops_comments A VGND VNB VPB VPWR Y
* no devices here
.ends
